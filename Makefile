CORNER ?= tt
BLOCK ?= strongarm
PYTHON ?= python3

.PHONY: test link block coupling controller signoff clean

test:
	$(PYTHON) -m pytest -q tests

controller: build/rx_ctrl

build/rx_ctrl: rtl/rx_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# one block testbench at one corner, from the project's root
block: controller
	mkdir -p build/blocks/$(BLOCK)
	$(PYTHON) scripts/corner.py $(CORNER) > build/blocks/$(BLOCK)/corner.spice
	sed 's#$$ROOT#$(CURDIR)#g' benches/blocks/$(BLOCK)_tb.sp > build/blocks/$(BLOCK)/run.sp
	ngspice -b build/blocks/$(BLOCK)/run.sp > build/blocks/$(BLOCK)/$(CORNER).log 2>&1
	grep -E "^[a-z_]+ += |failures" build/blocks/$(BLOCK)/$(CORNER).log

# coupling capacitors of the bench sensor, sized at tt
coupling:
	$(PYTHON) scripts/coupling.py --work $(or $(WORK),build/coupling)

link: controller
	signoff sim signoff/mikpad_rx.toml link --corner tt

signoff: controller
	signoff run signoff/mikpad_rx.toml
	signoff run signoff/rx_slice.toml

clean:
	rm -rf build
