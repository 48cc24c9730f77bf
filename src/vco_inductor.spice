* Lumped tank coil: two coupled halves, centre tap to VDD through R_ct
* Q is 12 on the 6 nH differential inductance at 2.4 GHz: series R per half = w (L + M) / 12.

.subckt vco_inductor TP TN VDD VSS
LP TP NP 1.875n
RP NP CT 3.77
LN CT NN 1.875n
RN NN TN 3.77
KPN LP LN 0.6

* even-mode damping, no DC current flows here. 31 Ohm: the least even-mode ratio at slow, -20 C;
* a larger R_ct damps less, because the coil's even-mode loss peaks where its series R equals w L_e
XRCT VDD CT VSS rppd w=8u l=0.7u b=0
.ends vco_inductor
