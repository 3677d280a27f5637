Preamp1 tail current with both gates of the first pair at the lowest tap

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ibias vdda ibias 50u
xbias ibias vbn vbd vdda 0 bias

* inputs through the hold-node and ladder source resistance
vinp inp_s 0 0.85
vinn inn_s 0 0.85
vrefa refa_s 0 0.85
vrefb refb_s 0 0.85
rinp inp_s inp 50
rinn inn_s inn 50
rrefa refa_s refa 60
rrefb refb_s refb 60

* preamp1 loaded with its trim_preamp
xdut inp inn refa refb outp outn vbn vdda 0 preamp1
xload outp outn loadp loadn 0 0 0 vddd vbn vbd vdda vddd 0 trim_preamp

.options method=gear reltol=1e-4
.control
set noaskquit
op
let nominal = @n.xdut.xm5.nsg13_lv_nmos[ids]
set nominal = "$&nominal"

* E0 at full-scale low: INP and REFA at the bottom tap, INN and REFB at the top tap
alter vinp dc = 0.625
alter vrefa dc = 0.625
alter vinn dc = 1.075
alter vrefb dc = 1.075
op
let low = @n.xdut.xm5.nsg13_lv_nmos[ids]
let share = low / $nominal
let nominal_ua = $nominal * 1e6
let low_ua = low * 1e6
let low_tail_node = v(xdut.tail1)
echo "tail_nominal_ua = $&nominal_ua"
echo "tail_low_ua = $&low_ua"
echo "tail_share = $&share"
echo "tail_node_low_v = $&low_tail_node"
.endc
.end
