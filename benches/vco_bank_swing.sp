* vco_bank alone at the tank's swing: Q and capacitance at code 16 and 2.44 GHz, driven and small-signal
* The off units' inner nodes float and charge up under the swing, losing most in the first tens of ns, so Y
* comes from the 48 whole cycles after 16 ns of drive, where the frequency runs measure.

VDD VDD 0 {vdd}
VP TP 0 dc {vdd} ac 0.5 0 sin({vdd} 0.8 2.44g 0 0 0)
VN TN 0 dc {vdd} ac 0.5 180 sin({vdd} 0.8 2.44g 0 0 180)
VB4 B4S 0 {vdd}
VB3 B3S 0 0
VB2 B2S 0 0
VB1 B1S 0 0
VB0 B0S 0 0
RB4 B4S B4 1k
RB3 B3S B3 1k
RB2 B2S B2 1k
RB1 B1S B1 1k
RB0 B0S B0 1k
XBANK VDD 0 TP TN B4 B3 B2 B1 B0 vco_bank

* The off units' inner nodes are held by picoamperes, and at the default reltol their charge drifts in the
* solver: Q after 200 ns read 91 instead of 101 at tt.
.option reltol=1e-4

.control
let drive = @vp[sin]
let amplitude = 2 * drive[1]
let freq = drive[2]
let w = 2 * pi * freq
let window = 48 / freq
let from = 16e-9
let to = from + window

* small signal
ac lin 1 $&freq $&freq
let y = (-i(vp) + i(vn)) / 2
let c16_ff = 2e15 * imag(y) / w
let q16 = imag(y) / real(y)
echo c16_ff = $&c16_ff
echo q16 = $&q16
destroy ac1

* driven: TP carries (amplitude / 2) sin(wt) and TN its negative, so G and B are the sine and cosine
* parts of the differential current
save i(vp) i(vn)
tran 2p $&to 14n 2p
let current = (-i(vp) + i(vn)) / 2
let in_phase = current * sin(w * time)
let quadrature = current * cos(w * time)
meas tran g integ in_phase from=$&from to=$&to
meas tran b integ quadrature from=$&from to=$&to
let q16_swing = b / g
let c16_swing_ff = 2e15 * 2 * b / (window * amplitude * w)
echo q16_swing = $&q16_swing
echo c16_swing_ff = $&c16_swing_ff
.endc
.end
