* vco_bank alone at tt, 25 C: side-equivalent capacitance and Q at 2.44 GHz for every code
* Run by `make bank` from build/bank; the netlist is build/vco_bank.spice.
* TP and TN sit at VDD (the coil's centre tap) and are driven differentially with 1 V;
* the side-equivalent capacitance is 2 Im(Y_diff) / w, Q is Im(Y_diff) / Re(Y_diff).

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../vco_bank.spice
.temp 25
.param vdd = 1.2

VDD VDD 0 {vdd}
VP TP 0 dc {vdd} ac 0.5 0
VN TN 0 dc {vdd} ac 0.5 180
* trim bits through the 1 kOhm source impedance of the benches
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
let vbit = 1.2
let code = 0
while code < 32
  let b4 = floor(code / 16)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alter vb4 dc = vbit * b4
  alter vb3 dc = vbit * b3
  alter vb2 dc = vbit * b2
  alter vb1 dc = vbit * b1
  alter vb0 dc = vbit * b0
  ac lin 1 2.44g 2.44g
  let y = (-i(vp) + i(vn)) / 2
  let c_ff = 2e15 * imag(y) / w
  let q = imag(y) / real(y)
  echo code $&code c_side_ff $&c_ff q $&q
  if code = 0
    set floor_ff = $&c_ff
  end
  if code = 16
    set code16_ff = $&c_ff
    set code16_q = $&q
  end
  if code = 31
    let step_ff = (c_ff - $floor_ff) / 31
    set lsb_ff = $&step_ff
  end
  destroy ac1
  let code = code + 1
end
echo floor_ff $floor_ff
echo lsb_ff $lsb_ff
echo code16_ff $code16_ff
echo code16_q $code16_q
.endc
.end
