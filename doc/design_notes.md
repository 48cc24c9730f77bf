# Design notes

Failures met while building the first cut, each with its cause and the fix taken. Figures name the
run that produced them; all come from the schematic.

## Series-feedback analysis 17% above the transistors

The first `negr` analysis treated the transistor as a two-port (gate and drain against the source)
and read 17% more start-up ratio than `.ac` on the core, with the frequency 1.3% high (tt, stand-in
tank). The cause is the bulk terminal. M1's bulk sits at VSS, not at its source, so the body-effect
current and the source junction load the feedback node, and a two-port measured with the source at
AC ground never sees them. The transistor is now measured as a three-port (gate, drain and bulk
against the source) and the series-feedback expression reduces it with drain and bulk at AC
ground. The same run then agreed within 2% in ratio and 0.7% in frequency.

## Bank off-state floor twice its budget

The bank holds 426 fF side-equivalent at code 16 against the 200 fF budget (`make bank`, the bank alone
at tt and 2.44 GHz, schematic). At code 0 it still holds 256 fF: 15 fF of estimated wiring on each tank
node and 7.8 fF for each of the 31 units with its switch off. A switch small enough to meet the floor
(about 2 um) gave a unit Q near 30 in the same bench run on a copy of the bank, so the floor and the Q
of at least 80 cannot both be met with sg13_lv_nmos in this topology. The Q was kept. The larger bank
capacitance is taken out of the divider's share, so the start-up ratio at tt is lower than the 2.6 of
the plan. It stays listed as a budget miss.

## Bank bias resistors

These figures come from the bank bench at tt on copies of the bank with the bias resistor changed. With
50 kOhm rppd on the switch nodes the off unit's Q was 3.9, because the resistor sits across the small
off capacitance. rhigh at about 300 kOhm (0.5 um by 100 um) gave an off-unit Q of 92, and has about a
fifth of rppd's parasitic capacitance per ohm. Splitting one bias resistor into three series segments
dropped the off-unit Q from 88 to 28, so the kit's single-segment model may read the off-state Q high.
The extracted bank must be checked for this.

## Seed from the enable-low point

ngspice 45 has no `wric`, and an `.ic` cannot be set from a control block after the circuit is parsed.
The `vco` bench is therefore a command: one run solves the enable-low operating point and writes every
node with `wrnodev`, and the transient reads those lines back with the tank nodes moved 1 mV apart (0.5
mV each way) and runs with uic, so no coil current is invented. The seed decays to 0.16 mV by EN + 2 ns
(`vco` at tt in the sign-off run), because the core needs most of a nanosecond after the edge to pull
its sources down and reach its gain.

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
single coil. The tuning rows stay listed as unmet with their best figures.