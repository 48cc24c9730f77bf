* vco_bank alone: side-equivalent capacitance and Q at 2.44 GHz at codes 0, 16 and 31
* Same method as the `make bank` deck: TP and TN sit at VDD and are driven differentially with 1 V, the bits
* go through the benches' 1 kOhm, C = 2 Im(Y_diff) / w and Q = Im(Y_diff) / Re(Y_diff).

VDD VDD 0 {vdd}
VP TP 0 dc {vdd} ac 0.5 0
VN TN 0 dc {vdd} ac 0.5 180
VB4 B4S 0 0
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

.control
let w = 2 * pi * 2.44e9
op
set vbit = $&v(vdd)
destroy op1

* code 0, then 16, then 31
ac lin 1 2.44g 2.44g
let y = (-i(vp) + i(vn)) / 2
let c_ff = 2e15 * imag(y) / w
let q = imag(y) / real(y)
set c0 = $&c_ff
set q0 = $&q
destroy ac1

alter vb4 dc = $vbit
ac lin 1 2.44g 2.44g
let y = (-i(vp) + i(vn)) / 2
let c_ff = 2e15 * imag(y) / w
let q = imag(y) / real(y)
set c16 = $&c_ff
set q16 = $&q
destroy ac1

alter vb3 dc = $vbit
alter vb2 dc = $vbit
alter vb1 dc = $vbit
alter vb0 dc = $vbit
ac lin 1 2.44g 2.44g
let y = (-i(vp) + i(vn)) / 2
let c_ff = 2e15 * imag(y) / w
let q = imag(y) / real(y)
let lsb = (c_ff - $c0) / 31
echo c0_ff = $c0
echo c16_ff = $c16
echo c31_ff = $&c_ff
echo lsb_ff = $&lsb
echo q0 = $q0
echo q16 = $q16
echo q31 = $&q
.endc
.end
