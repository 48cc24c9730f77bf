* tacit-tank: 2.44 GHz differential Colpitts VCO, top level

.subckt tacit_tank VDD VSS IREF EN VTUNE B4 B3 B2 B1 B0 OUTP OUTN
XCOIL TP TN VDD VSS vco_inductor
XCORE VDD VSS TP TN SP SN vco_core
XTAIL VDD VSS IREF EN SP SN NB VB vco_tail
XBANK VDD VSS TP TN B4 B3 B2 B1 B0 vco_bank
XVAR VSS TP TN VTUNE VB vco_varactor
XBUF VDD VSS TP TN OUTP OUTN NB EN vco_buffer
.ends tacit_tank
