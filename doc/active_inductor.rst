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

Each core's level shifter is a diode-connected nfet from X to G2, with its
p-well on its source G2, bypassed by a MIM capacitor and fed by an NMOS
sink on VBN. Its gate-source voltage sets Vds1, so the shift follows M1's
own Vgs over process and temperature, where a resistor's drop grows with
the constant-gm current at hot and with the res_xhigh_po sheet. PMOS
sources on VBP feed X (with the shifter's current) and the ports P and N,
and NMOS sinks on VBN take the cores' current at Y. A VCM replica stacks a
copy of M3 and of M1, both diode-connected at the cores' current density,
on a res_xhigh_po resistor to VSS, so that VCM is one Vgs3 and one Vgs1
above a voltage referenced to VSS. Its PMOS source is 8 um long, and a MIM
capacitor from VCM to VSS shunts what the source's drain and gate couple
from VDD. VCM is a DC reference that the neighbour buffers before it
returns its terminations there.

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

3 Devices
=========

The following table lists the block's own devices, each copied for core B
where it names core A. The cores are M1 240 / 4 um in 20 fingers, M2 and M3
408 / 1 um in 34 fingers, C1 31.475 um square and Rz 11 um of
res_high_po_1p41 (Inductor core datasheet).

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W / L (um)
     - fingers
     - role
   * - MDSHA
     - nfet_01v8
     - 96 / 1
     - 8
     - level-shift diode from XA to GA, body on GA
   * - CSHA
     - cap_mim_m3_1
     - 50 x 50
     -
     - bypass of the shifter
   * - MSHA
     - nfet_01v8
     - 4.8 / 2
     - 1
     - shifter sink, about 1 uA
   * - MSXA
     - pfet_01v8
     - 636 / 2
     - 53
     - source on X
   * - MSP, MSN
     - pfet_01v8
     - 624 / 2
     - 52
     - sources on the ports
   * - MYA
     - nfet_01v8
     - 648 / 2
     - 54
     - sink on Y
   * - MSR
     - pfet_01v8
     - 104 / 8
     - 8
     - source of the VCM replica
   * - MR1, MR3
     - nfet_01v8
     - 10 / 4 and 17 / 1
     - 1 each
     - copies of M1 and M3
   * - RYR
     - res_xhigh_po_0p69
     - 0.69 / 30
     -
     - sets the replica's Y
   * - CVCM
     - cap_mim_m3_1
     - 40 x 40
     -
     - shunt from VCM to VSS

The Y sink is 648 um wide, not the 625 um that the mirror ratio to the bias's
48 um diode gives: at its Vds of about 0.19 V the sink gives about 7 % less
than the diode, and with 600 um the ports' bench hold carried 8.9 uA at tt
and 27 C (the hand check's deck with the currents printed, 2026-12-24). With
648 um it carries 0.3 uA.

4 Figures on the schematic
==========================

The block has no layout yet. Its benches hold N at an ideal bench buffer
that copies VCM (and P there at DC only, through 1 kH, in the ac and kick
benches), calibrate the trim at 27 C through RTEST and then run at their
own temperature. The start-up and kick benches start from a VDD ramp with
no operating point, and the kick is 10 nA for 5 ns into P, 10 us after the
ramp ends. The following table gives the figures of ``signoff run``
(``make signoff`` on this machine on 2026-12-24; the clean-clone
``.ci/run`` of commit 89e1933 gave the same values) at -40, 27 and 125 C.

.. list-table::
   :header-rows: 1

   * - corner
     - inductance_5mhz (uH)
     - phase_1_10mhz (degrees)
     - q_peak
     - supply_current (uA)
     - startup_current (uA)
     - stability_port
     - block_vcm_supply_gain
   * - tt
     - 9.87, 10.12, 11.09
     - 77.3, 76.8, 72.2
     - 9.60, 9.02, 7.04
     - 250.9, 297.7, 368.0
     - 252.8, 297.7, 368.0
     - 0.0053, 0.0057, 0.0050
     - 0.032, 0.030, 0.029
   * - ss_cold
     - 10.85, 10.93, 11.73
     - 76.4, 75.9, 72.9
     - 7.88, 7.55, 6.17
     - 249.1, 296.7, 367.9
     - 242.8, 289.5, 361.0
     - 0.0127, 0.0069, 0.0008
     - 0.035, 0.032, 0.030
   * - ff_hot
     - 8.65, 9.09, 10.26
     - 76.6, 76.1, 70.7
     - 11.78, 10.82, 7.93
     - 258.7, 304.6, 373.6
     - 264.6, 311.7, 380.2
     - 0.0038, 0.0059, 0.0041
     - 0.034, 0.031, 0.030
   * - sf
     - 9.91, 10.16, 11.22
     - 77.5, 76.7, 70.8
     - 9.78, 9.05, 6.72
     - 249.6, 296.5, 366.8
     - 249.9, 296.5, 366.8
     - 0.0013, 0.0057, 0.0033
     - 0.032, 0.030, 0.029
   * - fs
     - 9.84, 10.09, 10.99
     - 77.1, 76.8, 73.2
     - 9.37, 8.92, 7.25
     - 252.2, 298.9, 369.1
     - 250.3, 298.9, 369.1
     - 0.0044, 0.0008, 0.0063
     - 0.031, 0.030, 0.029

The least margin of each row, against its limit: inductance_5mhz +13.1 %
at the top (11.73 uH at ss_cold and 125 C against 13.5 uH) and +33.1 % at
the bottom (8.65 uH at ff_hot and -40 C against 6.5 uH); phase_1_10mhz
+57 % (70.7 degrees at ff_hot and 125 C); q_peak x3.1 (6.17 at ss_cold and
125 C); supply_current +25 % (373.6 uA at ff_hot and 125 C against 500 uA);
startup_current x4.9 (242.8 uA at ss_cold and -40 C against 50 uA);
stability_port x7.9 (0.0127 at ss_cold and -40 C against 0.1);
block_vcm_supply_gain +29 % (0.035 at ss_cold and -40 C against 0.05).

The same run's stretch row inductance_sigma, 20 Monte Carlo samples at tt,
gave a sigma of L over its mean of 0.210 against a goal of 0.05, so mismatch
moves L far more than the goal allows. Its cause is not studied yet.

5 Headroom
==========

The supply bench's operating points, printed by a copy of the bench with
the node voltages added (2026-12-24, the same sizes), leave 0.25 to 0.65 V
to the port sources, 0.39 to 0.88 V to the X sources and 0.14 to 0.25 V to
the Y sinks. The Y sinks keep less than the 0.18 V of finding R12 at eight
of the 15 points, least at ff_hot and -40 C (0.137 V), fs and -40 C
(0.146 V) and tt and -40 C (0.156 V); at ss_cold and -40 C they keep
0.178 V. The sinks are 648 um wide, twice the first 300 um with 4 % added,
so their saturation voltage is lower than MNO's, and the inductance,
phase, Q and supply rows hold at those points. The replica's resistor RYR
sets that level against the kick row and the VCM row. The following table
gives copies of the benches with RYR and CVCM changed (2026-12-24, same
sizes otherwise).

.. list-table::
   :header-rows: 1

   * - RYR (um), CVCM (um square)
     - kick at ss_cold, -40 C
     - dVCM/dVDD at ss_cold, -40 C
     - Y sink room at fs, -40 C (V)
   * - 30, 40 (committed)
     - 0.0127
     - 0.035
     - 0.146
   * - 34, 36
     - 0.0062
     - 0.048
     - 0.167
   * - 36, 34
     - 0.0043
     - 0.057
     - 0.177
   * - 36, 40
     - 0.129
     - 0.043
     - 0.177

A higher RYR raises VCM and Y, and VCM then needs a smaller CVCM to settle
within the 10 us before the kick, which passes more of VDD to VCM. The
committed sizes keep the rows' margins and leave the sinks short of 0.18 V.

6 Hand checks
=============

``tests/block.rs`` runs the block at tt and 27 C with the nominal code 32,
as the ac bench holds it, and reads gm, gds and the capacitances of core A
and of its X source from the op, and C1 and the bypass capacitor from the
MIM instances. Twice (2.1), with C_X as Cgd1, Cgd2, M2's gate to Y through
the swing of Y, the X source's Cgd and the drain junctions of M1 and of
the X source, and with gm2 divided by a = Cb / (Cb + Cgg2) as in the
Sizing datasheet, section 1, gives 9.20 uH against 10.12 uH simulated at
5 MHz (-9.1 %, within the test's 10 %). The undivided law gives 8.49 uH
(-16 %). The phase at 1 MHz from atan(w L / R0), with R0 from gds1 and the
X source's gds, is 73.2 degrees against 76.8 degrees simulated (within the
test's 5 degrees). The run was ``cargo test`` on 2026-12-24.

7 Stability and faults
======================

With the resistor shifter and Rz of 1.66 kOhm the block's first sizing was
stable but 26 % high in L, and its level shift grew to 0.66 V at ss_cold
and 125 C, which left the X source 0.186 V and a phase of 44.97 degrees.
With the diode shifter and the re-sized cores, Rz of 1.66 kOhm left M
ringing on at ff_hot at each temperature and at tt, sf and fs at -40 C. A sweep of
Rz at ff_hot (-40 and 27 C), fs and tt at -40 C settled with 9 to 16 um of
res_high_po_1p41 and rang on at 7 um and at 18 um, so Rz is 11 um, about
3 kOhm. With Rz shorted (the fault series_resistor_removed) the kick row
fails, and with C1 at half its length (the fault halved_capacitor) the
inductance row fails; sign-off reports both caught. The kick inside the
ladder and the block's pole check are not built yet.
