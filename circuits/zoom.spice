* ------------------------------------------------------------------
* zoom.spice  five-bit zoom pair of 0.2 pF units
* ------------------------------------------------------------------

.include gates.spice

* ------------------------------------------------------------------
* One bit
* ------------------------------------------------------------------

* selected: driven in P2 opposite to the electrodes, moved to the
* summing nodes in P1; unselected: outer plates held at VSS throughout
.subckt zoom_slice Z ZA ZB SA SB K1 K2 CA CB VCM VDD VSS wsw=1u wdn=1u wdp=2u
XB1 Z   zsb VDD VSS gates_inv wn=0.5u wp=1u    $ buffer after the logic's bridge
XB2 zsb zs  VDD VSS gates_inv wn=1u   wp=2u

XEN K2 zs enb VDD VSS gates_nand2 wn=1u wp=1u
XEI enb en VDD VSS gates_inv wn=1u wp=2u
XGN K1 zs gb VDD VSS gates_nand2 wn=2u wp=2u
XGI gb g VDD VSS gates_inv wn=2u wp=4u

XTA CB ZA en enb VDD VSS gates_tinv wn={wdn} wp={wdp}
XTB CA ZB en enb VDD VSS gates_tinv wn={wdn} wp={wdp}
XHA ZA zsb VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ holds an unselected plate, no speed needed
XHB ZB zsb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSA ZA SA g gb VCM VDD VSS gates_tsw w={wsw}
XSB ZB SB g gb VCM VDD VSS gates_tsw w={wsw}
.ends zoom_slice

* ------------------------------------------------------------------
* Zoom pair
* ------------------------------------------------------------------

.subckt zoom SA SB Z0 Z1 Z2 Z3 Z4 K1 K1B K2 K2B CA CAB CB CBB RST RSTB VCM VDD VSS

* switch widths follow the bit's capacitance, so every bit settles with
* the same time constant (about 30 ns at slow_cold)
XS0 Z0 ZA0 ZB0 SA SB K1 K2 CA CB VCM VDD VSS zoom_slice wsw=1u   wdn=1u wdp=2u
XS1 Z1 ZA1 ZB1 SA SB K1 K2 CA CB VCM VDD VSS zoom_slice wsw=1.5u wdn=1u wdp=2u
XS2 Z2 ZA2 ZB2 SA SB K1 K2 CA CB VCM VDD VSS zoom_slice wsw=2.5u wdn=1u wdp=2u
XS3 Z3 ZA3 ZB3 SA SB K1 K2 CA CB VCM VDD VSS zoom_slice wsw=5u   wdn=2u wdp=4u
XS4 Z4 ZA4 ZB4 SA SB K1 K2 CA CB VCM VDD VSS zoom_slice wsw=10u  wdn=4u wdp=8u

XRJ JZ VCM RST RSTB VDD VSS gates_tg w=1u    $ joint node to VCM during reset

* bit 0: 1 unit a side, 0.2 pF
XCA0_1  ZA0 JZ cap_cmim w=11.5u l=11.5u    $ 0.200 pF unit, 132 um2 plus perimeter
XCB0_1  ZB0 JZ cap_cmim w=11.5u l=11.5u

* bit 1: 2 units a side, 0.4 pF
XCA1_1  ZA1 JZ cap_cmim w=11.5u l=11.5u
XCA1_2  ZA1 JZ cap_cmim w=11.5u l=11.5u
XCB1_1  ZB1 JZ cap_cmim w=11.5u l=11.5u
XCB1_2  ZB1 JZ cap_cmim w=11.5u l=11.5u

* bit 2: 4 units a side, 0.8 pF
XCA2_1  ZA2 JZ cap_cmim w=11.5u l=11.5u
XCA2_2  ZA2 JZ cap_cmim w=11.5u l=11.5u
XCA2_3  ZA2 JZ cap_cmim w=11.5u l=11.5u
XCA2_4  ZA2 JZ cap_cmim w=11.5u l=11.5u
XCB2_1  ZB2 JZ cap_cmim w=11.5u l=11.5u
XCB2_2  ZB2 JZ cap_cmim w=11.5u l=11.5u
XCB2_3  ZB2 JZ cap_cmim w=11.5u l=11.5u
XCB2_4  ZB2 JZ cap_cmim w=11.5u l=11.5u

* bit 3: 8 units a side, 1.6 pF
XCA3_1  ZA3 JZ cap_cmim w=11.5u l=11.5u
XCA3_2  ZA3 JZ cap_cmim w=11.5u l=11.5u
XCA3_3  ZA3 JZ cap_cmim w=11.5u l=11.5u
XCA3_4  ZA3 JZ cap_cmim w=11.5u l=11.5u
XCA3_5  ZA3 JZ cap_cmim w=11.5u l=11.5u
XCA3_6  ZA3 JZ cap_cmim w=11.5u l=11.5u
XCA3_7  ZA3 JZ cap_cmim w=11.5u l=11.5u
XCA3_8  ZA3 JZ cap_cmim w=11.5u l=11.5u
XCB3_1  ZB3 JZ cap_cmim w=11.5u l=11.5u
XCB3_2  ZB3 JZ cap_cmim w=11.5u l=11.5u
XCB3_3  ZB3 JZ cap_cmim w=11.5u l=11.5u
XCB3_4  ZB3 JZ cap_cmim w=11.5u l=11.5u
XCB3_5  ZB3 JZ cap_cmim w=11.5u l=11.5u
XCB3_6  ZB3 JZ cap_cmim w=11.5u l=11.5u
XCB3_7  ZB3 JZ cap_cmim w=11.5u l=11.5u
XCB3_8  ZB3 JZ cap_cmim w=11.5u l=11.5u

* bit 4: 16 units a side, 3.2 pF
XCA4_1  ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_2  ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_3  ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_4  ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_5  ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_6  ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_7  ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_8  ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_9  ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_10 ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_11 ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_12 ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_13 ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_14 ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_15 ZA4 JZ cap_cmim w=11.5u l=11.5u
XCA4_16 ZA4 JZ cap_cmim w=11.5u l=11.5u
XCB4_1  ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_2  ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_3  ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_4  ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_5  ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_6  ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_7  ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_8  ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_9  ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_10 ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_11 ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_12 ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_13 ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_14 ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_15 ZB4 JZ cap_cmim w=11.5u l=11.5u
XCB4_16 ZB4 JZ cap_cmim w=11.5u l=11.5u

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

* 100 um from the array to each bit's switches at 0.1 fF/um
XWA4 ZA4 VSS cparasitic c=10f
XWB4 ZB4 VSS cparasitic c=10f
XWA3 ZA3 VSS cparasitic c=10f
XWB3 ZB3 VSS cparasitic c=10f
XWA2 ZA2 VSS cparasitic c=10f
XWB2 ZB2 VSS cparasitic c=10f
XWA1 ZA1 VSS cparasitic c=10f
XWB1 ZB1 VSS cparasitic c=10f
XWA0 ZA0 VSS cparasitic c=10f
XWB0 ZB0 VSS cparasitic c=10f

.ends zoom
