v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=IBIAS}
C {devices/opin.sym} -200 20 0 0 {name=p1 lab=VBN}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=VBD}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=VDDA}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M1 l=2u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l0 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 240 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 270 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 240 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {IBIAS diode, 10 units of 5 uA} -60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=R1 w=1u l=77.11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 210 0 1 {name=l4 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 270 0 1 {name=l5 sig_type=std_logic lab=VBN}
T {VBN line filter} 260 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 240 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 210 0 1 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 640 270 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=M2 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 1 {name=l8 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 940 240 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 980 270 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 240 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {VBD branch, 10 uA} 900 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l12 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l13 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l15 sig_type=std_logic lab=VDDA}
T {PMOS 1:1} 1220 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l16 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l17 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=M5 l=4u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l20 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} -20 460 0 0 {name=l21 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 20 490 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 460 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {DAC reference, 9 units: Iu 1.28 uA at tt} -60 520 0 0 0.15 0.15 {}
