# GENTLE cell library: `make` builds it, `make test` tests and signs it off

CELLS := gentle_inv_1 gentle_buf_2 gentle_c2_1 gentle_dice_1 gentle_tap gentle_fill_1
KIND_gentle_tap := -kind tap
KIND_gentle_fill_1 := -kind fill
# the DICE latch routes only from its stated column order
KIND_gentle_dice_1 := -order cells/gentle_dice_1.order
GENTLE := $(wildcard gentle/*.tcl) gentle/gentle.sh tech/slice.tcl
PYTHON_EXE ?= python3
HARDENING_JOBS ?= 2
LIB_CELLS := gentle_inv_1 gentle_buf_2 gentle_c2_1 gentle_dice_1
LIBS := build/lib/gentle_tt.lib build/lib/gentle_ss.lib
CHAR := $(filter-out char/handcheck.py,$(wildcard char/*.py)) $(wildcard char/*.toml)
HARDENING := $(wildcard hardening/*.py hardening/*.toml hardening/lists/*.toml) char/spice.py char/handcheck.py

.PHONY: all cells block lib views hardening test unit misses signoff clean
.SECONDARY:

all: cells block lib

cells: $(CELLS:%=build/gentle/%.txt) build/lef/gentle_site.lef

block: build/block/first.gds
	$(PYTHON_EXE) block/summary.py build/block/first.log

build/netlist/%.spice: cells/%.sch cells/export.sh
	cells/export.sh $* build/netlist

build/gentle/%.txt: build/netlist/%.spice $(GENTLE) $(wildcard cells/*.order)
	gentle/gentle.sh $< build/run/$* -out build $(KIND_$*)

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

unit:
	tclsh gentle/tests/all.tcl
	$(PYTHON_EXE) tests/test_gds_probe.py
	$(PYTHON_EXE) views/verilog/test_from_liberty.py
	$(PYTHON_EXE) tests/test_handcheck.py
	$(PYTHON_EXE) tests/test_char.py
	$(PYTHON_EXE) -m char.handcheck
	rm -rf build/verilog && $(PYTHON_EXE) views/verilog/from_liberty.py views/lib/gentle_tt.lib build/verilog
	diff -r build/verilog views/verilog --exclude='*.py' --exclude=__pycache__
	$(PYTHON_EXE) benches/dice_write/test_run.py
	$(PYTHON_EXE) benches/dice_write/run.py
	$(PYTHON_EXE) tests/test_kit_edges.py
	$(PYTHON_EXE) tests/test_hardening.py
	$(PYTHON_EXE) tests/test_spacing.py
	$(PYTHON_EXE) tech/kit_edges.py
	tclsh tests/lefcheck.tcl views/lef/*.lef

# the listed misses of signoff/pending, run and printed; they do not stop a build
misses:
	-tclsh gentle/tests/all.tcl -file layout.test -constraints listedMiss -match layout-3.1

signoff: all
	signoff run signoff/gentle.toml > build/signoff.txt; status=$$?; cat build/signoff.txt; exit $$status

# unit tests, then the sign-off, each with its time
test: all
	@start=$$(date +%s); $(MAKE) --no-print-directory unit || exit 1; \
	echo "stage unit tests $$(($$(date +%s) - start)) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff || exit 1; \
	echo "stage signoff run $$(($$(date +%s) - start)) s"

clean:
	rm -rf build
