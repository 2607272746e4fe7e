======
Sizing
======

1 Method
========

``spoolsizer size`` sizes one ``inductor_core`` for a block target L between
P and N, a MIM capacitor C for each core and a band. Each core gives half of
L, so the solver holds L_core = (C + C_X) (gm2 + gm3) / (gm1 gm2 gm3) at
L / 2, where C_X is the device capacitance on X. M2 and M3 are drawn alike,
M2 carries M1's current (plus a current added at M, if one is asked for)
and M3 carries the current of the PMOS source on V1. Every small-signal
value comes from the characterisation tables at the device's own drain and
gate voltages, scaled by its number of fingers.

The core's DC point follows from the branch currents and the level shift
Vsh between X and the gate of M2. Vds1 is Vsh + Vgs2 - Vgs3, Vds2 is Vgs3
and Vds3 is Vgs1 + Vgs3. Y is placed for equal room to the PMOS source on
V1 and to the sink at Y, which is where the stack is judged. The PMOS source
into X is 2 um long and gets the fewest 12 um fingers whose 2 ID / gm stays
within 0.9 of 0.18 V at every corner. Its gds and Cgd count in gX and C_X.

At every other corner and temperature the constant-gm bias holds gm2, so
every branch current is scaled until gm2 equals its design value. With the
block's sizing file given (``--block sizing/active_inductor.toml``, as
``make sizing`` does), the level shift is the gate-source voltage of the
block's diode-connected shifter nfet, read from the tables at its own
current. That current is a fixed share of M1's, 2 W_shifter sink / W_Y sink,
because both sinks hang on VBN and the Y sink carries M2's and M3's
current. Without that file the level shift is searched and taken as a
resistor drop at the constant-gm current, scaled with the res_xhigh_po
sheet of the corner. The capacitor follows its corner, and the phase is
judged with C at its low corner at the band's lower edge and at its high
corner at the upper edge, using R0 + sL in parallel with the port
capacitance Cgs1 + Cgd3. The excess phase of the pole at Y and of the level
shifter is not in this model.

In the block, the shifter's bypass capacitor Cb and the gate of M2 divide
the swing of G2 in the band by a = Cb / (Cb + Cgg2), with Cb from the
tables' MIM scaled by area. The solver therefore uses a gm2 for M2 and
scales M2's gate charge on X by a. The sizing of section 3 has a = 0.712,
which raises L by about 20 % over the undivided law.

The search runs in three passes. Every pair of table lengths for M1 and
for M2 and M3 is tried with 4 to 32 fingers in steps of 4 at a level shift
of 0.45 V. The fingers next to the six best choices are then tried in
steps of 2, and, with no diode shifter, the six best of those at level
shifts of 0.30 to 0.60 V. Each choice is judged by its least margin
relative to its limit, leaving out the two margins that are met by
construction (the solved inductance and the source's saturation), and the
largest least margin wins.

The tables miss part of C_X. The formula counts Cgd1 and Cgd2 with their
overlaps and the gate of M2 to Y as Y follows X, but the drain junctions
and the finer motion of Y are only in a simulation. After each solve the
sized core is therefore simulated in ngspice at the design point with ideal
bench bias: the branch currents into X and V1, Y held through 100 MOhm and
V2 held at ac by 1 F. With the block's file the bench also holds the
block's loading: the diode shifter with its bypass capacitor, fed by an
ideal sink, and the block's sources on X and V1 and sinks on G2 and Y
switched off, which leaves their capacitance. Without it the level shift
is an ideal voltage source. C_X is read back from Im(Z) / w at 5 MHz, the
frequency of the specification's inductance row, and the op's gm values,
the difference from the formula is added at every corner, and the target
is solved again until the simulated core is within 0.2 % of L / 2. That
difference belongs to a choice of devices, and two choices can each win
under the other's figure. Once a choice comes back, the better of the
choices in that cycle, each judged with its own figure, is kept and only
its currents are solved again. The result must put equation (2.1) with the
op's gm values and the simulated C_X within 1 % of L / 2, or the command
fails and writes nothing.

2 Margins
=========

The margins are listed in the following table. The limits of L, the phase
and the supply current are read from ``signoff/spoolsizer.limits.toml``,
with its corners and temperatures. The corners are every locked corner at
-40, 27 and 125 C and the crossings ss and fs at -40 C and 1.71 V, ff at
125 C and 1.71 V, ff with passives high and ss with passives low at each
temperature. The supply current is judged at 1.8 V for each process at
each temperature of the supply row.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - margin
     - limit
     - what is judged
   * - inductance_error
     - 1 %
     - (2.1) with C_X against L / 2 at tt and 27 C
   * - inductance_low, inductance_high
     - 6.5 to 13.5 uH
     - 2 L_core with C at the corner's own capacitor corner
   * - phase
     - at least 45 degrees
     - the lower of the phases at the band's edges, C low at the lower
       edge and C high at the upper edge
   * - vds1
     - at least 0.3 V
     - drain-source voltage of M1, which keeps gds1 low (finding R2)
   * - stack_room
     - at least 0.18 V
     - (VDD - Vgs1 - Vgs3) / 2, the room left to each of the PMOS source on
       V1 and the sink at Y (finding R12)
   * - x_room
     - at least 0.18 V
     - VDD - V(X), the room left to the PMOS source on X
   * - source_vdsat
     - at most 0.18 V
     - 2 ID / gm of the PMOS source on X
   * - supply_current
     - 500 uA
     - both branches of both cores, plus 80 uA for the level shifters, the
       reference with its start-up and the VCM replica at 27 C, all scaled
       with the cores' current

3 Sizes for 9.5 uH
==================

The committed ``sizing/inductor_core.toml`` was written by ``spoolsizer
size --inductance 9.5u --capacitance 2p --band 1meg,10meg --block
sizing/active_inductor.toml`` (``make sizing``, run on 2026-12-24 from the
tables of ``make tables``). The target of 9.5 uH follows the Spread of L
section of the architecture. The calibration took five passes: passes 2 and
4 chose M1 240/4 um with M2 and M3 408/1 um, pass 3 chose M1 288/1 um with
M2 and M3 312/2 um, and the first choice, which had the larger least margin
with its own capacitance on X, was kept. A second run of the same command
into another folder wrote the same file. The following table gives the
sizes and the design point at tt, 27 C and 1.8 V.

.. list-table::
   :header-rows: 1

   * - device
     - W / L (um)
     - fingers
     - ID (uA)
     - gm (mS)
     - gm/ID (1/V)
     - Vds (V)
   * - M1
     - 240 / 4
     - 20
     - 65.44
     - 1.1267
     - 17.22
     - 0.449
   * - M2
     - 408 / 1
     - 34
     - 65.44
     - 1.4486
     - 22.14
     - 0.558
   * - M3
     - 408 / 1
     - 34
     - 65.44
     - 1.4382
     - 21.98
     - 1.179
   * - PMOS source on X
     - 636 / 2
     - 53
     - 65.44
     -
     -
     - 0.483

The level shift, the Vgs of the block's 96 / 1 um diode at its current, is
0.445 V, and the capacitor is 31.475 um square. C_X is 1.215 pF, of which
0.327 pF was found by the simulation beyond the tables' formula. The
following table gives the margins that the same run printed, each at its
worst corner.

.. list-table::
   :header-rows: 1

   * - margin
     - worst value
     - limit
     - margin
     - at
   * - inductance_low
     - 8.65 uH
     - 6.5 uH
     - +33.1 %
     - ss with passives low, -40 C
   * - inductance_high
     - 10.66 uH
     - 13.5 uH
     - +21.0 %
     - ff with passives high, 125 C
   * - phase
     - 64.12 degrees
     - 45 degrees
     - +42.5 %
     - sf, 125 C
   * - vds1
     - 0.331 V
     - 0.3 V
     - +10.2 %
     - sf, 125 C
   * - stack_room
     - 0.202 V
     - 0.18 V
     - +11.9 %
     - fs, -40 C, 1.71 V
   * - x_room
     - 0.339 V
     - 0.18 V
     - +88.1 %
     - fs, -40 C, 1.71 V
   * - source_vdsat
     - 0.162 V
     - 0.18 V
     - +10.2 %
     - ss_cold, 125 C
   * - supply_current
     - 438.0 uA
     - 500 uA
     - +12.4 %
     - ss, 125 C

The ngspice check of the same run gave gm1, gm2 and gm3 within 0.06 % of
the tables and C_X of 1.217 pF from the ac against 0.835 pF from the
formula and 0.054 pF of the source. Equation (2.1) with the op's gm
values, the division and that C_X gave 4.748 uH per core, 0.04 % below
4.75 uH.

The block itself gives 10.12 uH at tt and 27 C on the schematic with the
nominal code (the hand check of ``tests/block.rs``), 6.5 % above the 9.5 uH
of the sizing's bench. The bench holds M at ac ground, which the block's
floating M does not, and its bias is ideal. The block's own figures over
the corners are in the active_inductor datasheet, section 3.

4 Characterisation tables
=========================

``spoolsizer characterize`` (``make tables``) sweeps nfet_01v8 and
pfet_01v8 of the combined library, one 12 um finger with source on body,
at tt, ss, ff, sf and fs and at -40, 27 and 125 C. Each table holds id, gm,
gds, cgg, cgs and cgd as magnitudes, the capacitances with the overlaps
that BSIM4 reports apart. The tests hold the committed table's cgg within
2 % of the gate current of an ac source at L = 1 um, Vgs = 0.6 V and
Vds = 0.5 V, and its gm and gds within 2 % of an op there. The tables cover
L = 0.5, 1, 2 and 4 um, Vds from 0.05 to 1.5 V in 50 mV steps and Vgs from
0 to 1.8 V in 10 mV steps. The
same command records res_xhigh_po and res_high_po at each of their five
widths and L = 10 um, res_generic_nd at W = 1 um and L = 10 um, and
cap_mim_m3_1 at 31.5 um square, at the passive corners typical, high and
low and at the three temperatures, in both the combined library and
libs.tech/ngspice. It makes 16 ngspice runs of one thread each, spread
over the cores, and writes 30 transistor tables of 1.9 MB and
``passives.table`` under ``build/tables``. ``make tables`` took 45 s on
this machine (2026-12-24), and the same runs took 46.8 s in ``.ci/run`` on
a clean clone of commit 5817258.

The following table gives the resistors of the bias and of Rz from that
run, with the TC taken through the values at -40 and 125 C.

.. list-table::
   :header-rows: 1

   * - model
     - library
     - R at 27 C
     - TC (ppm/K)
     - high / typical
     - low / typical
   * - res_xhigh_po_0p35
     - combined
     - 73.52 kOhm
     - -3
     - 1.150
     - 0.850
   * - res_xhigh_po_0p35
     - ngspice
     - 57.71 kOhm
     - -1371
     - 1.074
     - 0.926
   * - res_high_po_1p41
     - combined
     - 2.581 kOhm
     - +499
     - 1.137
     - 0.854
   * - res_generic_nd
     - combined
     - 1.180 kOhm
     - +1442
     - 1.100
     - 0.900
   * - res_generic_nd
     - ngspice
     - 1.175 kOhm
     - +1445
     - 1.123
     - 0.888

The combined library, which sign-off simulates, leaves res_xhigh_po flat
over temperature, while libs.tech/ngspice applies about -1370 ppm/K. The two
libraries also differ by 27 % on the narrowest res_xhigh_po at 27 C and
spread its corners by +-15 % against +-7 %. A small table made by the same
command is committed in ``tests/cases/tables`` for the tests, with the
command in its first line.
