v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tuning varactor, two accumulation-mode pairs across the tank} -300 -420 0 0 0.4 0.4 {}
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
C {sg13g2_pr/sg13_svaricap.sym} 300 0 0 0 {name=CV2 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {devices/lab_pin.sym} 260 0 0 0 {name=l5 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=VTUNE}
T {two svaricaps in parallel, each 9.74u/0.8u with Nx=8 (the kit draws at most 10): the widest and} 0 -120 0 0 0.2 0.2 {}
T {longest gate, best Cmax/Cmin. About 30% of the side at 0.6 V, what 107 MHz of reach needs} 0 -105 0 0 0.2 0.2 {}
T {GP (G1) faces TP, GN (G2) faces TN, and the shared well sits at the differential virtual ground,} 0 -80 0 0 0.2 0.2 {}
T {so the well resistance and the VTUNE source carry common-mode current only} 0 -65 0 0 0.2 0.2 {}
T {format lists the pins by name because the symbol's own pin order (G2 bn G1 NW) differs from} 0 60 0 0 0.2 0.2 {}
T {the model subckt (G1 W G2 bn)} 0 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=CCP0 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 220 0 0 {name=l9 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 280 0 0 {name=l10 sig_type=std_logic lab=TP}
C {sg13g2_pr/cap_cmim.sym} 400 250 0 0 {name=CCN0 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 400 220 0 0 {name=l11 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 400 280 0 0 {name=l12 sig_type=std_logic lab=TN}
C {sg13g2_pr/cap_cmim.sym} 100 250 0 0 {name=CCP1 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 100 220 0 0 {name=l13 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 100 280 0 0 {name=l14 sig_type=std_logic lab=TP}
C {sg13g2_pr/cap_cmim.sym} 500 250 0 0 {name=CCN1 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 500 220 0 0 {name=l15 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 500 280 0 0 {name=l16 sig_type=std_logic lab=TN}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=CCP2 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 200 220 0 0 {name=l17 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 200 280 0 0 {name=l18 sig_type=std_logic lab=TP}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=CCN2 model=cap_cmim w=30u l=30u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 600 220 0 0 {name=l19 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 600 280 0 0 {name=l20 sig_type=std_logic lab=TN}
T {coupling, 3 units of 30u square a side, 4.05 pF: large against the varicaps, so 90% of their} 0 310 0 0 0.2 0.2 {}
T {change reaches the tank. Bottom plate on the tank node keeps its substrate load off the gate} 0 325 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 450 0 0 {name=RP0 model=rhigh w=0.5u l=70u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 420 0 0 {name=l21 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 480 0 0 {name=l22 sig_type=std_logic lab=RPM0}
C {sg13g2_pr/rhigh.sym} 100 450 0 0 {name=RP1 model=rhigh w=0.5u l=70u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 100 420 0 0 {name=l23 sig_type=std_logic lab=RPM0}
C {devices/lab_pin.sym} 100 480 0 0 {name=l24 sig_type=std_logic lab=RPM1}
C {sg13g2_pr/rhigh.sym} 200 450 0 0 {name=RP2 model=rhigh w=0.5u l=70u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 200 420 0 0 {name=l25 sig_type=std_logic lab=RPM1}
C {devices/lab_pin.sym} 200 480 0 0 {name=l26 sig_type=std_logic lab=RPM2}
C {sg13g2_pr/rhigh.sym} 300 450 0 0 {name=RP3 model=rhigh w=0.5u l=70u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 300 420 0 0 {name=l27 sig_type=std_logic lab=RPM2}
C {devices/lab_pin.sym} 300 480 0 0 {name=l28 sig_type=std_logic lab=VB}
C {sg13g2_pr/rhigh.sym} 500 450 0 0 {name=RN0 model=rhigh w=0.5u l=70u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 500 420 0 0 {name=l29 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 500 480 0 0 {name=l30 sig_type=std_logic lab=RNM0}
C {sg13g2_pr/rhigh.sym} 600 450 0 0 {name=RN1 model=rhigh w=0.5u l=70u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 600 420 0 0 {name=l31 sig_type=std_logic lab=RNM0}
C {devices/lab_pin.sym} 600 480 0 0 {name=l32 sig_type=std_logic lab=RNM1}
C {sg13g2_pr/rhigh.sym} 700 450 0 0 {name=RN2 model=rhigh w=0.5u l=70u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 700 420 0 0 {name=l33 sig_type=std_logic lab=RNM1}
C {devices/lab_pin.sym} 700 480 0 0 {name=l34 sig_type=std_logic lab=RNM2}
C {sg13g2_pr/rhigh.sym} 800 450 0 0 {name=RN3 model=rhigh w=0.5u l=70u b=0 body=VSS spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 800 420 0 0 {name=l35 sig_type=std_logic lab=RNM2}
C {devices/lab_pin.sym} 800 480 0 0 {name=l36 sig_type=std_logic lab=VB}
T {4 x rhigh 0.5u x 70u in series, 912 kOhm a gate at tt and 25 C and 595 kOhm at fast and 85 C (kit model).} 0 510 0 0 0.2 0.2 {}
T {Each gate's bias noise lands on its own varicap and goes as 1/R: -125.5 dBc/Hz at 1 MHz at fast and 85 C,} 0 525 0 0 0.2 0.2 {}
T {against -122.6 with two bodies (noise bench, extracted varactor). No DC flows, so rhigh's flicker noise does not apply} 0 540 0 0 0.2 0.2 {}
