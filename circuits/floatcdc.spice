* ------------------------------------------------------------------
* floatcdc.spice  top level of the converter with its calibration
* ------------------------------------------------------------------

.include bias.spice
.include phases.spice
.include sensor.spice
.include zoom.spice
.include cfb.spice
.include integ1.spice
.include integ2.spice
.include adder.spice
.include comparator.spice

.subckt floatcdc VDD VSS IREF ELA ELB P1 P2 PL PCH SWAPRND RSTN FORCE FCODE0 FCODE1 FCODE2 FCODE3
+ FCODE4 BIT DONE CODE0 CODE1 CODE2 CODE3 CODE4

* ------------------------------------------------------------------
* Bias and clocks
* ------------------------------------------------------------------

XBIAS IREF VCM PB1 PB2 NB1 NB2 ICMP VDD VSS bias
XPH P1 P2 PL PCH IRST SMODE SNEXT SAFTER RSTN K1 K1B K2 K2B KL KLB CA CAB CB CBB NA NB RST RSTB VDD VSS
+ phases

* ------------------------------------------------------------------
* First integrator and its input pairs
* ------------------------------------------------------------------

* sensor and zoom are driven with the state of the next cycle (NA, NB)
XSEN ELA ELB SA SB K1 K1B K2 K2B NA NB VCM VDD VSS sensor
XZOOM SA SB CODE0 CODE1 CODE2 CODE3 CODE4 K1 K1B K2 K2B NA NB RST RSTB VCM VDD VSS zoom
XCFB SA SB BITI BITIB K1 K1B K2 K2B CA CAB CB CBB RST RSTB VCM VDD VSS cfb

* C_int output plates join the OTA outputs here; CMRST is only for the AC decks
XINT1 SA SB X1P X1N X1P X1N VSS K1 K1B K2 K2B CA CAB CB CBB RST RSTB VCM PB1 PB2 NB1 NB2 VDD VSS integ1

* ------------------------------------------------------------------
* Second integrator, adder, comparator
* ------------------------------------------------------------------

XINT2 X1P X1N X2P X2N X2P X2N VSS K1 K1B K2 K2B CA CAB CB CBB RST RSTB VCM PB1 PB2 NB1 NB2 VDD VSS integ2
XADD X1P X1N X2P X2N YP YN K1 K1B K2 K2B CA CAB CB CBB VCM VDD VSS adder
XCMP YP YN KL KLB RST RSTB BITI BITIB ICMP VDD VSS comparator

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

* summing nodes run about 500 um between the three pairs and integ1,
* the OTA1 outputs about 300 um to integ2 and the adder, at 0.1 fF/um
XWSA SA  VSS cparasitic c=50f
XWSB SB  VSS cparasitic c=50f
XWXP X1P VSS cparasitic c=30f
XWXN X1N VSS cparasitic c=30f
XWYP X2P VSS cparasitic c=20f
XWYN X2N VSS cparasitic c=20f

* ------------------------------------------------------------------
* Pin buffers
* ------------------------------------------------------------------

XOB1 BITI bitb VDD VSS gates_inv wn=0.5u wp=1u
XOB2 bitb BIT VDD VSS gates_inv wn=2u wp=4u        $ pad side

* ------------------------------------------------------------------
* Calibration logic
* ------------------------------------------------------------------

* the logic is clocked on P2 falling and reads the P2 pin itself, since a
* clock that follows the supply ramp sits between levels for microseconds;
* its code, reset and swap outputs go straight to the transistor buffers
* in zoom and phases
* vectors in port order, each bus most significant bit first
ABIN [P2 RSTN BITI FORCE FCODE4 FCODE3 FCODE2 FCODE1 FCODE0 SWAPRND]
+ [dclk drstn dbit dforce dc4 dc3 dc2 dc1 dc0 dswap] floatcdc_in
.model floatcdc_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
ASAR [dclk drstn dbit dforce dc4 dc3 dc2 dc1 dc0 dswap] [dz4 dz3 dz2 dz1 dz0 dirst ddone dmode dnext dafter]
+ floatcdc_sar
.model floatcdc_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar.vvp"] delay=1n
ABOUT [dz4 dz3 dz2 dz1 dz0 dirst ddone dmode dnext dafter] [CODE4 CODE3 CODE2 CODE1 CODE0 IRST DONE SMODE SNEXT SAFTER]
+ floatcdc_out
.model floatcdc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends floatcdc
