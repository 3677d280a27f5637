v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=TP0}
C {devices/iopin.sym} -400 -40 0 0 {name=p2 lab=TP1}
C {devices/iopin.sym} -400 -80 0 0 {name=p3 lab=TP2}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=TP3}
C {devices/iopin.sym} -400 -160 0 0 {name=p5 lab=TP4}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=TP5}
C {devices/iopin.sym} -400 -240 0 0 {name=p7 lab=TP6}
C {devices/iopin.sym} -400 -280 0 0 {name=p8 lab=TP7}
C {devices/iopin.sym} -400 -320 0 0 {name=p9 lab=TP8}
C {devices/iopin.sym} -400 -360 0 0 {name=p10 lab=TP9}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=TP10}
C {devices/iopin.sym} -400 -440 0 0 {name=p12 lab=TP11}
C {devices/iopin.sym} -400 -480 0 0 {name=p13 lab=TP12}
C {devices/iopin.sym} -400 -520 0 0 {name=p14 lab=TP13}
C {devices/iopin.sym} -400 -560 0 0 {name=p15 lab=TP14}
C {devices/iopin.sym} -400 -600 0 0 {name=p16 lab=TP15}
C {devices/iopin.sym} -400 -640 0 0 {name=p17 lab=TP16}
C {devices/iopin.sym} -400 -680 0 0 {name=p18 lab=TP17}
C {devices/iopin.sym} -400 -720 0 0 {name=p19 lab=TP18}
C {devices/iopin.sym} -400 -760 0 0 {name=p20 lab=TP19}
C {devices/iopin.sym} -400 -800 0 0 {name=p21 lab=TP20}
C {devices/iopin.sym} -400 -840 0 0 {name=p22 lab=TP21}
C {devices/iopin.sym} -400 -880 0 0 {name=p23 lab=TP22}
C {devices/iopin.sym} -400 -920 0 0 {name=p24 lab=TP23}
C {devices/iopin.sym} -400 -960 0 0 {name=p25 lab=TP24}
C {devices/iopin.sym} -400 -1000 0 0 {name=p26 lab=TP25}
C {devices/iopin.sym} -400 -1040 0 0 {name=p27 lab=TP26}
C {devices/iopin.sym} -400 -1080 0 0 {name=p28 lab=TP27}
C {devices/iopin.sym} -400 -1120 0 0 {name=p29 lab=TP28}
C {devices/iopin.sym} -400 -1160 0 0 {name=p30 lab=TP29}
C {devices/iopin.sym} -400 -1200 0 0 {name=p31 lab=TP30}
C {devices/iopin.sym} -400 -1240 0 0 {name=p32 lab=TP31}
C {devices/iopin.sym} -400 -1280 0 0 {name=p33 lab=TN0}
C {devices/iopin.sym} -400 -1320 0 0 {name=p34 lab=TN1}
C {devices/iopin.sym} -400 -1360 0 0 {name=p35 lab=TN2}
C {devices/iopin.sym} -400 -1400 0 0 {name=p36 lab=TN3}
C {devices/iopin.sym} -400 -1440 0 0 {name=p37 lab=TN4}
C {devices/iopin.sym} -400 -1480 0 0 {name=p38 lab=TN5}
C {devices/iopin.sym} -400 -1520 0 0 {name=p39 lab=TN6}
C {devices/iopin.sym} -400 -1560 0 0 {name=p40 lab=TN7}
C {devices/iopin.sym} -400 -1600 0 0 {name=p41 lab=TN8}
C {devices/iopin.sym} -400 -1640 0 0 {name=p42 lab=TN9}
C {devices/iopin.sym} -400 -1680 0 0 {name=p43 lab=TN10}
C {devices/iopin.sym} -400 -1720 0 0 {name=p44 lab=TN11}
C {devices/iopin.sym} -400 -1760 0 0 {name=p45 lab=TN12}
C {devices/iopin.sym} -400 -1800 0 0 {name=p46 lab=TN13}
C {devices/iopin.sym} -400 -1840 0 0 {name=p47 lab=TN14}
C {devices/iopin.sym} -400 -1880 0 0 {name=p48 lab=TN15}
C {devices/iopin.sym} -400 -1920 0 0 {name=p49 lab=TN16}
C {devices/iopin.sym} -400 -1960 0 0 {name=p50 lab=TN17}
C {devices/iopin.sym} -400 -2000 0 0 {name=p51 lab=TN18}
C {devices/iopin.sym} -400 -2040 0 0 {name=p52 lab=TN19}
C {devices/iopin.sym} -400 -2080 0 0 {name=p53 lab=TN20}
C {devices/iopin.sym} -400 -2120 0 0 {name=p54 lab=TN21}
C {devices/iopin.sym} -400 -2160 0 0 {name=p55 lab=TN22}
C {devices/iopin.sym} -400 -2200 0 0 {name=p56 lab=TN23}
C {devices/iopin.sym} -400 -2240 0 0 {name=p57 lab=TN24}
C {devices/iopin.sym} -400 -2280 0 0 {name=p58 lab=TN25}
C {devices/iopin.sym} -400 -2320 0 0 {name=p59 lab=TN26}
C {devices/iopin.sym} -400 -2360 0 0 {name=p60 lab=TN27}
C {devices/iopin.sym} -400 -2400 0 0 {name=p61 lab=TN28}
C {devices/iopin.sym} -400 -2440 0 0 {name=p62 lab=TN29}
C {devices/iopin.sym} -400 -2480 0 0 {name=p63 lab=TN30}
C {devices/iopin.sym} -400 -2520 0 0 {name=p64 lab=TN31}
C {devices/iopin.sym} -400 -2560 0 0 {name=p65 lab=VSS}
T {rsil 1u wide, each segment 192 um long in all (1.39 kohm at tt) as with eight 24 um units} 0 -250 0 0 0.3 0.3 {}
T {Lengths graded from the front_static sweep at four corners: long next to a folder node and short mid-segment,
because the folder outputs compress away from their crossings and pull the crossings towards the nodes} 0 -200 0 0 0.3 0.3 {}
T {tap wire load 2 fF, about 20 um of wire to the comparator} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RTP0
w=1e-6
l=28.27e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l66 sig_type=std_logic lab=TP0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l67 sig_type=std_logic lab=TP1}
C {sg13g2_pr/cap_cpara.sym} 100 0 0 0 {name=CTP0
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l68 sig_type=std_logic lab=TP0}
C {devices/lab_pin.sym} 100 30 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=RTP1
w=1e-6
l=23.66e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l70 sig_type=std_logic lab=TP1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l71 sig_type=std_logic lab=TP2}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=CTP1
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l72 sig_type=std_logic lab=TP1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=RTP2
w=1e-6
l=22.02e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l74 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 400 30 0 0 {name=l75 sig_type=std_logic lab=TP3}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=CTP2
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l76 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 500 30 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=RTP3
w=1e-6
l=21.84e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l78 sig_type=std_logic lab=TP3}
C {devices/lab_pin.sym} 600 30 0 0 {name=l79 sig_type=std_logic lab=TP4}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CTP3
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l80 sig_type=std_logic lab=TP3}
C {devices/lab_pin.sym} 700 30 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=RTP4
w=1e-6
l=21.93e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l82 sig_type=std_logic lab=TP4}
C {devices/lab_pin.sym} 800 30 0 0 {name=l83 sig_type=std_logic lab=TP5}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CTP4
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l84 sig_type=std_logic lab=TP4}
C {devices/lab_pin.sym} 900 30 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=RTP5
w=1e-6
l=22.44e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l86 sig_type=std_logic lab=TP5}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l87 sig_type=std_logic lab=TP6}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CTP5
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l88 sig_type=std_logic lab=TP5}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=RTP6
w=1e-6
l=24.89e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l90 sig_type=std_logic lab=TP6}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l91 sig_type=std_logic lab=TP7}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CTP6
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l92 sig_type=std_logic lab=TP6}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1400 0 0 0 {name=RTP7
w=1e-6
l=26.93e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l94 sig_type=std_logic lab=TP7}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l95 sig_type=std_logic lab=TP8}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CTP7
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l96 sig_type=std_logic lab=TP7}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1600 0 0 0 {name=RTP8
w=1e-6
l=29.31e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l98 sig_type=std_logic lab=TP8}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l99 sig_type=std_logic lab=TP9}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CTP8
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l100 sig_type=std_logic lab=TP8}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1800 0 0 0 {name=RTP9
w=1e-6
l=24.48e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l102 sig_type=std_logic lab=TP9}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l103 sig_type=std_logic lab=TP10}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=CTP9
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l104 sig_type=std_logic lab=TP9}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2000 0 0 0 {name=RTP10
w=1e-6
l=22.0e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l106 sig_type=std_logic lab=TP10}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l107 sig_type=std_logic lab=TP11}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CTP10
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l108 sig_type=std_logic lab=TP10}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2200 0 0 0 {name=RTP11
w=1e-6
l=21.77e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l110 sig_type=std_logic lab=TP11}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l111 sig_type=std_logic lab=TP12}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=CTP11
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l112 sig_type=std_logic lab=TP11}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2400 0 0 0 {name=RTP12
w=1e-6
l=21.18e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l114 sig_type=std_logic lab=TP12}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l115 sig_type=std_logic lab=TP13}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=CTP12
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l116 sig_type=std_logic lab=TP12}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2600 0 0 0 {name=RTP13
w=1e-6
l=22.32e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l118 sig_type=std_logic lab=TP13}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l119 sig_type=std_logic lab=TP14}
C {sg13g2_pr/cap_cpara.sym} 2700 0 0 0 {name=CTP13
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l120 sig_type=std_logic lab=TP13}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2800 0 0 0 {name=RTP14
w=1e-6
l=24.55e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l122 sig_type=std_logic lab=TP14}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l123 sig_type=std_logic lab=TP15}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=CTP14
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l124 sig_type=std_logic lab=TP14}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 3000 0 0 0 {name=RTP15
w=1e-6
l=26.36e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l126 sig_type=std_logic lab=TP15}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l127 sig_type=std_logic lab=TP16}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=CTP15
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 3100 -30 0 0 {name=l128 sig_type=std_logic lab=TP15}
C {devices/lab_pin.sym} 3100 30 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=RTP16
w=1e-6
l=29.87e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 270 0 0 {name=l130 sig_type=std_logic lab=TP16}
C {devices/lab_pin.sym} 0 330 0 0 {name=l131 sig_type=std_logic lab=TP17}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=CTP16
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 100 270 0 0 {name=l132 sig_type=std_logic lab=TP16}
C {devices/lab_pin.sym} 100 330 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 200 300 0 0 {name=RTP17
w=1e-6
l=24.73e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 270 0 0 {name=l134 sig_type=std_logic lab=TP17}
C {devices/lab_pin.sym} 200 330 0 0 {name=l135 sig_type=std_logic lab=TP18}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=CTP17
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 300 270 0 0 {name=l136 sig_type=std_logic lab=TP17}
C {devices/lab_pin.sym} 300 330 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 400 300 0 0 {name=RTP18
w=1e-6
l=22.42e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 270 0 0 {name=l138 sig_type=std_logic lab=TP18}
C {devices/lab_pin.sym} 400 330 0 0 {name=l139 sig_type=std_logic lab=TP19}
C {sg13g2_pr/cap_cpara.sym} 500 300 0 0 {name=CTP18
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 500 270 0 0 {name=l140 sig_type=std_logic lab=TP18}
C {devices/lab_pin.sym} 500 330 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 600 300 0 0 {name=RTP19
w=1e-6
l=21.24e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 270 0 0 {name=l142 sig_type=std_logic lab=TP19}
C {devices/lab_pin.sym} 600 330 0 0 {name=l143 sig_type=std_logic lab=TP20}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=CTP19
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 700 270 0 0 {name=l144 sig_type=std_logic lab=TP19}
C {devices/lab_pin.sym} 700 330 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 800 300 0 0 {name=RTP20
w=1e-6
l=21.27e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 270 0 0 {name=l146 sig_type=std_logic lab=TP20}
C {devices/lab_pin.sym} 800 330 0 0 {name=l147 sig_type=std_logic lab=TP21}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CTP20
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 900 270 0 0 {name=l148 sig_type=std_logic lab=TP20}
C {devices/lab_pin.sym} 900 330 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1000 300 0 0 {name=RTP21
w=1e-6
l=22.15e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l150 sig_type=std_logic lab=TP21}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l151 sig_type=std_logic lab=TP22}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=CTP21
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l152 sig_type=std_logic lab=TP21}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1200 300 0 0 {name=RTP22
w=1e-6
l=24.34e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l154 sig_type=std_logic lab=TP22}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l155 sig_type=std_logic lab=TP23}
C {sg13g2_pr/cap_cpara.sym} 1300 300 0 0 {name=CTP22
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l156 sig_type=std_logic lab=TP22}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1400 300 0 0 {name=RTP23
w=1e-6
l=25.97e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l158 sig_type=std_logic lab=TP23}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l159 sig_type=std_logic lab=TP24}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=CTP23
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l160 sig_type=std_logic lab=TP23}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1600 300 0 0 {name=RTP24
w=1e-6
l=28.43e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l162 sig_type=std_logic lab=TP24}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l163 sig_type=std_logic lab=TP25}
C {sg13g2_pr/cap_cpara.sym} 1700 300 0 0 {name=CTP24
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l164 sig_type=std_logic lab=TP24}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1800 300 0 0 {name=RTP25
w=1e-6
l=24.27e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l166 sig_type=std_logic lab=TP25}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l167 sig_type=std_logic lab=TP26}
C {sg13g2_pr/cap_cpara.sym} 1900 300 0 0 {name=CTP25
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l168 sig_type=std_logic lab=TP25}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2000 300 0 0 {name=RTP26
w=1e-6
l=20.69e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l170 sig_type=std_logic lab=TP26}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l171 sig_type=std_logic lab=TP27}
C {sg13g2_pr/cap_cpara.sym} 2100 300 0 0 {name=CTP26
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l172 sig_type=std_logic lab=TP26}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2200 300 0 0 {name=RTP27
w=1e-6
l=23.6e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l174 sig_type=std_logic lab=TP27}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l175 sig_type=std_logic lab=TP28}
C {sg13g2_pr/cap_cpara.sym} 2300 300 0 0 {name=CTP27
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 270 0 0 {name=l176 sig_type=std_logic lab=TP27}
C {devices/lab_pin.sym} 2300 330 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2400 300 0 0 {name=RTP28
w=1e-6
l=21.65e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l178 sig_type=std_logic lab=TP28}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l179 sig_type=std_logic lab=TP29}
C {sg13g2_pr/cap_cpara.sym} 2500 300 0 0 {name=CTP28
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l180 sig_type=std_logic lab=TP28}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2600 300 0 0 {name=RTP29
w=1e-6
l=22.31e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l182 sig_type=std_logic lab=TP29}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l183 sig_type=std_logic lab=TP30}
C {sg13g2_pr/cap_cpara.sym} 2700 300 0 0 {name=CTP29
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l184 sig_type=std_logic lab=TP29}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2800 300 0 0 {name=RTP30
w=1e-6
l=24.83e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l186 sig_type=std_logic lab=TP30}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l187 sig_type=std_logic lab=TP31}
C {sg13g2_pr/cap_cpara.sym} 2900 300 0 0 {name=CTP30
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l188 sig_type=std_logic lab=TP30}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 3000 300 0 0 {name=RTP31
w=1e-6
l=26.2e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l190 sig_type=std_logic lab=TP31}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l191 sig_type=std_logic lab=TN0}
C {sg13g2_pr/cap_cpara.sym} 3100 300 0 0 {name=CTP31
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 3100 270 0 0 {name=l192 sig_type=std_logic lab=TP31}
C {devices/lab_pin.sym} 3100 330 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=RTN0
w=1e-6
l=28.27e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 570 0 0 {name=l194 sig_type=std_logic lab=TN0}
C {devices/lab_pin.sym} 0 630 0 0 {name=l195 sig_type=std_logic lab=TN1}
C {sg13g2_pr/cap_cpara.sym} 100 600 0 0 {name=CTN0
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 100 570 0 0 {name=l196 sig_type=std_logic lab=TN0}
C {devices/lab_pin.sym} 100 630 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 200 600 0 0 {name=RTN1
w=1e-6
l=23.66e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 570 0 0 {name=l198 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l199 sig_type=std_logic lab=TN2}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CTN1
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 300 570 0 0 {name=l200 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 400 600 0 0 {name=RTN2
w=1e-6
l=22.02e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 570 0 0 {name=l202 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 400 630 0 0 {name=l203 sig_type=std_logic lab=TN3}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=CTN2
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 500 570 0 0 {name=l204 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 500 630 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 600 600 0 0 {name=RTN3
w=1e-6
l=21.84e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 570 0 0 {name=l206 sig_type=std_logic lab=TN3}
C {devices/lab_pin.sym} 600 630 0 0 {name=l207 sig_type=std_logic lab=TN4}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=CTN3
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 700 570 0 0 {name=l208 sig_type=std_logic lab=TN3}
C {devices/lab_pin.sym} 700 630 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 800 600 0 0 {name=RTN4
w=1e-6
l=21.93e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 570 0 0 {name=l210 sig_type=std_logic lab=TN4}
C {devices/lab_pin.sym} 800 630 0 0 {name=l211 sig_type=std_logic lab=TN5}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CTN4
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 900 570 0 0 {name=l212 sig_type=std_logic lab=TN4}
C {devices/lab_pin.sym} 900 630 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1000 600 0 0 {name=RTN5
w=1e-6
l=22.44e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l214 sig_type=std_logic lab=TN5}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l215 sig_type=std_logic lab=TN6}
C {sg13g2_pr/cap_cpara.sym} 1100 600 0 0 {name=CTN5
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l216 sig_type=std_logic lab=TN5}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1200 600 0 0 {name=RTN6
w=1e-6
l=24.89e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l218 sig_type=std_logic lab=TN6}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l219 sig_type=std_logic lab=TN7}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=CTN6
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l220 sig_type=std_logic lab=TN6}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1400 600 0 0 {name=RTN7
w=1e-6
l=26.93e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l222 sig_type=std_logic lab=TN7}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l223 sig_type=std_logic lab=TN8}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=CTN7
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l224 sig_type=std_logic lab=TN7}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1600 600 0 0 {name=RTN8
w=1e-6
l=29.31e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l226 sig_type=std_logic lab=TN8}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l227 sig_type=std_logic lab=TN9}
C {sg13g2_pr/cap_cpara.sym} 1700 600 0 0 {name=CTN8
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l228 sig_type=std_logic lab=TN8}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1800 600 0 0 {name=RTN9
w=1e-6
l=24.48e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l230 sig_type=std_logic lab=TN9}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l231 sig_type=std_logic lab=TN10}
C {sg13g2_pr/cap_cpara.sym} 1900 600 0 0 {name=CTN9
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l232 sig_type=std_logic lab=TN9}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2000 600 0 0 {name=RTN10
w=1e-6
l=22.0e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l234 sig_type=std_logic lab=TN10}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l235 sig_type=std_logic lab=TN11}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=CTN10
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l236 sig_type=std_logic lab=TN10}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2200 600 0 0 {name=RTN11
w=1e-6
l=21.77e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l238 sig_type=std_logic lab=TN11}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l239 sig_type=std_logic lab=TN12}
C {sg13g2_pr/cap_cpara.sym} 2300 600 0 0 {name=CTN11
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 570 0 0 {name=l240 sig_type=std_logic lab=TN11}
C {devices/lab_pin.sym} 2300 630 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2400 600 0 0 {name=RTN12
w=1e-6
l=21.18e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l242 sig_type=std_logic lab=TN12}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l243 sig_type=std_logic lab=TN13}
C {sg13g2_pr/cap_cpara.sym} 2500 600 0 0 {name=CTN12
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 570 0 0 {name=l244 sig_type=std_logic lab=TN12}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2600 600 0 0 {name=RTN13
w=1e-6
l=22.32e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 570 0 0 {name=l246 sig_type=std_logic lab=TN13}
C {devices/lab_pin.sym} 2600 630 0 0 {name=l247 sig_type=std_logic lab=TN14}
C {sg13g2_pr/cap_cpara.sym} 2700 600 0 0 {name=CTN13
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l248 sig_type=std_logic lab=TN13}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2800 600 0 0 {name=RTN14
w=1e-6
l=24.55e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l250 sig_type=std_logic lab=TN14}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l251 sig_type=std_logic lab=TN15}
C {sg13g2_pr/cap_cpara.sym} 2900 600 0 0 {name=CTN14
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 570 0 0 {name=l252 sig_type=std_logic lab=TN14}
C {devices/lab_pin.sym} 2900 630 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 3000 600 0 0 {name=RTN15
w=1e-6
l=26.36e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l254 sig_type=std_logic lab=TN15}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l255 sig_type=std_logic lab=TN16}
C {sg13g2_pr/cap_cpara.sym} 3100 600 0 0 {name=CTN15
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 3100 570 0 0 {name=l256 sig_type=std_logic lab=TN15}
C {devices/lab_pin.sym} 3100 630 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=RTN16
w=1e-6
l=29.87e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 870 0 0 {name=l258 sig_type=std_logic lab=TN16}
C {devices/lab_pin.sym} 0 930 0 0 {name=l259 sig_type=std_logic lab=TN17}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=CTN16
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 100 870 0 0 {name=l260 sig_type=std_logic lab=TN16}
C {devices/lab_pin.sym} 100 930 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 200 900 0 0 {name=RTN17
w=1e-6
l=24.73e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 870 0 0 {name=l262 sig_type=std_logic lab=TN17}
C {devices/lab_pin.sym} 200 930 0 0 {name=l263 sig_type=std_logic lab=TN18}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=CTN17
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 300 870 0 0 {name=l264 sig_type=std_logic lab=TN17}
C {devices/lab_pin.sym} 300 930 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 400 900 0 0 {name=RTN18
w=1e-6
l=22.42e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 870 0 0 {name=l266 sig_type=std_logic lab=TN18}
C {devices/lab_pin.sym} 400 930 0 0 {name=l267 sig_type=std_logic lab=TN19}
C {sg13g2_pr/cap_cpara.sym} 500 900 0 0 {name=CTN18
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 500 870 0 0 {name=l268 sig_type=std_logic lab=TN18}
C {devices/lab_pin.sym} 500 930 0 0 {name=l269 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 600 900 0 0 {name=RTN19
w=1e-6
l=21.24e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 870 0 0 {name=l270 sig_type=std_logic lab=TN19}
C {devices/lab_pin.sym} 600 930 0 0 {name=l271 sig_type=std_logic lab=TN20}
C {sg13g2_pr/cap_cpara.sym} 700 900 0 0 {name=CTN19
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 700 870 0 0 {name=l272 sig_type=std_logic lab=TN19}
C {devices/lab_pin.sym} 700 930 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 800 900 0 0 {name=RTN20
w=1e-6
l=21.27e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 870 0 0 {name=l274 sig_type=std_logic lab=TN20}
C {devices/lab_pin.sym} 800 930 0 0 {name=l275 sig_type=std_logic lab=TN21}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=CTN20
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 900 870 0 0 {name=l276 sig_type=std_logic lab=TN20}
C {devices/lab_pin.sym} 900 930 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1000 900 0 0 {name=RTN21
w=1e-6
l=22.15e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l278 sig_type=std_logic lab=TN21}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l279 sig_type=std_logic lab=TN22}
C {sg13g2_pr/cap_cpara.sym} 1100 900 0 0 {name=CTN21
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l280 sig_type=std_logic lab=TN21}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1200 900 0 0 {name=RTN22
w=1e-6
l=24.34e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l282 sig_type=std_logic lab=TN22}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l283 sig_type=std_logic lab=TN23}
C {sg13g2_pr/cap_cpara.sym} 1300 900 0 0 {name=CTN22
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l284 sig_type=std_logic lab=TN22}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1400 900 0 0 {name=RTN23
w=1e-6
l=25.97e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l286 sig_type=std_logic lab=TN23}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l287 sig_type=std_logic lab=TN24}
C {sg13g2_pr/cap_cpara.sym} 1500 900 0 0 {name=CTN23
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l288 sig_type=std_logic lab=TN23}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l289 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1600 900 0 0 {name=RTN24
w=1e-6
l=28.43e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l290 sig_type=std_logic lab=TN24}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l291 sig_type=std_logic lab=TN25}
C {sg13g2_pr/cap_cpara.sym} 1700 900 0 0 {name=CTN24
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l292 sig_type=std_logic lab=TN24}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1800 900 0 0 {name=RTN25
w=1e-6
l=24.27e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l294 sig_type=std_logic lab=TN25}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l295 sig_type=std_logic lab=TN26}
C {sg13g2_pr/cap_cpara.sym} 1900 900 0 0 {name=CTN25
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 870 0 0 {name=l296 sig_type=std_logic lab=TN25}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2000 900 0 0 {name=RTN26
w=1e-6
l=20.69e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l298 sig_type=std_logic lab=TN26}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l299 sig_type=std_logic lab=TN27}
C {sg13g2_pr/cap_cpara.sym} 2100 900 0 0 {name=CTN26
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l300 sig_type=std_logic lab=TN26}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2200 900 0 0 {name=RTN27
w=1e-6
l=23.6e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l302 sig_type=std_logic lab=TN27}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l303 sig_type=std_logic lab=TN28}
C {sg13g2_pr/cap_cpara.sym} 2300 900 0 0 {name=CTN27
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 870 0 0 {name=l304 sig_type=std_logic lab=TN27}
C {devices/lab_pin.sym} 2300 930 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2400 900 0 0 {name=RTN28
w=1e-6
l=21.65e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l306 sig_type=std_logic lab=TN28}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l307 sig_type=std_logic lab=TN29}
C {sg13g2_pr/cap_cpara.sym} 2500 900 0 0 {name=CTN28
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 870 0 0 {name=l308 sig_type=std_logic lab=TN28}
C {devices/lab_pin.sym} 2500 930 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2600 900 0 0 {name=RTN29
w=1e-6
l=22.31e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 870 0 0 {name=l310 sig_type=std_logic lab=TN29}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l311 sig_type=std_logic lab=TN30}
C {sg13g2_pr/cap_cpara.sym} 2700 900 0 0 {name=CTN29
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l312 sig_type=std_logic lab=TN29}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2800 900 0 0 {name=RTN30
w=1e-6
l=24.83e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2800 870 0 0 {name=l314 sig_type=std_logic lab=TN30}
C {devices/lab_pin.sym} 2800 930 0 0 {name=l315 sig_type=std_logic lab=TN31}
C {sg13g2_pr/cap_cpara.sym} 2900 900 0 0 {name=CTN30
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 870 0 0 {name=l316 sig_type=std_logic lab=TN30}
C {devices/lab_pin.sym} 2900 930 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 3000 900 0 0 {name=RTN31
w=1e-6
l=26.2e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l318 sig_type=std_logic lab=TN31}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l319 sig_type=std_logic lab=TP0}
C {sg13g2_pr/cap_cpara.sym} 3100 900 0 0 {name=CTN31
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 3100 870 0 0 {name=l320 sig_type=std_logic lab=TN31}
C {devices/lab_pin.sym} 3100 930 0 0 {name=l321 sig_type=std_logic lab=VSS}
