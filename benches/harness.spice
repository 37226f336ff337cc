* ------------------------------------------------------------------
* harness.spice  converter bench surroundings shared by the decks
* ------------------------------------------------------------------

* The deck sets vdd, csig, cstand, cpin, pch0, and drives the nodes vdd,
* rstn, force and fc0 to fc4.

.include ../circuits/floatcdc.spice

* ------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------

IREF vdd iref 10u
RREF vdd iref 10Meg            $ shunt of the reference source

* ------------------------------------------------------------------
* Phases, 100 ohm sources with 1 ns edges
* ------------------------------------------------------------------

VP1  p1s  0 PULSE(0 {vdd} 10n 1n 1n 469n 1u)
VPL  pls  0 PULSE(0 {vdd} 482n 1n 1n 99n 1u)
VP2  p2s  0 PULSE(0 {vdd} 505n 1n 1n 484n 1u)
VPCH pchs 0 PULSE({vdd*pch0} {vdd*(1-pch0)} 999.5n 1n 1n 999n 2u)
RP1  p1s  p1  100
RPL  pls  pl  100
RP2  p2s  p2  100
RPCH pchs pch 100

* ------------------------------------------------------------------
* Sensor
* ------------------------------------------------------------------

* the target floats: 30 pF to the interference source, a 1 Tohm leak
CXA ela tgt {csig+cstand}
CXB elb tgt {csig+cstand}
CTI tgt itf 30p
RTL tgt 0 1T
VITF itfs 0 0
RITF itfs itf 50
CPA ela 0 {cpin}
CPB elb 0 {cpin}

* ------------------------------------------------------------------
* Converter and its pin loads
* ------------------------------------------------------------------

XDUT vdd 0 iref ela elb p1 p2 pl pch rstn force fc0 fc1 fc2 fc3 fc4
+ bit done code0 code1 code2 code3 code4 floatcdc
CLB bit   0 2p
CLD done  0 2p
CL0 code0 0 2p
CL1 code1 0 2p
CL2 code2 0 2p
CL3 code3 0 2p
CL4 code4 0 2p

* ------------------------------------------------------------------
* Replica capacitors at this corner
* ------------------------------------------------------------------

* one C_fb unit and one zoom unit ramped at 1 V/us, so each current in
* A is the unit's capacitance in uF; the decks measure them at 0.5 us
VTF tfb 0 PWL(0 0 1u 1 2u 1)
VTZ tzu 0 PWL(0 0 1u 1 2u 1)
XTF tfb 0 cap_cmim w=40.8u l=40.8u
XTZ tzu 0 cap_cmim w=11.5u l=11.5u
