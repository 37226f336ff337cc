comparator_offset bench: input offset by successive approximation
* ------------------------------------------------------------------
* comparator_offset.sp  comparator input offset, one strobe a trial
* ------------------------------------------------------------------

.param vdd=1.2 span=20m
.include ../circuits/phases.spice
.include ../circuits/comparator.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------
* Supply, comparator current and VCM
* ------------------------------------------------------------------

* The bias block is left out. With mismatch at slow_cold its rppd
* resistors went to NaN in the operating point of some trials, and
* every trial needs one. ICMP takes the 20 uA that the bias block
* sources, and VCM is the divider's VDD/2.
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2              $ package and bond wire
ICMP vdd icmp 20u
RCMP vdd icmp 10Meg            $ shunt of the bias output
VCMS vcms 0 {vdd/2}
RCM  vcms vcm 10k

* ------------------------------------------------------------------
* Phases, 100 ohm sources with 1 ns edges
* ------------------------------------------------------------------

* reset clears the bit latch, then a single strobe decides
VPL  pls  0 PULSE(0 {vdd} 60n 1n 1n 20n 1u)
VRST rsts 0 PWL(0 {vdd} 30n {vdd} 31n 0)
RPL  pls  pl   100
RRST rsts irst 100
RP1  p1   0    100
RP2  p2   0    100
RPCH pch  0    100
RSMD smode  0  100
RSNX snext  0  100
RSAF safter 0  100
RSWN rswn   0 100                 $ RSTN low, the swap flip-flops pass their inputs

XPH p1 p2 pl pch irst smode snext safter rswn k1 k1b k2 k2b kl klb ca cab cb cbb na nb rst rstb vdd 0
+ phases

* ------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------

* The adder leaves about 1 pF on each input while the comparator
* decides; the 1 Mohm feed only sets the DC level around VCM
VYP  yps  vcm  0
VYN  yns  vcm  0
RYP  yps  yp   1Meg
RYN  yns  yn   1Meg
CYP  yp   0    1p
CYN  yn   0    1p

XCMP yp yn kl klb rst rstb bit bitb icmp vdd 0 comparator

* steering and pin loads on both outputs
XLB  bit  bitl  vdd 0 gates_inv wn=1u wp=2u
XLBB bitb bitbl vdd 0 gates_inv wn=1u wp=2u

.csparam vdd=vdd
.csparam span=span

.control
set noaskquit
save v(bit)

* ------------------------------------------------------------------
* Successive approximation of the threshold
* ------------------------------------------------------------------

* each trial is its own operating point and strobe. The two ends of
* the span must decide each way, or no offset is printed. The upper end
* sits 3% further out so that no trial lands on exactly zero, where a
* comparator drawn without mismatch stays metastable
let supply = vdd
let high = 0.5*supply
let lo = -span
let hi = 1.03*span
let trial = 0
let ends_ok = 0
let unread = 0
while trial lt 16
  if trial eq 0
    let vin = lo
  else
    if trial eq 1
      let vin = hi
    else
      let vin = (lo + hi)/2
    end
  end
  let half = vin/2
  let mhalf = -vin/2
  alter vyp dc = $&half
  alter vyn dc = $&mhalf
  tran 0.5n 90n
  let level = -1
  meas tran level find v(bit) at=88n

  * A strobe within a few uV of the threshold can stop the transient with
  * "Timestep too small"; the trial is then run again once with a 50 ps
  * largest step, and counts as unread only if that fails too
  if level lt 0
    tran 0.1n 90n 0 50p
    meas tran level find v(bit) at=88n
  end
  if level lt 0
    let unread = unread + 1
  end
  if trial eq 0
    if level lt high
      let ends_ok = ends_ok + 1
    end
  else
    if trial eq 1
      if level gt high
        let ends_ok = ends_ok + 1
      end
    else
      if level gt high
        let hi = vin
      else
        let lo = vin
      end
    end
  end
  let trial = trial + 1
end

let step_uv = 1e6*(hi - lo)
print step_uv
if (ends_ok eq 2) and (unread eq 0)
  let comparator_offset_mv = 1000*(lo + hi)/2
  print comparator_offset_mv
else
  echo "comparator_offset: the threshold is not inside +-span or a decision was not read"
  quit 1
end
.endc

.end
