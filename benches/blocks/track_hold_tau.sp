* track_hold: track time constant over the input range

* Integration: Gear, reltol 1e-5, step limit 5 ps.
.options method=gear klu rshunt=1e12 reltol=1e-5 vntol=1u
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VCK VCKD 0 {vdd}
VSS VSS 0 0

* clock and phases
VCLK clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
RCLK clk_src CLK 50
XCK CLK TRK TRKB STB VCKD 0 clock_gen
XLS STB 0 cparasitic c=700f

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

* Each level is preceded by one cycle 100 mV away from it, so that every
* second track phase from 15 ns on starts with a 100 mV step.
VINP inp_src 0 pwl(0 0.750 14n 0.750 14.01n 0.650 18n 0.650 18.01n 0.850 22n 0.850 22.01n 0.750 26n 0.750 26.01n 0.950 30n 0.950 30.01n 0.850 34n 0.850 34.01n 0.850 38n 0.850 38.01n 0.950 42n 0.950 42.01n 0.950 46n 0.950 46.01n 1.050)
VINN inn_src 0 pwl(0 0.950 14n 0.950 14.01n 1.050 18n 1.050 18.01n 0.850 22n 0.850 22.01n 0.950 26n 0.950 26.01n 0.750 30n 0.750 30.01n 0.850 34n 0.850 34.01n 0.850 38n 0.850 38.01n 0.750 42n 0.750 42.01n 0.750 46n 0.750 46.01n 0.650)
RINP inp_src INP 50
RINN inn_src INN 50

X1 INP INN TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2
+ TRK TRKB HP HN VDDA VDDD VSS track_hold

* hold line as in the core
XWP HP VSS cparasitic c=60f
XWN HN VSS cparasitic c=60f
XP0 HP HN TA0 TB0 o0p o0n VBN VDDA VSS preamp1_edge
XP1 HP HN TA1 TB1 o1p o1n VBN VDDA VSS preamp1
XP2 HP HN TA2 TB2 o2p o2n VBN VDDA VSS preamp1
XP3 HP HN TA3 TB3 o3p o3n VBN VDDA VSS preamp1
XP4 HP HN TA4 TB4 o4p o4n VBN VDDA VSS preamp1
XP5 HP HN TA5 TB5 o5p o5n VBN VDDA VSS preamp1
XP6 HP HN TA6 TB6 o6p o6n VBN VDDA VSS preamp1
XP7 HP HN TA7 TB7 o7p o7n VBN VDDA VSS preamp1
XP8 HP HN TA8 TB8 o8p o8n VBN VDDA VSS preamp1
XP9 HP HN TA9 TB9 o9p o9n VBN VDDA VSS preamp1_edge
XPC HP HN TC TC ocp ocn VBN VDDA VSS preamp1

* Second copy held in track after a 4 ns hold phase, which recharges its
* bootstrap after the power-up, for the small-signal time constant: from
* 6 ns on, a 4 mV step 1 ns after each level is set.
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

* 10 fC into HP in the last hold phase, for the node capacitance
IQ 0 HP pulse(0 10u 49.7n 10p 10p 1n 100n)

.tran 2p 51n 0 5p
.save v(TRK) v(HP) v(HN) v(inp_src) v(inn_src) v(HP2) v(HN2)

.control
run
let half = 0.6
let residual_max = 0

* clocked copy: error left at the sampling edge after a 100 mV step
foreach rise 4 6 8 10 12
  let fall = $rise + 1
  meas tran stop when v(trk)=half fall=$&fall
  let last = stop - 20p
  meas tran final_p find v(inp_src) at=$&last
  meas tran final_n find v(inn_src) at=$&last
  meas tran p3 find v(hp) at=$&last
  meas tran n3 find v(hn) at=$&last
  let residual_p = 1000 * abs(p3 - final_p)
  let residual_n = 1000 * abs(n3 - final_n)
  let level_p = floor(1000 * final_p + 0.5)
  let level_n = floor(1000 * final_n + 0.5)
  echo "residual_hp_mv_$&level_p = $&residual_p"
  echo "residual_hn_mv_$&level_n = $&residual_n"
  if residual_p > residual_max
    let residual_max = residual_p
  end
  if residual_n > residual_max
    let residual_max = residual_n
  end
end
echo "residual_max_mv = $&residual_max"

* tracking copy: 63 % point of each 4 mV step
let tau_max = 0
let k = 0
foreach level 650 750 850 950 1050
  let step = 7e-9 + 2e-9 * k + 5e-12
  let target_p = $level / 1000 + 0.004 * 0.632
  let target_n = 1.7 - $level / 1000 - 0.004 * 0.632
  meas tran cross_p when v(hp2)=$&target_p td=$&step cross=1
  meas tran cross_n when v(hn2)=$&target_n td=$&step cross=1
  let tau_p = 1e12 * (cross_p - step)
  let tau_n = 1e12 * (cross_n - step)
  echo "tau_hp_ps_$level = $&tau_p"
  let level_n = 1700 - $level
  echo "tau_hn_ps_$&level_n = $&tau_n"
  if tau_p > tau_max
    let tau_max = tau_p
  end
  if tau_n > tau_max
    let tau_max = tau_n
  end
  let k = k + 1
end
echo "tau_max_ps = $&tau_max"

* node capacitance from the 10 fC step
meas tran before find v(hp) at=49.65n
meas tran after find v(hp) at=50.8n
let hold_node_ff = 10 / abs(after - before)
echo "hold_node_ff = $&hold_node_ff"
quit
.endc
.end
