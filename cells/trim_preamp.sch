v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=INN}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=OUTP}
C {devices/opin.sym} -200 60 0 0 {name=p3 lab=OUTN}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=D0}
C {devices/ipin.sym} -200 100 0 0 {name=p5 lab=D1}
C {devices/ipin.sym} -200 120 0 0 {name=p6 lab=D2}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=D3}
C {devices/ipin.sym} -200 160 0 0 {name=p8 lab=VBN}
C {devices/ipin.sym} -200 180 0 0 {name=p9 lab=VBD}
C {devices/iopin.sym} -200 200 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -200 220 0 0 {name=p11 lab=VDDD}
C {devices/iopin.sym} -200 240 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M1 l=0.9u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l0 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 240 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 270 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 240 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {gm 0.39 mS sets the 2.8 mV step with Iu 1.28 uA; strong inversion for range} -60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=M2 l=0.9u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 210 0 1 {name=l4 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 300 240 0 0 {name=l5 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 340 270 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 240 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=M3 l=2u w=4u ng=1 m=23 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 1 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 240 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 660 270 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 240 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {tail 23 units, 115 uA} 580 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=R1 w=1u l=11.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 210 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 270 0 1 {name=l13 sig_type=std_logic lab=OUTP}
T {3 k: gain 1.1, pole 205 ps into the folder} 900 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 240 0 0 {name=R2 w=1u l=11.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l15 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 460 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 430 0 1 {name=l20 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 300 460 0 0 {name=l21 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 340 490 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 460 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {1 unit, L 4 u for matching, 1/9 of the VBD diode} 260 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 460 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 430 0 1 {name=l24 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 620 460 0 0 {name=l25 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 660 490 0 1 {name=l26 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 660 460 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {code high pulls OUTP, minimum size} 580 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 460 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 1 {name=l28 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 940 460 0 0 {name=l29 sig_type=std_logic lab=D0_B}
C {devices/lab_pin.sym} 980 490 0 1 {name=l30 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 980 460 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 460 0 0 {name=x0 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1240 460 0 0 {name=l32 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1320 460 0 1 {name=l33 sig_type=std_logic lab=D0_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 460 0 0 {name=M11 l=4u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l34 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l35 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 460 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {2 units} 1540 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 1 {name=l38 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 680 0 0 {name=l39 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 710 0 1 {name=l40 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 20 680 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 680 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 650 0 1 {name=l42 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 300 680 0 0 {name=l43 sig_type=std_logic lab=D1_B}
C {devices/lab_pin.sym} 340 710 0 1 {name=l44 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 340 680 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 680 0 0 {name=x1 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 600 680 0 0 {name=l46 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 680 680 0 1 {name=l47 sig_type=std_logic lab=D1_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 680 0 0 {name=M12 l=4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 650 0 1 {name=l48 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 940 680 0 0 {name=l49 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 980 710 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 680 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {4 units} 900 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 680 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 650 0 1 {name=l52 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1260 680 0 0 {name=l53 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1300 710 0 1 {name=l54 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 1300 680 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 680 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l56 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1580 680 0 0 {name=l57 sig_type=std_logic lab=D2_B}
C {devices/lab_pin.sym} 1620 710 0 1 {name=l58 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 900 0 0 {name=x2 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 900 0 0 {name=l60 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 40 900 0 1 {name=l61 sig_type=std_logic lab=D2_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 900 0 0 {name=M13 l=4u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 870 0 1 {name=l62 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 300 900 0 0 {name=l63 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 340 930 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 900 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {8 units} 260 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 900 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 1 {name=l66 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 620 900 0 0 {name=l67 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 660 930 0 1 {name=l68 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 660 900 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 900 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 1 {name=l70 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 940 900 0 0 {name=l71 sig_type=std_logic lab=D3_B}
C {devices/lab_pin.sym} 980 930 0 1 {name=l72 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 980 900 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 900 0 0 {name=x3 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l74 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l75 sig_type=std_logic lab=D3_B}
