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
     - 2.85 / 3.89
     -
     - composite resistor and its replica
   * - RG, RGR
     - res_generic_nd
     - 1 / 23.94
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
     - 24 / 2
     - 2
     - VBN diode and its mirror
   * - MPO
     - pfet_01v8
     - 108 / 2
     - 9
     - VBP diode

The composite measures 5656.3 ohm at tt and 27 C in the combined library,
about half in each part, and the resistor was sized so that the replica
core device of section 5 has its design gm of 1.2313 mS at the nominal code
32 (``spoolsizer trim``, 2026-12-24). Two tests hold figures to a hand calculation.
The beta multiplier's equation Vgs1 - Vgs2 = n I R, with Vgs from the
committed tt table and n = 1.44 from its steepest gm/ID, gives 7.51 uA
against 8.77 uA in the op, within the 20 % that the test allows, because
MN2's body sits below its source. The composite's TC in libs.tech/ngspice
is +49 ppm/K from ngspice at -40 and 125 C, against +29 ppm/K from the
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
1 / R, and the core device follows its current as gm ~ I^0.919 at its
design density (tt, 27 C tables), so the code that restores gm for a
resistance R is 112 (R / 5656.3 ohm)^(1 / 0.919) - 80, rounded. The trimmed
current spans 0.714 to 1.277 of its nominal value in steps of at most
1.25 %, which moves L by at most 2.3 %, and RTEST spans 4127.7 to 7103.6
ohm, 0.730 to 1.256 of nominal, which covers the res_xhigh_po sheet at
+-15 %. A resistance outside the table is refused, and a bench then prints
no figure, so its row fails. The following table maps RTEST to the code.

.. trim table begins, written by spoolsizer trim

.. list-table::
   :header-rows: 1

   * - code
     - RTEST from (ohm)
     - to (ohm)
   * - 0
     - 4127.7
     - 4175.4
   * - 1
     - 4175.4
     - 4223.0
   * - 2
     - 4223.0
     - 4270.6
   * - 3
     - 4270.6
     - 4318.2
   * - 4
     - 4318.2
     - 4365.7
   * - 5
     - 4365.7
     - 4413.2
   * - 6
     - 4413.2
     - 4460.6
   * - 7
     - 4460.6
     - 4508.0
   * - 8
     - 4508.0
     - 4555.3
   * - 9
     - 4555.3
     - 4602.6
   * - 10
     - 4602.6
     - 4649.9
   * - 11
     - 4649.9
     - 4697.1
   * - 12
     - 4697.1
     - 4744.3
   * - 13
     - 4744.3
     - 4791.4
   * - 14
     - 4791.4
     - 4838.5
   * - 15
     - 4838.5
     - 4885.5
   * - 16
     - 4885.5
     - 4932.5
   * - 17
     - 4932.5
     - 4979.5
   * - 18
     - 4979.5
     - 5026.4
   * - 19
     - 5026.4
     - 5073.3
   * - 20
     - 5073.3
     - 5120.2
   * - 21
     - 5120.2
     - 5167.0
   * - 22
     - 5167.0
     - 5213.7
   * - 23
     - 5213.7
     - 5260.5
   * - 24
     - 5260.5
     - 5307.2
   * - 25
     - 5307.2
     - 5353.9
   * - 26
     - 5353.9
     - 5400.5
   * - 27
     - 5400.5
     - 5447.1
   * - 28
     - 5447.1
     - 5493.6
   * - 29
     - 5493.6
     - 5540.2
   * - 30
     - 5540.2
     - 5586.7
   * - 31
     - 5586.7
     - 5633.1
   * - 32
     - 5633.1
     - 5679.5
   * - 33
     - 5679.5
     - 5725.9
   * - 34
     - 5725.9
     - 5772.3
   * - 35
     - 5772.3
     - 5818.6
   * - 36
     - 5818.6
     - 5864.9
   * - 37
     - 5864.9
     - 5911.2
   * - 38
     - 5911.2
     - 5957.4
   * - 39
     - 5957.4
     - 6003.6
   * - 40
     - 6003.6
     - 6049.8
   * - 41
     - 6049.8
     - 6095.9
   * - 42
     - 6095.9
     - 6142.0
   * - 43
     - 6142.0
     - 6188.1
   * - 44
     - 6188.1
     - 6234.1
   * - 45
     - 6234.1
     - 6280.1
   * - 46
     - 6280.1
     - 6326.1
   * - 47
     - 6326.1
     - 6372.1
   * - 48
     - 6372.1
     - 6418.0
   * - 49
     - 6418.0
     - 6463.9
   * - 50
     - 6463.9
     - 6509.8
   * - 51
     - 6509.8
     - 6555.6
   * - 52
     - 6555.6
     - 6601.4
   * - 53
     - 6601.4
     - 6647.2
   * - 54
     - 6647.2
     - 6693.0
   * - 55
     - 6693.0
     - 6738.7
   * - 56
     - 6738.7
     - 6784.4
   * - 57
     - 6784.4
     - 6830.1
   * - 58
     - 6830.1
     - 6875.7
   * - 59
     - 6875.7
     - 6921.4
   * - 60
     - 6921.4
     - 6966.9
   * - 61
     - 6966.9
     - 7012.5
   * - 62
     - 7012.5
     - 7058.1
   * - 63
     - 7058.1
     - 7103.6

.. trim table ends

5 Sign-off rows on the schematic
================================

The cell has no layout yet, so its rows are met on the schematic and are
listed under ``spoolsizer:spec:bias_*`` in ``signoff/pending``. Each bench
first calibrates the code at 27 C through RTEST and then runs at its own
temperature. The following table gives the figures of ``signoff run`` in
``.ci/run`` on a clean clone of commit 33e18be (2026-12-24). bias_gm is the gm
of a replica core device (the core's M2, 288 / 1 um in 24 fingers, fed from a
copy of the PMOS source on X on VBP) over its design value, bias_startup the
output current 50 us after a 10 us VDD ramp with no operating point over its
operating-point value, and bias_supply the cell's own supply current.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - bias_gm at -40, 27, 125 C
     - bias_startup
     - bias_supply at -40, 27, 125 C (uA)
   * - tt
     - 32
     - 1.008, 1.000, 0.968
     - 1.000 at each
     - 33.5, 39.1, 47.6
   * - ss_cold
     - 44
     - 0.983, 0.983, 0.958
     - 1.000 at each
     - 31.2, 36.8, 45.2
   * - ff_hot
     - 19
     - 1.076, 1.048, 0.998
     - 1.000 at each
     - 37.1, 42.6, 51.2
   * - sf
     - 32
     - 1.003, 0.996, 0.965
     - 1.000 at each
     - 33.2, 38.9, 47.4
   * - fs
     - 32
     - 1.014, 1.004, 0.971
     - 1.000 at each
     - 33.7, 39.3, 47.8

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
following table gives its run of 2026-12-24.

.. list-table::
   :header-rows: 1

   * - process
     - supply (V)
     - bias_gm at -40, 27, 125 C
   * - tt
     - 1.8
     - 0.962, 1.000, 1.012
   * - ss
     - 1.8
     - 0.942, 0.981, 0.992
   * - ff
     - 1.8
     - 0.982, 1.020, 1.031
   * - ss
     - 1.71
     - 0.919 at -40 C
   * - fs
     - 1.71
     - 0.932 at -40 C

Every point is inside 0.90 to 1.10. The lowest, 0.919 at ss, -40 C and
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
     - 0.947
   * - fs, -40 C, 1.71 V
     - 0.984
     - 0.947

The source keeps 98 % of its current. The sink loses 5 %, so the block's
sinks need a longer channel or a lower current density than MNO to stay
saturated at 0.18 V, which is settled with the block itself.
