v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Colpitts core, one common-drain half per tank side} -300 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -340 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -310 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -280 0 0 {name=p3 lab=TP}
C {devices/iopin.sym} -300 -250 0 0 {name=p4 lab=TN}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=SP}
C {devices/iopin.sym} -300 -190 0 0 {name=p6 lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1A1 l=0.13u w=40u ng=4 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2_1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3_1 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4_1 sig_type=std_logic lab=PW1A}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1A2 l=0.13u w=40u ng=4 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2_2 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3_2 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4_2 sig_type=std_logic lab=PW1A}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1B1 l=0.13u w=40u ng=4 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6_1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7_1 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8_1 sig_type=std_logic lab=PW1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1B2 l=0.13u w=40u ng=4 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6_2 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7_2 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8_2 sig_type=std_logic lab=PW1B}
T {M1 in two halves of 80u/0.13u, each two devices of 4 fingers of 10u in one box: 160u give gm near w (C1 + C2)} 0 -90 0 0 0.2 0.2 {}
T {at the fast corner and 85 C (x about 0.95), the top of the series-feedback conductance} 0 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 0 250 0 0 {name=B1A model=isolbox l=9.70u w=14.96u spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l9 sig_type=std_logic lab=PW1A}
C {devices/lab_pin.sym} 0 250 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 310 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/isolbox.sym} 200 250 0 0 {name=B1B model=isolbox l=9.70u w=14.96u spiceprefix=X}
C {devices/lab_pin.sym} 200 190 0 0 {name=l12 sig_type=std_logic lab=PW1B}
C {devices/lab_pin.sym} 200 250 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 310 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {one isolbox a half, as drawn: 9.70u along x (l) by 14.96u along y (w) outside, the two guard rings 0.59u to the} 0 330 0 0 0.2 0.2 {}
T {NWell, 1.05u of NWell. Bulk at the source, so no body effect loads the feedback node} 0 345 0 0 0.2 0.2 {}
C {sg13g2_pr/ptap1.sym} 0 450 0 0 {name=T1A model=ptap1 R=100 w=0.78e-6 l=0.78e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model R=@R w=@w l=@l"}
C {devices/lab_pin.sym} 0 420 0 0 {name=l15 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 0 480 0 0 {name=l16 sig_type=std_logic lab=PW1A}
C {sg13g2_pr/ptap1.sym} 200 450 0 0 {name=T1B model=ptap1 R=100 w=0.78e-6 l=0.78e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model R=@R w=@w l=@l"}
C {devices/lab_pin.sym} 200 420 0 0 {name=l17 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 200 480 0 0 {name=l18 sig_type=std_logic lab=PW1B}
T {ptap1 as the p-well resistance from the box junction to its taps, 100 Ohm a box: the kit's RF-mode} 0 500 0 0 0.2 0.2 {}
T {well resistance of sg13_lv_nmos, rwello = 0.002 ng/w, 200 Ohm at ng=4 and w=40u, two rings in parallel as drawn} 0 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2A1 l=0.13u w=40u ng=4 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l19_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l20_1 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l21_1 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l22_1 sig_type=std_logic lab=PW2A}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2A2 l=0.13u w=40u ng=4 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l20_2 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 720 30 0 0 {name=l21_2 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 720 0 0 0 {name=l22_2 sig_type=std_logic lab=PW2A}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2B1 l=0.13u w=40u ng=4 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l23_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l24_1 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l25_1 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l26_1 sig_type=std_logic lab=PW2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2B2 l=0.13u w=40u ng=4 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l23_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l24_2 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 920 30 0 0 {name=l25_2 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l26_2 sig_type=std_logic lab=PW2B}
T {same as M1; the four boxes are drawn ABBA about the tank axis} 600 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 600 250 0 0 {name=B2A model=isolbox l=9.70u w=14.96u spiceprefix=X}
C {devices/lab_pin.sym} 600 190 0 0 {name=l27 sig_type=std_logic lab=PW2A}
C {devices/lab_pin.sym} 600 250 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 310 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/isolbox.sym} 800 250 0 0 {name=B2B model=isolbox l=9.70u w=14.96u spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 0 {name=l30 sig_type=std_logic lab=PW2B}
C {devices/lab_pin.sym} 800 250 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 310 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/ptap1.sym} 600 450 0 0 {name=T2A model=ptap1 R=100 w=0.78e-6 l=0.78e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model R=@R w=@w l=@l"}
C {devices/lab_pin.sym} 600 420 0 0 {name=l33 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 600 480 0 0 {name=l34 sig_type=std_logic lab=PW2A}
C {sg13g2_pr/ptap1.sym} 800 450 0 0 {name=T2B model=ptap1 R=100 w=0.78e-6 l=0.78e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model R=@R w=@w l=@l"}
C {devices/lab_pin.sym} 800 420 0 0 {name=l35 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 800 480 0 0 {name=l36 sig_type=std_logic lab=PW2B}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C1P model=cap_cmim w=23.70u l=23.70u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 670 0 0 {name=l37 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 730 0 0 {name=l38 sig_type=std_logic lab=SP}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=C2P model=cap_cmim w=26.66u l=26.66u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 200 670 0 0 {name=l39 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 200 730 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=C1N model=cap_cmim w=23.70u l=23.70u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 600 670 0 0 {name=l41 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 600 730 0 0 {name=l42 sig_type=std_logic lab=SN}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=C2N model=cap_cmim w=26.66u l=26.66u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 800 670 0 0 {name=l43 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 800 730 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {C1 0.91 pF and C2 1.15 pF at cap_typ, single units under 30u a side. With Cgs in C1 they hold} 0 760 0 0 0.2 0.2 {}
T {about 40% of the side in steady state, and set code 16 on 2440 MHz in the transient} 0 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 700 0 0 {name=CDEC0 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=CDEC1 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 700 0 0 {name=CDEC2 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 700 0 0 {name=CDEC3 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 820 0 0 {name=CDEC4 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1100 790 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 850 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 820 0 0 {name=CDEC5 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1200 790 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 820 0 0 {name=CDEC6 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1300 790 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 850 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 820 0 0 {name=CDEC7 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1400 790 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 850 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {decoupling, 8 units of 30u square, 10.8 pF: drains return here, not through the supply line} 1100 640 0 0 0.2 0.2 {}
