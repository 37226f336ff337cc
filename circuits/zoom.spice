* ------------------------------------------------------------------
* zoom.spice  five-bit zoom pair of 0.2 pF units
* ------------------------------------------------------------------

.include gates.spice

* ------------------------------------------------------------------
* Bit select
* ------------------------------------------------------------------

* a selected bit joins the common plate nodes ZAC and ZBC; an unselected
* one is held at VSS, so it adds no charge
.subckt zoom_select Z ZA ZB ZAC ZBC DA DB DAC DBC VDD VSS w=1u
XB1 Z   zsb VDD VSS gates_inv wn=0.5u wp=1u    $ buffer after the logic's bridge
XB2 zsb zs  VDD VSS gates_inv wn=0.5u wp=1u
XSA ZA ZAC zs zsb VDD VSS gates_tg w={w}
XSB ZB ZBC zs zsb VDD VSS gates_tg w={w}
XHA ZA zsb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ holds an unselected plate, no speed needed
XHB ZB zsb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* the same select, hold and plate on the dummy side without a capacitor,
* so that a selected bit's plate strays cancel as the common ones do
XTA DA DAC zs zsb VDD VSS gates_tg w={w}
XTB DB DBC zs zsb VDD VSS gates_tg w={w}
XKA DA zsb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XKB DB zsb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends zoom_select

* ------------------------------------------------------------------
* Zoom pair
* ------------------------------------------------------------------

.subckt zoom SA SB Z0 Z1 Z2 Z3 Z4 K1 K1B K2 K2B NA NB RST RSTB VCM VDD VSS

* select widths follow the bit's capacitance, so every bit settles with
* about the same time constant
XS0 Z0 ZA0 ZB0 ZAC ZBC DA0 DB0 DAC DBC VDD VSS zoom_select w=1u
XS1 Z1 ZA1 ZB1 ZAC ZBC DA1 DB1 DAC DBC VDD VSS zoom_select w=1.5u
XS2 Z2 ZA2 ZB2 ZAC ZBC DA2 DB2 DAC DBC VDD VSS zoom_select w=2.5u
XS3 Z3 ZA3 ZB3 ZAC ZBC DA3 DB3 DAC DBC VDD VSS zoom_select w=5u
XS4 Z4 ZA4 ZB4 ZAC ZBC DA4 DB4 DAC DBC VDD VSS zoom_select w=10u

XRJ JZ VCM RST RSTB VDD VSS gates_tg w=1u      $ joint node to VCM during reset

* ------------------------------------------------------------------
* Drive in P2, transfer in P1
* ------------------------------------------------------------------

* opposite to the electrodes: ZAC high when NB is high
XDA NA ZAC K2 K2B VDD VSS gates_tinv wn=4u wp=8u     $ 6.2 pF in about 10 ns
XDB NB ZBC K2 K2B VDD VSS gates_tinv wn=4u wp=8u
XTA ZAC SA K1 K1B VCM VDD VSS gates_tsw w=20u        $ 6.2 pF, with the select gate in series
XTB ZBC SB K1 K1B VCM VDD VSS gates_tsw w=20u

* dummies driven opposite, with the same driver, switch, select gates and
* plates (in zoom_select) but no capacitor, cancel the strays of the common
* nodes and of every selected bit plate
XUA NB DAC K2 K2B VDD VSS gates_tinv wn=4u wp=8u
XUB NA DBC K2 K2B VDD VSS gates_tinv wn=4u wp=8u
XVA DAC SA K1 K1B VCM VDD VSS gates_tsw w=20u
XVB DBC SB K1 K1B VCM VDD VSS gates_tsw w=20u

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

* 300 um of common plate wiring at 0.1 fF/um and 100 um from each bit to
* its select gate, both repeated on the dummies
XWAC ZAC VSS cparasitic c=30f
XWBC ZBC VSS cparasitic c=30f
XWDA DAC VSS cparasitic c=30f
XWDB DBC VSS cparasitic c=30f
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
XWC4 DA4 VSS cparasitic c=10f
XWD4 DB4 VSS cparasitic c=10f
XWC3 DA3 VSS cparasitic c=10f
XWD3 DB3 VSS cparasitic c=10f
XWC2 DA2 VSS cparasitic c=10f
XWD2 DB2 VSS cparasitic c=10f
XWC1 DA1 VSS cparasitic c=10f
XWD1 DB1 VSS cparasitic c=10f
XWC0 DA0 VSS cparasitic c=10f
XWD0 DB0 VSS cparasitic c=10f

.ends zoom
