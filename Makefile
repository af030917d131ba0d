# celvo: every view of the proving block scia is built from source here.
#   make          netlists (xschem) and layouts (Magic) of the cells drawn so far
#   make test     the above, pytest, `signoff run signoff/scia.toml` whole, and the open items
#   make explore  schematic-level decks of the ota at the three corners, tables in build/explore/
#   make crossings  the benches of every cell, extracted, at the crossings of the specification's ranges
#   make compiler     the compiled cells (capacitor arrays and switches) into build/compiler/
#   make check-arrays the symmetry check of every compiled array (part of make test)
#   make size     celvo size: designs/scia/sizing.json and doc/scia-sizing.md from the design file
#   make bench    time of celvo budget and celvo size against the root-finding path
# Needs $PDK_ROOT with sky130A, and on PATH: xschem, magic, netgen, ngspice, signoff, python3.
SHELL := /bin/bash
.DELETE_ON_ERROR:

PYTHON ?= python3
# Python packages the project imports, installed by pip where this python lacks them
PYDEPS := numpy scipy sympy matplotlib pytest pytest-xdist jinja2 klayout
# pytest workers, one a core this process may use; each test module runs whole in one worker
JOBS ?= $(shell nproc)
PYTEST_FLAGS := -q -n $(JOBS) --dist loadscope --no-loadscope-reorder
CELLS := ota
ARRAYS := scia_caps cmfb_caps
SWITCHES := sw_in sw_fb sw_s3
DESIGN := designs/scia/design.toml
KIT := $(PDK_ROOT)/sky130A
MAGICRC := $(KIT)/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MODELS := $(KIT)/libs.tech/combined/sky130.lib.spice
SIZING := designs/scia/sizing.json

NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
TABLES := build/gmid/built
COMPILED := $(ARRAYS:%=build/compiler/%.gds) $(SWITCHES:%=build/compiler/%.gds)
COMPILER_SOURCES := $(wildcard celvo/compiler/*.py celvo/compiler/templates/*.j2)

.PHONY: all tables netlists layouts compiler check-arrays size tools test pytest python-deps signoff \
	pending explore crossings bench clean

all: tables netlists layouts compiler

tables: tools python-deps $(TABLES)
netlists: tools $(NETLISTS)
layouts: tools $(LAYOUTS)
compiler: python-deps $(COMPILED)

# A missing tool or kit file stops the build by name; nothing is skipped.
tools:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (it must name the folder that holds sky130A)"; exit 1; }
	@for f in $(MAGICRC) $(XSCHEMRC) $(MODELS); do \
	  test -f $$f || { echo "make: kit file missing: $$f"; exit 1; }; done
	@for t in xschem magic netgen ngspice signoff $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "make: tool missing: $$t (not on PATH)"; exit 1; }; done

# gm/ID tables of every device type at the three corners (ngspice, one thread a run)
$(TABLES): celvo/tables.py celvo/spice.py $(SIZING) | tools python-deps
	@rm -f $@
	$(PYTHON) -m celvo tables
	@touch $@

# Schematic netlists (xschem batch, the kit's xschemrc)
build/xschem/%.spice: designs/scia/xschem/%.sch designs/scia/xschem/%.sym designs/scia/xschem/netlist.sh | tools
	bash designs/scia/xschem/netlist.sh $* build/xschem

# Layouts (Magic batch, devices from Magic's own generators, sizes from sizing.json)
build/gds/%.gds: designs/scia/mag/%.tcl designs/scia/mag/lib/rows.tcl $(SIZING) | tools
	@rm -rf build/mag/$* && mkdir -p build/gds build/mag/$*
	SIZING=$(SIZING) GDS=$@ LEF=build/lef/$*.lef WORK=build/mag/$* \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/mag/$*.out 2>&1 \
	  || { tail -20 build/mag/$*.out; echo "make: magic failed on $<"; exit 1; }
	@grep -q "magic drc errors: 0$$" build/mag/$*.out \
	  || { grep "magic drc errors" build/mag/$*.out; echo "make: $@ has Magic DRC errors"; exit 1; }
	@test -s $@ || { echo "make: magic wrote no $@"; exit 1; }
	@test -s build/lef/$*.lef || { echo "make: magic wrote no build/lef/$*.lef"; exit 1; }

# Compiled cells: SPICE, GDS and LEF of each array, SPICE and GDS of its unit; SPICE, GDS and LEF
# of each switch
$(ARRAYS:%=build/compiler/%.gds): build/compiler/%.gds: $(COMPILER_SOURCES) $(DESIGN) | python-deps
	@mkdir -p build/compiler
	$(PYTHON) -m celvo compile caparray $(DESIGN) $* --out build/compiler

$(SWITCHES:%=build/compiler/%.gds): build/compiler/%.gds: $(COMPILER_SOURCES) $(DESIGN) celvo/tables.py | python-deps
	@mkdir -p build/compiler
	$(PYTHON) -m celvo compile switch $(DESIGN) $* --out build/compiler

# The sizing (committed, generated): run after a change of the design file, then `make` rebuilds
# the tables and the views that follow sizing.json. A missed margin with an out_of_reach reason
# in the design file is printed and does not stop it; one without a reason does (exit 1).
size: tables
	$(PYTHON) -m celvo size $(DESIGN)

bench: tables
	$(PYTHON) bench/speed.py

# Units, centroids and the dummy ring of every compiled array, read back from its GDS
check-arrays: compiler
	@for a in $(ARRAYS); do \
	  echo "== check array $$a"; \
	  $(PYTHON) -m celvo check array build/compiler/$$a.gds $(DESIGN) $$a || exit 1; done

pytest: all python-deps
	$(PYTHON) -m pytest $(PYTEST_FLAGS) tests

signoff: all
	signoff run signoff/scia.toml

pending:
	@echo "== signoff/pending (open items) =="
	@cat signoff/pending

# pip's cache is off because HOME may be empty
python-deps:
	@$(PYTHON) -c "import numpy, scipy, sympy, matplotlib, pytest, xdist, jinja2, klayout.db" \
	  2>/dev/null \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir $(PYDEPS) \
	  || { echo "make: pip could not install $(PYDEPS)"; exit 1; }

test: all python-deps
	@$(MAKE) --no-print-directory check-arrays
	@start=$$(date +%s); $(PYTHON) -m pytest $(PYTEST_FLAGS) tests; rc=$$?; \
	  echo "stage pytest: $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	  test $$rc -eq 0 || { echo "make: pytest failed"; exit 1; }
	@start=$$(date +%s); signoff run signoff/scia.toml; rc=$$?; \
	  echo "stage signoff: $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	  $(MAKE) --no-print-directory pending; \
	  test $$rc -eq 0 || { echo "make: signoff run failed"; exit 1; }

# Design runs, never part of CI. Each bench's table goes to build/explore/BENCH.md.
EXPLORE := ota_op ota_xnode ota_gain_sweep ota_ac ota_settle
SPEC_CORNERS := tt,ss_hot,ff_cold

designs/scia/explore/ota_op.sp: designs/scia/explore/ota_op_deck.py $(SIZING)
	$(PYTHON) $< > $@

explore: netlists designs/scia/explore/ota_op.sp
	@mkdir -p build/explore
	@for b in $(EXPLORE); do \
	  signoff sim signoff/explore.toml $$b --schematic > build/explore/$$b.out 2>&1 \
	    || { cat build/explore/$$b.out; echo "make: signoff sim failed on $$b"; exit 1; }; \
	  $(PYTHON) -m celvo.report runs build/signoff/explore.sim.$$b/spec/$$b $(SPEC_CORNERS) \
	    > build/explore/$$b.md || exit 1; \
	  echo "== $$b (schematic)"; cat build/explore/$$b.md; done

crossings: all
	signoff run signoff/crossings.toml --only spec
	@$(PYTHON) -m celvo.report values build/signoff/crossings/spec/values.csv | tee build/crossings.md

clean:
	rm -rf build
