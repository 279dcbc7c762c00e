# gangsample-frontend build

CELLS := sa_dac comparator sa_delay mdac ota cmfb bias clkgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/gangsample.toml
PYTHON ?= python3
COSIM_SOURCES := rtl/sa_ctrl_cosim.sv rtl/sa_ctrl.sv
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all stage build netlists cosim layout extraction test pytest signoff crossings sine-corners clean

# Run the stage at typical and show its conversions
all stage: build
	signoff sim $(CONFIG) stage --corner tt
	@cat build/signoff/gangsample.sim.stage/spec/stage/tt/post.log

build: netlists cosim layout extraction

netlists: $(NETLISTS) build/layout/kit_cells.spice

# Netlist one leaf cell
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# Extract the kit cells outside the SA core from their layouts
# The kit's own netlists of its cells have no junction areas and no wiring, so
# the benches simulate these in their place (signoff/gangsample.toml).
KIT_CELLS := and2_1 buf_1 buf_2 clkdlybuf4s18_2 clkdlybuf4s25_1 clkdlybuf4s50_1 inv_1 inv_2 \
	nand2_1 nand3_2 nor2_1 nor2_4
KIT_USERS := build/xschem/sa_delay.spice build/xschem/clkgen.spice build/xschem/mdac.spice \
	spice/sa_logic.spice benches/fixture.inc
KIT_NETLIST := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

build/layout/kit_cells.spice: layout/kit_cells.tcl layout/kit_cells.py $(KIT_USERS)
	@echo "extracting the kit cells into $@"
	rm -rf build/layout/kit
	mkdir -p build/layout/kit
	cd build/layout/kit && KIT_CELLS="$(KIT_CELLS:%=sky130_fd_sc_hd__%)" magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/kit_cells.tcl \
		> magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(PYTHON) layout/kit_cells.py $(KIT_NETLIST) build/layout/kit $@ $(KIT_USERS)

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Draw the SA core in Magic, into build/layout only
layout: build/layout/sa_core.gds

# Magic would load a cell left from an earlier run and paint over it, so
# the folder is emptied first.
build/layout/sa_core.gds: layout/sa_core.tcl
	@mkdir -p build/layout
	@echo "drawing $@"
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/sa_core.tcl \
		> magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# Extract the SA core with capacitance and merge its parallel fingers
# Magic writes each finger as a device of its own, and the merged netlist
# that the benches simulate has about a third of the devices.
extraction: build/layout/sa_core.merged.spice

build/layout/sa_core.merged.spice: build/layout/sa_core.gds layout/extract.tcl layout/merge_fingers.py spice/sa_core.spice
	@echo "extracting $@"
	cd build/layout && magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/extract.tcl \
		> extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/sa_core.spice spice/sa_core.spice $@

# Sign off every configuration
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"; cat signoff/pending

# Run each block's shortest bench and the step bench at the crossings
CROSSING_BENCHES := ota stability clkgen offset step conversion
CROSSING_CORNERS := ff_hot_low ss_passives_low ff_passives_high
crossings: build
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo "$$bench $$corner"; done; done | xargs -P 4 -n 2 sh -c \
	  'echo "crossing $$0 at $$1"; signoff sim crossings/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; code=$$?; \
	    echo "$$0 $$1 exit $$code"; exit $$code' || status=1; \
	  grep -h -e '^row ' -e ': .*=' build/crossings/*.log; \
	  test $$status -eq 0 || { echo "a crossing run failed"; exit 1; }

# Run the transistor sine at the four corners and at the other supply end of the cold corners
SINE_CORNERS := tt ss_cold ss_hot ff_cold ss_cold_high ff_cold_low
sine-corners: build
	@mkdir -p build/sine
	@status=0; for corner in $(SINE_CORNERS); do echo "$$corner"; done | MODEL_JOBS=2 xargs -P 3 -n 1 sh -c \
	  'echo "sine at $$0"; signoff sim crossings/crossings.toml sine --corner $$0 --out build/sine/$$0 \
	    > build/sine/$$0.log 2>&1; code=$$?; echo "$$0 exit $$code"; exit $$code' || status=1; \
	  grep -h -e '^sine ' build/sine/*.log; \
	  test $$status -eq 0 || { echo "a sine run failed"; exit 1; }

# Compile the SA control for d_cosim
cosim: build/sa_ctrl_cosim.so

# vlnggen names its library after a source ending in .v, and with .sv sources
# it writes a nameless one, so the build runs in a folder of its own and the
# one library found there is moved into place.
build/sa_ctrl_cosim.so: $(COSIM_SOURCES)
	@echo "building $@"
	rm -rf build/sa_ctrl_cosim
	mkdir -p build/sa_ctrl_cosim
	cd build/sa_ctrl_cosim && ngspice vlnggen -- --top-module sa_ctrl_cosim -Wall \
		$(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	test "$$(find build/sa_ctrl_cosim -maxdepth 1 -name '*.so' | wc -l)" -eq 1 \
		|| { cat build/sa_ctrl_cosim/vlnggen.log; exit 1; }
	mv "$$(find build/sa_ctrl_cosim -maxdepth 1 -name '*.so')" $@

clean:
	rm -rf build spec

# Run the ramp at typical on a copy with the threshold fault planted
# The patch changes the SA DAC schematic, while the stage simulates the extracted SA core
# wherever a layout exists, so the ramp runs on the schematics here. The target passes
# only when ramp_thresholds is missed, and takes about 4 minutes on two cores.
FAULT_COPY := build/fault-threshold
.PHONY: fault-threshold
fault-threshold:
	@echo "copying the project into $(FAULT_COPY)"
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY)
	git ls-files | tar -cf - -T - | tar -xf - -C $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/threshold_unit.patch
	$(MAKE) -C $(FAULT_COPY) netlists cosim
	@echo "running the ramp at tt with the threshold fault"
	cd $(FAULT_COPY) && signoff sim $(CONFIG) ramp --corner tt --schematic -j 2 --out build/ramp \
		> ramp.log 2>&1; echo "signoff sim exit $$?"
	@grep -h 'threshold_error_mv' $(FAULT_COPY)/ramp.log || true
	@grep -q '^| Slow ramp over 0.95 Vref: every decision within Vref/8.*| missed' \
		$(FAULT_COPY)/build/ramp/spec/table.md \
		&& echo "fault caught: ramp_thresholds missed" \
		|| { echo "fault not caught: ramp_thresholds was not missed"; exit 1; }
