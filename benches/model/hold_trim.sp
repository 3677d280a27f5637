Trim-mode sample against the normal-mode sample of the same tap pair, for P0 and P7

* The trim decides each code on a sample of tap pair k + 1 taken through the calibration
* path, while the converter samples INP and INN through the external path. The model's
* search compares the crossing with the trim-mode sample, so it takes the difference of
* the two held levels, each against the live tap pair at mid-hold, at both ends of the range.
* Integration as in the converter benches: Gear, reltol 2e-3, step limit 200 ps.
.options method=gear klu rshunt=1e9 reltol=2e-3
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VSS VSS 0 0

* 250 MHz clock through 50 ohm, starting high (hold), sampling edges at 3 ns + 4 ns n
VCLK clk_src 0 pulse({vdd} 0 0.975n 50p 50p 1.95n 4n)
RCLK clk_src CLK 50
XCK CLK TRK TRKB STB VDDD VSS clock_gen
XLS STB VSS cparasitic c=700f

* ladder and bias as in the core
VT reft_src 0 1.075
VB refb_src 0 0.625
RT reft_src REFT 1
RB refb_src REFB 1
XL REFT REFB TA0 TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TA9 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TC VSS ref_ladder
IB VDDA IBIAS 50u
XB IBIAS VBN VBD VDDA VSS bias

* Trim mode from 1 ns on tap pair 1 (P0), from 17 ns on tap pair 8 (P7), normal mode from
* 33 ns. Each change comes at a falling clock edge, where the sequencer makes its changes,
* all through 1 kohm.
VEN en_src 0 pwl(0 0 1n 0 1.1n {vdd} 32.9n {vdd} 33n 0)
REN en_src CAL_EN 1k
VS0 sel0_src 0 pwl(0 0 16.9n 0 17n {vdd})
RS0 sel0_src CAL_SEL0 1k
VS1 sel1_src 0 pwl(0 0 16.9n 0 17n {vdd})
RS1 sel1_src CAL_SEL1 1k
VS2 sel2_src 0 pwl(0 0 16.9n 0 17n {vdd})
RS2 sel2_src CAL_SEL2 1k

* input through 100 ohm differential, set by the control section to each live tap pair
VCM cm 0 0.85
VDIFF inp_src cm dc 0
EINN inn_src cm inp_src cm -1
RINP inp_src INP 50
RINN inn_src INN 50

X1 INP INN TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2
+ TRK TRKB HP HN VDDA VDDD VSS track_hold

* hold line as in the core: 60 fF of wire and the eleven first preamps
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

.save v(HP) v(HN) v(TA1) v(TB1) v(TA8) v(TB8)

.control
set noaskquit
* Each level is read 1.5 ns after its sampling edge, in mid-hold: the fourth trim-mode sample
* on each tap pair (the search judges the third or a later one), and the second normal-mode
* sample after the input is set to the live tap pair, which is read one cycle before.
stop when time > 40.5e-9
tran 5p 60.6e-9 0 200p
let tap1 = v(ta1)[length(time)-1] - v(tb1)[length(time)-1]
alter vdiff dc = tap1/2
delete all
stop when time > 52.5e-9
resume
let tap8 = v(ta8)[length(time)-1] - v(tb8)[length(time)-1]
alter vdiff dc = tap8/2
delete all
resume
let held = v(hp) - v(hn)
let pair1 = v(ta1) - v(tb1)
let pair8 = v(ta8) - v(tb8)
meas tran held_p0_trim find held at=16.5e-9
meas tran tap_p0_trim find pair1 at=16.5e-9
meas tran held_p7_trim find held at=32.5e-9
meas tran tap_p7_trim find pair8 at=32.5e-9
meas tran held_p0_normal find held at=48.5e-9
meas tran tap_p0_normal find pair1 at=48.5e-9
meas tran held_p7_normal find held at=60.5e-9
meas tran tap_p7_normal find pair8 at=60.5e-9
let offset_p0 = 1000 * ((held_p0_trim - tap_p0_trim) - (held_p0_normal - tap_p0_normal))
let offset_p7 = 1000 * ((held_p7_trim - tap_p7_trim) - (held_p7_normal - tap_p7_normal))
let offset = (offset_p0 + offset_p7) / 2
echo "trim_offset_p0_mv = $&offset_p0"
echo "trim_offset_p7_mv = $&offset_p7"
echo "trim_offset_mv = $&offset"
quit
.endc
.end
