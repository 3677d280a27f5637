Crossing shift on the interpolation ring from the comparators' strobe kick

.param cm=0.8 swing=100m quarter=0.785398163
.options method=gear reltol=1e-4

* supplies and one strobe edge at 1 ns
VDD vdd 0 {vdd}
VSTB strobe 0 pwl(0 0 1n 0 1.05n {vdd})
XSTB stb strobe vdd 0 sg13g2_buf_16

* folder outputs through 1 kohm, one period of a sine around the loop as in
* interp_ring_tau. The control turns the pattern in half-LSB steps over one
* segment, so the zero crossings walk across eight taps as an input ramp moves them.
VTP0 stp0 0 {cm+swing*sin(0*quarter)}
RTP0 stp0 tp0 1k
VTN0 stn0 0 {cm-swing*sin(0*quarter)}
RTN0 stn0 tn0 1k
VTP8 stp8 0 {cm+swing*sin(1*quarter)}
RTP8 stp8 tp8 1k
VTN8 stn8 0 {cm-swing*sin(1*quarter)}
RTN8 stn8 tn8 1k
VTP16 stp16 0 {cm+swing*sin(2*quarter)}
RTP16 stp16 tp16 1k
VTN16 stn16 0 {cm-swing*sin(2*quarter)}
RTN16 stn16 tn16 1k
VTN24 stn24 0 {cm-swing*sin(3*quarter)}
RTN24 stn24 tn24 1k
VTP24 stp24 0 {cm+swing*sin(3*quarter)}
RTP24 stp24 tp24 1k

XRING TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 0 interp_ring

* comparators, strobed once
XC0 tp0 tn0 stb outp0 outn0 vdd 0 comparator
XC1 tp1 tn1 stb outp1 outn1 vdd 0 comparator
XC2 tp2 tn2 stb outp2 outn2 vdd 0 comparator
XC3 tp3 tn3 stb outp3 outn3 vdd 0 comparator
XC4 tp4 tn4 stb outp4 outn4 vdd 0 comparator
XC5 tp5 tn5 stb outp5 outn5 vdd 0 comparator
XC6 tp6 tn6 stb outp6 outn6 vdd 0 comparator
XC7 tp7 tn7 stb outp7 outn7 vdd 0 comparator
XC8 tp8 tn8 stb outp8 outn8 vdd 0 comparator
XC9 tp9 tn9 stb outp9 outn9 vdd 0 comparator
XC10 tp10 tn10 stb outp10 outn10 vdd 0 comparator
XC11 tp11 tn11 stb outp11 outn11 vdd 0 comparator
XC12 tp12 tn12 stb outp12 outn12 vdd 0 comparator
XC13 tp13 tn13 stb outp13 outn13 vdd 0 comparator
XC14 tp14 tn14 stb outp14 outn14 vdd 0 comparator
XC15 tp15 tn15 stb outp15 outn15 vdd 0 comparator
XC16 tp16 tn16 stb outp16 outn16 vdd 0 comparator
XC17 tp17 tn17 stb outp17 outn17 vdd 0 comparator
XC18 tp18 tn18 stb outp18 outn18 vdd 0 comparator
XC19 tp19 tn19 stb outp19 outn19 vdd 0 comparator
XC20 tp20 tn20 stb outp20 outn20 vdd 0 comparator
XC21 tp21 tn21 stb outp21 outn21 vdd 0 comparator
XC22 tp22 tn22 stb outp22 outn22 vdd 0 comparator
XC23 tp23 tn23 stb outp23 outn23 vdd 0 comparator
XC24 tp24 tn24 stb outp24 outn24 vdd 0 comparator
XC25 tp25 tn25 stb outp25 outn25 vdd 0 comparator
XC26 tp26 tn26 stb outp26 outn26 vdd 0 comparator
XC27 tp27 tn27 stb outp27 outn27 vdd 0 comparator
XC28 tp28 tn28 stb outp28 outn28 vdd 0 comparator
XC29 tp29 tn29 stb outp29 outn29 vdd 0 comparator
XC30 tp30 tn30 stb outp30 outn30 vdd 0 comparator
XC31 tp31 tn31 stb outp31 outn31 vdd 0 comparator


.control
save v(vdd) v(stb) v(tp0) v(tn0) v(tp1) v(tn1) v(tp2) v(tn2) v(tp3) v(tn3) v(tp4) v(tn4) v(tp5) v(tn5) v(tp6) v(tn6) v(tp7) v(tn7) v(tp8) v(tn8) v(tp9) v(tn9) v(tp10) v(tn10) v(tp11) v(tn11) v(tp12) v(tn12) v(tp13) v(tn13) v(tp14) v(tn14) v(tp15) v(tn15) v(tp16) v(tn16) v(tp17) v(tn17) v(tp18) v(tn18) v(tp19) v(tn19) v(tp20) v(tn20) v(tp21) v(tn21) v(tp22) v(tn22) v(tp23) v(tn23) v(tp24) v(tn24) v(tp25) v(tn25) v(tp26) v(tn26) v(tp27) v(tn27) v(tp28) v(tn28) v(tp29) v(tn29) v(tp30) v(tn30) v(tp31) v(tn31)
let quarter = 0.785398163
let lsb = quarter/8
let points = 17
let pre = vector(points*32)
let post = vector(points*32)
let m = 0
while m lt points
  let phase = 0.3 + m*lsb/2
  let a0 = 0.1*sin(phase)
  let a1 = 0.1*sin(phase + quarter)
  let a2 = 0.1*sin(phase + 2*quarter)
  let a3 = 0.1*sin(phase + 3*quarter)
  alter VTP0 dc = 0.8 + a0
  alter VTN0 dc = 0.8 - a0
  alter VTP8 dc = 0.8 + a1
  alter VTN8 dc = 0.8 - a1
  alter VTP16 dc = 0.8 + a2
  alter VTN16 dc = 0.8 - a2
  alter VTP24 dc = 0.8 + a3
  alter VTN24 dc = 0.8 - a3

  tran 10p 1.4n
  meas tran supply find v(vdd) at=0.5n
  let half = supply/2
  meas tran strobe_at when v(stb)=$&half rise=1

  * The comparators decide on the ring in the first few hundred ps after the strobe,
  * so the ring is read 200 ps after its mid-rail crossing.
  let late = strobe_at + 200p
  let tap = 0
  while tap lt 32
    let difference = v(tp{$&tap}) - v(tn{$&tap})
    meas tran before find difference at=0.95n
    meas tran after find difference at=$&late
    let pre[m*32 + tap] = before
    let post[m*32 + tap] = after
    let tap = tap + 1
  end
  let m = m + 1
end

* crossing of every tap that changes sign inside the sweep, before the strobe and
* 200 ps after it, and the shift between the two in LSB (one tap step). The sign
* follows the phase, which runs against the input on half of the ring.
let shift_max = 0
let shift_min = 0
let tap = 0
while tap lt 32
  let m = 0
  let found_pre = -1
  let found_post = -1
  while m lt points - 1
    let p0 = pre[m*32 + tap]
    let p1 = pre[(m + 1)*32 + tap]
    if p0*p1 le 0
      if p0 ne p1
        let found_pre = m + p0/(p0 - p1)
      end
    end
    let q0 = post[m*32 + tap]
    let q1 = post[(m + 1)*32 + tap]
    if q0*q1 le 0
      if q0 ne q1
        let found_post = m + q0/(q0 - q1)
      end
    end
    let m = m + 1
  end
  if found_pre ge 0
    if found_post ge 0
      let shift = (found_post - found_pre)/2
      echo "tap $&tap: crossing shift $&shift LSB"
      if shift gt shift_max
        let shift_max = shift
      end
      if shift lt shift_min
        let shift_min = shift
      end
    end
  end
  let tap = tap + 1
end
let shift_max_lsb = shift_max
let shift_min_lsb = shift_min
print shift_max_lsb shift_min_lsb
.endc
.end
