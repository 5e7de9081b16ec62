CI timing
=========

CI must finish within 60 minutes on a machine with 2 cores. ``.ci/run`` prints the time of each part as it runs, and this table keeps the latest measured figures beside the budget of the plan. Each figure names the run that made it. The runs so far were made on an 8-core machine of the same kind, so expect up to about three times as long on 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Part
     - Budget
     - Measured
     - Run
   * - Install (pip, Debian packages already present)
     - none set
     - 7 s
     - ``bash .ci/run`` on a clean clone, empty HOME
   * - ``make all`` (two array layouts and netlists)
     - none set
     - 2 s
     - same run
   * - Unit tests (59 tests)
     - none set
     - 1 s
     - same run
   * - npn_array bench, 3 corners, 2 cells
     - under 2 s each
     - 0.9 s for all runs
     - ``signoff run signoff/primitives.toml``, spec check
   * - DRC, both array cells
     - under 3 minutes for bandgap_ref
     - 7.7 s
     - same run, drc check
   * - LVS and extraction, both array cells
     - under 3 minutes for bandgap_ref
     - 1.2 s
     - same run, lvs and pex checks
   * - Faults (spacing_cut)
     - under 10 minutes in all
     - 10.5 s
     - same run, faults check
   * - Whole ``bash .ci/run``
     - 60 minutes
     - 29 s
     - ``bash .ci/run`` on a clean clone, empty HOME

The reference's benches (trimmed, startup, supply, mirror, trim, fixed_code, stability, psrr, noise, model) and the bias bank's bench are added here when each is first written.
