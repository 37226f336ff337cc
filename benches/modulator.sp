modulator bench: forced zoom code, static sensor, 8 reset and 128 counted cycles
* ------------------------------------------------------------------
* modulator.sp  density and power with a forced zoom code
* ------------------------------------------------------------------

.param vdd=1.2 csig=3.3p cstand=2p code=10 pch0=0 cpin=1p
.csparam code=code
.csparam vdd=vdd
.csparam cpin=cpin
.csparam csig=csig
.csparam cstand=cstand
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
.save v(bit) v(xdut.rst) i(VSUP) i(VTF) i(VTZ)
.tran 10n 136u 0 5n

.control
if (code < 0) | (code > 31) | (code ne floor(code))
  echo "Error: zoom code is outside 0 to 31"
  quit 1
end
if (csig < 0) | (cstand < 0)
  echo "Error: a sensor capacitance is negative"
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
linearize v(bit) v(xdut.rst)
wrdata bits.txt v(bit) v(xdut.rst)
.endc
