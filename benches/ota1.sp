ota1 loop gain and DC gain of the first integrator
* ------------------------------------------------------------------
* ota1.sp  integ1 loop broken at FBP and FBN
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
* Integrator and its loads
* ------------------------------------------------------------------

XDUT sa sb outp outn fbp fbn cmrst k1 k1b k2 k2b ca cab cb cbb rst rstb vcm pb1 pb2 nb1 nb2 vdd 0 integ1

* summing nodes: electrode 13 pF and zoom 6.2 pF through their
* T-switches in P1; the control block swaps in C_fb 10 pF alone (P2)
RELA sa  ela 1k
CELA ela 0   13p
RELB sb  elb 1k
CELB elb 0   13p
RZMA sa  zma 1k
CZMA zma 0   6.2p
RZMB sb  zmb 1k
CZMB zmb 0   6.2p
RFBA sa  fba 1k
CFBA fba 0   1f
RFBB sb  fbb 1k
CFBB fbb 0   1f
CPSA sa  0   0.3p                          $ switch and wire estimate
CPSB sb  0   0.3p

* outputs: adder 2 x 0.5 pF (P1) or integ2 sampling 1 pF (P2), wire 0.2 pF
COUP outp 0 1.2p
COUN outn 0 1.2p

* ------------------------------------------------------------------
* Input range copy, outputs held at VDD/2
* ------------------------------------------------------------------

* The CMFB is bypassed while CMRST is high, so in the loop above the
* input common mode settles wherever the tail and the loads balance.
* This copy holds both outputs at VDD/2, as the CMFB does in
* operation, and its differential output current gives Gm while the
* input common mode is swept.
XRNG ra rb rop ron rop ron cmrst k1 k1b k2 k2b ca cab cb cbb rst rstb vcm pb1 pb2 nb1 nb2 vdd 0 integ1
VRC  rc   0   {vdd/2}
VRDA ras  rc  DC 1m
VRDB rbs  rc  DC -1m
RRA  ras  ra  1k
RRB  rbs  rb  1k
VROP rop  0   {vdd/2}
VRON ron  0   {vdd/2}

* ------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------

* Middlebrook injection at FBP and FBN: a differential voltage source
* and a differential current source, one AC run each. The inductors
* close the loop at DC only, because the summing nodes have no other
* DC path.
VIP  xp  outp DC 0 AC 0.5
VIN  xn  outn DC 0 AC -0.5
VMP  xp  fbp  0
VMN  xn  fbn  0
IIP  0   xp   DC 0 AC 0
IIN  0   xn   DC 0 AC 0
LDCP sa  fbp  1e12
LDCN sb  fbn  1e12

.control
set noaskquit

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------

op
let out_cm_v = (v(outp)+v(outn))/2
let out_cm_error_mv = 1000*(out_cm_v-v(vcm))
let tail_v = v(xdut.xota.tail)
let tail_vsd_v = v(vdd)-tail_v
print out_cm_v out_cm_error_mv tail_v tail_vsd_v
let half_vdd = v(vdd)/2
let rlo = half_vdd-0.1
let rhi = v(vdd)-0.05
set rlo = "$&rlo"
set rhi = "$&rhi"
set rhalf = "$&half_vdd"
let xhalf = 0.182*v(vdd)
let xnhalf = -xhalf
set xpos = "$&xhalf"
set xneg = "$&xnhalf"

* ------------------------------------------------------------------
* Loop gain with P1 loads
* ------------------------------------------------------------------

* voltage injection; the OTA gain is read directly at 1 Hz
ac dec 20 1 1g
let tv = -(v(outp)-v(outn))/(v(xp)-v(xn))
let aol_db = db((v(outp)-v(outn))/(v(sa)-v(sb)))
let gain_1hz = 0
meas ac gain_1hz find aol_db at=1

* current injection, then Middlebrook's combination
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = -0.5
ac dec 20 1 1g
let ri = (i(vip)-i(vin))/(i(vmp)-i(vmn))
let t = (ac1.tv*ri-1)/(ac1.tv+ri+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop_gain.txt tdb tph
let crossing_p1 = 0
let phase_p1 = -999
meas ac crossing_p1 when tdb=0 fall=1
meas ac phase_p1 find tph when tdb=0 fall=1
if phase_p1 > 0
  let phase_p1 = phase_p1-360
end

* ------------------------------------------------------------------
* Loop gain with P2 loads
* ------------------------------------------------------------------

alter cela = 1f
alter celb = 1f
alter czma = 1f
alter czmb = 1f
alter cfba = 10p
alter cfbb = 10p
ac dec 20 1 1g
let ri = (i(vip)-i(vin))/(i(vmp)-i(vmn))
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
alter @iip[acmag] = 0
alter @iin[acmag] = 0
ac dec 20 1 1g
let tv = -(v(outp)-v(outn))/(v(xp)-v(xn))
let t = (tv*ac3.ri-1)/(tv+ac3.ri+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let crossing_p2 = 0
let phase_p2 = -999
meas ac crossing_p2 when tdb=0 fall=1
meas ac phase_p2 find tph when tdb=0 fall=1
if phase_p2 > 0
  let phase_p2 = phase_p2-360
end

* ------------------------------------------------------------------
* OTA gain at the peak X1 swing
* ------------------------------------------------------------------

* the DC offsets of the injection sources move (OUTP - OUTN) to
* +-0.364 vdd, which is 0.48 V at 1.32 V
alter vip dc = $xneg
alter vin dc = $xpos
op
let x1_pos_v = v(outp)-v(outn)
print x1_pos_v
ac lin 1 1 1
let dc_gain_x1_pos_db = db((v(outp)-v(outn))/(v(sa)-v(sb)))
print dc_gain_x1_pos_db
alter vip dc = $xpos
alter vin dc = $xneg
op
let x1_neg_v = v(outp)-v(outn)
print x1_neg_v
ac lin 1 1 1
let dc_gain_x1_neg_db = db((v(outp)-v(outn))/(v(sa)-v(sb)))
print dc_gain_x1_neg_db

* ------------------------------------------------------------------
* Input common-mode range
* ------------------------------------------------------------------

* Gm from two sweeps with the differential input at +2 mV and -2 mV
* The range ends where Gm has fallen 10% below its value at VDD/2.
dc vrc $rlo $rhi 2.5m
let iplus = i(vrop)-i(vron)
set sweep_plus = $curplot
alter vrda dc = -1m
alter vrdb dc = 1m
dc vrc $rlo $rhi 2.5m
set sweep_minus = $curplot
let gm_cm = ((i(vrop)-i(vron))-{$sweep_plus}.iplus)/4m
let gm_mid = -1
meas dc gm_mid find gm_cm at=$rhalf
let gm_fall = gm_cm/gm_mid-0.9
let cm_top = -1
meas dc cm_top when gm_fall=0 cross=last
let tail_rng_v = 0
meas dc tail_rng_v find v(xrng.xota.tail) at=$rhalf
if gm_mid > 0
  let gm_net_ms = 1000*gm_mid
  let tail_vsd_at_half_v = $&op1.v(vdd)-tail_rng_v
  print gm_net_ms tail_vsd_at_half_v
  if cm_top > $rhalf
    let input_cm_max_v = cm_top
    let input_cm_headroom_mv = 1000*(cm_top-$rhalf)
    print input_cm_max_v input_cm_headroom_mv
  end
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

if ac1.gain_1hz > 0
  let dc_gain_db = ac1.gain_1hz
  print dc_gain_db
end
if ac2.crossing_p1 > 0
  if ac2.phase_p1 > -360
    let phase_margin_p1_deg = 180+ac2.phase_p1
    let crossing_p1_mhz = ac2.crossing_p1/1e6
    print phase_margin_p1_deg crossing_p1_mhz
    if ac4.crossing_p2 > 0
      if ac4.phase_p2 > -360
        let phase_margin_p2_deg = 180+ac4.phase_p2
        let crossing_p2_mhz = ac4.crossing_p2/1e6
        print phase_margin_p2_deg crossing_p2_mhz
        * the row takes the worse of the two phases
        let phase_margin_deg = min(phase_margin_p1_deg, phase_margin_p2_deg)
        print phase_margin_deg
      end
    end
  end
end
.endc

.end
