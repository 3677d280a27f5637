Chain step settling onto the P1 crossing on the ring

.include $ROOT/spice/comparator_load.spice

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
vin vin 0 dc 0.4 pwl(0 0.4 6n 0.4)
bhp hp_s 0 v=0.85+v(vin)/2
bhn hn_s 0 v=0.85-v(vin)/2
rhp hp_s hp 50
rhn hn_s hn 50

* hold capacitance of the track_hold, estimate
xchp hp 0 cparasitic C=600f
xchn hn 0 cparasitic C=600f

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

* route from each trimmed preamp to its folder, 20 fF a side as in hoofold_core
xwire_p0_p b_p0_p 0 cparasitic c=20f
xwire_p0_n b_p0_n 0 cparasitic c=20f
xwire_p1_p b_p1_p 0 cparasitic c=20f
xwire_p1_n b_p1_n 0 cparasitic c=20f
xwire_p2_p b_p2_p 0 cparasitic c=20f
xwire_p2_n b_p2_n 0 cparasitic c=20f
xwire_p3_p b_p3_p 0 cparasitic c=20f
xwire_p3_n b_p3_n 0 cparasitic c=20f
xwire_p4_p b_p4_p 0 cparasitic c=20f
xwire_p4_n b_p4_n 0 cparasitic c=20f
xwire_p5_p b_p5_p 0 cparasitic c=20f
xwire_p5_n b_p5_n 0 cparasitic c=20f
xwire_p6_p b_p6_p 0 cparasitic c=20f
xwire_p6_n b_p6_n 0 cparasitic c=20f
xwire_p7_p b_p7_p 0 cparasitic c=20f
xwire_p7_n b_p7_n 0 cparasitic c=20f
xwire_e0_p b_e0_p 0 cparasitic c=20f
xwire_e0_n b_e0_n 0 cparasitic c=20f
xwire_e1_p b_e1_p 0 cparasitic c=20f
xwire_e1_n b_e1_n 0 cparasitic c=20f

* folders onto the ring
xf0 b_p0_p b_p0_n b_p4_p b_p4_n b_e1_p b_e1_n tp0 tn0 vbn vdda_fo 0 folder
xf1 b_p1_p b_p1_n b_p5_p b_p5_n 0 vdda tp8 tn8 vbn vdda_fo 0 folder
xf2 b_p2_p b_p2_n b_p6_p b_p6_n 0 vdda tp16 tn16 vbn vdda_fo 0 folder
xf3 b_e0_p b_e0_n b_p3_p b_p3_n b_p7_p b_p7_n tn24 tp24 vbn vdda_fo 0 folder

* the ring, each tap loaded with a comparator input stage in reset
xring tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 0 interp_ring
xload0 tp0 tn0 vddd 0 comparator_load
xload1 tp1 tn1 vddd 0 comparator_load
xload2 tp2 tn2 vddd 0 comparator_load
xload3 tp3 tn3 vddd 0 comparator_load
xload4 tp4 tn4 vddd 0 comparator_load
xload5 tp5 tn5 vddd 0 comparator_load
xload6 tp6 tn6 vddd 0 comparator_load
xload7 tp7 tn7 vddd 0 comparator_load
xload8 tp8 tn8 vddd 0 comparator_load
xload9 tp9 tn9 vddd 0 comparator_load
xload10 tp10 tn10 vddd 0 comparator_load
xload11 tp11 tn11 vddd 0 comparator_load
xload12 tp12 tn12 vddd 0 comparator_load
xload13 tp13 tn13 vddd 0 comparator_load
xload14 tp14 tn14 vddd 0 comparator_load
xload15 tp15 tn15 vddd 0 comparator_load
xload16 tp16 tn16 vddd 0 comparator_load
xload17 tp17 tn17 vddd 0 comparator_load
xload18 tp18 tn18 vddd 0 comparator_load
xload19 tp19 tn19 vddd 0 comparator_load
xload20 tp20 tn20 vddd 0 comparator_load
xload21 tp21 tn21 vddd 0 comparator_load
xload22 tp22 tn22 vddd 0 comparator_load
xload23 tp23 tn23 vddd 0 comparator_load
xload24 tp24 tn24 vddd 0 comparator_load
xload25 tp25 tn25 vddd 0 comparator_load
xload26 tp26 tn26 vddd 0 comparator_load
xload27 tp27 tn27 vddd 0 comparator_load
xload28 tp28 tn28 vddd 0 comparator_load
xload29 tp29 tn29 vddd 0 comparator_load
xload30 tp30 tn30 vddd 0 comparator_load
xload31 tp31 tn31 vddd 0 comparator_load

.options method=gear reltol=1e-4
.control
set noaskquit
save v(tp8) v(tn8) v(vin)

* crossing and slope of TP8 at code 8
dc vin -0.3 -0.2 0.0005
let out = v(tp8) - v(tn8)
meas dc cross when out=0
let slope_all = deriv(out)
meas dc slope find slope_all at=cross
let crossing = (cross + 0.25) * 1000
echo "crossing_mv = $&crossing"
echo "slope = $&slope"
set target = "$&cross"
set slope = "$&slope"

* full-scale steps from each end onto the crossing, edge 50 ps at 1 ns
foreach start 0.4 -0.4
  if $start > 0
    set side = high
  else
    set side = low
  end
  alter @vin[pwl] = [ 0 $start 1n $start 1.05n $target 6n $target ]
  tran 5p 6n
  let out = v(tp8) - v(tn8)
  meas tran residual find out at=3.3n
  meas tran final avg out from=5.5n to=6n
  let error = abs(residual - final) / $slope * 1000
  echo "settle_error_mv_from_$side = $&error"
  let band = 0.00125 * $slope
  let late = abs(out - final)
  meas tran settled when late=band fall=last
  let settle_time = (settled - 1e-9) * 1e12
  echo "settle_time_ps_from_$side = $&settle_time"
end

.endc
.end
