* ------------------------------------------------------------------
* integ1.spice  first integrator, swapped C_int pair
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------

.subckt integ1_tg A B EN ENB VDD VSS wn=1u wp=2u l=0.13u nn=1 np=1
XMN A EN  B VSS sg13_lv_nmos w={wn} l={l} ng={nn}
XMP A ENB B VDD sg13_lv_pmos w={wp} l={l} ng={np}
.ends integ1_tg

* ------------------------------------------------------------------
* Gain booster of an NMOS cascode
* ------------------------------------------------------------------

* PMOS-input stage, output on the side of the sensed node so that a
* rising folding node pulls the cascode gate down
.subckt integ1_boost FOLD REF GATE PB1 VDD VSS
XMT  tail PB1  VDD  VDD sg13_lv_pmos w=30u l=1u ng=3   $ source unit x3, 3.75 uA
XM1  GATE FOLD tail VDD sg13_lv_pmos w=4u  l=1u        $ VSG above the cascode VGS
XM2  dref REF  tail VDD sg13_lv_pmos w=4u  l=1u
XM3  GATE dref VSS  VSS sg13_lv_nmos w=4u  l=2u        $ long, sets the booster gain
XM4  dref dref VSS  VSS sg13_lv_nmos w=4u  l=2u
.ends integ1_boost

* ------------------------------------------------------------------
* Folded-cascode OTA
* ------------------------------------------------------------------

* SA is inverting toward OUTP, SB toward OUTN
.subckt integ1_ota SA SB OUTP OUTN CMC PB1 PB2 NB1 NB2 VDD VSS

* input pair, wells tied to the tail to keep 0.12 V for the tail at slow_cold
XMT  tail PB1  VDD  VDD  sg13_lv_pmos w=600u l=1u   ng=60   $ source unit x60, 75 uA
XM1  FP   SA   tail tail sg13_lv_pmos w=800u l=1u   ng=80   $ W/L 800, gm/ID 26 typical
XM2  FN   SB   tail tail sg13_lv_pmos w=800u l=1u   ng=80

* folding sinks and boosted cascodes
XMS1 FP   NB1  VSS  VSS  sg13_lv_nmos w=90u  l=2u   ng=30   $ sink unit x30, 75 uA
XMS2 FN   NB1  VSS  VSS  sg13_lv_nmos w=90u  l=2u   ng=30
XMC1 OUTP GP   FP   VSS  sg13_lv_nmos w=75u  l=0.5u ng=15   $ cascode unit x15, 37.5 uA
XMC2 OUTN GN   FN   VSS  sg13_lv_nmos w=75u  l=0.5u ng=15
XBP  FP   NB2  GP   PB1  VDD VSS integ1_boost
XBN  FN   NB2  GN   PB1  VDD VSS integ1_boost

* PMOS loads, gates on the CMFB node
XMPC1 OUTP PB2 CP   VDD  sg13_lv_pmos w=150u l=0.5u ng=15   $ cascode unit x15
XMPC2 OUTN PB2 CN   VDD  sg13_lv_pmos w=150u l=0.5u ng=15
XMP1 CP   CMC  VDD  VDD  sg13_lv_pmos w=300u l=1u   ng=30   $ source unit x30
XMP2 CN   CMC  VDD  VDD  sg13_lv_pmos w=300u l=1u   ng=30

.ends integ1_ota

* ------------------------------------------------------------------
* First integrator
* ------------------------------------------------------------------

.subckt integ1 SA SB OUTP OUTN FBP FBN CMRST K1 K1B K2 K2B CA CAB CB CBB RST RSTB VCM
+ PB1 PB2 NB1 NB2 VDD VSS

XOTA SA SB OUTP OUTN CMC PB1 PB2 NB1 NB2 VDD VSS integ1_ota

* ------------------------------------------------------------------
* Integration capacitors, 12 units of 6 pF a side
* ------------------------------------------------------------------

XCA1  IA OA cap_cmim w=63.2u l=63.2u
XCA2  IA OA cap_cmim w=63.2u l=63.2u
XCA3  IA OA cap_cmim w=63.2u l=63.2u
XCA4  IA OA cap_cmim w=63.2u l=63.2u
XCA5  IA OA cap_cmim w=63.2u l=63.2u
XCA6  IA OA cap_cmim w=63.2u l=63.2u
XCA7  IA OA cap_cmim w=63.2u l=63.2u
XCA8  IA OA cap_cmim w=63.2u l=63.2u
XCA9  IA OA cap_cmim w=63.2u l=63.2u
XCA10 IA OA cap_cmim w=63.2u l=63.2u
XCA11 IA OA cap_cmim w=63.2u l=63.2u
XCA12 IA OA cap_cmim w=63.2u l=63.2u

XCB1  IB OB cap_cmim w=63.2u l=63.2u
XCB2  IB OB cap_cmim w=63.2u l=63.2u
XCB3  IB OB cap_cmim w=63.2u l=63.2u
XCB4  IB OB cap_cmim w=63.2u l=63.2u
XCB5  IB OB cap_cmim w=63.2u l=63.2u
XCB6  IB OB cap_cmim w=63.2u l=63.2u
XCB7  IB OB cap_cmim w=63.2u l=63.2u
XCB8  IB OB cap_cmim w=63.2u l=63.2u
XCB9  IB OB cap_cmim w=63.2u l=63.2u
XCB10 IB OB cap_cmim w=63.2u l=63.2u
XCB11 IB OB cap_cmim w=63.2u l=63.2u
XCB12 IB OB cap_cmim w=63.2u l=63.2u

* bottom plates (output side) over substrate, about 10 aF/um2 of 48000 um2
XWOA OA VSS cparasitic c=0.5p
XWOB OB VSS cparasitic c=0.5p
XWIA IA VSS cparasitic c=50f                           $ top-plate strap to the swap switches
XWIB IB VSS cparasitic c=50f

* ------------------------------------------------------------------
* Swap switches
* ------------------------------------------------------------------

* 100 um and 200 um of 10 um fingers keep each gate near 400 ohm at
* VDD/2 and slow_cold, where both devices sit close to threshold;
* with 2 x 2 kohm the C_int path settled far past 470 ns
XSA1 IA SA  CA CAB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20
XSA2 OA FBP CA CAB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20
XSA3 IB SB  CA CAB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20
XSA4 OB FBN CA CAB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20
XSB1 IA SB  CB CBB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20
XSB2 OA FBN CB CBB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20
XSB3 IB SA  CB CBB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20
XSB4 OB FBP CB CBB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20

* ------------------------------------------------------------------
* Reset T-switches
* ------------------------------------------------------------------

* about 2 kohm a gate at slow_cold, so C_int discharges with 0.3 us;
* the midpoint at VCM leaves the inner gate no voltage to leak across
XRA1 IA MA  RST  RSTB VDD VSS integ1_tg wn=20u wp=40u nn=2 np=4
XRA2 MA OA  RST  RSTB VDD VSS integ1_tg wn=20u wp=40u nn=2 np=4
XRA3 MA VCM RSTB RST  VDD VSS integ1_tg wn=1u  wp=2u          $ holds the midpoint only
XRB1 IB MB  RST  RSTB VDD VSS integ1_tg wn=20u wp=40u nn=2 np=4
XRB2 MB OB  RST  RSTB VDD VSS integ1_tg wn=20u wp=40u nn=2 np=4
XRB3 MB VCM RSTB RST  VDD VSS integ1_tg wn=1u  wp=2u

* ------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------

XCSP CMC OUTP cap_cmim w=36.5u l=36.5u                 $ 2 pF, about the CMC gate load
XCSN CMC OUTN cap_cmim w=36.5u l=36.5u

* refresh capacitors charge to VCM - PB1 in K1 and share in K2
XCRP RPC RPO cap_cmim w=36.5u l=36.5u                  $ 2 pF, halves the CM error each cycle
XCRN RNC RNO cap_cmim w=36.5u l=36.5u
XFP1 RPO VCM  K1 K1B VDD VSS integ1_tg wn=2u wp=4u     $ 2 pF settle in about 0.1 us
XFP2 RPC PB1  K1 K1B VDD VSS integ1_tg wn=2u wp=4u
XFP3 RPO OUTP K2 K2B VDD VSS integ1_tg wn=2u wp=4u
XFP4 RPC CMC  K2 K2B VDD VSS integ1_tg wn=2u wp=4u
XFN1 RNO VCM  K1 K1B VDD VSS integ1_tg wn=2u wp=4u
XFN2 RNC PB1  K1 K1B VDD VSS integ1_tg wn=2u wp=4u
XFN3 RNO OUTN K2 K2B VDD VSS integ1_tg wn=2u wp=4u
XFN4 RNC CMC  K2 K2B VDD VSS integ1_tg wn=2u wp=4u

* CMRST holds CMC at its bias for the AC and noise decks
XMRI CMRSTB CMRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMRP CMRSTB CMRST VDD VDD sg13_lv_pmos w=1u   l=0.13u
XFR  CMC PB1 CMRST CMRSTB VDD VSS integ1_tg

.ends integ1
