================
constant_gm_bias
================

1 Function
==========

``constant_gm_bias`` sets the transconductances of the inductor's core
devices, not their currents. A beta multiplier forces the same current
through MN1 and through MN2, which is four times as wide and carries the
composite resistor in its source, so gm of MN1 is set by the resistor alone.
MN1 is drawn as the core's M2 is (L = 1 um, 12 um fingers) at the same
current density, so every output current mirrored from the loop holds the
core's gm over process and temperature. The current rises with temperature
by itself, as constant-gm bias must.

The resistor is res_xhigh_po_2p85 in series with res_generic_nd. The
combined library, which sign-off simulates, keeps res_xhigh_po flat over
temperature, and libs.tech/ngspice gives it about -1360 ppm/K, while
res_generic_nd has about +1440 ppm/K in both. The beta multiplier's own gm
rises with temperature, so the two parts are about equal, which leaves gm
within a few percent over temperature in either library (sections 5 and
6).

The output branch is binary-weighted. Its base of 80 unit pfets is always
on, and TRIM0 to TRIM5 add 1 to 32 units each through nfet switches. The
trimmed current sets the diode MNO, whose gate is VBN for the block's sinks,
and through MNM the diode MPO, whose gate is VBP for its sources. A start-up
pull-up MS1 holds the gate of MS3 high while the loop is off, so MS3 pulls
the mirror's gate down. Once the loop runs, MS2 pulls that gate low and the
start-up draws only MS1's current, 0.39 to 0.84 uA over the locked corners
and temperatures (section 5). A replica of the composite resistor, of
the same devices and sizes, lies between RTEST and VSS.

2 Ports
=======

The ports are listed in the following table, in the order of the SPICE
subcircuit.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD
     - supply
     - 1.8 V +-5 %
   * - VSS
     - ground
     -
   * - TRIM0 to TRIM5
     - input
     - trim code, static, 1.8 V logic levels, TRIM5 the most significant
   * - RTEST
     - test
     - one end of the replica resistor, whose other end is on VSS
   * - VBP
     - output
     - gate line of the block's PMOS sources (MPO diode)
   * - VBN
     - output
     - gate line of the block's NMOS sinks (MNO diode)

3 Devices
=========

The sizes are read from ``sizing/constant_gm_bias.toml``. The following
table lists the devices of ``cells/constant_gm_bias.spice``.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W / L (um)
     - fingers
     - role
   * - MP1, MP2
     - pfet_01v8
     - 96 / 2
     - 8
     - loop mirror, MP1 the diode
   * - MN1
     - nfet_01v8
     - 48 / 1
     - 4
     - reference device, diode
   * - MN2
     - nfet_01v8
     - 192 / 1
     - 16
     - degenerated device
   * - RX, RXR
     - res_xhigh_po_2p85
     - 2.85 / 4.015
     -
     - composite resistor and its replica
   * - RG, RGR
     - res_generic_nd
     - 1 / 24.685
     -
     - composite resistor and its replica
   * - MS1
     - pfet_01v8
     - 0.42 / 19
     - 1
     - start-up pull-up
   * - MS2
     - nfet_01v8
     - 8 / 0.5
     - 1
     - start-up sense on the loop's gate
   * - MS3
     - nfet_01v8
     - 0.42 / 1
     - 1
     - start-up device
   * - MPT, MPB0 to MPB5
     - pfet_01v8
     - 80, 1 to 32 / 2
     - 8, 1 to 4
     - trimmed output
   * - MSW0 to MSW5
     - nfet_01v8
     - 2 / 0.15
     - 1
     - trim switches
   * - MNO, MNM
     - nfet_01v8
     - 48 / 2
     - 4
     - VBN diode and its mirror
   * - MPO
     - pfet_01v8
     - 100 / 2
     - 8
     - VBP diode

The composite measures 5833.7 ohm at tt and 27 C in the combined library,
about half in each part, and the resistor was sized so that the replica
core device of section 5 has its design gm of 1.4486 mS at the nominal code
32 (``spoolsizer trim``, 2026-12-24). Two tests hold figures to a hand calculation.
The beta multiplier's equation Vgs1 - Vgs2 = n I R, with Vgs from the
committed tt table and n = 1.44 from its steepest gm/ID, gives 7.28 uA
against 8.49 uA in the op, within the 20 % that the test allows, because
MN2's body sits below its source. The composite's TC in libs.tech/ngspice
is +48 ppm/K from ngspice at -40 and 125 C, against +30 ppm/K from the
parts' TCs in the passive table weighted by their resistance. The parts
nearly cancel, so the test holds that difference within 20 % of the parts'
weighted magnitude of 1402 ppm/K, and each part alone within 20 % of its
table TC (``cargo test``, 2026-12-24).

4 Trim
======

The code is set from what a tester can measure: the replica's resistance
at RTEST with 10 uA forced at 27 C, looked up in a fixed table, and then held
over temperature. ``spoolsizer trim`` writes the table into the following
section and into ``bench/trim_table.inc``, which every bench of the bias
includes. The table follows from the constant-gm law: gm of MN1 goes as
1 / R, and the core device follows its current as gm ~ I^0.927 at its
design density (tt, 27 C tables), so the code that restores gm for a
resistance R is 112 (R / 5833.7 ohm)^(1 / 0.927) - 80, rounded. The trimmed
current spans 0.714 to 1.277 of its nominal value in steps of at most
1.25 %, which moves L by at most 2.3 %, and RTEST spans 4245.8 to 7340.4
ohm, 0.728 to 1.258 of nominal, which covers the res_xhigh_po sheet at
+-15 %. A resistance outside the table is refused, and a bench then prints
no figure, so its row fails. The following table maps RTEST to the code.

.. trim table begins, written by spoolsizer trim

.. list-table::
   :header-rows: 1

   * - code
     - RTEST from (ohm)
     - to (ohm)
   * - 0
     - 4245.8
     - 4295.3
   * - 1
     - 4295.3
     - 4344.8
   * - 2
     - 4344.8
     - 4394.2
   * - 3
     - 4394.2
     - 4443.5
   * - 4
     - 4443.5
     - 4492.8
   * - 5
     - 4492.8
     - 4542.1
   * - 6
     - 4542.1
     - 4591.3
   * - 7
     - 4591.3
     - 4640.5
   * - 8
     - 4640.5
     - 4689.6
   * - 9
     - 4689.6
     - 4738.7
   * - 10
     - 4738.7
     - 4787.8
   * - 11
     - 4787.8
     - 4836.8
   * - 12
     - 4836.8
     - 4885.8
   * - 13
     - 4885.8
     - 4934.7
   * - 14
     - 4934.7
     - 4983.6
   * - 15
     - 4983.6
     - 5032.5
   * - 16
     - 5032.5
     - 5081.3
   * - 17
     - 5081.3
     - 5130.1
   * - 18
     - 5130.1
     - 5178.9
   * - 19
     - 5178.9
     - 5227.6
   * - 20
     - 5227.6
     - 5276.3
   * - 21
     - 5276.3
     - 5324.9
   * - 22
     - 5324.9
     - 5373.6
   * - 23
     - 5373.6
     - 5422.1
   * - 24
     - 5422.1
     - 5470.7
   * - 25
     - 5470.7
     - 5519.2
   * - 26
     - 5519.2
     - 5567.7
   * - 27
     - 5567.7
     - 5616.1
   * - 28
     - 5616.1
     - 5664.5
   * - 29
     - 5664.5
     - 5712.9
   * - 30
     - 5712.9
     - 5761.3
   * - 31
     - 5761.3
     - 5809.6
   * - 32
     - 5809.6
     - 5857.9
   * - 33
     - 5857.9
     - 5906.1
   * - 34
     - 5906.1
     - 5954.3
   * - 35
     - 5954.3
     - 6002.5
   * - 36
     - 6002.5
     - 6050.7
   * - 37
     - 6050.7
     - 6098.8
   * - 38
     - 6098.8
     - 6146.9
   * - 39
     - 6146.9
     - 6195.0
   * - 40
     - 6195.0
     - 6243.0
   * - 41
     - 6243.0
     - 6291.0
   * - 42
     - 6291.0
     - 6339.0
   * - 43
     - 6339.0
     - 6387.0
   * - 44
     - 6387.0
     - 6434.9
   * - 45
     - 6434.9
     - 6482.8
   * - 46
     - 6482.8
     - 6530.7
   * - 47
     - 6530.7
     - 6578.5
   * - 48
     - 6578.5
     - 6626.3
   * - 49
     - 6626.3
     - 6674.1
   * - 50
     - 6674.1
     - 6721.9
   * - 51
     - 6721.9
     - 6769.6
   * - 52
     - 6769.6
     - 6817.3
   * - 53
     - 6817.3
     - 6865.0
   * - 54
     - 6865.0
     - 6912.6
   * - 55
     - 6912.6
     - 6960.3
   * - 56
     - 6960.3
     - 7007.9
   * - 57
     - 7007.9
     - 7055.5
   * - 58
     - 7055.5
     - 7103.0
   * - 59
     - 7103.0
     - 7150.5
   * - 60
     - 7150.5
     - 7198.0
   * - 61
     - 7198.0
     - 7245.5
   * - 62
     - 7245.5
     - 7293.0
   * - 63
     - 7293.0
     - 7340.4

.. trim table ends

5 Sign-off rows on the schematic
================================

The cell has no layout yet, so its rows are met on the schematic and are
listed under ``spoolsizer:spec:bias_*`` in ``signoff/pending``. Each bench
first calibrates the code at 27 C through RTEST and then runs at its own
temperature. The following table gives the figures of ``signoff run``
(``make signoff`` on this machine on 2026-12-24; the clean-clone
``.ci/run`` of commit 89e1933 gave the same values). bias_gm is the gm of a replica core device (the
core's M2, 408 / 1 um in 34 fingers, fed from a copy of the PMOS source on
X on VBP) over its design value, bias_startup the output current 50 us
after a 10 us VDD ramp with no operating point over its operating-point
value, and bias_supply the cell's own supply current.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - bias_gm at -40, 27, 125 C
     - bias_startup
     - bias_supply at -40, 27, 125 C (uA)
   * - tt
     - 32
     - 1.014, 1.006, 0.973
     - 1.000 at each
     - 32.5, 38.0, 46.3
   * - ss_cold
     - 44
     - 0.986, 0.986, 0.962
     - 1.000 at each
     - 30.3, 35.7, 43.9
   * - ff_hot
     - 20
     - 1.064, 1.043, 0.998
     - 1.000 at each
     - 35.6, 41.1, 49.6
   * - sf
     - 32
     - 1.008, 1.001, 0.970
     - 1.000 at each
     - 32.2, 37.7, 46.1
   * - fs
     - 32
     - 1.019, 1.010, 0.976
     - 1.000 at each
     - 32.7, 38.2, 46.5

The rows are 0.90 to 1.10 for bias_gm, at least 0.9 for bias_startup and at
most 60 uA for bias_supply. The supply bench also prints the start-up's own
current once the loop runs, which gates nothing: 0.39 uA at ss_cold and
125 C up to 0.84 uA at ff_hot and -40 C, against its budget of 1 uA. MS1 is
19 um long because the pfet bin at 0.42 / 20 um carries a negative PCLM at
ss, which ngspice refuses when it checks model parameters (sign-off's runs
do not check them). With MS3 left out of the netlist (the fault
startup_removed), 14 of the 15 start-up points stay below 0.9 and sign-off
reports the fault caught.

6 Resistor TC study
===================

Sign-off cannot see the TC of res_xhigh_po, so ``make bias-study`` runs the
bias_gm bench with libs.tech/ngspice outside CI, with typical passives. That
library picks its model bins by a device's whole width, so the study splits
every transistor wider than 100 um into equal parallel instances. The
following table gives its run of 2026-12-24 on the bias of this commit.

.. list-table::
   :header-rows: 1

   * - process
     - supply (V)
     - bias_gm at -40, 27, 125 C
   * - tt
     - 1.8
     - 0.966, 1.005, 1.016
   * - ss
     - 1.8
     - 0.945, 0.985, 0.997
   * - ff
     - 1.8
     - 0.987, 1.025, 1.036
   * - ss
     - 1.71
     - 0.921 at -40 C
   * - fs
     - 1.71
     - 0.935 at -40 C

Every point is inside 0.90 to 1.10. The lowest, 0.921 at ss, -40 C and
1.71 V, keeps 2 % of margin, so L there is about 18 % above nominal before
the capacitor's spread.

The same command runs the bias_saturation bench with the combined library
at the crossings ss and fs, -40 C and 1.71 V, where the stack leaves the
least room (finding R12). It mirrors copies of the diodes MPO and MNO, as
the block's sources and sinks will be, with 0.5 V and then 0.18 V across
them. The following table gives the current at 0.18 V over that at 0.5 V
from the same run.

.. list-table::
   :header-rows: 1

   * - crossing
     - source (MPO copy)
     - sink (MNO copy)
   * - ss, -40 C, 1.71 V
     - 0.984
     - 0.941
   * - fs, -40 C, 1.71 V
     - 0.984
     - 0.940

The source keeps 98 % of its current. The sink loses 6 %, and the block's
Y sinks, which run near 0.14 to 0.25 V, are drawn 4 % wider than the
mirror ratio for it (active_inductor datasheet, section 3).
