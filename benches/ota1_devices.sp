ota1 devices: operating point of the integ1 OTA devices, schematic only
* ------------------------------------------------------------------
* ota1_devices.sp  integ1 OTA device margins at VDD/2
* ------------------------------------------------------------------

.param vdd=1.2

.include ../circuits/bias.spice
.include ../circuits/integ1.spice

* ------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------

VDD  vdd 0 {vdd}
IREF vdd iref 10u
RREF vdd iref 10Meg
XBIAS iref vcm pb1 pb2 nb1 nb2 icmp vdd 0 bias
XMCD icmp icmp 0 0 sg13_lv_nmos w=4u l=1u              $ comparator input diode

* ------------------------------------------------------------------
* Static phases, state A, CMRST high
* ------------------------------------------------------------------

VK1   k1   0 {vdd}
VK1B  k1b  0 0
VK2   k2   0 0
VK2B  k2b  0 {vdd}
VCA   ca   0 {vdd}
VCAB  cab  0 0
VCB   cb   0 0
VCBB  cbb  0 {vdd}
VRST  rst  0 0
VRSTB rstb 0 {vdd}
VCMR  cmrst 0 {vdd}

* ------------------------------------------------------------------
* Integrator with inputs and outputs held at VDD/2
* ------------------------------------------------------------------

* The outputs are held where the CMFB keeps them in operation, so the
* tail sees the summing nodes at VDD/2 whatever the CMRST balance.
XDUT sa sb op on op on cmrst k1 k1b k2 k2b ca cab cb cbb rst rstb vcm pb1 pb2 nb1 nb2 vdd 0 integ1
VIN  si  0   {vdd/2}
RSA  si  sa  1k
RSB  si  sb  1k
VOP  op  0   {vdd/2}
VON  on  0   {vdd/2}

.control
set noaskquit
op

* ------------------------------------------------------------------
* Device margins, |VDS| less VDsat
* ------------------------------------------------------------------

let tail_vsd_v        = v(vdd)-v(xdut.xota.tail)
let tail_margin_v     = tail_vsd_v-@n.xdut.xota.xmt.nsg13_lv_pmos[vdss]
let tail_current_ua   = 1e6*@n.xdut.xota.xmt.nsg13_lv_pmos[ids]
let gm_input_ms       = 1000*@n.xdut.xota.xm1.nsg13_lv_pmos[gm]
let gm_id_input       = @n.xdut.xota.xm1.nsg13_lv_pmos[gm]/@n.xdut.xota.xm1.nsg13_lv_pmos[ids]
let vsg_input_v       = v(xdut.xota.tail)-v(sa)
let sink_margin_v     = abs(@n.xdut.xota.xms1.nsg13_lv_nmos[vds])-@n.xdut.xota.xms1.nsg13_lv_nmos[vdss]
let ncascode_margin_v = abs(@n.xdut.xota.xmc1.nsg13_lv_nmos[vds])-@n.xdut.xota.xmc1.nsg13_lv_nmos[vdss]
let pcascode_margin_v = abs(@n.xdut.xota.xmpc1.nsg13_lv_pmos[vds])-@n.xdut.xota.xmpc1.nsg13_lv_pmos[vdss]
let load_margin_v     = abs(@n.xdut.xota.xmp1.nsg13_lv_pmos[vds])-@n.xdut.xota.xmp1.nsg13_lv_pmos[vdss]
let supply_current_ua = -1e6*i(vdd)
print tail_vsd_v tail_margin_v tail_current_ua gm_input_ms gm_id_input vsg_input_v
print sink_margin_v ncascode_margin_v pcascode_margin_v load_margin_v supply_current_ua
.endc

.end
