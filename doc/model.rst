===============
Impedance model
===============

1 Model
=======

``spoolsizer predict`` computes the impedance of the sized ``inductor_core``
from its own small-signal network and compares it with ngspice. The core is
biased by ideal bench sources at the point that the sizing file keeps: its
branch currents into X and V1, the level shift as a voltage source from X
to G2, and a sink at Y of exactly the branch currents, with Y held at its
DC level through 100 MOhm. V2 is held at ac by 1 F, and a 1 A ac current
enters V1. The bias of the block itself, the constant-gm reference, is not
built yet.

One ngspice run a corner gives the operating point and the ac from 1 to
10 MHz (20 points a decade). The tool reads every value it needs from the
operating point and builds the nodal matrix Y(s) = G + sC on the nodes V1,
X, Y and the node between C1 and Rz, with G2 joined to X and V2 at ground.
The elements of the network are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - element
     - taken from the operating point
   * - M1, M2, M3
     - gm, gds and gmbs, the intrinsic charge derivatives dQi/dVj between
       drain, gate, source and bulk, the gate overlaps cgso, cgdo and cgbo,
       and the junctions capbd and capbs
   * - C1
     - the MIM capacitance
   * - Rz
     - the sum of its head and body resistance
   * - bench
     - 100 MOhm from Y to ground

The body resistances of the devices, Rz's capacitance to the substrate and
the junction leakage conductances are left out, and V2 is taken as exactly
held. Z(s) = N(s) / D(s) follows by fraction-free (Bareiss) elimination of
the polynomial matrix, with D = det Y and N the cofactor of V1, and s
scaled by 2 pi x 1 MHz inside the elimination. The roots of D are the poles
with V1 open, as a current source drives it, and the roots of N are the
poles with V1 held. A unit test derives C (gm2 + gm3) / (gm1 gm2 gm3) from
the ideal core's network, and twice that from two cores back to back.

2 Agreement with ngspice
========================

``make model-check`` runs the model at tt, ss_cold and ff_hot with the
corners' process, temperature and supply and typical passives. It fails
when |Z| or the phase differs from ngspice by more than 15 % at any of the
21 points, unless the miss is listed in ``signoff/pending`` under
``brief:check:model_agreement``. The model's core is the committed sizing
with bench bias and an ideal level shift, not the block with its diode
shifters. The following table gives the largest differences of ``make
model-check`` on the sizing for 9.5 uH (run on this machine on 2026-12-24;
the clean-clone ``.ci/run`` of commit c41de38 printed the same differences
and poles), together with those of the reference's first-order form
(section 4), which gate nothing.

.. list-table::
   :header-rows: 1

   * - corner
     - |Z|, model
     - phase, model
     - |Z|, form (2.5)
     - phase, form (2.5)
   * - tt, 27 C, 1.8 V
     - -0.08 %
     - +0.01 %
     - -4.47 %
     - +13.32 %
   * - ss_cold, -40 C, 1.71 V
     - -0.33 %
     - -0.34 %
     - -4.52 %
     - +12.67 %
   * - ff_hot, 125 C, 1.89 V
     - +0.55 %
     - +0.83 %
     - -4.42 %
     - +14.61 %

The model is within 0.83 % everywhere, and the first-order form within
14.6 %, largest at 10 MHz, since it leaves out Rz. In the same run the
model's elimination and its evaluation at the 21 points took 13.6 to 22.8 us
per corner, against 1.83 to 2.87 ms for ngspice's ac of the same points
(ngspice's own analysis time, model loading excluded), a ratio of 0.005 to
0.011.

3 Poles
=======

Any pole in the right half plane at a corner fails the check, unless it is
listed under ``review:check:stability_poles``. With Rz shorted the poles
are printed as a study that gates nothing, and so is the largest real part
with V1 open for Rz at 0.5 to 8 times its drawn value. Rz is about
3 kOhm, the middle of the range of Rz over which the block's port kick
settles at every corner tried (active_inductor datasheet, section 3). The
following table gives the complex pole pair with V1 open from the same
run, with Rz in place and shorted, and the largest real part with Rz halved
and doubled. With V1 held every pole is in the left half plane (the lowest
at -0.20 to -0.25 MHz).

.. list-table::
   :header-rows: 1

   * - corner
     - Rz of about 2.8 kOhm (MHz)
     - Rz shorted (MHz)
     - largest real part, Rz x0.5 (MHz)
     - largest real part, Rz x2 (MHz)
   * - tt
     - +1.00 +- j47.36
     - +6.76 +- j34.31
     - +1.68
     - +7.11
   * - ss_cold
     - +2.98 +- j56.07
     - +8.03 +- j39.46
     - +1.90
     - +10.09
   * - ff_hot
     - -0.29 +- j36.47
     - +5.28 +- j28.04
     - +1.63
     - +3.64

This core, with an ideal level shift and V1 driven by a current source,
has a pair in the right half plane near 47 MHz at tt and 56 MHz at
ss_cold, 1.0 and 3.0 MHz from the axis, and no Rz from half to eight times
the drawn value moves it into the left half plane at those corners. Both
misses are listed under ``review:check:stability_poles``. The block itself
is a different network: its diode shifter, bypassed by 5 pF, divides the
swing of G2 to about 0.71 of X's, and its port kick bench settles at all
15 points (ring ratio at most 0.014). The block's own pole check, which
would judge that network, is not written yet. With Rz shorted the pair lies
near 28 to 39 MHz in the right half plane at every corner, which is
finding R1.

4 First-order form of the reference
===================================

Beside the model, the report evaluates equation (2.5) with the
coefficients (2.6) of "Novel Positive and Negative Active Inductor Circuit
Designs", section 2.2, as printed. Its gm and gds are those of the
operating point, C is C1, each Cgs is the gate capacitance to source and
bulk together (the bulk of every core device is on its source) and Cgd1 is
M1's gate-to-drain capacitance, overlaps included. Rz is not in the form.
The printed m1 of equation (2.4), from which (2.6) is simplified, lists
the term C gds3 gm2 twice, and (2.6) keeps terms in gds2 and Cgs3 that stand
for the y13 of (2.4). The form is therefore a second column that gates
nothing.
