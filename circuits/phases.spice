* ------------------------------------------------------------------
* phases.spice  local clocks and swap states from the bench phases
* ------------------------------------------------------------------

.include gates.spice

.subckt phases P1 P2 PL PCH IRST K1 K1B K2 K2B KL KLB CA CAB CB CBB RST RSTB VDD VSS

* ------------------------------------------------------------------
* Transfer phases
* ------------------------------------------------------------------

* K1 and K2 each load about 1 pF of switch gates; three stages keep the
* transient solver's edge count low
XI1A P1  p1b  VDD VSS gates_inv wn=1u wp=2u        $ small pin load
XI1B p1b K1   VDD VSS gates_inv wn=8u wp=16u       $ 1 pF in about 0.2 ns
XI1C K1  K1B  VDD VSS gates_inv wn=8u wp=16u

XI2A P2  p2b  VDD VSS gates_inv wn=1u wp=2u
XI2B p2b K2   VDD VSS gates_inv wn=8u wp=16u
XI2C K2  K2B  VDD VSS gates_inv wn=8u wp=16u

* ------------------------------------------------------------------
* Comparator strobe
* ------------------------------------------------------------------

XILA PL  plb  VDD VSS gates_inv wn=0.5u wp=1u
XILB plb KL   VDD VSS gates_inv wn=2u   wp=4u      $ latch and reset gates only
XILC KL  KLB  VDD VSS gates_inv wn=2u   wp=4u

* ------------------------------------------------------------------
* Swap states
* ------------------------------------------------------------------

* cross-coupled NORs fed back from the buffered outputs, so CA and CB
* never overlap at the switches themselves
XICA PCH pchn VDD VSS gates_inv wn=0.5u wp=1u
XICB pchn pchi VDD VSS gates_inv wn=1u   wp=2u
XNA  pchn CB  na  VDD VSS gates_nor2 wn=1u wp=4u
XNB  pchi CA  nb  VDD VSS gates_nor2 wn=1u wp=4u
XIA1 na   CAB VDD VSS gates_inv wn=8u wp=16u
XIA2 CAB  CA  VDD VSS gates_inv wn=8u wp=16u       $ integ1 swap gates, 0.65 pF, 1.25 pF on CAB
XIB1 nb   CBB VDD VSS gates_inv wn=8u wp=16u
XIB2 CBB  CB  VDD VSS gates_inv wn=8u wp=16u

* ------------------------------------------------------------------
* Integrator reset
* ------------------------------------------------------------------

XIRA IRST irb  VDD VSS gates_inv wn=0.5u wp=1u     $ buffer after the logic's bridge
XIRB irb  RST  VDD VSS gates_inv wn=4u   wp=8u
XIRC RST  RSTB VDD VSS gates_inv wn=4u   wp=8u

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

* local clock trunks of about 300 um at 0.1 fF/um
XWK1 K1 VSS cparasitic c=30f
XWK2 K2 VSS cparasitic c=30f
XWCA CA VSS cparasitic c=30f
XWCB CB VSS cparasitic c=30f

.ends phases
