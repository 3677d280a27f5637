* track_hold: common-mode step and held difference against DC inputs over the range

* Integration: Gear, reltol 1e-5, step limit 10 ps.
.options method=gear klu rshunt=1e12 reltol=1e-5 vntol=1u
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VCK VCKD 0 {vdd}
VSS VSS 0 0

* Clock and phases. The clock starts high, so that every bootstrap starts in hold,
* where its nodes have a DC path; the operating point failed at cold otherwise.
VCLK clk_src 0 pulse({vdd} 0 2.5n 50p 50p 1.95n 4n)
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

* nine levels from -400 to +400 mV, two cycles each, stepped in mid-hold
VINP inp_src 0 pwl(0 0.650 18n 0.650 18.1n 0.700 26n 0.700 26.1n 0.750 34n 0.750 34.1n 0.800 42n 0.800 42.1n 0.850 50n 0.850 50.1n 0.900 58n 0.900 58.1n 0.950 66n 0.950 66.1n 1.000 74n 1.000 74.1n 1.050)
VINN inn_src 0 pwl(0 1.050 18n 1.050 18.1n 1.000 26n 1.000 26.1n 0.950 34n 0.950 34.1n 0.900 42n 0.900 42.1n 0.850 50n 0.850 50.1n 0.800 58n 0.800 58.1n 0.750 66n 0.750 66.1n 0.700 74n 0.700 74.1n 0.650)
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

.tran 5p 86n 0 10p
.save v(TRK) v(VDDD) v(HP) v(HN) v(inp_src) v(inn_src)

.control
run
let half = 0.5 * v(vddd)[0]
let held = v(hp) - v(hn)
let common = (v(hp) + v(hn)) / 2
let input = v(inp_src) - v(inn_src)
meas tran first_fall when v(trk)=$&half fall=1 td=10n
let cm_max = 0
let gain_max = 0
let k = 0
while k < 9
  let window_end = 18e-9 + 8e-9 * k
  let cycles = floor((window_end - 0.3e-9 - first_fall) / 4e-9)
  let sample_edge = first_fall + 4e-9 * cycles
  let before_edge = sample_edge - 20e-12
  let after_edge = sample_edge + 1e-9
  let probe = sample_edge + 2e-9
  meas tran cm_before find common at=$&before_edge
  meas tran cm_after find common at=$&after_edge
  meas tran level find input at=$&before_edge
  meas tran held_level find held at=$&probe
  let cm_step = 1000 * (cm_after - cm_before)
  let error = 1000 * (held_level - level)
  let level_mv = floor(1000 * level + 0.5)
  echo "cm_step_mv_$&k = $&cm_step"
  echo "held_error_mv_$&k = $&error"
  if abs(cm_step) > cm_max
    let cm_max = abs(cm_step)
  end
  if abs(level_mv) > 50
    let gain_error = 100 * error / (1000 * level)
    echo "gain_error_pct_$&k = $&gain_error"
    if abs(gain_error) > abs(gain_max)
      let gain_max = gain_error
    end
  else
    echo "held_offset_mv = $&error"
  end
  let k = k + 1
end
echo "cm_step_mv = $&cm_max"
echo "gain_error_pct = $&gain_max"
quit
.endc
.end
