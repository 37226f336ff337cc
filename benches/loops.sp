loops bench: PB1 servo and the four gain boosters, each broken at its output
* ------------------------------------------------------------------
* loops.sp  local loops of the bias and both OTAs
* ------------------------------------------------------------------

.param vdd=1.2

.include ../circuits/bias.spice
.include ../circuits/integ1.spice
.include ../circuits/integ2.spice

* ------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------

VDD  vdd 0 {vdd}
IREF vdd iref 10u
RREF vdd iref 10Meg
XMCD icmp icmp 0 0 sg13_lv_nmos w=4u l=1u              $ comparator input diode

* ------------------------------------------------------------------
* Bias, servo broken at its output
* ------------------------------------------------------------------

XREF iref vcm pb2 nb1 nb2 icmp n0 vdd 0 bias_ref
XREP ro   pb1 pb2 nb1 nb2 vcm vdd 0 bias_replica
XSRV ro   vcm sv  n0  vdd 0 bias_servo

* ------------------------------------------------------------------
* First-integrator OTA, boosters broken at their outputs
* ------------------------------------------------------------------

* CMC held at PB1 as CMRST holds it in the OTA decks; that puts the load
* gates on PB1 too, which can only lower the servo's margin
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
VJ1 j1 sv  DC 0 AC 0
VM1 j1 pb1 0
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
let pb1_v = v(pb1)
let fold1_v = v(f1p)
let fold2_v = v(f2p)
let out1_cm_error_mv = 1000*((v(o1p)+v(o1n))/2-v(vcm))
print pb1_v fold1_v fold2_v out1_cm_error_mv

* one loop at a time; the worst is kept in a shell variable, because
* every ac run starts a new plot
set worst = 999
set missing = 0
foreach n 1 2 3 4 5
  alter vj$n acmag = 1
  ac dec 20 1 10g
  if $n = 1
    let tv = -v(sv)/v(j1)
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
