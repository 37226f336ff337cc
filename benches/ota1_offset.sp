ota1_offset bench: input offset of the first-integrator OTA
* ------------------------------------------------------------------
* ota1_offset.sp  OTA1 input offset in unity feedback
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

VHI  his 0 {vdd}
VLO  los 0 0
RHI  his hi 100
RLO  los lo 100

XDUT sa sb outp outn outp outn hi hi lo lo hi hi lo lo hi lo hi vcm pb1 pb2 nb1 nb2 vdd 0 integ1

* ------------------------------------------------------------------
* Inputs swept, outputs held at VDD/2
* ------------------------------------------------------------------

* The outputs are held where the CMFB keeps them in operation, so the
* common-mode error of the static bias goes into the holding sources.
* The offset is the differential input at which the two output
* currents balance.
VIC  ic   0   {vdd/2}
VDIF sas  ic  0
RSA  sas  sa  1k
RSB  ic   sb  1k
VOUP outp 0   {vdd/2}
VOUN outn 0   {vdd/2}

.control
set noaskquit
dc vdif -25m 25m 0.1m
let idiff = i(voup) - i(voun)
let vzero = 1
meas dc vzero when idiff=0 cross=1
let iplus = 0
let iminus = 0
meas dc iplus find idiff at=2m
meas dc iminus find idiff at=-2m
let gm_ms = 1000*abs(iplus - iminus)/4m
print gm_ms
if abs(vzero) lt 0.025
  let ota1_offset_mv = 1000*vzero
  print ota1_offset_mv
else
  echo "ota1_offset: the output currents do not balance within 25 mV"
  quit 1
end
.endc

.end
