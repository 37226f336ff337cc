* ------------------------------------------------------------------
* harness.spice  converter bench surroundings shared by the decks
* ------------------------------------------------------------------

* The deck sets vdd, csig, cstand, cpin, pch0 and swaprnd, and drives the
* nodes vdd, rstn, force and fc0 to fc4.

.include ../circuits/floatcdc.spice

* A charge tolerance of 0.1 pC lets the step grow on the phase edges,
* where most of the time points go. The latch regeneration after PL,
* where a long step failed, is held short by the vertices below.
.options chgtol=1e-13

* ------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------

IREF vdd iref 10u
RREF vdd iref 10Meg            $ shunt of the reference source

* ------------------------------------------------------------------
* Phases, 100 ohm sources with 1 ns edges
* ------------------------------------------------------------------

* Each edge is the 1 ns ramp of a pulse source, written as a PWL with
* vertices through the edge and 2.5 ns after it. The vertices are
* breakpoints and keep the step short while the gate drivers switch.
* With longer steps there the converter runs stopped with "Timestep too
* small" at the P2 and PL edges. The PL rising edge has a vertex every
* 0.1 ns from its middle, where KL starts the latch, and then every
* 0.25 ns for 4 ns, while the latch regenerates: with steps of 0.13 ns
* and 0.2 ns there the Newton iterations ended in NaN node voltages
* (ngspice's debug output), and every shorter retry failed as well.
VP1  p1s  0 PWL(0 {0}
+ 10n {0} 10.1n {vdd*0.1} 10.2n {vdd*0.2} 10.35n {vdd*0.35} 10.5n {vdd*0.5} 10.75n {vdd*0.75} 11n {vdd} 11.5n {vdd} 12.5n {vdd}
+ 480n {vdd} 480.1n {vdd*0.9} 480.2n {vdd*0.8} 480.35n {vdd*0.65} 480.5n {vdd*0.5} 480.75n {vdd*0.25} 481n {0} 481.5n {0} 482.5n {0}
+ 1010n {0}) r=10n
VPL  pls  0 PWL(0 {0}
+ 482n {0} 482.1n {vdd*0.1} 482.2n {vdd*0.2} 482.35n {vdd*0.35} 482.5n {vdd*0.5} 482.6n {vdd*0.6} 482.7n {vdd*0.7} 482.8n {vdd*0.8}
+ 482.9n {vdd*0.9} 483n {vdd}
+ 483.25n {vdd} 483.5n {vdd} 483.75n {vdd} 484n {vdd} 484.25n {vdd} 484.5n {vdd} 484.75n {vdd} 485n {vdd} 485.25n {vdd} 485.5n {vdd} 485.75n {vdd} 486n {vdd} 486.25n {vdd} 486.5n {vdd} 486.75n {vdd} 487n {vdd}
+ 582n {vdd} 582.1n {vdd*0.9} 582.2n {vdd*0.8} 582.35n {vdd*0.65} 582.5n {vdd*0.5} 582.75n {vdd*0.25} 583n {0} 583.5n {0} 584.5n {0}
+ 1482n {0}) r=482n
VP2  p2s  0 PWL(0 {0}
+ 505n {0} 505.1n {vdd*0.1} 505.2n {vdd*0.2} 505.35n {vdd*0.35} 505.5n {vdd*0.5} 505.75n {vdd*0.75} 506n {vdd} 506.5n {vdd} 507.5n {vdd}
+ 990n {vdd} 990.1n {vdd*0.9} 990.2n {vdd*0.8} 990.35n {vdd*0.65} 990.5n {vdd*0.5} 990.75n {vdd*0.25} 991n {0} 991.5n {0} 992.5n {0}
+ 1505n {0}) r=505n
VPCH pchs 0 PWL(0 {vdd*pch0}
+ 999.5n {vdd*pch0} 999.6n {vdd*pch0+(vdd*(1-pch0)-vdd*pch0)*0.1} 999.7n {vdd*pch0+(vdd*(1-pch0)-vdd*pch0)*0.2} 999.85n {vdd*pch0+(vdd*(1-pch0)-vdd*pch0)*0.35} 1000n {vdd*pch0+(vdd*(1-pch0)-vdd*pch0)*0.5} 1000.25n {vdd*pch0+(vdd*(1-pch0)-vdd*pch0)*0.75} 1000.5n {vdd*(1-pch0)} 1001n {vdd*(1-pch0)} 1002n {vdd*(1-pch0)}
+ 1999.5n {vdd*(1-pch0)} 1999.6n {vdd*(1-pch0)+(vdd*pch0-vdd*(1-pch0))*0.1} 1999.7n {vdd*(1-pch0)+(vdd*pch0-vdd*(1-pch0))*0.2} 1999.85n {vdd*(1-pch0)+(vdd*pch0-vdd*(1-pch0))*0.35} 2000n {vdd*(1-pch0)+(vdd*pch0-vdd*(1-pch0))*0.5} 2000.25n {vdd*(1-pch0)+(vdd*pch0-vdd*(1-pch0))*0.75} 2000.5n {vdd*pch0} 2001n {vdd*pch0} 2002n {vdd*pch0}
+ 2999.5n {vdd*pch0}) r=999.5n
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

XDUT vdd 0 iref ela elb p1 p2 pl pch swaprnd rstn force fc0 fc1 fc2 fc3 fc4
+ bit done code0 code1 code2 code3 code4 floatcdc
CLB bit   0 2p
CLD done  0 2p
CL0 code0 0 2p
CL1 code1 0 2p
CL2 code2 0 2p
CL3 code3 0 2p
CL4 code4 0 2p

* swap mode, static like the decks' other pins
VSWR swrs 0 {vdd*swaprnd}
RSWR swrs swaprnd 1k

* ------------------------------------------------------------------
* Replica capacitors at this corner
* ------------------------------------------------------------------

* one C_fb unit and one zoom unit ramped at 1 V/us, so each current in
* A is the unit's capacitance in uF; the decks measure them at 0.5 us
VTF tfb 0 PWL(0 0 1u 1 2u 1)
VTZ tzu 0 PWL(0 0 1u 1 2u 1)
XTF tfb 0 cap_cmim w=40.8u l=40.8u
XTZ tzu 0 cap_cmim w=11.5u l=11.5u
