# tacit-tank

tacit-tank is a 2.44 GHz differential LC Colpitts VCO for a Bluetooth Low Energy radio, built as a hard
macro on IHP SG13G2. It drives the mixer's gates (0.3 pF per side) through source followers, tunes over
the band with a varactor pair on VTUNE, and is trimmed once per die by a 5-bit capacitor bank. The trim
procedure ships beside the circuit in `tacit_tank/trim.py`, so a production tester and the testbenches run
the same search.

```
                 VDD
                  |
                 R_ct 31 ohm (even-mode damping)
                  |
        +---------+---------+    vco_inductor: 6 nH differential, k = 0.6, Q 12
  TP ---+ L/2 ~~~~~~~~~ L/2 +--- TN
   |                            |
   +--- vco_bank (B4..B0) ------+    31 switched cap_cmim units, 7.8 MHz a step
   +--- vco_varactor -----------+    two sg13_hv_svaricap pairs: well on VTUNE, gates from VB
   +--- vco_buffer -------------+--> OUTP, OUTN (source followers, legs from NB)
   |                            |
  vco_core: M1 (gate TP), M2 (gate TN) in isolboxes, bulk at source, drains at VDD,
            C1 gate to source, C2 source to VSS
   |                            |
   SP                           SN
   +--- vco_tail: mirror legs from IREF, RC-filtered gate, EN switches, VB ---+
```

Each half is a common-drain Colpitts, so seen from the tank it is a series-feedback negative resistance.
`tacit_tank/negres.py` takes the z parameters of one half from an `.ac` run, forms the impedance at the gate
and its parallel admittance, and finds the frequency and the start-up ratio where the tank's susceptance
cancels. The `negr` bench prints that analysis beside the same figures measured directly on the core.

The tank is shared between the divider, which sets the start-up ratio, and the varactor, which sets the
tuning span. The core sits in the kit's isolbox with its bulk on its own source, so no body-effect current
loads the feedback node, and the bank keeps a small off floor. That leaves a third of the side's
capacitance to the varactor, whose gates are biased at 0.40 V from the reference current. `make shares`
prints each block's share, and the design notes show how the balance was reached.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V | |
| IREF | input | 100 uA into the pin | must flow for at least 150 us before EN rises or the trim's first count, since VB and the varactor's gates settle with a time constant of about 20 us (datasheet); it then always flows |
| EN | input | 0 or VDD | switches the core tail and buffer legs |
| VTUNE | input | 0.2 V to 1.0 V | varactor well, higher voltage gives higher frequency |
| B4 to B0 | input | 0 or VDD | trim code, B4 the MSB, a higher code gives a lower frequency |
| OUTP, OUTN | output | about VDD - VGS | into the mixer's gates, 0.3 pF per side |

## Results

Every figure below comes from one `signoff run signoff/tacit-tank.toml` with the core, the bank and the
varactor extracted from their layouts (capacitance only, the core's isolboxes and the varicaps put back)
and the tail and the buffer from their schematics, at the three locked corners: tt (1.2 V, 25 C), slow
(ss, 1.08 V, wcs passives) and fast (ff, 1.32 V, bcs passives), each at -20 C and 85 C where the row asks
for both, and at 1.08 V and 1.32 V for the tuning rows. `signoff` labels the rows "met on the schematic"
because two of the five cells are not drawn. The start-up ratio is also judged at two crossings of the
specification's ranges where it is least, ff and ss transistors with bcs passives at 1.08 V and 85 C, by
`signoff run signoff/startup_crossings.toml`.

| Row | Limit | tt | Worst | At | State |
|---|---|---|---|---|---|
| Start-up ratio at the code trimmed at 1.2 V and 25 C, VTUNE 0.2 V to 1.0 V | at least 2 | 2.25 (85 C) | 2.07 | fast, 85 C (code 25, 0.2 V) | met |
| The same at the low-supply, hot crossings | at least 2 | | 2.03 | ff, bcs, 1.08 V, 85 C (code 25, 0.2 V) | met |
| Start-up ratio, 30 mismatch samples | at least 2 | 2.32 to 2.36 | 2.32 | tt, sample 13 | met |
| Start-up t90 from the enable edge | at most 200 ns | 15.1 ns (85 C) | 15.9 ns | slow, 85 C | met |
| Even-mode ratio | at most 1 | 0.52 (-20 C) | 0.54 | fast, -20 C | met |
| Trim error at the verified code | at most 7 MHz | 1.0 MHz (code 15) | 3.7 MHz (code 7) | slow | met |
| Tuning, lower end | at most 2400 MHz | 2385.0 MHz (85 C, 1.32 V) | 2392.5 MHz | slow, -20 C, 1.32 V | met |
| Tuning, upper end | at least 2484 MHz | 2490.8 MHz (85 C, 1.32 V) | 2490.8 MHz | tt, 85 C, 1.32 V | met |
| Buffered swing, codes 0 and 31 | at least 400 mVpp | 1315.9 mVpp (85 C) | 1224.8 mVpp | slow, 85 C | met |
| Power | at most 16 mW | 10.19 mW | | tt | met |
| Function at tt (swing, code 16, 0.6 V) | at least 400 mVpp | 1401.1 mVpp | | tt | met |
| Function at every corner | at least 400 mVpp | 1354.7 mVpp (85 C) | 1236.4 mVpp | slow, 85 C | met |
| Phase noise at 1 MHz (model estimate) | at most -110 dBc/Hz | -121.6 dBc/Hz | -120.0 dBc/Hz | fast, 85 C | met |
| Phase noise at 1 MHz, stretch | at most -116 dBc/Hz | -121.6 dBc/Hz | -120.0 dBc/Hz | fast, 85 C | met |
| Supply pushing, stretch | at most 20 MHz/V | 2.6 MHz/V | 2.6 MHz/V | tt | met |
| Model against transient | at most 1% | 0.13% | 0.15% | slow | met |

In the same run, the `vco` bench at tt runs at 2429.8 MHz at code 16 and 0.6 V (0.42% below 2440 MHz
before trimming) with 1401 mVpp at the outputs, reaches 90% of its final swing 13.4 ns after the enable
edge and draws 10.19 mW. The trim lands on codes 7, 15 and 25 at slow, tt and fast. With the code held,
`tune` reaches at least 52.8 MHz up and 49.1 MHz down from f(0.6 V) (slow, 85 C, 1.32 V), f(0.6 V) drifts
by 6.1 MHz at most over temperature and supply (slow), and the model's steepest Kvco at the trimmed code is
157 MHz/V (`noise`, fast, -20 C). The series-feedback analysis agrees with `.ac` on the core within
0.54% in start-up ratio (fast, 85 C) and 0.21% in frequency (fast, -20 C) (`negr`).

`negr` judges the start-up ratio where the part works: it runs the trim's counts at 1.2 V and 25 C at the
corner's process, holds that code at the corner's supply and temperature, and takes the least ratio over
VTUNE 0.2 V, 0.6 V and 1.0 V. The least falls at the low end of the tuning range and the top of the bank,
where the tank runs lowest in frequency, and at 85 C and 1.08 V, where the core's negative conductance is
least: 2.03 at ff with bcs passives (code 25) and 2.05 at ss with bcs passives (code 28), both at 1.08 V
and 85 C. The source followers' input conductance into the mixer's 0.3 pF is negative and gives back part
of the bank's and varactor's loss, so the ratio counts on that load.

The phase noise is the model's estimate (`tacit_tank/model.py`): Leeson's expression with F from `.noise`
of the core at its bias and the loaded Q and swing of the extracted tank, and a term K^2 S / (2 fm^2) for
each noise that moves the frequency from baseband. Each sensitivity K is measured on the oscillating macro
by `tacit_tank/sensitivity.py` (a DC offset at +d and -d at the core halves' gates, the tail legs, NB and
VB, checked at a second d), and each density S comes from `.noise` of its block at its bias. Their sum over
the white term sets Leeson's flicker corner, 0.27 to 1.7 MHz over the corners, and the largest of them is
the noise that both tail legs share through their filtered gate NT. The tuning port's terms are taken at
the model's steepest Kvco. `make fm-check` checks the method on a tone, and `make isf` records the impulse
sensitivity of the tank as a second estimate of the white term (design notes). The model takes every
parameter from block runs at the same corner and agrees with the transistor transient within 0.15% in
frequency. The datasheet (`doc/datasheet.md`) holds the pins, the trim procedure, the results with their
sources and the curves. Three budgets of the plan are missed while their rows are met, and stay in
`signoff/pending`: the start-up ratio of 2.3, the reach of 55.5 MHz up and 51.5 MHz down, and the LSB of 8
to 10 MHz. The list also holds one point outside the locked corners and the crossings of `make crossings`,
ss with bcs passives at 1.08 V and 85 C, where `tune` reads the upper end of the tuning range at 2483.7 MHz,
0.3 MHz short.

## Drawn cells

The core, the bank and the varactor pair are drawn by one short Magic script each (`layout/`) and
extracted for capacitance only; the tail and the buffer are simulated from their schematics. Each drawn
cell has a configuration of its own in `signoff/` with DRC, LVS and its own rows on the cell alone, on its
extracted netlist, at the three locked corners.

| Cell | Area (um2) | Wiring (fF) | Matching | Own row |
|---|---|---|---|---|
| vco_core | 14707 | 262.1 | M1 and M2 each split in two isolboxes, placed M1A M2A M2B M1B about the tank axis; C1 and C2 of the two sides mirrored about the axis | core_ratio: the core's start-up ratio against the coil alone, at least 2 (2.01 at worst, fast, 85 C) |
| vco_bank | 4533 | 393.7 | 33 columns, bits interleaved by weight about the centre, a shorted dummy at each end, each unit's pull-downs beside it | bank_q16: Q at code 16 at least 50 (103 at tt, 80 at slow), with the capacitance at codes 0, 16 and 31; bank_q16_swing: the same Q driven at 1.6 V differential peak, from 16 ns (91 at tt, 75 at slow) |
| vco_varactor | 9546 | 117.2 | the two varicaps on the axis, coupling units and gate bias mirrored about it | varactor_change: side-equivalent capacitance at 0.2 V less that at 1.0 V, at least 163 fF (168.4 fF at worst, fast) |

Areas, wiring capacitance and the own-row figures come from `signoff run` on each cell's configuration,
on its extracted netlist (the core's row from `signoff/vco_core.toml`, with the boxes). The core's LVS runs through `signoff/vco_core_nobox.toml` (Kit notes). `make rules` runs the
project's LU.b and wide-metal scripts on the three GDS files, and each prints no marker.

![vco_core](doc/vco_core.png)
![vco_bank](doc/vco_bank.png)
![vco_varactor](doc/vco_varactor.png)

## Running it

The project needs ngspice 45, xschem, the IHP SG13G2 PDK under `PDK_ROOT` (with `PDK=ihp-sg13g2`),
Python 3 with NumPy (matplotlib too for `make plots`, which CI does not run), Magic and KLayout with its
Python module, and `signoff`, the sign-off command installed on the machine. `signoff run` ends in
one verdict line, and only SIGNOFF PASS is signed off. Until then the open items stand in
`signoff/pending`, which CI prints.

```
make run     # the whole VCO at tt and 25 C from its enable edge: f, swing, t90 and power
make test    # netlists, unit tests, signoff run, then the pending list
make bank    # vco_bank alone at tt: side-equivalent capacitance and Q at 2.44 GHz for every code
make vbnoise # vco_tail alone at tt, 25 C and 85 C: VB, its noise at 1 MHz and its line at 250 MHz/V
make shares  # every tank block alone at tt and fast 85 C: capacitance, conductance and share of the side
make layout  # the core, the bank and the varactor drawn by their Magic scripts into build/layout/
make rules   # the project's LU.b and wide-metal scripts on every drawn cell; any marker fails
make png     # the pictures of the drawn cells in doc/, from their GDS
make plots   # the datasheet's curves in doc/, from the record runs below (needs matplotlib)
```

These records are kept outside CI, since they take longer than it should (`benches/records.toml` adds
their corners and benches to the sign-off configuration). Their results are in the design notes.

```
make crossings # each block's bench at the crossings: slow and cold, fast and hot at 1.08 V, and
               # slow transistors with fast passives and the reverse
make settle    # the vco start-up run at slow out to 2 us, against the amplitude where the vco run stops
make bank-settle # the frequency at code 8 at slow in the trim's window and later, out to 400 ns
make stress    # the largest device voltages in the start-up run at fast (85 C, 1.32 V) and slow (-20 C)
make sweeps    # on the model: f at all 32 codes, f against VTUNE at codes 0, 16 and 31 (also at -20 C
               # and 85 C), and phase noise from 10 kHz to 10 MHz, each checked against the transistors
make startup   # the vco start-up run at tt, for the datasheet's picture
make fm-check  # a tone into a tail leg against the FM sidebands that its measured sensitivity predicts
make isf       # impulse sensitivity of TP and SP at tt from kicked transients, and the white phase noise
               # from it beside Leeson's (about 20 minutes, two runs at a time); make isf-plot draws it
```

`make` alone netlists the five schematics into `build/`. `make test` also draws the three cells, builds
their extracted netlists, runs the unit tests and `make rules`, and runs `signoff run` on the four drawn-cell
configurations, on `signoff/startup_crossings.toml` beside them, and on `signoff/tacit-tank.toml`. `bash .ci/run` installs what the build uses and runs
`make run` and then `make test`. On a clean clone of commit 9f03199 with an empty HOME it printed
`CI wall time: 1335 s` on eight cores of the build machine (the `spec` step of the whole macro 1047 s, its
two faults 105 s) and used 145 minutes of CPU. The same commit, held to two of the cores by `taskset`,
printed `CI wall time: 4320 s` (spec 3951 s, faults 155 s), 72 minutes. Both runs gave SIGNOFF PASS on
`signoff/tacit-tank.toml`, `vco_core_nobox`, `vco_bank` and `vco_varactor`, and SIGNOFF OPEN on `vco_core`,
whose LVS is a 'tool:' row of `signoff/pending`. The pending list also holds three budget misses, which
`signoff` does not judge. The `noise` bench is the largest part of the spec step: it runs nine times (its
row at both temperatures of each corner and the stretch row at each corner's own), and each run makes 21
sensitivity transients, up to four at a time. The frequency runs integrate by the trapezoidal rule at 4 ps,
which paid for them (design notes, shorter frequency runs).

`negr` now counts the trim at 1.2 V and 25 C in every run, and `tune` finds its held code in two to five
counts instead of five or six, which pays for it. These were timed on a second, slower eight-core machine,
not on the build machine. There, `signoff run signoff/tacit-tank.toml` alone at commit 45bb7f6 took 2170 s
(spec 1994 s, faults 174 s), and `bash .ci/run` on a clean clone of commit f2d1176 with an empty HOME
printed `CI wall time: 2176 s` (spec 1730 s, faults 165 s, `startup_crossings` 107 s beside the drawn
cells), with SIGNOFF PASS on every configuration but `vco_core`, OPEN on its 'tool:' row. The two-core
time of this commit was not measured.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the five leaf cells; `gen_vco_bank.py` and `gen_vco_tail.py` write `vco_bank.sch` and `vco_tail.sch` through `schematic.py`, and the other three are drawn by hand |
| `src/` | the hand-written top level and the coil model |
| `tacit_tank/` | ngspice runner, series-feedback analysis, trim procedure, waveform and tuning measurements, the model (`model.py`), its block runs (`parameters.py`), the noise runs (`noise.py`), the frequency sensitivities of the oscillating macro (`sensitivity.py`) and the impulse sensitivity (`isf.py`) |
| `benches/` | the command testbenches that `signoff` runs at each corner, three plain ngspice decks for single blocks (`make bank`, `make vbnoise`, `make shares`), and the records run outside CI |
| `signoff/` | the sign-off configuration, the locked limits, the start-up ratio's crossings, the drawn cells' configurations and the pending list |
| `layout/` | one Magic script a drawn cell, the kit's KLayout PCells read into Magic (`pcell.py`), the core's and the varactor's own extracted netlists, and the picture script |
| `rules/` | the project's LU.b and wide-metal checks in KLayout, with their known-answer tests in `tests/test_rules.py` |
| `tests/` | unit tests; `tests/cases/` holds the planted faults: a buffer gate on the wrong line, the coil's loss worked out from the whole inductance, a core gate on the wrong line, and a bank unit's top-plate via left out |
| `doc/` | the datasheet, the design review table, the design notes, the datasheet's curves (drawn by `benches/plots.py`) and the pictures of the drawn cells |

## Kit notes

The kit's sg13_hv_svaricap holds a well diode whose junction potential goes negative in ngspice above
about 50 C, which turns every run at 85 C into NaN. The testbenches switch that diode's model to the
temperature update its card was written for (see the design notes). No other kit file is changed.

The core's isolbox model is marked initial by the kit and has no statistics, so the mismatch run does
not vary it. `signoff` cannot read an isolbox in a schematic for LVS today, so the core's LVS stays open
with a 'tool:' reason, and `signoff/vco_core_nobox.toml`, the same layout against the schematic without
its boxes, stands in with DRC and Magic's LVS. The p-well resistance between each box junction and its
tap is 100 Ohm a box, from the kit's RF model of the guard ring (rwello) for the two rings drawn in each
box (design notes). Magic extracts neither the isolbox nor the svaricap, so the core and the varactor
each have an extracted netlist of the project's own: Magic's wiring with those devices put back.
