CI timing
=========

CI must finish within 60 minutes on a machine with 2 cores. ``.ci/run`` prints the time of each part as it runs, and this table keeps the latest measured figures beside the budget of the plan. Each figure names the run that made it. The runs were made on an 8-core machine of the same kind, one of them held to 2 cores with taskset.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Part
     - Budget
     - Measured
     - Run
   * - Install (pip, Debian packages already present)
     - none set
     - 5 s
     - ``bash .ci/run`` on a clean clone, empty HOME
   * - ``make all`` (sizing, trim ladder views, the reference's schematic, 22 primitive layouts and all netlists)
     - none set
     - 39 s
     - ``bash .ci/run`` on a clean clone, empty HOME, with the six resistor arrays
   * - Unit tests (615 tests and 5 listed misses, among them the calibration sessions with five brute-force seeds and a chip short of PTAT current, the corner shift at three corners, the 80 mismatch runs of the MOS benches, 40 seeds of bandgap_r0's ratio, the fault patches applied to copies, a whole sizing run, the noise estimates and the 2 ms ripple transient)
     - none set
     - 288 s
     - same run
   * - Own layout checks (``make checks``, 22 layouts)
     - none set
     - 3 s
     - same run
   * - npn_array bench, 3 corners, 3 cells
     - under 2 s each
     - 0.9 s for all runs
     - ``signoff run signoff/primitives.toml``, spec check, before the 6x6 array
   * - DRC, four npn array cells, twelve MOS cells and six resistor arrays
     - under 3 minutes for bandgap_ref
     - 11 s
     - ``bash .ci/run`` on a clean clone, empty HOME, with the six resistor arrays
   * - LVS and extraction, 22 cells, the MOS cells and resistor arrays with ``parasitics = "rc"``
     - under 3 minutes for bandgap_ref
     - 3 s and 5 s
     - same run, lvs and pex checks
   * - mos_mirror and mos_pair, 3 corners and 40 samples, six cells in each deck
     - under 2 s each
     - 42 s for the spec check in all, with the npn_array bench and the six ratio benches
     - same run, spec check
   * - ratio_rarray_1to1_n8, 3 corners and 40 samples, two ngspice runs each (the extracted cell and its schematic)
     - none set
     - 0.67 s to 0.71 s a run
     - three runs of the command in the folders that ``signoff run signoff/primitives.toml --only spec -j 2`` wrote, at tt and at tt sample 1, or at sample 1 alone where the bench has no corner row. The six ratio benches took 111 s together under ``signoff sim -j 2``
   * - ratio_rarray_1to1_n32, 3 corners and 40 samples, two ngspice runs each (the extracted cell and its schematic)
     - none set
     - 0.71 s to 0.74 s a run
     - same method
   * - ratio_rarray_34to33_n67, 3 corners and 40 samples, two ngspice runs each (the extracted cell and its schematic)
     - none set
     - 0.69 s to 0.74 s a run
     - same method
   * - ratio_bandgap_r1, 3 corners and 40 samples, two ngspice runs each (the extracted cell and its schematic)
     - none set
     - 0.71 s to 0.75 s a run
     - same method
   * - ratio_bandgap_r0, 3 corners and 40 samples, two ngspice runs each (the extracted cell and its schematic)
     - none set
     - 0.74 s a run
     - same method
   * - ratio_bandgap_r2, 3 corners and 40 samples, two ngspice runs each (the extracted cell and its schematic)
     - none set
     - 0.76 s a run
     - same method
   * - Faults (spacing_cut, guard_ring_open, q1_unit_wired_as_q2, pair_finger_gate_swapped, mirror_units_swapped, nwell_ring_open, resistor_unit_swapped)
     - under 10 minutes in all
     - 18 s
     - same run, faults check
   * - ``signoff run signoff/primitives.toml``
     - none set
     - 69 s (5 minutes 13 s of CPU time)
     - the command on its own on six cores (taskset -c 2-7), with the six resistor arrays
   * - ``python3 -m avegap.sizing`` (35 ngspice runs, 36 npn units in each core copy)
     - none set
     - 27 s
     - the command on its own, after the 4 + 32 npn pair
   * - xschem netlist of bandgap_ref
     - none set
     - under 1 s
     - ``make build/netlists/bandgap_ref.spice``
   * - supply, 9 runs at 3.6 V and 40 samples
     - under 2 s each
     - 0.17 s to 0.20 s a run
     - one ngspice run of the deck that ``signoff run signoff/bandgap_ref.toml`` wrote, at each corner
   * - startup, 3 corners and 40 samples, three transients each
     - under 20 s each
     - 7.1 s a run (ss_cold), the 1 ms ramp first and the running point from its end
     - one ngspice run of the deck that ``signoff run signoff/bandgap_ref.toml`` wrote, after the gate-drive change
   * - mirror, 3 corners and 40 samples
     - under 2 s each
     - 0.17 s to 0.44 s a run
     - one ngspice run of the deck that ``signoff run`` wrote, before the trim ladders
   * - stability, 3 corners
     - under 2 s each
     - 0.38 s a run (ss_cold), after the gate-drive change
     - same method as startup
   * - fixed_code, 3 corners
     - under 2 s each
     - 0.86 s a run (ss_cold)
     - same method as startup
   * - release (start-up release point), 3 corners
     - none set
     - 0.60 s to 0.84 s a run
     - before the trim ladders
   * - trim, 3 corners
     - under 2 s each
     - 3.4 s (tt) and 5.2 s (ss_cold) a run, over the budget: eight resets and temperature sweeps for the ratio codes and one sweep of the 32 magnitude codes
     - same method as startup
   * - trimmed, 3 corners and 40 samples, one ngspice session each
     - under 10 s each
     - 4.0 s at tt, about 4 s to 7 s a sample when eight run at once
     - ``python3 -m avegap.calibrate`` in the run folder that ``signoff run`` wrote; samples from runs outside signoff
   * - psrr (three frequencies) and noise, 3 corners
     - under 2 s each
     - 0.47 s and 0.33 s a run (ss_cold), after the gate-drive change
     - same method as startup
   * - open_trim_tap fault (netlist rebuild and the trim bench)
     - under 10 minutes for all faults
     - 14 s to 57 s, depending on the load from the other checks
     - faults check of ``signoff run signoff/bandgap_ref.toml``
   * - Unit tests of the calibration (tests/test_calibration_runs.py)
     - none set
     - about 2 minutes, most of it the brute-force search over five seeds and the continuous-ratio search
     - ``python3 -m pytest tests/test_calibration_runs.py``
   * - ``signoff run signoff/bandgap_ref.toml``, schematic only
     - none set
     - spec check 210 s, faults 47 s
     - ``bash .ci/run`` on a clean clone, empty HOME, after the 4 + 32 npn pair
   * - Whole ``bash .ci/run``
     - 60 minutes
     - 673 s, of which 338 s for ``make signoff`` on both configurations (596 s and 288 s before the resistor arrays)
     - ``bash .ci/run`` on a clean clone, empty HOME, with the six resistor arrays
   * - Whole ``bash .ci/run`` on 2 cores
     - 60 minutes
     - 1488 s: unit tests 419 s, ``make signoff`` 1025 s, of which the primitives' spec check took 151 s with the six ratio benches and the bandgap_ref spec check 800 s (1415 s before the resistor arrays, with 57 s for the primitives' spec check)
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, empty HOME, with the six resistor arrays

The reference's model bench and the bias bank's bench are added here when each is first written.
