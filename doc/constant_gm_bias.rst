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

The output branch has a base pfet of 80 unit widths, which is always on,
and TRIM0 to TRIM5 add pfets of 1 to 32 unit widths through nfet switches.
The devices of TRIM0 to TRIM2 are single narrow fingers of 1, 2 and 4 um,
which carry more current per width than the 8 um fingers of TRIM3 to TRIM5,
so the weights are not binary and the current falls at the carries of the
code. The trimmed current sets the diode MNO, whose gate is VBN for the
block's sinks, and through MNM the diode MPO, whose gate is VBP for its
sources. A start-up pull-up MS1 holds the gate of MS3 high while the loop
is off, so MS3 pulls the mirror's gate down. Once the loop runs, MS2 pulls
that gate low and the start-up draws only MS1's current, 0.39 to 0.84 uA
over the locked corners and temperatures (section 5). A replica of the
composite resistor, of the same devices and sizes, lies between RTEST and
VSS.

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
about half in each part. The resistor was sized so that the replica core
device of section 5 had its design gm at the nominal code 32 with the
previous sizing of the core (1.4486 mS). The re-size of commit 0213d57
raised the design gm to 1.5673 mS and widened the replica's source with the
X source, and left the resistor as it was, so at code 32, tt and 27 C the
replica now gives 0.995 of its design gm (section 5). Two tests hold
figures to a hand calculation. The beta multiplier's equation Vgs1 - Vgs2 =
n I R, with Vgs from the committed tt table and n = 1.44 from its steepest
gm/ID, gives 7.28 uA against 8.49 uA in the op, within the 20 % that the
test allows, because MN2's body sits below its source. The composite's TC
in libs.tech/ngspice is +48 ppm/K from ngspice at -40 and 125 C, against
+30 ppm/K from the parts' TCs in the passive table weighted by their
resistance. The parts nearly cancel, so the test holds that difference
within 20 % of the parts' weighted magnitude of 1402 ppm/K, and each part
alone within 20 % of its table TC (``cargo test``, 2026-12-24).

4 Trim
======

The code is set from what a tester can measure: the replica's resistance at
RTEST with 10 uA forced at 27 C, looked up in a fixed table, and then held
over temperature. ``spoolsizer trim`` writes the table into the following
section and into ``bench/trim_table.inc``, which every bench of the bias
includes. The table follows from the ideal constant-gm law, which counts
every unit width of the branch alike, where the drawn branch does not
(section 1). gm of MN1 goes as 1 / R, and the core device follows its
current as gm ~ I^0.928 at its design density (tt, 27 C tables), so the
code that restores gm for a resistance R is
112 (R / 5833.7 ohm)^(1 / 0.928) - 80, rounded. By this law the trimmed
current spans 0.714 to 1.277 of its nominal value, and RTEST spans 4244.3
to 7342.4 ohm, 0.728 to 1.259 of nominal, which covers the res_xhigh_po
sheet at +-15 %. These figures are from ``spoolsizer trim`` on commit
0213d57 (2026-12-24), whose table equals the committed one. The drawn
branch has not been simulated code by code, so no step of its current is
given. The sign-off rows run the drawn branch at the codes of the table
(sections 5 and 6). A resistance outside the table is refused, and a bench
then prints no figure, so its row fails. The following table maps RTEST to
the code.

.. trim table begins, written by spoolsizer trim

.. list-table::
   :header-rows: 1

   * - code
     - RTEST from (ohm)
     - to (ohm)
   * - 0
     - 4244.1
     - 4293.7
   * - 1
     - 4293.7
     - 4343.2
   * - 2
     - 4343.2
     - 4392.6
   * - 3
     - 4392.6
     - 4442.0
   * - 4
     - 4442.0
     - 4491.3
   * - 5
     - 4491.3
     - 4540.7
   * - 6
     - 4540.7
     - 4589.9
   * - 7
     - 4589.9
     - 4639.2
   * - 8
     - 4639.2
     - 4688.3
   * - 9
     - 4688.3
     - 4737.5
   * - 10
     - 4737.5
     - 4786.6
   * - 11
     - 4786.6
     - 4835.7
   * - 12
     - 4835.7
     - 4884.7
   * - 13
     - 4884.7
     - 4933.7
   * - 14
     - 4933.7
     - 4982.7
   * - 15
     - 4982.7
     - 5031.6
   * - 16
     - 5031.6
     - 5080.5
   * - 17
     - 5080.5
     - 5129.3
   * - 18
     - 5129.3
     - 5178.1
   * - 19
     - 5178.1
     - 5226.9
   * - 20
     - 5226.9
     - 5275.6
   * - 21
     - 5275.6
     - 5324.3
   * - 22
     - 5324.3
     - 5373.0
   * - 23
     - 5373.0
     - 5421.6
   * - 24
     - 5421.6
     - 5470.2
   * - 25
     - 5470.2
     - 5518.8
   * - 26
     - 5518.8
     - 5567.3
   * - 27
     - 5567.3
     - 5615.9
   * - 28
     - 5615.9
     - 5664.3
   * - 29
     - 5664.3
     - 5712.8
   * - 30
     - 5712.8
     - 5761.2
   * - 31
     - 5761.2
     - 5809.5
   * - 32
     - 5809.5
     - 5857.9
   * - 33
     - 5857.9
     - 5906.2
   * - 34
     - 5906.2
     - 5954.5
   * - 35
     - 5954.5
     - 6002.7
   * - 36
     - 6002.7
     - 6051.0
   * - 37
     - 6051.0
     - 6099.2
   * - 38
     - 6099.2
     - 6147.3
   * - 39
     - 6147.3
     - 6195.4
   * - 40
     - 6195.4
     - 6243.6
   * - 41
     - 6243.6
     - 6291.6
   * - 42
     - 6291.6
     - 6339.7
   * - 43
     - 6339.7
     - 6387.7
   * - 44
     - 6387.7
     - 6435.7
   * - 45
     - 6435.7
     - 6483.7
   * - 46
     - 6483.7
     - 6531.6
   * - 47
     - 6531.6
     - 6579.5
   * - 48
     - 6579.5
     - 6627.4
   * - 49
     - 6627.4
     - 6675.2
   * - 50
     - 6675.2
     - 6723.1
   * - 51
     - 6723.1
     - 6770.9
   * - 52
     - 6770.9
     - 6818.6
   * - 53
     - 6818.6
     - 6866.4
   * - 54
     - 6866.4
     - 6914.1
   * - 55
     - 6914.1
     - 6961.8
   * - 56
     - 6961.8
     - 7009.5
   * - 57
     - 7009.5
     - 7057.1
   * - 58
     - 7057.1
     - 7104.8
   * - 59
     - 7104.8
     - 7152.4
   * - 60
     - 7152.4
     - 7199.9
   * - 61
     - 7199.9
     - 7247.5
   * - 62
     - 7247.5
     - 7295.0
   * - 63
     - 7295.0
     - 7342.5

.. trim table ends

5 Sign-off rows on the schematic
================================

This section gives the rows on the schematic as they stood before the cell
was laid out; section 6 gives them again on the schematic and after
extraction. Each bench
first calibrates the code at 27 C through RTEST and then runs at its own
temperature. The following table gives the figures of ``signoff run`` in
``.ci/run`` on a clean clone of commit 0213d57 (2026-12-24), read from each
bench's log. bias_gm is the gm of a replica core device (the core's M2,
408 / 1 um in 34 fingers, fed from a copy of the PMOS source on X, now
684 / 2 um in 57 fingers, on VBP) over its design value of 1.5673 mS,
bias_startup the output current 50 us after a 10 us VDD ramp with no
operating point over its operating-point value, and bias_supply the cell's
own supply current. The corner ss_passives_low is the project's own.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - bias_gm at -40, 27, 125 C
     - bias_startup
     - bias_supply at -40, 27, 125 C (uA)
   * - tt
     - 32
     - 1.001, 0.995, 0.963
     - 1.000 at each
     - 32.5, 38.0, 46.3
   * - ss_cold
     - 44
     - 0.974, 0.975, 0.952
     - 1.000 at each
     - 30.3, 35.7, 43.9
   * - ff_hot
     - 20
     - 1.051, 1.032, 0.988
     - 1.000 at each
     - 35.6, 41.1, 49.6
   * - sf
     - 32
     - 0.996, 0.990, 0.961
     - 1.000 at each
     - 32.2, 37.7, 46.1
   * - fs
     - 32
     - 1.007, 0.999, 0.966
     - 1.000 at each
     - 32.7, 38.2, 46.5
   * - ss_passives_low
     - 15
     - 1.012, 0.998, 0.962
     - 1.000 at each
     - 35.0, 40.8, 49.6

The bias itself did not change with the re-size, and its codes and supply
currents are those of the previous sizing. bias_gm moved down by 1.0 to
1.3 % at every point (0.962 to 1.064 before, 0.952 to 1.051 now), because
the replica's source grew with the X source by 7.5 % in width while the
design gm grew by 8.2 %, so the replica now sits 0.5 % below its design
value at tt and 27 C. The least point, 0.952 at ss_cold and 125 C, keeps
5.8 % of margin to 0.90.

The rows are 0.90 to 1.10 for bias_gm, at least 0.9 for bias_startup and at
most 60 uA for bias_supply. The start-up's own current once the loop runs
gates nothing and is printed by the bias_pullup bench, on the schematic only
because it reads MS1 by name: 0.39 uA at ss_cold and
125 C up to 0.84 uA at ff_hot and -40 C, against its budget of 1 uA. MS1 is
19 um long because the pfet bin at 0.42 / 20 um carries a negative PCLM at
ss, which ngspice refuses when it checks model parameters (sign-off's runs
do not check them). The fault startup_removed leaves MS3 out of both the
netlist and the layout, and the row is then judged on the extracted
faulty bias. In the sign-off run of faults on f769081, with the fault's
views rebuilt into build/views from the layout of section 6, 12 of the 18
extracted points stay below 0.9 (least 8.9e-7 of the settled current, at
fs and -40 C), and sign-off reports the fault caught. On the schematic 17 of the 18 points had stayed
below 0.9.

6 Layout
========

The cell is drawn flat by ``spoolsizer views`` into one GDS structure of
55.1 by 84.36 um (4648.2 um2, as sign-off reports it). It has five rows of
devices inside a closed p-tap guard ring on VSS. The pfets take the upper
three rows inside one n-well with its own closed n-tap ring on VDD, so the
n-well lies along the top edge of the cell. The four resistors stand upright
in a column at the left of the two nfet rows.

The following table lists the rows from the bottom of the cell.

.. list-table::
   :header-rows: 1

   * - row
     - devices
     - arrangement
   * - column
     - RG, RGR, RX, RXR
     - side by side in the same orientation, in that order, beside rows 1
       and 2
   * - 1
     - MN1, MN2, then MNO, MNM
     - two-finger units MN2 MN2 MN1 MN2 MN2, then one diffusion of 8
       fingers, drains MNO MNM MNM MNO
   * - 2
     - MN1, MN2, then MSW0 to MSW5, MS2, MS3
     - the same units above those of row 1, then one device each
   * - 3
     - MPB5 to MPB0, MS1
     - one device each, inside the n-well from here up
   * - 4
     - MP1, MP2, then MPT
     - one diffusion of 8 fingers, drains MP1 MP2 MP2 MP1, then 8 fingers
   * - 5
     - MP1, MP2, then MPO
     - drains MP2 MP1 MP1 MP2 above those of row 4, then 8 fingers

MP1 and MP2, and MN1 and MN2, are common-centroid over two rows. MNO and
MNM are common-centroid in one row. RG, RGR, RX and RXR are interdigitated
(A B A B, with RX and RG as A), because neither resistor splits into equal
halves on the 5 nm grid.

Source and drain columns reach a band of horizontal met2 lanes below their
row through met1 stubs, and gate straps reach the band above in the same way.
Lanes of different nets share a track where they do not overlap. Every net
that leaves its band or is a port has a vertical met3 trunk over the rows,
placed at the free slot nearest the middle of its stubs. NM and NRR join
the resistors' upper heads in the band above row 2 and need no trunk. The VSS terminals of row 1 and of
the column, and the VDD terminals of row 3, run straight down onto the ring
below them. Every other VDD or VSS lane ends on the nearer side of its ring.

The rows are about 50 um long, so the left and right sides of a ring cannot
reach their middle within the 15 um of LU.2 and LU.3. A tap bar is
therefore placed in the band above each nfet row and between the pfet rows,
p-tap among the nfets and n-tap in the n-well. Each bar is tied to the
right side of its ring in li1, while its tap stays 0.3 um clear of the
ring, so that the guard ring keeps a single hole. The generator refuses a layout in which any diffusion lies farther
than 14.915 um from a ring's or bar's contacts.

The signal ports are pinned on met3 at the top ends of their trunks, VDD on
the top side of the n-tap ring in met1, and VSS on the bottom side of the
guard ring in met1.

The following figure is drawn from the GDS of ``make views`` by ``make
layout-figure`` (doc/figures/render_gds.py with KLayout's Python module) on
commit 5bf9690, with n-well, diffusion, tap, poly, urpm, li1, met1, met2,
met3 and the outline.

.. figure:: figures/constant_gm_bias_layout.png
   :width: 50 %

   constant_gm_bias as drawn, resistors at the bottom left

``signoff run signoff/spoolsizer.toml --only drc,lvs,pex,lef -j 3`` after
``make layout-views`` on commit 5bf9690 gave no violation in Magic's full
rules or the kit's KLayout deck, a unique match of 27 devices and 11 ports
in Netgen, a LEF that passes, and 655.5 fF of extracted wiring capacitance
in the whole cell. Signoff's extraction runs with DRC off, and both RX and
RXR are extracted as res_xhigh_po_2p85. The wiring on the two outputs,
summed over the capacitors of the extracted netlist that touch them, is
given in the following table.

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
     - largest parts (fF)
   * - VBP
     - 46.3
     - 20.6 to VDD, 6.9 to VBN
   * - VBN
     - 57.2
     - 18.8 to VSS, 7.5 to NP, 6.9 to VBP

The VBN and VBP trunks no longer run side by side over the whole cell, so
their coupling fell from 17.2 to 6.9 fF against the single column of the
previous layout. At the operating point ngspice sees 1.009 pF on VBN in the
extracted netlist (tt, 27 C, code 32, ``make vbn-capacitance``). The gate
area on VBN (MNO and MNM, 192 um2) times the kit's cgg at that point
(5.09 fF/um2, from the characterisation table of nfet_01v8 at tt and 27 C,
L = 2 um, Vgs 0.58 V and Vds 0.6 V) gives 0.977 pF, 3.2 % below. The test
``extracted_bias`` holds this hand figure within 30 % of the fixture that
the same command writes.

The following table gives the rows on the schematic and after extraction,
on commit 5bf9690. The extracted figures are from ``signoff run
signoff/spoolsizer.toml --only spec -j 3``, and the schematic ones from
``signoff sim signoff/spoolsizer.toml bias_gm bias_startup bias_supply
--schematic -j 3``. The code is the same in both. bias_startup is 1.000 at
every corner and temperature in both.

.. list-table::
   :header-rows: 1

   * - corner
     - bias_gm schematic
     - bias_gm extracted
     - bias_supply schematic (uA)
     - bias_supply extracted (uA)
   * - tt
     - 1.001, 0.995, 0.963
     - 1.001, 0.995, 0.963
     - 32.5, 38.0, 46.3
     - 32.5, 38.0, 46.3
   * - ss_cold
     - 0.974, 0.975, 0.952
     - 0.975, 0.976, 0.953
     - 30.3, 35.7, 43.9
     - 30.2, 35.6, 43.8
   * - ff_hot
     - 1.051, 1.032, 0.988
     - 1.050, 1.031, 0.987
     - 35.6, 41.1, 49.6
     - 35.6, 41.2, 49.7
   * - sf
     - 0.996, 0.990, 0.961
     - 1.007, 0.999, 0.967
     - 32.2, 37.7, 46.1
     - 32.3, 37.8, 46.1
   * - fs
     - 1.007, 0.999, 0.966
     - 0.996, 0.990, 0.960
     - 32.7, 38.2, 46.5
     - 32.7, 38.2, 46.5
   * - ss_passives_low
     - 1.012, 0.998, 0.962
     - 1.014, 1.000, 0.963
     - 35.0, 40.8, 49.6
     - 34.9, 40.7, 49.5

Each entry is at -40, 27 and 125 C. The extracted figures equal those of
the previous layout to the digits shown, so the smaller cell and its
shorter wiring changed no row. Extraction moves bias_gm and bias_supply by
at most 0.2 % at tt, ss_cold, ff_hot and ss_passives_low. At sf and fs
bias_gm moves by up to 1.1 %, in opposite directions, so that each corner's
extracted figures lie near the other's schematic ones. The shift comes from
the form of the netlist, not from the corner. The extracted netlist gives
each finger a device of its own, where the schematic gives one device with
nf fingers, and the kit's models treat the two forms differently at the
skewed corners. In a study on the previous layout, the schematic netlist
with every multi-finger device split into single fingers, run in sign-off's
extracted deck at sf and at fs and 27 C, gave 0.99894 and 0.99003, while
the unsplit netlist in the same decks gave 0.99038 and 0.99857. The
extracted figures of the present layout at those points are 0.99894 and
0.99003. That study was not repeated on the present layout. The same spec
run held guard_rings_constant_gm_bias at 0 failed rings. Every figure stays
inside its row. A whole ``signoff run`` on e334336, whose layout is that of
5bf9690, repeated every figure of this section and caught the four faults.

7 Resistor TC study
===================

Sign-off cannot see the TC of res_xhigh_po, so ``make bias-study`` runs the
bias_gm bench with libs.tech/ngspice outside CI, with typical passives. That
library picks its model bins by a device's whole width, so the study splits
every transistor wider than 100 um into equal parallel instances. The
following table gives its run on commit 0213d57 (2026-12-24), whose bias
is unchanged but whose replica core device carries the re-sized X source
and design gm (section 5).

.. list-table::
   :header-rows: 1

   * - process
     - supply (V)
     - bias_gm at -40, 27, 125 C
   * - tt
     - 1.8
     - 0.955, 0.994, 1.006
   * - ss
     - 1.8
     - 0.934, 0.974, 0.987
   * - ff
     - 1.8
     - 0.976, 1.014, 1.026
   * - ss
     - 1.71
     - 0.910 at -40 C
   * - fs
     - 1.71
     - 0.924 at -40 C

Every point is inside 0.90 to 1.10, and every point is about 1 % lower
than in the same study of the previous sizing, as in section 5. The
lowest, 0.910 at ss, -40 C and 1.71 V (0.921 before), keeps only 1.1 % of
margin, so L there is about 21 % above nominal before the capacitor's
spread. The study gates nothing, so this near miss is not caught by
``signoff run``.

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
