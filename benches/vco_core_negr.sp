* vco_core negative conductance at 2.44 GHz over the coil's loss conductance
* The core sits on its own tail (EN high, 100 uA into IREF from VDD) with TP and TN held at VDD and driven
* +0.5/-0.5 V, so Y_diff = (-i(VP) + i(VN)) / 2. The coil alone gets the same drive.

.include ../build/vco_tail.spice
.include ../src/vco_inductor.spice
.option method=gear reltol=1e-4

VDD VDD 0 {vdd}

* core with its tail
IREF VDD IREF 100u
RREF VDD IREF 10Meg
XCORE VDD 0 TP TN SP SN vco_core
XTAIL VDD 0 IREF VDD SP SN NB VB vco_tail
VP TP 0 dc {vdd} ac 0.5 0
VN TN 0 dc {vdd} ac 0.5 180

* coil alone
XCOIL TPL TNL VDD 0 vco_inductor
VLP TPL 0 dc {vdd} ac 0.5 0
VLN TNL 0 dc {vdd} ac 0.5 180

.control
save i(vp) i(vn) i(vlp) i(vln)
ac lin 1 2.44g 2.44g
let y_core = (-i(vp) + i(vn)) / 2
let y_coil = (-i(vlp) + i(vln)) / 2
let g_core_us = real(y_core) * 1e6
let g_coil_us = real(y_coil) * 1e6
let ratio = -real(y_core) / real(y_coil)
echo g_core_us = $&g_core_us
echo g_coil_us = $&g_coil_us
echo core_ratio = $&ratio
.endc
.end
