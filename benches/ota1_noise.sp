ota1 input-referred noise, outputs held at VDD/2
* ------------------------------------------------------------------
* ota1_noise.sp  OTA1 input-referred noise for the converter model
* ------------------------------------------------------------------

.param vdd=1.2
.include ../circuits/bias.spice
.include ../circuits/integ1.spice

* ------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------

VDD  vdd 0 {vdd}
IREF vdd iref 10u
RREF vdd iref 10Meg
XBIAS iref vcm pb1 pb2 nb1 nb2 icmp vdd 0 bias
XMCD icmp icmp 0 0 sg13_lv_nmos w=4u l=1u              $ comparator input diode

* ------------------------------------------------------------------
* Static phases through 100 ohm, state A, K1 high, CMRST high
* ------------------------------------------------------------------

VK1   k1s   0 {vdd}
VK1B  k1bs  0 0
VK2   k2s   0 0
VK2B  k2bs  0 {vdd}
VCA   cas   0 {vdd}
VCAB  cabs  0 0
VCB   cbs   0 0
VCBB  cbbs  0 {vdd}
VRST  rsts  0 0
VRSTB rstbs 0 {vdd}
VCMR  cmrs  0 {vdd}
RK1   k1s   k1    100
RK1B  k1bs  k1b   100
RK2   k2s   k2    100
RK2B  k2bs  k2b   100
RCA   cas   ca    100
RCAB  cabs  cab   100
RCB   cbs   cb    100
RCBB  cbbs  cbb   100
RRST  rsts  rst   100
RRSTB rstbs rstb  100
RCMR  cmrs  cmrst 100

* ------------------------------------------------------------------
* Integrator with its inputs driven and its outputs held
* ------------------------------------------------------------------

* The summing nodes are driven straight from sources and the outputs
* are held at VDD/2, as the CMFB holds them, so the noise of the
* output currents, read by noiseless current-controlled sources, is
* the OTA's alone. A series resistor would add its own noise here.
XDUT sa sb outp outn outp outn cmrst k1 k1b k2 k2b ca cab cb cbb rst rstb vcm pb1 pb2 nb1 nb2 vdd 0 integ1
VCMI cmi  0   {vdd/2}
VINA sa   cmi DC 0 AC 1
VINB sb   cmi DC 0
VOP  outp 0   {vdd/2}
VON  outn 0   {vdd/2}
HOP  sensep 0 VOP 1k
HON  sensen 0 VON 1k

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

.control
set noaskquit
op
let out_cm_current_ua = 1e6*(i(vop)+i(von))/2
print out_cm_current_ua

* gain of the output currents, then noise referred to the input
ac dec 10 10 10meg
let gm_db = db(v(sensep)-v(sensen))
let gm_1k = 0
meas ac gm_1k find gm_db at=1k
set gmdb = "$&gm_1k"
* one frequency a run, since meas does not read noise plots
noise v(sensep,sensen) vina lin 1 100 100
let density = inoise_spectrum
set flicker = "$&density"
noise v(sensep,sensen) vina lin 1 300k 300k
let density = inoise_spectrum
set white = "$&density"
let n_flicker = $flicker
let n_white = $white
let gm_1k = $gmdb
if (n_white le 0) | (n_flicker le 0)
  echo "ota1_noise: no input-referred noise density was read"
  quit 1
end
let noise_white_nv = 1e9*n_white
let noise_flicker_corner_hz = 100*((n_flicker/n_white)^2 - 1)
let gm_ms = 10^(gm_1k/20)
print noise_white_nv noise_flicker_corner_hz gm_ms
.endc
.end
