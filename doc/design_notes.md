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

The bank holds 426 fF side-equivalent at code 16 against the 200 fF budget (`bench_vco_bank.sp`
at tt). Each off unit still adds 7.9 fF, 6 fF of it from the 12 um switch. A switch small enough to
meet the floor (about 2 um) gives a unit Q near 30, so the floor and the Q of at least 80 cannot both
be met with sg13_lv_nmos in this topology. The Q was kept. The larger bank capacitance is taken out of
the divider's share, so the start-up ratio at tt is lower than the 2.6 of the plan. It stays listed
as a budget miss.

## Bank bias resistors

With 50 kOhm rppd on the switch nodes the off unit's Q was 3.9, because the resistor sits across
the small off capacitance. rhigh at about 300 kOhm (0.5 um by 100 um) gave an off-unit Q of 92, and
has about a fifth of rppd's parasitic capacitance per ohm. Splitting one bias resistor into three
series segments dropped the off-unit Q from 88 to 28, so the kit's single-segment model may read
the off-state Q high. The extracted bank must be checked for this.

## Seed from the enable-low point

ngspice 45 has no `wric`, and an `.ic` cannot be set from a control block after the circuit is
parsed. The `vco` bench is therefore a command: one run solves the enable-low operating point and
writes every node with `wrnodev`, and the transient reads those lines back with the tank nodes moved
0.5 mV apart and runs with uic, so no coil current is invented. The seed decays to 0.14 mV by
EN + 2 ns (tt), because the core needs most of a nanosecond after the edge to pull its sources down
and reach its gain.
