===============
active_inductor
===============

1 Function
==========

``active_inductor`` is the symmetric floating inductor between P and N. It
holds two ``inductor_core`` instances back to back: core A with V1 on P,
core B with V1 on N, and both with V2 on the internal node M, which is the
reference of both capacitors. Ideal analysis gives Z(P, N) = 2 s L_core.
The block's own loading raises L by a factor that the sizing's closing
check measures on the block's ac bench at tt and 27 C, 1.1481 for the
committed sizing, so each core is sized for 4.1373 uH rather than half of
the 9.5 uH target, and the block lands at 9.4904 uH (Sizing datasheet,
section 3). A ``constant_gm_bias`` instance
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
above a voltage referenced to VSS. Its PMOS source is 8 um long, and its
gate takes VBP through a res_xhigh_po resistor, so that the gate's own
capacitance to VDD filters what VBP lags behind VDD. A MIM capacitor from
VCM to VSS shunts what the source's drain and gate couple from VDD. VCM is
a DC reference that the neighbour buffers before it returns its
terminations there. A MIM capacitor of about 1.2 pF across the ports damps
the resonance of the inductance with the port capacitance above the band
when the ports are terminated as below (section 7). It is drawn as two
halves with opposite plates, so that each port carries one bottom plate.

The block is stable only when its ports see a low impedance above the band:
each port returned through R_T to the buffered VCM, as in the ladder, or one
port at ac ground. With both ports at high impedance, as from a floating
current source with no load across the ports, it oscillates.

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
     - inductor terminals, stable only with a low impedance above the band
       on each port or with one port at ac ground (section 1)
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
where it names core A, or one for each port where it names both. The
cores are M1 240 / 4 um in 20 fingers, M2 and M3 408 / 1 um in 34 fingers,
C1 28.115 um square and Rz 6.36 um of res_high_po_0p69 (Inductor core
datasheet), and each of their devices carries 71.35 uA at tt and 27 C in
the point that ``spoolsizer size`` solved (Sizing datasheet, section 3).
The width of the X sources, the drawn C1 and Rz are written by the same
command. The schematic figures of sections 4 to 11, but for the last
table of section 4, were run with C1 at 31.475 um square (2 pF) and Rz of
11 um of res_high_po_1p41, before C1 and Rz were drawn for the layout's
load, and with MSR's gate on VBP and CVCM 40 um square, before RSR was
added and CVCM widened (section 12).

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
     - 684 / 2
     - 57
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
     - source of the VCM replica, gate on VBR
   * - RSR
     - res_xhigh_po_0p35
     - 0.35 / 8.3
     -
     - filter from VBP to MSR's gate on VBR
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
     - 50 x 40
     -
     - shunt from VCM to VSS
   * - CPNA, CPNB
     - cap_mim_m3_1
     - 17 x 17 each
     -
     - port capacitor, CPNA from P to N and CPNB from N to P

The Y sink is 648 um wide, not the 625 um that the mirror ratio to the bias's
48 um diode gives, because at its low Vds the sink carries less per width
than the diode MNO. The following table gives the sink at both widths in the
supply bench at tt and 27 C, where the trim settles on code 32, from
``bench/headroom_study.sh`` (``make headroom-study``) on commit 0213d57
(2026-12-24).

.. list-table::
   :header-rows: 1

   * - Y sink width (um)
     - Vds (V)
     - current over MNO's, scaled by width
     - DC current of each port's hold (uA)
   * - 648 (committed)
     - 0.181
     - 0.939
     - 4.57 out of the block
   * - 600
     - 0.191
     - 0.942
     - 13.71 out of the block

The sink's shortfall is 6 % at both widths, as in the previous sizing, but
the hold's current changed. With the X sources at 636 um the same study
gave 0.30 uA into the block at 648 um and 8.85 uA out of it at 600 um, so
the 648 um sinks balanced the sources. The X sources of this sizing are
48 um wider while the port sources and the Y sinks kept their sizes, and
the extra current, about 4.9 uA a core, now leaves through the ports'
hold. In the ladder the neighbour's terminations must carry it, about
1.4 mV across each R_T. The Y sinks were not re-balanced for this
sizing.

4 Figures on the schematic
==========================

The figures of this section are on the schematic, and section 12 gives
them after extraction. The benches hold the ports as the ladder will
(Architecture, sections 2.8 and 4.2): each port returns at DC through
R_T = 314 ohm to an ideal bench buffer that copies VCM, P through 1 kH as
well, so that an injected current enters the block, and N with 1 nF to
ground, so that Z is read between P and N. The benches calibrate the trim
at 27 C through RTEST and then run at their own temperature. The start-up
and kick benches of the run below started from a VDD ramp with no
operating point. That kick bench took one value from an operating point,
the DC current of the 1 kH hold, as the inductor's initial current,
because from a ramp that current would take milliseconds to build and P
would float at DC until then. Its kick was 2 uA for 5 ns into P, 10 us
after the ramp ends, and the early peak on M, which it prints, was 1103 to
1256 uV in the run below, at least ten times the 100 uV that 100 times
ngspice's vntol asks. Its late peak was taken after the drift of M over the
2 us before the kick was subtracted.

From commit a3e0e22 on, the kick bench starts from the block's operating
point instead, with VDD at its level throughout, because after extraction
the late window of the ramped bench still read the block's settling from
power-up (section 12). It runs 6 us, reads M's level over 0 to 1 us and
its drift over 1 to 2 us, kicks P at 2 us, and takes the early peak from 2
to 2.3 us and the late peak from 5.5 to 6 us, less the drift. The start-up
bench still starts from a ramp with no operating point. On the extracted
block in local-56c211c (section 12) the early peak was 1177 to 1303 uV.

Up to commit 219b2d6 the kick bench ran in steps of at most 0.5 ns, and
on the extracted block each run took 62 to 108 s in CI-2e95048, the
longest of sign-off's benches, 18 times for the row and 18 more for the
fault series_resistor_removed. It now runs in steps of at most 1 ns, 25
points in a period of the ring near 40 MHz. Sign-off's extracted kick
decks of CI-2e95048 were rerun outside sign-off with each step, with sign-off's
.spiceinit beside them, at ss_cold and 27 C, ss_passives_low, ff_hot and sf
at -40 C and tt at 27 C, and the decks of the faulted block without Rz at
fs and ss_passives_low at -40 C and tt at 27 C. The 1 ns step changed the
early peak by -0.4 % to +1.3 % and the faulted block's ring ratio (2.12
to 2.19) by at most +2.1 %. The clean block's ratios, 2.2e-6 to 4.6e-4,
moved by at most 6e-7. Each run took 1.6 to 2.7 times less time (the
ss_cold run 33 s against 76 s, run alone on one core each).

The following table gives the figures of ``signoff run`` in ``.ci/run`` on
a clean clone of commit 0213d57 (2026-12-24), read from each bench's log at
-40, 27 and 125 C. Every row that was measured on the schematic passed,
and the verdict was SIGNOFF OPEN, with the layout and the ladder's kick
bench still missing. supply_current is taken at 1.8 V, as the row asks,
and the other figures at the corner's own supply. The corner
ss_passives_low (ss, 1.71 V, res and cap low) is the project's own.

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
     - 9.25, 9.49, 10.40
     - 76.2, 75.6, 71.0
     - 9.69, 9.07, 7.05
     - 259.1, 307.5, 380.1
     - 258.7, 307.3, 380.1
     - 8.9e-6, 1.9e-5, 2.1e-5
     - 0.031, 0.029, 0.028
   * - ss_cold
     - 10.18, 10.27, 11.03
     - 76.1, 75.5, 71.7
     - 7.81, 7.45, 6.07
     - 257.4, 306.5, 380.1
     - 250.4, 299.2, 373.4
     - 3.2e-3, 2.3e-5, 1.7e-5
     - 0.035, 0.031, 0.030
   * - ff_hot
     - 8.08, 8.50, 9.60
     - 75.3, 74.8, 69.3
     - 12.36, 11.31, 8.21
     - 267.2, 314.6, 385.9
     - 277.6, 322.3, 392.7
     - 1.5e-5, 2.2e-5, 1.2e-5
     - 0.032, 0.030, 0.029
   * - sf
     - 9.28, 9.53, 10.52
     - 76.3, 75.6, 69.5
     - 9.81, 9.05, 6.70
     - 257.8, 306.3, 379.0
     - 257.6, 306.9, 378.9
     - 4.1e-4, 2.2e-5, 2.2e-6
     - 0.031, 0.029, 0.028
   * - fs
     - 9.22, 9.46, 10.32
     - 75.9, 75.6, 71.9
     - 9.53, 9.03, 7.29
     - 260.4, 308.8, 381.3
     - 260.6, 308.7, 381.3
     - 3.3e-5, 3.6e-5, 1.9e-5
     - 0.030, 0.029, 0.028
   * - ss_passives_low
     - 8.63, 8.99, 9.97
     - 75.1, 74.8, 70.7
     - 12.06, 11.31, 8.71
     - 272.2, 318.9, 390.0
     - 264.2, 311.4, 383.0
     - 4.0e-4, 5.9e-6, 1.1e-5
     - 0.036, 0.032, 0.030

The ring ratios lie between 2.2e-6 and 3.2e-3. At 17 of the 18 points the
late peak on M is below 0.5 uV, so the ratio shows that the ringing is gone
rather than how fast it decays. At ss_cold and -40 C the late peak is
3.5 uV against an early peak of 1103 uV, so there the bench resolves a
decay, and the ratio is ten times what the model's poles give (Impedance
model datasheet, section 3).

The following table gives the least margin of each row for the previous
sizing and for this one, on the same benches. The figures of the previous
sizing, with the X sources at 636 um and 65.44 uA a branch, come from
``signoff run`` (``make signoff`` on this machine on 2026-12-24, on the
tree of the change that added the port capacitor).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - previous sizing
     - this sizing
   * - inductance_5mhz, top
     - 13.5 uH
     - 11.88 uH (+12.0 %), ss_cold, 125 C
     - 11.03 uH (+18.3 %), ss_cold, 125 C
   * - inductance_5mhz, bottom
     - 6.5 uH
     - 8.68 uH (+33.6 %), ff_hot, -40 C
     - 8.08 uH (+24.3 %), ff_hot, -40 C
   * - phase_1_10mhz
     - 45 degrees
     - 70.71 (+57 %), ff_hot, 125 C
     - 69.32 (+54 %), ff_hot, 125 C
   * - q_peak
     - 2
     - 6.32 (x3.2), ss_cold, 125 C
     - 6.07 (x3.0), ss_cold, 125 C
   * - supply_current
     - 500 uA
     - 377.6 uA (+24 %), ss_passives_low, 125 C
     - 390.0 uA (+22 %), ss_passives_low, 125 C
   * - startup_current
     - 50 uA
     - 241.2 uA (x4.8), ss_cold, -40 C
     - 250.4 uA (x5.0), ss_cold, -40 C
   * - stability_port
     - 0.1
     - 8.3e-4 (x120), ss_cold, -40 C
     - 3.2e-3 (x31), ss_cold, -40 C
   * - block_vcm_supply_gain
     - 0.04
     - 0.0362 (+9.4 %), ss_passives_low, -40 C
     - 0.0360 (+9.9 %), ss_passives_low, -40 C

The block's L at tt and 27 C moved from 10.21 uH to 9.49 uH, within 0.1 %
of the 9.5 uH target, and the window of L moved down with it. The bottom
edge, the phase, Q and the supply current lost margin, and the ring ratio
at ss_cold and -40 C grew by a factor of 3.9, still 31 times below the
limit. The same run's stretch row inductance_sigma, 20 Monte Carlo samples
at tt with the ports held through R_T, gave 0.0499 against a goal of 0.05
(mean L 9.43 uH), where the previous sizing gave 0.0505. Section 9 gives
its cause. The stretch row q_peak_stretch, at each corner's own
temperature, was at least 7.81 (ss_cold) against 5. The faults
halved_capacitor, startup_removed and series_resistor_removed were each
caught.

The figures above are those of the sizing with C1 of 2 pF and Rz of 11 um
of res_high_po_1p41, before C1 and Rz were drawn for the layout's load
and before RSR. The following table gives the committed block, with C1 of
28.115 um square, Rz of 6.36 um of res_high_po_0p69, RSR and CVCM of 50
by 40 um, on the schematic: ``signoff sim signoff/spoolsizer.toml ac
supply startup kick triangle --schematic --samples 0`` on commit 2d9e06d
(local-2d9e06d, 2026-12-25), at -40, 27 and 125 C and the triangle at
each corner's own temperature. C1 is drawn smaller so that the block
lands at 11 uH with the layout's wiring, so on the schematic L is lower
than in section 12: 7.06 uH at least (ff_hot, -40 C), 8.6 % above the
row's 6.5 uH, and the triangle 6.71 uH at ss_passives_low, 3.2 % above it.
Every row holds on the schematic.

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
     - triangle_inductance (uH)
   * - tt
     - 8.04, 8.25, 9.06
     - 73.9, 73.3, 68.3
     - 9.56, 8.94, 7.02
     - 259.1, 307.5, 380.1
     - 258.9, 308.9, 380.3
     - 1.0e-05, 1.1e-05, 2.2e-05
     - 0.012, 0.012, 0.012
     - 7.82
   * - ss_cold
     - 8.83, 8.90, 9.58
     - 73.9, 73.5, 69.1
     - 7.64, 7.29, 5.98
     - 257.4, 306.5, 380.1
     - 252.0, 299.1, 372.6
     - 5.2e-05, 1.6e-05, 3.6e-05
     - 0.021, 0.016, 0.015
     - 8.47
   * - ff_hot
     - 7.06, 7.42, 8.40
     - 73.0, 72.4, 66.5
     - 12.48, 11.39, 8.35
     - 267.2, 314.6, 385.9
     - 272.5, 322.1, 392.7
     - 1.6e-05, 6.3e-06, 1.7e-05
     - 0.014, 0.014, 0.014
     - 7.94
   * - sf
     - 8.07, 8.28, 9.18
     - 74.1, 73.3, 66.7
     - 9.65, 8.92, 6.69
     - 257.8, 306.3, 379.0
     - 258.0, 306.8, 378.5
     - 2.6e-05, 4.5e-05, 9.7e-06
     - 0.012, 0.012, 0.012
     - 7.83
   * - fs
     - 8.02, 8.22, 8.98
     - 73.7, 73.3, 69.3
     - 9.42, 8.91, 7.25
     - 260.4, 308.8, 381.3
     - 258.5, 308.8, 381.0
     - 2.2e-05, 3.9e-05, 6.6e-06
     - 0.013, 0.013, 0.013
     - 7.81
   * - ss_passives_low
     - 7.55, 7.86, 8.73
     - 72.7, 72.5, 68.0
     - 12.43, 11.63, 8.99
     - 272.2, 318.9, 390.0
     - 263.4, 309.9, 382.7
     - 1.8e-05, 1.7e-05, 9.9e-06
     - 0.020, 0.016, 0.015
     - 6.71

5 Headroom
==========

The room of a source or sink is the magnitude of its Vds, the measure that
finding R12 holds to 0.18 V. The following table gives the room of the port
sources (MSP, MSN), the X sources (MSXA, MSXB) and the Y sinks (MYA, MYB) at
the supply bench's operating points, each corner at its own supply, at -40,
27 and 125 C. The figures are from ``bench/headroom_study.sh`` (``make
headroom-study``) on commit 0213d57 (2026-12-24), and both devices of a pair
keep the same room.

.. list-table::
   :header-rows: 1

   * - corner
     - port sources (V)
     - X sources (V)
     - Y sinks (V)
   * - tt
     - 0.391, 0.441, 0.496
     - 0.527, 0.612, 0.722
     - 0.157, 0.181, 0.219
   * - ss_cold
     - 0.251, 0.295, 0.341
     - 0.389, 0.467, 0.568
     - 0.177, 0.207, 0.253
   * - ff_hot
     - 0.527, 0.583, 0.647
     - 0.661, 0.752, 0.871
     - 0.139, 0.158, 0.187
   * - sf
     - 0.434, 0.485, 0.540
     - 0.570, 0.655, 0.766
     - 0.168, 0.191, 0.228
   * - fs
     - 0.348, 0.397, 0.451
     - 0.483, 0.567, 0.677
     - 0.147, 0.172, 0.210
   * - ss_passives_low
     - 0.291, 0.346, 0.408
     - 0.427, 0.517, 0.635
     - 0.136, 0.155, 0.185

At the 15 points of the locked corners the port sources keep 0.25 to
0.65 V, the X sources 0.39 to 0.87 V and the Y sinks 0.14 to 0.25 V. The
wider X sources of this sizing lose 3 to 6 mV of room against the previous
sizing, and the other devices move by 2 mV or less. The Y sinks keep less
than 0.18 V at seven of the 15 points, least at ff_hot and -40 C
(0.139 V), fs and -40 C (0.147 V) and tt and -40 C (0.157 V), and at
ss_cold and -40 C they keep 0.177 V. The previous sizing gave 0.138, 0.146,
0.157 and 0.177 V there, also at seven points. The point nearest the line
is tt at 27 C, now 0.1809 V and above it, where the previous sizing gave
0.1800 V. At ss_passives_low the sinks keep 0.136 V at -40 C, the least of
all 18 points, and 0.155 V at 27 C. Their Vdsat is 0.052 to 0.053 V at
-40 C, 0.070 V at 27 C and 0.097 to 0.098 V at 125 C at every corner, so
they stay at least 0.08 V above it, and the inductance, phase, Q and supply
rows hold at those points (section 4).

The replica's resistor RYR sets that level against the kick row and the
VCM row. The following table gives copies of the block with RYR and CVCM
changed and the sizes otherwise committed, from ``bench/replica_study.sh``
(``make replica-study``) on commit 0213d57 (2026-12-24).

.. list-table::
   :header-rows: 1

   * - RYR (um), CVCM (um square)
     - kick at ss_cold, -40 C
     - dVCM/dVDD at ss_cold, -40 C
     - Y sink room at fs, -40 C (V)
   * - 30, 40 (committed)
     - 3.2e-3
     - 0.035
     - 0.147
   * - 34, 36
     - 7.9e-4
     - 0.047
     - 0.168
   * - 36, 34
     - 3.7e-4
     - 0.057
     - 0.178
   * - 36, 40
     - 0.054
     - 0.043
     - 0.178

The committed row agrees with sign-off at the same points (3.2e-3, 0.035
and the 0.147 V of the headroom study). Against the same study on the
previous sizing, dVCM/dVDD and the sinks' room moved by at most 0.001, but
every kick ratio grew: 3.7e-4, 4.7e-5, 4.6e-5 and 0.042 then, in the order
of the table. The kick ratios of the first copies of these benches, taken
on the block before the port capacitor, are not comparable (section 7). A
higher RYR raises VCM (1.451 V with 30 um and 1.483 V with 36 um at fs and
-40 C) and Y, and VCM then needs a smaller CVCM to settle within the 10 us
before the kick, which passes more of VDD to VCM. Every variant holds the
kick row, but each longer RYR misses the VCM row's 0.04. The committed
sizes keep the rows' margins and leave the sinks short of 0.18 V.

6 Hand checks
=============

``tests/block.rs`` runs the block at tt and 27 C with the nominal code 32,
held as the ac bench holds it, and reads gm, gds and the capacitances of
core A and of its X source from the op, and C1, the bypass capacitor and
the port capacitor from the MIM instances. Twice (2.1), with C_X as Cgd1,
Cgd2, M2's gate to Y through the swing of Y, the X source's Cgd and the
drain junctions of M1 and of the X source, with gm2 divided by
a = Cb / (Cb + Cgg2) as in the Sizing datasheet, section 1 (a = 0.7242
here), and raised by 1 / (1 - w^2 L C) for the port capacitor at 5 MHz,
gives 8.651 uH against 9.490 uH simulated at 5 MHz (-8.8 %, within the
test's 10 %). The undivided law without the port capacitor gives 7.951 uH
(-16 %). The phase at 1 MHz from atan(w L / R0), with R0 from gds1 and the
X source's gds, is 72.1 degrees against 75.6 degrees simulated (within the
test's 5 degrees).

The test ``the_solvers_inductance_follows_the_law_with_the_ops_values``
holds the solver's L for the block, 2 x 4.1373 uH x 1.1481 = 9.500 uH, to
the same law with the op's values, 8.651 uH, within 10 %. The two differ
by 9.8 %, so the test passes by a narrow margin. The solver's figure is
closed on the simulated block, and the law reads 8.8 % below the
simulation, so nearly all of the test's bound is used by the law's own
error. A change that moved the law another 0.2 % away from the simulation
would fail the test while the block still met its target.

Two more hand checks run there. At mismatch sample 7 (seed 7, tt, 27 C,
code 32) the block's own resistance between the ports, from currents of +2
and -2 uA into P with N held, is R0 = 15.2 ohm. With R_T on each port
(Rext = 628 ohm) a DC current of 1.011 uA circulates from N to P, and
I2 = I1 (R0 + 628) / (R0 + 4400) predicts 0.1473 uA with 2.2 kOhm on each
port, where the simulation gives 0.1473 uA (within the test's 20 %). Before
the port capacitor, the kick bench at ss_passives_low and -40 C rings on M
at 38.33 MHz, and the ac bench's magnitude of Z peaks above the band at 38.30 MHz
(within the test's 10 %), so the ringing is the resonance of the
inductance with the capacitance across the ports. That check runs on the
netlist before the mend in ``tests/cases/premend``, which the re-size does
not touch. The run was ``cargo test --release --test block -- --nocapture``
on commit 0213d57 (2026-12-24), and all nine tests passed.

7 Stability and faults
======================

Rz in series with C1 gives the zero that cancels the excess phase of the
cores' inner nodes above the band (finding R1). With the resistor shifter
and Rz of 1.66 kOhm the block's first sizing was stable but 26 % high in L,
and its level shift grew to 0.66 V at ss_cold and 125 C, which left the X
source 0.186 V and a phase of 44.97 degrees. With the diode shifter and the
re-sized cores, Rz of 1.66 kOhm left M ringing on at ff_hot at each
temperature and at tt, sf and fs at -40 C, on the first benches. A sweep
of Rz there settled with 9 to 16 um of res_high_po_1p41 and rang on at 7 um
and at 18 um, so Rz is 11 um, about 2.8 kOhm.

What is left above the band is the resonance of the block's inductance with
the capacitance across its ports, near 40 MHz, and its damping is slight.
Slow transistors with both passives low, where Rz C is least, take it past
the edge (finding R13). The first benches held N at an ideal copy of VCM
and P there only through 1 kH, and in the kick bench, which starts from a
ramp, P then floated at DC. The mismatch of the sources and sinks then
circulated between the ports and shifted the currents of M2 and M3 in core
A. On those benches the block before the port capacitor rang on at
ss_passives_low and -40 C (0.99992), and passed elsewhere. With R_T on each
port and the hold's DC current in place, its kick ratio was 0.121 at
ss_passives_low and -40 C, 0.856 at ff_hot and -40 C and 0.861 at tt with
passives low and -40 C. The first two come from ``signoff sim`` of the ac,
supply, start-up and kick benches on a copy of the tree of the change that
added the port capacitor, with ``cells/active_inductor.spice`` replaced by
the netlist in ``tests/cases/premend`` (2026-12-24, without the Monte Carlo
samples), where every other row held and stability_port missed at both
points. That run also gave 11.70 uH at ss_cold and 125 C. The third is from
the crossings (section 8).

The damping also depends on the DC currents of the cores, so an offset
between the cores, which drives a DC current around the ports, can undo a
mend that only just holds. The following table gives the variants that were
tried, from ``make stability-study`` on commit 0213d57 (2026-12-24): the
kick ratio at the three points where the block rang (-40 C each), with the
kick bench as committed and with 5 uA driven at DC from N to P through the
block, and L at tt and 27 C. The variants before the mend are built on the
netlist in ``tests/cases/premend``, which keeps the previous sizing, and
gave the same figures as the earlier run of the study. The variants with
the port capacitor are built on the committed block and carry this sizing.
The study writes its own corner header, so its ratios differ slightly from
sign-off's (0.127 against 0.121 before the mend at ss_passives_low).

.. list-table::
   :header-rows: 1

   * - variant
     - ss_passives_low
     - ff_hot
     - tt, passives low
     - with 5 uA circulating, greatest
     - L at tt, 27 C (uH)
   * - before the mend (Rz 11 um)
     - 0.127
     - 0.945
     - 0.860
     - not run
     - 10.09
   * - Rz 13 um
     - 2.0e-4
     - 0.048
     - 5.7e-3
     - not run
     - 10.02
   * - Rz 15 um
     - 2.2e-4
     - 0.941
     - 0.017
     - not run
     - 9.95
   * - bypass 40 um square
     - 1.8e-5
     - 1.4e-5
     - 2.5e-5
     - 1.02, rings on
     - 10.73
   * - shifter sink 9.6 um wide
     - 0.145
     - 0.938
     - 1.17
     - not run
     - 10.25
   * - C1 35 um square
     - 2.0e-5
     - 1.4e-5
     - 2.0e-5
     - 3.2e-5
     - 11.50
   * - port capacitor (committed)
     - 4.1e-4
     - 1.4e-5
     - 4.0e-4
     - 3.7e-4
     - 9.49
   * - port capacitor, Rz 8 um
     - 3.8e-4
     - 1.3e-5
     - 3.6e-4
     - not run
     - 9.57
   * - port capacitor, Rz 15 um
     - 4.0e-4
     - 1.4e-5
     - 3.9e-4
     - not run
     - 9.36
   * - port capacitor, Rz shorted
     - 1.01
     - 1.01
     - 1.07
     - not run
     - 9.65

Rz alone does not close the gap: 13 um misses the goal of 0.03 at ff_hot
and 15 um rings on there. Twice the shifter's sink current changes little.
A 40 um bypass settles the three points, but rings on with 5 uA
circulating and raises L by 6 %. A 35 um square C1 holds with the current
too, but raises L by 14 %, which, scaled from the 11.70 uH of ss_cold and
125 C, would leave about 1 % to the top of the window. The port capacitor
settles every point with and without the current, moved L by 1 % in the
previous sizing (10.09 to 10.21 uH), and widens the range of Rz that
settles to at least 8 to 15 um. It takes 578 um2 of MIM, which the
floorplan stacks over the devices with the other plates.

With this sizing the port capacitor still settles every point, but less
deeply. At ss_passives_low and at tt with passives low, both at -40 C, the
ratio is about 4e-4, where the previous sizing gave 1.7e-5 and 3.3e-5, and
Rz of 8 or 15 um changes it little. That is still 250 times below the
limit, and the 5 uA circulating current does not raise it.

With Rz shorted (the fault series_resistor_removed) the block with the port
capacitor oscillates (the last row of the table), so the kick row still
catches the fault. With C1 at half its length (the fault halved_capacitor)
the inductance row fails (5.58 to 7.58 uH, 9 of the 18 points below
6.5 uH). ``signoff run`` reports all three faults caught (section 4's
run). The block's pole check in ``make model-check`` finds every root in
the left half plane at tt, ss_cold, ff_hot and ss_passives_low at -40, 27
and 125 C, the pair above the band at least 2.8 MHz from the axis, and
fails the netlist before the mend at
ss_passives_low and at ff_hot, each at -40 C (Impedance model datasheet,
section 3). The kick inside the ladder is not built yet.

8 Crossings
===========

``make crossings`` runs the ac, kick and supply benches at the corners of
``signoff/crossings.toml``, each at -40, 27 and 125 C. The following table
gives the block's figures from ``make crossings JOBS=2`` on commit 0213d57
(2026-12-24). Its supply current is at 1.8 V, as the row asks, and
dVCM/dVDD at the crossing's own supply. Every row holds at every crossing.
The target itself ends with an error, because the kick bench prints no
ring_ratio_ladder yet.

.. list-table::
   :header-rows: 1

   * - crossing
     - inductance_5mhz (uH)
     - least phase (degrees)
     - least q_peak
     - greatest stability_port
     - greatest supply_current (uA)
     - greatest block_vcm_supply_gain
   * - fs, 1.71 V
     - 9.70, 9.84, 10.64
     - 71.7
     - 7.18
     - 3.8e-4
     - 381.3
     - 0.033
   * - fs, 1.71 V, passives high
     - 9.15, 9.46, 10.34
     - 71.4
     - 5.96
     - 1.6e-3
     - 392.5
     - 0.039
   * - ff, 1.71 V, passives high
     - 9.64, 9.83, 10.73
     - 70.2
     - 5.68
     - 4.4e-4
     - 385.6
     - 0.031
   * - sf, 1.89 V
     - 8.86, 9.18, 10.22
     - 69.5
     - 6.72
     - 4.1e-4
     - 379.0
     - 0.031
   * - tt, passives low
     - 8.52, 8.91, 9.95
     - 70.4
     - 8.56
     - 3.4e-5
     - 384.3
     - 0.032

The least margin at a crossing is still that of dVCM/dVDD at fs, 1.71 V,
passives high and -40 C: 0.0390 against 0.04 (2.5 %), the point where
finding R16 found the ladder's rejection least. The previous sizing gave
0.0391 there. The least Q of all, 5.68 at ff, 1.71 V, passives high and
125 C, is below the 6.07 of the locked corners and leaves 14 % to the
stretch row q_peak_stretch (at least 5), where the previous sizing gave
5.90. Every crossing's L, phase and supply current moved as at the locked
corners (section 4). Before the port capacitor the same runs rang on at tt
with passives low and -40 C (0.861) and held every other row.

The same crossings were run on the extracted block of commit 9716dd7,
which carries RSR, the wider CVCM and C1 and Rz sized again for the
layout's load (section 12), on 2026-12-25 (local-9716dd7). ``signoff run
signoff/crossings.toml --only drc,lvs,pex,lef`` extracted the block, and
``signoff sim signoff/crossings.toml ac kick supply startup triangle
--corner ... --samples 0`` ran the benches on that extraction at the five
crossings, each at -40, 27 and 125 C and the triangle at the crossing's
own temperature. ``spoolsizer triangle-check --runs`` on the same runs
gave the differences from the ac bench at 1 MHz in brackets. Every row
holds at every crossing. The same runs on the merged commit b586273,
before C1 and Rz were sized again, gave L, phase, Q, supply current,
dVCM/dVDD and the triangle within 0.4 % of these, and the start-up current
within 2.5 %.

.. list-table::
   :header-rows: 1

   * - crossing
     - inductance_5mhz (uH)
     - least phase (degrees)
     - least q_peak
     - greatest stability_port
     - greatest supply_current (uA)
     - greatest block_vcm_supply_gain
     - least startup_current (uA)
     - triangle_inductance (uH)
   * - fs, 1.71 V
     - 11.24, 11.44, 12.38
     - 74.0
     - 8.61
     - 3.3e-5
     - 381.8
     - 0.0324
     - 253.0
     - 10.33 (-1.00 %)
   * - fs, 1.71 V, passives high
     - 10.41, 10.79, 11.81
     - 73.4
     - 7.08
     - 4.5e-5
     - 392.5
     - 0.0381
     - 264.6
     - 9.88 (+0.23 %)
   * - ff, 1.71 V, passives high
     - 10.81, 11.07, 12.11
     - 72.1
     - 6.60
     - 3.7e-5
     - 386.3
     - 0.0258
     - 257.2
     - 11.49 (-1.01 %)
   * - sf, 1.89 V
     - 10.20, 10.60, 11.82
     - 71.8
     - 7.94
     - 3.1e-5
     - 378.6
     - 0.0263
     - 262.1
     - 11.05 (-1.23 %)
   * - tt, passives low
     - 10.05, 10.55, 11.79
     - 73.2
     - 10.15
     - 3.9e-5
     - 384.4
     - 0.0298
     - 263.3
     - 9.34 (+0.87 %)

The least margin is again that of dVCM/dVDD at fs, 1.71 V, passives high
and -40 C, 0.0381 against 0.04 (4.9 %), where RSR is at its highest. The
least Q, 6.60 at ff, 1.71 V, passives high and 125 C, leaves 32 % to the
stretch row q_peak_stretch. The port kick rings out to at most 4.5e-5.

``spoolsizer predict`` with ``--cells`` on the same extraction and
``--config signoff/crossings.toml`` ran the block's model and pole check
at the five crossings and at the six corners of sign-off, each at -40, 27
and 125 C, 33 points in all, and passed at every one (local-9716dd7). The
model's |Z| was within 0.96 % of ngspice's ac and its phase within 0.71 %
(worst at ff, 1.71 V, passives high and 125 C), and every root lay in the
left half plane with P driven and with both ports held. The pair above the
band, at 32.3 to 38.4 MHz, lay 1.13 MHz from the axis at the least
(ss_passives_low, -40 C, P driven) and 3.98 MHz or more with both ports
held. The least-damped pair of all, a slow pair near 0.3 MHz, would leave
a ring ratio of at most 1.6e-3 over the kick bench's 3.5 us (fs, 1.71 V,
-40 C). The kick bench inside the ladder is not built, so the second kick
bench of each crossing is not run.

9 Offset and the neighbour's DC resistance
==========================================

The block's own resistance between its ports at DC is R0 of both cores,
15 ohm in the hand check, so an offset between the cores drives a current
Vos / (R0 + Rext) around the ports, where Rext is the DC resistance that
the neighbour puts between them. The ladder gives Rext = 2 R_T = 628 ohm.
The following table gives, for 20 mismatch samples at tt and 27 C, the
spread of L at 5 MHz and the largest circulating current against Rext,
from ``make offset-study`` on commit 0213d57 (2026-12-24).

.. list-table::
   :header-rows: 1

   * - Rext (ohm)
     - mean L (uH)
     - sigma/mean of L
     - sigma/mean of gm1
     - largest circulating current (uA)
   * - 0
     - 10.27
     - 0.152
     - 0.021
     - 37.8
   * - 200
     - 9.19
     - 0.047
     - 0.021
     - 3.02
   * - 628 (2 R_T)
     - 9.20
     - 0.047
     - 0.021
     - 1.01
   * - 2000
     - 9.19
     - 0.047
     - 0.021
     - 0.32
   * - 4400
     - 9.17
     - 0.047
     - 0.021
     - 0.15

Without resistance around the ports the circulating current starves M2 or
M3 of one core and L spreads widely. From 200 ohm upwards the current is a
few microamperes and the spread of L no longer depends on Rext. It then
follows the spread of gm, about twice that of gm1 as L goes with 1 / gm^2,
while C1 varies by 0.015 %. The spread of gm comes from the bias current,
which the cores share, so the stretch goal rests on the bias's matching. A
user needs at least about 200 ohm between the ports at DC. The previous
sizing gave 0.048 from 200 ohm upwards in the same study, so the re-size
moved the spread little. The stretch row inductance_sigma, measured by
sign-off with 2 R_T, gave 0.0499 against its goal of 0.05 (section 4's
run), where the previous sizing gave 0.0505. Its samples draw otherwise
than the study's, which gives 0.047 at the same Rext. The row now meets
its goal, but by 0.2 %, which is well inside the spread that 20 samples
can resolve, so the goal is not shown to hold.

10 Triangular-current bench
===========================

``bench/triangle.sp`` drives P with a 1 MHz triangular current of 20 uA
peak to peak and reads the inductance from the port voltage, as the
reference's triangular-current test does. The block starts from a VDD ramp
with no operating point, the trim is calibrated through RTEST and the
ports are held as in the other benches. VDD ramps from 0 V in 2 us, and
the triangle starts at 8 us, after the block and its hold have settled,
and rises and falls over
499 ns with 1 ns flats, because ngspice 45 makes a sawtooth of a pulse of
zero width. Its slopes are then 40.08 A/s, within the bench's 1 % of
40 A/s. A 0 V source in series reads the current into P.

On each slope v(P) - v(N) settles to L di/dt plus the loss term Re(Z) i,
so the bench reads it where the current crosses zero, in the middle of
each slope, and the loss term drops out. The step between the two slope
levels is 2 L di/dt, 0.65 to 0.78 mV on ports near 1.3 V. Each falling
slope's level is taken against the mean of the rising slopes either side
of it, which cancels a slow drift, over four periods from 12 us. The
bench runs with reltol 1e-6 and a time step of at most 1 ns. Over 1 ns the
loss term moves by about 0.6 uV, less than 0.1 % of the step. It prints
the di/dt of each slope, the step and inductance_uh = step / (2 di/dt),
and prints no inductance unless each slope is within 1 % of 40 A/s and
the step is positive.

Up to commit 56c211c VDD ramped over 10 us and the triangle started at
24 us, and a run on the extracted block took about 184 s. The bench was
then shortened to halve sign-off's time. Copies of the old deck, and of
the old deck with every time moved 16 us earlier and a 2 us ramp, were
run side by side with sign-off's .spiceinit on the schematic at tt,
ss_cold, ff_hot, fs and ss_passives_low, each at its own temperature. The
shortened copy gave the old inductance within 0.01 % at all five (8.5105
against 8.5106 uH at ss_cold, 6.7402 against 6.7408 uH at
ss_passives_low). A copy moved 20 us earlier with a 1 us ramp was 0.35 %
high at ss_cold, where the block settles slowest, and was not taken.

The following table gives the bench at each corner at its own
temperature on the extracted block, with the ac bench's Im(Z) / w at
1 MHz at the same point, from the sign-off run of ``.ci/run`` on a clean
clone of commit 9716dd7 (CI-9716dd7, 2026-12-25). ``spoolsizer
triangle-check``, which ``make signoff`` runs after sign-off, holds the
two within 5 %. The differences below are what ``spoolsizer
triangle-check`` printed on the logs of that run.

.. list-table::
   :header-rows: 1

   * - corner
     - step (mV)
     - triangle_inductance (uH)
     - ac at 1 MHz (uH)
     - difference
   * - tt
     - 0.8141
     - 10.156
     - 10.281
     - -1.21 %
   * - ss_cold
     - 0.8706
     - 10.860
     - 10.963
     - -0.94 %
   * - ff_hot
     - 0.8237
     - 10.276
     - 10.530
     - -2.41 %
   * - sf
     - 0.8124
     - 10.134
     - 10.299
     - -1.60 %
   * - fs
     - 0.8165
     - 10.185
     - 10.268
     - -0.80 %
   * - ss_passives_low
     - 0.7403
     - 9.236
     - 9.434
     - -2.10 %

Every corner meets the row's 6.5 to 13.5 uH after extraction, with 9.24 to
10.86 uH. In CI-2e95048, the first run with the shortened deck, before
RSR was added (section 12), the bench gave 9.18 to 10.83 uH, equal to
local-56c211c, which ran the deck of before the shortening on the same
extraction, to the four digits kept of that run. After extraction the
triangle reads 0.8 to 2.4 % below the ac bench at every corner, the most
at ff_hot and ss_passives_low; the cause was not studied. On the
schematic, in the sign-off run of section 4, the triangle gave 8.14 to
9.78 uH and agreed with the ac bench within 0.2 % at five corners and
within 0.68 % at ss_passives_low. As a hand check on that run,
2 x 9.036 uH x 40.08 A/s gives 0.724 mV at tt against the 0.7237 mV read,
and on CI-9716dd7 the same product with the ac bench's 10.281 uH gives
0.8241 mV against the 0.8141 mV read, the -1.21 % of the table. The test
``an_ideal_inductor_reads_its_value_and_a_swapped_triangle_is_refused``
runs the bench on an ideal 10 uH inductor with 1 kOhm in series, a bench
case and not the block, and reads 9.993 uH. With the triangle upside down
the same bench prints a step of -0.80 mV and refuses it.

The following figure shows v(P) - v(N) over one period at tt and 27 C on
the schematic, from ``make triangle-plot`` on commit 9716dd7 (2026-12-25),
which read 7.815 uH there, with the two slope levels marked. The ringing
after each corner of the triangle has died out well before the middle of
the slope, where the levels are read.

.. image:: figures/triangle_tt.svg
   :alt: port voltage of the block over one period of the triangular current

11 Sources at L = 1 um
======================

The floorplan of the Architecture's section 2.7 with the four PMOS sources
at L = 1 um and half their width would bring the block to about
25100 um2 (finding R17). Shorter sources have a lower output resistance and
match less well, and this section gives what that costs on the schematic.
Sections 3 to 10 describe the block with 2 um sources, as on commit
8b68854, whose block netlist equals that of commit 0213d57 named there.

The following table lists the four forms of the sources that were run. The
finger width of the half-width forms is 6 um.

.. list-table::
   :header-rows: 1

   * - form
     - MSXA, MSXB (W / L um, fingers)
     - MSP, MSN (W / L um, fingers)
     - set by
   * - 2 um
     - 684 / 2, 57
     - 624 / 2, 52
     - ``make sizing`` on commit 8b68854
   * - ports at 1 um
     - 684 / 2, 57
     - 312 / 1, 52
     - ``make sizing`` from both lines at 1 um and half width
   * - all four at half width
     - 342 / 1, 57
     - 312 / 1, 52
     - hand, on the cores of commit 8b68854
   * - all four matched
     - 243 / 1, 30
     - 221.2 / 1, 28
     - hand, on the cores of commit 8b68854

``make sizing JOBS=3`` was run with both lines of ``[sources]`` at L = 1 um
and half width. The solver sizes the X source itself, at 2 um in 12 um
fingers (Sizing datasheet, section 1), so it wrote MSXA and MSXB back at
684 / 2 um in 57 fingers and kept the port sources at 312 / 1 um. It kept
M1 at 240 / 4 um and M2 and M3 at 408 / 1 um. The block's passes gave
+7.25, +3.20 and -0.32 % from the target (block's factor 1.1397, 70.93 uA
a branch), and every margin and the kick check held, the least being
supply_current at +6.9 % (ss, 125 C) and the kick at most 1.89e-3 (ss_cold,
-40 C). A second run of the same command into ``build/sizing`` wrote the
same files, and sign-off's rebuilt check passed.

The sources mirror VBP, which the bias sets through its own 2 um PMOS
diode, so a source carries the current that its W / L asks for only at
that length. At the block's VBP (tt, 27 C) a pfet_01v8 of 1 um carries
about 1.5 times the current of a 2 um one of the same W / L. With only the
port sources shortened, the cores keep their current, because their Y
sinks and X sources are unchanged, and the excess leaves through the
ports' hold. That is 35.9 uA out of each port at tt and 27 C, 29.4 uA at
ss_cold and -40 C and 41.7 uA at ff_hot and 125 C, against 4.57 uA with
2 um sources. In the ladder the neighbour's terminations must carry it,
11 to 13 mV across each R_T.

Sign-off runs ngspice with ngbehavior=hsa, which picks a pfet's model bin
by its finger width, while the tool's own runs (the sizing's checks, the
model check and the study scripts) pick it by the whole width. The two
agree for fingers of 7 um and more, and differ in current by about 5 %
for fingers of 6 um and by 29 % for fingers of 3.9 um. The hold currents
above come from the headroom study's supply decks run with sign-off's
setting. The study itself gives 32.5 uA at tt and 27 C, and its other
figures for the ports at 1 um carry the same error.

With all four sources at half width, every source carries about 50 % more
than at 2 um. On the cores of commit 8b68854, with the X source
of the core's ``[design]`` section changed as well, because the trim
table's replica copies it, ``make trim views`` and then ``make bench`` at
tt gave the figures of the following table, three rows of which fail at
tt alone.

.. list-table::
   :header-rows: 1

   * - row
     - -40 C
     - 27 C
     - 125 C
     - limit
   * - bias_gm
     - 1.557
     - 1.459
     - 1.316
     - 0.90 to 1.10
   * - supply_current (uA)
     - 394.7
     - 441.1
     - 506.9
     - 500
   * - block_vcm_supply_gain
     - 0.0407
     - 0.0377
     - 0.0355
     - 0.04
   * - inductance_5mhz (uH)
     - 9.51
     - 8.54
     - 8.72
     - 6.5 to 13.5
   * - phase_1_10mhz (degrees)
     - 56.8
     - 59.0
     - 57.2
     - 45
   * - q_peak
     - 5.42
     - 5.43
     - 4.89
     - 2

The solver cannot size this form. A trial build of it that kept the
block file's length and finger width for the X source (not committed)
chose its fingers for saturation, not for the mirror, and refused the
target on vds1 (0.297 V at sf and 125 C) after the block's factor fell to
0.31. The matched form therefore
sets the widths in the block file so that each source carries the current of its
2 um form within 1 % at tt and 27 C (MSXA 69.77 against 70.08 uA, MSP
63.13 against 63.66 uA), with fingers of 7.9 um or more so that both
binnings agree.

The following table gives each row's least margin in three forms. The
block's rows are on the schematic and the bias rows after extraction. The
2 um figures are those of section 4 and, for the bias rows, of the
Constant-gm bias datasheet (section 6). The ports at 1 um are from
``make signoff JOBS=3`` on the sizing that ``make sizing`` wrote for that
form (2026-12-25), after ``build/sizing`` and ``build/trim`` were written
as ``make test`` writes them. It ended in SIGNOFF OPEN with every measured
row held and the three faults caught. The matched form is from
``make signoff JOBS=3`` on commit 8b68854 with the matched sources
(2026-12-25). It ended in SIGNOFF FAIL on bias_gm, with an error in the
rebuilt check because the solver wrote no sizing for that form, and it
also caught the three faults.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - 2 um
     - ports at 1 um
     - all four matched
   * - inductance_5mhz, top
     - 13.5 uH
     - 11.03 uH (+18.3 %), ss_cold, 125 C
     - 11.02 uH (+18.4 %), ss_cold, 125 C
     - 11.88 uH (+12.0 %), ss_cold, 125 C
   * - inductance_5mhz, bottom
     - 6.5 uH
     - 8.08 uH (+24.3 %), ff_hot, -40 C
     - 8.04 uH (+23.7 %), ff_hot, -40 C
     - 7.27 uH (+11.8 %), ff_hot, -40 C
   * - phase_1_10mhz
     - 45 degrees
     - 69.32 (+54 %), ff_hot, 125 C
     - 69.28 (+54 %), ff_hot, 125 C
     - 65.94 (+47 %), ff_hot, 125 C
   * - q_peak
     - 2
     - 6.07 (x3.0), ss_cold, 125 C
     - 6.05 (x3.0), ss_cold, 125 C
     - 5.41 (x2.7), ss_cold, 125 C
   * - supply_current
     - 500 uA
     - 390.0 uA (+22 %), ss_passives_low, 125 C
     - 451.6 uA (+9.7 %), ff_hot, 125 C
     - 368.6 uA (+26 %), ff_hot, 125 C
   * - startup_current
     - 50 uA
     - 250.4 uA (x5.0), ss_cold, -40 C
     - 306.2 uA (x6.1), ss_cold, -40 C
     - 253.4 uA (x5.1), ss_cold, -40 C
   * - stability_port
     - 0.1
     - 3.2e-3 (x31), ss_cold, -40 C
     - 1.9e-3 (x53), ss_cold, -40 C
     - 4.4e-4 (x229), ss_cold, 125 C
   * - triangle_inductance
     - 6.5 to 13.5 uH
     - 8.14 uH (+25.2 %), ss_passives_low
     - 8.17 uH (+25.7 %), ss_passives_low
     - 7.72 uH (+18.7 %), ss_passives_low
   * - block_vcm_supply_gain
     - 0.04
     - 0.0360 (+9.9 %), ss_passives_low, -40 C
     - 0.0396 (+1.1 %), ss_passives_low, -40 C
     - 0.0448 (missed by 12 %, 5 of 18 points), ss_passives_low, -40 C
   * - inductance_sigma (stretch)
     - 0.05
     - 0.0499 (+0.2 %)
     - 0.0497 (+0.7 %)
     - 0.0488 (+2.4 %)
   * - q_peak_stretch
     - 5
     - 7.81 (x1.56), ss_cold
     - 7.77 (x1.55), ss_cold
     - 6.25 (x1.25), ss_cold
   * - bias_gm, bottom
     - 0.90
     - 0.953 (+5.9 %), ss_cold, 125 C
     - 0.957 (+6.3 %), ss_cold, 125 C
     - 0.878 (missed by 2.5 %), ss_cold, 125 C
   * - bias_gm, top
     - 1.10
     - 1.050 (+4.5 %), ff_hot, -40 C
     - 1.055 (+4.1 %), ff_hot, -40 C
     - 1.143 (missed by 3.9 %), ff_hot, -40 C
   * - bias_startup
     - 0.9
     - 1.000 at every point
     - 1.000 at every point
     - 1.000 at every point
   * - bias_supply
     - 60 uA
     - 49.7 uA (+17 %), ff_hot, 125 C
     - 49.7 uA (+17 %), ff_hot, 125 C
     - 49.7 uA (+17 %), ff_hot, 125 C

With the ports at 1 um the cores and their X sources are those of the 2 um
form, so L, phase, Q and the ring ratio barely move. The supply current
carries the hold's 60 to 85 uA and loses more than half its margin, and
block_vcm_supply_gain keeps 1.1 %. In the matched form, the L = 1 um copy
of the X source in the bias_gm bench follows the 2 um diode that sets VBP
less closely over process and temperature, from 1.062 of its design gm at
tt and -40 C to 0.907 at 125 C, against 1.001 and 0.963 with 2 um. It
misses at five of the 18 points (ff_hot and fs at -40 C, ss_cold, sf and
ss_passives_low at 125 C), and the block's L drifts with it, so the window
of L widens to 7.27 to 11.88 uH from 8.08 to 11.03 uH. At tt and 27 C the
X sources' output conductance rises from 1.48 to 3.10 uS, which takes gX
from 6.1 to 7.7 uS (a probe of the ac bench's operating point) and costs
3.4 degrees of phase and 0.66 of Q at the worst points.
block_vcm_supply_gain misses at -40 C at ss_cold, ff_hot, sf and
ss_passives_low and at ss_passives_low at 27 C. The sources' gates
hold VBP to VDD at 1 MHz, and the matched sources have about a sixth of
the gate area of the 2 um ones. A probe of the supply bench at
ss_passives_low and -40 C gave 0.0448 for that form as built and
0.0358 with 10 pF added from VBP to VDD, against 0.0360 with 2 um sources.

The following table gives the crossings from ``make crossings JOBS=3``
(2026-12-25) on each form, with supply_current at 1.8 V and
block_vcm_supply_gain at the crossing's own supply. The 2 um form is in
section 8. Each run ended with an error for the ladder's kick bench, and
the rows not listed below held.

.. list-table::
   :header-rows: 1

   * - crossing
     - form
     - inductance_5mhz (uH)
     - least phase (degrees)
     - least q_peak
     - greatest stability_port
     - greatest supply_current (uA)
     - greatest block_vcm_supply_gain
   * - fs, 1.71 V
     - ports at 1 um
     - 9.66, 9.81, 10.61
     - 71.6
     - 7.19
     - 4.4e-5
     - 449.1
     - 0.036
   * - fs, 1.71 V
     - all four matched
     - 8.45, 9.14, 10.74
     - 67.2
     - 6.14
     - 3.8e-5
     - 368.2
     - 0.041, missed
   * - fs, 1.71 V, passives high
     - ports at 1 um
     - 9.12, 9.44, 10.32
     - 71.3
     - 5.93
     - 1.1e-3
     - 461.8
     - 0.041, missed
   * - fs, 1.71 V, passives high
     - all four matched
     - 8.02, 8.82, 10.47
     - 66.8
     - 5.09
     - 4.4e-4
     - 377.8
     - 0.045, missed
   * - ff, 1.71 V, passives high
     - ports at 1 um
     - 9.62, 9.81, 10.72
     - 70.2
     - 5.68
     - 7.9e-4
     - 451.4
     - 0.034
   * - ff, 1.71 V, passives high
     - all four matched
     - 8.65, 9.34, 11.03
     - 66.4
     - 5.01
     - 2.9e-5
     - 367.2
     - 0.039
   * - sf, 1.89 V
     - ports at 1 um
     - 8.84, 9.17, 10.21
     - 69.5
     - 6.74
     - 3.5e-5
     - 431.2
     - 0.035
   * - sf, 1.89 V
     - all four matched
     - 8.64, 9.35, 11.17
     - 67.5
     - 6.22
     - 3.4e-5
     - 343.7
     - 0.040, missed
   * - tt, passives low
     - ports at 1 um
     - 8.48, 8.87, 9.91
     - 70.3
     - 8.65
     - 3.8e-5
     - 444.6
     - 0.036
   * - tt, passives low
     - all four matched
     - 7.82, 8.64, 10.43
     - 67.2
     - 7.60
     - 2.8e-5
     - 360.1
     - 0.041, missed

With the ports at 1 um, block_vcm_supply_gain misses at fs, 1.71 V,
passives high and -40 C (0.0410, against 0.0390 with 2 um sources), the
point where finding R16 found the ladder's rejection least. In the matched
form it misses at four crossings, and the least Q of 5.01 at ff, 1.71 V,
passives high and 125 C leaves 0.1 % to the stretch row q_peak_stretch.

The following table gives the project's studies on each form, all from
2026-12-25 with the same commands as sections 5, 7 and 9 and the
Impedance model datasheet (section 2). The 2 um figures are those of those
sections.

.. list-table::
   :header-rows: 1

   * - study
     - 2 um
     - ports at 1 um
     - all four matched
   * - least room of the port sources, X sources and Y sinks over the
       locked points (V), ``make headroom-study JOBS=3``
     - 0.251, 0.389, 0.139
     - 0.244, 0.381, 0.149
     - 0.251, 0.387, 0.143
   * - least room of the Y sinks at ss_passives_low (V)
     - 0.136
     - 0.144
     - 0.136
   * - sigma/mean of L and largest circulating current at Rext = 628 ohm,
       ``make offset-study``
     - 0.047, 1.01 uA
     - 0.047, 1.02 uA
     - 0.046, 1.49 uA
   * - the same at Rext = 0
     - 0.152, 37.8 uA
     - 0.152, 38.0 uA
     - 0.177, 43.1 uA
   * - kick at ss_passives_low, ff_hot and tt with passives low, -40 C,
       and greatest with 5 uA circulating, ``make stability-study``
     - 4.1e-4, 1.4e-5, 4.0e-4, 3.7e-4
     - 5.3e-6, 3.1e-5, 2.9e-5, 2.8e-5
     - 3.6e-5, 3.3e-5, 1.8e-5, 2.5e-5
   * - worst difference of the model in magnitude and phase of Z,
       least-damped ring ratio, ``make model-check JOBS=3``
     - 0.932 %, 1.080 %, 3.08e-4
     - 0.930 %, 1.075 %, 1.76e-4
     - 0.975 %, 1.130 %, 1.66e-4

Every form keeps its sources above 0.24 V, and in the matched form their
Vdsat is 0.079 to 0.083 V at -40 C and 0.099 V at tt and 27 C (a probe of
the study's decks). In the matched form the circulating current at
Rext = 628 ohm rises from 1.01 to 1.49 uA, while the spread of L, which
the bias sets, does not grow. In the stability study the shorter sources
damp the ring more, and with Rz shorted each form still rings on. The
model check passes every form at all 12 points.

None of the forms with shorter sources is acceptable. With the ports alone at
1 um the block keeps its margins of L, phase, Q and stability, but each
port sends 30 to 42 uA into the neighbour, the supply current keeps only
9.7 %, and block_vcm_supply_gain misses at a crossing. The area it saves
is that of the port sources alone, because the solver keeps the X source
at 2 um. With all four shortened at half width, supply_current, bias_gm
and block_vcm_supply_gain fail at tt. Matched for current, all four at
1 um lose the rows bias_gm and block_vcm_supply_gain, because a 1 um source
no longer copies the 2 um diode over temperature and the smaller gates no
longer hold VBP to VDD. Mending that needs the bias's PMOS diode at 1 um,
a bypass of about 10 pF on VBP and a solver that sizes the X source as a
mirror, none of which was tried here. The 2 um sources with channels of at
most 5 um (about 26800 um2) therefore remain the better floorplan.

12 Layout
=========

The block is drawn whole by ``spoolsizer views`` in one top cell of 171.74
by 167.59 um. It places both cores, core B mirrored about its x axis, and
the bias as references, and draws its own devices in the top cell. The
cores' deep n-well lies at the left with core B below core A, so that the
two M1 rings share a side and M1A and M1B share the p-well on M. Rows of
devices lie above and below it, each row in its own closed tap ring. A
channel of vertical met3 trunks is placed over the right-hand part of the
rows, and the bias, mirrored about its y axis so that its trunks face the
channel, is placed right of the channel beside the deep n-well. Every other
net of side A runs above the cores and of side B below them, so each core
trunk carries its own side's net in the half where it runs. XB, GB and N
have a trunk of their own over the whole height, as have VCM, the bias's
outputs and the supplies. RzA lies in the sink row of side B, and CBA runs
on the trunk that YR takes above the small p-wells.

Rows reach the trunks on met2 tracks, which land through via2 in the
channel, and every row runs under the channel to the bias's right edge but
one. The bias needs 87.74 um between the rows next to the deep n-well (its
own 84.36 um, its jumpers and the gaps to the n-wells), 8.88 um more than
the deep n-well leaves, so the first pfet row of side A stops at the deep
n-well's edge. The rows are packed from the sizing. Each fet fills what is
left of a row and goes on in the next, and the three resistors of the sink
rows, whose nets have trunks over the whole height, take the first row
with room for them whole. The replica's source MSR and its gate resistor
RSR take the first row of either side with room for both side by side, so
that MSR's gate net VBR stays inside one row. RSR lies on its side right
of MSR. Its head on VBR joins MSR's gate strap in met1, and its head on
VBP takes a via to the band over the row's gates. In every pfet row each
drain has a met2 track of 0.5 um from the bottom of the diffusion and VDD
takes the rest of the row's height up to the gate band. VDD thus covers
most of the gates and runs next to VBP's band, because drain tracks spread
over the gates coupled VBP to X, P and N and MSR's gate to VCM. The bias's
VBP and VBN leave over its top edge and cross the channel on met4, its VDD
reaches the ring of the pfet row above it on met2, and its guard ring is
strapped to the block's on met1. No via2 lies outside the channel. The MIM
capacitors lie over the rows with their plates on met3 and met4, and reach
the trunks on met4 straps. Under a plate the wiring stays on li, met1 and
met2.

The deep n-well holds seven isolated p-wells, each with its own p-tap ring:
M on M1A and M1B, YA and YB, and above core A the shifter diodes on GA and
GB and the replica's MR1 on R13 and MR3 on YR, the four diodes side by side
between n-well splits. MR3 is drawn as two fingers of 8.5 um. The pfet rows
above and below the deep n-well have n-wells that overlap its n-well ring,
so they and the ring form one n-well on VDD. The sink rows, which also hold
Rz of each core and RYR laid on their side, sit in the substrate, and a
closed p-tap guard ring on VSS surrounds the whole block. Every port is
pinned in the top cell: P, N, VCM, TRIM0 to TRIM5 and RTEST on met3, VDD
on met2 and VSS on met1. M is labelled on its trunk for the kick bench. The
LEF has CLASS BLOCK, each pin on its own metal and every other metal under
an obstruction.

The following table gives the floorplan from the bottom of the block.

.. list-table::
   :header-rows: 1

   * - region
     - contents
     - size (um)
   * - sink row B
     - MYB in 54 fingers, MSHB, RzA, RzB
     - 168.16 by 13.92
   * - pfet rows B
     - MSXB in 57 fingers with MSN in 15, then MSN in 37 with MSR and RSR
     - 168.16 by 28.43, two rows
   * - deep n-well
     - core B, core A, then MDSHA, MDSHB, MR1 and MR3
     - 95.32 by 78.99
   * - bias
     - constant_gm_bias as drawn, right of the channel beside the deep
       n-well
     - 55.1 by 84.36
   * - pfet rows A
     - MSXA in 40 fingers, stopping at the deep n-well's edge, then MSXA
       in 17 with MSP in 52
     - 94.96 and 168.16 by 27.84, two rows
   * - sink row A
     - MYA in 54 fingers, MSHA, RYR
     - 168.16 by 13.92
   * - channel
     - 15 met3 trunks over the rows, the cores' five at 1.4 um and the
       block's ten at 1 um
     - 16.6 by the block's height
   * - capacitors over the rows
     - left of the channel C1A with CSHA above the cores and C1B with CSHB
       below them, right of it CVCM below the bias and CPNB with CPNA above
       it
     - 9168 um2 of capm

The block measures 28782 um2. That meets the 30000 um2 of the area row but
misses the 27000 um2 target by about 1800 um2. The 2 um sources of the
netlist were kept and the sizing was not rerun for shorter ones (finding R17). The earlier
floorplan, of 40931 um2, had one column of rows as wide as the deep n-well
beside a 17.6 um channel, with the bias beside both and about 55 by 150 um
empty below the bias. Its rows held 40 fingers of 2 um and the sources
filled seven rows. The rows now hold 72 such fingers, so the sources fill
four rows, one of them short, and each side's sinks and resistors fill one
row instead of two. The miss comes from three places. The first pfet row of
side A stops at the deep n-well's edge, the band of small p-wells leaves
about 55 by 15 um of the deep n-well without devices, and the channel
beside the deep n-well lies over no devices. The spare room in the rows of
one side cannot take devices of the other, because side A's nets have no
trunk below the cores. A hand estimate with the small p-wells under the
channel beside the cores gives about 29200 um2 and leaves no room over the
rows for CVCM's 41 um plate, because the bias then needs two short rows, so
that floorplan was not drawn.

The following figure is drawn from the GDS of ``make views`` by ``make
block-figure`` (doc/figures/render_gds.py with KLayout's Python module) on
commit 419c0c6 (2026-12-25), with n-well, diffusion, tap, poly, urpm, li1,
met1, met2, met3, the MIM plates (red outlines) and the outline.

.. figure:: figures/active_inductor_layout.png
   :width: 60 %

   active_inductor as drawn, side B at the bottom, the bias right

``signoff run signoff/spoolsizer.toml --only drc,lvs,pex,lef,spec`` on
commit ff19ffa (2026-12-25, in the working tree, the run named
local-ff19ffa below), with C1 and Rz drawn for the layout's load (Sizing
datasheet, section 3), gave no violation in Magic's full rules or the
kit's KLayout deck, a unique match in Netgen after the hierarchy was
flattened, and a LEF that covers all metal with 12 pins. ``make
layout-load`` on the same layout summed 7548 fF of extracted wiring.
``make guard-check`` found both cells' guard rings and the deep n-well's
n-well ring closed. ``signoff run signoff/spoolsizer.toml --only
drc,lvs,pex,lef`` on commit 419c0c6 (2026-12-25, in the working tree, the
run named local-419c0c6 below), which adds RSR, the narrow drain tracks
and the wider CVCM described at the end of this section, gave the same
clean DRC, LVS and LEF. ``signoff sim signoff/spoolsizer.toml BENCH
--samples 0`` then ran the supply, start-up, ac, kick and triangle benches
on its extraction. The following tables give each row of the block after
extraction in the sign-off run of ``.ci/run`` on a clean clone of commit
9716dd7 (CI-9716dd7, 2026-12-25), which carries RSR, the wider CVCM and
C1 and Rz sized again for the layout's load taken from that block (Sizing
datasheet, section 3), at -40, 27 and 125 C (triangle inductance at each
corner's own temperature). Section 4 gives the rows on the schematic with
the sized C1 and Rz. The rows before RSR are compared with those of
local-419c0c6 at the end of this section.

.. list-table::
   :header-rows: 1

   * - corner
     - inductance_5mhz
     - phase_1_10mhz
     - q_peak
     - triangle_inductance
   * - tt
     - 10.68, 10.99, 12.07
     - 78.14, 77.65, 73.31
     - 12.05, 11.21, 8.42
     - 10.16
   * - ss_cold
     - 11.64, 11.77, 12.65
     - 77.80, 77.44, 73.76
     - 9.52, 9.08, 7.26
     - 10.86
   * - ff_hot
     - 9.44, 9.98, 11.28
     - 77.67, 77.18, 72.08
     - 15.51, 13.99, 9.59
     - 10.28
   * - sf
     - 10.69, 11.00, 12.17
     - 78.30, 77.57, 71.87
     - 12.15, 11.13, 7.89
     - 10.13
   * - fs
     - 10.67, 10.99, 12.00
     - 77.88, 77.61, 74.23
     - 11.85, 11.19, 8.81
     - 10.19
   * - ss_passives_low
     - 10.26, 10.72, 11.90
     - 77.56, 77.36, 73.61
     - 15.31, 14.26, 10.49
     - 9.24

.. list-table::
   :header-rows: 1

   * - corner
     - supply_current
     - startup_current
     - stability_port
     - block_vcm_supply_gain
   * - tt
     - 259.1, 307.5, 380.2
     - 258.2, 304.8, 384.3
     - 3.4e-05, 9.1e-06, 1.5e-05
     - 0.026, 0.026, 0.027
   * - ss_cold
     - 256.8, 305.9, 379.6
     - 247.0, 299.3, 373.5
     - 2.5e-05, 4.5e-04, 1.6e-05
     - 0.033, 0.029, 0.029
   * - ff_hot
     - 267.8, 315.2, 386.5
     - 276.6, 330.1, 394.7
     - 2.6e-05, 8.1e-06, 2.5e-05
     - 0.029, 0.029, 0.029
   * - sf
     - 257.4, 305.9, 378.6
     - 261.3, 304.0, 381.2
     - 3.0e-05, 3.9e-05, 3.6e-05
     - 0.026, 0.026, 0.026
   * - fs
     - 260.9, 309.2, 381.8
     - 264.5, 306.5, 381.2
     - 3.3e-05, 4.0e-04, 2.4e-05
     - 0.027, 0.026, 0.027
   * - ss_passives_low
     - 271.6, 318.4, 389.6
     - 268.6, 306.3, 386.4
     - 2.0e-05, 3.7e-05, 1.4e-05
     - 0.037, 0.033, 0.032

Every row of the block holds after extraction in CI-9716dd7. The drawn
block lands at 10.99 uH at tt and 27 C, where the sizing's closing check
with the layout's load gave 11.0007 uH, and at 9.44 to 12.65 uH over the
corners, 6.3 % below 13.5 uH at worst (ss_cold, 125 C). ``spoolsizer
triangle-check`` on the same run holds the triangle's inductance within
2.41 % of the ac bench's at 1 MHz at every corner (worst at ff_hot). With
the ports held as in section 4, N at ac ground through 1 nF, the port
kick's worst ratio is 4.5e-4, at ss_cold and 27 C, and the early peak on M
is 1184 to 1319 uV. With the bench that started from a VDD ramp the
kick ratio was 0.040 at ss_cold and -40 C in local-ff19ffa, where the late
window still read the block's settling from power-up.
block_vcm_supply_gain is 0.0257 to 0.0366, worst at ss_passives_low and
-40 C, and startup_current at least 247.0 uA (ss_cold, -40 C).

The stretch row inductance_sigma, 20 Monte Carlo samples at tt, gave
0.0475 in CI-2e95048, 0.0507 in the clean-clone run of commit 8d537d7
(with RSR, before C1 and Rz were sized again) and 0.0557 in CI-9716dd7,
against a goal of 0.05. The samples of the last two runs are different
draws (sample 13 gave 10.79 and 11.53 uH), and sigma over mean from 20
samples has a standard error of about 16 % of itself, so the three
figures do not show that RSR or the new C1 widened the spread. ``signoff
sim signoff/crossings.toml ac --corner tt --samples 60`` on the extraction
of commit 9716dd7 (local-9716dd7, 2026-12-25), whose first 20 samples are
the draws of CI-9716dd7, gave 0.0491 from 60 samples (mean 10.73 uH,
9.67 to 11.83 uH), with a standard error of about 9 % of itself. The row
is a goal, not a limit: CI-9716dd7's 20 samples miss it and the 60 meet it
by 1.7 %.

On the earlier floorplan, before C1 was drawn for the layout, ``.ci/run``
on a clean clone of commit 764fee1 (2026-12-25, CI-764fee1) gave 8105 fF
of wiring and 10.69 to 14.39 uH, so inductance_5mhz missed 13.5 uH at
125 C at tt, ss_cold, sf and fs. The rest of its rows held, with a port
kick of at most 0.047 and the triangle within 0.42 % of the ac bench.

``make wiring-study`` (``bench/wiring_study.py``) reruns the extracted ac
deck of local-ff19ffa at tt and 27 C, with sign-off's start-up file, on
copies of the netlist that leave out part of the parasitics. The following
table gives what it printed.

.. list-table::
   :header-rows: 1

   * - left out
     - L (uH)
     - phase (degrees)
     - Q
   * - nothing
     - 10.995
     - 77.72
     - 11.21
   * - wiring from X to G
     - 10.957
     - 77.81
     - 11.30
   * - wiring from X to the C1 plate
     - 10.709
     - 77.36
     - 11.71
   * - wiring from X to every other net
     - 9.998
     - 76.17
     - 10.03
   * - every wiring capacitor on X
     - 9.669
     - 75.79
     - 10.48
   * - every wiring capacitor
     - 8.601
     - 74.09
     - 9.59
   * - every wiring capacitor and the junction areas
     - 8.272
     - 73.39
     - 8.95

With every parasitic left out the extracted netlist gives the schematic's
8.27 uH of the drawn C1 and Rz. The wiring adds 2.39 uH, of which the
wiring on X gives 1.33 uH and the rest comes from wiring on M, Y and G,
whose poles raise L at 5 MHz. The junction areas add 0.33 uH. The wiring
from X to G, which lies across the shifter's bypass, costs little. On
CI-764fee1 the same study gave 12.49 uH extracted and 9.49 uH without
parasitics. The sizing's closing check now carries this load and the
drawn diffusion (Sizing datasheet, section 1).

At sf and 27 C the first extraction's ac and supply benches had found an
operating point in which the cores were starved (P at 1.071 V, Y at 67 mV,
99.5 uA of supply), while the bias kept its state and the start-up bench
from a VDD ramp found the normal state. The direct solve of the operating
point reached a second state that power-up does not. Both benches now
reach the operating point by source stepping, as a slow power-up does, and
CI-764fee1 gives 12.50 uH, 78.80 degrees and 305.9 uA there. On the
schematic the change moved no figure.

Before the change described at the end of this section,
block_vcm_supply_gain, 0.036 at most on the schematic, was 0.055 to 0.067
after extraction in local-ff19ffa and 0.059 to 0.070 in CI-764fee1, and
missed 0.04 at every point. The study below ran on the earlier floorplan.
On the extraction of commit 9ba1adf (``make views layout-views`` and ``signoff run
signoff/spoolsizer.toml --only drc,lvs,pex``, 2026-12-25), which the study
below reads, the supply bench gives the figures of CI-764fee1, 0.0703 at
worst at ss_passives_low and -40 C. The first extraction gave 0.0718
there, and the reruns of its supply deck quoted before were made outside
the repository.

``make vcm-wiring-study`` (``bench/vcm_wiring_study.py``) reruns
sign-off's extracted supply deck at ss_passives_low and -40 C, tt and
27 C and ff_hot and 125 C, each at its corner's own supply, on copies of
the netlist. Each copy leaves out part of the wiring, moves it to VDD or
VSS to stand for a shield, or adds an element inside the block. Beside
dVCM/dVDD the study prints the PMOS sources' gate-source swing,
``|1 - v(VBP)|`` for 1 V on VDD. The candidate fixes and the block as
drawn are then rerun at all 18 points of the row and on the kick bench at
ss_cold and ss_passives_low, -40 C. The following table gives the first
part of what ``make vcm-wiring-study`` printed on commit 2007e27
(2026-12-25), whose views are those of 9ba1adf. The added capacitors and
resistors are ideal elements unless named as kit devices, and the kit
devices have no wiring.

.. list-table::
   :header-rows: 1

   * - change to the extracted netlist
     - ss_passives_low, -40 C
     - tt, 27 C
     - ff_hot, 125 C
     - source swing at ss_passives_low, -40 C
   * - none
     - 0.0703
     - 0.0592
     - 0.0609
     - 0.0294
   * - every wiring capacitor left out
     - 0.0397
     - 0.0316
     - 0.0309
     - 0.0176
   * - wiring on VBP left out
     - 0.0473
     - 0.0388
     - 0.0382
     - 0.0213
   * - wiring on VDD left out
     - 0.0637
     - 0.0536
     - 0.0544
     - 0.0287
   * - wiring on M, P and N left out
     - 0.0641
     - 0.0536
     - 0.0547
     - 0.0266
   * - wiring on VCM left out
     - 0.0668
     - 0.0561
     - 0.0570
     - 0.0288
   * - VBP to VSS left out
     - 0.0683
     - 0.0574
     - 0.0589
     - 0.0285
   * - VBP to P, N, XA and XB left out
     - 0.0572
     - 0.0474
     - 0.0480
     - 0.0239
   * - wiring on VBN left out
     - 0.0671
     - 0.0561
     - 0.0576
     - 0.0274
   * - 0.5 pF from VBP to VDD
     - 0.0697
     - 0.0586
     - 0.0603
     - 0.0291
   * - 1 pF from VBP to VDD
     - 0.0690
     - 0.0581
     - 0.0597
     - 0.0289
   * - 2 pF from VBP to VDD
     - 0.0678
     - 0.0569
     - 0.0585
     - 0.0283
   * - 4 pF from VBP to VDD
     - 0.0656
     - 0.0548
     - 0.0564
     - 0.0274
   * - 2 pF from VBN to VSS
     - 0.0692
     - 0.0581
     - 0.0598
     - 0.0288
   * - 4 pF from VBP to VDD and 2 pF from VBN to VSS
     - 0.0646
     - 0.0538
     - 0.0554
     - 0.0269
   * - VBP held to VDD by 1 uF
     - 0.0411
     - 0.0328
     - 0.0332
     - 0
   * - wiring on VBP moved to VDD
     - 0.0464
     - 0.0379
     - 0.0374
     - 0.0209
   * - wiring on VCM moved to VSS
     - 0.0621
     - 0.0523
     - 0.0529
     - 0.0288
   * - both moved (both shields)
     - 0.0434
     - 0.0358
     - 0.0349
     - 0.0208
   * - VCM to VBP and to VDD left out
     - 0.0634
     - 0.0534
     - 0.0540
     - 0.0288
   * - 2 pF from VCM to VSS
     - 0.0455
     - 0.0391
     - 0.0392
     - 0.0294
   * - 4 pF from VCM to VSS
     - 0.0334
     - 0.0291
     - 0.0287
     - 0.0295
   * - 6 pF from VCM to VSS
     - 0.0264
     - 0.0231
     - 0.0227
     - 0.0295
   * - 8 pF from VCM to VSS
     - 0.0218
     - 0.0192
     - 0.0187
     - 0.0296
   * - nfet capacitor from VCM to VSS, nine of 10 / 8 um
     - 0.0274
     - 0.0241
     - 0.0239
     - 0.0295
   * - MIM of 50 x 50 um beside CVCM
     - 0.0315
     - 0.0257
     - 0.0271
     - 0.0295
   * - both shields and 2 pF from VCM to VSS
     - 0.0281
     - 0.0236
     - 0.0225
     - 0.0208
   * - MSR's gate fed from VBP through 100 kohm
     - 0.0363
     - 0.0246
     - 0.0255
     - 0.0302
   * - MSR's gate fed from VBP through 300 kohm
     - 0.0383
     - 0.0275
     - 0.0275
     - 0.0309
   * - 100 kohm to MSR's gate, VCM to VBP and to VDD left out
     - 0.0292
     - 0.0193
     - 0.0202
     - 0.0296
   * - 300 kohm to MSR's gate, VCM to VBP and to VDD left out
     - 0.0275
     - 0.0163
     - 0.0154
     - 0.0303
   * - 50 kohm to MSR's gate and both shields
     - 0.0263
     - 0.0181
     - 0.0183
     - 0.0210
   * - res_xhigh_po_0p69 of 16 um to MSR's gate and both shields
     - 0.0278
     - 0.0182
     - 0.0202
     - 0.0209

At 1 MHz VCM is held only by CVCM and its own wiring to VSS (about
3.5 pF), because the replica's diodes and RYR present far more. The row is
therefore the current that VDD drives into VCM over that capacitance, and
2 pF more on VCM lowers it by about a third. Two paths carry the current.
The first is MSR, whose gate-source voltage is the lag of VBP behind VDD.
About 6300 um2 of source gates hold VBP to VDD, roughly 55 pF judging by
the 7 % that 4 pF more buys, and the bias's own response leaves the
sources 1.8 % of VDD with no wiring. The extraction adds
306 fF from VBP to P, N, XA and XB, which do not follow VDD at 1 MHz,
against 47 fF to VSS, and the swing grows to 2.9 %. The second path is
MSR's own drain and gate-drain capacitance and the 27 fF from VBP and
28 fF from VDD to VCM, which do not depend on the swing, so an ideal 1 uF
from VBP to VDD still leaves 0.041. In short, VBP's wiring to nets that
do not follow VDD, P, N and X far more than the substrate, holds the
sources' gates back while their sources move with VDD, and CVCM is too
small to absorb the current that MSR then passes. A decoupling capacitor on VBP cannot fix the row
(0.0656 with 4 pF), so none was added to the bias and its outline stays
55.1 by 84.36 um.

Most variants that reach 0.03 at the three points do so by slowing VCM,
with more capacitance on VCM or with a slow filter on MSR's gate. VCM has
then not settled when the kick bench of that time, which started from a
VDD ramp, kicks P 10 us after VDD has reached its level, and M still
drifts. The bench subtracts a straight drift, so
the rest of the settling appears in the late peak and stability_port
misses. The following table gives the candidates at all 18 points of the
row and on the kick bench, from the same run, with the block as drawn in
the first row.

.. list-table::
   :header-rows: 1

   * - candidate
     - greatest block_vcm_supply_gain, at
     - stability_port at ss_cold, -40 C
     - stability_port at ss_passives_low, -40 C
   * - none
     - 0.0703, ss_passives_low, -40 C
     - 0.047
     - 3.9e-4
   * - nfet capacitor, nine of 10 / 8 um
     - 0.0280, ss_cold, -40 C
     - 9.66
     - 7.58
   * - MIM of 50 x 50 um
     - 0.0315, ss_passives_low, -40 C
     - 10.2
     - 7.07
   * - both shields and 2 pF
     - 0.0292, ss_cold, -40 C
     - 4.19
     - 0.056
   * - 100 kohm to MSR's gate, VCM apart from VBP and VDD
     - 0.0303, ss_cold, -40 C
     - 0.117
     - 4.2e-3
   * - 300 kohm to MSR's gate, VCM apart from VBP and VDD
     - 0.0288, ss_cold, -40 C
     - 1.96
     - 0.107
   * - 50 kohm to MSR's gate and both shields
     - 0.0283, ss_cold, -40 C
     - 0.038
     - 7.3e-3
   * - res_xhigh_po_0p69 of 16 um to MSR's gate and both shields
     - 0.0278, ss_passives_low, -40 C
     - 0.061
     - 5.4e-3

The last two candidates hold both rows at the points run. MSR's gate fed
from VBP through 50 kohm, with VBP's wiring shielded by VDD and VCM's by
VSS, gives 0.0283 at worst (ss_cold, -40 C) and a kick ratio of 0.038,
below the 0.047 of the block as drawn. The same filter with the kit's
res_xhigh_po_0p69 of 16 um (50.5 kohm at tt and 27 C) gives 0.0278 at
worst and a kick ratio of 0.061 at ss_cold, which the study does not
split between the resistor's value and its own capacitance. The resistor
and MSR's own 832 um2 of gate filter the sources' swing before it reaches
VCM, and at 50 kohm the filter settles within the kick bench's 10 us,
where 100 kohm already misses at ss_cold. Neither part is enough alone
(0.0363 with 100 kohm, 0.0434 with the shields).

The study concluded that the fix belongs to the block and its floorplan
rather than to the bias, because MSR's gate needs a net of its own. It
proposed to feed MSR's gate from VBP through res_xhigh_po_0p69 of 16 um on
a net of its own, and to run VBP's trunk and tracks between VDD tracks and
VCM's between VSS tracks as shields. Its shields were ideal and its
resistor had no wiring, so the fix was drawn and judged again on its
extraction. At ss_cold and -40 C, where the kick ratio of the ramped bench
was 0.047, M still drifted by 11 uV over the microsecond before the kick,
and the kick bench that starts from the operating point (commit a3e0e22)
gave 3.3e-5 there. A slower VCM therefore no longer costs the kick row.

MSR now has its gate on the net VBR, which RSR feeds from VBP. RSR is
res_xhigh_po_0p35 of 8.3 um, 61.0 kohm at tt and 27 C in an ngspice
operating point of the kit's model (run outside the repository), against
50.5 kohm for the study's 16 um of res_xhigh_po_0p69. MSR lies in the
second pfet row of side B, not of side A, and that row has 13.7 um left
beside it. The study's resistor needs 21.4 um with its keep-out, and a row
of its own would add about 2500 um2 and break the 30000 um2 of the area
row, so the narrower width of the same sheet is drawn at the length that
fits. No longer resistor fits there either.

The following table gives the drafts of the change. Each was drawn and
passed DRC, LVS and extraction (``signoff run signoff/spoolsizer.toml
--only drc,lvs,pex,lef``) and ran the supply bench at all 18 points
(``signoff sim signoff/spoolsizer.toml supply --samples 0``), the first
row on commit 219b2d6 (local-219b2d6), the next two on copies of the
working tree of this change and the last in local-419c0c6, all on
2026-12-25.

.. list-table::
   :header-rows: 1

   * - draft
     - greatest block_vcm_supply_gain, at
     - points above 0.04
   * - none, as drawn before
     - 0.0666, ss_passives_low, -40 C
     - 18
   * - RSR alone
     - 0.0490, ss_passives_low, -40 C
     - 5
   * - RSR, drain tracks of 0.5 um and VDD over the gates
     - 0.0439, ss_passives_low, -40 C
     - 2
   * - the same with CVCM 50 by 40 um (committed)
     - 0.0366, ss_passives_low, -40 C
     - 0

Reruns of the drafts' extracted supply deck at ss_passives_low and -40 C,
outside the repository, with capacitors moved or left out or elements
added as the wiring study does, show why the resistor does less than the
study found. The extraction of the second and third drafts puts 11.5 fF
between VBR and VCM, against 16.6 fF with the first draft's tracks. Little
of it can lie under the 0.5 um tracks, so most of it is likely between
MSR's gate fingers and its own drain columns. VCM stays still while VDD
moves, so this coupling pulls VBR away from VDD, and MSR passes the swing
on to VCM. On a draft with drain tracks of 1.2 um, which gave 0.0447
there, leaving out VBR's wiring to VCM, VSS and N gave 0.0369, while ten
times RSR's length gave only 0.0413. On the second draft every wiring
capacitor of VBP moved to VDD gave 0.0367, every one of VCM's moved to VSS
0.0434, and an ideal 0.8 pF added from VCM to VSS 0.0361. The narrow
tracks with VDD over the gates cut VBP's wiring to X, P and N from 294 fF
to 224 fF. What is left lies mostly between the sources' gate fingers and
drain columns, where no shield reaches, so shields on the trunks were not
drawn.

CVCM was therefore widened from 40 um square to 50 by 40 um. The plate
still lies below the bias over the rows of side B, so the block keeps its
outline of 171.74 by 167.59 um and its 28782 um2. The study had set a
larger CVCM aside only because the kick bench of that time started from
a VDD ramp.

The following table gives each row's worst point after extraction before
the change (local-219b2d6, which repeats the figures of local-ff19ffa and
local-56c211c given above) and with it (local-419c0c6, ``signoff run
signoff/spoolsizer.toml --only drc,lvs,pex,lef`` and ``signoff sim
signoff/spoolsizer.toml BENCH --samples 0`` for the supply, start-up, ac,
kick and triangle benches, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - row (limit)
     - local-219b2d6
     - local-419c0c6
   * - block_vcm_supply_gain (at most 0.04)
     - 0.0666, ss_passives_low, -40 C
     - 0.0366, ss_passives_low, -40 C
   * - supply_current (at most 500 uA)
     - 389.6, ss_passives_low, 125 C
     - 389.6, ss_passives_low, 125 C
   * - startup_current (at least 50 uA)
     - 241.8, ss_cold, -40 C
     - 251.1, ss_cold, -40 C
   * - inductance_5mhz (6.5 to 13.5 uH)
     - 9.44 to 12.65, greatest at ss_cold, 125 C
     - 9.47 to 12.69, greatest at ss_cold, 125 C
   * - phase_1_10mhz (at least 45 degrees)
     - 71.95, sf, 125 C
     - 71.93, sf, 125 C
   * - q_peak (at least 2)
     - 7.27, ss_cold, 125 C
     - 7.27, ss_cold, 125 C
   * - stability_port (at most 0.1)
     - 4.6e-4, ss_cold, 27 C
     - 4.6e-4, ss_cold, 27 C
   * - triangle_inductance (6.5 to 13.5 uH)
     - 9.18 to 10.83, greatest at ss_cold
     - 9.23 to 10.90, greatest at ss_cold

On the schematic, ``signoff sim signoff/spoolsizer.toml supply
--schematic --samples 0`` on commit 419c0c6 (2026-12-25) gives
block_vcm_supply_gain of 0.0117 to 0.0207 (ss_cold, -40 C), where
section 4 gave at most 0.036 before the change.

``make crossings JOBS=3`` on commit 419c0c6 (2026-12-25) holds every row
on the schematic at every crossing. block_vcm_supply_gain is 0.0117 to
0.0261, greatest at fs, 1.71 V, passives high and -40 C, where RSR is
highest and section 8 gave 0.039 before. stability_port is at most 4.7e-5
(fs, 1.71 V, -40 C), L is 7.47 to 9.35 uH, the phase at least 66.7
degrees, Q at least 5.54 (ff, 1.71 V, passives high, 125 C) and the supply
current at most 392.5 uA. The target ends with an error only because the
kick bench prints no ring_ratio_ladder yet. The start-up bench is not part
of the target and was not run at the crossings.

On commit 419c0c6 (2026-12-25) ``make guard-check`` found both cells'
guard rings and the deep n-well's n-well ring closed, ``make pole-check``
found the least-damped pair at -0.314 MHz + j0.097 MHz, and ``make
model-check`` judged 12 corners with no listed miss. The layout's load
changed with the tracks (L at tt and 27 C moved from 10.995 to 11.027 uH),
so ``make layout-load`` and ``make sizing`` were run again on the tree of
commit 8d537d7 and committed as 9716dd7 (Sizing datasheet, section 3). They
drew C1 at 28.115 um square and Rz at 6.36 um, and the block lands at
10.99 uH at tt and 27 C in CI-9716dd7. The benches and the pole check at
the crossings after extraction ran on the merged commit b586273 and again
on 9716dd7 (section 8), and the faults in CI-9716dd7 (below). ``make
x-capacitance`` was not run after the change, and ``make
vcm-wiring-study`` was not run again either: its variants that feed MSR's
gate look for MSR's gate on VBP, so they no longer apply to this
netlist. The schematic figures of sections 4 and 5 predate RSR and the
wider CVCM.

As a hand check on X of core A, ``make x-capacitance`` measures X's drawn
geometry in the GDS (``bench/x_capacitance.py``) and writes it, with the
extracted devices and capacitors on X, into the fixture of the test
``x_capacitance_is_its_drawn_geometry_times_the_kit_values``. The test
takes each layer's area over the substrate or over the nearest other
conductor, its fringe and its sidewall against neighbours, times the kit's
extraction values, and the diffusion times the kit's junction values. The
hand figure, with the fixture written from the extraction of
local-ff19ffa, is 229.0 fF of wiring and 222.9 fF of junction against
299.5 and 222.9 fF from the extraction, 13.5 % below, within the test's
30 %. The extraction also books 303.5 fF between X and GA across CSHA and
89.7 fF between X and C1A's bottom plate, which the test leaves out on
both sides. Both grow with the plates' area, which is more than the
tracks under the plates give (76 fF from their area on CI-764fee1), and whether
the extraction counts the plates' own overlap beside the MIM model was not
traced.

L on the schematic scaled by (C + C_X + dC_X) / (C + C_X), with the drawn
C of 1.606 pF, C_X = 1.223 pF (Sizing datasheet, section 3) and dC_X the
extracted load on X with only 1 - a = 0.289 of the coupling to GA, gives
10.32 uH at tt and 27 C against 10.99 uH extracted, 6.5 % below. The test
``extracted_inductance_follows_the_law_with_the_extracted_c_x`` holds that
within 5 % and is a listed miss, because the extraction also loads Y and M.

The faults were last run in CI-9716dd7, each on the extracted block or
bias of its faulted copy. series_resistor_removed, whose patch leaves Rz
out of the block's netlist and layout, is caught by stability_port at all
18 points (ring ratio 0.93 to 2.23), so the extracted block rings without
Rz as the schematic does. startup_removed is caught by bias_startup (12 of
18 points below 0.9, the least 8.9e-7), guard_ring_removed by
guard_rings_active_inductor and cross_coupled_width by ``make pole-check``
(below). halved_capacitor is not caught by inductance_5mhz: with C1 drawn
beside the layout's wiring, halving C1 leaves L inside the row, 7.19 to
9.57 uH at the 18 points of the faulted copy in CI-9716dd7 (7.16 to
9.54 uH at the six corners on a faulted copy of commit 9d9b8f2). The
halved block rings instead (Sizing datasheet, section 3), which the
fault's row does not name, so the fault stays in the pending list. On a
faulted copy of commit 916f91f (2026-12-25, on the schematic), ``make
pole-check`` found the halved block unstable at tt, ss_cold, ff_hot and
ss_passives_low at 27 C, with a pair 3.2 to 4.5 MHz into the right half
plane at 43.6 to 45.2 MHz. The fault's entry still names inductance_5mhz,
the row the plan gives it, and no second entry for the pole check was
added. Every fault's build rewrites
``build/views`` as well as the committed views, because sign-off copies
``build/`` into the faulted tree and judges the GDS there.

The fault cross_coupled_width doubles M3 of both cores in the core's
generator after the sizing is read, as 816/1 um in 68 fingers against
408/1 um in 34. On a faulted copy of commit 2e95048 (2026-12-25, run on
the schematic with ``signoff sim`` outside sign-off), the port kick rang at all 18
points (ring ratio 1.53 to 2.11, early peak 104 to 255 mV), while the ac
rows still held (L 6.88 to 9.42 uH, phase at least 69.2 degrees, Q at
most 39.3) and the triangle bench printed no inductance at 2 of its 6
corners. ``make pole-check``, the block's pole check at tt and 27 C, finds
two pairs in the right half plane with P driven, the greater at
3.94 MHz + j40.7 MHz, where the clean block's least-damped pair was
-0.378 MHz + j0.127 MHz on that commit and is -0.314 MHz + j0.097 MHz with
RSR (commit 419c0c6). The fault names that check, which runs on the
schematic in about a second, rather than stability_port, whose 18
extracted kick runs would add about half an hour of CPU time to CI; the
extracted kick of the faulted block is not run.

13 Resistor temperature coefficient
===================================

ngspice 45 drops the TC that the combined library declares on the body of
res_xhigh_po, which sets the bias's RX and so the cores' gm over
temperature, while libs.tech/ngspice applies about -1370 ppm/K (Design
review, finding R7). Sign-off simulates the combined library, so the row
``review:study:resistor_tc`` stays open with a reason that starts with
'tool:'. ``make block-tc-study`` (``bench/block_tc_study.sh``) stands in:
it runs the block's ac and kick benches on the schematic with both
libraries at tt, ss and ff at -40, 27 and 125 C and 1.8 V and at ss and fs
at -40 C and 1.71 V, with typical passives, and every transistor wider than
100 um split into equal parallel instances, because libs.tech/ngspice has
no model bin above that width. The following table gives what ``make
block-tc-study JOBS=7`` printed on commit 54a58ef (2026-12-25).

.. list-table::
   :header-rows: 1

   * - point
     - L, libs.tech/ngspice (uH)
     - L, combined (uH)
     - phase, ngspice / combined (degrees)
     - Q, ngspice / combined
     - ring ratio, ngspice / combined
   * - tt, 1.8 V, -40, 27, 125 C
     - 9.07, 8.45, 8.61
     - 8.04, 8.25, 9.06
     - 75.8, 74.9, 69.5 / 73.9, 73.3, 68.3
     - 10.31, 9.47, 7.16 / 9.57, 8.95, 7.03
     - 2.3e-5, 1.9e-5, 9.4e-6 / 3.6e-5, 1.6e-5, 2.8e-5
   * - ss, 1.8 V, -40, 27, 125 C
     - 9.56, 8.87, 9.00
     - 7.83, 8.11, 8.94
     - 76.0, 75.2, 70.6 / 73.7, 73.3, 68.9
     - 10.16, 9.57, 7.43 / 9.64, 9.10, 7.30
     - 2.4e-5, 2.5e-5, 1.9e-5 / 2.3e-5, 2.6e-5, 2.3e-5
   * - ff, 1.8 V, -40, 27, 125 C
     - 8.69, 8.09, 8.30
     - 7.28, 7.63, 8.58
     - 75.4, 74.5, 68.2 / 73.2, 72.6, 66.8
     - 9.89, 9.41, 6.87 / 9.10, 8.54, 6.60
     - 2.9e-5, 2.5e-5, 4.1e-5 / 4.0e-5, 1.2e-5, 4.7e-5
   * - ss, 1.71 V, -40 C
     - 9.72
     - 8.25
     - 74.7 / 73.5
     - 10.02 / 9.42
     - 5.0e-5 / 6.0e-5
   * - fs, 1.71 V, -40 C
     - 9.79
     - 8.43
     - 75.3 / 73.2
     - 9.74 / 9.17
     - 5.4e-5 / 1.3e-5

The two libraries differ at 27 C as well, by 2.5 % in L at tt, 5.9 % at
ff and 9.4 % at ss, which comes from their transistor models and the trim
they lead to rather than from the TC, so the TC shows in the change of L
with temperature. With the combined library L rises from -40 to 125 C, by
12.7 % at tt, 14.1 % at ss and 17.9 % at ff. With the TC of
libs.tech/ngspice the bias's RX is about 9 % higher at -40 C and 13 %
lower at 125 C, so the cores' gm falls in the cold and rises in the heat,
and L is highest at -40 C: relative to 27 C it is 7.4 to 7.8 % higher at
-40 C and 1.5 to 2.6 % higher at 125 C at the three processes, where the
combined library gives 2.5 to 4.7 % lower and 9.8 to 12.4 % higher.
Phase and Q follow the same shape in both libraries, with the ngspice
library 1.2 to 2.3 degrees higher in phase, and the port kick rings out to
6.0e-5 or less everywhere in both.

Scaled onto the extracted block, which sign-off judges with the combined
library, the ngspice library's change from 27 C would put L at ss_cold at
about 11.77 x 1.078 = 12.7 uH at -40 C and 11.77 x 1.015 = 11.9 uH at
125 C, against 11.64 and 12.65 uH in CI-9716dd7, and at ff_hot at about
9.98 x 1.075 = 10.7 uH at -40 C and 9.98 x 1.026 = 10.2 uH at 125 C,
against 9.44 and 11.28 uH. Those are estimates by proportion, not
simulations: the greatest L moves from the hot to the cold end and stays
about 6 % under 13.5 uH, and the least rises. The extracted block was not
run with libs.tech/ngspice, whose wide devices would have to be split in
the extraction too.
