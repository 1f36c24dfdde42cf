# ---------------------------------------------------------------------------
# Makefile            pisplit netlists, layout, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
comma    := ,
SIGNOFF  ?= signoff
CONFIG    = signoff/pisplit.toml
CONFIGS   = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    = xschem -n -s -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES    = pisplit_bias pisplit_sources pisplit_core pisplit_r1
NETLISTS  = $(LEAVES:%=build/netlist/%.spice)
GENERATED = build/gen/pisplit_c1.spice build/gen/pisplit_c2.spice \
            build/gen/pisplit_r1.sch build/gen/crossings.toml \
            build/gen/pisplit_bias.sch build/gen/pisplit_sources.sch

MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_KLAYOUT ?= $(PYTHON_EXE)
DRAWN     = pisplit_core pisplit_bias
LAYOUTS   = $(DRAWN:%=build/layout/%.gds)

.PHONY: q-mismatch all netlists generated layout layout-png section plots mismatch model corner-files test check crossings clean

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

all: netlists generated section

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@

# Written again from their scripts; the sign-off compares them with the
# committed copies.
generated: $(GENERATED)

build/gen/pisplit_c1.spice build/gen/pisplit_c2.spice: scripts/gen_arrays.py
	@mkdir -p build/gen
	$(PYTHON) scripts/gen_arrays.py --out build/gen

build/gen/pisplit_r1.sch: scripts/gen_r1.py scripts/gen_bias.py
	@mkdir -p build/gen
	$(PYTHON) scripts/gen_r1.py --out $@

build/gen/pisplit_bias.sch build/gen/pisplit_sources.sch: scripts/gen_bias.py
	@mkdir -p build/gen
	$(PYTHON) scripts/gen_bias.py --out build/gen

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

# Magic draws each block from its script into build/layout. Magic exits 0
# even when the script stops on an error, so the GDS is removed first and
# must be there afterwards.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout/home
	@rm -f $@
	HOME=$(CURDIR)/build/layout/home $(MAGIC) $< </dev/null \
	    > build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	@test -s $@ || (cat build/layout/$*.log; exit 1)

# Layout pictures in doc/, written by the script
layout-png: layout
	$(PYTHON_KLAYOUT) scripts/plot_layout.py pisplit_core
	$(PYTHON_KLAYOUT) scripts/plot_layout.py pisplit_bias --width 1200

# ---------------------------------------------------------------------------
# Typical run and curves
# ---------------------------------------------------------------------------

section: netlists generated layout
	$(SIGNOFF) sim $(CONFIG) section --corner tt

# Datasheet curves in doc/, written by the script
plots: netlists generated layout
	$(PYTHON) scripts/plot_curves.py

# Sigma of Q at codes 0 and 31 by block, a design tool outside CI
mismatch: netlists generated layout
	$(PYTHON) scripts/q_mismatch.py

# Python model at the committed corner files (tests/cases/model_*.json),
# with Q against code in doc/model_q.png
model:
	$(PYTHON) scripts/model_report.py

# Corner files for `make model`, one per sign-off corner, written by the model
# bench. A bench that fails after writing its corner file (the model check)
# still leaves the file copied, and the target fails.
CORNERS   = tt ss_cold ss_hot ff_cold ss_hot_lowrc
CORNER_RUN = build/signoff/corner-files

corner-files: netlists generated layout
	@status=0; $(SIGNOFF) sim $(CONFIG) model -j 2 --out $(CORNER_RUN) \
	    --corner $(subst $(eval) ,$(comma),$(CORNERS)) || status=1; \
	for corner in $(CORNERS); do \
	    file=$(CORNER_RUN)/spec/model/$$corner/corner.json; \
	    if test -s $$file; then cp $$file tests/cases/model_$$corner.json; \
	    else echo "no corner file at $$corner"; status=1; fi; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

# Every configuration runs whole, and a failing one fails the target after
# the others have run.
check: netlists generated layout test
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Trims, start-up and the core ratio at the 60 corner crossings. Every AC
# operating point at the cold crossings falls back to gmin stepping, so the
# sweep takes about 34 minutes on 8 cores and runs outside CI; its table is
# committed in doc/crossings_table.md.
crossings: netlists generated layout
	$(SIGNOFF) run sweeps/crossings.toml

build/gen/crossings.toml: scripts/gen_crossings.py
	@mkdir -p build/gen
	$(PYTHON) scripts/gen_crossings.py --out $@ --sweep build/gen/q_mismatch.toml

# Q after both trims over 20 fixed-seed draws at four extreme crossings, with
# 10 Mohm and 1 Gohm sources: 168 trim runs, too long for CI
q-mismatch: netlists generated layout
	$(SIGNOFF) run sweeps/q_mismatch.toml

clean:
	rm -rf build
