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
       (about 2.8 kOhm, active_inductor datasheet, section 7). The row
       stability_port is then met on the schematic, ring ratio at most
       0.0127. The fault series_resistor_removed, which returns C1 to V2
       directly, is caught by that row. The pole check of ``make
       model-check`` runs the core with an ideal level shift, not the
       block, and finds a right-half-plane pair near 47 and 56 MHz at tt and
       ss_cold for every Rz tried (Impedance model datasheet, section 3),
       listed under ``review:check:stability_poles``. The ladder's kick row
       is not covered yet (``spoolsizer:spec:stability_ladder*``), nor the
       block's own pole check.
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
       (least 0.331 V, at sf and 125 C), with the level shift as the Vgs of
       the block's diode shifter. Its unit tests put 0.299 V and 0.301 V on
       either side of the limit. The block's phase row is met on the
       schematic, least 70.7 degrees (active_inductor datasheet, section
       4); it stays listed only because the block has no layout.
   * - R3
     - A beta multiplier without start-up passes every bench that starts from
       an operating point, yet a VDD ramp leaves it at 4.7 pA.
     - high
     - Locked row startup_current after a ramp with no operating point, the
       triangle bench from a ramp, fault startup_removed.
     - The fault startup_removed is caught by the row bias_startup, and the
       block's startup_current row, run from a VDD ramp with no operating
       point, is met on the schematic (least 242.8 uA against 50 uA). The
       triangle bench is not built yet
       (``spoolsizer:spec:triangle_inductance*``).
   * - R4
     - Halving C in the sizing input is re-solved away, and a trim that
       calibrates L pulls a halved cell capacitor back.
     - medium
     - The trim calibrates the bias current against the resistor, and the
       fault halves the MimCap area in the cell after the sizing.
     - The trim calibrates the bias against the replica resistor only. The
       fault halved_capacitor halves C1's length in the core's generator
       after the sizing, and the inductance row, met without it (8.65 to
       11.73 uH), fails with it; sign-off reports it caught.
   * - R5
     - The triangle bench's 0.8 mV step is near the simulator's tolerance,
       and a zero-width PULSE triangle becomes a sawtooth in ngspice 45.
     - medium
     - reltol near 1e-6 and a 1 ns step in that deck, a non-zero pulse width,
       both slopes' di/dt held within 1 % of 40 A/s, a cross-check against
       the ac inductance within 5 %.
     - Not covered yet (``spoolsizer:spec:triangle_inductance*`` and
       ``review:check:triangle_against_ac``).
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
       library declares on the resistor's body.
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
       three faults of ``signoff run`` took 230 s. It will grow with the
       ladder's benches and the layout.
   * - R10
     - A VCM placed for equal margin to both rails moves by half of any
       supply change, which leaves the ladder 6.1 dB of rejection at 1 MHz
       against 26 dB.
     - high
     - The VCM replica is referenced to VSS, so a change of VDD falls on the
       PMOS sources' margin. The supply bench prints dVCM/dVDD.
     - The supply bench prints dVCM/dVDD at 1 MHz for the project's row
       block_vcm_supply_gain. The replica's source is 8 um long and a 40 um
       square MIM shunts VCM to VSS, which gives 0.029 to 0.035 against at
       most 0.05 on the schematic (active_inductor datasheet, section 4).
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
       3 kOhm (ring ratio at most 0.0127). The block is on the schematic
       only (``spoolsizer:spec:stability_port*``), and its pole check is not
       written yet (``review:check:stability_poles``).
   * - R12
     - The cold headroom corner is fs, not ss: at -40 C and 1.71 V with gm
       held, 0.188 V is left to each of the PMOS source and the NMOS sink.
     - low
     - fs at -40 C and 1.71 V joins the crossings, and sources and sinks
       stay saturated at a Vds of 0.18 V.
     - The sizing solver judges the stack at fs, -40 C and 1.71 V among
       its crossings (least 0.202 V to each side), and sizes the PMOS
       source on X for 2 ID / gm within 0.9 of 0.18 V at every corner. In
       the block, the port sources keep at least 0.25 V and the X sources
       0.39 V, but the Y sinks keep less than 0.18 V at 8 of 15 points
       (least 0.137 V at ff_hot and -40 C, 0.146 V at fs and -40 C), a
       trade against the kick and VCM rows that the active_inductor
       datasheet, section 5, records. The rows hold at those points.
   * - probe 1
     - At a fixed 45 uA the core's gm falls by 1.5 from -40 to 125 C, so L
       rises by 2.15 and misses 13.5 uH at every 125 C point.
     - high
     - Constant-gm bias, which holds gm and lets the current rise.
     - The row bias_gm of ``signoff run`` holds gm of a replica core device
       within 0.958 to 1.076 of its design value at every locked corner at
       -40, 27 and 125 C, on the schematic (constant_gm_bias datasheet,
       section 5).
   * - probe 2
     - ngspice 45 drops the combined library's TC on the body of
       res_xhigh_po, so sign-off simulates a flat resistor.
     - medium
     - A composite bias resistor with res_generic_nd, balanced between the
       two libraries, and a study with libs.tech/ngspice.
     - ``make bias-study`` gives bias_gm of 0.919 to 1.031 with the TC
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
       shows, and holds (2.1) within 1 % (Sizing datasheet, section 3). The
       model check agrees with ngspice within 0.22 % (Impedance model
       datasheet, section 2).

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
