Small-signal time constant of each stage at the P1 crossing

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ibias vdda ibias 50u
xbias ibias vbn vbd vdda 0 bias

* input at the crossing, through the hold-node source
vin vin 0 -0.2486 ac 1
bhp hp_s 0 v=0.85+v(vin)/2
bhn hn_s 0 v=0.85-v(vin)/2
rhp hp_s hp 50
rhn hn_s hn 50
vta ta 0 0.725
vtb tb 0 0.975

* one chain; pair B of the folder held as in F1 and F2
xa hp hn ta tb ap an vbn vdda 0 preamp1
xb ap an bp bn 0 0 0 vddd vbn vbd vdda vddd 0 trim_preamp
xf bp bn 0 vdda 0 vdda op on vbn vdda 0 folder
xcp op 0 cparasitic C=240f
xcn on 0 cparasitic C=240f

* second chain, its folder with the ring as 800 ohm to each neighbour, both held at the common mode
xa2 hp hn ta tb ap2 an2 vbn vdda 0 preamp1
xb2 ap2 an2 bp2 bn2 0 0 0 vddd vbn vbd vdda vddd 0 trim_preamp
xf2 bp2 bn2 0 vdda 0 vdda rp rn vbn vdda 0 folder
xcrp rp 0 cparasitic C=240f
xcrn rn 0 cparasitic C=240f
xr1 rp rcm 0 rsil w=1e-6 l=104.6e-6 m=1 b=0
xr2 rp rcm 0 rsil w=1e-6 l=104.6e-6 m=1 b=0
xr3 rn rcm 0 rsil w=1e-6 l=104.6e-6 m=1 b=0
xr4 rn rcm 0 rsil w=1e-6 l=104.6e-6 m=1 b=0

.control
set noaskquit
ac dec 40 1e6 1e11
let preamp1 = mag(v(ap) - v(an))
let trim = mag((v(bp) - v(bn)) / (v(ap) - v(an)))
let folder = mag((v(op) - v(on)) / (v(bp) - v(bn)))
let ringed = mag((v(rp) - v(rn)) / (v(bp2) - v(bn2)))
foreach stage preamp1 trim folder ringed
  meas ac dc_gain find $stage at=1e6
  let corner_gain = dc_gain / sqrt(2)
  meas ac bandwidth when $stage=corner_gain
  let tau = 1e12 / (2 * pi * bandwidth)
  echo "gain_$stage = $&dc_gain"
  echo "tau_ps_$stage = $&tau"
end
.endc
.end
