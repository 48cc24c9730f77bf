# Design notes

Failures met while building the circuit, each with its cause and the fix taken. Figures name the
run that produced them. Those before "The drawn cells" come from the schematic, and those after it from
the extracted core, bank and varactor unless they say otherwise. Where a run was made on a copy of the
netlists and its deck is not in the project, the note says so.

## Series-feedback analysis 17% above the transistors

The first `negr` analysis treated the transistor as a two-port (gate and drain against the source)
and read 17% more start-up ratio than `.ac` on the core, with the frequency 1.3% high (tt, stand-in
tank). The cause is the bulk terminal. M1's bulk sits at VSS, not at its source, so the body-effect
current and the source junction load the feedback node, and a two-port measured with the source at
AC ground never sees them. The transistor is now measured as a three-port (gate, drain and bulk
against the source) and the series-feedback expression reduces it with drain and bulk at AC
ground. The same run then agreed within 2% in ratio and 0.7% in frequency.

The core now sits in isolboxes with its bulk on its own source, so the third port is the substrate,
reached through the box's deep n-well junction. `tacit_tank/negres.py` grows the half from TP and SP
through the inner p-well nodes, so the box and its tap go with the transistor. The analysis agrees with
`.ac` on the core within 0.27% in ratio and 0.01% in frequency at every corner (`negr`, sign-off run).

## Bank off-state floor twice its budget

The first bank held 426 fF side-equivalent at code 16 against the 200 fF budget (`make bank`, the bank
alone at tt and 2.44 GHz, schematic). At code 0 it still held 256 fF: 15 fF of estimated wiring on each
tank node and 7.8 fF for each of the 31 units with its 12 um switch off. That switch was sized for a
unit Q of 80, which buys back less than 3% of the tank's loss, because the coil's Q of 12 dominates.

The bank now has 5 um switches in one finger, 2.95 um units and 0.5 um x 70 um rhigh bias resistors.
`make bank` gives 175.6 fF at code 0 (12.5% of the side), 309.1 fF at code 16 with a Q of 68, and an
8.3 fF step (7.2 MHz). The floor falls with the switch's junctions and with the bias resistor's length,
because the kit's rhigh model puts half of its body capacitance at each end. These are the variants run
with `make bank` on copies of the generator:

| Switch | Unit | rhigh | Code 0 (fF) | Code 16 (fF) | Q at 16 | Step (fF) |
|---|---|---|---|---|---|---|
| 12 um, 4 fingers | 3.45 um | 100 um | 256 | 426 | 121 | 10.6 |
| 4 um, 2 fingers | 3.45 um | 100 um | 189 | 393 | 45 | 12.8 |
| 5 um, 2 fingers | 3.15 um | 100 um | 190 | 346 | 65 | 9.7 |
| 5 um, 1 finger | 3.15 um | 100 um | 201 | 351 | 70 | 9.4 |
| 5 um, 1 finger | 3.15 um | 50 um | 171 | 336 | 52 | 10.4 |
| 5 um, 1 finger | 2.95 um | 70 um | 176 | 309 | 68 | 8.3 |

The finer step is what the fast corner needs. There the trim lands on code 28, and the bank then holds
almost all of its units whatever the floor, so only a smaller unit frees capacitance for the divider.
The step is under the plan's 8 to 10 MHz, listed as `lsb_budget`, and the trim still lands on codes 7,
17 and 28 at slow, tt and fast (`trim`, sign-off run).

## Bank bias resistors

These figures come from the bank bench at tt on copies of the bank with the bias resistor changed. With
50 kOhm rppd on the switch nodes the off unit's Q was 3.9, because the resistor sits across the small
off capacitance. rhigh at about 300 kOhm (0.5 um by 100 um) gave an off-unit Q of 92, and has about a
fifth of rppd's parasitic capacitance per ohm. Splitting one bias resistor into three series segments
dropped the off-unit Q from 88 to 28, so the kit's single-segment model may read the off-state Q high.
The drawn bank confirmed it, and the resistors gave way to pull-downs (see the bank's bias below).

## Seed from the enable-low point

The seed must be 1 mV across the tank with no coil current, and the bias must be settled as it is on a die
whose reference always flows. The first `vco` bench solved the enable-low operating point, wrote every
node with `wrnodev`, and read the lines back as `.ic` with the tank nodes 1 mV apart, running with uic.
The 2 us run at slow (`make settle`) then showed the tank amplitude still rising, 5.7% between 300 ns and
2 us. Probing the run showed the tail gate NT 23 mV below its operating point before the enable edge, and
recovering with the 1 us of RT and CT. The cause is uic with the kit's OSDI devices (PSP, the r3_cmc
resistors and the varicap): they start with no charge and draw it in the first time step, so every
capacitor-held node that feeds a gate is kicked. In a five-line deck (not kept), a 20 pF node at 0.7 V
with one 10u/1u nmos gate on it fell by 1.9 mV in the first 100 ps with uic, and by 0.1 nV without. Every short transient of `trim`, `tune` and
`drive` started the same way, with NT, NB and the varactor gates off by tens of mV.

No bench uses uic now. The transient starts from its own DC operating point, and a current pulse of
3 ps between the tank nodes (from a bench source on x1.tp and x1.tn) moves charge from one side to the
other, so the tank starts with a differential voltage and no coil current. The `vco` bench sizes that
charge in a 60 ps run at the enable-low point, where the tank is linear, so the kick is 1.000 mV
(`kick_mv`). The short frequency runs kick to about 0.3 V to start near the final amplitude. With the
bias right, the `vco` bench at tt draws 10.2 mW where it drew 8.9 mW, and swings 1401 mVpp where it swung
1234 mVpp (`signoff sim signoff/tacit-tank.toml vco --corner tt`).

## Every run at 85 C ended in NaN

The first `negr` run at tt and 85 C stopped with non-finite admittances, and transients at 85 C
stopped with "timestep too small". The cause is in the kit's sg13_hv_svaricap. Its well-to-substrate
diode (dsubw) has vj = 0.1 V and ngspice's default temperature update (tlevc = 0), which drives the
junction potential below zero above about 50 C. The depletion capacitance is then NaN whenever the
well sits above the substrate. The model card's cta is a tlevc = 1 coefficient, so the card was written
for that update. Every deck that holds the varactor now switches each copy of dsubw to tlevc = 1 with
`altermod` (in `tacit_tank/spice.py`). The diode only loads the well node, which is a common-mode node of
the tank. With the fix, `negr` at tt and 85 C gives a start-up ratio of 2.18
(`signoff sim signoff/tacit-tank.toml negr --corner tt --at temp=85`, schematic).

## Code 16 below 2440 MHz

The transient at code 16 and 0.6 V ran at 2415 MHz (tt, schematic, all five cells), 1% low, and the
trim landed on code 13. C1 and C2 were both cut by 4% in area (28 um to 27.4 um and 31 um to
30.4 um square), which keeps the divider's share. Code 16 then ran at 2438.3 MHz and `trim` chose
code 16 with 1.7 MHz error (tt). The start-up ratio at the trimmed codes fell from 2.36 to 2.32 at tt.

## Tuning reach short of the tuning rows

With the code held, 0.2 V to 1.0 V tunes from 2417 MHz to 2466 MHz at tt and 25 C (schematic), a span
of 50 MHz against the 84 MHz the tuning rows need before any trim residual or drift. Three attempts
are recorded.

| Attempt | Change | f(0.2 V) | f(0.6 V) | f(1.0 V) | Span |
|---|---|---|---|---|---|
| 1 | first cut: Nx = 8, gates at VB = 0.63 V | 2416.7 | 2438.3 | 2466.4 | 49.7 |
| 2a | gates at 0.45 V | 2425.1 | 2450.5 | 2478.5 | 53.4 |
| 2b | gates at 0.30 V | 2433.5 | 2461.0 | 2487.6 | 54.1 |
| 2c | gates at 0.30 V, Nx = 10 | 2393.9 | 2424.8 | 2455.1 | 61.2 |
| 2d | gates at 0.15 V, Nx = 10 | 2404.6 | 2436.5 | 2464.1 | 59.5 |
| 3a | bank switches 6 um (2 fingers), Nx = 10, gates at 0.30 V, trimmed to code 16 | 2413.0 | 2444.9 | 2476.1 | 63.1 |
| 3b | bank switches 6 um, Nx = 10, gates at VB, trimmed to code 14 | 2413.5 | 2438.4 | 2472.0 | 58.5 |
| 3c | bank switches 4 um, Nx = 10, gates at 0.30 V, trimmed to code 17 | 2412.2 | 2444.2 | 2475.5 | 63.2 |

Frequencies are in MHz, at tt and 25 C, code 16 unless the row names another, from 40 ns transients of the whole macro on the
schematic. Attempts 2 and 3 held the gate bias with an ideal source in a copy of the varactor netlist, to
find the bias alone, and were run on copies of the netlists. Attempt 3 moved the room freed by
smaller bank switches into a larger varactor and ran the production trim first. None of them was
taken into the design, and the start-up ratio of attempt 3 was not measured.

The limit is the varactor itself. In an `.ac` run of the pair alone at tt its small-signal capacitance
at 2.44 GHz goes from 119 fF to 237 fF (Nx = 8) over -1.5 V to +1.5 V of gate-to-well voltage, and from
168 fF to 225 fF over the 0.8 V that VTUNE spans. The tank's swing averages it further. To double the
span the varactor would need about twice its present 18% of the side's capacitance, and that share can
only come from the divider, which sets the start-up ratio (2.18 at the worst temperature now). The bank
(426 fF at code 16 against its 200 fF budget, `make bank`) is the only other place to find room, and
attempt 3 shows that even a bank with a third of the switch width and all of the freed room given to the
varactor reaches only 63 MHz.

The shares make the same point. The side holds 1.42 pF, what 3 nH per side resonates with at 2.44 GHz.
In attempt 1 the varactor, about 220 fF behind its coupling capacitor, changed by about 58 fF over the
tuning range (from the 50 MHz span), a quarter of its value. 84 MHz needs about 98 fF of change, so
about 375 fF of varactor, 26% of the side. The divider holds 55% for a worst start-up ratio of 2.07, and
the ratio falls about in proportion to that share. The 16 on units of the bank at code 16 hold 12% (16
steps of 10.6 fF, `make bank`), and the buffer and wiring about 7%. That is 100% before the bank's off
floor (17% today), so the tuning rows and the start-up row cannot both be met with this varactor and a
single coil.

That conclusion was wrong, because it held the largest loss in the tank fixed. With M1's bulk at VSS
the body-effect current at the feedback node cost about a quarter of the divider's conductance, and
the bank's off floor held 17% of the side. Both are gone in the rebalanced tank below, whose varactor
holds 32% of the side and meets both tuning rows at every corner with 6 MHz or more to spare.
## The isolated core

With the core's bulk at VSS, gmb loads the feedback node, and the first cut's core gave about 76% of the
ceiling w Cs/2 of the series-feedback conductance. M1 and M2 now sit in the kit's isolbox with their
bulk tied to their own source. On a copy of the first cut's netlists with only that change, `negr` at tt
and 85 C went from 2.18 to 2.53 with 200 Ohm of p-well resistance in each box (a run on copies, not kept).

Each half is split in two 80 um devices (8 fingers of 10 um), one box each, so the four boxes can be
drawn ABBA about the tank axis. The box sizes follow the rules seen on a throw-away isolated cell that
passed DRC (one device of 4 fingers of 5 um, box 6.64 um x 9.77 um): the device's Activ with its guard
ring, 0.59 um of p-well to the NWell's inner edge and 1.05 um of NWell, so the box is 3.28 um larger
each way than the device with its ring. For 8 fingers of 10 um the ring is 5.40 um x 11.49 um, and the
box 8.68 um x 14.77 um. Two boxes on different nets need 2.40 um between their NWell. The same cell
showed that LVS of a box cannot pass in `signoff` today, so the core's LVS will stay open with a
'tool:' reason when it is drawn, and a configuration without the boxes will stand in.

The box junction and the drain junctions hang on the source node through the p-well's spreading
resistance, which capacitance-only extraction will not see. The schematic carries it as a ptap1 of
150 Ohm between each box's p-well and the source, the kit's tap model with its value set. The estimate
takes the p-well under the device at about 3.5 kOhm/sq (the process specification gives no figure)
and a strip 6.6 um wide tapped on both long sides, R = R_sheet W / (12 L) for a uniformly loaded strip,
which gives about 150 Ohm. It matters: on a copy of the netlists at fast and 85 C, 200 Ohm against 1 Ohm
cost 7% of the start-up ratio (2.10 against 2.23, a run on copies). The drawn core replaced the
estimate with the kit's own figure for the rings as drawn (see the p-well section below).

## The rebalanced tank

The tank was rebalanced step by step on copies of the netlists, judging the span at tt with the
transient at code 16 and the start-up ratio at the worst point `negr` finds (fast, 85 C, the corner's
trimmed code, the low end of the tuning range). The last row is the design, whose worst ratio comes
from the sign-off run.

| Step | Change | f(0.6 V) at code 16 | Span at tt | Worst ratio |
|---|---|---|---|---|
| A | isolbox core (200 Ohm), bank 5 um / 3.15 um, two Nx = 8 varicaps behind 2 x 30 um units a side, VB 0.30 V | 2452 | 98.9 | 1.98 |
| B | M1 120 um to 160 um, tail legs 130 um to 145 um | 2452 | 98.6 | 2.10 |
| C | 3 x 30 um units a side, C1 and C2 cut to re-centre | 2441 | 106.7 | 2.00 |
| D | bank 2.95 um units, 70 um rhigh; p-well 150 Ohm; C1 and C2 grown to re-centre | 2438 | 106.8 | 2.18 |
| E | VB 0.40 V from the tail, C1 and C2 re-centred, 410 kOhm gate bias, R_ct 31 Ohm | 2439 | 106.9 | 2.14 |
| F | the kick of the seed section in every bench, C1 and C2 grown 1.2% to re-centre | 2444 | 112.5 | 2.14 |

Frequencies are in MHz from 40 ns transients of the whole macro at tt and 25 C (the macro's own
`oscillation` at code 16, run on copies of the netlists for A to D and on the design for E and F). Steps
A to E still started their transients with uic (see the seed section), so their bias was a few tens of mV
off and their frequencies carry that error; F is the design as it stands. Steps A to D held VB
with a resistor divider from IREF in a copy of the tail. Step B on the tuning rows left slow, 85 C,
1.08 V short by 2.8 MHz at the high end; step C met both rows at slow and fast with 3 MHz to spare.
Another variant, four coupling units a side with two Nx = 7 varicaps, ran 30 MHz higher at code 16 with
105.1 MHz of span, about 101 MHz once re-centred, so the extra coupling does not pay for the smaller
varicap.

The gate bias sets where the window sits. At tt, code 16, 0.30 V gave 53.1 MHz up and 53.6 MHz down
from the trim point, 0.35 V gave 54.2 and 52.4, and 0.40 V gave 55.1 and 50.7, with the span nearly the
same. The band needs 4 MHz more up than down (it spans 2400 to 2484 MHz about a 2440 MHz trim point),
so VB is 0.40 V.

`make shares` gives each block alone at the tank node at 2.44 GHz, side-equivalent, on the schematic:

| Block | C at tt (fF) | G at tt (uS) | Share | C at fast, 85 C (fF) | G at fast, 85 C (uS) |
|---|---|---|---|---|---|
| core with tail | 472.4 | -4033 | 33.5% | 435.2 | -3641 |
| bank, code 16 | 309.1 | 70.1 | 21.9% | 283.6 | 74.3 |
| varactor, 0.6 V | 444.4 | 62.0 | 31.5% | 443.7 | 56.9 |
| buffer | 33.3 | -133.0 | 2.4% | 33.0 | -135.5 |
| coil | | 1770 | | | 1770 |

Shares are of the 1409 fF that the coil resonates with at 2.44 GHz. The blocks add up to 1259.2 fF at
tt, 1.1% under the side's 1272.9 fF at the small-signal oscillation frequency of 2567.7 MHz (1.5% at fast),
inside the 3% the table must close to. The core's small-signal capacitance is below its steady-state
value, because it is Cs/(1 + x^2) with x = 0.56 as seen at the tank node. In steady state its Gm falls
and it holds about Cs, 619 fF or 44% of the side, which moves the transient 4.8% below the small-signal
frequency (`negr` large_signal_shift_pct at tt). The buffer's conductance is negative, as a source
follower's input is with a capacitive load, and it offsets the bank's and varactor's losses, so the
loaded Q is 12.8 at tt and 13.2 at fast.

## Start-up against tuning

The varactor's share and the divider's trade directly. At the small-signal optimum x = 1 the ratio is
Q_L Cs/(2 C_side), and the worst point sits at the fast corner, where cap_cmim is 10% low, the trim
takes code 28, and the divider's share is smallest. The sign-off run gives 2.14 there, 2.26 at fast and
-20 C and 2.28 at tt and 85 C, against the 2.3 budget, while the row's limit of 2 holds everywhere and
the mismatch samples at tt hold 2.36 to 2.41. The budget miss is listed as `startup_ratio_budget`.

What each free lever gives, from the steps above:
- The divider's share: 1% of the side moved from the varactor to the divider gives about 2.3% of ratio
  and costs about 2.4 MHz of span (the four-unit variant above). Spending the 6 MHz that the upper tuning
  row has to spare would bring the worst ratio to about 2.26 and leave the row no margin for extraction,
  so it is not taken.
- The core's gm: x is 0.91 at fast and 85 C (`negr`'s three-port at 2.44 GHz, sign-off run: 30.4 mS
  against w (C1 + C2) with 1.04 pF and 1.14 pF), at the top of x/(1 + x^2), so more current or width
  gains nothing.
- The p-well resistance: from 150 Ohm to nothing would give about 5%, a matter of taps in the layout.
- The bank: its floor no longer matters at the fast corner, where most units are on; a finer step than
  7.2 MHz would leave the fast corner's code 28 too near the top code.
- The coil is the specification's lumped Q of 12 and 6 nH stays (R15). The varactor is the kit's only
  accumulation-mode MOS varactor, already at its widest and longest gate.

With the core, the bank and the varactor extracted, the sign-off run of the third attempt (the section on
code 16 after extraction) gives 2.05 at fast and 85 C, 2.15 at fast and -20 C and 2.20 at tt and 85 C,
and the 30 mismatch samples at tt hold 2.26 to 2.29. Extraction took about 0.1 from every corner, since
the wiring on the tank nodes and the re-centring of code 16 took capacitance from the divider. The levers
stand as above, with two changes. The p-well is now 100 Ohm a box in the kit's model, and taking it to
nothing would give 2% (2.01 against 2.05 from `negr` at fast on the first attempt's sizes, the p-well
section below). The upper tuning row has 6.2 MHz to spare, so spending it on the divider's share would
give about 6% of ratio (about 2.17 at fast and 85 C) and leave that row no margin, short of the 12% the
budget asks there. Since then `negr` judges the ratio at the code that the trim picks at 1.2 V and 25 C,
and the buffer's followers are wider (the section on the held code, below): the sign-off run gives 2.07
at fast and 85 C, 2.18 at fast and -20 C and 2.25 at tt and 85 C, and 2.03 at ff with bcs passives,
1.08 V and 85 C.

## VB from the reference current, and filter capacitors Magic can draw

In the first cut VB was the reference diode's VGS (0.63 V) through 196 kOhm and 24 pF, and the three
filter capacitors were single cap_cmim instances of 80 um to 126 um a side, past the 30 um where Magic's
generator stops. VB is now made from the reference current. A 1u/1u leg on the filtered tail gate NT
(with a 0.31u replica of MSR under it, so its VGS is MREF's) carries 17 uA into an 8u/1u PMOS pair,
which drives it into RG, rppd to VSS. RG's length is the one size that moves VB, about 9 mV per um, and
44 um sets 0.40 V. The level then runs through 600 kOhm of rppd into 16 units of 30 um cap_cmim. CT, CB
and CV are arrays of repeated 30 um units (15, 8 and 16), written by `xschem/gen_vco_tail.py`.

`make vbnoise` gives VB = 0.402 V at tt and 25 C and 0.415 V at 85 C, with 1.55 and 1.65 nV/sqrt(Hz) on
VB at 1 MHz, a -130.7 dBc/Hz line at 250 MHz/V against the -122 of the budget. The kit's rppd makes its
thermal noise in `.noise`: a lone 0.5 um x 385 um rppd into 24 pF gave sqrt(4kTR) and sqrt(kT/C) to
within 0.3% at 25 C and 85 C (a throw-away deck, not kept). In `.op` runs of the tail alone at the
locked corners (also not kept) VB stays within 0.38 V to 0.42 V, because the leg current and rppd move
opposite ways. The filter corners are 145 kHz on NT, 125 kHz on NB and 12 kHz on VB at tt, and at most
178 kHz at fast.

## Even-mode damping

R_ct between VDD and the coil's centre tap carries no DC and sees the odd mode as a virtual ground. Its
value was swept with `negr` at slow and -20 C on copies of the coil model (rppd 0.7 um long, width
varied; resistances from `.op`):

| Width | R_ct | Even-mode ratio |
|---|---|---|
| 12 um | 21.0 Ohm | 0.67 |
| 8 um | 31.5 Ohm | 0.64 |
| 5 um | 50.3 Ohm | 0.71 |
| 3 um | 83.8 Ohm | 1.03 |

A larger R_ct damps less, as the coil's even-mode loss peaks where its series resistance equals w L_e,
so R_ct is 31.5 Ohm. With it the even-mode susceptance has no zero between 0.5 and 15 GHz at any corner,
so there is no even-mode resonance, and the row takes the largest conductance ratio in that band, found
at its top edge: 0.67 at worst (fast, -20 C, sign-off run).

## Gate bias of the varactor

The varactor's gates are AC-coupled, so each gate's bias resistor puts its thermal noise on one side's
varicap with half the Kvco. Two gates give L(1 MHz) = 20 log10(Kvco v_g / (2 x 1 MHz)), with
v_g = sqrt(4kT/R) / (2 pi 1 MHz C_g). The gates hold 4.55 pF each (4.05 pF of coupling units and the
varicaps), so the first cut's 206 kOhm would give -117.3 dBc/Hz at 250 MHz/V and 85 C, above the -119 of
the budget line (hand calculation). Two 0.5 um x 70 um rhigh in series, about 410 kOhm at 25 C and
360 kOhm at 85 C, give -119.8 dBc/Hz at 250 MHz/V and -124.0 at the 154 MHz/V peak that `tune` measures
(fast, -20 C, 1.08 V). The bias carries no DC, so rhigh's flicker noise does not apply.

The `noise` bench on the extracted cells later put that term at -122.64 dBc/Hz at fast and 85 C, above
the -124 that the budget gives it, and the tuning port as a whole at -121.4 against -121. The kit's rhigh
model also gives more than the hand figure for a body: 228 kOhm at tt and 25 C, 149 kOhm at fast and
85 C (res_bcs), from an operating point of the model at 0.4 V. Each gate is now biased through four
bodies in series (RP0 to RP3 and RN0 to RN3), each still a straight 0.5 um x 70 um rhigh, so the gate
sees 912 kOhm at tt and 595 kOhm at fast and 85 C. Since the term goes as 1/R, three bodies would have
given about -124.4 dBc/Hz, and a 5% rise of the peak Kvco, which any later change to the tank can
bring, would have used that up. Four give 1.5 dB of margin, and with an even count both ends of each
chain (the gate and VB) stay at the top of the cell. The eight bodies sit at a 1.6 um pitch beside the
varicaps, inside the old outline.

| Figure | Two bodies | Four bodies | Run |
|---|---|---|---|
| Gate-bias term at 1 MHz | -122.64 dBc/Hz | -125.54 dBc/Hz | `noise`, fast, 85 C |
| VTUNE source term | -127.42 dBc/Hz | -127.44 dBc/Hz | same |
| Tuning port (gate bias, VTUNE source and the other parts) | -121.36 dBc/Hz | -123.32 dBc/Hz | same, power sum |
| VB term | -151.43 dBc/Hz | -156.62 dBc/Hz | same |
| Phase noise at 1 MHz | -118.83 dBc/Hz | -119.83 dBc/Hz | same |
| Start-up ratio | 2.0469 | 2.0466 | `negr`, fast, 85 C |
| Tuning low, high at 1.32 V | 2389.26, 2491.32 MHz | 2388.84, 2490.84 MHz | `tune`, slow, 85 C |
| Tuning low, high at 1.08 V | 2386.39, 2490.28 MHz | 2385.97, 2489.79 MHz | `tune`, slow, 85 C |
| Trim | code 16, 1.50 MHz | code 16, 1.95 MHz | `trim`, tt |
| varactor_change (tt, slow, fast) | 170.20, 169.80, 168.40 fF | 170.17, 169.78, 168.37 fF | `signoff run signoff/vco_varactor.toml` |
| Varactor Q at 0.6 V (tt, slow, fast) | 118.5, 120.8, 128.9 | 119.4, 121.5, 130.4 | same |

Every figure is from the extracted varactor, with the extracted core and bank and the tail and buffer
from their schematics (`signoff sim` of one bench at one point, no mismatch). The VB term falls because
VB reaches the gates through the same resistors. The band moved down by about 0.45 MHz, with the span
unchanged, and that shift is not the resistors'. The two-body layout with its netlist built the new
way (below) gave a start-up ratio of 2.0465 and a band of 2388.83 MHz to 2490.83 MHz at 1.32 V. The gate-bias RC grows to
4.1 us at tt and 25 C and 5.7 us at slow and -20 C, against 2.1 us and 2.9 us with two bodies, which
only matters while VB comes up.

The rhigh model holds each body's capacitance to the substrate (6.76 fF for a 70 um body), so the
varactor's netlist script drops what Magic finds there. What a body couples to other nets (its
neighbours, the gate strip, VB and the tank plates) is not in the model, and the script now keeps it,
half at each end as the model places its own. That is about 0.3 fF more on each tank line, which
accounts for the band's shift above. So the upper tuning row's margin now reads 5.8 MHz at its worst
point (slow, 85 C, 1.08 V) where the earlier netlist read 6.3 MHz, and the lower row's 10.1 MHz where
it read 9.7 MHz (the sign-off run): the earlier netlist left that coupling out. It also keeps the netlist past `signoff`'s pex check, which asks a
given netlist to hold at least half of Magic's capacitance. With eight bodies Magic finds 234.1 fF in the cell, of which
the models hold 52.9 fF inside the varicaps and 62.4 fF from the bodies to the substrate, and the
netlist holds 117.2 fF, just over half (111.7 fF without the couplings). Another body would take it
under half again.

## Corner crossings

`make crossings` runs the bench that holds each block's rows (`negr` for the core, `vco` for the tail,
`trim` for the bank, `tune` for the varactor, `drive` for the buffer) once at each crossing of the
specification's ranges, at that corner's own temperature and supply, with `signoff sim` on
`benches/records.toml`. The `trim` bench there trims at the crossing itself, while `tune` and `negr` hold
the code that the trim picks at 1.2 V and 25 C, as the part does.

| Crossing | Start-up ratio (code) | Even mode | t90 (ns) | Trim code, error (MHz) | Tuning low, high (MHz) | Drive (mVpp) |
|---|---|---|---|---|---|---|
| slow and cold at high supply (ss, 1.32 V, -20 C, wcs) | 2.69 (7) | 0.54 | 14.8 | 8, 3.7 | 2392.5, 2498.9 | 1403 |
| fast and hot at low supply (ff, 1.08 V, 85 C, bcs) | 2.03 (25) | 0.46 | 17.6 | 25, 2.0 | 2382.8, 2494.5 | 1235 |
| slow transistors, fast passives (ss, 1.08 V, -20 C, bcs) | 2.19 (28) | 0.55 | 13.1 | 28, 0.3 | 2387.0, 2490.5 | 1306 |
| fast transistors, slow passives (ff, 1.32 V, 85 C, wcs) | 2.44 (5) | 0.45 | 18.3 | 5, 1.8 | 2384.3, 2498.8 | 1373 |

Every row holds at every crossing (`make crossings` with the followers at 22.5 um, extracted core, bank
and varactor). The start-up ratio is
least fast and hot at 1.08 V, 2.03 at code 25 and VTUNE 0.2 V, and `signoff/startup_crossings.toml`
keeps that crossing as a row, with ss and bcs passives at 1.08 V and 85 C beside it (2.05 at code 28).
Slow transistors with fast passives trim to code 28 at the crossing itself, three codes under the top;
the finer step of `lsb_budget` is what spends that margin. At ss with bcs passives, 1.08 V and 85 C,
`tune` reads the upper end at 2483.7 MHz, 0.3 MHz short of the tuning row (listed, below).

The first pass of these runs found a fault in the `vco` bench: at two crossings it stopped with "fewer
than 4 samples in a cycle", because the settling measurement counted the round-off on the idle tank
before the kick as cycles. The bench now measures from the end of the kick, and the `vco` figures in the
table come from the rerun.

## Settling to 2 us

`make settle` runs the `vco` start-up run at slow (-20 C, 1.08 V) out to 2 us. The tank's swing over
the last 40 ns before 200 ns, where the `vco` run stops, is 3168 mVpp, and over the last 40 ns before 2 us
3195 mVpp, 0.85% more (the outputs 1347 and 1353 mVpp), so the vco run's final amplitude is final within
the 3% asked. t90 is 14.7 ns against the 200 ns reference and 15.1 ns against the 2 us one (extracted
core, bank and varactor, 22.5 um followers). The run stopped at 300 ns before: at tt its t90 read the same 13.76 ns whether
the run stopped at 150, 200 or 300 ns, its swing moved 0.1% and its f 0.02 MHz (a script on the sign-off
run's waveforms, not kept), so the 100 ns past the row's window went. Before the benches stopped using uic,
the same run showed 5.7% (see the seed section).

## Device voltages

These figures come from the schematic, before the cells were drawn, with the bank's bias resistors and
the 150 Ohm p-well estimate. `make stress` runs the `vco` start-up transient (code 16, 0.6 V) at fast (85 C, 1.32 V) and at slow
(-20 C, 1.08 V) with the devices' terminals saved, and takes the largest magnitudes from the enable edge
on, while the macro runs. The limits are
from the process specification ("SG13G2 Process Specification", Rev. 1.2, Section 2.1): VGS at most
1.65 V at 125 C for the 1.2 V NMOS, and BVDSS at least 2.0 V. It has no table of operating voltages
beyond these lines. The varicap is a thick-oxide device, whose section (2.11) gives no limit of its own;
the thick-oxide NMOS allows 3.3 V (Section 2.4).

| Device | Vgs fast | Vgd fast | Vds fast | Vgs slow | Vgd slow | Vds slow |
|---|---|---|---|---|---|---|
| core M1 | 0.72 | 0.67 | 0.72 | 0.86 | 0.80 | 0.80 |
| buffer follower MF1 | 0.89 | 0.67 | 0.90 | 1.02 | 0.80 | 0.94 |
| buffer leg MB1 | 0.56 | 0.58 | 1.13 | 0.65 | 0.54 | 0.89 |
| bank switch on (B4) | 1.35 | 1.35 | 0.02 | 1.12 | 1.12 | 0.02 |
| bank switch off (B3) | 0.39 | 0.39 | 0.75 | 0.51 | 0.51 | 0.98 |

Volts, magnitudes. The largest gate voltage is the on switch's, its gate at VDD over a node held near
VSS by its bias resistors, 1.35 V against 1.65 V. The largest drain-source voltage is the buffer leg's,
1.13 V against 2.0 V. The varicap's gate to well reaches 0.84 V at fast and 0.98 V at slow.

The box junction (p-well against the NWell at VDD) stays reverse-biased throughout, by 12 mV (fast) and
10 mV (slow) at the top of the source's swing. The p-well runs up to 74 mV (fast) and 78 mV (slow) above
the source it is tapped to in each cycle, through the 150 Ohm estimate, far from turning its junction on.
`make stress` now stops on the drawn bank, whose extracted netlist has no node x1.xbank.sn3_0, so these
schematic figures have not been run again on the drawn cells or with the 22.5 um followers.

## The drawn cells

The core, the bank and the varactor pair are drawn by short Magic scripts under `layout/` (`make layout`),
with the kit's KLayout PCells read into Magic where Magic's own generators draw layers the kit's decks do
not recognise (the isolbox, rhigh and the svaricap). Extraction is capacitance only.

The core is a row of four isolboxes, M1A, M2A, M2B and M1B, so that each side's two boxes share a
centroid on the tank axis. Each box holds two devices of four 10 um fingers whose guard rings share the
middle bar, and the ring taps the p-well on four sides. C1 and C2 of the two sides are mirrored about the
axis above the row, and the eight 30 um decoupling units sit below it on one merged VSS plate. Magic
extracts no isolbox, so `layout/core_extracted.py` puts the schematic's boxes and p-well taps back into
Magic's netlist after checking the boxes against the sizes in the layout script, and moves each finger's
bulk from its source to its box's p-well. `signoff` cannot read an isolbox in a schematic, so the core's
LVS runs through `vco_core_nobox`, the same layout against the schematic without its boxes, and the
boxed configuration keeps its LVS open as 'tool:'.

The bank is one row of 33 columns at a 6 um pitch. B0 sits in the middle, B1 at 8 columns either side,
B2 at 4 and 12, B3 at 2, 6, 10 and 14 and B4 in every odd column, so every bit's centroid is the row's
centre. A shorted dummy unit closes each end. TP joins the units' top plates in TopMetal1 and TN the bottom
plates of the lower units in Metal5, plate to plate, because separate TopMetal1 rails above and below the
array added 8 fF to the floor at tt. The varactor's two varicaps sit on the axis with the coupling units
and the gate bias mirrored beside them. Its own netlist (`layout/vco_varactor_netlist.py`) is Magic's
wiring capacitance of the cell with the varicaps taken out, with the two varicaps put back.

| Cell | Area (um2) | Wiring (fF) | Largest wiring capacitance at the tank nodes |
|---|---|---|---|
| vco_core | 14707 | 262.1 | TP to SP 14.6 fF and TN to SN 12.5 fF, across C1 |
| vco_bank | 4533 | 393.7 | TP and TN to VSS, 13.6 fF and 14.5 fF |
| vco_varactor | 9546 | 117.2 | TP and TN to VSS, 29.5 fF each, from the coupling units' bottom plates |

Areas and wiring capacitance are `signoff`'s area and pex figures from `signoff run` on each cell's own
configuration. In the core most of the wiring is SP and SN to VDD (65 fF each), which sits beside C2.
The coupling from each tank line to its own source node sits across C1 and so belongs to the divider.

## P-well resistance of the drawn core

The schematic's 150 Ohm estimate for each box came from an assumed sheet resistance. The kit's RF model
of sg13_lv_nmos gives the well resistance of a device with its guard ring as rwello = 0.002 ng/w (Ohm,
w in m), which depends only on the finger width: 200 Ohm for a ring around eight 10 um fingers, the
first drawing. The resistance sits between each box junction and the source, and at fast and 85 C it
cost 4% of the start-up ratio against 100 Ohm and 6% against none (`negr` at fast on copies of the
extracted core with the ptap1 value changed: 1.93, 2.01 and 2.05). Each box now holds two rings of four
fingers, 200 Ohm each, in parallel, so the schematic carries a ptap1 of 100 Ohm a box. The box grew by
1.02 um along the row.

## The bank's bias, from resistors to pull-downs

The bank first biased each inner node through a 0.5 um x 70 um rhigh to VSS, drawn as one straight body.
The kit's rhigh model puts half of the body's capacitance at each end, which reads the off unit's loss as
that of a lumped resistor. At 2.44 GHz the body is several RC lengths long, so the node sees a lossy line
instead. The bank's `step` bench on copies of the extracted bank at tt, with every rhigh split into
equal series segments, gave:

| Segments | Code 0 (fF) | Code 16 (fF) | Q at 0 | Q at 16 | Q at 31 |
|---|---|---|---|---|---|
| 1 | 203.3 | 331.0 | 64.3 | 73.3 | 78.2 |
| 3 | 181.9 | 320.9 | 21.1 | 45.3 | 78.2 |
| 10 | 178.7 | 319.4 | 14.6 | 36.4 | 78.2 |

So the drawn bank held a Q of about 36 at code 16, under the 50 of the bank's own row, although the
extracted netlist read 73. No length of rhigh helps, because a short body is a low resistance and a long
one is a line. The inner nodes are now held by two 0.3u/0.5u NMOS pull-downs a unit, gated by the unit's
bit. With the bit high they tie both nodes to VSS, where the series switch's midpoint is a virtual ground
in any case. With the bit low they are off, and the nodes rest at VSS through leakage. Pull-downs with
their gates at VSS let the on switch's gate leakage lift its nodes to 0.13 V, which cost 20% of the Q at
code 31 (a run on copies). The pull-downs also take the resistors' end capacitance off every node: the
extracted bank now gives 169.3 fF at code 0, 315.1 fF at code 16 and 447.3 fF at code 31 at tt, a step
of 8.97 fF, and a Q of 103 at code 16 (80 at slow, 108 at fast), from the `step` bench in
`signoff run signoff/vco_bank.toml`. Without the 70 um bodies the cell is 4533 um2 against 29764.

The varactor's gate-bias resistors are rhigh bodies of the same kind, drawn straight, but they hang on
the gates behind the coupling capacitors rather than on a tank node. Split into 10 equal segments on
copies of the extracted varactor, they moved the start-up ratio at fast and 85 C from 2.047 to 2.039
(`negr`, 0.4%), so they stay as drawn.

## Code 16 after extraction

With all three cells extracted and the schematic's C1 and C2 (24.58 um and 27.64 um), code 16 ran at
2388.6 MHz (`vco` at tt), 2.1% low. The core's own ratio (`core_negr`, the core alone against the coil)
then stood at 2.04 at fast and 85 C. The divider alone cannot pay for that, because the ratio follows
the divider's capacitance: in a sweep of C1 and C2 at fast and 85 C on copies of the extracted core the
ratio divided by the core's small-signal capacitance stayed within 5% over splits from 18 um to 30 um a
side. Three designs were tried.

| Attempt | Change | Code 16 at tt (MHz) | Core ratio, fast, 85 C | Start-up ratio, fast, 85 C |
|---|---|---|---|---|
| 1 | C1 and C2 cut 11.5% in area (23.12 um, 26.00 um) | 2440.0 | 1.84 | 1.93 |
| 2 | two rings a box (100 Ohm), bank pull-downs, C1 and C2 at 93% of the schematic's area (23.70 um, 26.66 um) | 2424.6 | 2.01 | 2.13 |
| 3 | as 2, with the buffer's followers cut from 30 um to 15 um | 2436.0 | 2.01 | 2.05 |

Code 16 comes from the `vco` bench at tt and the start-up ratio from `negr` at fast (its worst point over
the trimmed code and VTUNE), both on the extracted cells. The core ratio of attempt 1 is the core
without its boxes, and those of 2 and 3 are with the boxes and their taps. Attempt 3 is the design. The
follower's input was 33 fF of the side, and the drive row still holds with 1101 mVpp at worst
(sign-off run), against 400. The ratio at fast and 85 C is now the core row's only margin, 0.7%. The
followers later grew to 22.5 um for the start-up ratio at the held code (below).

## Layout failures

| Cell | Failure | Cause | Fix |
|---|---|---|---|
| all | Magic's gencell refused its arguments | gencell takes the parameters as a flat list, not a dict | pass name-value pairs |
| vco_core | M2.d at the gate pads | a via pad alone is under Metal2's minimum area | the gate pads joined by a Metal2 bar across each device |
| vco_core | LU.d at the box ring | the isolbox's NWell ring had no contacts or Metal1 of its own | ring contacts on four sides in Metal1, tied to VDD |
| vco_core | TM1.b at a riser | a notch between two TopMetal1 pieces | one rectangle |
| vco_core | Cnt.c at the taps | Magic places cuts on a 0.34 um pitch, and a careless strip length left 0.04 um of Activ | strip lengths fitted to the cut pitch |
| vco_core | some fingers came out with drain and source swapped | Magic names a symmetric device's terminals by position | `core_extracted.py` finds each finger's half by its bulk, not by terminal order |
| vco_varactor | the svaricap came out with the wrong finger count | the KLayout PCell takes Nx as text | Nx passed as a string |
| vco_varactor | cells landed 0.03 um off | a read-only cell's Magic box differs from its GDS box | the offset written into the placement |
| vco_varactor | Magic extracts no varicap | the device has no Magic extraction rule | the cell's own netlist, by subtracting the varicaps' own extraction |
| vco_varactor | NaN at 85 C | the varicap's well diode, as in the schematic | the same model switch in the extracted netlist |
| vco_varactor | a G1 and G2 swap passes LVS | the two gates are alike to netgen | the script turns both cells so that each gate faces its own side, with a comment at the placement |
| vco_varactor | pex refused the netlist with eight bias bodies (111.7 fF against Magic's 234.1 fF) | Magic counts each body's capacitance to the substrate, which the rhigh model holds and the netlist drops | the netlist keeps what each body couples to other nets, half at each end |
| vco_bank | the floor rose 8 fF | separate TopMetal1 rails above and below the array | plates joined plate to plate |
| vco_bank | off-unit Q of 36 at code 16 | the bias resistor's body is a lossy line at 2.44 GHz | pull-downs on the bit |

## The planted buffer fault read as no value

The planted fault of `signoff/tacit-tank.toml` (`tests/cases/buffer_gate_swapped.patch`) puts the gate of
the OUTN follower on TP. Both followers then carry the same signal, OUTP - OUTN is flat, and the `vco`
bench, which cut the output's cycles at its own zero crossings, stopped with "signal does not oscillate
about zero". `signoff` counts a row that gives no value as an error, not as the failure the fault must
cause, so the first run of the fault stage failed. The bench now cuts the cycles at the tank's zero
crossings and takes the output's peak-to-peak within each, and takes the frequency from the tank. On the
clean macro both figures are unchanged at tt (2435.99 MHz, 1345.3 mVpp, `signoff sim` of `vco` at tt);
with the fault the swing reads 0 mVpp, since the two outputs are the same node voltage, and
function_typical fails.

## The model's driven runs stopped short of the swing

The model (`tacit_tank/model.py`) solves the tank for the swing at which the core's negative conductance
meets the loss, and for the frequency at which the coil's susceptance meets the capacitance of every block
at that swing. The core with its tail, the buffer and the varactor pair are each driven at the tank nodes
by a differential sine in their own block runs (`tacit_tank/parameters.py`), and the fundamental of each
block's current gives its conductance and capacitance at that amplitude. The first cut drove them up to
1.3 V differential peak, after the plan's picture of a swing that settles near one threshold per side, and
the model found net negative conductance at every amplitude, so no steady state. A 28 ns run of the macro
at tt (a script on a copy, not kept) showed the tank at 3.13 Vpp differential, 1.56 V peak in its
fundamental, while the buffered outputs swing 1.35 Vpp. The followers clip, not the tank. The driven runs
now go from 0.2 V to 2.3 V in ten steps, at 2.3 and 2.6 GHz, and the model takes each block linearly in
frequency between the two.

In the sign-off run's block runs at tt (2.3 GHz drive), the core's differential capacitance rises from
219.7 fF at 0.2 V to 298 fF at 1.6 V, the divider moving toward Cs as the large-signal Gm falls, while its
conductance falls from -1.85 mS to -0.85 mS. That is the 4 to 5% between the small-signal and
the transient frequency (R5). The varactor pair loses only 2% of its capacitance over the swing at 0.6 V,
because its gates see the tank through the coupling capacitors. The `model` bench then agrees with the
transient within 0.06% to 0.14% at code 16 and at the trimmed code at both ends of VTUNE, at all three
corners (the sign-off run's `model` at tt, slow and fast), and the model's swing is up to 1.5% below the
transient's (`noise`). The model reads 1.5 to 3.6 MHz high. The transient's own step is part of that: with
a 2 ps step the tt run reads 0.56 MHz below a 1 ps step (below).

A first version of the fundamental took the trapezoid over the samples between two window edges that
fell between samples, so a DC part leaked into it: its unit test, a 0.7 V cosine on 1.2 V of DC, read
0.5% low. The block currents carry large DC parts. It now resamples whole cycles on a uniform grid. With the wider `.ac` band below it moved the model's frequencies by
up to 0.9 MHz (`make sweep-codes` before and after).

## Poly resistors make their noise in .noise

Before any noise figure was trusted, each of the kit's poly resistors was run alone at 0.4 V into a
noiseless load (ngspice's `noisy=0`) and its output noise at 1 MHz compared with 4kTR through the divider
(`resistor_noise_check` in `tacit_tank/noise.py`). At 25 C and 85 C the measured power over the expected
was 1.0002 for rppd, 1.0016 for rhigh and 1.0002 for rsil at tt. rhigh's excess is its own flicker noise
at about 1 uA. The `noise` bench repeats the check at its own corner and temperature and stops if a
resistor gives less than 0.9 or more than 1.1 of its thermal noise.

## The phase-noise estimate

The `noise` bench trims on the model, and evaluates the model at the tank's swing for f0, the loaded Q (w C
/ G with the core's steady-state capacitance and the passive loss) and the power in the tank's loss. F is
one plus the core's noise current at the tank nodes over the loss's own 4kTG, from `.noise` of the core and
its tail at their DC bias with the tank nodes held by noiseless coils. That is Leeson's white term. The
tuning terms come from one `.noise` run of the whole macro at baseband on the mean gate-to-well voltage of
the varactor, split by device into the 1 kOhm VTUNE source, the varactor's gate-bias resistors and the
rest, each taken at the steepest Kvco of the range.

## Leeson's flicker corner was assumed, and the tail's term was missing

The first estimate took Leeson's flicker corner at the core transistor's own, where its flicker density
equals its channel noise in `.noise` (15.5 to 18.6 MHz for 0.13 um fingers). That put 12.4 to 12.9 dB on the
white term at 1 MHz by assumption, and gave -112.4 dBc/Hz at worst (fast, 85 C). It also had no term for
the tail current's low-frequency noise, which moves the frequency through the swing, since the divider's
and the varicaps' capacitances follow the swing.

Noise at an offset fm far below f0 moves the frequency quasi-statically, so a source with one-sided density
S at a port whose sensitivity is K = df/dx gives L = K^2 S / (2 fm^2). `tacit_tank/sensitivity.py` measures
K on the oscillating macro, with the extracted core, bank and varactor, as the central difference of two
frequency runs with a DC offset of +d and -d at the port. A third run at +2d gives the slope from -d to +2d,
which must agree within 10%, or the port is refused as curved. Each run is a frequency run of the benches
(28 ns, trapezoidal at 4 ps, measured after 16 ns), and the offsets are in place from the operating point
on. The densities come from `.noise` of each block at its bias (`low_frequency_noise` in
`tacit_tank/noise.py`):

| Port | Offset | d | K at tt | Density at 1 MHz, tt | Term at tt (dBc/Hz) |
|---|---|---|---|---|---|
| core half | DC voltage in series with the half's gates | 5 mV | 6.85 and 7.41 MHz/V | 2.44 nV/sqrt(Hz), everything in the half referred to its gates | -158.6 and -157.9 |
| tail leg | DC current added to the leg at SP or SN | 50 uA | 5.96 and 5.91 MHz/mA | 23.0 pA/sqrt(Hz), the leg's own MT and MS devices | -140.3 and -140.3 |
| both legs | DC current added to each leg | 50 uA | 11.87 MHz/mA | 50.9 pA/sqrt(Hz) in each leg, what both share through NT (RT, CT, MREF) | -127.4 |
| NB | DC voltage in series with the buffer legs' gate bias | 10 mV | 5.91 MHz/V | 5.47 nV/sqrt(Hz), everything in the tail, on NB | -152.8 |
| VB | DC voltage in series with the varactor's gate bias | 5 mV | -144.9 MHz/V | 0.083 nV/sqrt(Hz), the tail's noise at the varicap gates | -161.4 |

K and the terms come from the sign-off run's `noise` at tt and 25 C, which also prints each density (the
s_ figures). The core half is offset at its gates because its flicker noise is a fluctuation of the
channel's charge, a threshold shift that the device's conduction over the cycle weights as it weights a gate
offset. A current beside the channel would only take the same DC current from the tail, which the tail
ports already cover. The core's density is 93% flicker at 1 MHz, but its sensitivity is small: the gate
offset only moves the source, and the tail sets the current. Its term lies 30 dB under the white term, so
the device's own flicker corner says almost nothing about the oscillator's.

The shared part of the tail is the large one. NT is the filtered mirror gate of both legs, and RT's thermal
noise through the RT and CT corner (145 kHz at tt) reaches both legs alike, so it enters with the
sensitivity of both legs together. The legs' own devices are uncorrelated and add in power. VB reaches the
varicaps through the gate-bias resistors and the gates' capacitance, a pole near 40 kHz, far below 1 MHz,
so its density is taken at the gates from the baseband run rather than on VB with the DC sensitivity.

The low-frequency terms together, over Leeson's white term at 1 MHz, set his flicker corner, 0.27 to 1.7 MHz
over the corners. The row keeps its meaning: Leeson's expression with F from `.noise` and the extracted
tank's Q, now with the flicker corner and its low-frequency terms measured instead of assumed.

| Corner | Q | Ps (dBm) | F (dB) | white | NT | legs | cores | low-frequency | corner (kHz) | Leeson | gate bias | VTUNE | Total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 11.98 | 0.48 | 4.57 | -126.6 | -127.4 | -140.3 | -157.9 | -126.9 | 922 | -123.8 | -129.2 | -128.4 | -121.6 |
| tt, -20 C | 12.00 | 0.68 | 4.64 | -127.4 | -127.0 | -140.3 | -158.9 | -126.6 | 1220 | -124.0 | -130.2 | -129.0 | -122.0 |
| tt, 85 C | 11.97 | 0.17 | 4.48 | -125.6 | -128.2 | -140.5 | -156.5 | -127.7 | 614 | -123.5 | -128.0 | -127.8 | -121.1 |
| slow, -20 C | 12.01 | 0.95 | 4.83 | -127.5 | -130.4 | -141.6 | -152.5 | -129.7 | 608 | -125.5 | -132.3 | -129.2 | -123.3 |
| slow, 85 C | 12.05 | 0.38 | 4.69 | -125.6 | -132.3 | -142.5 | -148.4 | -131.4 | 266 | -124.6 | -130.0 | -128.0 | -122.2 |
| fast, -20 C | 11.97 | 0.21 | 4.36 | -127.2 | -125.2 | -140.2 | -158.5 | -124.9 | 1699 | -122.9 | -127.8 | -128.7 | -120.9 |
| fast, 85 C | 11.94 | -0.33 | 4.23 | -125.3 | -126.4 | -140.3 | -156.9 | -126.0 | 848 | -122.6 | -125.6 | -127.5 | -120.0 |

Terms in dBc/Hz at 1 MHz, from the sign-off run's `noise` (model estimate with sensitivities measured on the
extracted core, bank and varactor). The legs and cores columns give the larger of the two halves. NB, VB and
the rest of the tuning port lie under -142 everywhere. The row holds at -120.0 dBc/Hz at worst (fast, 85 C)
against -110, and the stretch row of -116 with 4.0 dB to spare. Against the plan's budget at the worst
corner: the white term -125.3 (budget -124), the low-frequency terms -124.9 at worst (fast, -20 C; budget
-124), the tuning port -123.4 (budget -121) with its gate-bias term at -125.6 (budget -124), and the total
-120.0 (budget -118). The gate-bias term met its budget once the varactor's bias grew to four bodies a side
(below, gate bias of the varactor).

The estimate still leaves out what `.noise` at the DC bias cannot show: the tail's noise near 2 f0, which
the core mixes down to the offset, and the core's cyclostationary noise beyond what the ISF record shows
(below). The ISF record puts the white term 1.1 to 2.2 dB above Leeson's at tt, so the white term's margin
to its budget at the worst corner is about that thin. The correlation between NT's path into the legs and
its path into VB is not taken, since the VB term is 30 dB under the NT term. The supply is an ideal source
behind 0.5 Ohm in every bench, so supply noise is not in the estimate.

The sensitivity runs were sized on copies of runs at tt (a script on copies of the sign-off decks, not
kept). The slope of both legs settles slowly with the window, as the bias drifts after the kick: 13.48,
12.99, 12.47 and 12.25 MHz/mA measured from 6, 8, 16 and 80 ns, so the 28 ns run reads it 1.8% high, 0.16
dB on the NT term, on the pessimistic side. Gear at 4 ps gave the slopes within 0.2% of gear at 2 ps and
the trapezoidal rule at 4 ps within 0.3%, while gear at 6 ps was 3% off and gear at 8 ps failed the
linearity check on the core. The core's slope curves over tens of mV (its frequency rose 0.23, 0.30 and 0.07
MHz over the steps from -40 to -20, -20 to +20 and +20 to +40 mV in 18 ns runs at gear 2 ps), so its d is
5 mV.

## The method on a known answer

`make fm-check` (`benches/fm_check.py`) feeds a tone into the SP tail leg of the macro at tt, code 16 and
0.6 V from 30 ns on, and runs 10 periods of it, with the same 4 ps step as the sensitivities. The tone is
sized from the leg's slope measured in the same bench, so that each first sideband stands at K A / (2 fm) =
-50 dBc. The sidebands are read from the amplitude-limited analytic signal of TP - TN, so the tone's AM
drops out, through a Blackman-Harris window over whole tone periods. The floor is what the same run without
the tone shows at the sidebands' two frequencies.

| Tone | K of the leg | A | Predicted | Lower sideband | Upper sideband | Floor | Error |
|---|---|---|---|---|---|---|---|
| 10 MHz | 6.03 MHz/mA | 10.49 uA | -50.00 dBc | -50.28 dBc | -50.28 dBc | -93.7 dBc | 0.28 dB |

Figures from `make fm-check` (tt, extracted core, bank and varactor). Its record rows hold the error at most
1 dB and the sideband at least 20 dB over the floor. The same bench measures VTUNE beside the tone at 144.0
MHz/V, against the model's 146.7 MHz/V between 0.6 V and 0.7 V that the tuning terms take. The first run, with gear at 4 ps, read -50.27 dBc on
both sidebands against -50.00, a floor of -93.3 dBc and an error of 0.27 dB, the slope of 6.27 MHz/mA being
1.8% high for the window as above.

## VB's noise reaches the varactor through its gate bias

`make vbnoise` took VB's noise onto the whole Kvco, 1.55 nV/sqrt(Hz) at 1 MHz at tt for a -130.7 dBc/Hz
line at 250 MHz/V. The baseband run of the macro shows that VB reaches the varicap gates only through the
rhigh gate-bias resistors and the gates' capacitance (a pole near 40 kHz with the four bodies a side,
estimated from their values), so the `noise` bench takes VB's density at the gates and its term at 1 MHz
is -156.6 to -164.9 dBc/Hz. Toward the VB filter's 12 kHz corner the picture turns, because the PMOS
mirror of the VB leg brings its flicker noise. At fast the VB term is -48.3 dBc/Hz at 10 kHz, above the
shared tail's -61.8 and Leeson's white -85.3, and it stays the largest term up to between the record's
points at 20 kHz and 50 kHz at every corner (`make noise-curve`, model estimate). Those offsets lie inside
any synthesizer loop that would hold this VCO, so no row sees them, but a larger VB filter is the lever if
one ever does. From 50 kHz to 500 kHz the varactor's gate bias and the shared tail through NT lead (the
gate bias alone at fast), and from about 1 MHz up Leeson's white term.

## Shorter frequency runs

The short transients of `trim`, `tune`, `drive`, `negr`, `model`, `noise` and `push` ran 40 ns with the
period taken after 20 ns. At tt and at slow, 85 C, 1.08 V, the period taken after 12, 16, 20 or 24 ns
differs by 0.06 MHz at most and the swing by 0.05% (a script on a copy of one run, not kept), so the runs
now stop at 28 ns and measure after 16 ns, still at least 28 cycles. The step stayed at 2 ps. At tt code 16
the step moves f as its square: 2439.03 MHz at 1 ps, 2438.46 at 2 ps, 2437.54 at 3 ps and 2436.25 at 4 ps,
with each run taking 64, 31, 21 and 14 s. `tune` also dropped its points at 0.4 and 0.8 V, whose only
use was a coarse Kvco that the `noise` bench now takes from the model at 0.1 V steps.

Gear's error is a numerical damping that grows with the step, and the trapezoidal rule has none. At 4 ps
it read within 0.007 to 0.030 MHz and 0.02% in swing of gear at 2 ps at every point tried: codes 0, 16 and
31 at tt, codes 8 and 31 at slow, codes 0, 26 and 31 at fast and 85 C, each at one end of VTUNE, where gear
at 4 ps reads 2.2 MHz low (a script on copies of the sign-off runs' decks, not kept). A run took 16 to 26 s
against 29 to 40 s, so every frequency run is now trapezoidal at 4 ps, with the same 28 ns and the same
window. The `vco` start-up run and the block runs of the model stay as they were. The sensitivities of the
noise estimate come from these same runs.

## The planted fault that moves the model

The second planted circuit fault (`tests/cases/coil_loss_doubled.patch`) works out each half's series
resistance of the coil model from the whole differential inductance, 7.54 Ohm where it should be 3.77, so
the coil's Q is 6. On a copy with the patch at fast (`signoff sim` of `negr`, `noise` and `model`), the
start-up ratio falls to 0.99 at 85 C and 1.04 at -20 C against 2, the model's loaded Q from 11.8 to 6.1
and its phase noise from -114.1 to -105.7 dBc/Hz at -20 C. At 85 C the model finds no start-up at code
31 and 0.2 V, and the `noise` and `model` benches stop there with that error. A row that gives no value is
an error to the fault stage, so the fault names `negr`'s startup_ratio, which gives a value with or
without oscillation.

## Long sweeps on the model

`make sweeps` runs three records outside CI (`benches/sweep.py` through `benches/records.toml`), each
on the model with its block runs at that corner and each checked against the transistor transient at a
few points (extracted core, bank and varactor).

f against all 32 codes at 0.6 V (`make sweep-codes`): every step lowers f, and the step runs from 6.1 to
8.2 MHz at tt, 6.4 to 8.7 MHz at slow and 5.7 to 7.5 MHz at fast. Code 0 gives 2556.3, 2507.6 and 2607.0
MHz, code 31 gives 2337.9, 2275.2 and 2405.2 MHz at tt, slow and fast, so 2440 MHz lies inside the bank at
each corner with 7 codes to spare at slow and 6 at fast. The transient at codes 0, 16 and 31 agrees with
the model within 0.11%, 0.13% and 0.11% at worst at tt, slow and fast.

f against VTUNE at codes 0, 16 and 31 (`make sweep-tuning`), at the three corners and at -20 C and 85 C:

| Corner | Code 16, 0.2 V | Code 16, 1.0 V | Peak Kvco, codes 0 / 16 / 31 (MHz/V) | Check |
|---|---|---|---|---|
| tt, 25 C | 2380.8 | 2490.6 | 161 / 146 / 133 | 0.13% |
| tt, -20 C | 2380.5 | 2492.6 | 164 / 149 / 136 | 0.15% |
| tt, 85 C | 2379.8 | 2486.6 | 158 / 142 / 130 | 0.10% |
| slow, -20 C | 2327.2 | 2429.4 | 150 / 136 / 123 | 0.15% |
| slow, 85 C | 2324.2 | 2421.3 | 145 / 130 / 117 | 0.11% |
| fast, -20 C | 2437.0 | 2560.1 | 180 / 164 / 152 | 0.15% |
| fast, 85 C | 2437.2 | 2555.2 | 173 / 158 / 146 | 0.10% |

Frequencies in MHz; the check is the worst of the transient against the model at code 16, 0.2 V and
1.0 V. The span shrinks toward code 31, where the bank holds more of the tank, and Kvco stays under the
plan's 250 MHz/V everywhere. The first run stopped at fast, where code 0 at 1.0 V resonates near 2.7 GHz,
past the model's 2.1 to 2.8 GHz band (its fixed point met 2813 MHz on the way at small swing). The `.ac`
band and the model's now run from 1.9 to 3.0 GHz.

## Impulse sensitivity of the tank and source nodes

Leeson's expression takes F from `.noise` at the DC bias, so it cannot tell when in the cycle the core
adds its noise. The `isf` record (`make isf`, outside CI) measures the impulse sensitivity function of TP
and SP instead, on the macro at tt, 25 C, code 16 and 0.6 V. The core, the bank and the varactor come from
their extracted netlists and the tail and the buffer from their schematics, as in the sign-off run.

The macro starts as every bench starts it (`tacit_tank/macro.py`). A first run finds the reference cycle,
the first rising zero crossing of TP - TN after 16 ns at 2432.2 MHz. It also checks that the swing has
settled: the ten cycles before that crossing and the last ten of the 31 ns run differ by 0.69%, inside
the 1% the bench allows. A bench current source then puts a 4 ps pulse (1 ps edges) into TP, or into SP,
at one of 16 phases spread evenly over the reference cycle. Each kick is run at two sizes, 0.25% and 0.5%
of the node's charge swing, and every run is compared with one unkicked run of the same step (2 ps) and
length. The lasting shift is the mean delay of all zero crossings of TP - TN from 7 ns after the reference
cycle to the end of the run, by which time the swing disturbed by the kick has recovered. We take

    Gamma = 2 pi f0 (-delta_t) q_max / delta_q,    q_max = C_node V_peak

so a kick that brings the crossings earlier reads positive, and a lone LC tank kicked at its rising zero
crossing reads +1. C_node is the charge of the kick over the step it leaves on its node at the end of the
pulse, averaged over all kicks, and V_peak is half the node's peak-to-peak swing.

Every kicked run carries the pulses of all 16 phases into both nodes, all of zero charge except its own,
and so does the unkicked run. ngspice breaks its time step at every edge of a pulse source, and a run
with sixteen empty pulses read 43 fs from one without any (a script on a copy, not kept), about as much
as the shift of a small kick.
With the same breakpoints in every run, the two kick sizes agree within 0.18% of the node's largest
|Gamma| at every phase (the bench fails a point beyond 2%), and the shift moves by at most 0.06% between
the first and second half of the measured crossings (the bench fails a point beyond 1%). No point failed.

| Node | C_node | V_peak | q_max | Kicks | Gamma_rms | Gamma_dc | Largest Gamma |
|---|---|---|---|---|---|---|---|
| TP | 1.073 pF | 0.788 V | 0.845 pC | 2.17 and 4.33 fC | 0.293 | -0.021 | -0.449 at 135 deg |
| SP | 1.709 pF | 0.373 V | 0.638 pC | 1.59 and 3.17 fC | 0.082 | -0.025 | -0.160 at 157.5 deg |

Phases are counted from the rising zero crossing of TP - TN, where TP is rising. A lone tank would give
TP half a cosine (TP carries half of the differential charge), with its negative peak at 180 deg. TP's
ISF comes about 45 deg earlier than that, because a kick near the top of the swing also changes the
amplitude, and the frequency falls with a larger swing while it recovers. After a kick at 90 deg the
crossings keep moving for a few nanoseconds, which is why the bench measures from 7 ns on. SP reaches the
tank only through the divider, so its ISF is about a third of TP's.

### White phase noise from the ISF

A white noise current of one-sided density S_i into a node with ISF Gamma gives

    L(fm) = Gamma_rms^2 S_i / (2 q_max^2 (2 pi fm)^2)

The phase density is Gamma_rms^2 S_i / (q_max (2 pi fm))^2, and L is half of it. Note that q_max cancels,
since Gamma scales with it. For a lone LC tank whose only noise is its loss 4kT/R, Gamma is a sine
(Gamma_rms^2 = 1/2) and q_max = C V0, and this gives kT / (R C^2 V0^2 (2 pi fm)^2). That is exactly
Leeson's 2kT/Ps (f0 / (2 Q fm))^2 with F = 1, Ps = V0^2 / 2R and Q = 2 pi f0 R C ("Circuit Techniques of
the Voltage-Controlled Oscillator", Section 3 (2), eq. 3-3), which `tests/test_isf.py` checks.

Each source goes through the ISF of the node where it is injected. The N side is taken as the mirror of
the P side, with the same Gamma_rms and the same density.

| Source | Node, ISF | Density, each side | L at 1 MHz |
|---|---|---|---|
| Tank loss: coil, bank, varactor and buffer (model's G at the swing) | TP and TN, Gamma_TP | 4kT (2 G) = 2.99e-23 A^2/Hz | -130.4 dBc/Hz |
| Core (channel noise and p-well taps), at the DC bias | SP and SN, Gamma_SP | 4.53e-22 A^2/Hz | -127.2 dBc/Hz |
| Core channel noise, modulated over the cycle | SP and SN, Gamma_SP times the modulation | 4.53e-22 A^2/Hz at the DC bias | -129.7 dBc/Hz |
| Tail legs, at the DC bias | SP and SN, Gamma_SP | 2.02e-22 A^2/Hz | -130.7 dBc/Hz |
| Total, core at the DC bias | | | -124.4 dBc/Hz |
| Total, core modulated | | | -125.5 dBc/Hz |

The core's and the tail's densities come from `.noise` at 2433.9 MHz with both gates tied to VDD and each
source node shorted to ground through a meter, so each device's noise is read where it is injected
(`side_noise` in `tacit_tank/isf.py`). The noise-modulating function is the square root of one core
finger's drain noise at the gate-source and drain-source voltages of the reference cycle, at 64 phases,
over the same finger's noise at the DC bias, each from `.noise` of that finger alone (`channel_noise`).
Its rms is 1.20, since the finger goes into triode near the top of the swing and makes more noise there
than at its bias. But it conducts while Gamma_SP is small, so the modulated ISF has an rms of 0.062
against 0.082.

In the same record, Leeson's white term is -126.6 dBc/Hz (F 4.54 dB, Q 11.93, Ps 0.46 dBm, the `noise`
bench's figures at tt) and -131.1 dBc/Hz with F = 1. The tank's own term agrees with Leeson's F = 1 within
0.7 dB. The ISF puts the whole white term 1.1 dB (core modulated) to 2.2 dB (core at its bias) above
Leeson's, mostly because the source nodes carry the core's and the tail's noise with a larger weight than
`.noise` at the DC bias gives them at the tank. At tt it stays inside the plan's -124 dBc/Hz for the
white term, by 0.4 dB with the core at its bias. The worst corner was not run, but Leeson's white term is
1.3 dB worse at fast, 85 C than at tt, so the ISF estimate there is likely to be above -124 dBc/Hz.

The estimate leaves out the following:

- The tail's noise is taken at its DC-bias density over the whole cycle, although SP swings its drain.
- The modulation is quasi-static, from one finger's `.noise` at each operating point, with no
  non-quasi-static or induced gate noise and no correlation between the finger's sources.
- The tank's loss is stationary at the model's conductance, although the varactor's and the buffer's
  loss move over the cycle.
- TN and SN are not kicked. Their ISF is taken as the mirror of TP's and SP's.
- Sixteen phases resolve Gamma up to its seventh harmonic, and higher ones alias into the rms.
- Only the white term is formed. Gamma_dc is small at both nodes (-0.021 at TP, -0.025 at SP), so the
  core's flicker noise should convert weakly, but no flicker term is computed here.

`make isf` ran 72 ngspice runs, two at a time, in 26 min 12 s on an eight-core machine, with the
followers at 22.5 um.
`make isf-plot` draws `doc/isf.png` from the record.

## The bank's off units at the swing

An off unit's inner nodes SP and SN float. The pull-downs are off, and the nodes rest at VSS only because
every leakage path on them ends there. The unit capacitors pass about three quarters of each side's swing
to the inner nodes, so at the tank's swing a node that starts at VSS dips about 0.6 V below it in every
cycle. The junctions and channels of the switch and the pull-downs then conduct, and the node charges up
until its lowest point sits 0.2 V to 0.3 V below VSS. The charging slows as the node rises, by about the
same step for each tenfold in time, so the node never quite settles. In one unit driven at 1.6 V at tt (a
run on a copy of the schematic, not kept), the node's mean rose from 0.30 V over 16 to 26 ns to 0.37 V
at 100 ns and 0.40 V at 280 ns, and the off unit's Q from 87 to 750 and 2000.

The `swing` bench of `signoff/vco_bank.toml` drives the extracted bank at code 16 with a 2.44 GHz sine of
1.6 V differential peak about VDD, with the bits through the benches' 1 kOhm, and takes Y from the
fundamental of the differential current over 48 whole cycles. Row bank_q16_swing reads the window from
16 ns, where the frequency runs measure and the off units lose most. The bench runs at reltol 1e-4, since
at the default the nodes' charge drifts in the solver (Q at 200 ns read 91 instead of 101 at tt). Its first
version drove on to 220 ns and read the window from 200 ns as well, which cost two minutes a corner in CI,
so it now stops after the first window. From `signoff run signoff/vco_bank.toml` with that first version
(commit 4f72420):

| Corner | C small-signal (fF) | Q small-signal | Q from 16 ns | Q from 200 ns | C from 200 ns (fF) |
|---|---|---|---|---|---|
| tt | 315.1 | 103.1 | 91.0 | 101.4 | 313.3 |
| slow | 338.8 | 79.6 | 74.7 | 78.7 | 337.5 |
| fast | 291.2 | 108.0 | 91.7 | 108.4 | 289.1 |

So the loss at the swing belongs to the first tens of nanoseconds. By 200 ns the bank's Q is within 1.6%
of its small-signal value, and from 16 ns the row holds with 49% to spare at slow. The capacitance at the swing stays
1.3 fF to 2.2 fF below the small-signal figure at code 16.

The settling shows in the frequency. `make bank-settle` runs the macro at code 8 and 0.6 V at slow (ss,
1.08 V, -20 C) for 400 ns and reads the frequency over 12 ns windows, the first of them the trim's:

| Window (ns) | 16 to 28 | 88 to 100 | 188 to 200 | 388 to 400 |
|---|---|---|---|---|
| f (MHz) | 2436.736 | 2437.029 | 2437.158 | 2437.216 |

The frequency rises by 0.48 MHz after the trim's window, less than a tenth of a step (0.49 MHz with the
15 um followers, 0.53 MHz with the earlier gear runs at 2 ps).

We first tried to hold the off nodes where they end up anyway, so that the swing never reaches the
junctions. Every inner node got an NMOS from VDD with its gate and source on the node (0.5u/0.5u). It
leaks into the node and leaks less as the node rises, through its body effect, and the pull-downs shrank
to 0.15u/0.13u so that their own leakage would not win. Anything that holds the node with real current
either pumps it up by the whole swing (a follower from VDD) or loads it with its channel (a PMOS on the
bit). On a copy of the schematic bank (not kept) the nodes rested at 0.73 V at tt and fast, and:

| Schematic bank at tt | C0 (fF) | C16 (fF) | C31 (fF) | Q16 | Q16 at the swing from 16 ns | from 200 ns |
|---|---|---|---|---|---|---|
| as drawn | 118.7 | 273.8 | 419.2 | 99.5 | 83.8 | 97.1 |
| nodes held up | 117.3 | 273.1 | 419.2 | 100.3 | 100.1 | 100.1 |

At fast the off units' small-signal Q at code 0 rose from 432 to 15465. It failed on the operating point.
At -20 C the nodes rest on femtoamperes, and ngspice's default sparse solver found no operating point for
the bank at slow with any size tried (0.3 um to 1 um wide, 0.5 um to 2 um long, with either pull-down).
Gmin and source stepping failed and it fell back to a transient operating point. The macro did the same
at slow, and at tt with the 0.5u/0.5u device. KLU found the point at once (0.49 V at slow), but KLU breaks
`.noise`, so the change would have left every operating point at slow to chance, and the circuit stays.

The model keeps the bank's `.ac` admittance. We tried the other way first, on a copy of the project
whose `tacit_tank/parameters.py` drove the extracted bank at code 0 at each of the model's amplitudes and
both drive frequencies for 16 ns, the frequency runs' settling time, and added each off unit's share of the
change from `.ac` to the bank at every code. At 1.6 V and 2.3 GHz one off unit lost 0.074 fF and gained
0.33 uS at tt, 0.044 fF and 0.22 uS at slow, and 0.107 fF and 0.42 uS at fast. The model's frequency rose
by 0.4 to 1.7 MHz and its swing fell by up to 0.4%, which moved it away from the transients:

| Corner | f_err with the `.ac` bank (%) | with the driven bank (%) | Code 16, 0.6 V, model with each (MHz) | Transient (MHz) |
|---|---|---|---|---|
| tt | 0.129 | 0.184 | 2441.1, 2442.2 | 2438.5 |
| slow | 0.144 | 0.200 | 2383.3, 2383.9 | 2380.3 |
| fast | 0.131 | 0.153 | 2502.1, 2503.8 | 2500.2 |

These come from `signoff sim` of `model` at each corner. The bank's change is real, but the model already
read high, and part of that is the transient's own step (above). The two driven bank runs added about four
minutes to every `model` and `noise` run at each corner, about 45 minutes of CPU in each sign-off run, for a
model that agreed less, so they were not kept. At the swing the bank's Q at code 16 is within 15% of its
small-signal value from 16 ns and within 1.6% from 200 ns, which the bank_q16_swing row holds, and the
model_agreement row holds the frequency. The circuit did not change, so the small-signal bank stands at
169.3 fF, 315.1 fF and 447.3 fF at codes 0, 16 and 31 at tt with a step of 8.97 fF, `negr` at fast and
85 C still gives a start-up ratio of 2.047 and `trim` at tt still lands on code 16 with 1.50 MHz of
error.

## Start-up ratio at the held code

`negr` used to judge the start-up ratio at the two codes it estimated as the trim's at its own corner,
from small-signal f scaled by the large-signal shift measured there. The part is trimmed once at 1.2 V
and 25 C and keeps that code, and at ff and 85 C the estimate gave codes 24 and 25 where the trim picks
26. The bench now runs the trim's counts at 1.2 V and 25 C at the corner's process
(`stepped_trim` in `tacit_tank/trim.py`, which reaches the code that `trim` picks in two to five counts
instead of five or six), holds that code at the corner's supply and temperature, and takes the least ratio
over VTUNE 0.2 V, 0.6 V and 1.0 V. `signoff/startup_crossings.toml` judges the same row at the two
crossings where it is least. With the followers at 15 um (`negr` through `signoff sim`, extracted core,
bank and varactor):

| Transistors, passives | VDD, temperature | Code | Ratio at VTUNE 0.2 / 0.6 / 1.0 V |
|---|---|---|---|
| ff, bcs | 1.08 V, 85 C | 26 | 1.989 / 2.167 / 2.380 |
| ss, bcs | 1.08 V, 85 C | 29 | 1.995 / 2.152 / 2.325 |
| ff, bcs (the fast corner) | 1.32 V, 85 C | 26 | 2.030 / 2.211 / 2.440 |

At 1.08 V and 85 C the core's negative conductance is least, and at VTUNE 0.2 V and a high code the
varactor and the bank put their most capacitance and loss on the tank, so the tank runs at the bottom of
the band, where the coil's loss conductance is largest. Each code up costs about 0.017 of ratio. Three
changes were tried on copies of the netlists (`negr` at both crossings, `trim` and `tune` where given,
extracted core, bank and varactor, the tail and buffer from their schematics):

| Change | ff, 1.08 V, 85 C (code) | ss, bcs, 1.08 V, 85 C (code) | Code 16 at tt, trim's count (MHz) | Upper tuning end, ss, bcs, 1.08 V, 85 C (MHz) |
|---|---|---|---|---|
| none | 1.989 (26) | 1.995 (29) | 2438.0 | 2483.6 |
| C1 and C2 3.5% larger in area | 2.044 (24) | 2.066 (26) | 2423.5 | 2488.3 |
| p-well 50 Ohm a box | 2.026 (26) | 2.031 (29) | 2438.1 | 2483.0 |
| followers 20 um | 2.025 (25) | 2.036 (28) | | |
| followers 22.5 um | 2.034 (25) | 2.047 (28) | 2432.2 | 2483.7 |
| followers 25 um | 2.041 (25) | 2.076 (27) | | |
| followers 30 um | 2.072 (24) | 2.093 (27) | | |

The divider is the direct lever, since the ratio follows its share, but the 2 codes it takes from the bank
put code 16 at tt 0.68% below 2440 MHz, past the 0.5% that keeps the trim range centred on the corners.
Halving the p-well resistance would need four rings a box (the kit's rwello per ring depends only on the
finger width) and lowered the upper tuning end at ss with bcs passives by 0.6 MHz, with no change of
code. The source follower's input conductance into a capacitive load is negative, about -w^2 Cgs C_L / gm
while gm is well above w C_L, so a wider follower gives back more of the bank's and varactor's loss, and
the capacitance it adds moves every trimmed code down, where the bank loads the tank less. `make shares`
puts the buffer at 23.4 fF and -80 uS a side with 15 um and 28.4 fF and -109 uS with 22.5 um (tt,
2.44 GHz, schematic), against the coil's 1770 uS. The followers are now 22.5 um, which keeps code 16 at tt
at 2429.8 MHz (`vco`, 0.42% low) and every row at every corner and crossing where it held. The ratio
counts on the mixer's 0.3 pF: with a smaller load the followers give back less.

At ss with bcs passives, 1.08 V and 85 C the upper tuning end reads 2483.7 MHz in `tune` (28 ns runs,
code 28 held), 0.3 MHz short of 2484 MHz, as it read 2483.6 MHz at code 29 with the 15 um followers. That
point is not one of the crossings of `make crossings` and is listed as `tuning_high_ss_bcs_hot` in
`signoff/pending`.
