# GENTLE cell library: `make` builds it, `make test` tests and signs it off

CELLS := gentle_inv_1 gentle_buf_2 gentle_c2_1 gentle_dice_1 gentle_tap gentle_fill_1
KIND_gentle_tap := -kind tap
KIND_gentle_fill_1 := -kind fill
# the DICE latch routes only from its stated column order
KIND_gentle_dice_1 := -order cells/gentle_dice_1.order
GENTLE := $(wildcard gentle/*.tcl gentle/route/*.tcl) gentle/gentle.sh tech/slice.tcl
PYTHON_EXE ?= python3
HARDENING_JOBS ?= 2
LIB_CELLS := gentle_inv_1 gentle_buf_2 gentle_c2_1 gentle_dice_1
LIBS := build/lib/gentle_tt.lib build/lib/gentle_ss.lib
CHAR := $(filter-out char/handcheck.py,$(wildcard char/*.py)) $(wildcard char/*.toml)
HARDENING := $(wildcard hardening/*.py hardening/*.toml hardening/lists/*.toml) char/spice.py char/handcheck.py

# cells built from parts, drawn apart from the library: a buffer of two
# gentle_inv_1 and the DICE part that the latches are built from
PARTS := parts_buf gentle_dice_part
KIND_gentle_dice_part := -order cells/gentle_dice_part.order

PLACE_CASES := $(sort $(basename $(notdir $(wildcard tests/cases/place/*.spice))))
WIDTHS := tests/cases/place/widths.txt

.PHONY: all cells parts parts-cells block lib views hardening test unit widths cases misses signoff clean
.SECONDARY:

all: cells block lib

cells: $(CELLS:%=build/gentle/%.txt) build/lef/gentle_site.lef

block: build/block/first.gds
	$(PYTHON_EXE) block/summary.py build/block/first.log

build/netlist/%.spice: cells/%.sch cells/export.sh
	cells/export.sh $* build/netlist

build/gentle/%.txt: build/netlist/%.spice $(GENTLE) $(wildcard cells/*.order)
	gentle/gentle.sh $< build/run/$* -out build $(KIND_$*)

build/netlist/parts_buf.spice: tests/cases/parts/parts_buf.sch cells/gentle_inv_1.sch cells/gentle_inv_1.sym cells/export.sh
	cells/export.sh $< build/netlist

build/parts/gentle/%.txt: build/netlist/%.spice $(GENTLE) $(wildcard cells/*.order)
	gentle/gentle.sh $< build/run/parts-$* -out build/parts $(KIND_$*)

parts-cells: $(PARTS:%=build/parts/gentle/%.txt)

# the cells built from parts through the kit's DRC and LVS, and their
# abstracts beside the library's tap
parts: parts-cells build/gentle/gentle_tap.txt build/lef/gentle_site.lef
	signoff run signoff/parts.toml --only drc,lvs,lef,abutment > build/parts/signoff.txt; status=$$?; cat build/parts/signoff.txt; exit $$status

build/lef/gentle_site.lef: gentle/site.tcl tech/slice.tcl gentle/rules.tcl
	tclsh gentle/site.tcl $@

# the first routed block: the row cells beside and above kit cells
build/block/first.def: block/first.tcl block/first.v $(CELLS:%=build/gentle/%.txt) build/lef/gentle_site.lef views/lib/gentle_tt.lib
	mkdir -p build/block
	openroad -exit -no_init block/first.tcl > build/block/first.log 2>&1 || { tail -20 build/block/first.log; exit 1; }

build/block/first.gds: build/block/first.def block/merge.py
	$(PYTHON_EXE) block/merge.py > build/block/merge.log || { cat build/block/merge.log; exit 1; }

# Liberty at every corner of the limits file, from the netlists that signoff re-simulates
lib: $(LIBS)

$(LIB_CELLS:%=build/extracted/%.spice) &: $(LIB_CELLS:%=build/gentle/%.txt)
	signoff extract signoff/gentle.toml $(LIB_CELLS)

$(LIBS) &: $(LIB_CELLS:%=build/extracted/%.spice) $(LIB_CELLS:%=views/lef/%.lef) $(CHAR) signoff/gentle.limits.toml
	$(PYTHON_EXE) -m char --jobs 2 --out build/lib $(LIB_CELLS)

# critical charge and node spacing of the DICE latch, on the netlist that
# signoff's own hit bench simulates
hardening: build/hardening/critical_charge.txt build/hardening/spacing.txt

build/hardening/critical_charge.txt: build/extracted/gentle_dice_1.spice $(HARDENING) signoff/gentle.limits.toml
	$(PYTHON_EXE) -m hardening.study --jobs $(HARDENING_JOBS)

build/hardening/spacing.txt: build/gentle/gentle_dice_1.txt hardening/spacing.py hardening/lists/dice.toml
	$(PYTHON_EXE) hardening/spacing.py build/gds/gentle_dice_1.gds --lists hardening/lists/dice.toml --out $@

# refresh the committed views from a build: abstracts, Liberty, and the
# Verilog written from the typical Liberty
views: cells lib
	cp build/lef/*.lef views/lef/
	cp build/lib/*.lib views/lib/
	$(PYTHON_EXE) views/verilog/from_liberty.py views/lib/gentle_tt.lib views/verilog

# each suite's output and exit status go to build/unit/KIND-NAME.log and
# .status, and KIND (tcltest, unittest or check) tells tests/unit_totals.py
# how to count it. A failing suite does not stop the ones after it.
suite = { $(2); echo $$? > build/unit/$(1).status; } 2>&1 | tee build/unit/$(1).log

unit:
	rm -rf build/unit && mkdir -p build/unit
	$(call suite,tcltest-gentle,tclsh gentle/tests/all.tcl)
	$(call suite,unittest-gds_probe,$(PYTHON_EXE) tests/test_gds_probe.py)
	$(call suite,unittest-from_liberty,$(PYTHON_EXE) views/verilog/test_from_liberty.py)
	$(call suite,unittest-handcheck,$(PYTHON_EXE) tests/test_handcheck.py)
	$(call suite,unittest-char,$(PYTHON_EXE) tests/test_char.py)
	$(call suite,unittest-spice,$(PYTHON_EXE) tests/test_spice.py)
	$(call suite,check-handcheck,$(PYTHON_EXE) -m char.handcheck)
	$(call suite,check-verilog,rm -rf build/verilog && $(PYTHON_EXE) views/verilog/from_liberty.py views/lib/gentle_tt.lib build/verilog \
		&& diff -r build/verilog views/verilog --exclude='*.py' --exclude=__pycache__)
	$(call suite,unittest-dice_write,$(PYTHON_EXE) benches/dice_write/test_run.py)
	$(call suite,check-dice_write,$(PYTHON_EXE) benches/dice_write/run.py)
	$(call suite,unittest-kit_edges,$(PYTHON_EXE) tests/test_kit_edges.py)
	$(call suite,unittest-hardening,$(PYTHON_EXE) tests/test_hardening.py)
	$(call suite,unittest-spacing,$(PYTHON_EXE) tests/test_spacing.py)
	$(call suite,check-kit_edges,$(PYTHON_EXE) tech/kit_edges.py)
	$(call suite,check-lefcheck,tclsh tests/lefcheck.tcl views/lef/*.lef)
	$(call suite,unittest-unit_totals,$(PYTHON_EXE) tests/test_unit_totals.py)
	$(call suite,unittest-block_summary,$(PYTHON_EXE) block/test_summary.py)
	$(call suite,unittest-gds_sums,$(PYTHON_EXE) tests/test_gds_sums.py)
	$(call suite,unittest-label_nets,$(PYTHON_EXE) tests/test_label_nets.py)
	$(PYTHON_EXE) tests/unit_totals.py build/unit

# every netlist of tests/cases/place drawn and its width held to the table,
# so that a change that widens a cell fails
widths: $(PLACE_CASES:%=build/cases/%.result)
	tclsh tests/widths.tcl $(WIDTHS) build/cases signoff/cases.toml

build/cases/%.result: tests/cases/place/%.spice $(WIDTHS) $(GENTLE) $(wildcard tests/cases/place/*.order)
	@mkdir -p build/cases
	@trials=$$(tclsh tests/widths.tcl --trials $(WIDTHS) $*) && \
	order=$$(test -f tests/cases/place/$*.order && echo "-order tests/cases/place/$*.order"); \
	{ gentle/gentle.sh $< build/cases/run/$* -out build/cases -trials $$trials $$order > build/cases/$*.out 2>&1; \
	  echo "status $$?"; tail -n 1 build/cases/$*.out; } > $@.part && mv $@.part $@
	@tail -n 1 $@

# the GDS of every cell and routed case held to the committed sums, then the
# routed cases through the kit's DRC and LVS
cases: widths cells parts-cells
	$(PYTHON_EXE) tests/gds_sums.py compare tests/cases/gds_sums.txt build
	signoff run signoff/cases.toml --only drc,lvs > build/cases/signoff.txt; status=$$?; cat build/cases/signoff.txt; exit $$status

# the listed misses of signoff/pending, run and printed; they do not stop a build
misses:
	-tclsh gentle/tests/all.tcl -file layout.test -constraints listedMiss -match layout-3.1
	-tclsh tests/widths.tcl --misses $(WIDTHS)

signoff: all
	signoff run signoff/gentle.toml > build/signoff.txt; status=$$?; cat build/signoff.txt; exit $$status

# unit tests, then the sign-off, each with its time
test: all
	@start=$$(date +%s); $(MAKE) --no-print-directory unit || exit 1; \
	echo "stage unit tests $$(($$(date +%s) - start)) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory cases || exit 1; \
	echo "stage width table and its cases $$(($$(date +%s) - start)) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory parts || exit 1; \
	echo "stage cells built from parts $$(($$(date +%s) - start)) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff || exit 1; \
	echo "stage signoff run $$(($$(date +%s) - start)) s"

clean:
	rm -rf build
