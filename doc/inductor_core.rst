=============
inductor_core
=============

1 Function
==========

``inductor_core`` is one three-NMOS floating inductor core. Between its ports
V1 and V2 it behaves, in an ideal small-signal analysis, as an inductance
L = C (gm2 + gm3) / (gm1 gm2 gm3). Two cores connected back to back form the
symmetric block ``active_inductor``, which is not built yet. The core's bias
currents and the level shifter that drives M2's gate come from outside the
cell, so the gate of M2 has its own pin (G2) and X and Y are pinned as well.

The devices and their connections are listed in the following table.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - gate
     - drain
     - source
     - body
   * - M1
     - nfet_01v8
     - V1
     - X
     - V2
     - V2
   * - M2
     - nfet_01v8
     - G2
     - V2
     - Y
     - Y
   * - M3
     - nfet_01v8
     - V2
     - V1
     - Y
     - Y
   * - C1
     - cap_mim_m3_1
     - 
     - top plate X
     - bottom plate CB
     -
   * - RZ
     - res_high_po_1p41
     -
     - CB
     - V2
     - VSS

Rz in series with C1 is the stabilising resistor of finding R1 of the design
review. It adds a zero near 100 to 200 MHz that cancels the excess phase of
the pole at Y and of the level shifter.

2 Ports
=======

The ports are listed in the following table, in the order of the SPICE
subcircuit. Signal pins are on met3 at the top edge of the cell, the supply
pins on met1 of their rings.

.. list-table::
   :header-rows: 1

   * - port
     - LEF use
     - description
   * - V1
     - ANALOG
     - inductor terminal, gate of M1 and drain of M3
   * - V2
     - ANALOG
     - inductor terminal, source and p-well of M1, drain of M2, gate of M3
   * - X
     - ANALOG
     - drain of M1 and top plate of C1; takes the bias current and the level shifter's input
   * - G2
     - ANALOG
     - gate of M2, driven by the level shifter
   * - Y
     - ANALOG
     - sources and p-well of M2 and M3; takes the bias current sink
   * - VDD
     - POWER
     - deep n-well and its n-well ring
   * - VSS
     - GROUND
     - substrate, through the outer guard ring

3 Wells and bodies
==================

All three NMOS sit in one deep n-well, which is split by an n-well strip into
two isolated p-wells. M1's p-well is tied to its source V2. The p-well of M2
and M3 is tied to their common source Y. No device therefore has body effect,
which the headroom of the stack VCM = V(Y) + Vgs3 + Vgs1 needs at ss, -40 C
and 1.71 V. Each p-well is tied by its own closed p-tap ring, which is joined
to the source lane on met2.

The n-well ring covers the deep n-well's edge 0.5 um outside and 1.3 um
inside, carries a closed n-tap ring and goes to VDD. A closed p-tap guard ring
on VSS surrounds the whole cell. It ties the substrate under C1 and Rz, and
the substrate is the body terminal of Rz.

4 Sizes
=======

The sizes are read from ``sizing/inductor_core.toml``, which ``spoolsizer
size`` writes for the block's target of 9.5 uH with C = 2 pF and a band of 1
to 10 MHz, counting the block's loading on X. The solver, its margins and its check against ngspice are
described in the sizing datasheet. No single device may be larger than the
block's area limit of 30000 um2, and a size off the grid, below a rule or
past that limit is refused with its file and line. The following table
lists the sizes.

.. list-table::
   :header-rows: 1

   * - device
     - W (um)
     - L (um)
     - fingers
   * - M1
     - 240
     - 4
     - 20
   * - M2
     - 408
     - 1
     - 34
   * - M3
     - 408
     - 1
     - 34
   * - C1
     - 31.475
     - 31.475
     -
   * - RZ
     - 1.41
     - 11
     -

Rz is about 2.8 kOhm (the table below gives 1659.7 ohm at 6 um and
230.3 ohm/um), the middle of the lengths, 9 to 16 um, with which the port
kick of ``active_inductor`` with its diode level shifters settled at the
corners tried (active_inductor datasheet, section 7). The solver does not
size Rz, so a different target needs a new value.

The values of the two passives at tt and 27 C are given in the following
table. Each was simulated with ``make passives`` (ngspice 45, combined
sky130 library, run on 2026-12-24) and compared with a hand calculation from
the model parameters.

.. list-table::
   :header-rows: 1

   * - figure
     - simulated
     - hand calculation
   * - C1
     - 2.000 pF
     - 2 fF/um2 x (31.475 + 0.15 um)^2 = 2.000 pF
   * - Rz, slope over length
     - 230.3 ohm/um
     - 319.8 ohm/sq / 1.41 um = 226.8 ohm/um
   * - Rz at L = 6 um
     - 1659.7 ohm
     - not calculated; the contact resistance of the heads is in the model only

5 Layout
========

The cell is drawn flat by ``spoolsizer views``. M1 fills the lower p-well and
M2 and M3 stand side by side in the upper one. Sources and drains are strapped
in met1 and collected by horizontal met2 lanes, and the gates by a met1 strap
above each device. Every lane ends on a vertical met3 trunk in a channel
right of the deep n-well, and the trunks run to the pins at the top edge. C1
lies right of the channel with X brought to its top plate in met4. Rz lies
below C1 and joins C1's bottom plate in met3.

The cell measures 140.815 by 53.635 um, 7552.6 um2. That area is the figure
``inductor_core.area_um2`` of ``signoff run signoff/spoolsizer.toml`` in
``.ci/run`` on a clean clone of commit 89e1933 (2026-12-24), and that run
also passed Magic's full DRC, the KLayout deck with front-end, back-end and
grid rules, and netgen LVS with ports and device sizes.
