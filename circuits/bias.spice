* ------------------------------------------------------------------
* bias.spice  OTA bias voltages, comparator current, VCM
* ------------------------------------------------------------------

* Every mirror in bias, integ1 and integ2 is built from four unit
* fingers, so that copies share one current density and one width:
*   PMOS source   w=10u l=1u    1.25 uA a finger
*   PMOS cascode  w=10u l=0.5u  2.5 uA a finger
*   NMOS sink     w=3u  l=2u    2.5 uA a finger
*   NMOS cascode  w=5u  l=0.5u  2.5 uA a finger
* Fingers stay at 10 um or less, because the PSP threshold of a wider
* single finger is far off (0.50 V against 0.35 V for a 40 um PMOS).

* ------------------------------------------------------------------
* Gain booster copy for the replica cascode
* ------------------------------------------------------------------

.subckt bias_boost FOLD REF GATE PB1 VDD VSS
XMT  tail PB1  VDD  VDD sg13_lv_pmos w=30u l=1u ng=3   $ source unit x3, as in integ1
XM1  GATE FOLD tail VDD sg13_lv_pmos w=4u  l=1u        $ as in integ1
XM2  dref REF  tail VDD sg13_lv_pmos w=4u  l=1u        $ as in integ1
XM3  GATE dref VSS  VSS sg13_lv_nmos w=4u  l=2u        $ as in integ1
XM4  dref dref VSS  VSS sg13_lv_nmos w=4u  l=2u        $ as in integ1
.ends bias_boost

* ------------------------------------------------------------------
* Half-OTA replica and PB1 servo
* ------------------------------------------------------------------

* PB1 is servoed until a 1/7.5 copy of one OTA half, its input at VCM,
* holds its output at VCM. The OTA tails and loads then balance at
* every corner, so an OTA whose CMFB node is held at PB1 (CMRST) still
* has its outputs within a few mV of VCM. The copy carries no current
* into VCM, so the servo's own offset moves only the copy's output.
.subckt bias_replica RO PB1 PB2 NB1 NB2 VCM VDD VSS
XRT   rt   PB1  VDD VDD sg13_lv_pmos w=40u  l=1u   ng=4    $ source unit x4, half-tail copy
XRI   rf   VCM  rt  rt  sg13_lv_pmos w=200u l=0.5u ng=20   $ input copy at the OTA pair density, well on its source
XRS   rf   NB1  VSS VSS sg13_lv_nmos w=12u  l=2u   ng=4    $ sink unit x4
XRC   RO   rg   rf  VSS sg13_lv_nmos w=10u  l=0.5u ng=2    $ cascode unit x2
XRB   rf   NB2  rg  PB1 VDD VSS bias_boost
XRPC  RO   PB2  rp  VDD sg13_lv_pmos w=20u  l=0.5u ng=2    $ cascode unit x2
XRL   rp   PB1  VDD VDD sg13_lv_pmos w=40u  l=1u   ng=4    $ source unit x4, load copy
.ends bias_replica

* servo amplifier, Miller-compensated across the copy; SENSE is the
* gate of XA1, joined to RO in bias, so that the loops bench can break
* the loop at the one point that every path of it passes
.subckt bias_servo SENSE RO VCM PB1 N0 VDD VSS
XAT   at   N0   VSS VSS sg13_lv_nmos w=3u   l=2u           $ sink unit x1, 2.5 uA
XA1   ad   SENSE at VSS sg13_lv_nmos w=4u   l=1u           $ weak inversion, low offset
XA2   PB1  VCM  at  VSS sg13_lv_nmos w=4u   l=1u           $ as XA1
XA3   ad   ad   VDD VDD sg13_lv_pmos w=4u   l=2u           $ long load against offset
XA4   PB1  ad   VDD VDD sg13_lv_pmos w=4u   l=2u           $ as XA3
* PB1 carries the tails and refresh capacitors of both OTAs, which put
* the servo's second pole near 2 MHz. XRZ puts the Miller zero under it.
XRZ   RO   cz   VSS rppd w=0.5u l=19u                      $ about 10 kohm, zero near the PB1 pole
XCM   cz   PB1  cap_cmim w=44.7u l=44.7u                   $ 3 pF, crossing near 1.4 MHz
.ends bias_servo

* references, mirrors and VCM
.subckt bias_ref IREF VCM PB2 NB1 NB2 ICMP N0 VDD VSS

* ------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------

* stacked diode, so that the cascoded copies below see the drain
* voltage of N0 and follow IREF closely
XM0A  N0   N0   VSS VSS sg13_lv_nmos w=12u l=2u   ng=4   $ sink unit x4, 10 uA
XM0B  IREF IREF N0  VSS sg13_lv_nmos w=20u l=0.5u ng=4   $ cascode unit x4

* ------------------------------------------------------------------
* PMOS reference gate
* ------------------------------------------------------------------

XM1A  n1   N0   VSS VSS sg13_lv_nmos w=12u l=2u   ng=4   $ sink unit x4, 10 uA copy
XM1B  pbr  IREF n1  VSS sg13_lv_nmos w=20u l=0.5u ng=4   $ cascode unit x4
XMP1  p1   pbr  VDD VDD sg13_lv_pmos w=80u l=1u   ng=8   $ source unit x8
XMP1C pbr  PB2  p1  VDD sg13_lv_pmos w=40u l=0.5u ng=4   $ cascode unit x4, keeps p1 at the OTA VSD

* ------------------------------------------------------------------
* PMOS cascode gate PB2
* ------------------------------------------------------------------

* 10 uA through 20 kohm leaves the PMOS sources 0.2 V of VSD
XM2A  n2   N0   VSS VSS sg13_lv_nmos w=12u l=2u   ng=4   $ sink unit x4, 10 uA copy
XM2B  PB2  IREF n2  VSS sg13_lv_nmos w=20u l=0.5u ng=4   $ cascode unit x4
XRP   VDD  p2   VSS rppd w=0.5u l=38u                    $ about 20 kohm
XMP2  PB2  PB2  p2  VDD sg13_lv_pmos w=40u l=0.5u ng=4   $ cascode unit x4, VSG of the OTA cascodes

* ------------------------------------------------------------------
* Fold level NB2 and sink gate NB1
* ------------------------------------------------------------------

* The OTA boosters hold their folding nodes at NB2. At 0.22 V the
* sinks stay saturated at fast_hot and the outputs still reach VCM -
* 0.2 V at slow_cold.
XMP3  p3   pbr  VDD VDD sg13_lv_pmos w=80u l=1u   ng=8   $ source unit x8, 10 uA
XMP3C gr   PB2  p3  VDD sg13_lv_pmos w=40u l=0.5u ng=4   $ cascode unit x4
XMG   gr   gr   NB2 VSS sg13_lv_nmos w=20u l=0.5u ng=4   $ cascode unit x4, VGS above NB2
XRN   NB2  VSS  VSS rppd w=0.5u l=42u                    $ about 22 kohm

* replica sink at VDS = NB2, diode-connected through its cascode
XMP4  p4   pbr  VDD VDD sg13_lv_pmos w=80u l=1u   ng=8   $ source unit x8, 10 uA
XMP4C NB1  PB2  p4  VDD sg13_lv_pmos w=40u l=0.5u ng=4   $ cascode unit x4
XMRC  NB1  gr   d4  VSS sg13_lv_nmos w=20u l=0.5u ng=4   $ cascode unit x4, same VGS as XMG
XMRS  d4   NB1  VSS VSS sg13_lv_nmos w=12u l=2u   ng=4   $ sink unit x4

* ------------------------------------------------------------------
* Comparator current
* ------------------------------------------------------------------

XMP5  p5   pbr  VDD VDD sg13_lv_pmos w=160u l=1u  ng=16  $ source unit x16, 20 uA
XMP5C ICMP PB2  p5  VDD sg13_lv_pmos w=80u  l=0.5u ng=8  $ cascode unit x8

* ------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------

XRV1  VDD  VCM  VSS rppd w=0.5u l=288u                   $ about 150 kohm, 4 uA in the divider
XRV2  VCM  VSS  VSS rppd w=0.5u l=288u                   $ as XRV1
XCV   VCM  VSS  cap_cmim w=57.7u l=57.7u                 $ 5 pF, holds VCM against switch charge

.ends bias_ref

* ------------------------------------------------------------------
* Bias generator
* ------------------------------------------------------------------

.subckt bias IREF VCM PB1 PB2 NB1 NB2 ICMP VDD VSS
XREF  IREF VCM PB2 NB1 NB2 ICMP n0 VDD VSS bias_ref
XREP  ro   PB1 PB2 NB1 NB2 VCM VDD VSS bias_replica
XSRV  ro   ro  VCM PB1 n0  VDD VSS bias_servo
.ends bias
