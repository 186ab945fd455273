PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bootsw topsw carray bpdrv c1drv bias preamp latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/sar_ctrl.sv rtl/sar_cosim.sv

.PHONY: all netlists cosim convert logic layout pex layout-png flow plots test unit signoff crossings mismatch clean

all: netlists cosim convert

netlists: $(NETLISTS)

# xschem needs its folder under HOME, and an undo buffer in memory when runs overlap
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# COSIMULATED LOGIC
# vlnggen names the library after its first .v argument, so a .v file includes the sources.
# The port order of the library must be in, out_a, out_b, as the benches wire them.
cosim: build/cosim/sar_cosim.so

build/cosim/sar_cosim.so: $(RTL)
	@mkdir -p build/cosim
	printf '`include "sar_ctrl.sv"\n`include "sar_cosim.sv"\n' > build/cosim/sar_cosim.v
	rm -rf build/cosim/sar_cosim_obj_dir
	cd build/cosim && ngspice vlnggen -- -I$(CURDIR)/rtl --top-module sar_cosim sar_cosim.v > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	grep -q 'VL_DATA([^,]*,in,4,0)' build/cosim/sar_cosim_obj_dir/inputs.h
	test "$$(grep -o 'out_[ab],[0-9]*,0' build/cosim/sar_cosim_obj_dir/outputs.h | tr '\n' ' ')" = "out_a,27,0 out_b,20,0 "
	@test -s $@

# TYPICAL CONVERSION
# The macro's configuration simulates every drawn cell from its layout, so the GDS comes first.
convert: netlists cosim layout pex
	signoff sim signoff/apusar.toml convert_quiet --corner tt
	@awk '$$1 == "quiet" { printf "conversion %d: ideal %4d, code %4d\n", $$2, $$3, $$4 }' \
		build/signoff/apusar.sim.convert_quiet/spec/convert_quiet/tt/codes.txt

# LOGIC AROUND THE MODEL
logic:
	tclsh scripts/logic.tcl

# LAYOUT
# Magic goes on after an error in a script, so the GDS is removed first and checked after.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LAYERS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout: build/layout/frontend.gds build/layout/carray.gds build/layout/comparator.gds build/layout/drivers.gds

build/layout/%.gds: layout/%.tcl layout/geometry.tcl layout/devices.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# EXTRACTED NETLISTS OF THE MACRO
# Magic gives every finger of a drawn transistor as a device of its own. With capacitance-only
# extraction nothing lies between the fingers of one transistor, so the macro's benches take
# them merged into one device with m and mult set to their count (scripts/merge_fingers.tcl):
# the same circuit in half the simulation time. signoff matches each merged netlist to its
# schematic before a run. The cell's own configuration extracts it, as the macro's names these files.
PEX_CELLS := frontend drivers comparator

pex: $(PEX_CELLS:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.gds spice/%.spice signoff/%.toml scripts/merge_fingers.tcl $(NETLISTS)
	@mkdir -p build/pex
	signoff extract signoff/$*.toml $* > build/pex/$*.log 2>&1 || { tail -20 build/pex/$*.log; exit 1; }
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

layout-png: build/layout/frontend.png build/layout/carray.png build/layout/comparator.png build/layout/drivers.png

# The array, the comparator and the drivers have pictures of their own sizes; the front end's
# takes the script's default.
build/layout/carray.png: LAYOUT_SIZE := -rd size=1000x940
build/layout/comparator.png: LAYOUT_SIZE := -rd size=500x1130
build/layout/drivers.png: LAYOUT_SIZE := -rd size=1800x200

build/layout/%.png: build/layout/%.gds scripts/layout_png.py
	klayout -b -r scripts/layout_png.py -rd gds=$< -rd png=$@ -rd lyp=$(KLAYOUT_LAYERS) $(LAYOUT_SIZE)
	@test -s $@

# LOGIC FLOW
flow:
	tclsh scripts/flow.tcl

# DATASHEET PLOTS
# From the benches' own outputs of the last signoff run of the macro; gnuplot draws them.
plots:
	tclsh scripts/plots.tcl build/signoff/apusar/spec doc

# TESTS
test: unit signoff

unit:
	tclsh tests/all.tcl

# The small configurations run beside the macro's, one core each, and every verdict counts.
SIGNOFF_CORES ?= $(shell nproc)
SMALL_CONFIGS := $(filter-out signoff/apusar.toml,$(CONFIGS))

signoff: netlists cosim layout pex
	@mkdir -p build/logs
	@set --; \
	for config in $(SMALL_CONFIGS); do \
		echo "signoff run $$config -j 1, beside the macro's"; \
		signoff run $$config -j 1 > build/logs/$$(basename $$config .toml).log 2>&1 & \
		set -- "$$@" $$!; \
	done; \
	status=0; \
	echo "signoff run signoff/apusar.toml -j $(SIGNOFF_CORES)"; \
	signoff run signoff/apusar.toml -j $(SIGNOFF_CORES) || status=1; \
	for config in $(SMALL_CONFIGS); do \
		wait $$1 || status=1; \
		shift; \
		echo "signoff run $$config"; \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# CORNER RUNS OUTSIDE CI
# Three cores at most, so that the runs share the machine with other work.
CORNER_CORES ?= 3

crossings: netlists layout
	signoff run corners/crossings.toml -j $(CORNER_CORES)

mismatch: netlists cosim layout
	signoff run corners/mismatch.toml -j $(CORNER_CORES)

clean:
	rm -rf build
