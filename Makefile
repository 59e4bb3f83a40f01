# PAISA build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := paisa_int1_core paisa_comp paisa_dac paisa_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUT := build/layout/paisa_int1_core.gds
COSIM := build/cosim/paisa_cal_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)

.PHONY: all netlist layout layout-plot cosim logic sim review crossings check test signoff clean

all: netlist cosim layout

netlist: $(NETLISTS)

build/netlist/paisa_int1_core.spice: xschem/paisa_ota.sch xschem/paisa_trim.sch xschem/paisa_ota.sym xschem/paisa_trim.sym

# xschem does not search the project's own folder for symbols, and exits 0 with "IS MISSING" in the
# netlist when one is not found, so the folder is added to the library path and the log is read
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o $(@D) -l $(@D)/$*.log $< >/dev/null 2>&1 || (cat $(@D)/$*.log; exit 1)
	@! grep -E 'Symbol not found|IS MISSING' $(@D)/$*.log $@ || (echo "xschem is missing a symbol for $*"; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $*"; exit 1)

cosim: $(COSIM)

# vlnggen names its output after a .v source, so with .sv sources it writes ".so", and it exits 0
# even when Verilator fails: test for the library and rename it
$(COSIM): rtl/paisa_cal_cosim.sv rtl/paisa_cal.sv
	rm -rf build/cosim/_obj_dir build/cosim/.so $@
	@mkdir -p build/cosim
	cd build/cosim && ngspice -b -n vlnggen -- --top-module paisa_cal_cosim ../../rtl/paisa_cal_cosim.sv ../../rtl/paisa_cal.sv >vlnggen.log 2>&1
	@test -s build/cosim/.so || (tail -20 build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1)
	mv build/cosim/.so $@

# logic: self-checking testbench and reset test in Icarus
logic: build/cosim/paisa_cal_tb.vvp build/cosim/paisa_cal_reset_tb.vvp
	vvp -n build/cosim/paisa_cal_tb.vvp
	vvp -n build/cosim/paisa_cal_reset_tb.vvp

build/cosim/%.vvp: tests/rtl/%.sv rtl/paisa_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/paisa_cal.sv $<

# sim: the modulator at tt from power-up through calibration, DC and sine input
build/sim.toml: signoff/paisa.toml
	@mkdir -p $(@D)
	sed 's|^include = .*|&\nname = "paisa_sim"|' $< > $@
	printf '\n[[bench]]\nname = "sim"\ndeck = "bench/sim.sp"\npost = "$(PYTHON) python/paisa_sim.py"\nminutes = 150\n' >> $@

sim: all build/sim.toml
	signoff sim build/sim.toml sim --corner tt

# review: runs for the design review's findings at tt, each under its own name so that the two runs
# keep their folders (R3: v2 starts at a rail, R5: +0.4 FS held at the input during calibration)
build/review_%.toml: signoff/paisa.toml
	@mkdir -p $(@D)
	sed 's|^include = .*|&\nname = "review_$*"|' $< > $@

review: all build/review_rail.toml build/review_input.toml
	signoff sim build/review_rail.toml cal --corner tt --samples 0 --at v2rail=1
	signoff sim build/review_input.toml cal --corner tt --samples 0 --at xhold=0.4

# layout: the drawn core, GDS and Magic views under build/layout
layout: $(LAYOUT)

# Magic exits 0 when the script stops on a Tcl error, so the old GDS goes first and the log is read
$(LAYOUT): layout/paisa_int1_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >$(@D)/magic.log 2>&1 </dev/null || (tail -30 $(@D)/magic.log; exit 1)
	@! grep -E 'Error parsing|^Error|invalid command name' $(@D)/magic.log || (echo "the layout script stopped on an error"; exit 1)
	@test -s $@ || (tail -30 $(@D)/magic.log; echo "magic wrote no GDS"; exit 1)

# the committed plot of the drawn core, made from the GDS
layout-plot: $(LAYOUT)
	$(PYTHON_EXE) tools/plot_layout.py $(LAYOUT) doc/paisa_int1_layout.png

# crossings: each block's shortest testbench at the crossings of the specification's ranges,
# outside CI; doc/crossings.md records the figures
CROSSING_BENCHES := stability hyst startup dac inpath cal
CROSSING_CORNERS := rc_high_hot rc_low_cold fast_hot_low_supply

crossings: all
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in slow $(CROSSING_CORNERS); do \
	  echo "$$bench $$corner"; done; done | xargs -P $(JOBS) -n 2 sh -c \
	  'config=signoff/paisa_crossings.toml; [ "$$1" = slow ] && config=signoff/paisa.toml; \
	   signoff sim $$config $$0 --corner $$1 --samples 0 --out build/crossings/$$0_$$1 \
	     > build/crossings/$$0_$$1.log 2>&1; echo "== $$0 $$1"; grep -v "^Not a sign-off" build/crossings/$$0_$$1.log'
	$(PYTHON) tools/crossings_table.py build/crossings doc/crossings.md

test: logic
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, because the whole-circuit one is led by a few long runs;
# the small ones take two jobs each beside it
signoff: all
	@mkdir -p build/runs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=2; [ $$name = paisa ] && jobs=$(JOBS); \
	  (signoff run -j $$jobs $$config > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.status) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/runs/$$name.log; \
	  [ "$$(cat build/runs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
