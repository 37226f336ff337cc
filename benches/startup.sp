startup of the bias and both integrators from a supply ramp
* ------------------------------------------------------------------
* startup.sp  supply ramp to settled integrator common modes
* ------------------------------------------------------------------

.param vdd=1.2

.include ../circuits/bias.spice
.include ../circuits/phases.spice
.include ../circuits/integ1.spice
.include ../circuits/integ2.spice

* ------------------------------------------------------------------
* Supply ramp and reference
* ------------------------------------------------------------------

VDD  vdd 0 PWL(0 0 5u {vdd})
IREF vdd iref 10u
RREF vdd iref 10Meg
XMCD icmp icmp 0 0 sg13_lv_nmos w=4u l=1u              $ comparator input diode

XBIAS iref vcm pb1 pb2 nb1 nb2 icmp vdd 0 bias

* ------------------------------------------------------------------
* Bench phases, 100 ohm and 1 ns edges, swinging with the supply
* ------------------------------------------------------------------

VP1U  p1u  0 PULSE(0 1 10n  1n 1n 469n 1u)
VPLU  plu  0 PULSE(0 1 482n 1n 1n 99n  1u)
VP2U  p2u  0 PULSE(0 1 505n 1n 1n 484n 1u)
VPCHU pchu 0 PULSE(1 0 999.5n 1n 1n 999n 2u)
BP1   p1s  0 V = v(vdd)*v(p1u)
BPL   pls  0 V = v(vdd)*v(plu)
BP2   p2s  0 V = v(vdd)*v(p2u)
BPCH  pchs 0 V = v(vdd)*v(pchu)
RP1   p1s  p1  100
RPL   pls  pl  100
RP2   p2s  p2  100
RPCH  pchs pch 100
RIRST irst 0   100                                      $ integrators released, CMFB alone
RSMD  smode  0 100                                      $ periodic swap
RSNX  snext  0 100
RSAF  safter 0 100
RSWN  rswn   0 100                 $ RSTN low, the swap flip-flops pass their inputs

XPH p1 p2 pl pch irst smode snext safter rswn k1 k1b k2 k2b kl klb ca cab cb cbb na nb rst rstb vdd 0
+ phases

* ------------------------------------------------------------------
* Integrators with their loads
* ------------------------------------------------------------------

* summing nodes: electrode 13 pF, zoom 6.2 pF and C_fb 10 pF through
* their T-switches, 0.3 pF of switch and wire
RELA sa  ela 1k
CELA ela 0   13p
RELB sb  elb 1k
CELB elb 0   13p
RZMA sa  zma 1k
CZMA zma 0   6.2p
RZMB sb  zmb 1k
CZMB zmb 0   6.2p
RFBA sa  fba 1k
CFBA fba 0   10p
RFBB sb  fbb 1k
CFBB fbb 0   10p
CPSA sa  0   0.3p
CPSB sb  0   0.3p

XINT1 sa sb x1p x1n x1p x1n 0 k1 k1b k2 k2b ca cab cb cbb rst rstb vcm pb1 pb2 nb1 nb2 vdd 0 integ1
XINT2 x1p x1n x2p x2n x2p x2n 0 k1 k1b k2 k2b ca cab cb cbb rst rstb vcm pb1 pb2 nb1 nb2 vdd 0 integ2

* adder inputs and wire
CX1P x1p 0 1.2p
CX1N x1n 0 1.2p
CX2P x2p 0 0.7p
CX2N x2n 0 0.7p

* ------------------------------------------------------------------
* Common-mode error
* ------------------------------------------------------------------

* worst CM error of the two integrators through a 10 ns filter, which
* ignores the sub-nanosecond kicks of the swap edges
BERR err 0 V = max(abs((v(x1p)+v(x1n))/2-v(vcm)), abs((v(x2p)+v(x2n))/2-v(vcm)))
RERR err errf 10k
CERR errf 0 1p

.control
set noaskquit
save vdd vcm x1p x1n x2p x2n errf
tran 2n 45u 0 10n

* last time the error falls through 10 mV, counted only if it ends
* below 10 mV; a run that never settles gives no figure
let err_end = errf[length(errf)-1]
let tsettle = 0
meas tran tsettle when v(errf)=0.01 fall=last from=5u
let cm1_end_mv = 1000*((v(x1p)[length(errf)-1]+v(x1n)[length(errf)-1])/2-v(vcm)[length(errf)-1])
let cm2_end_mv = 1000*((v(x2p)[length(errf)-1]+v(x2n)[length(errf)-1])/2-v(vcm)[length(errf)-1])
print cm1_end_mv cm2_end_mv
if err_end < 0.01
  if tsettle > 5u
    let settle_us = (tsettle-5u)*1e6
    print settle_us
  end
end
.endc

.end
