Budget
======

CI may run on a machine with 2 cores, so each stage is planned for 2 cores and 60 minutes in all. ``.ci/run`` prints a line ``stage NAME: N s`` for each stage, and this page keeps the measured figures beside the plan.

.. list-table:: Step 1, measured on a clean clone of commit 0f5c498 on an 8-core machine
   :header-rows: 1

   * - Stage
     - What runs
     - Planned core-minutes
     - Measured (s)
   * - ci-install
     - pip install of the package and its test extras
     - part of 8
     - 6
   * - make
     - device library through KLayout, ``pr9t`` layout, rendered schematic, ``signoff extract``
     - part of 8
     - 9
   * - pytest
     - 53 tests, one leak bench run at tt
     - part of 8
     - 8
   * - signoff
     - lock, DRC, LVS and extraction of ``pr9t``, ``cell_ratio`` at 15 corner and temperature points
     - 10 for layout, 5 for the cell rows
     - 7

The whole of ``.ci/run`` took about half a minute. The later steps bring the array, the read benches and the pattern runs, which hold most of the 86 planned core-minutes.
