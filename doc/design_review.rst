Design review
=============

The plan was reviewed before design work by reading it against the specification, with hand
calculations and no simulation. Each row gives the failing case found, its severity, the fix taken
into the design and the bench or row that shows it. The last two rows come from a second reading of
the plan. The state column says how far the first cut on the schematic goes today; its figures come from
the last ``signoff run signoff/tacit-tank.toml`` on the schematic unless the row names another run.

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
     - The parallel conductance of a capacitively degenerated half is w Cs x/(1+x^2), never above
       w Cs/2. With Cs near 55% of the side and a loaded Q of 9 the ratio was 2.4 to 2.7 at best,
       and gm n(1-n) overstated it by 40%.
     - serious
     - 6 nH coil, Cs at least 55% of the side, loaded Q at least 10.5, gm near 0.7 w (C1+C2),
       sizing from the exact expression
     - ``negr`` analysis beside ``.ac``; rows startup_ratio, startup_ratio_mismatch
     - met at every corner on the schematic (worst 2.07, fast, 85 C)
   * - R2
     - Each half is a grounded Colpitts, so the even mode (a quarter of the odd-mode L) resonates
       near 6 GHz with a ratio of about 1.6, and the enable edge kicks it.
     - serious
     - R_ct of about 50 ohm from VDD to the coil's centre tap (no DC flows in it)
     - ``negr`` even-mode ``.ac``; row even_mode
     - met at every corner on the schematic (worst 0.68)
   * - R3
     - "Q = 12 per half" gave 1.57 ohm per half and a differential Q of 19.
     - serious
     - 3.77 ohm per half, w (L + M)/12 at 2.4 GHz
     - ``negr`` prints coil_q
     - built
   * - R4
     - At the slow corner the tail gate charging from 0 V through its filter puts t90 near 200 ns,
       and a 4 MHz corner filters nothing at 1 MHz offset.
     - serious
     - Reference and filter stay biased while EN is low, EN switches series devices in the legs,
       filter corner at most 300 kHz
     - row startup_time
     - met at every corner on the schematic (worst t90 20.4 ns)
   * - R5
     - The divider's parallel capacitance grows as the swing limits Gm, so f falls up to 5% from
       the small-signal value.
     - serious
     - Code 16 centred on the transient frequency, model takes the divider at steady-state Gm
     - row model_agreement, ``negr`` prints large_signal_shift_pct
     - code 16 centred at tt (2438.3 MHz); model not built
   * - R6
     - cap_cmim moves 10% each way, so a 6 to 9 MHz LSB misses the fast corner by 12 to 33 MHz.
     - serious
     - LSB 8 to 10 MHz at tt, cap_cmim at most 75% of the tank, closer of the last two codes,
       re-centring after extraction
     - row trim, at every process corner
     - met at every corner on the schematic (codes 7, 16 and 27)
   * - R7
     - 70 MHz of reach above 0.6 V leaves a drifted die 1.5 MHz short of 2484 MHz.
     - serious
     - 80 MHz up and 75 MHz down from 0.6 V at the worst corner
     - rows tuning_low, tuning_high
     - missed: the varactor reaches 50 MHz of the 84 MHz band, listed as pending
   * - R8
     - The 1 mV seed decays for tens of ns before the core has gain, and an ``.ic`` without uic
       invents 0.2 mA of coil current.
     - serious
     - R4, and a seed written from the EN-low operating point with uic
     - ``vco`` prints seed_mv at EN + 2 ns
     - built
   * - R9
     - VTUNE through 10 kOhm at 350 MHz/V gives -110 dBc/Hz at 1 MHz alone, and the varactor gate
       bias resistors add the same kind of term.
     - serious
     - VTUNE through 1 kOhm, Kvco at most 300 MHz/V, gate bias resistors budgeted, tuning term in
       the model
     - row noise
     - noise bench not built
   * - R10
     - Varactor gates at VSS tune on the depletion tail, with 38% of the range above the midpoint.
     - serious
     - Gates biased from VB near 0.6 V
     - ``tune`` prints f at 0.2, 0.6 and 1.0 V
     - built; tune prints all three
   * - R11
     - The tuning rows are 12 points of about 10 transients, so the whole run is nearer 6,000 CPU s.
     - minor
     - Budget of 6,000 CPU s, planted faults aimed at ``negr``
     - CI wall time in the README
     - CI wall time 2391 s on two cores (clean clone, bash .ci/run), in the README
   * - S1
     - A start-up ratio taken at code 16 and 0.6 V is a setting the die never uses. At the fast
       corner the trimmed code is near 30, and the ratio falls roughly as f cubed across the
       tuning range.
     - serious
     - ``negr`` estimates the corner's trimmed code (small-signal f at every code, scaled to the
       transient f at code 16) and prints the least ratio over both codes around 2440 MHz at VTUNE
       0.2, 0.6 and 1.0 V
     - rows startup_ratio, startup_ratio_mismatch
     - met at every corner on the schematic; 2.07 against the 2.3 budget, listed
   * - S2
     - Noise on VB reaches both varactor gates together and so acts with the full Kvco, like VTUNE
       noise, but the phase-noise model counted only VTUNE's source and the gate resistors.
     - serious
     - VB filter sized for its own budget line, VB noise from ``.noise`` at 1 MHz with its filter
       and reference device, times the full Kvco, in the model's total
     - row noise
     - VB filter built (196 kOhm, 24 pF, 34 kHz). ``make vbnoise`` (``.noise`` of ``vco_tail``
       at tt, with the reference device and filter) gives 1.94 nV/sqrt(Hz) on VB at 1 MHz, a
       -130.4 dBc/Hz line at 220 MHz/V. Noise bench and model not built
