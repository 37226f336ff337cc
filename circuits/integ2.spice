* ------------------------------------------------------------------
* integ2.spice  second integrator, crossing sampling pair
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------

.subckt integ2_tg A B EN ENB VDD VSS wn=1u wp=2u l=0.13u nn=1 np=1
XMN A EN  B VSS sg13_lv_nmos w={wn} l={l} ng={nn}     $ sized per instance
XMP A ENB B VDD sg13_lv_pmos w={wp} l={l} ng={np}     $ sized per instance
.ends integ2_tg

* ------------------------------------------------------------------
* Gain booster of an NMOS cascode
* ------------------------------------------------------------------

.subckt integ2_boost FOLD REF GATE PB1 VDD VSS
XMT  tail PB1  VDD  VDD sg13_lv_pmos w=10u l=1u        $ source unit x1, 1.25 uA
XM1  GATE FOLD tail VDD sg13_lv_pmos w=2u  l=1u        $ VSG above the cascode VGS keeps XM1 saturated
XM2  dref REF  tail VDD sg13_lv_pmos w=2u  l=1u        $ as XM1
XM3  GATE dref VSS  VSS sg13_lv_nmos w=2u  l=2u        $ long, sets the booster gain
XM4  dref dref VSS  VSS sg13_lv_nmos w=2u  l=2u        $ as XM3
XCC  GATE VSS  cap_cmim w=7u l=7u                      $ 75 fF, keeps the booster crossing under the fold pole
.ends integ2_boost

* ------------------------------------------------------------------
* Folded-cascode OTA, 4/15 of the integ1 OTA
* ------------------------------------------------------------------

* SP is inverting toward OUTP, SN toward OUTN
.subckt integ2_ota SP SN OUTP OUTN CMC FP FN GP GN PB1 PB2 NB1 VDD VSS

* input wells on the tail, as in integ1
XMT   tail PB1  VDD  VDD  sg13_lv_pmos w=160u l=1u   ng=16   $ source unit x16, 20 uA
XM1   FP   SP   tail tail sg13_lv_pmos w=400u l=0.5u ng=40   $ density of the integ1 pair
XM2   FN   SN   tail tail sg13_lv_pmos w=400u l=0.5u ng=40   $ as XM1

* folding sinks and boosted cascodes
XMS1  FP   NB1  VSS  VSS  sg13_lv_nmos w=24u  l=2u   ng=8    $ sink unit x8, 20 uA
XMS2  FN   NB1  VSS  VSS  sg13_lv_nmos w=24u  l=2u   ng=8    $ as XMS1
XMC1  OUTP GP   FP   VSS  sg13_lv_nmos w=20u  l=0.5u ng=4    $ cascode unit x4, 10 uA
XMC2  OUTN GN   FN   VSS  sg13_lv_nmos w=20u  l=0.5u ng=4    $ as XMC1

* PMOS loads, gates on the CMFB node
XMPC1 OUTP PB2  CP   VDD  sg13_lv_pmos w=40u  l=0.5u ng=4    $ cascode unit x4
XMPC2 OUTN PB2  CN   VDD  sg13_lv_pmos w=40u  l=0.5u ng=4    $ as XMPC1
XMP1  CP   CMC  VDD  VDD  sg13_lv_pmos w=80u  l=1u   ng=8    $ source unit x8, 10 uA
XMP2  CN   CMC  VDD  VDD  sg13_lv_pmos w=80u  l=1u   ng=8    $ as XMP1

.ends integ2_ota

* ------------------------------------------------------------------
* Second integrator
* ------------------------------------------------------------------

.subckt integ2 INP INN OUTP OUTN FBP FBN CMRST K1 K1B K2 K2B CA CAB CB CBB RST RSTB VCM
+ PB1 PB2 NB1 NB2 VDD VSS

XOTA SP SN OUTP OUTN CMC FP FN GP GN PB1 PB2 NB1 VDD VSS integ2_ota
* the boosters sit outside the OTA so that the loops bench can break
* each one at its output
XBP  FP NB2 GP PB1 VDD VSS integ2_boost
XBN  FN NB2 GN PB1 VDD VSS integ2_boost

* ------------------------------------------------------------------
* Integration capacitors, 2 pF a side
* ------------------------------------------------------------------

XCIP SP FBP cap_cmim w=36.5u l=36.5u                   $ 2.0 pF
XCIN SN FBN cap_cmim w=36.5u l=36.5u                   $ 2.0 pF

* ------------------------------------------------------------------
* Sampling pair, 1 pF a side
* ------------------------------------------------------------------

* K2 samples the OTA1 outputs, crossed in state A, onto the left
* plates against VCM. K1 moves the left plates to VCM and the right
* plates onto the summing nodes, so X2 grows by C_s/C_int = 0.5 of X1.
XCSP RP LP cap_cmim w=25.8u l=25.8u                    $ 1.0 pF, bottom plate on the driven side
XCSN RN LN cap_cmim w=25.8u l=25.8u                    $ as XCSP

* Every gate here works near VDD/2, where 10 um and 20 um still give
* about 4 kohm at slow_cold: 4 ns with 1 pF.
XSPA SELP INN CA  CAB VDD VSS integ2_tg wn=10u wp=20u np=2   $ state A crossing
XSPB SELP INP CB  CBB VDD VSS integ2_tg wn=10u wp=20u np=2   $ state B straight
XSNA SELN INP CA  CAB VDD VSS integ2_tg wn=10u wp=20u np=2   $ as XSPA
XSNB SELN INN CB  CBB VDD VSS integ2_tg wn=10u wp=20u np=2   $ as XSPB

XSP1 LP SELP K2 K2B VDD VSS integ2_tg wn=10u wp=20u np=2     $ sampling, left plate
XSP2 RP VCM  K2 K2B VDD VSS integ2_tg wn=10u wp=20u np=2     $ sampling, right plate
XSP3 LP VCM  K1 K1B VDD VSS integ2_tg wn=10u wp=20u np=2     $ transfer, left plate
XSP4 RP SP   K1 K1B VDD VSS integ2_tg wn=10u wp=20u np=2     $ transfer, right plate
XSN1 LN SELN K2 K2B VDD VSS integ2_tg wn=10u wp=20u np=2     $ as XSP1
XSN2 RN VCM  K2 K2B VDD VSS integ2_tg wn=10u wp=20u np=2     $ as XSP2
XSN3 LN VCM  K1 K1B VDD VSS integ2_tg wn=10u wp=20u np=2     $ as XSP3
XSN4 RN SN   K1 K1B VDD VSS integ2_tg wn=10u wp=20u np=2     $ as XSP4

* ------------------------------------------------------------------
* Reset T-switches
* ------------------------------------------------------------------

XRP1 SP MP  RST  RSTB VDD VSS integ2_tg wn=4u wp=8u          $ 2 pF discharge in about 0.2 us
XRP2 MP FBP RST  RSTB VDD VSS integ2_tg wn=4u wp=8u          $ as XRP1
XRP3 MP VCM RSTB RST  VDD VSS integ2_tg                      $ holds the midpoint only
XRN1 SN MN  RST  RSTB VDD VSS integ2_tg wn=4u wp=8u          $ as XRP1
XRN2 MN FBN RST  RSTB VDD VSS integ2_tg wn=4u wp=8u          $ as XRP1
XRN3 MN VCM RSTB RST  VDD VSS integ2_tg                      $ as XRP3

* ------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------

XCCP CMC OUTP cap_cmim w=18.2u l=18.2u                 $ 0.5 pF, about the CMC gate load
XCCN CMC OUTN cap_cmim w=18.2u l=18.2u                 $ as XCCP

* refresh capacitors charge to VCM - PB1 in K1 and share in K2
XCRP RPC RPO cap_cmim w=18.2u l=18.2u                  $ 0.5 pF, halves the CM error each cycle
XCRN RNC RNO cap_cmim w=18.2u l=18.2u                  $ as XCRP
XFP1 RPO VCM  K1 K1B VDD VSS integ2_tg                 $ minimum, 0.5 pF settle in 20 ns
XFP2 RPC PB1  K1 K1B VDD VSS integ2_tg                 $ as XFP1
XFP3 RPO OUTP K2 K2B VDD VSS integ2_tg                 $ as XFP1
XFP4 RPC CMC  K2 K2B VDD VSS integ2_tg                 $ as XFP1
XFN1 RNO VCM  K1 K1B VDD VSS integ2_tg                 $ as XFP1
XFN2 RNC PB1  K1 K1B VDD VSS integ2_tg                 $ as XFP1
XFN3 RNO OUTN K2 K2B VDD VSS integ2_tg                 $ as XFP1
XFN4 RNC CMC  K2 K2B VDD VSS integ2_tg                 $ as XFP1

* CMRST holds CMC at its bias for the AC and noise decks
XMRI CMRSTB CMRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static, minimum inverter
XMRP CMRSTB CMRST VDD VDD sg13_lv_pmos w=1u   l=0.13u  $ static, minimum inverter
XFR  CMC PB1 CMRST CMRSTB VDD VSS integ2_tg            $ DC path only

.ends integ2
