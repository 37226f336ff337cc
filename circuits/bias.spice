* ------------------------------------------------------------------
* bias.spice  OTA bias voltages, comparator current, VCM
* ------------------------------------------------------------------

* Unit fingers shared with integ1 and integ2, so that every mirror
* runs at one current density and one finger width:
*   PMOS source   w=10u  l=1u    1.25 uA a finger
*   PMOS cascode  w=10u  l=0.5u  2.5 uA a finger
*   NMOS sink     w=3u   l=2u    2.5 uA a finger
*   NMOS cascode  w=5u   l=0.5u  2.5 uA a finger
* Fingers stay at 10 um or less because wider single fingers leave
* the range where the PSP threshold fits.

* ------------------------------------------------------------------
* Gain booster copy for the replica cascode
* ------------------------------------------------------------------

.subckt bias_boost FOLD REF GATE PB1 VDD VSS
XMT  tail PB1  VDD  VDD sg13_lv_pmos w=30u l=1u ng=3   $ as in the OTA boosters
XM1  GATE FOLD tail VDD sg13_lv_pmos w=4u  l=1u
XM2  dref REF  tail VDD sg13_lv_pmos w=4u  l=1u
XM3  GATE dref VSS  VSS sg13_lv_nmos w=4u  l=2u
XM4  dref dref VSS  VSS sg13_lv_nmos w=4u  l=2u
.ends bias_boost

.subckt bias IREF VCM PB1 PB2 NB1 NB2 ICMP VDD VSS

* ------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------

* stacked diode, so the mirrors below see the drain voltage of n0
XM0A n0   n0   VSS VSS sg13_lv_nmos w=12u l=2u   ng=4   $ sink unit x4, 10 uA
XM0B IREF IREF n0  VSS sg13_lv_nmos w=20u l=0.5u ng=4   $ cascode unit x4

* ------------------------------------------------------------------
* PMOS reference gate
* ------------------------------------------------------------------

XM1A n1   n0   VSS VSS sg13_lv_nmos w=12u l=2u   ng=4   $ 10 uA copy of IREF
XM1B pbr  IREF n1  VSS sg13_lv_nmos w=20u l=0.5u ng=4
XMP1 p1   pbr  VDD VDD sg13_lv_pmos w=80u l=1u   ng=8   $ source unit x8
XMP1C pbr PB2  p1  VDD sg13_lv_pmos w=40u l=0.5u ng=4   $ cascode unit x4, VSD of p1 as in the OTA

* ------------------------------------------------------------------
* PMOS cascode gate PB2
* ------------------------------------------------------------------

* 10 uA through 20 kohm puts the PMOS sources at VSD = 0.2 V
XM2A n2   n0   VSS VSS sg13_lv_nmos w=12u l=2u   ng=4
XM2B PB2  IREF n2  VSS sg13_lv_nmos w=20u l=0.5u ng=4
XRP  VDD  p2   VSS rppd w=0.5u l=38u                    $ about 20 kohm
XMP2 PB2  PB2  p2  VDD sg13_lv_pmos w=40u l=0.5u ng=4   $ cascode unit x4

* ------------------------------------------------------------------
* Fold level NB2 and the sink gate NB1
* ------------------------------------------------------------------

* NB2 sets the folding nodes of the OTAs through their gain boosters
XMP3 p3   pbr  VDD VDD sg13_lv_pmos w=80u l=1u   ng=8
XMP3C gr  PB2  p3  VDD sg13_lv_pmos w=40u l=0.5u ng=4
XMG  gr   gr   NB2 VSS sg13_lv_nmos w=20u l=0.5u ng=4   $ cascode unit x4
XRN  NB2  VSS  VSS rppd w=0.5u l=42u                    $ about 22 kohm, 0.22 V

* replica sink at VDS = NB2, diode-connected through its cascode
XMP4 p4   pbr  VDD VDD sg13_lv_pmos w=80u l=1u   ng=8
XMP4C NB1 PB2  p4  VDD sg13_lv_pmos w=40u l=0.5u ng=4
XMRC NB1  gr   d4  VSS sg13_lv_nmos w=20u l=0.5u ng=4
XMRS d4   NB1  VSS VSS sg13_lv_nmos w=12u l=2u   ng=4

* ------------------------------------------------------------------
* PMOS source gate PB1 from a half-OTA replica
* ------------------------------------------------------------------

* PB1 is servoed until a 1/7.5 copy of one OTA half, input at VCM,
* holds its output at VCM. The OTA tails and loads then balance at
* every corner, so a held CMFB node still leaves the outputs at VCM.
XRT  rt   PB1  VDD  VDD sg13_lv_pmos w=40u  l=1u   ng=4    $ source unit x4, half-tail copy
XRI  rf   VCM  rt   rt  sg13_lv_pmos w=100u l=1u   ng=10   $ input copy, 10 um fingers
XRS  rf   NB1  VSS  VSS sg13_lv_nmos w=12u  l=2u   ng=4    $ sink unit x4
XRC  ro   rg   rf   VSS sg13_lv_nmos w=10u  l=0.5u ng=2    $ cascode unit x2
XRB  rf   NB2  rg   PB1 VDD VSS bias_boost
XRPC ro   PB2  rp   VDD sg13_lv_pmos w=20u  l=0.5u ng=2    $ cascode unit x2
XRL  rp   PB1  VDD  VDD sg13_lv_pmos w=40u  l=1u   ng=4    $ source unit x4, load copy

* servo amplifier, Miller-compensated across the replica
XAT  at   n0   VSS  VSS sg13_lv_nmos w=3u   l=2u           $ about 2.5 uA
XA1  ad   ro   at   VSS sg13_lv_nmos w=4u   l=1u
XA2  PB1  VCM  at   VSS sg13_lv_nmos w=4u   l=1u
XA3  ad   ad   VDD  VDD sg13_lv_pmos w=4u   l=2u
XA4  PB1  ad   VDD  VDD sg13_lv_pmos w=4u   l=2u
XCM  ro   PB1  cap_cmim w=36.5u l=36.5u                    $ 2 pF, servo crossing near 2 MHz

* ------------------------------------------------------------------
* Comparator current
* ------------------------------------------------------------------

XMP5 p5   pbr  VDD VDD sg13_lv_pmos w=160u l=1u  ng=16  $ source unit x16, 20 uA
XMP5C ICMP PB2 p5  VDD sg13_lv_pmos w=80u l=0.5u ng=8

* ------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------

XRV1 VDD  VCM  VSS rppd w=0.5u l=288u                   $ about 150 kohm
XRV2 VCM  VSS  VSS rppd w=0.5u l=288u
XCV  VCM  VSS  cap_cmim w=57.7u l=57.7u                 $ 5 pF, holds VCM against switch charge

.ends bias
