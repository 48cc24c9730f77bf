* vco_varactor alone: side-equivalent capacitance at 2.44 GHz against VTUNE, and its Q
* TP and TN sit at VDD and are driven +0.5/-0.5 V, so Y_diff = (-i(VP) + i(VN)) / 2, C = 2 Im(Y_diff) / w
* and Q = Im(Y_diff) / Re(Y_diff). VB is held at 0.40 V, what the tail makes at tt.

.option method=gear reltol=1e-4

VDD VDD 0 {vdd}
VB VB 0 0.40
VT VTS 0 0.6
RT VTS VTUNE 1k
XDUT 0 TP TN VTUNE VB vco_varactor
VP TP 0 dc {vdd} ac 0.5 0
VN TN 0 dc {vdd} ac 0.5 180

.control
set num_threads=1
* The well diode (dsubw) of the kit's svaricap goes NaN above about 50 C with the default tlevc = 0;
* its card was written for tlevc = 1.
altermod xdut.xcv1:dsubw tlevc=1
altermod xdut.xcv2:dsubw tlevc=1
save i(vp) i(vn)

foreach vtune 0.2 0.6 1.0
  alter vt dc = $vtune
  ac lin 1 2.44g 2.44g
  let y = (-i(vp) + i(vn)) / 2
  let w = 2 * pi * real(frequency)
  let c = 2e15 * imag(y) / w
  let q = imag(y) / real(y)
  set c_$vtune = $&c
  set q_$vtune = $&q
end

let c02_ff = $c_0.2
let c10_ff = $c_1.0
let dc_ff = abs(c02_ff - c10_ff)
let c06_ff = $c_0.6
let q06 = $q_0.6
print c02_ff c10_ff dc_ff c06_ff q06
.endc
.end
