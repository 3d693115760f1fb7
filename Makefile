# Seacap build

PYTHON ?= python3
YOSYS ?= yosys
CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
export TMPDIR = /tmp

.PHONY: all gmid seq benches test curve crossings bench-times signoff clean

all: gmid seq benches layout

# gm/ID tables at the three corners
gmid: build/gmid/gmid_tt.csv

build/gmid/gmid_tt.csv: seacap/gmid.py seacap/ngspice.py
	$(PYTHON) -m seacap.gmid --out build/gmid

# sequencer: RTL through the kit's stock OpenROAD flow, then the routed design as a SPICE netlist
# of the cells' transistor subcircuits, and the Yosys gates for the Icarus bench
SEQ_RESULTS = build/seq/orfs/results/ihp-sg13g2/seacap_seq/base
CDL_CELLS = $(FLOW_HOME)/platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl
SEQ_PORTS = CLK COUNT0 COUNT1 COUNT2 COUNT3 HOLD PD READY VDD VSS

seq: build/seq/seacap_seq.sp build/seq/seacap_seq.json

build/seq/seacap_seq.json: rtl/seacap_seq.sv rtl/synth_seq.tcl
	mkdir -p build/seq
	$(YOSYS) -q -l build/seq/synth.log -c rtl/synth_seq.tcl

$(SEQ_RESULTS)/6_final.cdl: rtl/seacap_seq.sv $(wildcard flow/*) seacap/flow.py
	SIGNOFF_DIR=build/seq bash flow/run.sh

build/seq/seacap_seq.sp: $(SEQ_RESULTS)/6_final.cdl seacap/seq_netlist.py
	$(PYTHON) -m seacap.seq_netlist $< --cells $(CELLS) --masters $(CDL_CELLS) --top seacap_seq --ports "$(SEQ_PORTS)" -o $@

# generated bench stimulus
benches: benches/trim_sources.sp

benches/trim_sources.sp: seacap/trimdeck.py
	$(PYTHON) -m seacap.trimdeck --out $@

# tests of the product code
test:
	$(PYTHON) -m pytest -v tests

# transfer curve of the whole circuit at tt, by signoff sim
curve: seq benches
	test -f build/gds/seacap_ca.gds || $(MAKE) layout
	$(PYTHON) -m seacap.curve --corner tt

# shortest benches at the crossings of the specification's ranges, once, outside CI
crossings: seq
	$(PYTHON) -m seacap.crossings

# run time of each bench in the last sign-off
bench-times:
	$(PYTHON) -m seacap.benchtime build/signoff/seacap/spec build/signoff/seacap_ca/spec

# the project's sign-off
signoff: all
	signoff run signoff/seacap.toml
	signoff run signoff/seacap_ca.toml

clean:
	rm -rf build

# charge-amplifier core layout from the kit's PCells, and its picture
.PHONY: layout layout-plot

# The kit's deck flags only an N+ Activ with no part within LU.b's 20 um of a substrate tie, so the
# reach of the ties is measured here for each part.
layout:
	$(PYTHON) layout/seacap_ca.py build/gds/seacap_ca.gds
	$(PYTHON) -m seacap.tiereach build/gds/seacap_ca.gds --max 20

layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/gds/seacap_ca.gds doc/plots/seacap_ca_layout.png

# sequencer Icarus benches and OpenROAD flow
.PHONY: sequencer flow

sequencer: seq
	$(PYTHON) -m seacap.sequencer --out build/sequencer

flow:
	bash flow/run.sh

# long records of the readout model, from block runs at tt with every block on its schematic
.PHONY: model-transfer model-spectrum

model-transfer:
	mkdir -p build/model
	$(PYTHON) -m seacap.readout transfer --corner tt

model-spectrum:
	mkdir -p build/model doc/plots
	$(PYTHON) -m seacap.readout spectrum --corner tt

# plots and datasheet table of a sign-off run: make plots datasheet SIGNOFF=folder RUN="the run that made it"
.PHONY: plots datasheet

SIGNOFF ?= build/signoff/seacap
SIGNOFF_CA ?= build/signoff/seacap_ca

plots:
	@test -n "$(RUN)" || { echo 'plots: give RUN="the run that made $(SIGNOFF)"'; exit 1; }
	$(PYTHON) -m seacap.plots $(SIGNOFF) --run "$(RUN)" --out doc/plots

datasheet:
	@test -n "$(RUN)" || { echo 'datasheet: give RUN="the run that made $(SIGNOFF)"'; exit 1; }
	$(PYTHON) -m seacap.datasheet $(SIGNOFF) --ca $(SIGNOFF_CA) --run "$(RUN)" --out doc/datasheet_results.rst
