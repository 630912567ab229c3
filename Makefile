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

stimulus: benches/link_stimulus.inc benches/wake_stimulus.inc benches/tree_merge_stimulus.inc

benches/%_stimulus.inc: scripts/stimulus.py mikpad/stimulus.py mikpad/timing.py mikpad/lfsr.py
	$(PYTHON) scripts/stimulus.py $* $@

# one block testbench at one corner, from the project's root; DRAWN=1 runs the ladder as
# drawn and extracted in place of its schematic
block: controller $(if $(DRAWN),layout)
	mkdir -p build/blocks/$(BLOCK)
	$(PYTHON) scripts/corner.py $(CORNER) > build/blocks/$(BLOCK)/corner.spice
	$(if $(DRAWN),signoff extract benches/blocks/drawn.toml $(BLOCK) > build/blocks/$(BLOCK)/extract.log)
	sed -e 's#$$ROOT#$(CURDIR)#g' $(if $(DRAWN),-e 's#^\.include circuits/$(BLOCK)\.spice$$#.include build/extracted/$(BLOCK).spice#') \
		benches/blocks/$(BLOCK)_tb.sp > build/blocks/$(BLOCK)/run.sp
	$(if $(DRAWN),grep -q '^\.include build/extracted/$(BLOCK)\.spice$$' build/blocks/$(BLOCK)/run.sp)
	ngspice -b build/blocks/$(BLOCK)/run.sp > build/blocks/$(BLOCK)/$(CORNER).log 2>&1
	grep -E "^[a-z_]+ += |failures" build/blocks/$(BLOCK)/$(CORNER).log

# coupling capacitors of the bench sensor, sized at tt
coupling: layout
	$(PYTHON) scripts/coupling.py --work $(or $(WORK),build/coupling) --output $(or $(OUTPUT),benches/coupling.inc)

# pad and replica node capacitance of one slice, at tt
replica: layout
	signoff sim benches/sizing/sizing.toml rx_slice_cap --corner tt --samples 0 -j 1 --out $(or $(WORK),build/replica)

# the drawn slice, its ladder, the AND tree and the whole macro with its LEF abstract, written
# under build/; the committed plots are made by layout-plot
layout: build/layout/rx_slice.gds build/layout/ladder.gds build/layout/and_tree.gds build/layout/rx_macro.gds \
	build/layout/rx_macro.lef

build/layout/%.gds: layout/*.py | $(VENV)/requirements.stamp
	$(PYTHON) layout/$*.py $@

build/layout/%.lef: build/layout/%.gds layout/lef.tcl
	rm -f $@
	cd build/layout && LEF_GDS=$*.gds LEF_CELL=$* LEF_OUT=$*.lef magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/lef.tcl > $*.lef.log 2>&1
	grep -q '^ *PIN ' $@ || { cat build/layout/$*.lef.log; rm -f $@; echo "no pin in $@"; exit 1; }

layout-plot:
	$(PYTHON) layout/rx_slice.py build/layout/rx_slice.gds --png doc/rx_slice.png
	$(PYTHON) layout/and_tree.py build/layout/and_tree.gds --png doc/and_tree.png
	$(PYTHON) layout/rx_macro.py build/layout/rx_macro.gds --png doc/rx_macro.png

link: controller layout stimulus venv
	signoff sim signoff/mikpad_rx.toml link --corner $(CORNER)

wake: controller layout stimulus venv
	signoff sim signoff/mikpad_rx.toml wake --corner $(CORNER)

signoff: controller layout stimulus venv
	signoff run signoff/mikpad_rx.toml
	signoff run signoff/rx_slice.toml
	signoff run signoff/and_tree.toml
	signoff run signoff/rx_macro.toml

# one slice against the sensor edge's lead, at tt, ss_cold and ff_hot
window: layout
	$(PYTHON) scripts/window.py --work build/window

# each block's shortest testbench once at each crossing of the specification's ranges
crossings: layout
	$(PYTHON) scripts/crossings.py --work build/crossings

# rx_slice extracted in Magic's ngspice(hrhc) and ngspice(lrlc) styles, with the trip bench at tt at both supply ends
extract-variants: layout
	$(PYTHON) scripts/variants.py --work build/variants

# the datasheet's figures, from the last whole sign-off run, make window and the layout script's plot
datasheet: venv
	$(PYTHON) scripts/datasheet.py --figures doc/figures

clean:
	rm -rf build
