# nap-sturdy build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# Top-plate parasitic per side assumed by the array sizing
CPAR_FF := 45

LEAVES := $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard xschem/*.sch))

.PHONY: all osdi netlist loop test signoff ci typ corners mc solver overload core model model-build logic flow clean

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: netlist loop core model-build osdi

# Loop coefficients against the netlists
loop: netlist
	python3 scripts/loop_synthesis.py --check-netlist --cpar-ff $(CPAR_FF)

test:
	python3 -m pytest -q tests

# Whole sign-off on every configuration, one run a core
JOBS ?= $(shell nproc)
signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; start=$$(date +%s); \
		signoff run -j $(JOBS) $$config || exit 1; \
		echo "signoff run $$config: $$(( $$(date +%s) - start )) s on $(JOBS) cores"; \
	done

ci: all test signoff

# Whole modulator at tt, code by code
typ: all
	signoff sim benches/design.toml sine --corner tt --out build/signoff/typ
	python3 scripts/measure.py codes build/signoff/typ/spec/sine/tt/sine.dat

# Crossed corners, each block's shortest testbench once; signoff sim takes no single
# mismatch sample, so stf2, whose row has samples, runs with the first two
CROSSED := ss_hot_low,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_rc_low,ff_hot_rc_high
corners: all
	signoff sim benches/design.toml stability startup noise decision timing dc \
		--corner $(CROSSED) --samples 0 --at dc_input=0.7 --out build/signoff/corners
	signoff sim benches/design.toml stf2 --corner $(CROSSED) --samples 2 --out build/signoff/corners_stf2

# Whole-modulator mismatch, dc at the three inputs with five fixed seeds
mc: all
	signoff sim benches/design.toml dc --corner tt,ss_cold,ff_hot --samples 5 --out build/signoff/mc

# Production solver settings against a 1 ns step, 30 clocks of dc
solver: all
	signoff sim benches/design.toml solver --corner tt,ss_cold,ff_hot --at dc_input=-0.7,0,0.7 -j 9 --out build/signoff/solver

# Recovery from 1.2 of half FS
overload: all
	signoff sim benches/design.toml overload --corner tt,ss_cold,ff_hot --out build/signoff/overload

# Decimator against its reference, Verilator and Icarus
logic:
	rtl/logic.sh

# Decimator through the stock flow
flow:
	flow/run.sh

# Real-number model with block parameters simulated at tt
model: all
	signoff sim signoff/nap_sturdy.toml model --corner tt --samples 0 --out build/signoff/model
	@sed -n '/^model_bench: 1024/,$$p' build/signoff/model/spec/model/tt/command.log

# Verilator build of the model testbench
MODEL_SOURCES := model/sturdy_model.sv model/model_tb.sv
model-build: build/model/obj/model_tb
build/model/obj/model_tb: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -Wno-fatal -O2 --build-jobs 2 --top-module model_tb \
		-Mdir build/model/obj -o model_tb $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
		|| { tail -20 build/model/verilator.log >&2; exit 1; }
	@test -x $@

netlist: $(LEAVES)

# Step bound of the testbenches' solver guard
osdi: build/osdi/step_bound.osdi
build/osdi/%.osdi: benches/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@ > build/osdi/$*.log 2>&1 || { cat build/osdi/$*.log >&2; exit 1; }
	@test -s $@

# Drawn core; Magic exits 0 on a script error, so the rule checks for both cells
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LAYOUT := build/layout/residue_array.mag build/layout/comp_pre.mag

core: $(CORE_LAYOUT) build/drawn/residue_array.spice build/drawn/comp_pre.spice

# The drawn cells are compared without the schematic's wire-load estimates (the ideal C lines)
build/drawn/%.spice: build/netlist/%.spice
	@mkdir -p build/drawn
	awk '/^C/ {skip = 1; next} /^\+/ && skip {next} {skip = 0; print}' $< > $@

$(CORE_LAYOUT) &: layout/core.tcl build/netlist/residue_array.spice build/netlist/comp_pre.spice
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/core_layout.log 2>&1
	@grep -q "^comp_pre: " build/core_layout.log || { cat build/core_layout.log >&2; exit 1; }
	@test -s build/layout/residue_array.mag && test -s build/layout/comp_pre.mag

# OTA copies for the stability bench, with a loop-gain probe in the CMFB sense path
netlist: build/netlist/ota1_probed.spice build/netlist/ota2_probed.spice
build/netlist/%_probed.spice: build/netlist/%.spice scripts/probe_cmfb.py
	python3 scripts/probe_cmfb.py $< $@

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

clean:
	rm -rf build
