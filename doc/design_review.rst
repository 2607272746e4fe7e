=============
Design review
=============

1 Findings of the plan's review
===============================

The design review of the plan found the faults below before any circuit
was built, and the plan was then fixed. Findings R10 to R12 came from the
review of the bias, trim and common-mode changes, held after the core cell
was drawn, and the rows headed probe come from the two probes made then.
The following table gives, for each finding, the failing case in brief, its
severity, the fix and the test or run that covers it in this project.
Where nothing covers a finding yet, the row of ``signoff/pending`` that
keeps it open is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A low-loss block oscillates near 92 MHz with P driven by a current
       source, and inside the ladder a pole pair near 49 MHz lies in the right
       half plane, while every ac row still passes.
     - high
     - Rz of 0.5 to 1 kOhm in series with each C, pole check of D(s), kick
       rows stability_port and stability_ladder, fault
       series_resistor_removed.
     - Rz is in ``inductor_core`` and LVS of ``signoff run`` holds the layout
       to it. With the diode shifters of the block, Rz of 1.66 kOhm left M
       ringing on in the port kick bench at 6 of 15 points, and a sweep of
       Rz settled it between 9 and 16 um of res_high_po_1p41, so Rz is 11 um
       (about 2.8 kOhm, active_inductor datasheet, section 7). With the
       ladder's hold of the ports the block also needs the port capacitor
       of finding R13, and the row stability_port is then met on the
       schematic, ring ratio at most 3.2e-3. The fault
       series_resistor_removed, which returns C1 to V2 directly, is caught
       by that row, on the schematic first and after extraction in
       ``.ci/run`` on commit 764fee1 (ring ratio 0.967 to 1.115 at all 18
       points), where the block itself holds 0.047 at most. The pole check of ``make model-check`` judges the
       block's own network with P driven and with both ports held at tt,
       ss_cold, ff_hot and ss_passives_low at -40, 27 and 125 C: every root
       lies in the left half plane, the pair above the band at least
       2.8 MHz from the axis (Impedance model datasheet, section 3). The
       core alone with an ideal level shift, printed as a study, still has
       a right-half-plane pair at 44 to 50 MHz, which the block does not.
       The ladder's kick row is not covered yet
       (``spoolsizer:spec:stability_ladder*``).
   * - R2
     - A level shift of 0.15 V gives gds1 near 24 uS and a phase at 1 MHz of
       33 to 37 degrees at tt; reaching gX = 4 uS by length alone pulls the
       self-resonance into the band.
     - high
     - Level shift of 0.3 to 0.5 V so that Vds1 >= 0.3 V at every corner, L1
       near 2 um, gX budget against the low capacitor corner, gds taken at
       each device's own Vds.
     - The sizing solver reads gds at each device's own Vds from the
       tables and holds Vds1 >= 0.3 V at every locked corner and crossing
       (least 0.335 V, at sf and 125 C, in ``spoolsizer size`` on commit
       0213d57), with the level shift as the Vgs of
       the block's diode shifter. Its unit tests put 0.299 V and 0.301 V on
       either side of the limit. The block's phase row is met on the
       schematic, least 69.3 degrees (active_inductor datasheet, section
       4), and after extraction, least 73.50 degrees in ``.ci/run`` on commit 764fee1
       (section 12).
   * - R3
     - A beta multiplier without start-up passes every bench that starts from
       an operating point, yet a VDD ramp leaves it at 4.7 pA.
     - high
     - Locked row startup_current after a ramp with no operating point, the
       triangle bench from a ramp, fault startup_removed.
     - The fault startup_removed is caught by the row bias_startup, and the
       block's startup_current row, run from a VDD ramp with no operating
       point, is met on the schematic (least 250.4 uA against 50 uA). The
       triangle bench also starts from a ramp with no operating point, and
       its row triangle_inductance is met on the schematic at every corner
       (8.14 to 9.78 uH, active_inductor datasheet, section 10).
   * - R4
     - Halving C in the sizing input is re-solved away, and a trim that
       calibrates L pulls a halved cell capacitor back.
     - medium
     - The trim calibrates the bias current against the resistor, and the
       fault halves the MimCap area in the cell after the sizing.
     - The trim calibrates the bias against the replica resistor only. The
       fault halved_capacitor halves C1's length in the core's generator
       after the sizing, and the inductance row, met without it (8.08 to
       11.03 uH), fails with it (5.58 to 7.58 uH, 9 of 18 points outside);
       sign-off reports it caught.
   * - R5
     - The triangle bench's 0.8 mV step is near the simulator's tolerance,
       and a zero-width PULSE triangle becomes a sawtooth in ngspice 45.
     - medium
     - reltol near 1e-6 and a 1 ns step in that deck, a non-zero pulse width,
       both slopes' di/dt held within 1 % of 40 A/s, a cross-check against
       the ac inductance within 5 %.
     - ``bench/triangle.sp`` runs with reltol 1e-6, a step of at most 1 ns,
       1 ns flats and the 1 % test on both slopes, and prints no inductance
       otherwise. ``spoolsizer triangle-check`` holds its inductance within
       5 % of the ac bench's at 1 MHz at every corner (worst +0.68 %, at
       ss_passives_low), with tests just past the limit. The bench reads an
       ideal 10 uH with 1 kOhm as 9.993 uH and refuses a swapped triangle
       (active_inductor datasheet, section 10). After extraction the row
       holds at 10.52 to 12.37 uH in ``.ci/run`` on commit 764fee1, and
       ``spoolsizer triangle-check`` on that run's figures gives its worst
       difference, -0.42 %, at fs (section 12).
   * - R6
     - VCM's 2.7 kOhm cannot carry the 314 ohm terminations of the ladder.
     - medium
     - VCM is a DC reference that the neighbour buffers; benches return the
       terminations to an ideal bench buffer.
     - Not covered yet (``brief:cell:ladder_filter``).
   * - R7
     - The plan's resistor TC was wrong, and the combined library applies no
       TC to res_xhigh_po while libs.tech/ngspice gives about -1450 ppm/K.
     - low
     - Resistor values and TCs read from both libraries during
       characterisation, a study run with the ngspice library.
     - ``spoolsizer characterize`` records every bias resistor in both
       libraries over temperature and corners. Its run of 2026-12-24 gave
       res_xhigh_po_0p35 -3 ppm/K in the combined library and -1371 ppm/K
       in libs.tech/ngspice, and res_generic_nd +1442 and +1445 ppm/K,
       somewhat below the review's figures of -1455 and +1424 ppm/K. The
       study is open as ``review:study:resistor_tc``, whose reason starts
       with 'tool:' because ngspice 45 drops the TC that the combined
       library declares on the resistor's body. ``make block-tc-study``
       stands in with the block's ac and kick benches on the schematic in
       both libraries: with the TC, L is highest at -40 C rather than at
       125 C, and the rows it runs hold (active_inductor datasheet,
       section 13, commit 54a58ef).
   * - R8
     - The ladder's PSRR rests on the VCM replica's PMOS source, which gives
       24.6 dB at the edge of the slow corner's headroom.
     - note
     - The replica is designed for margin at ss_cold.
     - Not covered yet (``spoolsizer:spec:filter_psrr_1mhz*``).
   * - R9
     - About 65 bench runs, the faults' reruns and three extractions could
       take 50 to 60 minutes in series.
     - note
     - Measure the run time at the first landing and keep benches lean.
     - Measured with ``time`` on a clean clone of commit 89e1933 (the core
       cell, the characterisation tables, the sizing against the block, the
       model check, the constant-gm bias and the symmetric block on the
       schematic with their benches and three faults), with an empty HOME,
       on 2026-12-24: ``CI=true bash .ci/run`` took 9 min 27 s, of which the
       three faults of ``signoff run`` took 230 s. With the block laid
       out and judged after extraction, the run grew to 42 min 51 s on
       commit fca7a6b. The kick bench then started from the operating
       point in 1 ns steps and the triangle bench was shortened, and the
       clean-clone run of commit 9716dd7 (2026-12-25, nproc 8, nothing
       else running) took 18 min 6 s and 50 min of CPU time, 206 s of it
       in sign-off's rows and 665 s in its five faults, which sign-off
       runs with one core each (README). It will grow with the ladder's
       benches.
   * - R10
     - A VCM placed for equal margin to both rails moves by half of any
       supply change, which leaves the ladder 6.1 dB of rejection at 1 MHz
       against 26 dB.
     - high
     - The VCM replica is referenced to VSS, so a change of VDD falls on the
       PMOS sources' margin. The supply bench prints dVCM/dVDD.
     - The supply bench prints dVCM/dVDD at 1 MHz for the project's row
       block_vcm_supply_gain. The replica's source is 8 um long with its
       gate fed from VBP through RSR, and a MIM of 50 by 40 um shunts VCM
       to VSS, which gives 0.012 to 0.021 on the schematic and 0.026 to
       0.037 after extraction in local-419c0c6 against at most 0.04
       (finding R16, active_inductor datasheet, section 12).
       The PSRR row ``spoolsizer:spec:filter_psrr_1mhz*`` is not built yet.
   * - R11
     - A 10 uA source-follower level shifter makes the block oscillate from
       its operating point (0.44 V p-p on M at 25 MHz at tt) while every ac
       row passes.
     - high
     - The shifter and Rz are designed together, as a resistor shifter
       bypassed by a MIM capacitor, with the port kick bench and the pole
       check on the result.
     - The block's shifter is a diode-connected nfet, body on its source,
       at about 1 uA and bypassed by 5 pF of MIM, so that the pole-zero
       pair lies below the band, as with the resistor, while the shift
       follows Vgs1 instead of growing with the constant-gm current. The
       port kick bench, run from a VDD ramp with no operating point,
       settles at every locked corner and temperature with Rz of about
       2.8 kOhm and the port capacitor of finding R13 (ring ratio at most
       3.2e-3), and the block's pole check in ``make model-check`` finds
       every root in the left half plane at tt, ss_cold, ff_hot and
       ss_passives_low at -40, 27 and 125 C. The block is on the schematic
       only (``spoolsizer:spec:stability_port*``).
   * - R12
     - The cold headroom corner is fs, not ss: at -40 C and 1.71 V with gm
       held, 0.188 V is left to each of the PMOS source and the NMOS sink.
     - low
     - fs at -40 C and 1.71 V joins the crossings, and sources and sinks
       stay saturated at a Vds of 0.18 V.
     - The sizing solver judges the stack at fs, -40 C and 1.71 V among
       its crossings (least 0.198 V to each side, 0.202 V before the
       re-size of commit 0213d57), and sizes the PMOS
       source on X for 2 ID / gm within 0.9 of 0.18 V at every corner. In
       the block, the port sources keep at least 0.25 V and the X sources
       0.39 V, but the Y sinks keep less than 0.18 V at 7 of the 15 locked
       points (least 0.139 V at ff_hot and -40 C, 0.147 V at fs and
       -40 C) and 0.136 V at ss_passives_low and -40 C, a trade against
       the kick and VCM rows that ``make headroom-study`` and ``make
       replica-study`` give (active_inductor datasheet, section 5). The
       rows hold at those points.
   * - probe 1
     - At a fixed 45 uA the core's gm falls by 1.5 from -40 to 125 C, so L
       rises by 2.15 and misses 13.5 uH at every 125 C point.
     - high
     - Constant-gm bias, which holds gm and lets the current rise.
     - The row bias_gm of ``signoff run`` holds gm of a replica core device
       within 0.952 to 1.051 of its design value at every locked corner and
       at ss_passives_low, each at -40, 27 and 125 C, on the schematic
       (constant_gm_bias datasheet, section 5).
   * - probe 2
     - ngspice 45 drops the combined library's TC on the body of
       res_xhigh_po, so sign-off simulates a flat resistor.
     - medium
     - A composite bias resistor with res_generic_nd, balanced between the
       two libraries, and a study with libs.tech/ngspice.
     - ``make bias-study`` gives bias_gm of 0.910 to 1.026 with the TC
       applied (constant_gm_bias datasheet, section 6), and a test holds
       the composite's TC to its parts'. The block's own study stays open
       as ``review:study:resistor_tc``.
   * - probe 3
     - The simulated L was 19 % above (2.1), from about 0.36 pF of device
       capacitance on X per core.
     - medium
     - The solver counts the device capacitance on X.
     - ``spoolsizer size`` adds the capacitance on X from the tables,
       overlaps included, and the difference that an ac of the sized core
       shows, and holds (2.1) within 1 % (Sizing datasheet, section 3). Its
       closing check runs the block's own ac bench at tt and 27 C and sizes
       the core's currents again until the block lands within 3 % of the
       target; the committed sizing lands at 9.4904 uH, 0.10 % below
       9.5 uH, where the core bench alone had left the block 7.4 % above
       (``make sizing``, 2026-12-24, Sizing datasheet, section 3). The
       block's model check agrees with ngspice's ac within 0.93 % in |Z|
       and 1.08 % in phase at 12 points (Impedance model datasheet,
       section 2).

2 Cases of the second review
============================

A second reading of the plan and the specification gave three more cases.
Each was checked against the plan by calculation; none could be simulated,
because the parts they concern are not built yet. All three hold for the
plan. The following table gives each case with the rule now written into the
description of the part and the row of the pending list that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - case
     - failing case
     - rule for the part
     - pending row
   * - 1
     - The trim code is set against the current that a nominal resistor
       would give, which a tester cannot see through the block's ports.
       Untrimmed, L ranges from 10 x 0.7225 x 0.885 = 6.4 uH to
       10 x 1.3225 x 1.115 = 14.7 uH, both outside 6.5 to 13.5 uH.
     - A matched replica of the bias resistor is brought to a test port. The
       code is specified as a function of that resistance measured at 27 C,
       and every bench calibrates only through that port.
     - ``brief:later:bias_trim`` and ``brief:cell:constant_gm_bias``
   * - 2
     - Stability needs Rz C to cancel the excess phase. With slow transistors
       and passives low (-15 % and -11.5 %) Rz C falls to 0.75 of nominal,
       a combination that no locked corner holds, and the crossing runs were
       planned with the supply bench, which cannot see oscillation.
     - At every crossing the ac bench, both kick benches and the pole check
       run on the extracted block at -40, 27 and 125 C, again after any
       change to the core, the bias or Rz.
     - ``brief:study:corner_crossings``
   * - 3
     - The only mismatch row is the spread of L, which hardly moves when gX
       does. At ff_hot with C = 1.78 pF, a 10 mV lower level shift takes gX
       from 11.0 to 11.5 uS and the phase at 1 MHz from 45.5 to 44.2 degrees.
     - In the Monte Carlo runs every sample is held to the limits of L,
       phase, Q, both ring ratios, start-up and PSRR at the worst corner of
       each, and a miss is listed in the pending list.
     - ``brief:cell:active_inductor``

3 Findings of the review of the block
=====================================

After the bias and the block were built on the schematic, a review probed
their benches at points that no locked corner covers (Design review,
section 4). The following table gives its findings R13 to R16 in the same
form, with three trials of the sizing command as a new user would run it,
finding R17 on the floorplan's area, which the block's layout answers, the
findings L1 to L3 that the drawn block's extraction brought, and finding D1
on the datasheets.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - At ss, -40 C, 1.71 V with res and cap low the block oscillated at
       37.5 MHz before the kick (ring ratio 0.99992), while the ac rows
       passed there.
     - high
     - The corner ss_passives_low in the project's configuration, and a
       mend of the block against it.
     - ``signoff/spoolsizer.toml`` adds ss_passives_low, and every row runs
       there at -40, 27 and 125 C in ``signoff run``. With the ladder's
       hold the block before the mend rang on at ss_passives_low (0.121),
       ff_hot (0.856) and tt with passives low (0.861), each at -40 C. A
       port capacitor of 2 x 17 um square MIM, chosen over Rz, the bypass,
       the shifter's sink and C1 by ``make stability-study``, settles every
       point (ring ratio at most 3.2e-3) and holds with 5 uA circulating
       (active_inductor datasheet, sections 4 and 7). ``make crossings``
       holds the five crossings. On the netlist before the mend, kept in
       ``tests/cases/premend``, the test
       ``the_ringing_before_the_mend_is_the_peak_of_z_and_the_models_pair``
       ties the ringing (38.33 MHz with the ramped kick bench, 38.19 MHz
       with the one that starts from the operating point) to the peak of
       |Z| (38.30 MHz). On that netlist the block's pole check fails at
       ss_passives_low and -40 C (a pair at 38.67 MHz that would leave a
       ring ratio of 0.146) and at ff_hot and -40 C (a right-half-plane
       pair at 40.38 MHz), and the same test holds the first pair's real
       part within a factor of 1.5 of the kick envelope's decay (1.11 with
       the ramped bench, 1.077 with the one that starts from the operating
       point in 1 ns steps).
   * - R14
     - Both ports held at one ideal voltage let the cores' offset drive up
       to 42.7 uA around the ports, and sigma/mean of L was 0.21.
     - high
     - Every bench holds each port through R_T to the buffer of VCM, and
       the datasheet gives the spread of L against the resistance between
       the ports.
     - The ac, kick, supply and start-up benches hold P through R_T and
       1 kH and N through R_T with 1 nF to ground. ``make offset-study``
       gives sigma/mean of L and the circulating current for Rext from 0
       to 4.4 kOhm (active_inductor datasheet, section 9), and the test
       ``circulating_current_follows_the_resistance_around_the_ports``
       predicts the current at 4.4 kOhm from the one at 2 R_T (0.1473 uA
       predicted and simulated, within the test's 20 %). The stretch row
       inductance_sigma gave 0.0499 with 2 R_T, inside its goal of 0.05 by
       less than 20 samples can resolve.
   * - R15
     - A 10 nA kick left early peaks on M down to 7.6 uV, near ngspice's
       vntol, so the ratio could measure the simulator's residue.
     - medium
     - The kick is scaled to its load, the bench prints the early peak, and
       the drift before the kick is subtracted from the late peak.
     - The port kick is 2 uA for 5 ns, and its early peak on M was 1103 to
       1256 uV at every point of sign-off on the schematic (active_inductor
       datasheet, section 4), and 1177 to 1303 uV after extraction with the
       bench that starts from the operating point (local-56c211c, section
       12). The kick inside the ladder is not built yet
       (``spoolsizer:spec:stability_ladder*``).
   * - R16
     - A block that just met 0.05 for dVCM/dVDD would leave the ladder
       about 25 dB of rejection against 26 dB.
     - low
     - The project's row block_vcm_supply_gain is tightened to 0.04.
     - After extraction the row is 0.0257 to 0.0366 (ss_passives_low,
       -40 C) in local-419c0c6, and on the schematic 0.0117 to 0.0207.
       ``make crossings`` on the same commit gives at most 0.0261 on the
       schematic, at fs, 1.71 V, passives high and -40 C (active_inductor
       datasheet, section 12). The ladder's PSRR row is not built yet
       (``spoolsizer:spec:filter_psrr_1mhz*``).
   * - R17
     - One deep n-well with the MIM capacitors stacked over the devices and
       the netlist's 2 um sources was estimated at about 28500 um2 with
       10 um channels, above the 27000 um2 target.
     - low
     - The 2 um sources are kept and the sizing is not rerun, because the
       sources at L = 1 um and half width carry about 1.5 times their
       current from the bias's 2 um diode and fail bias_gm, supply_current
       and block_vcm_supply_gain at tt, and a form matched for current
       still misses bias_gm and block_vcm_supply_gain (active_inductor
       datasheet, section 11). The block is drawn with the cores in one
       deep n-well, the MIM capacitors over the rows, rows that run under
       one met3 channel of 16.6 um to the bias's right edge, and the bias
       beside the deep n-well.
     - The drawn block is 28782 um2 (40931 um2 on the earlier floorplan of
       one column of rows beside the channel), which meets the row's
       30000 um2 and misses the 27000 um2 target (active_inductor
       datasheet, section 12). The test of the target stays ignored as a
       listed miss.
   * - trial 1
     - The solver's check ran a core with ideal bias and M at ac ground,
       so the block landed 6.5 % above the target, and 9.5 uH at 1.5 pF
       did not settle in 8 passes.
     - medium
     - The closing check runs the block's own ac bench and sizes the
       core's currents again until the block lands within 3 %. A pass
       that cycles keeps the best of three choices or is refused with its
       history.
     - ``make sizing`` lands at -0.10 % (Sizing datasheet, section 3).
       Unit tests cover the calibration's refusal with its history, the
       block's 3 % and 1 % edges and the nearest pass in either order.
       ``make targets-study`` lands four targets within 1 % (Sizing
       datasheet, section 5).
   * - trial 2
     - A target could be accepted whose block oscillates, because the
       solver checked only ac rows. The 9.5 uH target at 1.5 pF was
       accepted and then rang at 1.048 on the kick bench at
       ss_passives_low and -40 C.
     - high
     - The closing check runs the kick bench at every corner and at
       ss_passives_low at -40 C and refuses a target past the row's 0.1.
     - ``make targets-study`` refuses the 1.5 pF target with ratios of
       0.970 to 1.041 at all six corners (Sizing datasheet, section 5).
       For the committed sizing the check gives 3.16e-3 at ss_cold and
       -40 C against 3.20e-3 from ``signoff run``. Unit tests cover a ratio
       just past 0.1 in both orders and a ratio that is not a number.
   * - trial 3
     - The trim table and the X source that the solver chose did not reach
       the views, and a 12 uH sizing with the stale table missed 13.5 uH
       at ss_cold.
     - medium
     - ``make sizing`` rewrites the trim table and the views, and ``size``
       writes the X source into the block's file.
     - The rebuilt check of ``signoff run`` compares the committed sizing
       files, trim table and views with fresh ones.
   * - L1
     - The sizing closed its loop on the schematic, so the drawn block
       landed 31 % above it (12.49 against 9.49 uH at tt and 27 C) and
       row inductance_5mhz missed 13.5 uH at 125 C at four corners, by up
       to 14.39 uH. With the devices kept, the block's L moved by only
       about half of the core's share, so more current could not close
       the gap within the X source's 64 fingers.
     - high
     - ``make layout-load`` sums the extraction's wiring onto the
       schematic's nets, and the closing check places it with the drawn
       diffusion and draws C1 so that the block with its load lands on
       11 uH (Sizing datasheet, sections 1 and 3).
     - On the first floorplan the schematic with the load gave 12.497 uH
       at tt and 27 C against 12.492 uH extracted, 14.34 against 14.39 uH
       at ss_cold and 125 C and 10.76 against 10.69 uH at ff_hot and
       -40 C. Unit tests cover the load's sums, a node of no net, a
       garbled or missing extraction, the diffusion of the drawn columns
       and the drawn C1's steps. The sign-off rows after extraction are in
       the active_inductor datasheet, section 12.
   * - L2
     - A smaller C1 brings the drawn block nearer its ringing. With Rz
       kept at 11 um beside C1 of 1.585 pF, 0.9 times that C1 rang at
       ss_passives_low and -40 C (ratio 0.124), and the triangle's
       inductance there fell 13 % below the ac bench's at 1 MHz, because
       the self-resonance near 20 MHz had little damping.
     - high
     - Rz is drawn to hold Rz C1 of the sized pair, in res_high_po_0p69 so
       that it fits the sink row, and the drawn target is 11 uH rather than
       9.5 uH, which would need C1 of about 1.05 pF, where the block rings.
     - ``make drawn-c1-study`` gives the ring ratio and the triangle
       against C1 and Rz (Sizing datasheet, section 3). On the committed
       sizing the block still settles at 0.85 times the drawn C1 and rings
       at 0.75 times it. The triangle check (worst -2.57 %) and the kick
       rows of sign-off judge the drawn block.
   * - L3
     - block_vcm_supply_gain rises from 0.036 on the schematic to 0.059 to
       0.070 after extraction. A capacitor from VBP to VDD cannot hold it,
       and a larger CVCM broke the port kick of the bench that started
       from a VDD ramp.
     - medium
     - MSR's gate is fed from VBP through RSR, 8.3 um of
       res_xhigh_po_0p35, because the study's 16 um of res_xhigh_po_0p69
       does not fit beside MSR. The pfet rows keep VDD over the gates with
       drain tracks of 0.5 um, and CVCM is widened to 50 by 40 um. Shields
       on the trunks were not drawn, because the coupling that is left lies
       at the sources' gate fingers.
     - The supply bench after extraction gives 0.0257 to 0.0366 in
       local-419c0c6, against 0.0553 to 0.0666 in local-219b2d6
       (active_inductor datasheet, section 12), and the row has left
       ``signoff/pending``.
   * - D1
     - The datasheets named no port termination for stability, and called
       the trim binary-weighted with steps from the ideal law.
     - low
     - The datasheets name the termination and withdraw the weights and
       steps.
     - Documents only, no run.
