# ---------------------------------------------------------------------------
# Makefile            pisplit netlists, typical run, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG    = signoff/pisplit.toml
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    = xschem -n -s -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES    = pisplit_bias pisplit_sources pisplit_core pisplit_r1
NETLISTS  = $(LEAVES:%=build/netlist/%.spice)
GENERATED = build/gen/pisplit_c1.spice build/gen/pisplit_c2.spice \
            build/gen/pisplit_r1.sch build/gen/pisplit_bias.sch \
            build/gen/pisplit_sources.sch

.PHONY: all netlists generated section plots mismatch test check clean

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

build/gen/pisplit_bias.sch build/gen/pisplit_sources.sch: scripts/gen_bias.py
	@mkdir -p build/gen
	$(PYTHON) scripts/gen_bias.py --out build/gen

section: netlists
	$(SIGNOFF) sim $(CONFIG) section --corner tt

# Datasheet curves in doc/, written by the script
plots: netlists
	$(PYTHON) scripts/plot_curves.py

# Sigma of Q at codes 0 and 31 by block, a design tool outside CI
mismatch: netlists
	$(PYTHON) scripts/q_mismatch.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

check: netlists generated test
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
