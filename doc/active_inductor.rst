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
that copies VCM (and P there at DC only through 1 kH in the ac bench),
calibrate the trim at 27 C through RTEST and then run at their own
temperature. The following table gives the figures of ``signoff run`` on
the committed netlists (2026-12-24, run on the working tree that became the
commit adding this datasheet), the least and greatest over the five locked
corners at -40, 27 and 125 C.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - least
     - greatest
     - status
   * - inductance_5mhz (uH)
     - 6.5 to 13.5
     - 10.19 (ff_hot, -40 C)
     - 16.60 (ss_cold, 125 C)
     - missed at 6 of 15 points
   * - phase_1_10mhz (degrees)
     - at least 45
     - 45.24 (ss_cold, 125 C)
     - 74.35
     - met
   * - q_peak
     - at least 2
     - 5.82 (ss_cold, 125 C)
     - 71.88
     - met
   * - supply_current at 1.8 V (uA)
     - at most 500
     - 243.1
     - 364.6 (ff_hot, 125 C)
     - met
   * - startup_current (uA)
     - at least 50
     - 76.4 (ff_hot, 125 C)
     - 357.1
     - met
   * - block_vcm_supply_gain
     - at most 0.05
     - 0.088
     - 0.216 (ss_cold, 125 C)
     - missed at every point

The block gives 12.66 uH at tt and 27 C against the 10 uH that the core was
sized for. The sizing counts each core's own capacitance on X, but not the
X sources and the level shifter of the block, whose 5 pF bypass also
divides the swing of G2 by the capacitance of M2's gate, so the sizing must
be repeated against the block. VCM follows VDD by about a tenth, because the
replica's PMOS source feeds a stack of diodes of a few kOhm. At ff_hot the
start-up transient ends 50 us after the ramp at 76.4 uA (125 C) and 351.2
uA (27 C), against 364.6 and 300.1 uA at the operating point, which
suggests that the block does not settle there. The kick bench, the pole
check of the block and the faults halved_capacitor and
series_resistor_removed are not built yet, so stability is not judged.
