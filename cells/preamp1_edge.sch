v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=INN}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=REFA}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=REFB}
C {devices/opin.sym} -200 80 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -200 100 0 0 {name=p5 lab=OUTN}
C {devices/ipin.sym} -200 120 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M1 l=0.45u w=9u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l0 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 240 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 270 0 1 {name=l2 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {four copies of the trimmed preamps' pair at four times the current: the same gain and shape, half the offset for the untrimmed range ends} -60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=M2 l=0.45u w=9u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 210 0 1 {name=l4 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 300 240 0 0 {name=l5 sig_type=std_logic lab=REFA}
C {devices/lab_pin.sym} 340 270 0 1 {name=l6 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 340 240 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=M3 l=0.45u w=9u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 1 {name=l8 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 620 240 0 0 {name=l9 sig_type=std_logic lab=REFB}
C {devices/lab_pin.sym} 660 270 0 1 {name=l10 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 660 240 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=M4 l=0.45u w=9u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 1 {name=l12 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 940 240 0 0 {name=l13 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 980 270 0 1 {name=l14 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 980 240 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=M5 l=2u w=4u ng=1 m=44 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l16 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {tail 44 units, 220 uA} 1220 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=M6 l=2u w=4u ng=1 m=44 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l20 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 460 0 0 {name=R1 w=1u l=22.94u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 0 430 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 0 490 0 1 {name=l25 sig_type=std_logic lab=OUTP}
T {four 6 k in parallel, gain 2.1 as in preamp1} -60 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 460 0 0 {name=R2 w=1u l=22.94u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 320 430 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 490 0 1 {name=l27 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 640 460 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 640 430 0 1 {name=l28 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 640 490 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {wire load} 580 520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 460 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 960 430 0 1 {name=l30 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 960 490 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {wire load} 900 520 0 0 0.15 0.15 {}
