* ------------------------------------------------------------------
* integ1.spice  first integrator, swapped C_int pair
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------

.subckt integ1_tg A B EN ENB VDD VSS wn=1u wp=2u l=0.13u nn=1 np=1
XMN A EN  B VSS sg13_lv_nmos w={wn} l={l} ng={nn}     $ sized per instance
XMP A ENB B VDD sg13_lv_pmos w={wp} l={l} ng={np}     $ sized per instance
.ends integ1_tg

* ------------------------------------------------------------------
* Gain booster of an NMOS cascode
* ------------------------------------------------------------------

* PMOS-input stage with its output on the side of the sensed node, so
* that a rising folding node pulls the cascode gate down
.subckt integ1_boost FOLD REF GATE PB1 VDD VSS
XMT  tail PB1  VDD  VDD sg13_lv_pmos w=30u l=1u ng=3   $ source unit x3, 3.75 uA
XM1  GATE FOLD tail VDD sg13_lv_pmos w=4u  l=1u        $ VSG above the cascode VGS keeps XM1 saturated
XM2  dref REF  tail VDD sg13_lv_pmos w=4u  l=1u        $ as XM1
XM3  GATE dref VSS  VSS sg13_lv_nmos w=4u  l=2u        $ long, sets the booster gain of about 20
XM4  dref dref VSS  VSS sg13_lv_nmos w=4u  l=2u        $ as XM3
XCC  GATE VSS  cap_cmim w=7u l=7u                      $ 75 fF, keeps the booster crossing under the fold pole
.ends integ1_boost

* ------------------------------------------------------------------
* Folded-cascode OTA
* ------------------------------------------------------------------

* SA is inverting toward OUTP, SB toward OUTN
.subckt integ1_ota SA SB OUTP OUTN CMC FP FN GP GN PB1 PB2 NB1 VDD VSS

* The input wells sit on the tail, not on VDD. Without body effect
* the pair needs 17 mV less VSG, which the tail needs at slow_cold.
* At L = 0.5 um and W/L 3200 the pair keeps the gate area of 800u/1u
* and needs another 27 mV less VSG at slow_cold (gm/ID tables, 0.39 V
* against 0.42 V at 0.023 uA/um), so the tail keeps 50 mV of margin
* with the inputs at 0.54 V. gm/gds stays near 500.
XMT   tail PB1  VDD  VDD  sg13_lv_pmos w=600u l=1u   ng=60   $ source unit x60, 75 uA
XM1   FP   SA   tail tail sg13_lv_pmos w=1600u l=0.5u ng=160 $ W/L 3200, gm/ID 30 typical, 39 cold
XM2   FN   SB   tail tail sg13_lv_pmos w=1600u l=0.5u ng=160 $ as XM1

* folding sinks and boosted cascodes
XMS1  FP   NB1  VSS  VSS  sg13_lv_nmos w=90u  l=2u   ng=30   $ sink unit x30, 75 uA, gm/ID 15
XMS2  FN   NB1  VSS  VSS  sg13_lv_nmos w=90u  l=2u   ng=30   $ as XMS1
XMC1  OUTP GP   FP   VSS  sg13_lv_nmos w=75u  l=0.5u ng=15   $ cascode unit x15, 37.5 uA
XMC2  OUTN GN   FN   VSS  sg13_lv_nmos w=75u  l=0.5u ng=15   $ as XMC1

* PMOS loads, gates on the CMFB node
XMPC1 OUTP PB2  CP   VDD  sg13_lv_pmos w=150u l=0.5u ng=15   $ cascode unit x15
XMPC2 OUTN PB2  CN   VDD  sg13_lv_pmos w=150u l=0.5u ng=15   $ as XMPC1
XMP1  CP   CMC  VDD  VDD  sg13_lv_pmos w=300u l=1u   ng=30   $ source unit x30, 37.5 uA
XMP2  CN   CMC  VDD  VDD  sg13_lv_pmos w=300u l=1u   ng=30   $ as XMP1

.ends integ1_ota

* ------------------------------------------------------------------
* First integrator
* ------------------------------------------------------------------

.subckt integ1 SA SB OUTP OUTN FBP FBN CMRST K1 K1B K2 K2B CA CAB CB CBB RST RSTB VCM
+ PB1 PB2 NB1 NB2 VDD VSS

XOTA SA SB OUTP OUTN CMC FP FN GP GN PB1 PB2 NB1 VDD VSS integ1_ota
* the boosters sit outside the OTA so that the loops bench can break
* each one at its output
XBP  FP NB2 GP PB1 VDD VSS integ1_boost
XBN  FN NB2 GN PB1 VDD VSS integ1_boost

* ------------------------------------------------------------------
* Integration capacitors, 12 units of 6 pF a side
* ------------------------------------------------------------------

XCA1  IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCA2  IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCA3  IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCA4  IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCA5  IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCA6  IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCA7  IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCA8  IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCA9  IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCA10 IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCA11 IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCA12 IA OA cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit

XCB1  IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCB2  IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCB3  IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCB4  IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCB5  IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCB6  IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCB7  IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCB8  IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCB9  IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCB10 IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCB11 IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit
XCB12 IB OB cap_cmim w=63.2u l=63.2u                   $ 6.0 pF unit

* ------------------------------------------------------------------
* Swap switches
* ------------------------------------------------------------------

* Both devices sit close to threshold at VDD/2 and slow_cold, where
* 100 um and 200 um in 10 um fingers still give about 400 ohm. With
* 2 kohm gates the C_int path settled far past the 470 ns of a phase.
XSA1 IA SA  CA CAB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20   $ state A, input plate
XSA2 OA FBP CA CAB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20   $ state A, output plate
XSA3 IB SB  CA CAB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20   $ as XSA1
XSA4 OB FBN CA CAB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20   $ as XSA2
XSB1 IA SB  CB CBB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20   $ state B, input plate
XSB2 OA FBN CB CBB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20   $ state B, output plate
XSB3 IB SA  CB CBB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20   $ as XSB1
XSB4 OB FBP CB CBB VDD VSS integ1_tg wn=100u wp=200u nn=10 np=20   $ as XSB2

* ------------------------------------------------------------------
* Reset T-switches
* ------------------------------------------------------------------

* about 2 kohm a gate at slow_cold, so C_int discharges with 0.3 us;
* the midpoint at VCM leaves the inner gate no voltage to leak across
XRA1 IA MA  RST  RSTB VDD VSS integ1_tg wn=20u wp=40u nn=2 np=4    $ 10 um fingers
XRA2 MA OA  RST  RSTB VDD VSS integ1_tg wn=20u wp=40u nn=2 np=4    $ as XRA1
XRA3 MA VCM RSTB RST  VDD VSS integ1_tg wn=1u  wp=2u               $ holds the midpoint only
XRB1 IB MB  RST  RSTB VDD VSS integ1_tg wn=20u wp=40u nn=2 np=4    $ as XRA1
XRB2 MB OB  RST  RSTB VDD VSS integ1_tg wn=20u wp=40u nn=2 np=4    $ as XRA1
XRB3 MB VCM RSTB RST  VDD VSS integ1_tg wn=1u  wp=2u               $ as XRA3

* ------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------

XCSP CMC OUTP cap_cmim w=36.5u l=36.5u                 $ 2 pF, about the CMC gate load
XCSN CMC OUTN cap_cmim w=36.5u l=36.5u                 $ as XCSP

* refresh capacitors charge to VCM - PB1 in K1 and share in K2
XCRP RPC RPO cap_cmim w=36.5u l=36.5u                  $ 2 pF, halves the CM error each cycle
XCRN RNC RNO cap_cmim w=36.5u l=36.5u                  $ as XCRP
XFP1 RPO VCM  K1 K1B VDD VSS integ1_tg wn=2u wp=4u     $ 2 pF settle in about 0.1 us
XFP2 RPC PB1  K1 K1B VDD VSS integ1_tg wn=2u wp=4u     $ as XFP1
XFP3 RPO OUTP K2 K2B VDD VSS integ1_tg wn=2u wp=4u     $ as XFP1
XFP4 RPC CMC  K2 K2B VDD VSS integ1_tg wn=2u wp=4u     $ as XFP1
XFN1 RNO VCM  K1 K1B VDD VSS integ1_tg wn=2u wp=4u     $ as XFP1
XFN2 RNC PB1  K1 K1B VDD VSS integ1_tg wn=2u wp=4u     $ as XFP1
XFN3 RNO OUTN K2 K2B VDD VSS integ1_tg wn=2u wp=4u     $ as XFP1
XFN4 RNC CMC  K2 K2B VDD VSS integ1_tg wn=2u wp=4u     $ as XFP1

* CMRST holds CMC at its bias for the AC and noise decks
XMRI CMRSTB CMRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static, minimum inverter
XMRP CMRSTB CMRST VDD VDD sg13_lv_pmos w=1u   l=0.13u  $ static, minimum inverter
XFR  CMC PB1 CMRST CMRSTB VDD VSS integ1_tg            $ DC path only

.ends integ1
