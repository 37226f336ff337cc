* ------------------------------------------------------------------
* sensor.spice  electrode drivers and summing-node T-switches
* ------------------------------------------------------------------

.include gates.spice

.subckt sensor ELA ELB SA SB K1 K1B K2 K2B NA NB VCM VDD VSS

* ------------------------------------------------------------------
* Drive in P2
* ------------------------------------------------------------------

* polarity of the state after the PCH edge: ELA high when NA is high
XDEA NB ELA K2 K2B VDD VSS gates_tinv wn=10u wp=20u    $ 15 pF electrode in about 8 ns
XDEB NA ELB K2 K2B VDD VSS gates_tinv wn=10u wp=20u

* dummies driven opposite, with no capacitor, cancel the IP's own strays
* on the electrode nodes (driver drains, switch junctions)
XDDA NA DA K2 K2B VDD VSS gates_tinv wn=10u wp=20u
XDDB NB DB K2 K2B VDD VSS gates_tinv wn=10u wp=20u

* ------------------------------------------------------------------
* Transfer in P1
* ------------------------------------------------------------------

* 40 um gates: about 2.5 kohm per T-switch at slow_cold, 33 ns with 13 pF
XTEA ELA SA K1 K1B VCM VDD VSS gates_tsw w=40u
XTEB ELB SB K1 K1B VCM VDD VSS gates_tsw w=40u
XTDA DA  SA K1 K1B VCM VDD VSS gates_tsw w=40u
XTDB DB  SB K1 K1B VCM VDD VSS gates_tsw w=40u

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

* 150 um from the pad side to the switches at 0.1 fF/um, repeated on the dummies
XWEA ELA VSS cparasitic c=15f
XWEB ELB VSS cparasitic c=15f
XWDA DA  VSS cparasitic c=15f
XWDB DB  VSS cparasitic c=15f

.ends sensor
