Hold track time constant over the input range, tracking copy only

* Integration: Gear, reltol 1e-5, step limit 5 ps.
.options method=gear klu rshunt=1e9 reltol=1e-5 vntol=1u
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VCK VCKD 0 {vdd}
VSS VSS 0 0

* ladder and bias as in the core
VT reft_src 0 1.075
VB refb_src 0 0.625
RT reft_src REFT 1
RB refb_src REFB 1
XL REFT REFB TA0 TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TA9 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TC VSS ref_ladder
IB VDDA IBIAS 50u
XB IBIAS VBN VBD VDDA VSS bias
VCAL CAL_EN 0 0
VS0 CAL_SEL0 0 0
VS1 CAL_SEL1 0 0
VS2 CAL_SEL2 0 0

* Held in track after a 4 ns hold phase, which recharges its bootstrap after the
* power-up. From 6 ns on, a 4 mV step 1 ns after each level is set.
VTRK2 trk2_src 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
XD1 TRK2 trk2_src VCKD 0 sg13g2_inv_4
XD2 TRKB2 TRK2 VCKD 0 sg13g2_inv_4
VINP2 inp2_src 0 pwl(0 0.65 7n 0.650 7.01n 0.654 8n 0.654 8.01n 0.750 9n 0.750 9.01n 0.754 10n 0.754 10.01n 0.850 11n 0.850 11.01n 0.854 12n 0.854 12.01n 0.950 13n 0.950 13.01n 0.954 14n 0.954 14.01n 1.050 15n 1.050 15.01n 1.054)
VINN2 inn2_src 0 pwl(0 1.05 7n 1.050 7.01n 1.046 8n 1.046 8.01n 0.950 9n 0.950 9.01n 0.946 10n 0.946 10.01n 0.850 11n 0.850 11.01n 0.846 12n 0.846 12.01n 0.750 13n 0.750 13.01n 0.746 14n 0.746 14.01n 0.650 15n 0.650 15.01n 0.646)
RINP2 inp2_src INP2 50
RINN2 inn2_src INN2 50
X2 INP2 INN2 TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2
+ TRK2 TRKB2 HP2 HN2 VDDA VDDD VSS track_hold
XWTP HP2 VSS cparasitic c=60f
XWTN HN2 VSS cparasitic c=60f
XPT0 HP2 HN2 TA0 TB0 oT0p oT0n VBN VDDA VSS preamp1
XPT1 HP2 HN2 TA1 TB1 oT1p oT1n VBN VDDA VSS preamp1
XPT2 HP2 HN2 TA2 TB2 oT2p oT2n VBN VDDA VSS preamp1
XPT3 HP2 HN2 TA3 TB3 oT3p oT3n VBN VDDA VSS preamp1
XPT4 HP2 HN2 TA4 TB4 oT4p oT4n VBN VDDA VSS preamp1
XPT5 HP2 HN2 TA5 TB5 oT5p oT5n VBN VDDA VSS preamp1
XPT6 HP2 HN2 TA6 TB6 oT6p oT6n VBN VDDA VSS preamp1
XPT7 HP2 HN2 TA7 TB7 oT7p oT7n VBN VDDA VSS preamp1
XPT8 HP2 HN2 TA8 TB8 oT8p oT8n VBN VDDA VSS preamp1
XPT9 HP2 HN2 TA9 TB9 oT9p oT9n VBN VDDA VSS preamp1
XPTC HP2 HN2 TC TC oTcp oTcn VBN VDDA VSS preamp1

.tran 2p 16n 0 5p
.save v(HP2) v(HN2)

.control
run

* 63 % point of each 4 mV step
let k = 0
foreach level 650 750 850 950 1050
  let step = 7e-9 + 2e-9 * k + 5e-12
  let target_p = $level / 1000 + 0.004 * 0.632
  let target_n = 1.7 - $level / 1000 - 0.004 * 0.632
  let cross_p = 0
  let cross_n = 0
  meas tran cross_p when v(hp2)=$&target_p td=$&step cross=1
  meas tran cross_n when v(hn2)=$&target_n td=$&step cross=1
  let tau_p = 1e12 * (cross_p - step)
  let tau_n = 1e12 * (cross_n - step)
  echo "tau_hp_ps_$level = $&tau_p"
  let level_n = 1700 - $level
  echo "tau_hn_ps_$&level_n = $&tau_n"
  let k = k + 1
end
quit
.endc
.end
