* ------------------------------------------------------------------
* comparator.spice  preamplifiers, strobed latch and bit latch
* ------------------------------------------------------------------

.subckt comparator_inv A Y VDD VSS wn=0.5u wp=1u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends comparator_inv

.subckt comparator_tg A B G GB VDD VSS w=0.5u
XMN A G  B VSS sg13_lv_nmos w={w} l=0.13u
XMP A GB B VDD sg13_lv_pmos w={w} l=0.13u
.ends comparator_tg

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

* RSTB is not used inside and only completes the phase bus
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

XM1A A1N YP T1 VSS sg13_lv_nmos w=8u l=1u ng=2     $ gm/ID 21 typical, VGS 0.37 V at slow_cold
XM1B A1P YN T1 VSS sg13_lv_nmos w=8u l=1u ng=2
XM1C A1N A1N VDD VDD sg13_lv_pmos w=1.6u l=0.5u    $ gm/ID 11 typical, VSG 0.56 V at slow_cold
XM1D A1P A1P VDD VDD sg13_lv_pmos w=1.6u l=0.5u
XM1E A1N A1P VDD VDD sg13_lv_pmos w=0.8u l=0.5u    $ half the diode, triples the gain
XM1F A1P A1N VDD VDD sg13_lv_pmos w=0.8u l=0.5u

* ------------------------------------------------------------------
* Second preamplifier
* ------------------------------------------------------------------

XM2A A2N A1P T2 VSS sg13_lv_nmos w=8u l=1u ng=2     $ as the first
XM2B A2P A1N T2 VSS sg13_lv_nmos w=8u l=1u ng=2
XM2C A2N A2N VDD VDD sg13_lv_pmos w=3.2u l=0.5u    $ twice the first, VSG 0.52 V at slow_cold
XM2D A2P A2P VDD VDD sg13_lv_pmos w=3.2u l=0.5u
XM2E A2N A2P VDD VDD sg13_lv_pmos w=1.6u l=0.5u    $ half the diode
XM2F A2P A2N VDD VDD sg13_lv_pmos w=1.6u l=0.5u

* ------------------------------------------------------------------
* Strobe gate
* ------------------------------------------------------------------

* No strobe while RST holds the bit. With both integrators in reset the
* latch input is a few uV, and the converter runs stopped with "Timestep
* too small" at the strobe edge of a reset cycle (fast_hot, 26.483 us in
* a calibration run at 2.75 pF), with the latch still at its metastable
* point; the bit is held under RST, so that decision was never used.
* RST is taken only while KL is low (RSTL), because under FORCE it falls
* with the RSTN pin, inside a strobe, and a strobe started there met the
* same null input
XRT RST  RSTL KLB KL VDD VSS comparator_tg w=1u       $ open while KL is low, overrides the keeper
XRI RSTL RSTLB VDD VSS comparator_inv wn=0.5u wp=1u
XRK RSTLB RSTL VDD VSS comparator_inv wn=0.3u wp=0.3u $ keeper, weaker than the gate
XGK KLB RSTL KS VDD VSS comparator_nor2 wn=2u wp=8u   $ tail and precharge gates, about 40 fF

* ------------------------------------------------------------------
* Strobed latch
* ------------------------------------------------------------------

* LN falls when YP is above YN. At slow_cold the latch inputs sit only
* 0.56 V above VSS, near threshold, and the winning output discharges
* through its input device. A narrow pair with the first preamplifier's
* loads took 6 ns from KL to BIT there, and this sizing takes 1.9 ns
XM3T S  KS  VSS VSS sg13_lv_nmos w=16u l=0.13u    $ tail, twice an input device
XM3A DN A2P S   VSS sg13_lv_nmos w=8u l=0.13u     $ wide for current near threshold
XM3B DP A2N S   VSS sg13_lv_nmos w=8u l=0.13u
XM3C LN LP  DN  VSS sg13_lv_nmos w=1u l=0.13u     $ regeneration, small for little output load
XM3D LP LN  DP  VSS sg13_lv_nmos w=1u l=0.13u
XM3E LN LP  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM3F LP LN  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM3G LN KS  VDD VDD sg13_lv_pmos w=1u l=0.13u    $ precharge while KS is low
XM3H LP KS  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM3I DN KS  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM3J DP KS  VDD VDD sg13_lv_pmos w=1u l=0.13u

* ------------------------------------------------------------------
* Bit latch
* ------------------------------------------------------------------

* LN and LP, and SET and CLR behind them, see identical gates, because
* the latch reads any load difference as offset. A NAND on one side and
* a NOR on the other flipped 100 uV decisions, and a NOR2 against a NOR3
* still left a few uV, so the spare NOR3 input is grounded. RST holds SET
* and CLR low and clears Q, so BIT stays low until the first strobe after
* RST falls
XGS LN  RST SET VDD VSS comparator_nor2 wn=0.5u wp=2u    $ minimum, stacked PMOS 4x
XGR LP  RST CLR VDD VSS comparator_nor2 wn=0.5u wp=2u
XGQ CLR QB  RST Q  VDD VSS comparator_nor3 wn=0.5u wp=3u    $ three stacked PMOS 6x
XGB SET Q   VSS QB VDD VSS comparator_nor3 wn=0.5u wp=3u

* ------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------

XIQ1 Q  BITN VDD VSS comparator_inv wn=0.5u wp=1u    $ minimum, keeps Q lightly loaded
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
