* ------------------------------------------------------------------
* phases.spice  local clocks, swap states and drive polarity
* ------------------------------------------------------------------

.include gates.spice

* ------------------------------------------------------------------
* Double-edge flip-flop
* ------------------------------------------------------------------

* one latch transparent while CK is low, one while it is high, and a mux
* that passes the one that holds, so Q is D as it was at the last edge

* The mux is made of tri-state inverters, so that no channel joins a
* storage node to Q. With transmission gates there, a held latch flipped
* in converter runs whose time step spanned a logic edge. Each latch has
* a clock of its own: CL low opens the low latch, CH high the high one.
* While RSTN is low both are open and neither feedback inverter drives,
* so Q is D and no latch regenerates while the supply ramps. The skew of
* each latch (strong inverter pull-down, strong keeper pull-up) is kept
* from the first design, which powered up without RSTN.
.subckt phases_detff D Q CK CKB CL CLB CH CHB VDD VSS
XTL D   ml  CLB CL  VDD VSS gates_tg w=0.5u
XIL ml  ql  VDD VSS gates_inv wn=2u wp=1u                 $ low threshold
XFL ql  ml  CL  CLB VDD VSS gates_tinv wn=0.5u wp=4u      $ high threshold, holds while CL is high
XTH D   mh  CH  CHB VDD VSS gates_tg w=0.5u
XIH mh  qh  VDD VSS gates_inv wn=2u wp=1u
XFH qh  mh  CHB CH  VDD VSS gates_tinv wn=0.5u wp=4u      $ holds while CH is low
XML ql  Q   CK  CKB VDD VSS gates_tinv wn=0.5u wp=1u      $ one select or buffer input
XMH qh  Q   CKB CK  VDD VSS gates_tinv wn=0.5u wp=1u
.ends phases_detff

.subckt phases P1 P2 PL PCH IRST SMODE SNEXT SAFTER RSTN K1 K1B K2 K2B KL KLB CA CAB CB CBB NA NB
+ RST RSTB VDD VSS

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
* Swap inputs captured at both PCH edges
* ------------------------------------------------------------------

XICA PCH  pchn VDD VSS gates_inv wn=1u wp=2u      $ clocks the flip-flops, about 25 fF
XICB pchn pchi VDD VSS gates_inv wn=1u wp=2u

XIMA SMODE  smn VDD VSS gates_inv wn=0.5u wp=1u    $ buffers after the logic's bridge
XINA SNEXT  snn VDD VSS gates_inv wn=0.5u wp=1u
XIAA SAFTER san VDD VSS gates_inv wn=0.5u wp=1u

* latch clocks: CL is PCH gated by RSTN, CH is PCH or not RSTN; they lag
* the mux selects by one gate, while the inputs move only at P2 edges
XIRA1 RSTN rstnb VDD VSS gates_inv wn=0.5u wp=1u    $ pin buffer
XIRA2 rstnb rsti VDD VSS gates_inv wn=0.5u wp=1u
XGCL pchi rsti clb VDD VSS gates_nand2 wn=1u wp=1u  $ three flip-flops, 15 um of gate each clock
XICL clb  cl   VDD VSS gates_inv wn=1u wp=2u
XGCH pchn rsti ch  VDD VSS gates_nand2 wn=1u wp=1u
XICH ch   chb  VDD VSS gates_inv wn=1u wp=2u

XFM smn moden pchi pchn cl clb ch chb VDD VSS phases_detff
XFN snn nextn pchi pchn cl clb ch chb VDD VSS phases_detff
XFA san aftern pchi pchn cl clb ch chb VDD VSS phases_detff

XIMB moden mode  VDD VSS gates_inv wn=0.5u wp=1u   $ static selects, no speed needed
XIMC mode  modeb VDD VSS gates_inv wn=0.5u wp=1u

* ------------------------------------------------------------------
* Swap states
* ------------------------------------------------------------------

* state A while PCH is high, or as the logic gives it in random mode;
* srcm is low in state A
XSP pchn  srcm modeb mode VDD VSS gates_tg w=1u   $ one inverter gate
XSR nextn srcm mode modeb VDD VSS gates_tg w=1u
XISA srcm srci VDD VSS gates_inv wn=0.5u wp=1u
XISB srci srcn VDD VSS gates_inv wn=1u   wp=2u     $ one NOR input each

* cross-coupled NORs fed back from the buffered outputs, so CA and CB
* never overlap at the switches themselves
XNA  srcn CB  nora VDD VSS gates_nor2 wn=1u wp=4u
XNB  srci CA  norb VDD VSS gates_nor2 wn=1u wp=4u
XIA1 nora CAB VDD VSS gates_inv wn=8u wp=16u
XIA2 CAB  CA  VDD VSS gates_inv wn=8u wp=16u       $ integ1 swap gates, 0.65 pF, 1.25 pF on CAB
XIB1 norb CBB VDD VSS gates_inv wn=8u wp=16u
XIB2 CBB  CB  VDD VSS gates_inv wn=8u wp=16u

* ------------------------------------------------------------------
* Drive polarity of the sensor and zoom pairs
* ------------------------------------------------------------------

* NA is high while the next cycle is in state A: the opposite of the PCH
* state in periodic mode, SAFTER as captured at the last edge in random
* mode; drvm has the level of NB
XDP pchi   drvm modeb mode VDD VSS gates_tg w=1u
XDR aftern drvm mode modeb VDD VSS gates_tg w=1u
XID1 drvm dra VDD VSS gates_inv wn=1u wp=2u       $ fanout of four to the drivers
XID2 dra  drb VDD VSS gates_inv wn=1u wp=2u
XID3 drb  NA  VDD VSS gates_inv wn=4u wp=8u        $ eight driver gates, 0.15 pF
XID4 dra  NB  VDD VSS gates_inv wn=4u wp=8u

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
XWNA NA VSS cparasitic c=30f
XWNB NB VSS cparasitic c=30f

.ends phases
