Design review
=============

The plan was reviewed before design work by reading it against the specification, with hand
calculations and no simulation. Each row gives the failing case found, its severity, the fix taken
into the design and the bench or row that shows it. S1 and S2 come from a second reading of the first
cut, R12 to R22 from a third, after the first cut missed the tuning rows, R23 to R27 from a
fourth, of the plan to draw the core, the bank and the varactor, R28 to R31 from a fifth, of the
plan for the model and the noise estimate, R34 to R36, R41 and R42 from a sixth, after every row was
met, of the noise estimate, the bank at full swing and the run time, and R43 from the start-up ratio at
the held code. The state column says how far the
design goes today. Its figures come from the last ``signoff run signoff/tacit-tank.toml``, on the
extracted core, bank and varactor, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 16 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The parallel conductance of a capacitively degenerated half is w Cs x/(1+x^2), never above w
       Cs/2. With Cs near 55% of the side and a loaded Q of 9 the ratio was 2.4 to 2.7 at best, and gm
       n(1-n) overstated it by 40%.
     - serious
     - 6 nH coil, loaded Q at least 10.5, gm near w (C1+C2), sizing from the exact expression
     - ``negr`` analysis beside ``.ac``; rows startup_ratio, startup_ratio_mismatch
     - met at every corner and at the low-supply, hot crossings on the extracted cells (worst 2.03, ff
       with bcs passives, 1.08 V, 85 C); loaded Q 13.3 at tt on the schematic (``make shares``)
   * - R2
     - Each half is a grounded Colpitts, so the even mode (a quarter of the odd-mode L) resonates near
       6 GHz with a ratio of about 1.6, and the enable edge kicks it.
     - serious
     - R_ct from VDD to the coil's centre tap (no DC flows in it)
     - ``negr`` even-mode ``.ac``; row even_mode
     - met at every corner on the extracted cells (worst 0.54, fast, -20 C)
   * - R3
     - "Q = 12 per half" gave 1.57 ohm per half and a differential Q of 19.
     - serious
     - 3.77 ohm per half, w (L + M)/12 at 2.4 GHz
     - ``negr`` prints coil_q
     - built (coil_q 12.0)
   * - R4
     - At the slow corner the tail gate charging from 0 V through its filter puts t90 near 200 ns, and
       a 4 MHz corner filters nothing at 1 MHz offset.
     - serious
     - Reference and filter stay biased while EN is low, EN switches series devices in the legs, filter
       corner at most 300 kHz
     - row startup_time
     - met at every corner on the extracted cells (worst t90 15.9 ns, slow, 85 C)
   * - R5
     - The divider's parallel capacitance grows as the swing limits Gm, so f falls up to 5% from the
       small-signal value.
     - serious
     - Code 16 centred on the transient frequency, model takes the divider at steady-state Gm
     - row model_agreement, ``negr`` prints large_signal_shift_pct
     - code 16 at 2429.8 MHz at tt on the extracted cells (shift 4.9%, ``negr``); model within 0.15%
   * - R6
     - cap_cmim moves 10% each way, so a 6 to 9 MHz LSB misses the fast corner by 12 to 33 MHz.
     - serious
     - LSB 8 to 10 MHz at tt, cap_cmim at most 75% of the tank, closer of the last two codes, re-
       centring after extraction
     - row trim, at every process corner
     - met at every corner on the extracted cells (codes 7, 15 and 25, error at most 3.7 MHz); the LSB
       is 7.8 MHz, taken finer by R20 and listed as a budget miss
   * - R7
     - 70 MHz of reach above 0.6 V leaves a drifted die 1.5 MHz short of 2484 MHz.
     - serious
     - Reach from the trimmed point as in R20
     - rows tuning_low, tuning_high
     - met at every corner on the extracted cells with 6.8 MHz to spare at the upper end and 7.5 MHz at
       the lower
   * - R8
     - The 1 mV seed decays for tens of ns before the core has gain, and an ``.ic`` without uic invents
       0.2 mA of coil current.
     - serious
     - R4, and a 1 mV differential charge kick onto the EN-low operating point, with no uic (under
       uic the kit's OSDI devices pull the bias filters down, design notes) and no coil current
     - ``vco`` prints kick_mv and seed_mv at EN + 2 ns; ``make settle``
     - built; kick_mv 1.000 at every corner, and the 200 ns amplitude within 0.85% of the 2 us one
   * - R9
     - VTUNE through 10 kOhm at 350 MHz/V gives -110 dBc/Hz at 1 MHz alone, and the varactor gate bias
       resistors add the same kind of term.
     - serious
     - VTUNE through 1 kOhm, Kvco at most 300 MHz/V, gate bias resistors budgeted, tuning term in the
       model
     - row noise
     - met; VTUNE source -127.5 and gate bias -125.6 dBc/Hz at worst (fast, 85 C, ``noise``)
   * - R10
     - Varactor gates at VSS tune on the depletion tail, with 38% of the range above the midpoint.
     - serious
     - Gates biased from VB (0.40 V since R13)
     - ``tune`` prints f at 0.2 to 1.0 V in 0.2 V steps
     - built; 57.6 MHz up and 55.0 MHz down at tt, code 16 (design notes)
   * - R11
     - The tuning rows are 12 points of about 10 transients, so the whole run is nearer 6,000 CPU s.
     - minor
     - Budget of 6,000 CPU s, planted faults aimed at ``negr``
     - CI wall time in the README
     - CI wall time in the README
   * - S1
     - A start-up ratio taken at code 16 and 0.6 V is a setting the die never uses. At the fast corner
       the trimmed code is near 30, and the ratio falls roughly as f cubed across the tuning range.
     - serious
     - ``negr`` runs the trim's counts at 1.2 V and 25 C at the corner's process, holds that code and
       prints the least ratio at VTUNE 0.2, 0.6 and 1.0 V
     - rows startup_ratio, startup_ratio_mismatch; ``signoff/startup_crossings.toml``
     - met at every corner and crossing judged on the extracted cells; 2.03 at worst against the 2.3
       budget, listed
   * - S2
     - Noise on VB reaches both varactor gates together and so acts with the full Kvco, like VTUNE
       noise, but the phase-noise model counted only VTUNE's source and the gate resistors.
     - serious
     - VB filter sized for its own budget line, VB noise from ``.noise`` at 1 MHz with its filter and
       reference device, times the full Kvco, in the model's total
     - row noise; ``make vbnoise``
     - VB filter built (600 kOhm, 21.7 pF, 12 kHz). The ``noise`` bench takes VB's density at the gates:
       -156.6 to -164.9 dBc/Hz at 1 MHz
   * - R12
     - The core's bulk at VSS makes gmb a loss at the feedback node: about 76% of the ceiling w Cs/2
       and a worst ratio of 2.07.
     - serious
     - M1, M2 in isolboxes with the bulk at the source, two boxes a device
     - rows startup_ratio, startup_ratio_mismatch; ``negr`` analysis against ``.ac``
     - built and drawn; worst ratio 2.03 on the extracted cells, analysis within 0.54%. Magic extracts
       no box, so the core's own netlist puts them back (R19)
   * - R13
     - A varactor at 18% of the side spans about 50 MHz, and gates near 0.6 V are not the steepest
       bias.
     - serious
     - Two Nx = 8 varicaps behind 3 x 30 um coupling units a side (32% of the side), VB 0.40 V from the
       reference current
     - rows tuning_low, tuning_high; ``tune``; ``make shares``
     - met; 112.5 MHz at tt, code 16 (design notes); varactor 31.0% of the side (``make shares``)
   * - R14
     - A bank unit Q of 80 keeps 7.8 fF off a unit, 426 fF at code 16, and buys back little loss.
     - serious
     - 5 um switches, 2.95 um units, pull-downs on the bit in place of the 70 um rhigh bias (R23)
     - ``make bank``; ``make shares``; row bank_q16 of ``signoff/vco_bank.toml``
     - met on the extracted bank: 169.3 fF at code 0, 315.1 fF and Q 103 at code 16 (tt)
   * - R15
     - A smaller coil (2 nH per side) made both ratio and span worse.
     - minor
     - The 6 nH coil stays
     - recorded in the design notes
     - 6 nH kept
   * - R16
     - The stronger isolated core also raises the even mode, 0.99 at slow, -20 C in the trial.
     - serious
     - More even-mode damping, at most 0.8 at every corner
     - row even_mode
     - met (worst 0.54, fast, -20 C)
   * - R17
     - Kvco about doubles with the larger varactor, so the tuning-port, gate-bias and VB terms grow,
       and VB from an ideal source is not the IP.
     - serious
     - VB from the reference current by the kit's devices and filtered; each term printed by the noise
       bench
     - row noise; ``make vbnoise``
     - VB built (0.40 V); each term printed by ``noise``, the VB term -156.6 dBc/Hz at worst
   * - R18
     - The trial varactor used Nx = 15 and 48 um capacitors, past the kit's generators, and the first
       cut's 60 um to 126 um capacitors break MIM.g.
     - serious
     - svaricaps of Nx at most 10 in parallel, every cap_cmim at most 30 um a side, larger ones as
       arrays
     - the netlists (``make``); LVS of vco_varactor, vco_bank and vco_core_nobox
     - met: every drawn device at a size the kit allows, the largest cap_cmim 30 um square, and the
       three drawn cells match their schematics
   * - R19
     - Magic extracts no isolbox, and the box junction with its p-well resistance costs 2 to 4% of the
       ratio, which capacitance-only extraction does not see.
     - serious
     - isolbox instances at their drawn sizes (9.70 um x 14.96 um) with the p-well resistance from
       the kit's model for the rings as drawn (ptap1, 100 Ohm a box); the kit's KLayout box read into
       Magic; taps on four sides
     - row startup_ratio and row core_ratio of ``signoff/vco_core.toml`` on the core's own extracted
       netlist with the boxes; the core's LVS open as 'tool:', ``vco_core_nobox`` stands in
     - drawn; DRC clean and Magic's LVS matched through ``vco_core_nobox``; the boxed LVS open as
       'tool:'
   * - R20
     - A reach of 50 MHz each way is less than its own terms: 44 MHz plus a 4.5 MHz residual plus 7 MHz
       of drift.
     - serious
     - Reach at least 55.5 MHz up and 51.5 MHz down at every corner; VB places the window; finer LSB as
       an option
     - rows tuning_low, tuning_high; ``tune`` prints reach_up_mhz and reach_down_mhz
     - rows met with 6.8 MHz to spare; the reach budget is missed (52.8 up, 49.1 down at slow, 85 C,
       1.32 V) and listed; the rows hold because the drift is 6.1 MHz and the residual 3.7 MHz
   * - R21
     - Raising R_ct above w L_e makes the even mode worse, since the coil's even-mode loss falls.
     - serious
     - R_ct sized from the even-mode ``.ac`` at slow, -20 C: 31.5 Ohm
     - row even_mode; the sweep in the design notes
     - met (worst 0.54)
   * - R22
     - Tuning noise terms taken at 220 MHz/V and 25 C understate them at the peak Kvco and 85 C.
     - minor
     - Terms at the peak Kvco and 85 C, peak Kvco at most 250 MHz/V, gate-bias resistance doubled
     - row noise; ``tune`` prints kvco_peak_mhz_per_v
     - peak Kvco 157 MHz/V (``noise``); gate bias 912 kOhm at tt (R42)
   * - R23
     - The bank's bias resistor is drawn as one straight rhigh body, which the kit models as one segment
       with half its capacitance at each end. The design notes read an off-unit Q of 88 with one segment
       and 28 with three.
     - serious
     - Pull-downs of 0.3u/0.5u on both inner nodes, gated by the unit's bit, in place of the resistors
     - the bank's ``step`` bench on copies of the extracted bank with every rhigh in 1, 3 and 10 segments
       (design notes); row bank_q16 of ``signoff/vco_bank.toml``
     - the resistors gave Q 73, 45 and 36 at code 16 with 1, 3 and 10 segments; with pull-downs the
       extracted bank gives 103 (tt), 80 (slow) and 108 (fast) against 50
   * - R24
     - Each tank line couples to its own source node in the core's wiring. That capacitance sits across
       C1 and moves the start-up ratio.
     - minor
     - Counted in the divider: C1 and C2 sized with the extracted core in place
     - row core_ratio of ``signoff/vco_core.toml`` and ``vco_core_nobox``; row startup_ratio
     - 14.6 fF (TP to SP) and 12.5 fF (TN to SN) extracted; core ratio 2.01 at worst (fast, 85 C)
   * - R25
     - Magic extracts no svaricap, so the varactor's LVS and its extracted netlist must go through the
       project's own netlist.
     - serious
     - ``layout/vco_varactor_netlist.py``: Magic's wiring with the varicaps put back, matched against the
       schematic
     - LVS and pex of ``signoff run signoff/vco_varactor.toml``; row varactor_change
     - met; a swap of the two gates would still match, so the placement script fixes their orientation
   * - R26
     - Extraction adds capacitance to every tank node, so code 16 falls below 2440 MHz before trimming.
     - serious
     - Code 16 within 0.5% of 2440 MHz at tt and 0.6 V on the extracted cells, re-centred without giving
       up the start-up ratio
     - ``vco`` at tt; rows trim, startup_ratio
     - 2429.8 MHz (-0.42%) with the followers widened for R43 (design notes)
   * - R27
     - The first drawing's boxes held one ring of eight fingers, 200 Ohm of p-well in the kit's model,
       which cost 4% of the start-up ratio at fast and 85 C against 100 Ohm.
     - serious
     - Two rings of four fingers a box, 100 Ohm
     - ``negr`` at fast on copies of the extracted core with the ptap1 value changed (design notes); rows
       core_ratio, startup_ratio
     - built; 2.07 at worst (fast, 85 C), 2.03 at ff with bcs passives, 1.08 V, 85 C
   * - R28
     - The tuning-port terms of the noise taken at the average Kvco understate them, since the varactor is
       steepest inside the range (R22).
     - minor
     - Every tuning term taken at the steepest Kvco between neighbouring driven VTUNE points, 0.1 V apart,
       at the trimmed code of that corner and temperature, with the noise density at that VTUNE
     - ``noise`` prints kvco_peak_mhz_per_v and kvco_peak_at_v; row noise
     - 138 to 157 MHz/V, steepest at 0.55 or 0.65 V
   * - R29
     - ngspice's ``.noise`` is linear at the DC bias, so the switching core and the tail's noise folded
       down from 2 f0 are not in it.
     - serious
     - F is taken from ``.noise`` of the core and its tail at their DC bias, and the bench says so; Leeson's
       flicker corner first taken at the core transistor's own, since R35 from measured terms
     - ``noise`` prints noise_factor_db, core_share and flicker_corner_khz; row noise; the ISF record
       (``make isf``)
     - F 4.2 to 4.8 dB, the core 66 to 70% of it; the ISF puts the white term 1.1 to 2.2 dB above
       Leeson's at tt
   * - R30
     - The varactor averaged over the swing at tt misses the other corners, where the tank swings
       differently.
     - serious
     - The model averages the varactor over its swing at each corner from driven runs of the pair at
       ten amplitudes; ``noise`` takes Q, Ps and f0 at the swing of that corner's transient
     - ``noise`` prints amplitude_v (transient) beside amplitude_model_v; row noise
     - 1.43 V to 1.66 V differential peak over the corners; the model within 1.5% of the transient
   * - R31
     - A model checked only at tt can miss the corners.
     - serious
     - ``model`` compares at code 16 and 0.6 V and at the model's trimmed code at 0.2 V and 1.0 V, at all three
       corners
     - row model_agreement
     - 0.15% at worst (slow, code 8 at 1.0 V)
   * - R34
     - An off bank unit's inner nodes float and dip below VSS at the tank's swing, so the off switch and
       its pull-downs conduct, the bank's Q at code 16 falls at the swing, and low codes settle in
       frequency over tens of nanoseconds.
     - minor
     - Nodes held up by a leaker (tried, left the operating point unsolved at slow); the circuit kept, the
       bank's Q at the swing judged by a row of its own and the settling recorded
     - row bank_q16_swing of ``signoff/vco_bank.toml``; ``make bank-settle`` (design notes)
     - Q at the swing from 16 ns 91.0, 74.7 and 91.7 at tt, slow and fast against 50; code 8 at slow
       0.48 MHz higher at 400 ns than in the 16 to 28 ns window; the model keeps the ``.ac`` bank, since
       the driven bank moved it away from the transients
   * - R35
     - The noise estimate took Leeson's flicker corner at the core device's own, 12.4 to 12.9 dB by
       assumption, and had no term for the tail current's low-frequency noise.
     - serious
     - Low-frequency terms K^2 S / (2 fm^2) with K measured on the oscillating macro (core gates, tail
       legs, both legs, NB, VB) and S from ``.noise``; Leeson's flicker corner from their sum; the method
       checked on a tone; the ISF recorded as a second white estimate
     - ``noise`` prints every K, density and term; ``make fm-check`` and ``make isf`` (design notes);
       rows noise, noise_stretch
     - -120.0 dBc/Hz at worst (fast, 85 C); the shared tail through NT is the largest low-frequency term
       (-125.2 at worst), the core halves -148.4 at worst; the tone's sidebands within 1 dB of K A / (2 fm)
   * - R36
     - At slow, -20 C, 1.08 V the tail legs leave saturation for about a fifth of each cycle, which
       ``.noise`` at the DC bias does not see.
     - minor
     - The sensitivities are measured on the oscillating macro at every corner and temperature, so they
       carry it
     - ``noise`` at slow
     - both legs 10.31 MHz/mA at slow, -20 C against 11.87 at tt; NT term -130.4 there
   * - R41
     - CI on two cores took 79 of its 120 minutes, and the sensitivity runs, the ISF and the tone check
       would add more than the rest.
     - serious
     - The ISF and the tone check are make targets outside CI; frequency runs trapezoidal at 4 ps, as
       accurate as gear at 2 ps in about 60% of the time; three runs a port; trim and tune count each code
       once; ``vco`` stops at 200 ns; CI at most 1400 s on 8 cores
     - the README's CI time, measured on a clean clone
     - 1335 s on eight cores and 4320 s (72 minutes) on two, both on a clean clone of the same commit;
       since then the spec step fell from 1994 s to 1730 s on a slower machine (README)
   * - R42
     - The tuning-port terms at fast, 85 C were -122.6 (gate bias) and -127.4 (VTUNE's source), -121.4
       together, against a -124 gate-bias line.
     - minor
     - Four 0.5 um x 70 um rhigh bodies a side in the varactor's gate bias, 912 kOhm at tt
     - ``noise`` prints gate_bias_dbc; row varactor_change of ``signoff/vco_varactor.toml``
     - gate bias -125.6 and the tuning port -123.4 at fast, 85 C
   * - R43
     - Start-up ratio 1.989 and 1.995 at ff and ss with bcs passives, 1.08 V, 85 C, at the code trimmed
       at 1.2 V and 25 C.
     - minor
     - ``negr`` holds the trim's code; followers 22.5 um
     - ``signoff/startup_crossings.toml``
     - met, 2.03 and 2.05
