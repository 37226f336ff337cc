.. ------------------------------------------------------------------
.. operating_points_switches.rst  sensor, reference, zoom and clock sizing
.. ------------------------------------------------------------------

==============================================
Sensor, C_fb, zoom and phases: sizing notes
==============================================

1 Design
========

The sensor, C_fb and zoom pairs share one structure. A tri-state inverter drives each outer plate to a rail, and a
T-switch moves it to its summing node. Every T-switch is two transmission gates in series whose midpoint an NMOS clamp
holds at VCM while the switch is open, so an open switch never holds a rail against a summing node. The gates, switches
and drivers are in gates.spice and are shared by the blocks.

Every outer plate that carries a signal has a dummy node with the same driver, switches and wire but no capacitor,
driven to the opposite rail and moved to the same summing node. The strays of the two nodes then carry opposite
charge, so the IP's own driver and switch junctions add neither to the electrode capacitance nor to C_fb. The zoom
pair does the same for its two common plate nodes and for every bit: each select gate, hold-down and bit plate has a
copy on the dummy side, selected by the same bit, so the strays of a selected bit cancel at every code.

2 Sizing
========

The switch sizes below come from the transmission-gate resistance at VDD/2 in the gm/ID sweeps (build/gmid), where a
10 um / 10 um gate at L = 0.13 um measures 5.1 kohm at slow_cold, 460 ohm at typical and 180 ohm at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Switch
     - Gate width
     - Load
     - Reason
   * - electrode T-switch
     - 40 um
     - 15 pF
     - about 2.5 kohm at slow_cold, 33 ns against 470 ns of P1
   * - C_fb T-switch
     - 30 um
     - 10 pF
     - about 3 kohm at slow_cold, 30 ns
   * - zoom common T-switch
     - 20 um
     - 6.2 pF
     - in series with the bit's select gate
   * - zoom select gates
     - 1 to 10 um
     - 0.2 to 3.2 pF
     - width follows the bit's capacitance
   * - T-switch clamp
     - 1 um NMOS
     - midpoint
     - holds VCM only, no speed needed

The drivers charge their plates within a few nanoseconds at every corner (electrode 10 um / 20 um, C_fb 8 um /
16 um, zoom common 4 um / 8 um, NMOS / PMOS). The phases block buffers each bench phase in three stages, with a
final inverter of 8 um / 16 um for K1, K2, CA, CB and their complements, each of which loads about 1 pF. CA and CB
come from cross-coupled NOR gates fed back from the buffered outputs, so the swap switches of the two states never
conduct together.
