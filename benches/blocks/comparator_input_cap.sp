comparator input capacitance in both phases, from the charge of small input steps

.param vcm=0.8 dv=0
.options method=gear reltol=1e-4

* supplies; strobe high from 1 to 5 ns, low from 5 to 9 ns
VDD vdd 0 {vdd}
VCLK clock 0 pulse(0 {vdd} 1n 40p 40p 3.96n 8n)
XSTB stb clock vdd 0 sg13g2_buf_4

* +1 mV for a defined decision, then steps of dv (set in the second run): differential at
* 2.5 and 6.5 ns, common mode at 3.5 and 7.5 ns, each well after its strobe edge. The
* sources drive the inputs directly, so their charge is the comparator's alone.
VP inp 0 pwl(0 {vcm+0.5m} 2.5n {vcm+0.5m} 2.52n {vcm+0.5m+dv/2} 3.5n {vcm+0.5m+dv/2}
+ 3.52n {vcm+0.5m+dv} 6.5n {vcm+0.5m+dv} 6.52n {vcm+0.5m+dv/2} 7.5n {vcm+0.5m+dv/2} 7.52n {vcm+0.5m})
VN inn 0 pwl(0 {vcm-0.5m} 2.5n {vcm-0.5m} 2.52n {vcm-0.5m-dv/2} 3.5n {vcm-0.5m-dv/2}
+ 3.52n {vcm-0.5m} 6.5n {vcm-0.5m} 6.52n {vcm-0.5m+dv/2} 7.5n {vcm-0.5m+dv/2} 7.52n {vcm-0.5m})

XDUT inp inn stb outp outn vdd 0 comparator
XLOADP loadp outp vdd 0 sg13g2_buf_1
XLOADN loadn outn vdd 0 sg13g2_buf_1

.control
save v(inp) i(vp) v(outp) v(outn)

* The internal nodes keep drawing input current for over 1 ns after each strobe edge,
* so every charge is taken against a second run without the steps.
foreach run 1 2
  if $run = 2
    alterparam dv=10m
    reset
  end
  tran 2p 9n
  foreach mark 25 35 65 75
    let begin = $mark*100p - 50p
    let finish = $mark*100p + 950p
    meas tran before find v(inp) at=$&begin
    meas tran after find v(inp) at=$&finish
    meas tran charge integ i(vp) from=$&begin to=$&finish
    let move_$mark = after - before
    let charge_$mark = charge
  end
end

* capacitance at INP per volt of its own move; tran1 is flat, tran2 stepped
let cin_diff_compare_ff = -1e15*(tran2.charge_25 - tran1.charge_25)/move_25
let cin_cm_compare_ff = -1e15*(tran2.charge_35 - tran1.charge_35)/move_35
let cin_diff_reset_ff = -1e15*(tran2.charge_65 - tran1.charge_65)/move_65
let cin_cm_reset_ff = -1e15*(tran2.charge_75 - tran1.charge_75)/move_75
print cin_diff_compare_ff cin_cm_compare_ff cin_diff_reset_ff cin_cm_reset_ff

* the decision must be held through both phases
meas tran held_outp find v(outp) at=8.9n
meas tran held_outn find v(outn) at=8.9n
let held_v = held_outp - held_outn
print held_v
.endc
.end
