Design review
=============

Before any block was drawn, the plan of the reference and the bias bank went through a design review against the requirements and the locked limits, by reading, hand calculation and a few short ngspice runs of the kit's models. Each finding below gives the case that failed, how serious it is, what the plan now does about it, and the test or run that shows it is handled. Where the part that covers a finding is not built yet, the entry names that part by its place in the build order, and the finding stays open on signoff/pending under that part's rows.

The build order is: (1) the npn13G2 array and the p+ ring, (2) the sizing code and the reference schematic, (3) the trim ladders and the calibration routine, (4) the MOS and rppd primitives with the own checks, (5) the reference layout with its faults, (6) corners, mismatch and crossings on the extracted reference, (7) the bias bank, (8) symbol, LEF, Verilog-A model and datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Start-up settling measured against the final VREF of the same transient. With the pull-down removed the core stays near 0 V, the 1% band is nanovolts wide and the row reads 0 us, so the fault passes. A core stuck at 0.3 V also settles, and the 1 ms ramp gives a negative time.
     - blocker
     - Settling is judged against the running VREF from a plain operating point of the same corner, sample and codes, which must lie within 10% of 0.800 V. The time is clamped at 0, and a VREF that never enters the band reads the length of the transient.
     - benches/startup.sp (part 2): the running value from a plain operating point, the 10% check, clamping and the transient length, with stand-in tests in tests/test_benches.py; rows startup_ramp_10us, startup_ramp_1ms and startup_zero_state and their _mc rows, met on the schematic. Fault startup_pulldown_removed (part 5) is still pending
   * - 2
     - The core has low-current states at about 40% (tt) to 56% (ss_cold) of nominal, where an offset or mirror error of the wrong sign holds it. A start-up that lets go below 50% leaves VREF at 0.2 V to 0.4 V in about half of the samples.
     - serious
     - The pull-down stays on until the core passes about 70% of nominal at every corner, and turns fully off at ff_hot and 3.6 V. R1a may be drawn about 3% above R1b.
     - R1a drawn 3% above R1b, and benches/release.sp, which reads the release point at 72.1% (tt), 70.8% (ss_cold) and 65.1% (ff_hot) of the running current with the 4 + 32 npn pair, and 62.7% to 72.4% over 40 samples at ss_cold and at ff_hot (``signoff sim``, outside CI); startup_zero_state_mc and startup_off_mc met on the schematic (part 2). The ss_cold crossing run (part 6) is still pending
   * - 3
     - Under a layout fault only nets labelled in the top cell can be reached. An initial condition on an unlabelled gate line is dropped with a warning, the transient starts from the running state, and the fault passes.
     - serious
     - Every net the start-up bench forces or probes is labelled on metal in the top cell, and the bench checks at time zero that the gate line starts within 10 mV of VDD.
     - benches/startup.sp checks that the gate line starts within 10 mV of VDD and that VREF starts below 10% of the running value, with a stand-in test; tests/test_bandgap_schematic.py checks that pgate, pcas, sense, kick, a and tap are named nets of the schematic (part 2). signoff's faults check on the layout (part 5) is still pending
   * - 4
     - TC, line regulation and IZTC TC came only from the calibration command. A line figure in V/V, or a box TC divided by twice the nominal, would pass unseen.
     - serious
     - fixed_code measures VREF, box TC and line regulation with .meas at fixed codes, trimmed prints the same at the same codes, and a test holds each pair within 5% at tt. A test compares the ratio choice with a search over all eight codes.
     - benches/fixed_code.sp (part 2) and tests/test_calibration_runs.py (part 3), which holds trimmed against fixed_code at tt at codes 16 and 4 within 5% on VREF, box TC, line regulation and IZTC box TC, and compares the ratio choice with a search over all eight codes at seeds 1, 2, 3 and 6. Seed 2 was a listed miss (a near tie of 0.9 ppm/C) until the gate-drive change, after which all four seeds agree with the search; none of the four reaches an end code any more, which is the listed miss avegap:miss:brute_force_end_code, and seed 24 (code 7) was added for that path. In the signoff run the tt calibration chose codes 16 and 4, and trimmed and fixed_code read 3.3238 and 3.3244 ppm/C, 0.0060572 mV/V each, and 30.922 and 30.917 ppm/C
   * - 5
     - With R2 in plain rppd, IZTC = VREF/R2 drifts by about -180 ppm/C once VREF is flat, so it is not a zero-TC current.
     - serious
     - R2 is rppd with a series rhigh part of about 7%, sized from the kit's tc1 values so that R2 has no first-order TC.
     - avegap.sizing sets the rhigh fraction (0.0688) from the kit's tc1 values, and benches/fixed_code.sp measures the box TC of the IZTC pin current, 23 to 38 ppm/C at the mid codes (part 2). After calibration the iztc_tc row reads 24.4 to 37.4 ppm/C over the three corners (30.9 at tt), met on the schematic (part 3)
   * - 6
     - The sourcing outputs of the bias bank pass two mirrors. At 450 um2 NMOS and 180 um2 PMOS their 3 sigma is the whole 2% limit.
     - serious
     - The devices that every output shares are drawn at four times the unit area, which brings the sourcing path to about 1.3%.
     - bank bench, src*_error_mc (part 7)
   * - 7
     - CI had no time budget, and on 2 cores the runs reached 50 to 75 minutes.
     - serious
     - Each bench has a budget, the 32 magnitude taps are read from one operating point, faults rebuild only what they touch, and no cell is signed off twice.
     - .ci/run prints the time of each part; the CI timing table in doc/ (part 1, kept current by each part)
   * - 8
     - The Verilog-A model had no process input, and process alone moves VREF by about 0.4% at the extreme corners.
     - serious
     - The model takes the process corner as an input, is fitted at all three corners, and has a fit residual of at most 0.25%.
     - model bench (part 8)
   * - 9
     - A ratio trim range of 12% covers only about 2.3 sigma of the npn spread, so about half of all 40-sample draws hold a sample past an end code.
     - minor
     - The range is 16%, about 3 sigma of all linear errors, with a step of about 4.6%, and the box is then about 31 ppm/C.
     - avegap.sizing sets the ratio step from 3 sigma of the npn spread and the op-amp offset drift plus the shifts of the flattest code over the corners, 2.257% with the 4 + 32 npn pair (T1 below), and places the nominal design on code 4 (part 3). tc_mc is met on the schematic: the 40 samples calibrate to a median box of 9.14 ppm/C and a highest of 18.37 ppm/C, with ratio codes 2 to 6 and no end code. With the 1 + 8 pair and a step of 4.314% they gave 17.52 and 37.26 ppm/C, with one sample at code 7
   * - 10
     - The clamped settling times and kick_gate_v are correctly near zero, and signoff refuses a figure that seems to lack its unit's prefix.
     - minor
     - The startup bench lists those figures in as_printed.
     - the as_printed list of the startup and mirror benches in signoff/bandgap_ref.toml (part 2)

The review also found these sound: the operating point and saturation of every device at the three corners, the PMOS input range of the op-amp, the loop polarity at every ratio code, the sensed-tap trim and its DNL, the tap trees and their leakage at 125 C, the distribution mirror sizes, the supply current, the magnitude trim range, the npn_dvbe window, the area estimate and the calibration resolution. Three notes were taken into the plan: ngspice keeps a mismatch sample across a reset only with ``.option seed``, the narrowed op-amp device must change its merged width by more than 1% for LVS to see it, and the calibration must exit 0 and print end codes on a broken chip.

The npn_dvbe window was checked in part 1: the npn_array bench gives 1.0123 to 1.0407 on the extracted arrays at the three corners (``signoff run signoff/primitives.toml``).

Second review
-------------

A second reading of the plan and the specification found the three cases below. Nothing was simulated for them, because none of the parts they concern is built yet. Each held for the plan as written, so each rule now stands in the description of its open row on signoff/pending, and the part that builds it must carry the case as a row or a test.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The crossing runs used only each block's shortest bench, never startup. At ff, -40 C and 3.0 V the low-current region reaches about 60% of nominal, so a start-up that lets go at 55% leaves some samples dead, and supply, the shortest bench, passes a dead core at almost no current. A pull-down left partly on at ff with wcs resistors is also unseen, since only startup prints kick_gate_v.
     - serious
     - For bandgap_ref, the startup bench runs at every listed crossing, with the 40 samples at the cold ones, and is held to the locked start-up and kick_gate_v limits.
     - not built yet: crossing runs (part 6), pending row avegap:study:crossings
   * - S2
     - The Verilog-A model was fitted at the three corners only, where process, temperature and supply change together. A model that keeps one VREF table per process and ignores temperature fits every word there and passes the 0.5% row, yet shows a flat line when you sweep tt from -40 C to 125 C at an end ratio code, where the real VREF moves by about 28 mV.
     - serious
     - Each process is fitted at several temperatures and supplies across the full ranges, and a row of the project holds the model to 0.5% at points off the three corners, such as tt at -40 C and 125 C.
     - not built yet: model bench (part 8), pending row avegap:view:veriloga
   * - S3
     - Only the calibration command reports iztc_tc_ppm, and no second simulation checks it. A routine that takes IZTC as VREF over a constant R2 prints about 31 ppm/C even when the rhigh part of R2 is missing and the real current drifts by about -180 ppm/C.
     - serious
     - fixed_code also measures the box TC of the current through the IZTC pin, and a test holds trimmed's iztc_tc_ppm within 5% of it at the same codes.
     - benches/fixed_code.sp measures the box TC of the IZTC pin current (part 2), and tests/test_calibration_runs.py holds trimmed's iztc_tc_ppm within 5% of it at the same codes (part 3)

Layout probe of the npn array
-----------------------------

A probe of the signed-off npn13G2 array tried each case below on a copy of the project. Cases 1 to 4 passed every test and check of that time. Each is now kept as a patch under tests/faults that a test applies to a copy, and the project without the patch passes the same test. The figures are from ``pytest tests/test_layout_faults.py tests/test_checks.py tests/test_parallel_build.py`` and from ``signoff run signoff/primitives.toml`` (SIGNOFF PASS, with guard_ring_open caught).

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Failing case
     - Covered by
   * - P1
     - Q1 wired to a corner unit and the centre unit wired into Q2. The centroid test read the generator's own list of units, and LVS cannot see where a device sits.
     - ``python3 -m avegap.checks npn-array`` traces C1, B1, E1, C2, B2 and E2 from the port labels through the drawn metal and vias to the emitter windows and unit contacts, and computes the centroids from that. tests/faults/corner_wired_as_q1.patch reads 10990.6 nm apart; the centroid test in tests/test_npn_array.py uses the same trace.
   * - P2
     - A centre unit drawn with 0.92 um emitters passes LVS, which compares the npn13G2 emitter count only.
     - The same check holds every unit's windows to the kit symbol's 0.07 by 0.9 um and the schematic's emitter count. tests/faults/long_centre_emitter.patch is caught. signoff's LVS still matches that copy (extracted we=0.92u), so the row avegap:tool:npn_emitter_size stays open.
   * - P3
     - Two builds at once collide on the fixed file names that the kit's PCell loader writes into the temporary folder, and the loader's sys.exit escapes as a bare exit.
     - Each build process gets its own temporary folder before the library loads, and a SystemExit becomes a KitError that names the loader's file. tests/test_parallel_build.py runs four builds at once, five times, and a build with the fixed names blocked; tests/faults/shared_tmpdir.patch makes the blocked build fail.
   * - P4
     - The p+ ring cut open by 1 um in Activ and Metal1 passes every check.
     - ``python3 -m avegap.checks guard-rings``, run by ``make checks`` on every built layout, and the [[fault]] guard_ring_open in signoff/primitives.toml. tests/test_checks.py covers a closed ring, a one-grid-step cut in Activ and in Metal1, the contact gap at and one step past 0.56 um, a ring on VDD or on no net, a unit outside the ring, two rings with either one open, and a missing or garbled file.
   * - P5
     - The pending row for the substrate-tie distance said that no measurement was written, while a unit test measured the array.
     - Withdrawn by the third review's repairs. signoff's DRC runs the kit's latch-up rule LU.b on every primitive, so the unit test and the row were removed.
   * - P6
     - ``ny = 2`` or ``parameters = 3`` in a case file ended in a TypeError that did not name the file, and schematics/npn_array.py wrote Nx=1 for nx = 1.5.
     - avegap.build refuses both with a message that names the file and the parameter, and schematics/npn_array.py reads the case through the same code (tests in tests/test_build.py and tests/test_schematics.py).
   * - P7
     - npn_dvbe reads the same on the schematic and the extracted cells, because the npn13G2 wiring is extracted without resistance.
     - README gives the emitter path resistance (13.93 Ohm for Q1 against 5.02 Ohm for the Q2 group in npn_array_nx1) and its dVbe error (+9.3 uV, 169 ppm), computed piece by piece from the drawn dimensions and by a script outside the project.
   * - P8
     - .ci/run printed signoff/pending twice.
     - .ci/run calls ``make test SHOW_PENDING=no`` and prints the list once at its end.
   * - P9
     - The array was signed off in two sizes.
     - tests/cases/npn_array_nx4.toml adds a third, signed off with the others (DRC, LVS, npn_dvbe 1.0121 to 1.0409).

Gate-drive review
-----------------

Before the single-stage gate drive and the degenerated mirror units went into the schematic, a reviewer who saw only the plan, the specification, the change's description and the netlists before and after read them and ran its own ngspice decks on the kit's models, outside the project. It reported no blocker. Its netlist was an earlier version of the change (NMOS diodes 32 um by 64 um, a 56 um capacitor and MPC 1 um by 50 um). The table gives each finding and what the schematic does about it now. The figures in the last column are from ``signoff run signoff/bandgap_ref.toml`` on the schematic and from ``python3 benches/gate_drive_study.py``, both on the committed netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The change's table of figures came from a scratch netlist with 1 um wide degeneration resistors and MPC 1 um by 80 um. On the proposed netlist the loop gain at 1 Hz was 56 to 57 dB, not 59 to 64 dB, and the PSRR at 100 kHz and 1 MHz about 39 dB, not 41 to 43 dB.
     - serious
     - Every figure now comes from the committed netlist.
     - doc/gate_drive_study.rst (its last rows run build/netlists/bandgap_ref.spice) and the signoff run's psrr_100khz and psrr_1mhz rows
   * - G2
     - The block's area grows from about 20,000 um2 to about 46,000 um2 before the npn array and routing, against the 40,000 um2 goal. The capacitor could be a cap_cmim over the mirror bank, and the NMOS diodes could be smaller for about 1 uV more noise.
     - serious
     - The NMOS diodes went from 32 um by 64 um to 24 um by 48 um and the capacitor from 56 um to 48 um a side, for 0.9 uV more noise at ff_hot. The block stays over its area goal. Moving the gate-line capacitor to cap_cmim over the mirror bank is left to the layout.
     - ``python3 -m avegap.area`` (27,800 um2 before, 65,700 um2 after, with its spacing factors) and the avegap:stretch:area row
   * - G3
     - pcas collapses to 0.17 V at ss with wcs at 125 C and 3.0 V, and at ff with bcs at 125 C and 3.0 V, where MNC leaves saturation, because MPC (1 um by 50 um) does not track the degenerated units.
     - serious
     - MPC is now a unit under its own degeneration resistor with 150 kOhm more (450 kOhm), fed by MNC at 2.5 uA (MND and MNC 16 um by 8 um). pcas now follows the units' drop.
     - At tt, ss_cold, ff_hot and six crossings, each unit sits 0.20 V to 0.25 V above its saturation voltage and MNC 0.10 V to 0.82 V (operating points on the nominal models, outside CI)
   * - G4
     - Start-up transients with IZTC held at 1 V while VDD is still below 1 V stopped with "timestep too small" in 4 of about 110 runs, in the reviewer's own bench. The landed netlist stops the same way.
     - serious (bench, before the change too)
     - Not changed. The project's startup bench ramps the supply with the same 1 V load and met every limit over 40 samples at ss_cold with signoff's seeds and with seed 1225.
     - avegap:study:crossings, which holds the crossing runs that are still to be made
   * - G5
     - The start-up's release point reads 88.9% at ss with bcs and -40 C, and 52.6% at ff with wcs and 125 C, against 60% to 85%. Over 40 samples at ff_hot it reads 62.0% to 69.0%. The landed netlist gives 88.4% and 51.8% at the same crossings.
     - serious (before the change too)
     - Not changed. The rhigh part of the sense resistor does not track R1 across the passive corners. The fix (an rppd-only sense resistor or a Vbe-like threshold) belongs to the start-up's own repair.
     - the startup_release row at the three corners (65.1% to 72.1%); avegap:study:crossings
   * - G6
     - The tail cascodes MCT and MCT2 had 0.08 V above saturation at ss_cold and at ff with bcs and -40 C, and were in triode at ss with bcs and -40 C.
     - serious
     - The tail cascodes were removed. MT and MT2 drive the tail directly.
     - MT sits at least 0.40 V above saturation at every corner and crossing above; psrr 53.4 to 54.4 dB
   * - G7
     - The trim switch gates, driven from VDD, are the largest remaining supply path: with the trim logic on a quiet rail the PSRR rises from 54 to 72 dB at 10 kHz.
     - minor
     - Not changed. The psrr bench keeps the trim pins on VDD, the realistic case. A quiet rail for the trim logic is a choice for the user.
     - the psrr row, 53.4 dB or more at every corner
   * - G8
     - The input pair sits only 57 mV above saturation at ff_hot, and the 4 + 32 npn pair of the plan will lower Vbe by about 36 mV more.
     - minor
     - With the 4 + 32 pair the NMOS diodes and their copies went from 24 um by 48 um to 48 um by 48 um, which lowers their gate voltage by about 0.13 V. Their length is unchanged, and the drain flicker noise of a long device in strong inversion goes as the inverse square of its length, so the widening leaves it about where it was.
     - Operating points on the nominal models, outside CI: the pair's source-drain voltage less its saturation voltage is 138 mV at ff_hot and 84 mV at sf with bcs, 125 C and 3.6 V, the least of eight corners and crossings (tt, ss_cold, ff_hot, sf with bcs or wcs, fs with bcs, ss with bcs, ff with wcs). With the 24 um diodes and the 4 + 32 pair these read 10 mV and -46 mV. The signoff run gives noise 18.31 uV at ff_hot (19.03 uV with the 24 um diodes) and a phase margin of 62.09 deg at ss_cold (66.19 deg)
   * - G9
     - The mirror poles of the op-amp put the loop phase at -160 to -173 deg at 100 kHz, with a gain margin of 14 to 16 dB.
     - minor
     - Not changed. Phase margin and settling are to be run again on the extracted netlist.
     - the stability row, 64.1 deg or more
   * - G10
     - The return ratio at pgate with the inputs held leaves the tail and cascode-bias paths closed. A Tian probe at pgate agreed within 2 deg.
     - minor
     - Not changed.
     - the reviewer's Tian probe
   * - G11
     - The op-amp's own mirrors carry 35% of the noise power, and MSH carried 1.39 uA against MS's 2.50 uA, not half.
     - minor
     - The hand estimate counts the op-amp's mirrors. MSH is now half a unit (8 um by 16 um) over twice the resistor.
     - tests/test_noise_estimate.py (second case 14.74 uV against the bench's 14.89 uV); tests/test_startup_current.py (MSH 1.25 uA against 4.05 uA in all at tt)

Third review
------------

When the plan moved the reference to an npn pair of 4 + 32 units in a 6x6 array, one reviewer read the change against the specification and ran short ngspice checks on the schematic of that time with a 36-unit pair that was not yet re-sized. It found no serious fault. The table gives the four findings and what covers each now. The signoff figures are from ``signoff run signoff/bandgap_ref.toml`` on the re-sized schematic (SIGNOFF OPEN, only rows of the locked list pending) and from ``signoff run signoff/primitives.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The ratio trim range was 3 sigma of the npn spread and the whole op-amp offset plus the npn corner shift of dVbe. That corner term is near zero, a constant offset moves the magnitude code and not the ratio code, and what moves the flattest ratio code over the corners is Vbe and the resistor TC. For 4 + 32 the old rule gave about 7.8% with the side above code 4 reaching only +6.7%.
     - moderate
     - avegap.sizing measures the flattest PTAT share of its ideal core at the wcs and bcs passive and npn corners (+0.26% and -0.89% against typ) and the drift of the op-amp offset from -40 C to 125 C from gm/Id of the op-amp's devices (0.07% of dVbe, 1 sigma). Each side of the range covers 3 sigma of the npn term and the drift (7.66%) plus the shifts that point its way, and the step is the larger of the two sides over its codes: +7.9% over 3.5 steps and -8.5% over 4.5 steps give 2.257%. The npn term now takes the simulated slope of Vbe against ln I, which carries the model's nf.
     - tests/test_sizing.py holds the npn term to 10% a unit by hand for 4 + 32 and 1 + 8, the sides and the step with unequal shifts in both orders, the drift and the flattest share on hand values. tests/test_calibration_runs.py reads the schematic's flattest ratio code at ss_cold and ff_hot, +0.19% and -0.81% against the sizing's +0.26% and -0.89%. In the signoff run the calibrated box over the 40 samples is 18.37 ppm/C at worst and 9.14 ppm/C in the median, with ratio codes 2 to 6 and no end code
   * - T2
     - Code and tests found Q1 and Q2 by instance name (XQ1, XQ2A to XQ2H) and counted 8 units. A Q1 unit that kept the name XQ1 would make the noise estimate read Q1's emitter resistance four times high and flip the sign of its divisor.
     - moderate
     - The unit counts are parameters of the sizing (``--q1-units``, ``--q2-units``) and are written into the sizing file, which the schematic script reads. Every test finds each group from its collector and base nets.
     - tests/spice_header.py (npn_group, with its own test of a misnamed unit), used by tests/test_bandgap_schematic.py, tests/test_noise_estimate.py, tests/test_selft_default.py and tests/test_bandgap_sheet.py; the npn-array check reads the groups from the C1 and C2 nets of the array's netlist
   * - T3
     - Nothing measured the drawn dVbe of the 6x6 array. The npn_dvbe bench and the emitter-resistance table covered the 3x3 cells only.
     - minor
     - The 6x6 array is a cell of the primitives configuration with its own npn_dvbe instance and a row in the emitter-path table.
     - npn_array_6x6 clean in DRC and LVS, npn_dvbe 1.0234 (tt), 1.0121 (ss_cold) and 1.0414 (ff_hot); emitter paths 8.61 Ohm for Q1 against 4.41 Ohm for the Q2 group, +4.4 uV (benches/npn_emitter_paths.py, tests/test_emitter_paths.py)
   * - T4
     - The plan still gave 1 + 8 figures: the residual TC of the trim, the op-amp's input common mode and the operating point's Vbe.
     - minor
     - Reworded in the plan. The project's own figures come from the sizing and the signoff run of the re-sized schematic.
     - README (the sizing table: Vbe of Q1 631.7 mV at 1.121 uA; the op-amp's input common mode at Vbe of Q1)
