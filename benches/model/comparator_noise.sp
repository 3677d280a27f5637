comparator input-referred noise estimate from the input stage

.param vcm=0.8 sag=0.2
.options sparse method=gear reltol=1e-4

VDD vdd 0 {vdd}

* integration window from the full comparator, 1 mV input
VCLK clock 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)
XSTB stb clock vdd 0 sg13g2_buf_4
VP sp 0 {vcm+0.5m}
VN sn 0 {vcm-0.5m}
RP sp inp 1k
RN sn inn 1k
XDUT inp inn stb outp outn vdd 0 comparator
XLOADP loadp outp vdd 0 sg13g2_buf_1
XLOADN loadn outn vdd 0 sg13g2_buf_1

* input stage copy at mid-integration, tail on and drains 0.2 V below the supply.
* Its sizes must follow M0 to M2 of cells/comparator.sch.
VGP gp 0 {vcm} ac 1
VGN gn 0 {vcm}
VDP dp vdd {-sag}
VDN dn vdd {-sag}
XM0 tail vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM1 dp gp tail 0 sg13_lv_nmos w=12u l=0.7u ng=1 m=1
XM2 dn gn tail 0 sg13_lv_nmos w=12u l=0.7u ng=1 m=1
HOUT out 0 poly(2) VDP VDN 0 1k -1k

.control
save v(vdd) v(stb) v(xdut.dp) v(out)
tran 2p 8n
* the window closes when D has fallen by about one NMOS threshold, where the
* latch takes over from the input pair
let half = v(vdd)[0]/2
let mark = v(vdd)[0] - 0.4
meas tran window trig v(stb) val=$&half rise=2 targ v(xdut.dp) val=$&mark fall=1 td=5n
let window_ps = 1e12*window
print window_ps

* white input-referred density at 1 GHz over the bandwidth 1/(2T) of an
* integrator open for T. The save list is cleared first because it would leave
* the noise plot empty.
delete all
noise v(out) VGP lin 3 0.5g 1.5g
setplot noise1
let density_nv = 1e9*inoise_spectrum[1]
print density_nv
let noise_uv = 1e-3*density_nv*sqrt(1/(2e-12*tran1.window_ps))
print noise_uv
.endc
.end
