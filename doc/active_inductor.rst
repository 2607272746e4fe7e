===============
active_inductor
===============

1 Function
==========

``active_inductor`` is the symmetric floating inductor between P and N. It
holds two ``inductor_core`` instances back to back: core A with V1 on P,
core B with V1 on N, and both with V2 on the internal node M, which is the
reference of both capacitors. Ideal analysis gives Z(P, N) = 2 s L_core, so
each core is sized for half the target. A ``constant_gm_bias`` instance
sets every current through its gate lines VBP and VBN, with the trim on
TRIM0 to TRIM5 and the replica resistor on RTEST.

Each core's level shifter is a res_xhigh_po resistor from X to G2,
bypassed by a MIM capacitor and fed by an NMOS sink on VBN. PMOS sources on
VBP feed X (with the shifter's current) and the ports P and N, and NMOS
sinks on VBN take the cores' current at Y. A VCM replica stacks a copy of
M3 and of M1, both diode-connected at the cores' current density, on a
res_xhigh_po resistor to VSS, so that VCM is one Vgs3 and one Vgs1 above a
voltage referenced to VSS. VCM is a DC reference that the neighbour
buffers before it returns its terminations there.

2 Ports
=======

The ports are listed in the following table, in the order of the SPICE
subcircuit.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - P, N
     - inout
     - inductor terminals
   * - VCM
     - output
     - DC common-mode reference for the neighbour, high impedance
   * - TRIM0 to TRIM5
     - input
     - trim code of the bias, static, 1.8 V logic levels
   * - RTEST
     - test
     - one end of the bias's replica resistor, whose other end is on VSS
   * - VDD
     - supply
     - 1.8 V +-5 %
   * - VSS
     - ground
     -

The sizes of the block's own devices are read from
``sizing/active_inductor.toml``, and ``cells/active_inductor.spice`` holds
the core and the bias subcircuits once each ahead of the block's own.

3 Figures on the schematic
==========================

The block has no layout yet. Its benches hold N at an ideal bench buffer
that copies VCM (and P there at DC only, through 1 kH, in the ac and kick
benches), calibrate the trim at 27 C through RTEST and then run at their
own temperature. The start-up and kick benches start from a VDD ramp with
no operating point, and the kick is 10 nA for 5 ns into P, 10 us after the
ramp ends. The following table gives the figures of ``signoff run`` in
``.ci/run`` on a clean clone of commit 33e18be (2026-12-24), the least and
greatest over the five locked corners at -40, 27 and 125 C.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - least
     - greatest
     - status
   * - inductance_5mhz (uH)
     - 6.5 to 13.5
     - 10.17 (ff_hot, -40 C)
     - 16.41 (ss_cold, 125 C)
     - missed at 6 of 15 points
   * - phase_1_10mhz (degrees)
     - at least 45
     - 44.97 (ss_cold, 125 C)
     - 73.86
     - missed at 1 of 15 points
   * - q_peak
     - at least 2
     - 3.79 (ss_cold, 125 C)
     - 14.20
     - met
   * - supply_current at 1.8 V (uA)
     - at most 500
     - 243.1
     - 364.6 (ff_hot, 125 C)
     - met
   * - startup_current (uA)
     - at least 50
     - 235.8 (ss_cold, -40 C)
     - 370.7
     - met
   * - stability_port (late peak over early peak on M)
     - at most 0.1
     - 0.0003
     - 0.0056 (ss_cold, -40 C)
     - met
   * - block_vcm_supply_gain
     - at most 0.05
     - 0.088
     - 0.216 (ss_cold, 125 C)
     - missed at every point

The block gives 12.60 uH at tt and 27 C against the 10 uH that the core was
sized for. The sizing counts each core's own capacitance on X, but not the
X sources and the level shifter of the block, whose 5 pF bypass also
divides the swing of G2 by the capacitance of M2's gate, so the sizing must
be repeated against the block. The same excess takes the phase at ss_cold
and 125 C 0.03 degrees below 45. VCM follows VDD by about a tenth, because
the replica's PMOS source feeds a stack of diodes and a resistor of some
tens of kOhm. With the core's first Rz of 0.74 kOhm the kick bench found M
in a limit cycle at every point and the start-up bench ended away from the
operating point at ff_hot. Rz of 1.66 kOhm settles both, and with Rz shorted
(the fault series_resistor_removed) the kick row fails again and sign-off
reports the fault caught. The kick inside the ladder, the block's pole
check and the fault halved_capacitor are not built yet.
