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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=120u ng=12 model=sg13_lv_nmos spiceprefix=X
as=25.8p ad=22.8p ps=145.2u pd=124.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {120u/0.13u, 12 fingers: gm 30 mS at 3 mA, near 0.65 w(C1+C2)} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=120u ng=12 model=sg13_lv_nmos spiceprefix=X
as=25.8p ad=22.8p ps=145.2u pd=124.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {same as M1, drawn as a common-centroid pair} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 200 0 0 {name=C1P model=cap_cmim w=27.4u l=27.4u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -200 170 0 0 {name=l9 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -200 230 0 0 {name=l10 sig_type=std_logic lab=SP}
T {C1 1.13 pF, with Cgs of M1 near C2; C1 and C2 set code 16 on 2440 MHz in the transient} -180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2P model=cap_cmim w=30.4u l=30.4u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l11 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 0 230 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {C2 1.39 pF: Cs holds 55% of the side} 20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1N model=cap_cmim w=27.4u l=27.4u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 400 170 0 0 {name=l13 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 400 230 0 0 {name=l14 sig_type=std_logic lab=SN}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C2N model=cap_cmim w=30.4u l=30.4u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 600 170 0 0 {name=l15 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 600 230 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CDEC1 model=cap_cmim w=60u l=60u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 800 170 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CDEC2 model=cap_cmim w=60u l=60u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 900 170 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 230 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {decoupling 2 x 5.4 pF: drains return here, not through the supply line} 820 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=CWTP model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} -200 370 0 0 {name=l21 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -200 430 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CWTN model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l23 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 0 430 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=CWSP model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l25 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 200 430 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CWSN model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l27 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 400 430 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {wire loads: tank rails 25 fF, source rails to the tail 15 fF} -180 460 0 0 0.2 0.2 {}
