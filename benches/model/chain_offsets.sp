Preamp chains, 16 separate instances, for the offset spread at code 8 and the crossing at every code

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
xa0 hp hn ta tb a0p a0n vbn vdda 0 preamp1
xb0 a0p a0n b0p b0n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp0 b0p 0 cparasitic c=20f
xwn0 b0n 0 cparasitic c=20f
xf0 b0p b0n 0 vdda 0 vdda f0p f0n vbn vdda 0 folder
xa1 hp hn ta tb a1p a1n vbn vdda 0 preamp1
xb1 a1p a1n b1p b1n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp1 b1p 0 cparasitic c=20f
xwn1 b1n 0 cparasitic c=20f
xf1 b1p b1n 0 vdda 0 vdda f1p f1n vbn vdda 0 folder
xa2 hp hn ta tb a2p a2n vbn vdda 0 preamp1
xb2 a2p a2n b2p b2n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp2 b2p 0 cparasitic c=20f
xwn2 b2n 0 cparasitic c=20f
xf2 b2p b2n 0 vdda 0 vdda f2p f2n vbn vdda 0 folder
xa3 hp hn ta tb a3p a3n vbn vdda 0 preamp1
xb3 a3p a3n b3p b3n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp3 b3p 0 cparasitic c=20f
xwn3 b3n 0 cparasitic c=20f
xf3 b3p b3n 0 vdda 0 vdda f3p f3n vbn vdda 0 folder
xa4 hp hn ta tb a4p a4n vbn vdda 0 preamp1
xb4 a4p a4n b4p b4n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp4 b4p 0 cparasitic c=20f
xwn4 b4n 0 cparasitic c=20f
xf4 b4p b4n 0 vdda 0 vdda f4p f4n vbn vdda 0 folder
xa5 hp hn ta tb a5p a5n vbn vdda 0 preamp1
xb5 a5p a5n b5p b5n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp5 b5p 0 cparasitic c=20f
xwn5 b5n 0 cparasitic c=20f
xf5 b5p b5n 0 vdda 0 vdda f5p f5n vbn vdda 0 folder
xa6 hp hn ta tb a6p a6n vbn vdda 0 preamp1
xb6 a6p a6n b6p b6n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp6 b6p 0 cparasitic c=20f
xwn6 b6n 0 cparasitic c=20f
xf6 b6p b6n 0 vdda 0 vdda f6p f6n vbn vdda 0 folder
xa7 hp hn ta tb a7p a7n vbn vdda 0 preamp1
xb7 a7p a7n b7p b7n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp7 b7p 0 cparasitic c=20f
xwn7 b7n 0 cparasitic c=20f
xf7 b7p b7n 0 vdda 0 vdda f7p f7n vbn vdda 0 folder
xa8 hp hn ta tb a8p a8n vbn vdda 0 preamp1
xb8 a8p a8n b8p b8n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp8 b8p 0 cparasitic c=20f
xwn8 b8n 0 cparasitic c=20f
xf8 b8p b8n 0 vdda 0 vdda f8p f8n vbn vdda 0 folder
xa9 hp hn ta tb a9p a9n vbn vdda 0 preamp1
xb9 a9p a9n b9p b9n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp9 b9p 0 cparasitic c=20f
xwn9 b9n 0 cparasitic c=20f
xf9 b9p b9n 0 vdda 0 vdda f9p f9n vbn vdda 0 folder
xa10 hp hn ta tb a10p a10n vbn vdda 0 preamp1
xb10 a10p a10n b10p b10n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp10 b10p 0 cparasitic c=20f
xwn10 b10n 0 cparasitic c=20f
xf10 b10p b10n 0 vdda 0 vdda f10p f10n vbn vdda 0 folder
xa11 hp hn ta tb a11p a11n vbn vdda 0 preamp1
xb11 a11p a11n b11p b11n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp11 b11p 0 cparasitic c=20f
xwn11 b11n 0 cparasitic c=20f
xf11 b11p b11n 0 vdda 0 vdda f11p f11n vbn vdda 0 folder
xa12 hp hn ta tb a12p a12n vbn vdda 0 preamp1
xb12 a12p a12n b12p b12n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp12 b12p 0 cparasitic c=20f
xwn12 b12n 0 cparasitic c=20f
xf12 b12p b12n 0 vdda 0 vdda f12p f12n vbn vdda 0 folder
xa13 hp hn ta tb a13p a13n vbn vdda 0 preamp1
xb13 a13p a13n b13p b13n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp13 b13p 0 cparasitic c=20f
xwn13 b13n 0 cparasitic c=20f
xf13 b13p b13n 0 vdda 0 vdda f13p f13n vbn vdda 0 folder
xa14 hp hn ta tb a14p a14n vbn vdda 0 preamp1
xb14 a14p a14n b14p b14n d0 d1 d2 d3 vbn vbd vdda vddd 0 trim_preamp
xwp14 b14p 0 cparasitic c=20f
xwn14 b14n 0 cparasitic c=20f
xf14 b14p b14n 0 vdda 0 vdda f14p f14n vbn vdda 0 folder
xa15 hp hn ta tb a15p a15n vbn vdda 0 preamp1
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
echo "chain_0_code8_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code8_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code8_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code8_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code8_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code8_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code8_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code8_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code8_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code8_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code8_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code8_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code8_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code8_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code8_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code8_mv = $&crossing"
destroy all

* code 0
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code0_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code0_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code0_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code0_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code0_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code0_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code0_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code0_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code0_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code0_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code0_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code0_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code0_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code0_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code0_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code0_mv = $&crossing"
destroy all

* code 1
alter vd0 dc = $&supply
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code1_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code1_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code1_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code1_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code1_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code1_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code1_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code1_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code1_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code1_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code1_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code1_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code1_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code1_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code1_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code1_mv = $&crossing"
destroy all

* code 2
alter vd0 dc = 0
alter vd1 dc = $&supply
alter vd2 dc = 0
alter vd3 dc = 0
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code2_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code2_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code2_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code2_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code2_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code2_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code2_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code2_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code2_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code2_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code2_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code2_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code2_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code2_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code2_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code2_mv = $&crossing"
destroy all

* code 3
alter vd0 dc = $&supply
alter vd1 dc = $&supply
alter vd2 dc = 0
alter vd3 dc = 0
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code3_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code3_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code3_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code3_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code3_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code3_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code3_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code3_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code3_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code3_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code3_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code3_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code3_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code3_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code3_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code3_mv = $&crossing"
destroy all

* code 4
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = $&supply
alter vd3 dc = 0
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code4_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code4_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code4_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code4_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code4_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code4_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code4_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code4_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code4_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code4_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code4_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code4_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code4_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code4_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code4_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code4_mv = $&crossing"
destroy all

* code 5
alter vd0 dc = $&supply
alter vd1 dc = 0
alter vd2 dc = $&supply
alter vd3 dc = 0
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code5_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code5_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code5_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code5_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code5_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code5_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code5_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code5_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code5_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code5_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code5_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code5_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code5_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code5_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code5_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code5_mv = $&crossing"
destroy all

* code 6
alter vd0 dc = 0
alter vd1 dc = $&supply
alter vd2 dc = $&supply
alter vd3 dc = 0
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code6_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code6_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code6_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code6_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code6_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code6_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code6_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code6_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code6_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code6_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code6_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code6_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code6_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code6_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code6_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code6_mv = $&crossing"
destroy all

* code 7
alter vd0 dc = $&supply
alter vd1 dc = $&supply
alter vd2 dc = $&supply
alter vd3 dc = 0
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code7_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code7_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code7_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code7_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code7_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code7_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code7_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code7_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code7_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code7_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code7_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code7_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code7_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code7_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code7_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code7_mv = $&crossing"
destroy all

* code 9
alter vd0 dc = $&supply
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = $&supply
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code9_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code9_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code9_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code9_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code9_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code9_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code9_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code9_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code9_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code9_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code9_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code9_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code9_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code9_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code9_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code9_mv = $&crossing"
destroy all

* code 10
alter vd0 dc = 0
alter vd1 dc = $&supply
alter vd2 dc = 0
alter vd3 dc = $&supply
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code10_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code10_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code10_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code10_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code10_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code10_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code10_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code10_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code10_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code10_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code10_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code10_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code10_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code10_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code10_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code10_mv = $&crossing"
destroy all

* code 11
alter vd0 dc = $&supply
alter vd1 dc = $&supply
alter vd2 dc = 0
alter vd3 dc = $&supply
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code11_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code11_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code11_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code11_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code11_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code11_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code11_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code11_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code11_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code11_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code11_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code11_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code11_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code11_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code11_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code11_mv = $&crossing"
destroy all

* code 12
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = $&supply
alter vd3 dc = $&supply
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code12_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code12_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code12_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code12_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code12_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code12_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code12_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code12_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code12_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code12_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code12_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code12_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code12_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code12_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code12_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code12_mv = $&crossing"
destroy all

* code 13
alter vd0 dc = $&supply
alter vd1 dc = 0
alter vd2 dc = $&supply
alter vd3 dc = $&supply
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code13_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code13_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code13_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code13_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code13_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code13_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code13_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code13_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code13_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code13_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code13_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code13_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code13_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code13_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code13_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code13_mv = $&crossing"
destroy all

* code 14
alter vd0 dc = 0
alter vd1 dc = $&supply
alter vd2 dc = $&supply
alter vd3 dc = $&supply
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code14_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code14_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code14_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code14_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code14_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code14_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code14_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code14_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code14_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code14_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code14_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code14_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code14_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code14_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code14_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code14_mv = $&crossing"
destroy all

* code 15
alter vd0 dc = $&supply
alter vd1 dc = $&supply
alter vd2 dc = $&supply
alter vd3 dc = $&supply
dc vin -0.07 0.07 0.0005
let out = v(f0p) - v(f0n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_0_code15_mv = $&crossing"
let out = v(f1p) - v(f1n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_1_code15_mv = $&crossing"
let out = v(f2p) - v(f2n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_2_code15_mv = $&crossing"
let out = v(f3p) - v(f3n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_3_code15_mv = $&crossing"
let out = v(f4p) - v(f4n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_4_code15_mv = $&crossing"
let out = v(f5p) - v(f5n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_5_code15_mv = $&crossing"
let out = v(f6p) - v(f6n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_6_code15_mv = $&crossing"
let out = v(f7p) - v(f7n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_7_code15_mv = $&crossing"
let out = v(f8p) - v(f8n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_8_code15_mv = $&crossing"
let out = v(f9p) - v(f9n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_9_code15_mv = $&crossing"
let out = v(f10p) - v(f10n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_10_code15_mv = $&crossing"
let out = v(f11p) - v(f11n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_11_code15_mv = $&crossing"
let out = v(f12p) - v(f12n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_12_code15_mv = $&crossing"
let out = v(f13p) - v(f13n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_13_code15_mv = $&crossing"
let out = v(f14p) - v(f14n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_14_code15_mv = $&crossing"
let out = v(f15p) - v(f15n)
let at = 1
meas dc at when out=0
let crossing = 1000 * at
echo "chain_15_code15_mv = $&crossing"
destroy all
.endc
.end
