* vco_tail alone at tt, 25 C: noise on VB, the varactor gate bias, at 1 MHz
* Run by `make vbnoise` from build/vbnoise; the netlist is build/vco_tail.spice.
* The reference device, the VB filter and the tail legs are all in the run; the varactor gates
* draw no DC current, so VB is loaded only by its wiring. VB noise acts on both varactor gates
* together, so it moves f with the whole Kvco: L(1 MHz) = 20 log10(Kvco vn / (sqrt(2) 1 MHz)).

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
op
echo vb_v $&v(vb)
* one point at 1 MHz; onoise_spectrum is already in V/sqrt(Hz)
noise v(vb) ibias lin 1 1meg 1meg
setplot noise1
let vn_1mhz = onoise_spectrum
let vn_nv = vn_1mhz * 1e9
echo vb_noise_nv_rthz $&vn_nv
let kvco = 220e6
let dbc_220 = 20 * log10(kvco * vn_1mhz / (sqrt(2) * 1e6))
echo vb_term_dbc_hz_220mhz_per_v $&dbc_220
.endc
.end
