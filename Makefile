# ---------------------------------------------------------------------------
# Makefile            pisplit netlists, typical run, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG    = signoff/pisplit.toml
CONFIGS   = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    = xschem -n -s -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES    = pisplit_bias pisplit_sources pisplit_core pisplit_r1
NETLISTS  = $(LEAVES:%=build/netlist/%.spice)
GENERATED = build/gen/pisplit_c1.spice build/gen/pisplit_c2.spice \
            build/gen/pisplit_r1.sch

.PHONY: all netlists generated section plots test check clean

# ---------------------------------------------------------------------------
# Build and typical run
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

build/gen/pisplit_r1.sch: scripts/gen_r1.py
	@mkdir -p build/gen
	$(PYTHON) scripts/gen_r1.py --out $@

section: netlists
	$(SIGNOFF) sim $(CONFIG) section --corner tt

# Datasheet curves in doc/, written by the script
plots: netlists
	$(PYTHON) scripts/plot_curves.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

# Every configuration runs whole, and a failing one fails the target after
# the others have run.
check: netlists generated test
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
