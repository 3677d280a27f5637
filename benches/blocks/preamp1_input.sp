Preamp1 input capacitance on the hold node over every tap pair and the full input range

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ibias vdda ibias 50u
xbias ibias vbn vbd vdda 0 bias

* INP carries the test signal, INN and the taps are held
vinp inp_s 0 dc 0.85 ac 1
vinn inn_s 0 0.85
rinp inp_s inp 50
rinn inn_s inn 50
vrefa refa 0 0.85
vrefb refb 0 0.85

xdut inp inn refa refb outp outn vbn vdda 0 preamp1
xload outp outn loadp loadn 0 0 0 vddd vbn vbd vdda vddd 0 trim_preamp

.control
set noaskquit
set worst = 0
set worst_tap = 0
set balanced = 0

* tap pair t: REFA = 0.625 + 0.05 t, REFB = 1.075 - 0.05 t
foreach tap 0 1 2 3 4 5 6 7 8 9
  let tap_a = 0.625 + 0.05 * $tap
  let tap_b = 1.075 - 0.05 * $tap
  alter vrefa dc = tap_a
  alter vrefb dc = tap_b
  foreach input -0.4 -0.2 0 0.2 0.4
    let level_p = 0.85 + $input / 2
    let level_n = 0.85 - $input / 2
    alter vinp dc = level_p
    alter vinn dc = level_n
    ac lin 1 10e6 10e6
    let cap = abs(imag(i(vinp))) / (2 * pi * 10e6) * 1e15
    if cap > $worst
      set worst = "$&cap"
      set worst_tap = $tap
    end
  end

  * at its own crossing
  let level_p = 0.85 + (tap_a - tap_b) / 2
  let level_n = 0.85 - (tap_a - tap_b) / 2
  alter vinp dc = level_p
  alter vinn dc = level_n
  ac lin 1 10e6 10e6
  let cap = abs(imag(i(vinp))) / (2 * pi * 10e6) * 1e15
  if cap > $balanced
    set balanced = "$&cap"
  end
end
echo "cin_max_ff = $worst"
echo "cin_max_tap = $worst_tap"
echo "cin_at_crossing_max_ff = $balanced"
.endc
.end
