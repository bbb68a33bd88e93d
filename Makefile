CELLS := biasgen resonator neggm faststart cmlbuf
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/iglint.toml

.PHONY: all netlists test wake tuning sleep signoff gyrator_ac code_step clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

test:
	python3 -m pytest -q tests

wake tuning sleep: netlists
	signoff sim $(CONFIG) $@ --corner tt

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
