# Hauvra: 3-bit, 100 MS/s source-shifted flash quantizer (SKY130, 1.8 V).
#   make schematics  cell descriptions (design/xschem/CELL.cell) -> xschem schematics (design/xschem/CELL.sch)
#   make netlist     xschem leaf cells -> build/xschem/CELL.spice
#   make cosim       the calibration logic for ngspice's d_cosim (Icarus)
#   make sim         the quantizer bench at typical, its figures printed
#   make unit        the Python and logic unit tests
#   make test        unit tests, then `signoff run` on every configuration in signoff/
#   make tile        the DAC array's two-row tile, extracted: its capacitance per unit and per crossing
#   make layout      the slice drawn by design/layout/hauvra_slice.tcl in Magic: build/layout/hauvra_slice.gds
#   make layout-png  its picture, docs/plots/hauvra_slice_layout.png
#   make crossings   outside CI, once: each block's shortest bench at the crossing corners (benches/design.toml)
#   make records     outside CI: the model's long records from a sign-off run's fitted parameters (docs/records.md)
#   make plots       the datasheet's plots from a sign-off run (docs/plots/*.png)
#   make flow        the calibration logic through the kit's stock OpenROAD flow (flow/run.sh): build/flow
SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
FLOW_HOME   ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON      ?= python3
CELLS       := $(basename $(notdir $(wildcard design/xschem/*.sch)))
NETLISTS    := $(CELLS:%=build/xschem/%.spice)
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all schematics netlist cosim sim test unit signoff crossings tile clean layout slice-netlist layout-png flow \
        records plots
all: netlist cosim layout

# The schematics are typed out from their descriptions by design/xschem/schgen.py and committed beside them.
schematics:
	$(PYTHON) design/xschem/schgen.py $(wildcard design/xschem/*.cell)

netlist: $(NETLISTS) build/xschem/hauvra_slice.spice

# xschem wants a user folder; an empty HOME has none.
build/xschem/%.spice: design/xschem/%.sch $(wildcard design/xschem/*.sym)
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem --netlist_filename $*.spice $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no $@"; exit 1; }

# The calibration logic, compiled for ngspice's d_cosim (Icarus, simulation="ivlng").
RTL := rtl/hauvra_cal.sv rtl/hauvra_cal_cosim.sv
cosim: build/cosim/hauvra_cal.vvp
build/cosim/hauvra_cal.vvp: $(RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ -s hauvra_cal_cosim $(RTL)

# The calibration logic through ORFS (sky130hd, slow and fast corners): its figures, as the cal_flow bench prints
# them. Two cores; the work in build/flow.
flow:
	bash flow/run.sh

sim: netlist cosim layout
	signoff sim signoff/hauvra.toml quantizer --corner tt

unit: cosim
	$(PYTHON) -m pytest -q tests

# The sign-off: every configuration, whole. Its last line is the verdict; only SIGNOFF PASS is signed off.
signoff: netlist cosim layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

# The DAC array's two-row tile (design/layout/dac_tile.tcl), extracted in Magic at N = 4, 8 and 16 units a row.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
tile:
	@mkdir -p build/tile
	@for n in 4 8 16; do \
	  (cd build/tile && TILE_UNITS=$$n magic -dnull -noconsole -rcfile $(MAGICRC) ../../design/layout/dac_tile.tcl >magic_$$n.log 2>&1) \
	    || { cat build/tile/magic_$$n.log; exit 1; }; \
	  echo "N = $$n:"; grep '^C' build/tile/dac_tile.spice || { echo "no capacitance extracted"; exit 1; }; \
	done

# Outside CI: the crossings that the specification's ranges allow (slow and cold at 1.89 V, fast and hot at 1.71 V,
# passives against transistors), each block's shortest bench once, nominal (no mismatch samples). Results, failures
# too, go to docs/crossings.md.
CROSSINGS := x_ss_cold_hv,x_ff_hot_lv,x_ss_lowrc,x_ff_highrc
JOBS      ?= 8
crossings: netlist cosim
	signoff sim benches/design.toml step carry quantizer noise --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

clean:
	rm -rf build

# The slice's layout (design/layout/hauvra_slice.tcl) in Magic, batch: build/layout/hauvra_slice.gds and .mag.
layout: build/layout/hauvra_slice.gds
build/layout/hauvra_slice.gds: design/layout/hauvra_slice.tcl $(wildcard design/xschem/*.cell)
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../design/layout/hauvra_slice.tcl >magic.log 2>&1 \
	  || { cat magic.log; exit 1; }
	@grep '^hauvra_slice:' build/layout/magic.log
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# The slice's leaf netlist for LVS and for the sign-off: its own SPICE level over the four children's netlists. The
# drawn cells carry no estimated wire loads (extraction gives the wiring); a CW* line, an ideal capacitor standing in
# for wiring, would be left out here.
slice-netlist: build/xschem/hauvra_slice.spice
build/xschem/hauvra_slice.spice: design/spice/hauvra_slice.spice build/xschem/hauvra_stage1.spice \
    build/xschem/hauvra_latch.spice build/xschem/hauvra_dac.spice
	cat build/xschem/hauvra_stage1.spice build/xschem/hauvra_latch.spice build/xschem/hauvra_dac.spice \
	  design/spice/hauvra_slice.spice | grep -v '^CW' >$@

# A picture of the slice's layout for the docs (KLayout's layout view, design/layout/render.py).
layout-png: build/layout/hauvra_slice.gds
	@mkdir -p docs/plots
	$${PYTHON_EXE:-$(PYTHON)} design/layout/render.py build/layout/hauvra_slice.gds docs/plots/hauvra_slice_layout.png

# Outside CI, from a finished `signoff run signoff/hauvra.toml` (its run folders under RUN): the model's long records
# (benches/records.py -> docs/records.md) and the datasheet's plots (docs/plots/plots.py, which needs matplotlib).
# LABEL names the run in the docs and the plots' titles.
RUN   ?= build/signoff/hauvra/spec
LABEL ?= $(error name the run: make records LABEL="run A")
records:
	$(PYTHON) benches/records.py $(RUN) "$(LABEL)"

plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib==3.10.0
	$(PYTHON) docs/plots/plots.py $(RUN) "$(LABEL)"
