XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lo_buffer lo_driver_a lo_driver_b switch_quad_a switch_quad_b \
         a1_amp a2_stage m3_combiner bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all netlists rx test pytest signoff layout layout-png clean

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

layout: build/layout/rx_core.gds build/netlist/rx_core_lvs.spice

# magic runs in build/layout, where it writes the generated device cells
build/layout/rx_core.gds: layout/rx_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/rx_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rx_core.tcl </dev/null >magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# the core as LVS sees it, with its leaf cells
build/netlist/rx_core_lvs.spice: netlist/rx_core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	cat $(CORE_LEAVES:%=build/netlist/%.spice) netlist/rx_core.spice > $@

layout-png: build/layout/rx_core.gds
	$(PYTHON_EXE) doc/layout_png.py build/layout/rx_core.gds doc/rx_core_layout.png

rx: netlists layout
	signoff sim signoff/rx.toml rx --corner tt

test: pytest signoff

pytest: netlists
	$(PYTHON) -m pytest -q tests

# every configuration but the locked limits; signoff exits non-zero on SIGNOFF FAIL
signoff: netlists layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
