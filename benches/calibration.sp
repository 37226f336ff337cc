calibration bench: supply ramp, reset release, SAR search of the zoom code
* ------------------------------------------------------------------
* calibration.sp  zoom code locked after power-up
* ------------------------------------------------------------------

.param vdd=1.2 csig=0.6p cstand=2.5p cpin=1p pch0=0 swaprnd=0
.csparam csig=csig
.csparam cstand=cstand
.csparam vdd=vdd
.csparam cpin=cpin
.csparam swaprnd=swaprnd
.include harness.spice

* ------------------------------------------------------------------
* Supply ramp, reset released at its end, code not forced
* ------------------------------------------------------------------

VSUP vsup 0 PWL(0 0 2u {vdd})                $ as in the modulator deck
RSUP vsup vdd 0.2                         $ package and bond wire
VRST rsts 0 PWL(0 0 2u 0 2.001u {vdd})
RRST rsts rstn 1k
RFRC force 0 1k
RFC0 fc0 0 1k
RFC1 fc1 0 1k
RFC2 fc2 0 1k
RFC3 fc3 0 1k
RFC4 fc4 0 1k

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

* DONE is due 164 us after RSTN, at 166 us, and the run ends six cycles later
.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(bit) v(xdut.irst) i(VTF) i(VTZ)
.tran 10n 172u 0 5n

.control
if (swaprnd ne 0) & (swaprnd ne 1)
  echo "Error: swaprnd must be 0 or 1"
  quit 1
end
if (csig < 0) | (cstand < 0) | (cpin < 0)
  echo "Error: a sensor or pin capacitance is negative"
  quit 1
end
run
let half = vdd/2
let done_max = vecmax(v(done))
if done_max < half
  echo "Error: DONE was never asserted in 172 us, no code locked"
  quit 1
end
meas tran done_end find v(done) at=171.5u
if done_end < half
  echo "Error: DONE fell again before the end of the run"
  quit 1
end
meas tran ifbu find i(VTF) at=0.5u
meas tran izu  find i(VTZ) at=0.5u
meas tran tdone when v(done)=$&half rise=1
meas tran vc0 find v(code0) at=171.5u
meas tran vc1 find v(code1) at=171.5u
meas tran vc2 find v(code2) at=171.5u
meas tran vc3 find v(code3) at=171.5u
meas tran vc4 find v(code4) at=171.5u
let lock_time_us = (tdone-2e-6)*1e6
let locked_code = floor(vc0/vdd+0.5)+2*floor(vc1/vdd+0.5)+4*floor(vc2/vdd+0.5)+8*floor(vc3/vdd+0.5)+16*floor(vc4/vdd+0.5)
let min_density = (csig+cstand+cpin+locked_code*1e-6*izu)/(-4e-6*ifbu)
print lock_time_us locked_code min_density
linearize v(bit) v(xdut.irst) v(done)
wrdata calibration_bits.txt v(bit) v(xdut.irst) v(done)
setplot tran1
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(done)
wrdata calibration_code.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(done)
.endc
