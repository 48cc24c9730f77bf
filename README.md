# tacit-tank

tacit-tank is a 2.44 GHz differential LC Colpitts VCO for a Bluetooth Low Energy radio, built as a hard
macro on IHP SG13G2. It drives the mixer's gates (0.3 pF per side) through source followers, tunes over
the band with a varactor pair on VTUNE, and is trimmed once per die by a 5-bit capacitor bank. The trim
procedure ships beside the circuit in `tacit_tank/trim.py`, so a production tester and the testbenches run
the same search.

```
                 VDD
                  |
                 R_ct 51 ohm (even-mode damping)
                  |
        +---------+---------+    vco_inductor: 6 nH differential, k = 0.6, Q 12
  TP ---+ L/2 ~~~~~~~~~ L/2 +--- TN
   |                            |
   +--- vco_bank (B4..B0) ------+    31 cap_cmim units, sg13_lv switches
   +--- vco_varactor -----------+    sg13_hv_svaricap pair: well on VTUNE, gates from VB
   +--- vco_buffer -------------+--> OUTP, OUTN (source followers, legs from NB)
   |                            |
  vco_core: M1 (gate TP), M2 (gate TN), drains at VDD, C1 gate to source, C2 source to VSS
   |                            |
   SP                           SN
   +--- vco_tail: mirror legs from IREF, RC-filtered gate, EN switches ---+
```

Each half is a common-drain Colpitts, so seen from the tank it is a series-feedback negative resistance.
`tacit_tank/negres.py` takes the z parameters of one half from an `.ac` run, forms the impedance at the gate
and its parallel admittance, and finds the frequency and the start-up ratio where the tank's susceptance
cancels. The `negr` bench prints that analysis beside the same figures measured directly on the core.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V | |
| IREF | input | 100 uA into the pin | always flows, so the bias and its filter are settled before EN |
| EN | input | 0 or VDD | switches the core tail and buffer legs |
| VTUNE | input | 0.2 V to 1.0 V | varactor well, higher voltage gives higher frequency |
| B4 to B0 | input | 0 or VDD | trim code, B4 the MSB, a higher code gives a lower frequency |
| OUTP, OUTN | output | about VDD - VGS | into the mixer's gates, 0.3 pF per side |

## Results

Every figure below comes from one `signoff run signoff/tacit-tank.toml` on the schematic of all five
cells (with estimated wire loads), at the three locked corners: tt (1.2 V, 25 C), slow (ss, 1.08 V,
wcs passives) and fast (ff, 1.32 V, bcs passives), each at -20 C and 85 C where the row asks for both.
No cell is drawn yet, so nothing here is from an extracted layout.

| Row | Limit | tt | Worst | At | State |
|---|---|---|---|---|---|
| Start-up ratio at the trimmed codes, VTUNE 0.2 V to 1.0 V | at least 2 | 2.18 (85 C) | 2.07 | fast, 85 C | met |
| Start-up ratio, 30 mismatch samples | at least 2 | 2.30 to 2.33 | 2.30 | tt, sample 16 | met |
| Start-up t90 from the enable edge | at most 200 ns | 17.1 ns | 20.4 ns | slow, 85 C | met |
| Even-mode ratio | at most 1 | 0.67 (-20 C) | 0.68 | fast, -20 C | met |
| Trim error at the verified code | at most 7 MHz | 1.7 MHz (code 16) | 3.2 MHz (code 27) | fast | met |
| Tuning, lower end | at most 2400 MHz | 2419.2 MHz | 2422.0 MHz | fast, 85 C, 1.32 V | missed |
| Tuning, upper end | at least 2484 MHz | 2462.4 MHz | 2459.3 MHz | slow, 85 C, 1.08 V | missed |
| Buffered swing, codes 0 and 31 | at least 400 mVpp | 1098.9 mVpp (85 C) | 1072.4 mVpp | fast, 85 C | met |
| Power | at most 16 mW | 8.30 mW | | tt | met |
| Function at tt (swing, code 16, 0.6 V) | at least 400 mVpp | 1227.9 mVpp | | tt | met |
| Function at every corner | at least 400 mVpp | 1208.8 mVpp (85 C) | 1175.2 mVpp | slow, 85 C | met |
| Phase noise at 1 MHz | at most -110 dBc/Hz | | | | not built |
| Model against transient | at most 1% | | | | not built |

In the same run, the `vco` bench at tt runs at 2436.5 MHz at code 16 and 0.6 V with 1228 mVpp at the outputs, reaches 90%
of its final swing 17.1 ns after the enable edge and draws 8.30 mW. The series-feedback analysis agrees
with `.ac` on the core within 1.9% in start-up ratio and 0.6% in frequency (`negr` in the same run, worst at the slow corner). The
varactor tunes 50 MHz over 0.2 V to 1.0 V against the 84 MHz the band needs, so both tuning rows are
missed and stay in `signoff/pending` with their best figures. The design notes give the cause and the
attempts so far.

## Running it

The project needs ngspice 45, xschem, the IHP SG13G2 PDK under `PDK_ROOT` (with `PDK=ihp-sg13g2`),
Python 3 with NumPy, and `signoff`, the sign-off command installed on the machine. `signoff run` ends in
one verdict line, and only SIGNOFF PASS is signed off. Until then the open items stand in
`signoff/pending`, which CI prints.

```
make run     # the whole VCO at tt: f, swing, t90 and power (also at -20 C and 85 C)
make test    # netlists, unit tests, signoff run, then the pending list
make bank    # vco_bank alone at tt: side-equivalent capacitance and Q at 2.44 GHz for every code
make vbnoise # vco_tail alone at tt: noise on VB at 1 MHz and its phase-noise line at 220 MHz/V
```

`make` alone netlists the five schematics into `build/`. `bash .ci/run` installs what the build uses and
runs `make test`. Its last run, on a clean clone with an empty HOME and two cores of the
build machine, printed `CI wall time: 2391 s`; the `spec` step of `signoff run` took 2334 s of it, and the
run ended in SIGNOFF OPEN with the items of `signoff/pending` open.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the five leaf cells; `gen_vco_bank.py` writes `vco_bank.sch` |
| `src/` | the hand-written top level and the coil model |
| `tacit_tank/` | ngspice runner, series-feedback analysis, trim procedure, waveform measurements |
| `benches/` | the command testbenches that `signoff` runs at each corner, and two plain ngspice decks for single blocks (`make bank`, `make vbnoise`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds the planted circuit fault |
| `doc/` | the design review table and the design notes |

## Kit notes

The kit's sg13_hv_svaricap holds a well diode whose junction potential goes negative in ngspice above
about 50 C, which turns every run at 85 C into NaN. The testbenches switch that diode's model to the
temperature update its card was written for (see the design notes). No other kit file is changed.
