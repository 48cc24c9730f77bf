* tank shares: each block's side-equivalent C and G at the tank node, the small-signal f0, Q and start-up ratio
* Run by `make shares` from build/shares/CORNER, which writes the corner's libraries into shares_corner.spice.
* Each block sits alone on its own TP/TN pair at VDD, driven +0.5/-0.5 V: Y_diff = (-i(VP) + i(VN)) / 2,
* C = 2 Im(Y_diff) / w and G = 2 Re(Y_diff). C_side = -2 Im(Y_coil) / w is what the coil alone resonates
* with, and f0 is where the whole tank's susceptance rises through zero (code 16, 0.6 V).

.include shares_corner.spice
* paths from the deck's folder (ngspice tries the run folder first, then the deck's)
.include ../build/vco_core.spice
.include ../build/vco_tail.spice
.include ../build/vco_bank.spice
.include ../build/vco_varactor.spice
.include ../build/vco_buffer.spice
.include ../src/vco_inductor.spice
.option method=gear reltol=1e-4

VDD VDD 0 {vdd}

* core with its tail
ICREF VDD IREFC 100u
RCREF VDD IREFC 10Meg
XCORE VDD 0 TPC TNC SPC SNC vco_core
XCTAIL VDD 0 IREFC VDD SPC SNC NBC VBC vco_tail
VCP TPC 0 dc {vdd} ac 0.5 0
VCN TNC 0 dc {vdd} ac 0.5 180

* bank at codes 0, 16 and 31, bits through 1 kOhm from 0 or VDD
XBANK0 VDD 0 TPK0 TNK0 K0B4 K0B3 K0B2 K0B1 K0B0 vco_bank
RK0B4 K0B4 0 1k
RK0B3 K0B3 0 1k
RK0B2 K0B2 0 1k
RK0B1 K0B1 0 1k
RK0B0 K0B0 0 1k
VK0P TPK0 0 dc {vdd} ac 0.5 0
VK0N TNK0 0 dc {vdd} ac 0.5 180
XBANK16 VDD 0 TPK16 TNK16 K16B4 K16B3 K16B2 K16B1 K16B0 vco_bank
RK16B4 K16B4 VDD 1k
RK16B3 K16B3 0 1k
RK16B2 K16B2 0 1k
RK16B1 K16B1 0 1k
RK16B0 K16B0 0 1k
VK16P TPK16 0 dc {vdd} ac 0.5 0
VK16N TNK16 0 dc {vdd} ac 0.5 180
XBANK31 VDD 0 TPK31 TNK31 K31B4 K31B3 K31B2 K31B1 K31B0 vco_bank
RK31B4 K31B4 VDD 1k
RK31B3 K31B3 VDD 1k
RK31B2 K31B2 VDD 1k
RK31B1 K31B1 VDD 1k
RK31B0 K31B0 VDD 1k
VK31P TPK31 0 dc {vdd} ac 0.5 0
VK31N TNK31 0 dc {vdd} ac 0.5 180

* varactor, VB from a tail of its own (legs on, drains at VDD)
IVREF VDD IREFV 100u
RVREF VDD IREFV 10Meg
XVTAIL VDD 0 IREFV VDD VDD VDD NBV VBV vco_tail
VVT VTS 0 0.6
RVT VTS VTV 1k
XVAR 0 TPV TNV VTV VBV vco_varactor
VVP TPV 0 dc {vdd} ac 0.5 0
VVN TNV 0 dc {vdd} ac 0.5 180

* buffer into the mixer's gates, NB from a tail of its own, EN high
IBREF VDD IREFB 100u
RBREF VDD IREFB 10Meg
XBTAIL VDD 0 IREFB VDD VDD VDD NBB VBB vco_tail
XBUF VDD 0 TPB TNB OUTPB OUTNB NBB VDD vco_buffer
CBOP OUTPB 0 0.3p
CBON OUTNB 0 0.3p
VBP TPB 0 dc {vdd} ac 0.5 0
VBN TNB 0 dc {vdd} ac 0.5 180

* coil alone
XCOIL TPL TNL VDD 0 vco_inductor
VLP TPL 0 dc {vdd} ac 0.5 0
VLN TNL 0 dc {vdd} ac 0.5 180

* whole tank: every block and the coil on one pair, code 16, VTUNE 0.6 V, as in the macro
ITREF VDD IREFT 100u
RTREF VDD IREFT 10Meg
XTCOIL TPT TNT VDD 0 vco_inductor
XTCORE VDD 0 TPT TNT SPT SNT vco_core
XTTAIL VDD 0 IREFT VDD SPT SNT NBT VBT vco_tail
XTBANK VDD 0 TPT TNT TB4 TB3 TB2 TB1 TB0 vco_bank
RTB4 TB4 VDD 1k
RTB3 TB3 0 1k
RTB2 TB2 0 1k
RTB1 TB1 0 1k
RTB0 TB0 0 1k
RTVT VTS VTT 1k
XTVAR 0 TPT TNT VTT VBT vco_varactor
XTBUF VDD 0 TPT TNT OUTPT OUTNT NBT VDD vco_buffer
CTOP OUTPT 0 0.3p
CTON OUTNT 0 0.3p
VTP TPT 0 dc {vdd} ac 0.5 0
VTN TNT 0 dc {vdd} ac 0.5 180

.control
set num_threads=1
* The kit's sg13_hv_svaricap well diode (dsubw) goes NaN above about 50 C with tlevc = 0; every copy
* is switched to tlevc = 1 (see tacit_tank/spice.py). One line per svaricap instance path: XCV1 must be
* there; XCV2 to XCV4 are for a varactor that holds more, and are silent when absent. A copy missed (a
* fifth, or another name) shows as nan at 85 C, and the make target stops on nan.
altermod xvar.xcv1:dsubw tlevc=1
altermod xvar.xcv2:dsubw tlevc=1 >& /dev/null
altermod xvar.xcv3:dsubw tlevc=1 >& /dev/null
altermod xvar.xcv4:dsubw tlevc=1 >& /dev/null
altermod xtvar.xcv1:dsubw tlevc=1
altermod xtvar.xcv2:dsubw tlevc=1 >& /dev/null
altermod xtvar.xcv3:dsubw tlevc=1 >& /dev/null
altermod xtvar.xcv4:dsubw tlevc=1 >& /dev/null

save i(vcp) i(vcn) i(vk0p) i(vk0n) i(vk16p) i(vk16n) i(vk31p) i(vk31n) i(vvp) i(vvn) i(vbp) i(vbn) i(vlp) i(vln) i(vtp) i(vtn)

* f0: where Im(Y_tank) rises through zero, 1 MHz steps, linear between them; exactly one crossing
ac lin 2001 1.5g 3.5g
let f = real(frequency)
let b = imag(-i(vtp) + i(vtn))
let n = length(f)
let crossings = 0
let f0 = 0
let k = 0
while k < n - 1
  if b[k] < 0
    if b[k + 1] >= 0
      let f0 = f[k] - b[k] * (f[k + 1] - f[k]) / (b[k + 1] - b[k])
      let crossings = crossings + 1
    end
  end
  let k = k + 1
end
if crossings <> 1
* none at all at 85 C usually means nan: a varicap copy without its altermod line
  echo error_resonances $&crossings
  quit 1
end
let f0_mhz = f0 / 1e6
set f0 = $&f0
set f0_mhz = $&f0_mhz

* every block at 2.44 GHz, then at f0
set tag = 2440
foreach at 2.44e9 $f0
  ac lin 1 $at $at
  let w = 2 * pi * real(frequency)
  let f_mhz = real(frequency) / 1e6
  let y_core = (-i(vcp) + i(vcn)) / 2
  let y_bank0 = (-i(vk0p) + i(vk0n)) / 2
  let y_bank16 = (-i(vk16p) + i(vk16n)) / 2
  let y_bank31 = (-i(vk31p) + i(vk31n)) / 2
  let y_var = (-i(vvp) + i(vvn)) / 2
  let y_buf = (-i(vbp) + i(vbn)) / 2
  let y_coil = (-i(vlp) + i(vln)) / 2
  let y_tank = (-i(vtp) + i(vtn)) / 2
  let c_side = -2e15 * imag(y_coil) / w
  let c_core = 2e15 * imag(y_core) / w
  let c_bank0 = 2e15 * imag(y_bank0) / w
  let c_bank16 = 2e15 * imag(y_bank16) / w
  let c_bank31 = 2e15 * imag(y_bank31) / w
  let c_var = 2e15 * imag(y_var) / w
  let c_buf = 2e15 * imag(y_buf) / w
  let g_core = 2e6 * real(y_core)
  let g_bank0 = 2e6 * real(y_bank0)
  let g_bank16 = 2e6 * real(y_bank16)
  let g_bank31 = 2e6 * real(y_bank31)
  let g_var = 2e6 * real(y_var)
  let g_buf = 2e6 * real(y_buf)
  let g_coil = 2e6 * real(y_coil)
  let p_core = 100 * c_core / c_side
  let p_bank0 = 100 * c_bank0 / c_side
  let p_bank16 = 100 * c_bank16 / c_side
  let p_bank31 = 100 * c_bank31 / c_side
  let p_var = 100 * c_var / c_side
  let p_buf = 100 * c_buf / c_side
  let c_sum = c_core + c_bank16 + c_var + c_buf
  let p_sum = 100 * c_sum / c_side
  let g_passive = g_bank16 + g_var + g_buf + g_coil
  let x_core = -g_core / (w * c_core * 1e-9)
  let cs_core = c_core * (1 + x_core * x_core)
  let c_tank = 2e15 * imag(y_tank) / w
  echo share_$tag core f_mhz $&f_mhz c_ff $&c_core g_us $&g_core pct $&p_core
  echo share_$tag bank16 f_mhz $&f_mhz c_ff $&c_bank16 g_us $&g_bank16 pct $&p_bank16
  echo share_$tag varactor f_mhz $&f_mhz c_ff $&c_var g_us $&g_var pct $&p_var
  echo share_$tag buffer f_mhz $&f_mhz c_ff $&c_buf g_us $&g_buf pct $&p_buf
  echo share_$tag sum f_mhz $&f_mhz c_ff $&c_sum pct $&p_sum g_passive_us $&g_passive
  echo share_$tag coil f_mhz $&f_mhz c_side_ff $&c_side g_us $&g_coil
  echo share_$tag bank0 f_mhz $&f_mhz c_ff $&c_bank0 g_us $&g_bank0 pct $&p_bank0
  echo share_$tag bank31 f_mhz $&f_mhz c_ff $&c_bank31 g_us $&g_bank31 pct $&p_bank31
  echo core_$tag x $&x_core cs_ff $&cs_core
  let d_sum = 100 * (c_sum / c_side - 1)
  set d_sum_$tag = $&d_sum
  set c_side_$tag = $&c_side
  set c_sum_$tag = $&c_sum
  set c_core_$tag = $&c_core
  set c_tank_$tag = $&c_tank
  set g_core_$tag = $&g_core
  set g_passive_$tag = $&g_passive
  set w_$tag = $&w
  set tag = f0
end

* the 3% check: blocks at 2.44 GHz against what resonates with the coil at f0
let d_2440 = 100 * ($c_sum_2440 / $c_side_f0 - 1)
let d_core = 100 * ($c_core_f0 / $c_core_2440 - 1)
let q_loaded = $c_side_f0 * 1e-15 * $w_f0 / ($g_passive_f0 * 1e-6)
let ratio = -1 * $g_core_f0 / $g_passive_f0
echo f0_mhz $f0_mhz
echo c_side_f0_ff $c_side_f0
echo c_sum_2440_ff $c_sum_2440
echo c_sum_f0_ff $c_sum_f0
echo c_resid_f0_ff $c_tank_f0
echo diff_2440_pct $&d_2440
echo diff_f0_pct $d_sum_f0
echo core_c_f0_vs_2440_pct $&d_core
if abs(d_2440) <= 3
  echo check_3pct met
else
  echo check_3pct missed
end
echo g_passive_f0_us $g_passive_f0
echo q_loaded_f0 $&q_loaded
echo startup_ratio_f0 $&ratio
.endc
.end
