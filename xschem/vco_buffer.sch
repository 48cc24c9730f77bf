v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO buffer: source followers from the tank to the mixer gates} -300 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -340 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -310 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -280 0 0 {name=p3 lab=TP}
C {devices/iopin.sym} -300 -250 0 0 {name=p4 lab=TN}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -300 -190 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=NB}
C {devices/iopin.sym} -300 -130 0 0 {name=p8 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF1 l=0.13u w=22.5u ng=3 model=sg13_lv_nmos spiceprefix=X
as=5.4p ad=5.4p ps=31.44u pd=31.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {22.5u/0.13u follower: into the 0.3 pF load its input conductance is negative and offsets part of the bank's and varactor's loss, which sets the start-up ratio at high codes. A wider one takes code 16 at tt more than 0.5% below 2440 MHz} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MF2 l=0.13u w=22.5u ng=3 model=sg13_lv_nmos spiceprefix=X
as=5.4p ad=5.4p ps=31.44u pd=31.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {same as MF1} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MB1 l=1u w=65u ng=13 model=sg13_lv_nmos spiceprefix=X
as=13.1p ad=13.1p ps=75.24u pd=75.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 220 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 280 0 0 {name=l11 sig_type=std_logic lab=XB1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {65u/1u = 13 x MREF: 1.3 mA, enough for the falling edge into 0.3 pF} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MB2 l=1u w=65u ng=13 model=sg13_lv_nmos spiceprefix=X
as=13.1p ad=13.1p ps=75.24u pd=75.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 220 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 480 250 0 0 {name=l14 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 520 280 0 0 {name=l15 sig_type=std_logic lab=XB2}
C {devices/lab_pin.sym} 520 250 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {same as MB1} 540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MS1 l=0.13u w=20u ng=5 model=sg13_lv_nmos spiceprefix=X
as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 470 0 0 {name=l17 sig_type=std_logic lab=XB1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 530 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {20u/0.13u switch, same drop as the replica in vco_tail} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MS2 l=0.13u w=20u ng=5 model=sg13_lv_nmos spiceprefix=X
as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 470 0 0 {name=l21 sig_type=std_logic lab=XB2}
C {devices/lab_pin.sym} 480 500 0 0 {name=l22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 520 530 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 500 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {same as MS1} 540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MD l=1u w=70u ng=14 model=sg13_lv_nmos spiceprefix=X
as=14.8p ad=13.3p ps=85.92u pd=75.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l25 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 980 250 0 0 {name=l26 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l27 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {charge dummy: pays back what MB1 and MB2 draw from CB at the EN edge} 1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CWTP model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l29 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 930 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=CWTN model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 200 870 0 0 {name=l31 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 200 930 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CWOUTP model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l33 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 400 930 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CWOUTN model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 0 {name=l35 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 600 930 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CWNB model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l37 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 800 930 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=CWEN model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l39 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CWXB1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l41 sig_type=std_logic lab=XB1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 900 0 0 {name=CWXB2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l43 sig_type=std_logic lab=XB2}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {estimated wire loads} 0 1000 0 0 0.2 0.2 {}
