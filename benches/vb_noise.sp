* vco_tail alone at tt: VB, the varactor gate bias, and its noise at 1 MHz, at 25 C and 85 C
* Run by `make vbnoise` from build/vbnoise; the netlist is build/vco_tail.spice.
* The reference device, the VB leg, its PMOS mirror, RG, the VB filter and the tail legs are all in the
* run; the varactor gates draw no DC current, so VB is loaded only by its wiring. VB noise acts on both
* varactor gates together. Here it is taken onto the whole Kvco, L(1 MHz) = 20 log10(Kvco vn / (sqrt(2) 1 MHz))
* at 250 MHz/V, an upper bound: the gate-bias resistors and the gates' capacitance filter it further, and
* the noise bench takes that path. The budget is 4.5 nV/sqrt(Hz) at 85 C (-122 dBc/Hz).
* The kit's rppd makes its thermal noise in .noise (a lone rppd into a capacitor gives sqrt(4kTR) and kT/C).

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../vco_tail.spice
.temp 25

VDD VDD 0 1.2
* the bench's reference: 100 uA into IREF with a 10 MOhm source impedance
IBIAS VDD IREF dc 100u ac 1
RBIAS VDD IREF 10Meg
VEN EN 0 1.2
* tail drains at the core's source voltage at tt
VSP SP 0 0.45
VSN SN 0 0.45
XTAIL VDD 0 IREF EN SP SN NB VB vco_tail

.control
let kvco = 250e6
foreach tc 25 85
  option temp=$tc
  op
  let vb_dc = v(vb)
  echo vb_v_{$tc}c $&vb_dc
  * one point at 1 MHz; onoise_spectrum is already in V/sqrt(Hz)
  noise v(vb) ibias lin 1 1meg 1meg
  let vn_1mhz = onoise_spectrum
  let vn_nv = vn_1mhz * 1e9
  echo vb_noise_nv_rthz_{$tc}c $&vn_nv
  let dbc = 20 * log10(const.kvco * vn_1mhz / (sqrt(2) * 1e6))
  echo vb_term_dbc_hz_250mhz_per_v_{$tc}c $&dbc
  destroy all
end
.endc
.end
