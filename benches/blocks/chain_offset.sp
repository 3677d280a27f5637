Untrimmed crossing of P1 at code 8 on the ring estimate, for mismatch seeds

* ladder taps, 60 ohm each
vta0 ta0_s 0 0.625
rta0 ta0_s ta0 60
vtb0 tb0_s 0 1.075
rtb0 tb0_s tb0 60
vta1 ta1_s 0 0.675
rta1 ta1_s ta1 60
vtb1 tb1_s 0 1.025
rtb1 tb1_s tb1 60
vta2 ta2_s 0 0.725
rta2 ta2_s ta2 60
vtb2 tb2_s 0 0.975
rtb2 tb2_s tb2 60
vta3 ta3_s 0 0.775
rta3 ta3_s ta3 60
vtb3 tb3_s 0 0.925
rtb3 tb3_s tb3 60
vta4 ta4_s 0 0.825
rta4 ta4_s ta4 60
vtb4 tb4_s 0 0.875
rtb4 tb4_s tb4 60
vta5 ta5_s 0 0.875
rta5 ta5_s ta5 60
vtb5 tb5_s 0 0.825
rtb5 tb5_s tb5 60
vta6 ta6_s 0 0.925
rta6 ta6_s ta6 60
vtb6 tb6_s 0 0.775
rtb6 tb6_s tb6 60
vta7 ta7_s 0 0.975
rta7 ta7_s ta7 60
vtb7 tb7_s 0 0.725
rtb7 tb7_s tb7 60
vta8 ta8_s 0 1.025
rta8 ta8_s ta8 60
vtb8 tb8_s 0 0.675
rtb8 tb8_s tb8 60
vta9 ta9_s 0 1.075
rta9 ta9_s ta9 60
vtb9 tb9_s 0 0.625
rtb9 tb9_s tb9 60

* input through the hold-node source
vin vin 0 -0.25
bhp hp_s 0 v=0.85+v(vin)/2
bhn hn_s 0 v=0.85-v(vin)/2
rhp hp_s hp 50
rhn hn_s hn 50

* trim code
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 {vdd}

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vp1 vdda_p1 vdda 0
vtp vdda_tp vdda 0
vfo vdda_fo vdda 0
vbi vdda_bi vdda 0
ibias vdda ibias 50u
xbias ibias vbn vbd vdda_bi 0 bias

* first and trimmed preamps; Pk on tap pair k+1, E0 and E1 on 0 and 9
xa_p0 hp hn ta1 tb1 a_p0_p a_p0_n vbn vdda_p1 0 preamp1
xb_p0 a_p0_p a_p0_n b_p0_p b_p0_n d0 d1 d2 d3 vbn vbd vdda_tp vddd 0 trim_preamp
xa_p1 hp hn ta2 tb2 a_p1_p a_p1_n vbn vdda_p1 0 preamp1
xb_p1 a_p1_p a_p1_n b_p1_p b_p1_n d0 d1 d2 d3 vbn vbd vdda_tp vddd 0 trim_preamp
xa_p2 hp hn ta3 tb3 a_p2_p a_p2_n vbn vdda_p1 0 preamp1
xb_p2 a_p2_p a_p2_n b_p2_p b_p2_n d0 d1 d2 d3 vbn vbd vdda_tp vddd 0 trim_preamp
xa_p3 hp hn ta4 tb4 a_p3_p a_p3_n vbn vdda_p1 0 preamp1
xb_p3 a_p3_p a_p3_n b_p3_p b_p3_n d0 d1 d2 d3 vbn vbd vdda_tp vddd 0 trim_preamp
xa_p4 hp hn ta5 tb5 a_p4_p a_p4_n vbn vdda_p1 0 preamp1
xb_p4 a_p4_p a_p4_n b_p4_p b_p4_n d0 d1 d2 d3 vbn vbd vdda_tp vddd 0 trim_preamp
xa_p5 hp hn ta6 tb6 a_p5_p a_p5_n vbn vdda_p1 0 preamp1
xb_p5 a_p5_p a_p5_n b_p5_p b_p5_n d0 d1 d2 d3 vbn vbd vdda_tp vddd 0 trim_preamp
xa_p6 hp hn ta7 tb7 a_p6_p a_p6_n vbn vdda_p1 0 preamp1
xb_p6 a_p6_p a_p6_n b_p6_p b_p6_n d0 d1 d2 d3 vbn vbd vdda_tp vddd 0 trim_preamp
xa_p7 hp hn ta8 tb8 a_p7_p a_p7_n vbn vdda_p1 0 preamp1
xb_p7 a_p7_p a_p7_n b_p7_p b_p7_n d0 d1 d2 d3 vbn vbd vdda_tp vddd 0 trim_preamp
xa_e0 hp hn ta0 tb0 a_e0_p a_e0_n vbn vdda_p1 0 preamp1_edge
xb_e0 a_e0_p a_e0_n b_e0_p b_e0_n 0 0 0 vddd vbn vbd vdda_tp vddd 0 trim_preamp
xa_e1 hp hn ta9 tb9 a_e1_p a_e1_n vbn vdda_p1 0 preamp1_edge
xb_e1 a_e1_p a_e1_n b_e1_p b_e1_n 0 0 0 vddd vbn vbd vdda_tp vddd 0 trim_preamp

* folders onto the ring
xf0 b_p0_p b_p0_n b_p4_p b_p4_n b_e1_p b_e1_n tp0 tn0 vbn vdda_fo 0 folder
xf1 b_p1_p b_p1_n b_p5_p b_p5_n 0 vdda tp8 tn8 vbn vdda_fo 0 folder
xf2 b_p2_p b_p2_n b_p6_p b_p6_n 0 vdda tp16 tn16 vbn vdda_fo 0 folder
xf3 b_e0_p b_e0_n b_p3_p b_p3_n b_p7_p b_p7_n tn24 tp24 vbn vdda_fo 0 folder

* ring estimate: 64 rsil of 100 ohm, 30 fF of comparator input on every tap
xr0 tp0 tp1 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc0 tp0 0 cparasitic C=30f
xr1 tp1 tp2 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc1 tp1 0 cparasitic C=30f
xr2 tp2 tp3 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc2 tp2 0 cparasitic C=30f
xr3 tp3 tp4 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc3 tp3 0 cparasitic C=30f
xr4 tp4 tp5 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc4 tp4 0 cparasitic C=30f
xr5 tp5 tp6 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc5 tp5 0 cparasitic C=30f
xr6 tp6 tp7 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc6 tp6 0 cparasitic C=30f
xr7 tp7 tp8 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc7 tp7 0 cparasitic C=30f
xr8 tp8 tp9 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc8 tp8 0 cparasitic C=30f
xr9 tp9 tp10 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc9 tp9 0 cparasitic C=30f
xr10 tp10 tp11 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc10 tp10 0 cparasitic C=30f
xr11 tp11 tp12 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc11 tp11 0 cparasitic C=30f
xr12 tp12 tp13 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc12 tp12 0 cparasitic C=30f
xr13 tp13 tp14 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc13 tp13 0 cparasitic C=30f
xr14 tp14 tp15 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc14 tp14 0 cparasitic C=30f
xr15 tp15 tp16 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc15 tp15 0 cparasitic C=30f
xr16 tp16 tp17 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc16 tp16 0 cparasitic C=30f
xr17 tp17 tp18 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc17 tp17 0 cparasitic C=30f
xr18 tp18 tp19 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc18 tp18 0 cparasitic C=30f
xr19 tp19 tp20 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc19 tp19 0 cparasitic C=30f
xr20 tp20 tp21 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc20 tp20 0 cparasitic C=30f
xr21 tp21 tp22 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc21 tp21 0 cparasitic C=30f
xr22 tp22 tp23 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc22 tp22 0 cparasitic C=30f
xr23 tp23 tp24 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc23 tp23 0 cparasitic C=30f
xr24 tp24 tp25 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc24 tp24 0 cparasitic C=30f
xr25 tp25 tp26 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc25 tp25 0 cparasitic C=30f
xr26 tp26 tp27 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc26 tp26 0 cparasitic C=30f
xr27 tp27 tp28 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc27 tp27 0 cparasitic C=30f
xr28 tp28 tp29 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc28 tp28 0 cparasitic C=30f
xr29 tp29 tp30 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc29 tp29 0 cparasitic C=30f
xr30 tp30 tp31 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc30 tp30 0 cparasitic C=30f
xr31 tp31 tn0 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc31 tp31 0 cparasitic C=30f
xr32 tn0 tn1 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc32 tn0 0 cparasitic C=30f
xr33 tn1 tn2 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc33 tn1 0 cparasitic C=30f
xr34 tn2 tn3 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc34 tn2 0 cparasitic C=30f
xr35 tn3 tn4 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc35 tn3 0 cparasitic C=30f
xr36 tn4 tn5 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc36 tn4 0 cparasitic C=30f
xr37 tn5 tn6 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc37 tn5 0 cparasitic C=30f
xr38 tn6 tn7 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc38 tn6 0 cparasitic C=30f
xr39 tn7 tn8 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc39 tn7 0 cparasitic C=30f
xr40 tn8 tn9 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc40 tn8 0 cparasitic C=30f
xr41 tn9 tn10 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc41 tn9 0 cparasitic C=30f
xr42 tn10 tn11 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc42 tn10 0 cparasitic C=30f
xr43 tn11 tn12 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc43 tn11 0 cparasitic C=30f
xr44 tn12 tn13 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc44 tn12 0 cparasitic C=30f
xr45 tn13 tn14 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc45 tn13 0 cparasitic C=30f
xr46 tn14 tn15 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc46 tn14 0 cparasitic C=30f
xr47 tn15 tn16 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc47 tn15 0 cparasitic C=30f
xr48 tn16 tn17 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc48 tn16 0 cparasitic C=30f
xr49 tn17 tn18 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc49 tn17 0 cparasitic C=30f
xr50 tn18 tn19 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc50 tn18 0 cparasitic C=30f
xr51 tn19 tn20 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc51 tn19 0 cparasitic C=30f
xr52 tn20 tn21 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc52 tn20 0 cparasitic C=30f
xr53 tn21 tn22 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc53 tn21 0 cparasitic C=30f
xr54 tn22 tn23 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc54 tn22 0 cparasitic C=30f
xr55 tn23 tn24 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc55 tn23 0 cparasitic C=30f
xr56 tn24 tn25 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc56 tn24 0 cparasitic C=30f
xr57 tn25 tn26 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc57 tn25 0 cparasitic C=30f
xr58 tn26 tn27 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc58 tn26 0 cparasitic C=30f
xr59 tn27 tn28 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc59 tn27 0 cparasitic C=30f
xr60 tn28 tn29 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc60 tn28 0 cparasitic C=30f
xr61 tn29 tn30 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc61 tn29 0 cparasitic C=30f
xr62 tn30 tn31 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc62 tn30 0 cparasitic C=30f
xr63 tn31 tp0 0 rsil w=1e-6 l=13.1e-6 m=1 b=0
xc63 tn31 0 cparasitic C=30f

.options method=gear reltol=1e-4
.control
set noaskquit
save v(tp8) v(tn8) v(tp24) v(tn24)
dc vin -0.32 -0.18 0.0005
let out = v(tp8) - v(tn8)
meas dc cross when out=0
let crossing = (cross + 0.25) * 1000
echo "crossing_mv = $&crossing"

* E0 on folder node 24, untrimmed
dc vin -0.52 -0.38 0.0005
let edge_out = v(tp24) - v(tn24)
meas dc edge_cross when edge_out=0
let edge_crossing = (edge_cross + 0.45) * 1000
echo "edge_crossing_mv = $&edge_crossing"
.endc
.end
