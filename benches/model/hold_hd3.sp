Hold distortion from a short coherent record, 115 MHz full-scale input at 250 MS/s

* Integration: Gear, reltol 1e-5, step limit 10 ps.
.options method=gear rshunt=1e9 reltol=1e-5 vntol=1u
VDA VDDA 0 {vdd}
VDH VDDH 0 {vdd}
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
VDB VDDB 0 {vdd}
XB IBIAS VBN VBD VDDB VSS bias
VCAL CAL_EN 0 0
VS0 CAL_SEL0 0 0
VS1 CAL_SEL1 0 0
VS2 CAL_SEL2 0 0

* 6 cycles in 13 samples, so the record is coherent
VINP inp_src 0 sin(0.85 0.2 115.384615meg 0 0 0)
VINN inn_src 0 sin(0.85 -0.2 115.384615meg 0 0 0)
RINP inp_src INP 50
RINN inn_src INN 50

X1 INP INN TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2
+ TRK TRKB HP HN VDDH VDDD VSS track_hold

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

.tran 5p 64.5n 0 10p
.save v(HP) v(HN)

.control
run

* held difference 2 ns after each CLK rise, after three warm-up cycles
let samples = vector(13)
let hold_difference = v(hp) - v(hn)
let k = 0
while k < 13
  let when = 12.5e-9 + 4e-9 * k + 2e-9
  meas tran held find hold_difference at=$&when
  let samples[k] = held
  let k = k + 1
end
let samples = samples - mean(samples)

* plain DFT at the fundamental (bin 6), HD2 (bin 1) and HD3 (bin 5)
let index = vector(13)
let fundamental_re = 13 * mean(samples * cos(2 * pi * 6 * index / 13))
let fundamental_im = 13 * mean(samples * sin(2 * pi * 6 * index / 13))
let second_re = 13 * mean(samples * cos(2 * pi * 1 * index / 13))
let second_im = 13 * mean(samples * sin(2 * pi * 1 * index / 13))
let third_re = 13 * mean(samples * cos(2 * pi * 5 * index / 13))
let third_im = 13 * mean(samples * sin(2 * pi * 5 * index / 13))
let fundamental = sqrt(fundamental_re^2 + fundamental_im^2)
let amplitude_mv = 2000 * fundamental / 13
let hd2_dbc = 20 * log10(sqrt(second_re^2 + second_im^2) / fundamental)
let hd3_dbc = 20 * log10(sqrt(third_re^2 + third_im^2) / fundamental)
echo "amplitude_mv = $&amplitude_mv"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"

* the parts of both bins give the sign of the third-order term
echo "fundamental_re = $&fundamental_re"
echo "fundamental_im = $&fundamental_im"
echo "third_re = $&third_re"
echo "third_im = $&third_im"
quit
.endc
.end
