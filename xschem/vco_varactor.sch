v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tuning varactor, one accumulation-mode pair across the tank} -300 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -340 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -300 -310 0 0 {name=p2 lab=TP}
C {devices/iopin.sym} -300 -280 0 0 {name=p3 lab=TN}
C {devices/iopin.sym} -300 -250 0 0 {name=p4 lab=VTUNE}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=VB}
C {sg13g2_pr/sg13_svaricap.sym} 0 0 0 0 {name=CV1 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l3 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=VTUNE}
T {one instance across the tank: GP (G1) faces TP, GN (G2) faces TN, and the shared well sits at the} 80 -60 0 0 0.2 0.2 {}
T {differential virtual ground, so the well resistance and the VTUNE source carry common-mode current only} 80 -40 0 0 0.2 0.2 {}
T {format lists the pins by name because the symbol's own pin order (G2 bn G1 NW) differs from the model subckt (G1 W G2 bn)} 80 0 0 0 0.2 0.2 {}
T {9.74u/0.8u is the widest and longest gate (best Cmax/Cmin), Nx=8 keeps C at VTUNE 0.6 V under 0.256 pF per side} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CCP model=cap_cmim w=36u l=36u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=TP}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CCN model=cap_cmim w=36u l=36u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 200 170 0 0 {name=l7 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 200 230 0 0 {name=l8 sig_type=std_logic lab=TN}
T {1.94 pF: blocks the 1.2 V tank level and, being large against the varicap, keeps most of its C swing} 240 160 0 0 0.2 0.2 {}
T {bottom plate on the tank node to keep its substrate load off the gate node} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RP1 model=rppd w=0.5u l=100u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 370 0 0 {name=l9 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 430 0 0 {name=l10 sig_type=std_logic lab=RP1}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RP2 model=rppd w=0.5u l=100u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 200 370 0 0 {name=l11 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l12 sig_type=std_logic lab=RP2}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RP3 model=rppd w=0.5u l=100u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 400 370 0 0 {name=l13 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 400 430 0 0 {name=l14 sig_type=std_logic lab=RP3}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RP4 model=rppd w=0.5u l=100u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 600 370 0 0 {name=l15 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} 600 430 0 0 {name=l16 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RN1 model=rppd w=0.5u l=100u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 570 0 0 {name=l17 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 0 630 0 0 {name=l18 sig_type=std_logic lab=RN1}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RN2 model=rppd w=0.5u l=100u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 200 570 0 0 {name=l19 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l20 sig_type=std_logic lab=RN2}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RN3 model=rppd w=0.5u l=100u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 400 570 0 0 {name=l21 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 400 630 0 0 {name=l22 sig_type=std_logic lab=RN3}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RN4 model=rppd w=0.5u l=100u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 600 570 0 0 {name=l23 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} 600 630 0 0 {name=l24 sig_type=std_logic lab=VB}
T {4 x 0.5u/100u rppd in series, 206 kOhm per gate: Q stays above 72 and the bias noise term near -119 dBc/Hz at 1 MHz} 0 460 0 0 0.2 0.2 {}
T {straight strips (b=0) repeated instead of one folded resistor} 0 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CWGP model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l25 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 830 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 800 0 0 {name=CWGN model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 150 770 0 0 {name=l27 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 150 830 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CWRP1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l29 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 300 830 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 450 800 0 0 {name=CWRP2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 450 770 0 0 {name=l31 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 450 830 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CWRP3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l33 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} 600 830 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 750 800 0 0 {name=CWRN1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 750 770 0 0 {name=l35 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 750 830 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=CWRN2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 0 {name=l37 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 900 830 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1050 800 0 0 {name=CWRN3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1050 770 0 0 {name=l39 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} 1050 830 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {wire loads: gate nodes 10 fF (varicap strap, MIM top plate, resistor end), strip links 2 fF} 0 860 0 0 0.2 0.2 {}
