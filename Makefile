# tacit-tank: netlists, benches and tests

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vco_core vco_tail vco_bank vco_varactor vco_buffer
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := vco_core vco_bank vco_varactor
CONFIG := signoff/tacit-tank.toml
# the start-up ratio at the two crossings where it is least; two runs, so it goes beside the drawn cells
CROSSING_CONFIG := signoff/startup_crossings.toml
# each drawn cell alone; the core once more without its isolboxes, for LVS
DRAWN_CONFIGS := signoff/vco_core_nobox.toml signoff/vco_core.toml signoff/vco_bank.toml signoff/vco_varactor.toml
# the project's own extracted netlists, for the devices Magic does not extract
EXTRACTED := build/vco_core_extracted.spice build/vco_varactor_extracted.spice build/vco_core_nobox_negr.sp
# what a run of the sign-off configuration reads: the netlists, the drawn cells and their extracted netlists
SIMULATED := $(NETLISTS) $(LAYOUTS:%=build/layout/%.gds) $(EXTRACTED)
RECORDS := benches/records.toml
# crossings of the specification's ranges (benches/records.toml): temperature and supply of each
CROSSINGS := slow_cold fast_hot_low ss_bcs ff_wcs
AT_slow_cold := --at temp=-20 --at vdd=1.32
AT_fast_hot_low := --at temp=85 --at vdd=1.08
AT_ss_bcs := --at temp=-20 --at vdd=1.08
AT_ff_wcs := --at temp=85 --at vdd=1.32
# corners of `make shares`: MOS (lv and hv), resistor, capacitor and diode sections, VDD, temperature
SHARES_CORNERS := tt fast
SHARES_tt := mos_tt res_typ cap_typ dio_tt 1.2 25
SHARES_fast := mos_ff res_bcs cap_bcs dio_ff 1.32 85

.PHONY: all netlists layout rules png run bank vbnoise shares $(SHARES_CORNERS:%=shares-%) crossings $(CROSSINGS:%=crossing-%) \
	settle bank-settle stress fm-check isf isf-plot sweeps sweep-codes sweep-tuning noise-curve startup plots test signoff clean

all: netlists

netlists: $(NETLISTS)

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

xschem/vco_bank.sch: xschem/gen_vco_bank.py xschem/schematic.py
	cd xschem && $(PYTHON) gen_vco_bank.py > vco_bank.sch

xschem/vco_tail.sch: xschem/gen_vco_tail.py xschem/schematic.py
	cd xschem && $(PYTHON) gen_vco_tail.py > vco_tail.sch

# drawn cells: each script runs in a fresh folder of its own, since Magic reuses any .mag it finds
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/kit.tcl layout/pcell.py
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "layout of $* wrote no GDS, see build/layout/$*/magic.log"; exit 1; }
	cp build/layout/$*/$*.gds $@

# the core without its isolboxes, for Magic's LVS, which draws no box device
build/vco_core_nobox.spice: build/vco_core.spice
	sed -e '/ isolbox /d' $< > $@

# the core's start-up bench for vco_core_nobox, with the boxes that its netlist leaves out
build/vco_core_nobox_negr.sp: benches/vco_core_negr.sp build/vco_core.spice layout/core_extracted.py layout/vco_core.tcl
	$(PYTHON) layout/core_extracted.py --bench $< build/vco_core.spice $@

# the core's extracted netlist, with the schematic's isolboxes (checked against the drawn size) put back
build/vco_core_extracted.spice: build/layout/vco_core.gds build/vco_core.spice build/vco_core_nobox.spice \
		layout/core_extracted.py layout/vco_core.tcl
	signoff extract signoff/vco_core_nobox.toml
	$(PYTHON) layout/core_extracted.py build/extracted/vco_core.spice build/vco_core.spice $@

# vco_varactor for signoff: Magic's wiring capacitance, from the flattened cell as signoff extracts it,
# with the two svaricaps that Magic cannot extract put back
build/vco_varactor_extracted.spice: build/layout/vco_varactor.gds build/vco_varactor.spice \
		layout/vco_varactor_wiring.tcl layout/vco_varactor_netlist.py
	rm -rf build/wiring/vco_varactor && mkdir -p build/wiring/vco_varactor
	$(PYTHON) layout/vco_varactor_netlist.py split $< build/wiring/vco_varactor/vco_varactor_flat.gds \
		build/wiring/vco_varactor/varicap.gds
	cd build/wiring/vco_varactor && magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../../layout/vco_varactor_wiring.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(PYTHON) layout/vco_varactor_netlist.py merge build/wiring/vco_varactor/vco_varactor_full.spice \
		build/wiring/vco_varactor/vco_varactor.ext build/wiring/vco_varactor/varicap_alone.spice \
		build/vco_varactor.spice $@

# the project's own LU.b and wide-metal scripts on every drawn cell; any marker fails
rules: $(LAYOUTS:%=build/layout/%.gds)
	@status=0; \
	$(PYTHON) rules/lu_b.py $^ || status=1; \
	$(PYTHON) rules/wide_metal.py $^ || status=1; \
	exit $$status

# pictures of the drawn cells for the README and the datasheet (committed)
png: $(LAYOUTS:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/png.py
	$(PYTHON) layout/png.py $< $@

# whole VCO at the typical corner
run: $(SIMULATED)
	signoff sim $(CONFIG) vco --corner tt --at temp=25 --samples 0

# vco_bank alone at tt: side-equivalent capacitance and Q at every code
bank: build/vco_bank.spice
	@mkdir -p build/bank
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bank/
	cd build/bank && PDK=ihp-sg13g2 ngspice -b ../../benches/vco_bank.sp | grep -E '^(code|floor|lsb)'

# vco_tail alone at tt, 25 C and 85 C: VB, its noise at 1 MHz and its phase-noise line at 250 MHz/V
vbnoise: build/vco_tail.spice
	@mkdir -p build/vbnoise
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/vbnoise/
	cd build/vbnoise && PDK=ihp-sg13g2 ngspice -b ../../benches/vb_noise.sp | grep -E '^(vb_)'

# every tank block alone at tt and at fast 85 C: side-equivalent C, G and share at 2.44 GHz and at the
# small-signal f0 of the whole tank, the 3% check, loaded Q and start-up ratio (benches/tank_shares.sp)
shares: $(SHARES_CORNERS:%=shares-%)

$(SHARES_CORNERS:%=shares-%): shares-%: $(NETLISTS)
	@mkdir -p build/shares/$*
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/shares/$*/
	@set -- $(SHARES_$*); printf '%s\n' '* corner $*' ".lib cornerMOSlv.lib $$1" ".lib cornerMOShv.lib $$1" \
		".lib cornerRES.lib $$2" ".lib cornerCAP.lib $$3" ".lib cornerDIO.lib $$4" ".temp $$6" ".param vdd = $$5" \
		> build/shares/$*/shares_corner.spice
	cd build/shares/$* && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../../benches/tank_shares.sp > shares.log 2>&1 || true
	@grep -q '^startup_ratio_f0 ' build/shares/$*/shares.log && ! grep -qiw 'nan' build/shares/$*/shares.log \
		|| { echo "shares at $*: no result or nan, see build/shares/$*/shares.log"; exit 1; }
	@echo "corner $*"
	@grep -E '^(share_|core_|f0_|c_|diff_|check_|g_|q_|startup_)' build/shares/$*/shares.log

# outside CI: each block's bench at the crossings, each corner at its own temperature and supply
crossings: $(CROSSINGS:%=crossing-%)

$(CROSSINGS:%=crossing-%): crossing-%: $(SIMULATED)
	signoff sim $(RECORDS) negr vco trim tune drive --corner $* --samples 0 $(AT_$*) -j 5 \
		--out build/records/crossing-$*

# outside CI: the vco start-up run at slow out to 2 us, against the amplitude at 300 ns
settle: $(SIMULATED)
	signoff sim $(RECORDS) settle --corner slow --samples 0 --out build/records/settle

# outside CI: the frequency at code 8 at slow in the trim's window against later windows out to 400 ns
bank-settle: $(SIMULATED)
	signoff sim $(RECORDS) bank_settle --corner slow --samples 0 --out build/records/bank-settle

# outside CI: the largest device voltages in the start-up run at fast (85 C, 1.32 V) and slow (-20 C)
stress: $(SIMULATED)
	signoff sim $(RECORDS) stress --corner fast,slow --samples 0 --out build/records/stress

# outside CI: a tone into a tail leg against the FM sidebands that its measured sensitivity predicts
fm-check: $(SIMULATED)
	signoff sim $(RECORDS) fm_check --corner tt --samples 0 --out build/records/fm-check

# outside CI: the impulse sensitivity of TP and SP at tt and 25 C, and the white phase noise from it
isf: $(SIMULATED)
	signoff sim $(RECORDS) isf --corner tt --samples 0 --out build/records/isf

# outside CI: the long sweeps on the model, each checked against the transistors at a few points
sweeps: sweep-codes sweep-tuning noise-curve

sweep-codes: $(SIMULATED)
	signoff sim $(RECORDS) sweep_codes --corner tt,slow,fast --samples 0 -j 3 --out build/records/sweep-codes

sweep-tuning: $(SIMULATED)
	signoff sim $(RECORDS) sweep_tuning --corner tt,slow,fast --samples 0 -j 3 --out build/records/sweep-tuning
	signoff sim $(RECORDS) sweep_tuning --corner tt,slow,fast --samples 0 --at temp=-20,85 -j 6 \
		--out build/records/sweep-tuning-temps

noise-curve: $(SIMULATED)
	signoff sim $(RECORDS) noise_curve --corner tt,slow,fast --samples 0 -j 3 --out build/records/noise-curve

# outside CI: the vco start-up run at tt, for the datasheet's picture
startup: $(SIMULATED)
	signoff sim $(RECORDS) vco --corner tt --samples 0 --out build/records/startup

# the datasheet's curves from the runs above (committed); a record that is missing is run first
PLOTTED := sweep-tuning noise-curve startup isf
plots: $(PLOTTED:%=build/records/%/done)
	$(PYTHON) benches/plots.py build/records doc

build/records/%/done: | $(SIMULATED)
	$(MAKE) $*
	touch $@

# doc/isf.png alone, from `make isf`
isf-plot: build/records/isf/done
	$(PYTHON) benches/plots.py build/records doc isf

test: $(SIMULATED)
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	$(MAKE) rules
	@mkdir -p build; status=0; \
	signoff run $(CROSSING_CONFIG) > build/startup_crossings.log 2>&1 & crossing=$$!; \
	for config in $(DRAWN_CONFIGS); do signoff run $$config || status=1; done; \
	wait $$crossing || status=1; cat build/startup_crossings.log; \
	signoff run $(CONFIG) || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
