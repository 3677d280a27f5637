Trim range, step and settling of the drawn trim_preamp between preamp1 and the folder

* P1 in folder F1 as in the core: preamp1 on tap pair 2, the drawn cell on pair A,
* P5 on pair B and the tied pair C. Crossings are the hold-node difference vin at
* which the P1 trim_preamp output difference is zero.

* ladder tap pairs 2 and 6, 60 ohm each
vta2 ta2_s 0 0.725
rta2 ta2_s ta2 60
vtb2 tb2_s 0 0.975
rtb2 tb2_s tb2 60
vta6 ta6_s 0 0.925
rta6 ta6_s ta6 60
vtb6 tb6_s 0 0.775
rtb6 tb6_s tb6 60

* hold nodes: 0.85 V common mode, 50 ohm, hold capacitors and the wire along the preamps
vin vin 0 dc 0 pulse(0 0 2n 50p 50p 20n 40n)
bhp hp_s 0 v=0.85+v(vin)/2
bhn hn_s 0 v=0.85-v(vin)/2
rhp hp_s hp 50
rhn hn_s hn 50
xchp hp 0 cparasitic C=600f
xchn hn 0 cparasitic C=600f
xwire_hp hp 0 cparasitic C=60f
xwire_hn hn 0 cparasitic C=60f

* trim code of P1 through 1 kohm, 50 ps edges; P5 at code 8
vd0 d0_s 0 dc 0 pulse(0 0 2n 50p 50p 20n 40n)
vd1 d1_s 0 dc 0 pulse(0 0 2n 50p 50p 20n 40n)
vd2 d2_s 0 dc 0 pulse(0 0 2n 50p 50p 20n 40n)
vd3 d3_s 0 dc {vdd} pulse({vdd} {vdd} 2n 50p 50p 20n 40n)
rd0 d0_s d0 1k
rd1 d1_s d1 1k
rd2 d2_s d2 1k
rd3 d3_s d3 1k

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ibias vdda ibias 50u
xbias ibias vbn vbd vdda 0 bias

* P1, the cell under test, and P5
xa_p1 hp hn ta2 tb2 a_p1_p a_p1_n vbn vdda 0 preamp1
xdut a_p1_p a_p1_n b_p1_p b_p1_n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xa_p5 hp hn ta6 tb6 a_p5_p a_p5_n vbn vdda 0 preamp1
xb_p5 a_p5_p a_p5_n b_p5_p b_p5_n 0 0 0 vddd vbn vbd vdda vddd 0 trim_preamp

* route to the folder, as in the core
xwire_p b_p1_p 0 cparasitic C=20f
xwire_n b_p1_n 0 cparasitic C=20f
xwire_p5p b_p5_p 0 cparasitic C=20f
xwire_p5n b_p5_n 0 cparasitic C=20f

* folder F1 onto the ring; the other folders' nodes are left to the ring
xf1 b_p1_p b_p1_n b_p5_p b_p5_n 0 vdda tp8 tn8 vbn vdda 0 folder

* ring: 64 rsil of 100 ohm, 30 fF of comparator input on every tap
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
op
let level = v(vddd)
set level = "$&level"

* DC crossings at codes 0, 7, 8 and 15
foreach code 0 7 8 15
  let c = $code
  let b0 = (c - 2 * floor(c / 2)) * $level
  let b1 = (floor(c / 2) - 2 * floor(c / 4)) * $level
  let b2 = (floor(c / 4) - 2 * floor(c / 8)) * $level
  let b3 = floor(c / 8) * $level
  alter vd0 dc = b0
  alter vd1 dc = b1
  alter vd2 dc = b2
  alter vd3 dc = b3
  dc vin -0.3 -0.2 0.0005
  let out = v(b_p1_p) - v(b_p1_n)
  meas dc cross when out=0
  let crossing = cross * 1000
  echo "crossing_c$code = $&crossing"
  set crossing$code = "$&crossing"
  if $code = 8
    let slope_all = deriv(out)
    meas dc gain find slope_all at=cross
    set gain = "$&gain"
    set cross8 = "$&cross"
  end
end

let step = $crossing8 - $crossing7
let middle = ($crossing7 + $crossing8) / 2
let down = middle - $crossing0
let up = $crossing15 - middle
let range = min(down, up)
echo "gain_vv = $gain"
echo "step_mv = $&step"
echo "range_down_mv = $&down"
echo "range_up_mv = $&up"
echo "range_mv = $&range"

* code 7 to 8 at 2 ns with the input on the code 8 crossing; all four bits switch
alter @vin[pulse] = [ $cross8 $cross8 2n 50p 50p 20n 40n ]
alter @vd0[pulse] = [ $level 0 2n 50p 50p 20n 40n ]
alter @vd1[pulse] = [ $level 0 2n 50p 50p 20n 40n ]
alter @vd2[pulse] = [ $level 0 2n 50p 50p 20n 40n ]
alter @vd3[pulse] = [ 0 $level 2n 50p 50p 20n 40n ]
tran 5p 14n 0 20p
let out = v(b_p1_p) - v(b_p1_n)
meas tran out_early find out at=4.3n
meas tran out_final avg out from=12n to=14n
let code_settle = (out_early - out_final) / $gain * 1000
echo "code_settle_mv = $&code_settle"

* full-scale step from +400 mV onto the code 8 crossing at 2 ns
alter @vin[pulse] = [ 0.4 $cross8 2n 50p 50p 20n 40n ]
alter @vd0[pulse] = [ 0 0 2n 50p 50p 20n 40n ]
alter @vd1[pulse] = [ 0 0 2n 50p 50p 20n 40n ]
alter @vd2[pulse] = [ 0 0 2n 50p 50p 20n 40n ]
alter @vd3[pulse] = [ $level $level 2n 50p 50p 20n 40n ]
tran 5p 14n 0 20p
let out = v(b_p1_p) - v(b_p1_n)
meas tran out_early find out at=4.3n
meas tran out_final avg out from=12n to=14n
let step_settle = (out_early - out_final) / $gain * 1000
echo "step_settle_mv = $&step_settle"
.endc
.end
