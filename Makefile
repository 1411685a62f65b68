XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lo_buffer lo_driver_a lo_driver_b switch_quad_a switch_quad_b \
         a1_amp a2_stage m3_combiner bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all netlists rx test pytest signoff layout layout-png model clean datasheet \
        record-model record-two-tone record-nf-if

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 even when a symbol is missing, so the result is checked for its subcircuit
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -qi 'symbol not found\|^\*\*\*\* unknown' $@ || { echo "unresolved symbol in $@"; rm -f $@; exit 1; }

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := switch_quad_a lo_driver_a a1_amp a2_stage m3_combiner

layout: build/layout/rx_core.gds build/layout/rx_core_merged.spice build/netlist/rx_core_lvs.spice

# magic runs in build/layout, where it writes the generated device cells
build/layout/rx_core.gds: layout/rx_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/rx_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rx_core.tcl </dev/null >magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# the netlist that the benches simulate: Magic's flat extraction of the drawn core with the
# fingers of each device joined, because finger by finger the receiver runs about five times slower
build/layout/rx_core_merged.spice: build/layout/rx_core.gds layout/extract.tcl rxmeas/merge.py
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl </dev/null >extract.log 2>&1
	@test -s build/layout/rx_core_flat.spice || { tail -20 build/layout/extract.log; exit 1; }
	$(PYTHON) -m rxmeas.merge build/layout/rx_core_flat.spice -o $@

# the core as LVS sees it, with its leaf cells
build/netlist/rx_core_lvs.spice: netlist/rx_core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	cat $(CORE_LEAVES:%=build/netlist/%.spice) netlist/rx_core.spice > $@

layout-png: build/layout/rx_core.gds
	$(PYTHON_EXE) doc/layout_png.py build/layout/rx_core.gds doc/rx_core_layout.png

MODEL_SOURCES := $(addprefix model/,complex_pkg.sv rf_network_pkg.sv baseband_pkg.sv rx_model_pkg.sv model_tb.sv)

model: build/model/Vmodel_tb

# lint: the testbench reads the mixer current, which Verilator counts as unused
build/model/Vmodel_tb: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary -O2 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --top-module model_tb \
	    -Mdir build/model -o Vmodel_tb $(MODEL_SOURCES) >build/model/verilator.log 2>&1 \
	    || { tail -20 build/model/verilator.log; exit 1; }

rx: netlists layout
	signoff sim signoff/rx.toml rx --corner tt

test: pytest signoff

pytest: netlists model
	$(PYTHON) -m pytest -q tests

# every configuration but the locked limits; signoff exits non-zero on SIGNOFF FAIL
signoff: netlists layout model
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build

# results tables from the last signoff run of each configuration, curves from doc/records
datasheet:
	$(PYTHON) doc/results.py
	$(PYTHON) doc/plots.py

# records of the model at tt, from the parameters that the model bench fits there
record-model: netlists layout model
	signoff sim signoff/rx.toml model --corner tt --samples 0
	$(PYTHON) -m rxmeas.model_records build/signoff/rx.sim.model/spec/model/tt/gain.params

# records too long for CI, written under doc/records whether the run passes or fails

RECORDS := build/records
TWO_TONE_DBM := -20,-26
NF_IF_HZ := 1e5,1.8e5,3.2e5,5.6e5,1e6,1.8e6,3.2e6,5.6e6,1e7,2e7

record-two-tone: netlists layout
	@mkdir -p $(RECORDS) doc/records
	/usr/bin/time -o $(RECORDS)/two_tone.time -f '%U %S %e' \
	    signoff sim records/transistor.toml two_tone --corner tt --samples 0 --at p_tone_dbm=$(TWO_TONE_DBM) \
	    -j 2 --out $(RECORDS)/two_tone >$(RECORDS)/two_tone.log 2>&1; \
	status=$$?; cat $(RECORDS)/two_tone.log; \
	$(PYTHON) -m rxmeas.records two-tone --status $$status --log $(RECORDS)/two_tone.log \
	    --time $(RECORDS)/two_tone.time --runs $(RECORDS)/two_tone/spec/two_tone --output doc/records/two_tone_tt

record-nf-if: netlists layout
	@mkdir -p $(RECORDS) doc/records
	/usr/bin/time -o $(RECORDS)/nf_if.time -f '%U %S %e' \
	    signoff sim signoff/rx.toml nf --corner tt --samples 0 --at f_if=$(NF_IF_HZ) \
	    -j 2 --out $(RECORDS)/nf_if >$(RECORDS)/nf_if.log 2>&1; \
	status=$$?; cat $(RECORDS)/nf_if.log; \
	$(PYTHON) -m rxmeas.records nf-if --status $$status --log $(RECORDS)/nf_if.log \
	    --time $(RECORDS)/nf_if.time --runs $(RECORDS)/nf_if/spec/nf --values $(RECORDS)/nf_if/spec/values.csv \
	    --points $(NF_IF_HZ) --output doc/records/nf_if_tt.csv

.PHONY: record-compression record-pad-s11

# RECORD_VIEW=--schematic runs the two records below with every cell schematic
RECORD_VIEW ?=

COMPRESSION_DBM := -40,-36,-32,-28,-24,-21,-18,-15,-12,-10

record-compression: netlists layout
	@mkdir -p $(RECORDS) doc/records
	/usr/bin/time -o $(RECORDS)/compression.time -f '%U %S %e' \
	    signoff sim signoff/rx.toml compression --corner tt --samples 0 $(RECORD_VIEW) \
	    --at p_comp_dbm=$(COMPRESSION_DBM) -j 2 --out $(RECORDS)/compression >$(RECORDS)/compression.log 2>&1; \
	status=$$?; cat $(RECORDS)/compression.log; \
	$(PYTHON) -m rxmeas.records compression --status $$status --log $(RECORDS)/compression.log \
	    --time $(RECORDS)/compression.time --runs $(RECORDS)/compression/spec/compression \
	    --points=$(COMPRESSION_DBM) --output doc/records/compression_tt.csv

# added capacitance at each RF pin, in farads for the deck and in fF for the record
PAD_F := 0,100e-15,200e-15,300e-15
PAD_FF := 0,100,200,300

record-pad-s11: netlists layout
	@mkdir -p $(RECORDS) doc/records
	/usr/bin/time -o $(RECORDS)/pad_s11.time -f '%U %S %e' \
	    signoff sim records/transistor.toml pad_s11 --corner tt,ff_cold --samples 0 $(RECORD_VIEW) \
	    --at c_pad=$(PAD_F) \
	    -j 2 --out $(RECORDS)/pad_s11 >$(RECORDS)/pad_s11.log 2>&1; \
	status=$$?; cat $(RECORDS)/pad_s11.log; \
	$(PYTHON) -m rxmeas.records pad-s11 --status $$status --log $(RECORDS)/pad_s11.log \
	    --time $(RECORDS)/pad_s11.time --runs $(RECORDS)/pad_s11/spec/pad_s11 \
	    --points=$(PAD_FF) --output doc/records/s11_pad.csv
