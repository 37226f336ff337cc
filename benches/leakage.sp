leakage of the open summing-node switches into SA and SB
* ------------------------------------------------------------------
* leakage.sp  off-charge into the summing nodes a cycle
* ------------------------------------------------------------------

.param vdd=1.2 code=10 bit=0
.include ../circuits/bias.spice
.include ../circuits/phases.spice
.include ../circuits/sensor.spice
.include ../circuits/zoom.spice
.include ../circuits/cfb.spice
.include ../circuits/integ1.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------

VDD  vdd 0 {vdd}
IREF vdd iref 10u
RREF vdd iref 10Meg
XBIAS iref vcm pb1 pb2 nb1 nb2 icmp vdd 0 bias
XMCD icmp icmp 0 0 sg13_lv_nmos w=4u l=1u              $ comparator input diode

* ------------------------------------------------------------------
* Phases through 100 ohm, four states of 2 us
* ------------------------------------------------------------------

* P1 and P2 of a cycle with PCH low, then P1 and P2 with PCH high, in
* the order of operation and with the usual gaps. RST stays low, so the
* joint-node and C_int reset switches are open. One transient from a
* single operating point, because at slow_cold_bcs the bias block had
* no operating point in the PCH-high states on their own.
VP1  p1s  0 PWL(0 {vdd} 1980n {vdd} 1981n 0 4000n 0 4001n {vdd} 5980n {vdd} 5981n 0)
VP2  p2s  0 PWL(0 0 2000n 0 2001n {vdd} 3980n {vdd} 3981n 0 6000n 0 6001n {vdd})
VPL  pls  0 0
VPCH pchs 0 PWL(0 0 3990n 0 3991n {vdd})
VRST rsts 0 0
RP1  p1s  p1     100
RP2  p2s  p2     100
RPL  pls  pl     100
RPCH pchs pch    100
RRST rsts irst   100
RSMD rsts smode  100
RSNX rsts snext  100
RSAF rsts safter 100
RSWN rswn  0 100                 $ RSTN low, the swap flip-flops pass their inputs

XPH p1 p2 pl pch irst smode snext safter rswn k1 k1b k2 k2b kl klb ca cab cb cbb na nb rst rstb vdd 0
+ phases

* zoom code and bit from the logic's buffers
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16)}
VZ0  z0s  0 {vdd*b0}
VZ1  z1s  0 {vdd*b1}
VZ2  z2s  0 {vdd*b2}
VZ3  z3s  0 {vdd*b3}
VZ4  z4s  0 {vdd*b4}
VBIT bits 0 {vdd*bit}
VBTB btbs 0 {vdd*(1-bit)}
RZ0  z0s  z0   100
RZ1  z1s  z1   100
RZ2  z2s  z2   100
RZ3  z3s  z3   100
RZ4  z4s  z4   100
RBIT bits bitn 100
RBTB btbs bitb 100

* ------------------------------------------------------------------
* Electrodes
* ------------------------------------------------------------------

CXA ela tgt 7p
CXB elb tgt 7p
CTI tgt 0 30p
RTL tgt 0 1T
CPA ela 0 1p
CPB elb 0 1p

* ------------------------------------------------------------------
* Blocks, each onto its own held copy of SA and SB
* ------------------------------------------------------------------

XSEN ela elb sa_sen sb_sen k1 k1b k2 k2b na nb vcm vdd 0 sensor
XZOOM sa_zm sb_zm z0 z1 z2 z3 z4 k1 k1b k2 k2b na nb rst rstb vcm vdd 0 zoom
XCFB sa_fb sb_fb bitn bitb k1 k1b k2 k2b ca cab cb cbb rst rstb vcm vdd 0 cfb
XINT1 sa_int sb_int outp outn outp outn cmrst k1 k1b k2 k2b ca cab cb cbb rst rstb vcm
+ pb1 pb2 nb1 nb2 vdd 0 integ1

* summing nodes held at VDD/2; a source's current is the charge rate
* into its node
VSAS sa_sen 0 {vdd/2}
VSBS sb_sen 0 {vdd/2}
VSAZ sa_zm  0 {vdd/2}
VSBZ sb_zm  0 {vdd/2}
VSAF sa_fb  0 {vdd/2}
VSBF sb_fb  0 {vdd/2}
VSAI sa_int 0 {vdd/2}
VSBI sb_int 0 {vdd/2}

* OTA1 outputs at the peak X1 swing, CMFB node on its bias
VOUP outp 0 {vdd/2 + 0.182*vdd}
VOUN outn 0 {vdd/2 - 0.182*vdd}
VCMR cmrs 0 {vdd}
RCMR cmrs cmrst 100

* the drivers that are off leave their inner stack nodes floating
.nodeset v(xcfb.xdfa.n1)=0 v(xcfb.xdfb.p1)={vdd} v(xcfb.xdda.p1)={vdd} v(xcfb.xddb.n1)=0

.csparam code=code
.csparam bit=bit

.control
set noaskquit
save i(vsas) i(vsbs) i(vsaz) i(vsbz) i(vsaf) i(vsbf) i(vsai) i(vsbi)

* ------------------------------------------------------------------
* Input check
* ------------------------------------------------------------------

let c = code
if (c lt 0) or (c gt 31) or (c ne floor(c))
  echo "leakage: zoom code $&c is outside 0 to 31"
  quit 1
end
if (bit ne 0) and (bit ne 1)
  echo "leakage: bit must be 0 or 1"
  quit 1
end

* ------------------------------------------------------------------
* Charge in each state
* ------------------------------------------------------------------

* Each state is integrated over 480 ns from 1.5 us after its edge. At
* slow_cold_bcs the C_fb transfer and the C_int swap still carried 30
* and 540 fC 100 ns after the edge. Each charge is the integral of one
* source's current, in fC, positive into the node. States 1 and 3 are
* P1 and P2 with PCH low, states 2 and 4 with PCH high. The largest step
* is 5 ns, as in the converter decks: at the 1 ns print step the deck took
* 2.5 times as long, and leak_signal_fc moved by at most 0.0001 fC at
* typical, slow_cold and fast_hot (0.0012 to 0.0019 fC against 0.0012 to
* 0.0018 fC).
tran 1n 8000n 0 5n
let good = 0
let s = 0
while s lt 4
  let t0 = 1500n + 2000n*(2*(s eq 1) + (s eq 2) + 3*(s eq 3))
  let t1 = t0 + 480n
  let qsens_a = 1
  let qsens_b = 1
  let qzoom_a = 1
  let qzoom_b = 1
  let qcfb_a = 1
  let qcfb_b = 1
  let qint_a = 1
  let qint_b = 1
  meas tran qsens_a integ i(vsas) from=$&t0 to=$&t1
  meas tran qsens_b integ i(vsbs) from=$&t0 to=$&t1
  meas tran qzoom_a integ i(vsaz) from=$&t0 to=$&t1
  meas tran qzoom_b integ i(vsbz) from=$&t0 to=$&t1
  meas tran qcfb_a integ i(vsaf) from=$&t0 to=$&t1
  meas tran qcfb_b integ i(vsbf) from=$&t0 to=$&t1
  meas tran qint_a integ i(vsai) from=$&t0 to=$&t1
  meas tran qint_b integ i(vsbi) from=$&t0 to=$&t1
  let sens_a_fc = 1e15*qsens_a
  let sens_b_fc = 1e15*qsens_b
  let zoom_a_fc = 1e15*qzoom_a
  let zoom_b_fc = 1e15*qzoom_b
  let cfb_a_fc = 1e15*qcfb_a
  let cfb_b_fc = 1e15*qcfb_b
  let int_a_fc = 1e15*qint_a
  let int_b_fc = 1e15*qint_b
  let sum_a = sens_a_fc + zoom_a_fc + cfb_a_fc + int_a_fc
  let sum_b = sens_b_fc + zoom_b_fc + cfb_b_fc + int_b_fc
  let state = s + 1
  echo "state $&state"
  print sens_a_fc sens_b_fc zoom_a_fc zoom_b_fc cfb_a_fc cfb_b_fc int_a_fc int_b_fc sum_a sum_b
  let worst = max(abs(qsens_a), abs(qsens_b))
  let worst = max(worst, max(abs(qzoom_a), abs(qzoom_b)))
  let worst = max(worst, max(abs(qcfb_a), abs(qcfb_b)))
  let worst = max(worst, max(abs(qint_a), abs(qint_b)))
  if worst lt 0.5
    let good = good + 1
  end
  set sa$&state = "$&sum_a"
  set sb$&state = "$&sum_b"
  set sens_a$&state = "$&sens_a_fc"
  set sens_b$&state = "$&sens_b_fc"
  set zoom_a$&state = "$&zoom_a_fc"
  set zoom_b$&state = "$&zoom_b_fc"
  set cfb_a$&state = "$&cfb_a_fc"
  set cfb_b$&state = "$&cfb_b_fc"
  set int_a$&state = "$&int_a_fc"
  set int_b$&state = "$&int_b_fc"
  let s = s + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

* A cycle is one P1 state and one P2 state of the same PCH level, and
* the worse level is printed. Open-switch charge counts each pair only
* in the phase where its switches are open (sensor and zoom in P2, C_fb
* in P1) and integ1, whose reset switch is open in both. Most of the
* rest comes through closed switches from drivers and select gates that
* are off, and it reaches SA and SB alike.
let cycle_a_low = $sa1 + $sa3
let cycle_a_high = $sa2 + $sa4
let cycle_b_low = $sb1 + $sb3
let cycle_b_high = $sb2 + $sb4
let open_a_low = $sens_a3 + $zoom_a3 + $cfb_a1 + $int_a1 + $int_a3
let open_a_high = $sens_a4 + $zoom_a4 + $cfb_a2 + $int_a2 + $int_a4
let open_b_low = $sens_b3 + $zoom_b3 + $cfb_b1 + $int_b1 + $int_b3
let open_b_high = $sens_b4 + $zoom_b4 + $cfb_b2 + $int_b2 + $int_b4
print cycle_a_low cycle_a_high cycle_b_low cycle_b_high
print open_a_low open_a_high open_b_low open_b_high
let tsw_a_low = open_a_low - $int_a1 - $int_a3
let tsw_a_high = open_a_high - $int_a2 - $int_a4
let tsw_b_low = open_b_low - $int_b1 - $int_b3
let tsw_b_high = open_b_high - $int_b2 - $int_b4

* the differential part that changes sign with PCH is integrated like
* sensor charge after the swap; the rest is chopped away
let diff_low = cycle_a_low - cycle_b_low
let diff_high = cycle_a_high - cycle_b_high
if good eq 4
  let leak_sa_fc = max(abs(cycle_a_low), abs(cycle_a_high))
  let leak_sb_fc = max(abs(cycle_b_low), abs(cycle_b_high))
  let leak_open_sa_fc = max(abs(open_a_low), abs(open_a_high))
  let leak_open_sb_fc = max(abs(open_b_low), abs(open_b_high))
  let leak_tsw_sa_fc = max(abs(tsw_a_low), abs(tsw_a_high))
  let leak_tsw_sb_fc = max(abs(tsw_b_low), abs(tsw_b_high))
  let leak_diff_fc = max(abs(diff_low), abs(diff_high))
  let leak_signal_fc = abs(diff_low - diff_high)/2
  print leak_sa_fc leak_sb_fc leak_open_sa_fc leak_open_sb_fc leak_tsw_sa_fc leak_tsw_sb_fc
  print leak_diff_fc leak_signal_fc
end
.endc

.end
