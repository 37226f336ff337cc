* ------------------------------------------------------------------
* gates.spice  logic gates and switches shared by the blocks
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------

.subckt gates_inv A Y VDD VSS wn=0.5u wp=1u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u    $ 2x nmos for equal edges
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends gates_inv

.subckt gates_nand2 A B Y VDD VSS wn=1u wp=1u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u    $ stacked pair, twice the inverter width
XMNB mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends gates_nand2

.subckt gates_nor2 A B Y VDD VSS wn=0.5u wp=2u
XMPA mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u    $ stacked pair, twice the inverter width
XMPB Y B mid VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends gates_nor2

* tri-state inverter, drives only while EN is high
.subckt gates_tinv A Y EN ENB VDD VSS wn=4u wp=8u
XMP1 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMP2 Y ENB p1 VDD sg13_lv_pmos w={wp} l=0.13u
XMN2 Y EN n1 VSS sg13_lv_nmos w={wn} l=0.13u
XMN1 n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends gates_tinv

* ------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------

.subckt gates_tg A B G GB VDD VSS w=4u
XMN A G B VSS sg13_lv_nmos w={w} l=0.13u     $ equal n and p widths, charge injection roughly cancels
XMP A GB B VDD sg13_lv_pmos w={w} l=0.13u
.ends gates_tg

* T-switch onto a summing node; the midpoint sits at VCM while open, so
* the inner gate never holds a rail against the summing node (off-leakage)
.subckt gates_tsw A B G GB VCM VDD VSS w=4u
XOUT A mid G GB VDD VSS gates_tg w={w}
XIN mid B G GB VDD VSS gates_tg w={w}
XMC mid GB VCM VSS sg13_lv_nmos w=1u l=0.13u    $ holds the midpoint only, no speed needed
.ends gates_tsw
