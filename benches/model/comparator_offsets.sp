Comparator input offsets, 16 separate instances, by bisection

.param vcm=0.8
.options method=gear reltol=1e-4

* supplies and a 250 MHz strobe through kit buffers, one for four comparators
vdd vdd 0 {vdd}
vclk clock 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)
xstb0 stb0 clock vdd 0 sg13g2_buf_4
xstb1 stb1 clock vdd 0 sg13g2_buf_4
xstb2 stb2 clock vdd 0 sg13g2_buf_4
xstb3 stb3 clock vdd 0 sg13g2_buf_4

* each comparator has its own difference source, 1 kohm a side
vdiff0 diff0 0 0
bp0 sp0 0 v={vcm} + v(diff0)/2
bn0 sn0 0 v={vcm} - v(diff0)/2
rp0 sp0 inp0 1k
rn0 sn0 inn0 1k
xdut0 inp0 inn0 stb0 outp0 outn0 vdd 0 comparator
xloadp0 loadp0 outp0 vdd 0 sg13g2_buf_1
xloadn0 loadn0 outn0 vdd 0 sg13g2_buf_1
vdiff1 diff1 0 0
bp1 sp1 0 v={vcm} + v(diff1)/2
bn1 sn1 0 v={vcm} - v(diff1)/2
rp1 sp1 inp1 1k
rn1 sn1 inn1 1k
xdut1 inp1 inn1 stb0 outp1 outn1 vdd 0 comparator
xloadp1 loadp1 outp1 vdd 0 sg13g2_buf_1
xloadn1 loadn1 outn1 vdd 0 sg13g2_buf_1
vdiff2 diff2 0 0
bp2 sp2 0 v={vcm} + v(diff2)/2
bn2 sn2 0 v={vcm} - v(diff2)/2
rp2 sp2 inp2 1k
rn2 sn2 inn2 1k
xdut2 inp2 inn2 stb0 outp2 outn2 vdd 0 comparator
xloadp2 loadp2 outp2 vdd 0 sg13g2_buf_1
xloadn2 loadn2 outn2 vdd 0 sg13g2_buf_1
vdiff3 diff3 0 0
bp3 sp3 0 v={vcm} + v(diff3)/2
bn3 sn3 0 v={vcm} - v(diff3)/2
rp3 sp3 inp3 1k
rn3 sn3 inn3 1k
xdut3 inp3 inn3 stb0 outp3 outn3 vdd 0 comparator
xloadp3 loadp3 outp3 vdd 0 sg13g2_buf_1
xloadn3 loadn3 outn3 vdd 0 sg13g2_buf_1
vdiff4 diff4 0 0
bp4 sp4 0 v={vcm} + v(diff4)/2
bn4 sn4 0 v={vcm} - v(diff4)/2
rp4 sp4 inp4 1k
rn4 sn4 inn4 1k
xdut4 inp4 inn4 stb1 outp4 outn4 vdd 0 comparator
xloadp4 loadp4 outp4 vdd 0 sg13g2_buf_1
xloadn4 loadn4 outn4 vdd 0 sg13g2_buf_1
vdiff5 diff5 0 0
bp5 sp5 0 v={vcm} + v(diff5)/2
bn5 sn5 0 v={vcm} - v(diff5)/2
rp5 sp5 inp5 1k
rn5 sn5 inn5 1k
xdut5 inp5 inn5 stb1 outp5 outn5 vdd 0 comparator
xloadp5 loadp5 outp5 vdd 0 sg13g2_buf_1
xloadn5 loadn5 outn5 vdd 0 sg13g2_buf_1
vdiff6 diff6 0 0
bp6 sp6 0 v={vcm} + v(diff6)/2
bn6 sn6 0 v={vcm} - v(diff6)/2
rp6 sp6 inp6 1k
rn6 sn6 inn6 1k
xdut6 inp6 inn6 stb1 outp6 outn6 vdd 0 comparator
xloadp6 loadp6 outp6 vdd 0 sg13g2_buf_1
xloadn6 loadn6 outn6 vdd 0 sg13g2_buf_1
vdiff7 diff7 0 0
bp7 sp7 0 v={vcm} + v(diff7)/2
bn7 sn7 0 v={vcm} - v(diff7)/2
rp7 sp7 inp7 1k
rn7 sn7 inn7 1k
xdut7 inp7 inn7 stb1 outp7 outn7 vdd 0 comparator
xloadp7 loadp7 outp7 vdd 0 sg13g2_buf_1
xloadn7 loadn7 outn7 vdd 0 sg13g2_buf_1
vdiff8 diff8 0 0
bp8 sp8 0 v={vcm} + v(diff8)/2
bn8 sn8 0 v={vcm} - v(diff8)/2
rp8 sp8 inp8 1k
rn8 sn8 inn8 1k
xdut8 inp8 inn8 stb2 outp8 outn8 vdd 0 comparator
xloadp8 loadp8 outp8 vdd 0 sg13g2_buf_1
xloadn8 loadn8 outn8 vdd 0 sg13g2_buf_1
vdiff9 diff9 0 0
bp9 sp9 0 v={vcm} + v(diff9)/2
bn9 sn9 0 v={vcm} - v(diff9)/2
rp9 sp9 inp9 1k
rn9 sn9 inn9 1k
xdut9 inp9 inn9 stb2 outp9 outn9 vdd 0 comparator
xloadp9 loadp9 outp9 vdd 0 sg13g2_buf_1
xloadn9 loadn9 outn9 vdd 0 sg13g2_buf_1
vdiff10 diff10 0 0
bp10 sp10 0 v={vcm} + v(diff10)/2
bn10 sn10 0 v={vcm} - v(diff10)/2
rp10 sp10 inp10 1k
rn10 sn10 inn10 1k
xdut10 inp10 inn10 stb2 outp10 outn10 vdd 0 comparator
xloadp10 loadp10 outp10 vdd 0 sg13g2_buf_1
xloadn10 loadn10 outn10 vdd 0 sg13g2_buf_1
vdiff11 diff11 0 0
bp11 sp11 0 v={vcm} + v(diff11)/2
bn11 sn11 0 v={vcm} - v(diff11)/2
rp11 sp11 inp11 1k
rn11 sn11 inn11 1k
xdut11 inp11 inn11 stb2 outp11 outn11 vdd 0 comparator
xloadp11 loadp11 outp11 vdd 0 sg13g2_buf_1
xloadn11 loadn11 outn11 vdd 0 sg13g2_buf_1
vdiff12 diff12 0 0
bp12 sp12 0 v={vcm} + v(diff12)/2
bn12 sn12 0 v={vcm} - v(diff12)/2
rp12 sp12 inp12 1k
rn12 sn12 inn12 1k
xdut12 inp12 inn12 stb3 outp12 outn12 vdd 0 comparator
xloadp12 loadp12 outp12 vdd 0 sg13g2_buf_1
xloadn12 loadn12 outn12 vdd 0 sg13g2_buf_1
vdiff13 diff13 0 0
bp13 sp13 0 v={vcm} + v(diff13)/2
bn13 sn13 0 v={vcm} - v(diff13)/2
rp13 sp13 inp13 1k
rn13 sn13 inn13 1k
xdut13 inp13 inn13 stb3 outp13 outn13 vdd 0 comparator
xloadp13 loadp13 outp13 vdd 0 sg13g2_buf_1
xloadn13 loadn13 outn13 vdd 0 sg13g2_buf_1
vdiff14 diff14 0 0
bp14 sp14 0 v={vcm} + v(diff14)/2
bn14 sn14 0 v={vcm} - v(diff14)/2
rp14 sp14 inp14 1k
rn14 sn14 inn14 1k
xdut14 inp14 inn14 stb3 outp14 outn14 vdd 0 comparator
xloadp14 loadp14 outp14 vdd 0 sg13g2_buf_1
xloadn14 loadn14 outn14 vdd 0 sg13g2_buf_1
vdiff15 diff15 0 0
bp15 sp15 0 v={vcm} + v(diff15)/2
bn15 sn15 0 v={vcm} - v(diff15)/2
rp15 sp15 inp15 1k
rn15 sn15 inn15 1k
xdut15 inp15 inn15 stb3 outp15 outn15 vdd 0 comparator
xloadp15 loadp15 outp15 vdd 0 sg13g2_buf_1
xloadn15 loadn15 outn15 vdd 0 sg13g2_buf_1

.control
set noaskquit
* Nine halvings of +-64 mV for every comparator at once. Each step runs three strobes
* and reads the last. The second strobe still reads about 0.4 mV nearer zero, a trace
* of the start-up state.
let low0 = -64m
let high0 = 64m
let low1 = -64m
let high1 = 64m
let low2 = -64m
let high2 = 64m
let low3 = -64m
let high3 = 64m
let low4 = -64m
let high4 = 64m
let low5 = -64m
let high5 = 64m
let low6 = -64m
let high6 = 64m
let low7 = -64m
let high7 = 64m
let low8 = -64m
let high8 = 64m
let low9 = -64m
let high9 = 64m
let low10 = -64m
let high10 = 64m
let low11 = -64m
let high11 = 64m
let low12 = -64m
let high12 = 64m
let low13 = -64m
let high13 = 64m
let low14 = -64m
let high14 = 64m
let low15 = -64m
let high15 = 64m
let step = 0
while step < 9
  let middle0 = (low0 + high0)/2
  alter vdiff0 dc = middle0
  let middle1 = (low1 + high1)/2
  alter vdiff1 dc = middle1
  let middle2 = (low2 + high2)/2
  alter vdiff2 dc = middle2
  let middle3 = (low3 + high3)/2
  alter vdiff3 dc = middle3
  let middle4 = (low4 + high4)/2
  alter vdiff4 dc = middle4
  let middle5 = (low5 + high5)/2
  alter vdiff5 dc = middle5
  let middle6 = (low6 + high6)/2
  alter vdiff6 dc = middle6
  let middle7 = (low7 + high7)/2
  alter vdiff7 dc = middle7
  let middle8 = (low8 + high8)/2
  alter vdiff8 dc = middle8
  let middle9 = (low9 + high9)/2
  alter vdiff9 dc = middle9
  let middle10 = (low10 + high10)/2
  alter vdiff10 dc = middle10
  let middle11 = (low11 + high11)/2
  alter vdiff11 dc = middle11
  let middle12 = (low12 + high12)/2
  alter vdiff12 dc = middle12
  let middle13 = (low13 + high13)/2
  alter vdiff13 dc = middle13
  let middle14 = (low14 + high14)/2
  alter vdiff14 dc = middle14
  let middle15 = (low15 + high15)/2
  alter vdiff15 dc = middle15
  save v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7) v(outp8) v(outn8) v(outp9) v(outn9) v(outp10) v(outn10) v(outp11) v(outn11) v(outp12) v(outn12) v(outp13) v(outn13) v(outp14) v(outn14) v(outp15) v(outn15)
  tran 5p 11.5n
  meas tran positive find v(outp0) at=11.4n
  meas tran negative find v(outn0) at=11.4n
  if positive > negative
    let high0 = middle0
  else
    let low0 = middle0
  end
  meas tran positive find v(outp1) at=11.4n
  meas tran negative find v(outn1) at=11.4n
  if positive > negative
    let high1 = middle1
  else
    let low1 = middle1
  end
  meas tran positive find v(outp2) at=11.4n
  meas tran negative find v(outn2) at=11.4n
  if positive > negative
    let high2 = middle2
  else
    let low2 = middle2
  end
  meas tran positive find v(outp3) at=11.4n
  meas tran negative find v(outn3) at=11.4n
  if positive > negative
    let high3 = middle3
  else
    let low3 = middle3
  end
  meas tran positive find v(outp4) at=11.4n
  meas tran negative find v(outn4) at=11.4n
  if positive > negative
    let high4 = middle4
  else
    let low4 = middle4
  end
  meas tran positive find v(outp5) at=11.4n
  meas tran negative find v(outn5) at=11.4n
  if positive > negative
    let high5 = middle5
  else
    let low5 = middle5
  end
  meas tran positive find v(outp6) at=11.4n
  meas tran negative find v(outn6) at=11.4n
  if positive > negative
    let high6 = middle6
  else
    let low6 = middle6
  end
  meas tran positive find v(outp7) at=11.4n
  meas tran negative find v(outn7) at=11.4n
  if positive > negative
    let high7 = middle7
  else
    let low7 = middle7
  end
  meas tran positive find v(outp8) at=11.4n
  meas tran negative find v(outn8) at=11.4n
  if positive > negative
    let high8 = middle8
  else
    let low8 = middle8
  end
  meas tran positive find v(outp9) at=11.4n
  meas tran negative find v(outn9) at=11.4n
  if positive > negative
    let high9 = middle9
  else
    let low9 = middle9
  end
  meas tran positive find v(outp10) at=11.4n
  meas tran negative find v(outn10) at=11.4n
  if positive > negative
    let high10 = middle10
  else
    let low10 = middle10
  end
  meas tran positive find v(outp11) at=11.4n
  meas tran negative find v(outn11) at=11.4n
  if positive > negative
    let high11 = middle11
  else
    let low11 = middle11
  end
  meas tran positive find v(outp12) at=11.4n
  meas tran negative find v(outn12) at=11.4n
  if positive > negative
    let high12 = middle12
  else
    let low12 = middle12
  end
  meas tran positive find v(outp13) at=11.4n
  meas tran negative find v(outn13) at=11.4n
  if positive > negative
    let high13 = middle13
  else
    let low13 = middle13
  end
  meas tran positive find v(outp14) at=11.4n
  meas tran negative find v(outn14) at=11.4n
  if positive > negative
    let high14 = middle14
  else
    let low14 = middle14
  end
  meas tran positive find v(outp15) at=11.4n
  meas tran negative find v(outn15) at=11.4n
  if positive > negative
    let high15 = middle15
  else
    let low15 = middle15
  end
  destroy all
  let step = step + 1
end

let offset = 1e3*(low0 + high0)/2
echo "comparator_0_mv = $&offset"
let offset = 1e3*(low1 + high1)/2
echo "comparator_1_mv = $&offset"
let offset = 1e3*(low2 + high2)/2
echo "comparator_2_mv = $&offset"
let offset = 1e3*(low3 + high3)/2
echo "comparator_3_mv = $&offset"
let offset = 1e3*(low4 + high4)/2
echo "comparator_4_mv = $&offset"
let offset = 1e3*(low5 + high5)/2
echo "comparator_5_mv = $&offset"
let offset = 1e3*(low6 + high6)/2
echo "comparator_6_mv = $&offset"
let offset = 1e3*(low7 + high7)/2
echo "comparator_7_mv = $&offset"
let offset = 1e3*(low8 + high8)/2
echo "comparator_8_mv = $&offset"
let offset = 1e3*(low9 + high9)/2
echo "comparator_9_mv = $&offset"
let offset = 1e3*(low10 + high10)/2
echo "comparator_10_mv = $&offset"
let offset = 1e3*(low11 + high11)/2
echo "comparator_11_mv = $&offset"
let offset = 1e3*(low12 + high12)/2
echo "comparator_12_mv = $&offset"
let offset = 1e3*(low13 + high13)/2
echo "comparator_13_mv = $&offset"
let offset = 1e3*(low14 + high14)/2
echo "comparator_14_mv = $&offset"
let offset = 1e3*(low15 + high15)/2
echo "comparator_15_mv = $&offset"
.endc
.end
