SHELL := /bin/bash
CELLS := biasgen resonator neggm faststart cmlbuf
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/iglint.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/gds/resonator.gds build/gds/neggm.gds
HOME ?= /tmp/iglint-home
# Parallel ngspice runs of the long sweeps, kept low because the machines are shared
JOBS ?= 2

.PHONY: all setup netlists layout layout_png test wake tuning sleep gyrator_ac stability crossings biasgen_block biasgen_mismatch mismatch_50 signoff check clean

all: netlists

setup:
	python3 -m pip install -q -r requirements.txt
	@mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "no $$gds"; exit 1; }; done

layout_png: doc/layout_resonator.png doc/layout_neggm.png

doc/layout_%.png: build/gds/%.gds doc/render_layout.py
	klayout -zz -rd gds=$< -rd png=$@ -r doc/render_layout.py

test:
	python3 -m pytest -q tests

wake tuning sleep gyrator_ac: setup netlists
	signoff sim $(CONFIG) $@ --corner tt

# The plain loop's netlist shorts RF, so its Q is the gyrator's without the loop delay.
build/plain/resonator.spice: build/netlist/resonator.spice
	@mkdir -p $(dir $@)
	sed -E 's/^XRF([PN]) (G[PN]) (TANK[PN]) VSS sky130_fd_pr__res_high_po .*/RF\1 \2 \3 1m/' $< > $@
	@test $$(grep -c '^RF[PN] ' $@) = 2 || { echo "RF not found in $<"; rm -f $@; exit 1; }

# The amplitude loop's step response runs where the loop is weakest and at the crossings.
STEP_CORNERS = tt ss_cold ff_hot $(CROSSINGS)

stability: setup netlists build/plain/resonator.spice
	rm -rf build/stability
	signoff sim benches/corners.toml gyrator_raw -j 4 --schematic --out build/stability/real
	signoff sim benches/corners.toml gyrator_raw -j 4 --schematic -D netlists=plain --out build/stability/plain
	python3 -m iglint.stability build/stability/real/spec/gyrator_raw build/stability/plain/spec/gyrator_raw > build/stability/gyrator.md; \
	status=$$?; cat build/stability/gyrator.md; \
	for corner in $(STEP_CORNERS); do \
		signoff sim benches/corners.toml amplitude_step --corner $$corner --out build/stability/step_$$corner \
			> build/stability/step_$$corner.log 2>&1 || status=1; grep -E '^amplitude_step ' build/stability/step_$$corner.log || tail -n 3 build/stability/step_$$corner.log; \
	done; exit $$status

# Each block's shortest bench at the crossing corners; the gyrator's are in make stability.
CROSSINGS := ss_cold_lowrc ss_hot_lowrc ff_cold_highrc ff_hot_lowv_highrc
CROSSING_BENCHES := cmlbuf_stability wake

crossings: setup netlists layout
	rm -rf build/crossings
	for corner in $(CROSSINGS); do \
		signoff sim benches/corners.toml $(CROSSING_BENCHES) --corner $$corner -j 3 --out build/crossings/$$corner \
			> build/crossings.$$corner.log 2>&1; echo "$$corner: exit $$?"; grep -E '^[a-z_]+ [a-z_]+:' build/crossings.$$corner.log; \
	done

# The bias generator's wake into its own blocks, at every corner and crossing.
MAIN_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
comma := ,
empty :=
BLOCK_CORNERS := $(subst $(empty) $(empty),$(comma),$(strip $(MAIN_CORNERS) $(CROSSINGS)))

biasgen_block: setup netlists layout
	rm -rf build/biasgen_block
	signoff sim benches/blocks.toml biasgen --corner $(BLOCK_CORNERS) --at band=0,1 -j $(JOBS) --out build/biasgen_block

# Output currents of the bias generator alone under the same 50 seeds, at tt.
BIAS_CURRENTS := $(foreach code,0 4 7,igyr_ua_c$(code)_v300 igyr_ua_c$(code)_v1500 ineg_ua_c$(code)_v300) ibuf_ua irep_ua ifix_ua

biasgen_mismatch: setup netlists layout
	rm -rf build/biasgen_mismatch
	@status=0; \
	signoff sim benches/blocks.toml biasgen_mismatch --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/biasgen_mismatch || status=1; \
	python3 -m iglint.samples build/biasgen_mismatch --spread $(BIAS_CURRENTS) --worst step_margin_pct || status=1; \
	exit $$status

# Fixed seeds: the frequency spread at tt, and the two coverage edges held from their wake.
MISMATCH_SAMPLES := 50
MISMATCH_FREQUENCIES := $(foreach code,0 4 7,freq_mhz_c$(code)_v300 freq_mhz_c$(code)_v1500)
MISMATCH_OVERLAPS := overlap_pct_c0_c1 overlap_pct_c3_c4 overlap_pct_c4_c5 overlap_pct_c6_c7 overlap_pct

mismatch_50: setup netlists layout
	rm -rf build/mismatch_50
	@status=0; \
	signoff sim benches/blocks.toml mismatch --corner tt --samples $(MISMATCH_SAMPLES) --at band=0,1 -j $(JOBS) \
		--out build/mismatch_50/tt || status=1; \
	signoff sim benches/blocks.toml mismatch_edge --corner ff_cold_bottom,ss_cold_top --samples $(MISMATCH_SAMPLES) \
		--at band=0,1 -j $(JOBS) --out build/mismatch_50/edge || status=1; \
	echo; echo "== tt"; \
	python3 -m iglint.samples build/mismatch_50/tt --spread $(MISMATCH_FREQUENCIES) --worst $(MISMATCH_OVERLAPS) || status=1; \
	echo; echo "== coverage edges"; \
	python3 -m iglint.samples build/mismatch_50/edge --spread freq_mhz_c0_v300 freq_mhz_c7_v1500 \
		--highest freq_mhz_c0_v300 --worst freq_mhz_c7_v1500 || status=1; \
	exit $$status

signoff: netlists layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The whole check that CI runs: tests, then every sign-off configuration, ending on the verdicts.
check: setup netlists layout test
	@start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config 2>&1 | tee build/signoff.$$name.log; verdict=$${PIPESTATUS[0]}; \
		[ $$verdict -eq 0 ] || status=$$verdict; \
	done; \
	echo; echo "== signoff/pending"; cat signoff/pending; echo; \
	echo "sign-off time: $$(( $$(date +%s) - start )) s"; \
	for config in $(CONFIGS); do echo "$$config: $$(tail -n 1 build/signoff.$$(basename $$config .toml).log)"; done; \
	exit $$status

clean:
	rm -rf build
