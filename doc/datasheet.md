# tacit-tank datasheet

tacit-tank is a 2.44 GHz differential LC voltage-controlled oscillator for the Bluetooth Low Energy band,
delivered as a hard macro on IHP SG13G2. Each half is a common-drain Colpitts stage whose NMOS sits in an
isolated p-well with its bulk on its own source. A 6 nH coil with a Q of 12, a lumped model in the top
level that is not drawn, resonates with the divider, a 5-bit capacitor bank, a MOS varactor pair and the
input of a source-follower buffer that drives the mixer's gates. The bank is trimmed once per die at test, and the
varactor pair tunes the band from VTUNE.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD | supply | 1.08 V to 1.32 V | the macro holds its own decoupling |
| VSS | supply | 0 V | |
| IREF | input | 100 uA into the pin | must flow for at least 150 us before EN rises or the trim's first count is taken, and whenever VDD is up after that |
| EN | input | 0 or VDD | high enables the core's tail and the buffer's current legs |
| VTUNE | input | 0.2 V to 1.0 V | varactor well; a higher voltage gives a higher frequency |
| B4 to B0 | input | 0 or VDD | trim code, B4 the MSB; a higher code gives a lower frequency |
| OUTP, OUTN | output | about VDD - VGS | differential output into the mixer's gates |

IREF sets every bias, and the one that settles slowest is VB, the bias of the varactor's gates. VB is
filtered by RV (600 kOhm) into CV (21.7 pF) and from there charges the two gates, 4.55 pF each behind
912 kOhm, so the slowest time constant is about 20 us at tt (hand calculation from the schematic's
values). Each millivolt still missing on the gates moves the frequency by about 0.15 MHz (the VB
sensitivity under Results). After 150 us of IREF the gates are within about 0.3 mV of their level, 0.04
MHz at tt, where 100 us would leave 3 mV, 0.45 MHz.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 V to 1.32 V |
| Temperature | -20 C to 85 C |
| Process corners judged | tt (1.2 V, 25 C), slow (ss, wcs passives, 1.08 V, -20 C), fast (ff, bcs passives, 1.32 V, 85 C); the start-up ratio also at ff and at ss with bcs passives, 1.08 V, 85 C |
| VTUNE source impedance | 1 kOhm, as judged; a larger source raises the VTUNE noise term with its resistance |
| EN and trim pins | driven through 1 kOhm with 100 ps edges, as judged |
| Load | 0.3 pF from each output to VSS; the followers' input conductance is negative into it, and the start-up ratio counts on that |
| Coil (lumped model) | 6 nH differential, Q 12 at 2.4 GHz, centre tap to VDD through 31 Ohm |

## Trim procedure

The trim is run once per die at 1.2 V and 25 C with VTUNE held at 0.6 V, and the code is then stored
outside the macro and applied to B4 to B0 in use. `tacit_tank/trim.py` holds the procedure. The tester
passes it a function that sets a code and returns the counted frequency in MHz, so the same code runs on
the tester and in the testbenches.

1. Power the macro, let IREF flow for at least 150 us, set VTUNE to 0.6 V and raise EN.
2. Start from code 0. For each bit from B4 down to B0, set it, count the frequency over at least 20
   cycles after the output has settled, and keep the bit if the frequency is still at or above 2440 MHz.
3. The search ends on the highest code at or above 2440 MHz. Count that code and the next one up, and
   keep whichever lies closer to 2440 MHz. If the next code does not lower the frequency, the part fails.
4. Set the chosen code and count once more. The part fails if this reading differs from the first by
   more than 1 MHz, or lies more than 7 MHz from 2440 MHz.

The search takes six or seven counts. The bank's step is 5.7 MHz to 8.7 MHz from code to code (model,
`make sweep-codes`), and the trim lands on codes 7, 15 and 25 at the slow, typical and fast corners.

## Results

Every figure comes from `signoff run signoff/tacit-tank.toml` (the sign-off run) or from a record run
named beside it. Extracted means the core, bank and varactor were simulated from their drawn layouts
(capacitance only) with the tail and buffer from their schematics. Model means the figure comes from
`tacit_tank/model.py`, whose parameters come from block runs at the same corner.

| Quantity | Condition | Limit | Typical | Worst | Source, run |
|---|---|---|---|---|---|
| Start-up ratio (negative over loss conductance) | code trimmed at 1.2 V and 25 C, held; VTUNE 0.2 V to 1.0 V | at least 2 | 2.25 (85 C) | 2.03 (ff, bcs passives, 1.08 V, 85 C, code 25, 0.2 V) | extracted, `negr` (the sign-off run and `signoff/startup_crossings.toml`) |
| Start-up ratio, 30 mismatch samples | tt, each sample at its own trimmed code (15, once 14) | at least 2 | 2.32 to 2.36 | 2.32 | extracted, `negr` |
| Start-up time to 90% | from the EN edge, 1 mV seed | at most 200 ns | 15.1 ns (85 C) | 15.9 ns (slow, 85 C) | extracted, `vco` |
| Even-mode ratio | | at most 1 | 0.52 (-20 C) | 0.54 (fast, -20 C) | extracted, `negr` |
| Frequency at code 16, 0.6 V, untrimmed | tt | | 2429.8 MHz | | extracted, `vco` |
| Trim error at the verified code | 1.2 V, 25 C | at most 7 MHz | 1.0 MHz (code 15) | 3.7 MHz (slow, code 7) | extracted, `trim` |
| Tuning, lower end (trimmed code held) | both temperatures and supplies | at most 2400 MHz | 2385.0 MHz (85 C, 1.32 V) | 2392.5 MHz (slow, -20 C, 1.32 V) | extracted, `tune` |
| Tuning, upper end (trimmed code held) | both temperatures and supplies | at least 2484 MHz | 2490.8 MHz (85 C, 1.32 V) | 2490.8 MHz (tt, 85 C, 1.32 V) | extracted, `tune` |
| Peak Kvco | trimmed code, 0.2 V to 1.0 V | | 147 MHz/V | 157 MHz/V (fast, -20 C) | model, `noise` |
| Buffered swing | codes 0 and 31, VTUNE 0.2 V and 1.0 V | at least 400 mVpp | 1316 mVpp (85 C) | 1225 mVpp (slow, 85 C) | extracted, `drive` |
| Tank swing, differential peak | trimmed code, 0.6 V | | 1.57 V | 1.43 V (fast, 85 C) | extracted, `noise` |
| Phase noise at 1 MHz | trimmed code, 0.6 V | at most -110 dBc/Hz | -121.6 dBc/Hz | -120.0 dBc/Hz (fast, 85 C) | model (Leeson with measured low-frequency terms, F from `.noise`, extracted tank), `noise` |
| Leeson's flicker corner | trimmed code, 0.6 V | | 922 kHz | 1699 kHz (fast, -20 C) | model, `noise` |
| Supply pushing | code 16, 0.6 V, 1.08 V to 1.32 V | | 2.6 MHz/V | 2.6 MHz/V (tt) | extracted, `push` |
| Power | tt, steady oscillation | at most 16 mW | 10.19 mW | | extracted, `vco` |
| Model against transient | code 16 and the trimmed code, three corners | at most 1% | 0.13% | 0.15% (slow) | model and extracted, `model` |

The phase-noise figure is an estimate. ngspice has no periodic noise analysis, so F comes from `.noise`
of the core at its DC bias. Every noise that moves the frequency from baseband adds K^2 S / (2 fm^2), with
its sensitivity K measured on the oscillating macro and its density S from `.noise`, and their sum over the
white term is Leeson's flicker corner. At 1 MHz and the worst corner (fast, 85 C) the terms are (model,
`noise`, with the sensitivities measured on the extracted core, bank and varactor):

| Term | dBc/Hz at 1 MHz, fast, 85 C |
|---|---|
| Leeson's white term (F 4.23 dB, loaded Q 11.94, Ps -0.33 dBm) | -125.3 |
| tail current shared by both legs through NT | -126.4 |
| each tail leg's own devices | -140.3 |
| each core half, referred to its gates | -156.9 |
| varactor gate bias | -125.6 |
| VTUNE source (1 kOhm) | -127.5 |
| total | -120.0 |

The estimate leaves out the tail's noise near 2 f0 that the core mixes down and the core's noise over its
cycle beyond what the ISF record below shows. Up to 20 kHz to 50 kHz the VB bias of the varactor gates
dominates with its mirror's flicker noise (figure below), and from there to about 1 MHz the varactor's
gate bias and the shared tail; a synthesizer's loop suppresses that range.

The frequency moves with these inputs at the trimmed code and 0.6 V (`noise`, extracted, sensitivities by
central differences of two transients):

| Input | tt, 25 C | Range over the corners |
|---|---|---|
| VTUNE (model, steepest) | 147 MHz/V | 138 to 157 MHz/V |
| varactor gate bias VB | -144.9 MHz/V | -137.3 to -153.5 MHz/V |
| current added to both tail legs | 11.9 MHz/mA | 9.3 to 11.9 MHz/mA |
| current added to one tail leg | 6.0 MHz/mA | 4.6 to 6.0 MHz/mA |
| supply (pushing, `push`) | 2.6 MHz/V | 1.4 to 2.6 MHz/V |

## Curves

Frequency against VTUNE at codes 0, 16 and 31 at the three corners, from the model checked against the
transistor transient at code 16 at both ends of VTUNE within 0.15% (`make sweep-tuning`). The grey band
is 2400 MHz to 2484 MHz.

![f against VTUNE](tuning.png)

Phase noise against offset at the three corners, with the terms of the worst one (`make noise-curve`).

![phase noise](phase_noise.png)

Start-up from the enable edge at tt, the tank's differential voltage from a 1 mV seed (`make startup`,
extracted).

![start-up](startup.png)

Impulse sensitivity of TP and SP against phase at tt, code 16 and 0.6 V, from charge kicks at 16 phases
and two sizes (`make isf`, extracted). Its white phase-noise term at 1 MHz is -124.4 dBc/Hz with the core
at its bias and -125.5 dBc/Hz with the core's noise modulated over the cycle, against Leeson's -126.6.

![impulse sensitivity](isf.png)

## Layout

The core, the bank and the varactor pair are drawn. The tail and the buffer are not drawn yet and are
simulated from their schematics with estimated wire loads. The core's M1 and M2 are each split over two isolated p-wells placed M1 M2 M2 M1 about the
tank axis, the bank's units are interleaved by weight about its centre with a dummy at each end, and the
varactor pair is mirrored about the axis.

| Cell | Area (um2) | Wiring on the tank nodes (fF) |
|---|---|---|
| vco_core | 14707 | 262.1 |
| vco_bank | 4533 | 393.7 |
| vco_varactor | 9546 | 117.2 |

![vco_core](vco_core.png)
![vco_bank](vco_bank.png)
![vco_varactor](vco_varactor.png)
