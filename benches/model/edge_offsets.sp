Edge preamp chains at code 8, 16 separate instances for their offset spread

* every chain on a tap pair of zero difference, 60 ohm a side
vta ta_s 0 0.85
rta ta_s ta 60
vtb tb_s 0 0.85
rtb tb_s tb 60

* input through the hold-node source
vin vin 0 0
bhp hp_s 0 v=0.85+v(vin)/2
bhn hn_s 0 v=0.85-v(vin)/2
rhp hp_s hp 50
rhn hn_s hn 50
xwire_hp hp 0 cparasitic c=60f
xwire_hn hn 0 cparasitic c=60f

* trim code, shared by every chain
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 {vdd}

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ibias vdda ibias 50u
xbias ibias vbn vbd vdda 0 bias

* chains: first preamp, trimmed preamp and the folder pair they drive. Pairs B and C
* of each folder are held switched to opposite sides, so their currents cancel.
xa0 hp hn ta tb a0p a0n vbn vdda 0 preamp1_edge
xb0 a0p a0n b0p b0n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp0 b0p 0 cparasitic c=20f
xwn0 b0n 0 cparasitic c=20f
xf0 b0p b0n 0 vdda 0 vdda f0p f0n vbn vdda 0 folder
xa1 hp hn ta tb a1p a1n vbn vdda 0 preamp1_edge
xb1 a1p a1n b1p b1n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp1 b1p 0 cparasitic c=20f
xwn1 b1n 0 cparasitic c=20f
xf1 b1p b1n 0 vdda 0 vdda f1p f1n vbn vdda 0 folder
xa2 hp hn ta tb a2p a2n vbn vdda 0 preamp1_edge
xb2 a2p a2n b2p b2n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp2 b2p 0 cparasitic c=20f
xwn2 b2n 0 cparasitic c=20f
xf2 b2p b2n 0 vdda 0 vdda f2p f2n vbn vdda 0 folder
xa3 hp hn ta tb a3p a3n vbn vdda 0 preamp1_edge
xb3 a3p a3n b3p b3n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp3 b3p 0 cparasitic c=20f
xwn3 b3n 0 cparasitic c=20f
xf3 b3p b3n 0 vdda 0 vdda f3p f3n vbn vdda 0 folder
xa4 hp hn ta tb a4p a4n vbn vdda 0 preamp1_edge
xb4 a4p a4n b4p b4n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp4 b4p 0 cparasitic c=20f
xwn4 b4n 0 cparasitic c=20f
xf4 b4p b4n 0 vdda 0 vdda f4p f4n vbn vdda 0 folder
xa5 hp hn ta tb a5p a5n vbn vdda 0 preamp1_edge
xb5 a5p a5n b5p b5n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp5 b5p 0 cparasitic c=20f
xwn5 b5n 0 cparasitic c=20f
xf5 b5p b5n 0 vdda 0 vdda f5p f5n vbn vdda 0 folder
xa6 hp hn ta tb a6p a6n vbn vdda 0 preamp1_edge
xb6 a6p a6n b6p b6n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp6 b6p 0 cparasitic c=20f
xwn6 b6n 0 cparasitic c=20f
xf6 b6p b6n 0 vdda 0 vdda f6p f6n vbn vdda 0 folder
xa7 hp hn ta tb a7p a7n vbn vdda 0 preamp1_edge
xb7 a7p a7n b7p b7n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp7 b7p 0 cparasitic c=20f
xwn7 b7n 0 cparasitic c=20f
xf7 b7p b7n 0 vdda 0 vdda f7p f7n vbn vdda 0 folder
xa8 hp hn ta tb a8p a8n vbn vdda 0 preamp1_edge
xb8 a8p a8n b8p b8n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp8 b8p 0 cparasitic c=20f
xwn8 b8n 0 cparasitic c=20f
xf8 b8p b8n 0 vdda 0 vdda f8p f8n vbn vdda 0 folder
xa9 hp hn ta tb a9p a9n vbn vdda 0 preamp1_edge
xb9 a9p a9n b9p b9n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp9 b9p 0 cparasitic c=20f
xwn9 b9n 0 cparasitic c=20f
xf9 b9p b9n 0 vdda 0 vdda f9p f9n vbn vdda 0 folder
xa10 hp hn ta tb a10p a10n vbn vdda 0 preamp1_edge
xb10 a10p a10n b10p b10n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp10 b10p 0 cparasitic c=20f
xwn10 b10n 0 cparasitic c=20f
xf10 b10p b10n 0 vdda 0 vdda f10p f10n vbn vdda 0 folder
xa11 hp hn ta tb a11p a11n vbn vdda 0 preamp1_edge
xb11 a11p a11n b11p b11n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp11 b11p 0 cparasitic c=20f
xwn11 b11n 0 cparasitic c=20f
xf11 b11p b11n 0 vdda 0 vdda f11p f11n vbn vdda 0 folder
xa12 hp hn ta tb a12p a12n vbn vdda 0 preamp1_edge
xb12 a12p a12n b12p b12n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp12 b12p 0 cparasitic c=20f
xwn12 b12n 0 cparasitic c=20f
xf12 b12p b12n 0 vdda 0 vdda f12p f12n vbn vdda 0 folder
xa13 hp hn ta tb a13p a13n vbn vdda 0 preamp1_edge
xb13 a13p a13n b13p b13n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp13 b13p 0 cparasitic c=20f
xwn13 b13n 0 cparasitic c=20f
xf13 b13p b13n 0 vdda 0 vdda f13p f13n vbn vdda 0 folder
xa14 hp hn ta tb a14p a14n vbn vdda 0 preamp1_edge
xb14 a14p a14n b14p b14n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp14 b14p 0 cparasitic c=20f
xwn14 b14n 0 cparasitic c=20f
xf14 b14p b14n 0 vdda 0 vdda f14p f14n vbn vdda 0 folder
xa15 hp hn ta tb a15p a15n vbn vdda 0 preamp1_edge
xb15 a15p a15n b15p b15n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp15 b15p 0 cparasitic c=20f
xwn15 b15n 0 cparasitic c=20f
xf15 b15p b15n 0 vdda 0 vdda f15p f15n vbn vdda 0 folder

.options method=gear reltol=1e-4
.csparam supply={vdd}
.control
set noaskquit
save v(f0p) v(f0n) v(f1p) v(f1n) v(f2p) v(f2n) v(f3p) v(f3n) v(f4p) v(f4n) v(f5p) v(f5n) v(f6p) v(f6n) v(f7p) v(f7n) v(f8p) v(f8n) v(f9p) v(f9n) v(f10p) v(f10n) v(f11p) v(f11n) v(f12p) v(f12n) v(f13p) v(f13n) v(f14p) v(f14n) v(f15p) v(f15n)

* code 8
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = $&supply
dc vin -0.07 0.07 0.0005
* a failed meas keeps its last value, so each starts from 1 V, far outside the sweep
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_0_code8_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_1_code8_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_2_code8_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_3_code8_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_4_code8_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_5_code8_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_6_code8_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_7_code8_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_8_code8_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_9_code8_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_10_code8_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_11_code8_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_12_code8_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_13_code8_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_14_code8_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "edge_15_code8_mv = $&crossing"
destroy all
.endc
.end
