loops bench: PB1 servo with the converter's loads, and the four gain boosters
* ------------------------------------------------------------------
* loops.sp  local loops of the bias and both OTAs
* ------------------------------------------------------------------

.param vdd=1.2

.include ../circuits/bias.spice
.include ../circuits/integ1.spice
.include ../circuits/integ2.spice

* ------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------

VDD  vdd 0 {vdd}
IREF vdd iref 10u
RREF vdd iref 10Meg
XMCD icmp icmp 0 0 sg13_lv_nmos w=4u l=1u              $ comparator input diode
ISRF vdd irs 10u
RSRF vdd irs 10Meg
XSCD ics ics 0 0 sg13_lv_nmos w=4u l=1u                $ comparator input diode

* ------------------------------------------------------------------
* PB1 servo, broken at the gate of XA1
* ------------------------------------------------------------------

* Every path of the servo loop, through the replica and through XCM,
* reaches the servo at the gate of XA1 and nowhere else. PB1 carries
* what it carries in the converter: both integrators whole, integ1 as
* drawn, in P1 of state A with CMRST low.
XSRF irs  vcs pb2s nb1s nb2s ics n0s vdd 0 bias_ref
XSRP ros  pb1s pb2s nb1s nb2s vcs vdd 0 bias_replica
XSSV sns  ros vcs pb1s n0s vdd 0 bias_servo

XSI1 s1a s1b x1p x1n x1p x1n 0 k1 k1b k2 k2b ca cab cb cbb rst rstb vcs pb1s pb2s nb1s nb2s vdd 0
+ integ1
XSI2 x1p x1n x2p x2n x2p x2n 0 k1 k1b k2 k2b ca cab cb cbb rst rstb vcs pb1s pb2s nb1s nb2s vdd 0
+ integ2

* static P1 in state A through 100 ohm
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

* summing nodes: electrode and zoom through their T-switches, wire
RS1A s1a e1a 1k
CS1A e1a 0   19.2p                         $ electrode 13 pF and zoom 6.2 pF
RS1B s1b e1b 1k
CS1B e1b 0   19.2p
CW1A s1a 0   0.05p
CW1B s1b 0   0.05p

* outputs: adder and wire
CX1P x1p 0   1.03p
CX1N x1n 0   1.03p
CX2P x2p 0   0.52p
CX2N x2n 0   0.52p

* The summing nodes and the CMFB nodes have no DC path in a static
* phase. These inductors give them the one they have on average in
* operation (C_int across each OTA, CMC at PB1 when the outputs sit at
* VCM) and are open at every frequency of the loop.
LS1A s1a     x1p  1e12
LS1B s1b     x1n  1e12
LS2A xsi2.sp x2p  1e12
LS2B xsi2.sn x2n  1e12
LC1  xsi1.cmc pb1s 1e12
LC2  xsi2.cmc pb1s 1e12

* At slow_cold the operating point is found only from outputs near VCM
.nodeset v(ros)={vdd/2} v(x1p)={vdd/2} v(x1n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2}

* ------------------------------------------------------------------
* Bias of the booster loops
* ------------------------------------------------------------------

XBIA iref vcm pb1 pb2 nb1 nb2 icmp vdd 0 bias

* ------------------------------------------------------------------
* First-integrator OTA, boosters broken at their outputs
* ------------------------------------------------------------------

* CMC held at PB1 as CMRST holds it in the OTA decks
XO1  sa sb o1p o1n pb1 f1p f1n g1p g1n pb1 pb2 nb1 vdd 0 integ1_ota
XB1P f1p nb2 b1p pb1 vdd 0 integ1_boost
XB1N f1n nb2 b1n pb1 vdd 0 integ1_boost

* C_int with two swap switches, P1 loads on the summing nodes
RF1P sa  c1p 400
CF1P c1p o1p 72p
RF1N sb  c1n 400
CF1N c1n o1n 72p
RE1P sa  e1p 1k
CE1P e1p 0   19.2p                         $ electrode 13 pF and zoom 6.2 pF
RE1N sb  e1n 1k
CE1N e1n 0   19.2p
CS1P sa  0   0.3p
CS1N sb  0   0.3p
CO1P o1p 0   1.2p                          $ adder, integ2 sampling and wire
CO1N o1n 0   1.2p
LD1P sa  o1p 1e12                          $ DC path of the summing nodes
LD1N sb  o1n 1e12

* ------------------------------------------------------------------
* Second-integrator OTA, boosters broken at their outputs
* ------------------------------------------------------------------

XO2  sp sn o2p o2n pb1 f2p f2n g2p g2n pb1 pb2 nb1 vdd 0 integ2_ota
XB2P f2p nb2 b2p pb1 vdd 0 integ2_boost
XB2N f2n nb2 b2n pb1 vdd 0 integ2_boost

* C_int 2 pF, the sampling capacitor on the summing node in transfer
CF2P sp  o2p 2p
CF2N sn  o2n 2p
RT2P sp  t2p 4k
CT2P t2p vcm 1p
RT2N sn  t2n 4k
CT2N t2n vcm 1p
CO2P o2p 0   0.7p                          $ adder and wire
CO2N o2n 0   0.7p
LD2P sp  o2p 1e12
LD2N sn  o2n 1e12

* ------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------

* Middlebrook injection at each break, driver side first: a series
* voltage source and a shunt current source, one AC run each, every
* other source at zero
VJ1 j1 ros DC 0 AC 0
VM1 j1 sns 0
IJ1 0  j1  DC 0 AC 0
VJ2 j2 b1p DC 0 AC 0
VM2 j2 g1p 0
IJ2 0  j2  DC 0 AC 0
VJ3 j3 b1n DC 0 AC 0
VM3 j3 g1n 0
IJ3 0  j3  DC 0 AC 0
VJ4 j4 b2p DC 0 AC 0
VM4 j4 g2p 0
IJ4 0  j4  DC 0 AC 0
VJ5 j5 b2n DC 0 AC 0
VM5 j5 g2n 0
IJ5 0  j5  DC 0 AC 0

.control
set noaskquit
op
let pb1_v = v(pb1s)
let fold1_v = v(f1p)
let fold2_v = v(f2p)
let out1_cm_error_mv = 1000*((v(o1p)+v(o1n))/2-v(vcm))
let x1_cm_error_mv = 1000*((v(x1p)+v(x1n))/2-v(vcs))
let x2_cm_error_mv = 1000*((v(x2p)+v(x2n))/2-v(vcs))
let x1_diff_mv = 1000*(v(x1p)-v(x1n))
print pb1_v fold1_v fold2_v out1_cm_error_mv x1_cm_error_mv x2_cm_error_mv x1_diff_mv

* one loop at a time; the worst is kept in a shell variable, because
* every ac run starts a new plot
set worst = 999
set missing = 0
foreach n 1 2 3 4 5
  alter vj$n acmag = 1
  ac dec 20 1 10g
  if $n = 1
    let tv = -v(ros)/v(j1)
  end
  if $n = 2
    let tv = -v(b1p)/v(j2)
  end
  if $n = 3
    let tv = -v(b1n)/v(j3)
  end
  if $n = 4
    let tv = -v(b2p)/v(j4)
  end
  if $n = 5
    let tv = -v(b2n)/v(j5)
  end
  set tvplot = $curplot
  alter vj$n acmag = 0
  alter ij$n acmag = 1
  ac dec 20 1 10g
  let ri = i(vj$n)/i(vm$n)
  let t = ({$tvplot}.tv*ri-1)/({$tvplot}.tv+ri+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  alter ij$n acmag = 0
  let crossing = 0
  let phase = -999
  meas ac crossing when tdb=0 fall=1
  meas ac phase find tph when tdb=0 fall=1
  if crossing > 0
    if phase > 0
      let phase = phase-360
    end
    let margin = 180+phase
    let crossing_mhz = crossing/1e6
    if $n = 1
      echo "servo_margin_deg = $&margin"
      echo "servo_crossing_mhz = $&crossing_mhz"
    end
    if $n = 2
      echo "boost1p_margin_deg = $&margin"
      echo "boost1p_crossing_mhz = $&crossing_mhz"
    end
    if $n = 3
      echo "boost1n_margin_deg = $&margin"
      echo "boost1n_crossing_mhz = $&crossing_mhz"
    end
    if $n = 4
      echo "boost2p_margin_deg = $&margin"
      echo "boost2p_crossing_mhz = $&crossing_mhz"
    end
    if $n = 5
      echo "boost2n_margin_deg = $&margin"
      echo "boost2n_crossing_mhz = $&crossing_mhz"
    end
    if margin < $worst
      set worst = "$&margin"
    end
  else
    echo "loop $n has no unity-gain crossing"
    set missing = 1
  end
end

* ------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------

* a loop without a crossing leaves the row without its figure
if $missing = 0
  echo "phase_margin_deg = $worst"
end
.endc

.end
