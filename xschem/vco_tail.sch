v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO tail: 100 uA reference, filtered mirror to 2 x 2.66 mA, buffer and varactor bias} -300 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -340 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -310 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -280 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -300 -250 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=SP}
C {devices/iopin.sym} -300 -190 0 0 {name=p6 lab=SN}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=NB}
C {devices/iopin.sym} -300 -130 0 0 {name=p8 lab=VB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MREF l=1u w=5u ng=1 model=sg13_lv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {5u/1u diode at 20 uA/um, one 5u finger like the legs} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MSR l=0.13u w=1.54u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.5236p ad=0.5236p ps=3.76u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 170 0 0 {name=l5 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {always-on replica of MS1 (40u/26), IREF never floats} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RT w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 700 30 0 0 {name=l10 sig_type=std_logic lab=NT}
T {49 kohm} 720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CT model=cap_cmim w=115u l=115u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 700 170 0 0 {name=l11 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 700 230 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {20 pF: corner about 160 kHz} 720 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MT1 l=1u w=130u ng=26 model=sg13_lv_nmos spiceprefix=X
as=26.2p ad=24.7p ps=150.48u pd=139.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l13 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l14 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l15 sig_type=std_logic lab=XT1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {130u/1u = 26 x MREF: 2.66 mA, 7% low at 0.25 V (slow), 89 fF at SP} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MS1 l=0.13u w=40u ng=8 model=sg13_lv_nmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l17 sig_type=std_logic lab=XT1}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {40u/0.13u below the tail, so its capacitance stays off SP} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MT2 l=1u w=130u ng=26 model=sg13_lv_nmos spiceprefix=X
as=26.2p ad=24.7p ps=150.48u pd=139.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=XT2}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {same as MT1, interdigitated with MT1 and MREF} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MS2 l=0.13u w=40u ng=8 model=sg13_lv_nmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l25 sig_type=std_logic lab=XT2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {same as MS1} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MD l=1u w=120u ng=24 model=sg13_lv_nmos spiceprefix=X
as=24.3p ad=22.8p ps=139.72u pd=129.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {charge dummy: its channel goes as EN rises and pays back the charge MT1 and MT2 draw from CT} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=RB w=0.5u l=231u model=rppd body=VSS spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 700 470 0 0 {name=l33 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 700 530 0 0 {name=l34 sig_type=std_logic lab=NB}
T {117 kohm} 720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=CB model=cap_cmim w=80u l=80u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 700 670 0 0 {name=l35 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 700 730 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {9.6 pF: corner about 140 kHz, kept apart from NT} 720 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 500 0 0 {name=RV w=0.5u l=385u model=rppd body=VSS spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l37 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l38 sig_type=std_logic lab=VB}
T {196 kohm} 1120 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 700 0 0 {name=CV model=cap_cmim w=126u l=126u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l39 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {24 pF: corner 34 kHz, 1.9 nV/sqrt(Hz) at 1 MHz} 1120 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=CWIREF model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l41 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1100 0 0 {name=CWEN model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l43 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1100 0 0 {name=CWSP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l45 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=CWSN model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l47 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1100 0 0 {name=CWNB model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l49 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1100 0 0 {name=CWVB model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l51 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=CWNT model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l53 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1100 0 0 {name=CWXT1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l55 sig_type=std_logic lab=XT1}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1100 0 0 {name=CWXT2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l57 sig_type=std_logic lab=XT2}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 1100 0 0 {name=CWXR model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l59 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {estimated wire loads} 0 1200 0 0 0.2 0.2 {}
