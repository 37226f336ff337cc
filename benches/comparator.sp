comparator bench: adder at +-100 uV, strobe to the steered C_fb gate
* ------------------------------------------------------------------
* comparator.sp  strobe to steered gate from the adder at 100 uV
* ------------------------------------------------------------------

.param vdd=1.2 ytarget=100u xdiff=210u
.include ../circuits/bias.spice
.include ../circuits/adder.spice
.include ../circuits/comparator.spice
.include ../circuits/phases.spice
.include ../circuits/cfb.spice
* With the phases block's flip-flops in the deck, the operating point at
* slow_cold diverged under the default sparse solver in every gmin and
* source step. KLU and a nodeset of the latch at its precharge state
* (below) find it
.option method=gear reltol=1e-4 klu

* ------------------------------------------------------------------
* Supply, reference current and bias
* ------------------------------------------------------------------

VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2              $ package and bond wire
IREF vdd iref 10u
RREF vdd iref 10Meg            $ shunt of the reference source

XBIAS iref vcm pb1 pb2 nb1 nb2 icmp vdd 0 bias

* ------------------------------------------------------------------
* Phases, 100 ohm sources with 1 ns edges
* ------------------------------------------------------------------

VP1  p1s  0 PULSE(0 {vdd} 10n 1n 1n 469n 1u)
* PL as in the converter harness: the pulse edge with vertices every
* 0.1 ns from its middle and every 0.25 ns for 4 ns after it, which hold
* the step short while KL starts the latch and while it regenerates.
* With the pulse source the slow_cold run stopped 2 ns after PL with NaN
* node voltages
VPL  pls  0 PWL(0 {0}
+ 482n {0} 482.1n {vdd*0.1} 482.2n {vdd*0.2} 482.35n {vdd*0.35} 482.5n {vdd*0.5} 482.6n {vdd*0.6} 482.7n {vdd*0.7} 482.8n {vdd*0.8}
+ 482.9n {vdd*0.9} 483n {vdd}
+ 483.25n {vdd} 483.5n {vdd} 483.75n {vdd} 484n {vdd} 484.25n {vdd} 484.5n {vdd} 484.75n {vdd} 485n {vdd} 485.25n {vdd} 485.5n {vdd} 485.75n {vdd} 486n {vdd} 486.25n {vdd} 486.5n {vdd} 486.75n {vdd} 487n {vdd}
+ 582n {vdd} 582.1n {vdd*0.9} 582.2n {vdd*0.8} 582.35n {vdd*0.65} 582.5n {vdd*0.5} 582.75n {vdd*0.25} 583n {0} 583.5n {0} 584.5n {0}
+ 1482n {0}) r=482n
VP2  p2s  p2i PULSE(0 {vdd} 505n 1n 1n 484n 1u)
VP2I p2i  0 PWL(0 {vdd} 1.5n {vdd} 2.5n 0)    $ adder in reset at the operating point
VPCH pchs 0 PULSE(0 {vdd} 999.5n 1n 1n 999n 2u)
VRST rsts 0 PWL(0 {vdd} 994.5n {vdd} 995.5n 0)    $ reset through the first strobe
VHI  his  0 {vdd}
RP1  p1s  p1  100
RPL  pls  pl  100
RP2  p2s  p2  100
RPCH pchs pch 100
RRST rsts irst 100
RHI  his  p2h 100
RLO  p1l  0   100
RSMD smode  0 100
RSNX snext  0 100
RSAF safter 0 100
RSWN rswn   0 100                 $ RSTN low, the swap flip-flops pass their inputs

XPH  p1  p2  pl pch irst smode snext safter rswn k1 k1b k2 k2b kl klb ca cab cb cbb na nb rst rstb vdd 0
+ phases

* the C_fb block gets its own clocks with P2 held high and P1 low, so its
* steered gates follow the bit at the strobe instead of waiting for P2
XPHF p1l p2h pl pch irst smode snext safter rswn f1 f1b f2 f2b fl flb fa fab fb fbb fna fnb frst frstb
+ vdd 0 phases

* ------------------------------------------------------------------
* Adder inputs
* ------------------------------------------------------------------

* OTA outputs: X1 held at xdiff, so the swap alternates the sign of Y
* from cycle to cycle, and X2 at zero
VX1P x1ps 0 {vdd/2 + xdiff/2}
VX1N x1ns 0 {vdd/2 - xdiff/2}
VX2P x2ps 0 {vdd/2}
VX2N x2ns 0 {vdd/2}
RX1P x1ps x1p 2k
RX1N x1ns x1n 2k
RX2P x2ps x2p 2k
RX2N x2ns x2n 2k
CX1P x1p 0 0.2p
CX1N x1n 0 0.2p
CX2P x2p 0 0.2p
CX2N x2n 0 0.2p

* ------------------------------------------------------------------
* Adder, comparator and the C_fb block
* ------------------------------------------------------------------

XADD x1p x1n x2p x2n yp yn k1 k1b k2 k2b ca cab cb cbb vcm vdd 0 adder
XCMP yp yn kl klb rst rstb bit bitb icmp vdd 0 comparator
XCFB sa sb bit bitb f1 f1b f2 f2b fa fab fb fbb frst frstb vcm vdd 0 cfb

* with P1 held low the drivers in the C_fb block stay off and the inner
* node of each stack floats. Without a start value there the operating
* point fails at some corners
.nodeset v(xcfb.xdfa.n1)=0 v(xcfb.xdfb.p1)={vdd} v(xcfb.xdda.p1)={vdd} v(xcfb.xddb.n1)=0

* latch at its precharge state, for the slow_cold operating point
.nodeset v(xcmp.ln)={vdd} v(xcmp.lp)={vdd} v(xcmp.dn)={vdd} v(xcmp.dp)={vdd} v(xcmp.s)=0

* summing nodes of the first integrator, held at VDD/2 by its OTA
VSUM sums 0 {vdd/2}
RSA sa sums 1k
RSB sb sums 1k

* pin buffer and the logic's input bridge
XOB1 bit bitpin vdd 0 gates_inv wn=0.5u wp=1u
ABIN [bit] [dbit] comparator_in
.model comparator_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p

* ------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------

* RST holds the bit low through cycle 0. Cycles 1 to 5 alternate the
* sign of Y (negative in state A), and in cycles 2 to 5 the straight gate
* rises and the cross gate falls at every strobe
.csparam vdd=vdd
.csparam ytarget=ytarget
.csparam xdiff=xdiff
* largest step 5 ns as in the converter decks; left out, it is the 1 ns
* print step, which took about a third longer for the same delays to 0.1 ps
.tran 1n 6u 0 5n

.control
save v(kl) v(yp) v(yn) v(bit) v(xcfb.straight) v(xcfb.cross)

* levels from the parameters, before a run brings in the node vdd
let supply = vdd
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let start = 0.1*supply
let target = ytarget
let xd = xdiff

* the first pass gives the adder gain and the second sets Y to ytarget.
* A gain far from the expected one, or of the wrong sign, is not
* corrected, so that the check on Y below fails
let pass = 1
while pass le 2
  run
  let ydiff = v(yp) - v(yn)
  let ysum = 0
  let ypos = 1
  let yneg = 1
  let ybig = -1
  let n = 1
  while n le 5
    let ts = n*1u + 470n
    let yk = 0
    meas tran yk find ydiff when v(kl)=$&start rise=1 td=$&ts
    if n - 2*floor(n/2) eq 1
      let ysum = ysum - yk
      if -yk lt yneg
        let yneg = -yk
      end
      if -yk gt ybig
        let ybig = -yk
      end
    else
      let ysum = ysum + yk
      if yk lt ypos
        let ypos = yk
      end
      if yk gt ybig
        let ybig = yk
      end
    end
    let n = n + 1
  end
  if pass eq 1
    let ratio = 0
    if ysum gt 0
      let ratio = target*5/ysum
    end
    if (ratio gt 0.8) and (ratio lt 1.25)
      let xd = xd*ratio
    end
    alterparam xdiff = $&xd
    reset
  end
  let pass = pass + 1
end

* decisions, read 15 ns after each strobe and again before the next
* swap, and a low bit through the strobe under RST
let wrong = 0
let level = supply
meas tran level find v(bit) at=500n
if level gt low
  let wrong = wrong + 1
end
let n = 1
while n le 5
  let expect = 1 - (n - 2*floor(n/2))
  let tearly = n*1u + 497.5n
  let tlate = n*1u + 990n
  let early = half
  let late = half
  meas tran early find v(bit) at=$&tearly
  meas tran late find v(bit) at=$&tlate
  if expect eq 1
    if (early lt high) or (late lt high)
      let wrong = wrong + 1
    end
  else
    if (early gt low) or (late gt low)
      let wrong = wrong + 1
    end
  end
  if n ge 2
    let early = 0
    meas tran early find v(xcfb.straight) at=$&tearly
    if early lt high
      let wrong = wrong + 1
    end
    let early = supply
    meas tran early find v(xcfb.cross) at=$&tearly
    if early gt low
      let wrong = wrong + 1
    end
  end
  let n = n + 1
end

* delays from KL to BIT and to both steered gates, worst of cycles 2 to 5
let worst = 0
let worstbit = 0
let n = 2
while n le 5
  let ts = n*1u + 470n
  let dstr = 1
  let dcrs = 1
  let dtobit = 1
  meas tran dstr trig v(kl) val=$&half rise=1 td=$&ts targ v(xcfb.straight) val=$&half rise=1 td=$&ts
  meas tran dcrs trig v(kl) val=$&half rise=1 td=$&ts targ v(xcfb.cross) val=$&half fall=1 td=$&ts
  meas tran dtobit trig v(kl) val=$&half rise=1 td=$&ts targ v(bit) val=$&half cross=1 td=$&ts
  if dstr gt worst
    let worst = dstr
  end
  if dcrs gt worst
    let worst = dcrs
  end
  if dtobit gt worstbit
    let worstbit = dtobit
  end
  let n = n + 1
end

* Y within 5% of ytarget for either sign, and every decision right, or
* no delay is printed
let yok = (ypos gt 0.95*target) and (yneg gt 0.95*target) and (ybig lt 1.05*target)
let ypos = ypos*1e6
let yneg = yneg*1e6
let delay = worst*1e9
let delaybit = worstbit*1e9
echo "wrong_decisions = $&wrong"
echo "y_pos_uv = $&ypos"
echo "y_neg_uv = $&yneg"
if (wrong eq 0) and yok
  echo "delay_ns = $&delay"
  echo "bit_delay_ns = $&delaybit"
end
.endc
.end
