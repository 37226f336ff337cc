* ------------------------------------------------------------------
* comparator.spice  preamplifiers, strobed latch and bit latch
* ------------------------------------------------------------------

.subckt comparator_inv A Y VDD VSS wn=0.5u wp=1u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends comparator_inv

.subckt comparator_nand2 A B Y VDD VSS wn=1u wp=1u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u
XMNB mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends comparator_nand2

.subckt comparator_nor2 A B Y VDD VSS wn=0.5u wp=2u
XMPA mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B mid VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends comparator_nor2

.subckt comparator_nor3 A B C Y VDD VSS wn=0.5u wp=3u
XMPA m1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB m2 B m1 VDD sg13_lv_pmos w={wp} l=0.13u
XMPC Y C m2 VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends comparator_nor3

.subckt comparator YP YN KL KLB RST RSTB BIT BITB ICMP VDD VSS

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------

XMB  ICMP ICMP VSS VSS sg13_lv_nmos w=12u l=1u ng=2   $ 20 uA, gm/ID 15 typical
XMT1 T1   ICMP VSS VSS sg13_lv_nmos w=6u l=1u         $ 10 uA tail, half the diode
XMT2 T2   ICMP VSS VSS sg13_lv_nmos w=6u l=1u

* ------------------------------------------------------------------
* First preamplifier
* ------------------------------------------------------------------

XM1A A1N YP T1 VSS sg13_lv_nmos w=8u l=1u ng=2     $ gm/ID 20, VGS 0.36 V at slow_cold
XM1B A1P YN T1 VSS sg13_lv_nmos w=8u l=1u ng=2
XM1C A1N A1N VDD VDD sg13_lv_pmos w=1.6u l=0.5u    $ gm/ID 11, VSG 0.58 V at slow_cold
XM1D A1P A1P VDD VDD sg13_lv_pmos w=1.6u l=0.5u
XM1E A1N A1P VDD VDD sg13_lv_pmos w=0.8u l=0.5u    $ half the diode, triples the gain
XM1F A1P A1N VDD VDD sg13_lv_pmos w=0.8u l=0.5u

* ------------------------------------------------------------------
* Second preamplifier
* ------------------------------------------------------------------

XM2A A2N A1P T2 VSS sg13_lv_nmos w=8u l=1u ng=2     $ as the first
XM2B A2P A1N T2 VSS sg13_lv_nmos w=8u l=1u ng=2
XM2C A2N A2N VDD VDD sg13_lv_pmos w=3.2u l=0.5u    $ twice the first, VSG 0.53 V at slow_cold
XM2D A2P A2P VDD VDD sg13_lv_pmos w=3.2u l=0.5u
XM2E A2N A2P VDD VDD sg13_lv_pmos w=1.6u l=0.5u    $ half the diode
XM2F A2P A2N VDD VDD sg13_lv_pmos w=1.6u l=0.5u

* ------------------------------------------------------------------
* Strobed latch
* ------------------------------------------------------------------

* LN falls when YP is above YN. At slow_cold the inputs sit only about
* 0.55 V above VSS, so the input pair is wide and the second preamplifier
* holds its outputs high; the winning side discharges through it
XM3T S  KL  VSS VSS sg13_lv_nmos w=16u l=0.13u    $ tail, twice an input device
XM3A DN A2P S   VSS sg13_lv_nmos w=8u l=0.13u     $ 2.7 ns to BIT at slow_cold with w=4u, 1.8 ns here
XM3B DP A2N S   VSS sg13_lv_nmos w=8u l=0.13u
XM3C LN LP  DN  VSS sg13_lv_nmos w=1u l=0.13u     $ regeneration
XM3D LP LN  DP  VSS sg13_lv_nmos w=1u l=0.13u
XM3E LN LP  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM3F LP LN  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM3G LN KL  VDD VDD sg13_lv_pmos w=1u l=0.13u    $ precharge while KL is low
XM3H LP KL  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM3I DN KL  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM3J DP KL  VDD VDD sg13_lv_pmos w=1u l=0.13u

* ------------------------------------------------------------------
* Bit latch
* ------------------------------------------------------------------

* LN and LP see equal gates, because any load difference between them
* shifts the decision by far more than 100 uV; RST holds both inputs
* low and clears Q, so BIT stays low until the first strobe after it
XGS LN  RST SET VDD VSS comparator_nor2 wn=0.5u wp=2u
XGR LP  RST CLR VDD VSS comparator_nor2 wn=0.5u wp=2u
XGQ CLR QB  RST Q VDD VSS comparator_nor3 wn=0.5u wp=3u
XGB SET Q   QB  VDD VSS comparator_nor2 wn=0.5u wp=2u

* ------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------

XIQ1 Q  BITN VDD VSS comparator_inv wn=0.5u wp=1u
XIQ2 BITN BIT VDD VSS comparator_inv wn=1u wp=2u     $ steering NANDs, pin buffer, bridge
XIB1 QB BITP VDD VSS comparator_inv wn=0.5u wp=1u
XIB2 BITP BITB VDD VSS comparator_inv wn=1u wp=2u

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

* BIT and BITB run about 200 um to the steering and the logic
XWBT BIT  VSS cparasitic c=20f
XWBB BITB VSS cparasitic c=20f

.ends comparator
