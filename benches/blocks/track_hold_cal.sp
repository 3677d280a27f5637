* track_hold: tap pair sampled in trim mode against the same level from INP/INN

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

* trim mode for 8 codes of 5 cycles each, then normal mode with the input on each nominal tap pair for 2 cycles
VEN en_src 0 pwl(0 0 1n 0 1.1n {vdd} 162n {vdd} 162.1n 0)
REN en_src CAL_EN 1k
VS0 sel0_src 0 pwl(0 0 22.00n {vdd*0} 22.10n {vdd*1} 42.00n {vdd*1} 42.10n {vdd*0} 62.00n {vdd*0} 62.10n {vdd*1} 82.00n {vdd*1} 82.10n {vdd*0} 102.00n {vdd*0} 102.10n {vdd*1} 122.00n {vdd*1} 122.10n {vdd*0} 142.00n {vdd*0} 142.10n {vdd*1})
RS0 sel0_src CAL_SEL0 1k
VS1 sel1_src 0 pwl(0 0 42.00n {vdd*0} 42.10n {vdd*1} 82.00n {vdd*1} 82.10n {vdd*0} 122.00n {vdd*0} 122.10n {vdd*1})
RS1 sel1_src CAL_SEL1 1k
VS2 sel2_src 0 pwl(0 0 82.00n {vdd*0} 82.10n {vdd*1})
RS2 sel2_src CAL_SEL2 1k
VINP inp_src 0 pwl(0 0.675 178.00n 0.675 178.10n 0.725 186.00n 0.725 186.10n 0.775 194.00n 0.775 194.10n 0.825 202.00n 0.825 202.10n 0.875 210.00n 0.875 210.10n 0.925 218.00n 0.925 218.10n 0.975 226.00n 0.975 226.10n 1.025)
VINN inn_src 0 pwl(0 1.025 178.00n 1.025 178.10n 0.975 186.00n 0.975 186.10n 0.925 194.00n 0.925 194.10n 0.875 202.00n 0.875 202.10n 0.825 210.00n 0.825 210.10n 0.775 218.00n 0.775 218.10n 0.725 226.00n 0.725 226.10n 0.675)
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

.tran 5p 238n 0 10p
.save v(TRK) v(VDDD) v(HP) v(HN) v(inp_src) v(inn_src) v(TA1) v(TA2) v(TA3) v(TA4) v(TA5) v(TA6) v(TA7) v(TA8)
+ v(TB1) v(TB2) v(TB3) v(TB4) v(TB5) v(TB6) v(TB7) v(TB8) v(x1.boot_p) v(x1.boot_n) v(x1.cal_p) v(x1.cal_n)

.control
run
let half = 0.5 * v(vddd)[0]
let held = v(hp) - v(hn)
let input = v(inp_src) - v(inn_src)
meas tran first_fall when v(trk)=$&half fall=1 td=10n
let settle_max = 0
let mismatch_max = 0
let k = 0

* trim mode: last cycle of each code
foreach pair 1 2 3 4 5 6 7 8
  let window_end = 22e-9 + 20e-9 * k
  let cycles = floor((window_end - 0.3e-9 - first_fall) / 4e-9)
  let sample_edge = first_fall + 4e-9 * cycles
  let before_edge = sample_edge - 20e-12
  let search_from = sample_edge - 3.9e-9
  meas tran track_start when v(trk)=$&half rise=1 td=$&search_from
  let quiet = track_start - 20e-12
  let probe = sample_edge + 2e-9
  meas tran tap_p find v(ta$pair) at=$&quiet
  meas tran tap_n find v(tb$pair) at=$&quiet
  meas tran end_p find v(hp) at=$&before_edge
  meas tran end_n find v(hn) at=$&before_edge
  meas tran held_trim find held at=$&probe
  let settle_p = 1000 * (end_p - tap_p)
  let settle_n = 1000 * (end_n - tap_n)
  let pedestal_trim = 1000 * (held_trim - tap_p + tap_n)
  meas tran boot_p find v(x1.boot_p) at=$&before_edge
  meas tran boot_n find v(x1.boot_n) at=$&before_edge
  let boot_p_mv = 1000 * (boot_p - tap_p)
  let boot_n_mv = 1000 * (boot_n - tap_n)

* normal mode: last cycle on the same nominal level
  let window_end = 178e-9 + 8e-9 * k
  let cycles = floor((window_end - 0.3e-9 - first_fall) / 4e-9)
  let sample_edge = first_fall + 4e-9 * cycles
  let probe = sample_edge + 2e-9
  let before_edge = sample_edge - 20e-12
  meas tran held_normal find held at=$&probe
  meas tran level find input at=$&before_edge
  let pedestal_normal = 1000 * (held_normal - level)
  let mismatch = pedestal_trim - pedestal_normal
  let tap_mv = 1000 * (tap_p - tap_n)

  echo "tap_pair_mv_p$&k = $&tap_mv"
  echo "tap_settle_hp_mv_p$&k = $&settle_p"
  echo "tap_settle_hn_mv_p$&k = $&settle_n"
  echo "pedestal_trim_mv_p$&k = $&pedestal_trim"
  echo "boot_bus_hp_mv_p$&k = $&boot_p_mv"
  echo "boot_bus_hn_mv_p$&k = $&boot_n_mv"
  echo "pedestal_normal_mv_p$&k = $&pedestal_normal"
  echo "trim_vs_normal_mv_p$&k = $&mismatch"
  if abs(settle_p) > settle_max
    let settle_max = abs(settle_p)
  end
  if abs(settle_n) > settle_max
    let settle_max = abs(settle_n)
  end
  if abs(mismatch) > mismatch_max
    let mismatch_max = abs(mismatch)
  end
  let k = k + 1
end
echo "tap_settle_mv = $&settle_max"
echo "trim_vs_normal_mv = $&mismatch_max"
quit
.endc
.end
