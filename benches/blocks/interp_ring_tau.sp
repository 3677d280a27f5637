interp_ring time constant and folder swing kept at the nodes

.param cm=0.8 step=50m
.param swing=100m phase=0.3 quarter=0.785398163
.options method=gear reltol=1e-4

* supplies and the strobe, low for reset until the control raises it
VDD vdd 0 {vdd}
VSTB strobe 0 0
XSTB stb strobe vdd 0 sg13g2_buf_4

* folder outputs, 1 kohm each, common-mode step at 1 ns. The levels follow one
* period of a sine around the loop, the shape a mid-scale input gives, and F3
* reaches TP24 from its OUTN.
VCM step 0 pwl(0 0 1n 0 1.02n {step})
VTP0 stp0 step {cm+swing*sin(phase)}
RTP0 stp0 tp0 1k
VTN0 stn0 step {cm-swing*sin(phase)}
RTN0 stn0 tn0 1k
VTP8 stp8 step {cm+swing*sin(phase+quarter)}
RTP8 stp8 tp8 1k
VTN8 stn8 step {cm-swing*sin(phase+quarter)}
RTN8 stn8 tn8 1k
VTP16 stp16 step {cm+swing*sin(phase+2*quarter)}
RTP16 stp16 tp16 1k
VTN16 stn16 step {cm-swing*sin(phase+2*quarter)}
RTN16 stn16 tn16 1k
VTN24 stn24 step {cm-swing*sin(phase+3*quarter)}
RTN24 stn24 tn24 1k
VTP24 stp24 step {cm+swing*sin(phase+3*quarter)}
RTP24 stp24 tp24 1k

XRING TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 0 interp_ring

* comparators held in reset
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
save v(vdd) v(stp0) v(stn0) v(stp8) v(stn8) v(stp16) v(stn16) v(stp24) v(stn24) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tp16) v(tp17) v(tp18) v(tp19) v(tp20) v(tp21) v(tp22) v(tp23) v(tp24) v(tp25) v(tp26) v(tp27) v(tp28) v(tp29) v(tp30) v(tp31) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15) v(tn16) v(tn17) v(tn18) v(tn19) v(tn20) v(tn21) v(tn22) v(tn23) v(tn24) v(tn25) v(tn26) v(tn27) v(tn28) v(tn29) v(tn30) v(tn31)

* The ring is graded, so taps no longer sit on the straight line between folder nodes.
* front_static measures its static crossings on the real folders.
op

* folder swing left at the ring nodes by the 1 kohm sources
let swing_f0 = (v(tp0) - v(tn0))/(v(stp0) - v(stn0))
let swing_f1 = (v(tp8) - v(tn8))/(v(stp8) - v(stn8))
let swing_f2 = (v(tp16) - v(tn16))/(v(stp16) - v(stn16))
let swing_f3 = (v(tp24) - v(tn24))/(v(stp24) - v(stn24))
print swing_f0 swing_f1 swing_f2 swing_f3

* 63% time of every tap after the source edge, in ps, first with the comparators in reset
* and then with the strobe held high, where their input pairs are on
let level = v(vdd)
set level = "$&level"
let tau_max = 0
foreach phase 0 1
  if $phase = 1
    alter VSTB dc = $level
  end
  tran 2p 3n
  let tau_phase = 0
  foreach tap tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
    meas tran before find v($tap) at=0.95n
    meas tran after find v($tap) at=2.95n
    let target = before + 0.632*(after - before)
    meas tran crossing when v($tap)=$&target cross=1 td=1n
    let tau_$tap = 1e12*(crossing - 1.01n)
    if tau_$tap > tau_phase
      let tau_phase = tau_$tap
    end
  end
  if $phase = 0
    let tau_max_reset = tau_phase
    print tau_tp0 tau_tp4 tau_max_reset
  else
    let tau_max_compare = tau_phase
    print tau_tp0 tau_tp4 tau_max_compare
  end
  if tau_phase > tau_max
    let tau_max = tau_phase
  end
end
print tau_max
.endc
.end
