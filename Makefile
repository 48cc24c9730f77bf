# tacit-tank: netlists, benches and tests

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vco_core vco_tail vco_bank vco_varactor vco_buffer
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3
CONFIG := signoff/tacit-tank.toml

.PHONY: all netlists run test signoff clean

all: netlists

netlists: $(NETLISTS)

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

xschem/vco_bank.sch: xschem/gen_vco_bank.py
	$(PYTHON) $< > $@

# whole VCO at the typical corner
run: netlists
	signoff sim $(CONFIG) vco --corner tt

test: netlists
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
