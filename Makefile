# Fukrel build

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

.PHONY: all netlist layout signoff test study sasb characterise papers benchmark clean

all: signoff

# core schematic and bench, emitted from the sizing
SIZING = sizing/fukrel_iref.toml
EMITTER = fukrel/schematic.py fukrel/geometry.py fukrel/block.py fukrel/kit.py fukrel/optimise.py

xschem/fukrel_core.sch xschem/fukrel_iref.sch benches/core_op.sp &: $(SIZING) $(EMITTER) benches/core_op.sp.in
	$(PYTHON) -m fukrel.cli emit $(SIZING)

# schematic netlists
netlist: build/netlist/fukrel_core.spice build/netlist/fukrel_iref.spice build/netlist/fukrel_geometry.spice

# The core's ports fit on the subcircuit line, so their order is checked there.
SUBCKT_fukrel_core = fukrel_core VDD VSS PG NG$$
SUBCKT_fukrel_geometry = fukrel_geometry D_MN1SHE00 G_MN1SHE00 S_MN1SHE00
SUBCKT_fukrel_iref = fukrel_iref VDD VSS TRIM\[5\] TRIM\[4\] TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\] OUT0 OUT1 OUT2 OUT3$$

build/netlist/fukrel_iref.spice: xschem/fukrel_core.sch xschem/fukrel_core.sym xschem/fukrel_iref.sym

build/netlist/%.spice: xschem/%.sch
	rm -f $@
	mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o build/netlist -N $*.spice $<
	test -s $@
	grep -q '^\.subckt $(SUBCKT_$*)' $@

# layout
layout: build/gds/fukrel_core.gds build/gds/fukrel_geometry.gds

build/gds/fukrel_core.gds: layout/devices.tcl layout/make_device.tcl layout/fukrel_core.py layout/drawing.py layout/placement.py $(SIZING)
	mkdir -p build/gds build/devices
	FUKREL_SIZING=$(SIZING) FUKREL_DEVICES=build/devices magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl < /dev/null
	$(KLAYOUT_PYTHON) layout/fukrel_core.py --sizing $(SIZING) --devices build/devices --out $@

build/gds/fukrel_geometry.gds: layout/geometry_devices.tcl layout/make_device.tcl layout/fukrel_geometry.py fukrel/testcell.py fukrel/geometry.py
	mkdir -p build/gds build/geometry_cell
	PYTHON_EXE=$(KLAYOUT_PYTHON) magic -dnull -noconsole -rcfile $(MAGICRC) layout/geometry_devices.tcl < /dev/null
	$(KLAYOUT_PYTHON) layout/fukrel_geometry.py

# sign-off of every cell
signoff: netlist layout benches/core_op.sp
	signoff run signoff/fukrel_iref.toml

test: netlist
	$(PYTHON) -m pytest -q tests

# core study, outside CI
study: netlist
	mkdir -p build/study/checks
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > build/study/checks/.spiceinit
	cd build/study/checks && ngspice -b $(CURDIR)/study/checks/resistor_tc.sp > resistor_tc.log 2>&1
	grep '^temp ' build/study/checks/resistor_tc.log
	$(PYTHON) study/core_study.py

# sizing tool records, outside CI
sasb:
	$(PYTHON) -m fukrel.cli sasb

characterise:
	$(PYTHON) -m fukrel.cli characterise

papers:
	$(PYTHON) -m fukrel.cli papers

benchmark:
	$(PYTHON) scripts/benchmark_characterise.py

clean:
	rm -rf build
