modulator bench: forced zoom code, static sensor, 8 reset and 128 counted cycles
* ------------------------------------------------------------------
* modulator.sp  density and power with a forced zoom code
* ------------------------------------------------------------------

.param vdd=1.2 csig=3.3p cstand=2p code=10 pch0=0 cpin=1p swaprnd=0
.csparam code=code
.csparam vdd=vdd
.csparam cpin=cpin
.csparam csig=csig
.csparam cstand=cstand
.csparam swaprnd=swaprnd
.include harness.spice

* ------------------------------------------------------------------
* Supply, reset and forced code
* ------------------------------------------------------------------

VSUP vsup 0 PWL(0 0 2u {vdd})              $ from zero, for a clean operating point
RSUP vsup vdd 0.2                           $ package and bond wire
VRST rsts 0 PWL(0 0 7.5u 0 7.501u {vdd})    $ released in cycle 7, 8 reset cycles
RRST rsts rstn 1k
VFRC frcs 0 {vdd}
RFRC frcs force 1k
VFC0 fc0s 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
VFC1 fc1s 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
VFC2 fc2s 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
VFC3 fc3s 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
VFC4 fc4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
RFC0 fc0s fc0 1k
RFC1 fc1s fc1 1k
RFC2 fc2s fc2 1k
RFC3 fc3s fc3 1k
RFC4 fc4s fc4 1k

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

* measured in .control: a .meas line makes batch ngspice run the
* transient a second time, which the co-simulated logic does not survive
.save v(bit) v(xdut.rst) v(tgt) i(VSUP) i(VTF) i(VTZ)
.tran 10n 136u 0 5n

.control
if (code < 0) | (code > 31) | (code ne floor(code))
  echo "Error: zoom code is outside 0 to 31"
  quit 1
end
if (swaprnd ne 0) & (swaprnd ne 1)
  echo "Error: swaprnd must be 0 or 1"
  quit 1
end
if (csig < 0) | (cstand < 0) | (cpin < 0)
  echo "Error: a sensor or pin capacitance is negative"
  quit 1
end
run
meas tran ifbu find i(VTF) at=0.5u
meas tran izu  find i(VTZ) at=0.5u
meas tran isup avg i(VSUP) from=8u to=136u
let cfb_pf = -4e6*ifbu
let czoom_pf = -code*1e6*izu
let density_expected = (csig+cstand+cpin+code*1e-6*izu)/(-4e-6*ifbu)
let power_mw = -isup*vdd*1e3
print cfb_pf czoom_pf density_expected power_mw

* still target over the counted cycles: the settled step from the end of
* P1 to the end of P2, and the largest excursion from the level settled
* at the end of the previous P2
let target_step = 0
let target_glitch = 0
let cycle = 8
while cycle < 136
  let p1_end = cycle*1e-6 + 480e-9
  let p2_end = cycle*1e-6 + 990e-9
  let previous_end = p2_end - 1e-6
  meas tran tgt_p1 find v(tgt) at=$&p1_end
  meas tran tgt_p2 find v(tgt) at=$&p2_end
  meas tran tgt_ref find v(tgt) at=$&previous_end
  meas tran tgt_hi max v(tgt) from=$&previous_end to=$&p2_end
  meas tran tgt_lo min v(tgt) from=$&previous_end to=$&p2_end
  let settled = abs(tgt_p2 - tgt_p1)
  let rise = tgt_hi - tgt_ref
  let fall = tgt_ref - tgt_lo
  let excursion = (rise + fall + abs(rise - fall))/2
  let target_step = (target_step + settled + abs(target_step - settled))/2
  let target_glitch = (target_glitch + excursion + abs(target_glitch - excursion))/2
  let cycle = cycle + 1
end
let target_step_mv = target_step*1e3
let target_glitch_mv = target_glitch*1e3
print target_step_mv target_glitch_mv
linearize v(bit) v(xdut.rst)
wrdata bits.txt v(bit) v(xdut.rst)
.endc
