balance bench: first-integrator charge each cycle, forced zoom code, static sensor
* ------------------------------------------------------------------
* balance.sp  effective density from the C_int charge balance
* ------------------------------------------------------------------

.param vdd=1.2 csig=3.3p cstand=2p code=10 pch0=0 cpin=1p cycles=24 swaprnd=0
.csparam code=code
.csparam vdd=vdd
.csparam cpin=cpin
.csparam csig=csig
.csparam cstand=cstand
.csparam cycles=cycles
.csparam swaprnd=swaprnd
.include harness.spice

* ------------------------------------------------------------------
* Supply, reset and forced code
* ------------------------------------------------------------------

VSUP vsup 0 PWL(0 0 2u {vdd})
RSUP vsup vdd 0.2
VRST rsts 0 PWL(0 0 7.5u 0 7.501u {vdd})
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

.save v(bit) v(xdut.rst) v(xdut.xint1.ia) v(xdut.xint1.oa) v(xdut.xint1.ib) v(xdut.xint1.ob) i(VTF) i(VTZ)
.tran 10n {(8+cycles)*1u} 0 5n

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
  echo "Error: a sensor capacitance is negative"
  quit 1
end
if (cycles < 8) | (cycles ne floor(cycles))
  echo "Error: at least 8 whole counted cycles are needed"
  quit 1
end
run
meas tran ifbu find i(VTF) at=0.5u
meas tran izu  find i(VTZ) at=0.5u
let density_expected = (csig+cstand+cpin+code*1e-6*izu)/(-4e-6*ifbu)
print density_expected

linearize v(bit) v(xdut.rst) v(xdut.xint1.ia) v(xdut.xint1.oa) v(xdut.xint1.ib) v(xdut.xint1.ob)
wrdata balance.txt v(bit) v(xdut.rst) v(xdut.xint1.ia) v(xdut.xint1.oa) v(xdut.xint1.ib) v(xdut.xint1.ob)
.endc
