Static transitions of the front, from slow sweeps onto the ring taps

.include $ROOT/spice/hoofold_core.spice
.include $ROOT/spice/comparator_load.spice

* supplies and references
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vreft reft_source 0 1.075
rreft reft_source REFT 1
vrefb refb_source 0 0.625
rrefb refb_source REFB 1
ibias VDDA IBIAS 50u

* clock high for the operating point, so every bootstrap is charged in hold, then low,
* so the hold nodes track
vclk clk_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rclk clk_source CLK 50

* input: 100 ohm differential source around 0.85 V; vhalf sets half the difference
vcm cm 0 0.85
vhalf inp_source cm pwl(0 -0.198 6n -0.198 402n 0.198)
einn inn_source cm inp_source cm -1
rinp inp_source INP 50
rinn inn_source INN 50

* every trim code at 8, calibration off, through 1 kohm
vtrim0 trim0_source 0 0
rtrim0 trim0_source TRIM0 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source TRIM1 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source TRIM2 1k
vtrim3 trim3_source 0 {vdd}
rtrim3 trim3_source TRIM3 1k
vtrim4 trim4_source 0 0
rtrim4 trim4_source TRIM4 1k
vtrim5 trim5_source 0 0
rtrim5 trim5_source TRIM5 1k
vtrim6 trim6_source 0 0
rtrim6 trim6_source TRIM6 1k
vtrim7 trim7_source 0 {vdd}
rtrim7 trim7_source TRIM7 1k
vtrim8 trim8_source 0 0
rtrim8 trim8_source TRIM8 1k
vtrim9 trim9_source 0 0
rtrim9 trim9_source TRIM9 1k
vtrim10 trim10_source 0 0
rtrim10 trim10_source TRIM10 1k
vtrim11 trim11_source 0 {vdd}
rtrim11 trim11_source TRIM11 1k
vtrim12 trim12_source 0 0
rtrim12 trim12_source TRIM12 1k
vtrim13 trim13_source 0 0
rtrim13 trim13_source TRIM13 1k
vtrim14 trim14_source 0 0
rtrim14 trim14_source TRIM14 1k
vtrim15 trim15_source 0 {vdd}
rtrim15 trim15_source TRIM15 1k
vtrim16 trim16_source 0 0
rtrim16 trim16_source TRIM16 1k
vtrim17 trim17_source 0 0
rtrim17 trim17_source TRIM17 1k
vtrim18 trim18_source 0 0
rtrim18 trim18_source TRIM18 1k
vtrim19 trim19_source 0 {vdd}
rtrim19 trim19_source TRIM19 1k
vtrim20 trim20_source 0 0
rtrim20 trim20_source TRIM20 1k
vtrim21 trim21_source 0 0
rtrim21 trim21_source TRIM21 1k
vtrim22 trim22_source 0 0
rtrim22 trim22_source TRIM22 1k
vtrim23 trim23_source 0 {vdd}
rtrim23 trim23_source TRIM23 1k
vtrim24 trim24_source 0 0
rtrim24 trim24_source TRIM24 1k
vtrim25 trim25_source 0 0
rtrim25 trim25_source TRIM25 1k
vtrim26 trim26_source 0 0
rtrim26 trim26_source TRIM26 1k
vtrim27 trim27_source 0 {vdd}
rtrim27 trim27_source TRIM27 1k
vtrim28 trim28_source 0 0
rtrim28 trim28_source TRIM28 1k
vtrim29 trim29_source 0 0
rtrim29 trim29_source TRIM29 1k
vtrim30 trim30_source 0 0
rtrim30 trim30_source TRIM30 1k
vtrim31 trim31_source 0 {vdd}
rtrim31 trim31_source TRIM31 1k
rcal_en CAL_EN 0 1k
rcal_sel0 CAL_SEL0 0 1k
rcal_sel1 CAL_SEL1 0 1k
rcal_sel2 CAL_SEL2 0 1k

xfront INP INN REFT REFB IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9
+ TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25
+ TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2 TP0 TP1 TP2 TP3 TP4 TP5
+ TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21
+ TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 TN0 TN1 TN2 TN3 TN4 TN5
+ TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21
+ TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 ACP ACN STB VDDA VDDD 0 hoofold_front

* comparator input stages on the taps and the coarse preamp
xload0 TP0 TN0 VDDD 0 comparator_load
xload1 TP1 TN1 VDDD 0 comparator_load
xload2 TP2 TN2 VDDD 0 comparator_load
xload3 TP3 TN3 VDDD 0 comparator_load
xload4 TP4 TN4 VDDD 0 comparator_load
xload5 TP5 TN5 VDDD 0 comparator_load
xload6 TP6 TN6 VDDD 0 comparator_load
xload7 TP7 TN7 VDDD 0 comparator_load
xload8 TP8 TN8 VDDD 0 comparator_load
xload9 TP9 TN9 VDDD 0 comparator_load
xload10 TP10 TN10 VDDD 0 comparator_load
xload11 TP11 TN11 VDDD 0 comparator_load
xload12 TP12 TN12 VDDD 0 comparator_load
xload13 TP13 TN13 VDDD 0 comparator_load
xload14 TP14 TN14 VDDD 0 comparator_load
xload15 TP15 TN15 VDDD 0 comparator_load
xload16 TP16 TN16 VDDD 0 comparator_load
xload17 TP17 TN17 VDDD 0 comparator_load
xload18 TP18 TN18 VDDD 0 comparator_load
xload19 TP19 TN19 VDDD 0 comparator_load
xload20 TP20 TN20 VDDD 0 comparator_load
xload21 TP21 TN21 VDDD 0 comparator_load
xload22 TP22 TN22 VDDD 0 comparator_load
xload23 TP23 TN23 VDDD 0 comparator_load
xload24 TP24 TN24 VDDD 0 comparator_load
xload25 TP25 TN25 VDDD 0 comparator_load
xload26 TP26 TN26 VDDD 0 comparator_load
xload27 TP27 TN27 VDDD 0 comparator_load
xload28 TP28 TN28 VDDD 0 comparator_load
xload29 TP29 TN29 VDDD 0 comparator_load
xload30 TP30 TN30 VDDD 0 comparator_load
xload31 TP31 TN31 VDDD 0 comparator_load
xload_coarse ACP ACN VDDD 0 comparator_load

.options method=gear reltol=1e-4 klu rshunt=1e9
.control
set noaskquit
save v(inp_source) v(cm) v(TP0) v(TN0) v(TP1) v(TN1) v(TP2) v(TN2) v(TP3) v(TN3) v(TP4) v(TN4) v(TP5) v(TN5) v(TP6) v(TN6) v(TP7) v(TN7)
+ v(TP8) v(TN8) v(TP9) v(TN9) v(TP10) v(TN10) v(TP11) v(TN11) v(TP12) v(TN12) v(TP13) v(TN13) v(TP14) v(TN14) v(TP15) v(TN15)
+ v(TP16) v(TN16) v(TP17) v(TN17) v(TP18) v(TN18) v(TP19) v(TN19) v(TP20) v(TN20) v(TP21) v(TN21) v(TP22) v(TN22) v(TP23) v(TN23)
+ v(TP24) v(TN24) v(TP25) v(TN25) v(TP26) v(TN26) v(TP27) v(TN27) v(TP28) v(TN28) v(TP29) v(TN29) v(TP30) v(TN30) v(TP31) v(TN31)

* Two sweeps of half the difference at 1 mV a nanosecond, up from -198 mV and down from
* +198 mV, with the clock stopped in track. Each crossing is the mean of the two, which
* cancels the chain's lag. A DC sweep cannot be used here, because in track the bootstrap
* capacitors of track_hold float and the DC solution has no defined switch gate. The sweep
* runs 8.5 mV past crossings 1 and 63. Past both ends the circle goes on through the edge
* preamps. Comparators 0 to 27 take their last fall going up, because the fall of crossing
* -1 (comparator 27) lies below -400 mV. Crossing 0, where the coarse bit splits the
* circle, is never counted.
let crossing = vector(64) * 0
let slope = vector(64)
let up_crossing = vector(64)
let pass = 0
while pass lt 2
  if pass eq 1
    alter @vhalf[pwl] = [ 0 0.198 6n 0.198 402n -0.198 ]
  end
  tran 5p 402n 0 4n
  let vin = v(inp_source) - v(cm)

  * comparator i sees crossings j = (i + 4) mod 32 and j + 32; 28 to 31 fall at the first
  let comparator = 0
  while comparator lt 32
    let first = comparator + 4 - 32 * floor((comparator + 4) / 32)
    let difference = v(TP{$&comparator}) - v(TN{$&comparator})
    let gain = deriv(difference) / 2e6
    let at_first = 1
    let at_second = 1
    if pass eq 0
      if comparator lt 28
        meas tran at_first find vin when difference=0 rise=1 td=6n
        meas tran at_second find vin when difference=0 fall=last
        meas tran slope_first find gain when difference=0 rise=1 td=6n
        meas tran slope_second find gain when difference=0 fall=last
      else
        meas tran at_second find vin when difference=0 rise=1 td=6n
        meas tran slope_second find gain when difference=0 rise=1 td=6n
        if comparator gt 28
          meas tran at_first find vin when difference=0 fall=1 td=6n
          meas tran slope_first find gain when difference=0 fall=1 td=6n
        end
      end
    else
      if comparator lt 28
        meas tran at_first find vin when difference=0 fall=last
        meas tran at_second find vin when difference=0 rise=1 td=6n
      else
        meas tran at_second find vin when difference=0 fall=last
        if comparator gt 28
          meas tran at_first find vin when difference=0 rise=last
        end
      end
    end
    if comparator ne 28
      if abs(at_first) gt 0.5
        echo "error: no crossing $&first on comparator $&comparator"
      end
      let crossing[first] = crossing[first] + 1000 * at_first
      if pass eq 0
        let up_crossing[first] = 2000 * at_first
        let slope[first] = abs(slope_first)
      end
    end
    if abs(at_second) gt 0.5
      echo "error: no second crossing on comparator $&comparator"
    end
    let crossing[first + 32] = crossing[first + 32] + 1000 * at_second
    if pass eq 0
      let up_crossing[first + 32] = 2000 * at_second
      let slope[first + 32] = abs(slope_second)
    end
    let comparator = comparator + 1
  end
  let pass = pass + 1
end

* half the difference between the two passes, largest over the transitions
let lag = vector(63)
let j = 0
while j lt 63
  let lag[j] = abs(up_crossing[j + 1] - crossing[j + 1])
  let j = j + 1
end
let sweep_lag_mv = vecmax(lag)
echo "sweep_lag_mv = $&sweep_lag_mv"

* transitions 1 to 63 against their least-squares line, in LSB of that line
let index = vector(63) + 1
let transition = vector(63)
let ring_slope = vector(63)
let j = 0
while j lt 63
  let transition[j] = crossing[j + 1]
  let ring_slope[j] = slope[j + 1]
  let j = j + 1
end

* a transition more than two LSB from its place means a crossing was taken from the wrong fold
let misplaced = vecmax(abs(transition + 400 - 12.5 * index))
if misplaced gt 25
  echo "error: a transition lies $&misplaced mV from its place"
end
let index_mean = mean(index)
let transition_mean = mean(transition)
let lsb_fit = mean((index - index_mean) * (transition - transition_mean)) / mean((index - index_mean) ^ 2)
let inl = (transition - transition_mean - lsb_fit * (index - index_mean)) / lsb_fit
let width = vector(62)
let j = 0
while j lt 62
  let width[j] = transition[j + 1] - transition[j]
  let j = j + 1
end
let dnl = width / lsb_fit - 1

let inl_max_lsb = vecmax(inl)
let inl_min_lsb = vecmin(inl)
let dnl_max_lsb = vecmax(dnl)
let dnl_min_lsb = vecmin(dnl)
let ring_slope_min = vecmin(ring_slope)
let ring_slope_max = vecmax(ring_slope)
let lsb_fit_mv = lsb_fit
let offset_fit_mv = transition_mean - lsb_fit * index_mean + 400
echo "inl_max_lsb = $&inl_max_lsb"
echo "inl_min_lsb = $&inl_min_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "ring_slope_min = $&ring_slope_min"
echo "ring_slope_max = $&ring_slope_max"
echo "lsb_fit_mv = $&lsb_fit_mv"
echo "offset_fit_mv = $&offset_fit_mv"

* each transition, for reading the pattern
let j = 0
while j lt 63
  let number = j + 1
  let value = transition[j]
  let error = inl[j]
  let gain_here = ring_slope[j]
  echo "transition $&number: $&value mV, inl $&error LSB, slope $&gain_here"
  let j = j + 1
end
.endc
.end
