# tacit-tank: netlists, benches and tests

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vco_core vco_tail vco_bank vco_varactor vco_buffer
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3
CONFIG := signoff/tacit-tank.toml

.PHONY: all netlists run bank vbnoise test signoff clean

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

# vco_bank alone at tt: side-equivalent capacitance and Q at every code
bank: build/vco_bank.spice
	@mkdir -p build/bank
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bank/
	cd build/bank && PDK=ihp-sg13g2 ngspice -b ../../benches/vco_bank.sp | grep -E '^(code|floor|lsb)'

# vco_tail alone at tt: noise on VB at 1 MHz and its phase-noise line
vbnoise: build/vco_tail.spice
	@mkdir -p build/vbnoise
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/vbnoise/
	cd build/vbnoise && PDK=ihp-sg13g2 ngspice -b ../../benches/vb_noise.sp | grep -E '^(vb_)'

test: netlists
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
