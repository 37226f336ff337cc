* ------------------------------------------------------------------
* adder.spice  passive adder of X1 and X2 onto the comparator
* ------------------------------------------------------------------

* transmission gate, on while G is high
.subckt adder_tg A B G GB VDD VSS wn=2u wp=4u
XMN A G B VSS sg13_lv_nmos w={wn} l=0.13u
XMP A GB B VDD sg13_lv_pmos w={wp} l=0.13u
.ends adder_tg

.subckt adder X1P X1N X2P X2N YP YN K1 K1B K2 K2B CA CAB CB CBB VCM VDD VSS

* ------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------

XC1P YP B1P cap_cmim w=18.2u l=18.2u    $ 0.50 pF, 331 um2 plus perimeter
XC2P YP B2P cap_cmim w=18.2u l=18.2u
XC1N YN B1N cap_cmim w=18.2u l=18.2u
XC2N YN B2N cap_cmim w=18.2u l=18.2u

* ------------------------------------------------------------------
* X1 crossing
* ------------------------------------------------------------------

* crossed in state A and straight in state B. These gates move only
* between cycles, so they are wide for settling and add no injection
XSAP X1N M1P CA CAB VDD VSS adder_tg wn=4u wp=8u    $ 18 kohm at VDD/2, slow_cold
XSAN X1P M1N CA CAB VDD VSS adder_tg wn=4u wp=8u
XSBP X1P M1P CB CBB VDD VSS adder_tg wn=4u wp=8u
XSBN X1N M1N CB CBB VDD VSS adder_tg wn=4u wp=8u

* X2 passes a copy of the crossing, one pair always on and one always
* off, so both inputs reach the tracking switches through equal impedance
* and junctions. Without it the charge released at the end of P1 weights
* X1 and X2 up to 2% apart
XDPA X2P M2P VDD VSS VDD VSS adder_tg wn=4u wp=8u
XDNA X2N M2N VDD VSS VDD VSS adder_tg wn=4u wp=8u
XDPB X2N M2P VSS VDD VDD VSS adder_tg wn=4u wp=8u
XDNB X2P M2N VSS VDD VDD VSS adder_tg wn=4u wp=8u

* ------------------------------------------------------------------
* Tracking in P1
* ------------------------------------------------------------------

* the opening of these four sets the sample, so all four are equal
XT1P M1P B1P K1 K1B VDD VSS adder_tg wn=2u wp=4u    $ 49 kohm slow_cold, 2.4 kohm typical
XT2P M2P B2P K1 K1B VDD VSS adder_tg wn=2u wp=4u
XT1N M1N B1N K1 K1B VDD VSS adder_tg wn=2u wp=4u
XT2N M2N B2N K1 K1B VDD VSS adder_tg wn=2u wp=4u

* ------------------------------------------------------------------
* Reset in P2
* ------------------------------------------------------------------

XR1P B1P VCM K2 K2B VDD VSS adder_tg wn=2u wp=4u    $ 25 ns with 0.5 pF at slow_cold
XR2P B2P VCM K2 K2B VDD VSS adder_tg wn=2u wp=4u
XR1N B1N VCM K2 K2B VDD VSS adder_tg wn=2u wp=4u
XR2N B2N VCM K2 K2B VDD VSS adder_tg wn=2u wp=4u
XRYP YP  VCM K2 K2B VDD VSS adder_tg wn=4u wp=8u    $ carries both capacitors of a side
XRYN YN  VCM K2 K2B VDD VSS adder_tg wn=4u wp=8u

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

* about 100 um of Metal2 from the capacitors to the comparator inputs
XWYP YP VSS cparasitic c=10f
XWYN YN VSS cparasitic c=10f

.ends adder
