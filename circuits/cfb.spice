* ------------------------------------------------------------------
* cfb.spice  reference pair C_fb with bit-steered transfer
* ------------------------------------------------------------------

.include gates.spice

.subckt cfb SA SB BIT BITB K1 K1B K2 K2B CA CAB CB CBB RST RSTB VCM VDD VSS

* ------------------------------------------------------------------
* Reference pair
* ------------------------------------------------------------------

* 4 x 2.5 pF a side, joint node floating like the target
XCA1 FA JF cap_cmim w=40.8u l=40.8u    $ 2.50 pF, area 1665 um2 plus perimeter
XCA2 FA JF cap_cmim w=40.8u l=40.8u
XCA3 FA JF cap_cmim w=40.8u l=40.8u
XCA4 FA JF cap_cmim w=40.8u l=40.8u
XCB1 FB JF cap_cmim w=40.8u l=40.8u
XCB2 FB JF cap_cmim w=40.8u l=40.8u
XCB3 FB JF cap_cmim w=40.8u l=40.8u
XCB4 FB JF cap_cmim w=40.8u l=40.8u

XRJ JF VCM RST RSTB VDD VSS gates_tg w=1u    $ joint node to VCM during reset

* ------------------------------------------------------------------
* Drive in P1
* ------------------------------------------------------------------

* FA high and FB low; the dummies DA and DB take the opposite levels with
* identical drivers and switches but no capacitor, so the outer-plate
* strays of FA and FB cancel instead of adding to C_fb
XDFA VSS FA K1 K1B VDD VSS gates_tinv wn=8u wp=16u    $ 10 pF in about 5 ns
XDFB VDD FB K1 K1B VDD VSS gates_tinv wn=8u wp=16u
XDDA VDD DA K1 K1B VDD VSS gates_tinv wn=8u wp=16u
XDDB VSS DB K1 K1B VDD VSS gates_tinv wn=8u wp=16u

* ------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------

* cross when PCH state equals BIT, so that BIT high always removes charge from C_intA
XSA  CA BIT  nsela VDD VSS gates_nand2 wn=1u wp=1u
XSB  CB BITB nselb VDD VSS gates_nand2 wn=1u wp=1u
XSC  nsela nselb steer VDD VSS gates_nand2 wn=1u wp=1u
XSD  steer steerb VDD VSS gates_inv wn=1u wp=2u
XGC  K2 steer  crossb VDD VSS gates_nand2 wn=4u wp=4u
XGS  K2 steerb straightb VDD VSS gates_nand2 wn=4u wp=4u
XGC2 crossb cross VDD VSS gates_inv wn=4u wp=8u        $ 8 switch gates of 30 um
XGS2 straightb straight VDD VSS gates_inv wn=4u wp=8u

* ------------------------------------------------------------------
* Transfer in P2
* ------------------------------------------------------------------

* 30 um gates: about 3 kohm per T-switch at slow_cold, 30 ns with 10 pF
XTAS FA SA straight straightb VCM VDD VSS gates_tsw w=30u
XTBS FB SB straight straightb VCM VDD VSS gates_tsw w=30u
XTAC FA SB cross crossb VCM VDD VSS gates_tsw w=30u
XTBC FB SA cross crossb VCM VDD VSS gates_tsw w=30u
XUAS DA SA straight straightb VCM VDD VSS gates_tsw w=30u
XUBS DB SB straight straightb VCM VDD VSS gates_tsw w=30u
XUAC DA SB cross crossb VCM VDD VSS gates_tsw w=30u
XUBC DB SA cross crossb VCM VDD VSS gates_tsw w=30u

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

* 200 um of Metal2 from the array to the switches at 0.1 fF/um; the
* dummies get the same run, so this too cancels
XWFA FA VSS cparasitic c=20f
XWFB FB VSS cparasitic c=20f
XWDA DA VSS cparasitic c=20f
XWDB DB VSS cparasitic c=20f

.ends cfb
