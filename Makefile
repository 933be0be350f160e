# nap-sturdy build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# Top-plate parasitic per side assumed by the array sizing
CPAR_FF := 45

LEAVES := $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard xschem/*.sch))

.PHONY: all netlist loop test signoff ci typ corners mc core model clean

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: netlist loop

# Loop coefficients against the netlists
loop: netlist
	python3 scripts/loop_synthesis.py --check-netlist --cpar-ff $(CPAR_FF)

test:
	python3 -m pytest -q tests

# Whole sign-off on every configuration
signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

ci: all test signoff

# Whole modulator at tt, code by code
typ: all
	signoff sim signoff/nap_sturdy.toml sine --corner tt
	python3 scripts/measure.py codes build/signoff/nap_sturdy.sim.sine/spec/sine/tt/sine.dat

# Whole modulator at every corner
corners: all
	signoff sim signoff/nap_sturdy.toml dc sine --corner tt,ss_cold,ff_hot

# Parts of the specification that are not built yet
mc model core:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

netlist: $(LEAVES)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

clean:
	rm -rf build
