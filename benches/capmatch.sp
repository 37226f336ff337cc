capmatch bench: C_fb, zoom and C_int pairs read plate by plate
* ------------------------------------------------------------------
* capmatch.sp  capacitor pair mismatch from one AC point
* ------------------------------------------------------------------

.param vdd=1.2 freq=1meg
.include ../circuits/bias.spice
.include ../circuits/zoom.spice
.include ../circuits/cfb.spice
.include ../circuits/integ1.spice

* With every switch open, the off drivers and switch midpoints float,
* and at slow_cold with mismatch the operating point failed. The shunts
* define those nodes and carry no current through the plate sources,
* which hold their own nodes at AC ground.
.option rshunt=1e10

* ------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------

VDD  vdd 0 {vdd}
IREF vdd iref 10u
RREF vdd iref 10Meg
XBIAS iref vcm pb1 pb2 nb1 nb2 icmp vdd 0 bias
XMCD icmp icmp 0 0 sg13_lv_nmos w=4u l=1u              $ comparator input diode

* ------------------------------------------------------------------
* Every switch open, zoom code 0, through 100 ohm
* ------------------------------------------------------------------

VLO  los 0 0
VHI  his 0 {vdd}
RLO  los lo 100
RHI  his hi 100

XZOOM sa sb lo lo lo lo lo lo hi lo hi lo lo lo hi vcm vdd 0 zoom
XCFB sa sb lo hi lo hi lo hi lo hi lo hi lo hi vcm vdd 0 cfb
XINT1 sa sb outp outn outp outn hi lo hi lo hi lo hi lo hi lo hi vcm pb1 pb2 nb1 nb2 vdd 0 integ1

* summing nodes and OTA1 outputs held at VDD/2
VSA  sa   0 {vdd/2}
VSB  sb   0 {vdd/2}
VOUP outp 0 {vdd/2}
VOUN outn 0 {vdd/2}

* ------------------------------------------------------------------
* Plates
* ------------------------------------------------------------------

* The shared plate of each pair carries the AC drive and each outer
* plate is held by its own source, whose current is that capacitor
* alone. Strays from a held plate to VSS carry no AC current.
VJF xcfb.jf   0 DC {vdd/2} AC 1
VJZ xzoom.jz  0 DC {vdd/2} AC 1
VOA xint1.oa  0 DC {vdd/2} AC 1
VOB xint1.ob  0 DC {vdd/2} AC 1

VFA xcfb.fa   0 0
VFB xcfb.fb   0 0
VZA0 xzoom.za0 0 0
VZB0 xzoom.zb0 0 0
VZA1 xzoom.za1 0 0
VZB1 xzoom.zb1 0 0
VZA2 xzoom.za2 0 0
VZB2 xzoom.zb2 0 0
VZA3 xzoom.za3 0 0
VZB3 xzoom.zb3 0 0
VZA4 xzoom.za4 0 0
VZB4 xzoom.zb4 0 0
VIA xint1.ia  0 {vdd/2}
VIB xint1.ib  0 {vdd/2}

.csparam freq=freq

.control
set noaskquit
ac lin 1 $&freq $&freq

* ------------------------------------------------------------------
* Capacitances in pF
* ------------------------------------------------------------------

let w = 2*pi*freq
let cfb_a_pf = 1e12*abs(imag(i(vfa)))/w
let cfb_b_pf = 1e12*abs(imag(i(vfb)))/w
let cint_a_pf = 1e12*abs(imag(i(via)))/w
let cint_b_pf = 1e12*abs(imag(i(vib)))/w
let zoom0_a_pf = 1e12*abs(imag(i(vza0)))/w
let zoom0_b_pf = 1e12*abs(imag(i(vzb0)))/w
let zoom1_a_pf = 1e12*abs(imag(i(vza1)))/w
let zoom1_b_pf = 1e12*abs(imag(i(vzb1)))/w
let zoom2_a_pf = 1e12*abs(imag(i(vza2)))/w
let zoom2_b_pf = 1e12*abs(imag(i(vzb2)))/w
let zoom3_a_pf = 1e12*abs(imag(i(vza3)))/w
let zoom3_b_pf = 1e12*abs(imag(i(vzb3)))/w
let zoom4_a_pf = 1e12*abs(imag(i(vza4)))/w
let zoom4_b_pf = 1e12*abs(imag(i(vzb4)))/w
print cfb_a_pf cfb_b_pf cint_a_pf cint_b_pf
print zoom0_a_pf zoom0_b_pf zoom1_a_pf zoom1_b_pf zoom2_a_pf zoom2_b_pf
print zoom3_a_pf zoom3_b_pf zoom4_a_pf zoom4_b_pf

* ------------------------------------------------------------------
* Relative mismatch, A less B over their mean, in percent
* ------------------------------------------------------------------

* a plate that reads outside half to twice its drawn value means a
* broken connection, and no mismatch is printed
let ok = 1
let ok = ok*(cfb_a_pf gt 5)*(cfb_a_pf lt 20)*(cfb_b_pf gt 5)*(cfb_b_pf lt 20)
let ok = ok*(cint_a_pf gt 36)*(cint_a_pf lt 144)*(cint_b_pf gt 36)*(cint_b_pf lt 144)
let ok = ok*(zoom0_a_pf gt 0.1)*(zoom0_a_pf lt 0.4)*(zoom0_b_pf gt 0.1)*(zoom0_b_pf lt 0.4)
let ok = ok*(zoom1_a_pf gt 0.2)*(zoom1_a_pf lt 0.8)*(zoom1_b_pf gt 0.2)*(zoom1_b_pf lt 0.8)
let ok = ok*(zoom2_a_pf gt 0.4)*(zoom2_a_pf lt 1.6)*(zoom2_b_pf gt 0.4)*(zoom2_b_pf lt 1.6)
let ok = ok*(zoom3_a_pf gt 0.8)*(zoom3_a_pf lt 3.2)*(zoom3_b_pf gt 0.8)*(zoom3_b_pf lt 3.2)
let ok = ok*(zoom4_a_pf gt 1.6)*(zoom4_a_pf lt 6.4)*(zoom4_b_pf gt 1.6)*(zoom4_b_pf lt 6.4)
if ok eq 1
  let cfb_mismatch_pct = 200*(cfb_a_pf - cfb_b_pf)/(cfb_a_pf + cfb_b_pf)
  let cint_mismatch_pct = 200*(cint_a_pf - cint_b_pf)/(cint_a_pf + cint_b_pf)
  let zoom0_mismatch_pct = 200*(zoom0_a_pf - zoom0_b_pf)/(zoom0_a_pf + zoom0_b_pf)
  let zoom1_mismatch_pct = 200*(zoom1_a_pf - zoom1_b_pf)/(zoom1_a_pf + zoom1_b_pf)
  let zoom2_mismatch_pct = 200*(zoom2_a_pf - zoom2_b_pf)/(zoom2_a_pf + zoom2_b_pf)
  let zoom3_mismatch_pct = 200*(zoom3_a_pf - zoom3_b_pf)/(zoom3_a_pf + zoom3_b_pf)
  let zoom4_mismatch_pct = 200*(zoom4_a_pf - zoom4_b_pf)/(zoom4_a_pf + zoom4_b_pf)
  print cfb_mismatch_pct cint_mismatch_pct
  print zoom0_mismatch_pct zoom1_mismatch_pct zoom2_mismatch_pct zoom3_mismatch_pct zoom4_mismatch_pct
else
  echo "capmatch: a plate reads outside half to twice its drawn value"
  quit 1
end
.endc

.end
