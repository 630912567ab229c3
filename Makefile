CORNER ?= tt
BLOCK ?= strongarm

# the packages live in a virtual environment, because a system Python may refuse pip;
# its bin/ goes first on PATH so that signoff's post-processing, command benches and fault
# builds run in it too
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: venv test link wake stimulus block coupling replica controller signoff clean layout layout-plot window crossings extract-variants datasheet

test: venv layout
	$(PYTHON) -m pytest -q tests

venv: $(VENV)/requirements.stamp

$(VENV)/requirements.stamp: requirements.txt
	test -x $(PYTHON) || env PATH="$(subst $(VENV)/bin:,,$(PATH))" python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

controller: build/rx_ctrl

build/rx_ctrl: rtl/rx_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

stimulus: benches/link_stimulus.inc benches/wake_stimulus.inc

benches/%_stimulus.inc: scripts/stimulus.py mikpad/stimulus.py mikpad/timing.py mikpad/lfsr.py
	$(PYTHON) scripts/stimulus.py $* $@

# one block testbench at one corner, from the project's root
block: controller
	mkdir -p build/blocks/$(BLOCK)
	$(PYTHON) scripts/corner.py $(CORNER) > build/blocks/$(BLOCK)/corner.spice
	sed 's#$$ROOT#$(CURDIR)#g' benches/blocks/$(BLOCK)_tb.sp > build/blocks/$(BLOCK)/run.sp
	ngspice -b build/blocks/$(BLOCK)/run.sp > build/blocks/$(BLOCK)/$(CORNER).log 2>&1
	grep -E "^[a-z_]+ += |failures" build/blocks/$(BLOCK)/$(CORNER).log

# coupling capacitors of the bench sensor, sized at tt
coupling: layout
	$(PYTHON) scripts/coupling.py --work $(or $(WORK),build/coupling) --output $(or $(OUTPUT),benches/coupling.inc)

# pad and replica node capacitance of one slice, at tt
replica: layout
	signoff sim benches/sizing/sizing.toml rx_slice_cap --corner tt --samples 0 -j 1 --out $(or $(WORK),build/replica)

# the drawn slice core, written under build/; the committed plot is made by layout-plot
layout: build/layout/slice_core.gds

build/layout/slice_core.gds: layout/*.py | $(VENV)/requirements.stamp
	$(PYTHON) layout/slice_core.py $@

layout-plot:
	$(PYTHON) layout/slice_core.py build/layout/slice_core.gds --png doc/slice_core.png

link: controller layout stimulus venv
	signoff sim signoff/mikpad_rx.toml link --corner $(CORNER)

wake: controller layout stimulus venv
	signoff sim signoff/mikpad_rx.toml wake --corner $(CORNER)

signoff: controller layout stimulus venv
	signoff run signoff/mikpad_rx.toml
	signoff run signoff/rx_slice.toml

# one slice against the sensor edge's lead, at tt, ss_cold and ff_hot
window: layout
	$(PYTHON) scripts/window.py --work build/window

# each block's shortest testbench once at each crossing of the specification's ranges
crossings: layout
	$(PYTHON) scripts/crossings.py --work build/crossings

# slice_core extracted in Magic's ngspice(hrhc) and ngspice(lrlc) styles, with the trip bench at tt at both supply ends
extract-variants: layout
	$(PYTHON) scripts/variants.py --work build/variants

# the datasheet's figures, from the last whole sign-off run, make window and the layout script's plot
datasheet: venv
	$(PYTHON) scripts/datasheet.py --figures doc/figures

clean:
	rm -rf build
