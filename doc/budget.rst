Budget
======

CI may run on a machine with 2 cores, so each stage is planned for 2 cores and 60 minutes in all, which is 120 core-minutes. ``.ci/run`` prints a line ``stage NAME: N s`` for each stage, and this page keeps the measured figures beside the plan.

.. list-table:: Measured by ``.ci/run`` on a clean clone of commit 814c24f, on an 8-core machine
   :header-rows: 1

   * - Stage
     - What runs
     - Planned core-minutes
     - Wall time (s)
   * - ci-install
     - pip install of the package and its test extras
     - part of 8
     - 5
   * - make
     - device library through KLayout, ``pr9t`` layout, rendered schematic, ``signoff extract``
     - part of 8
     - 9
   * - pytest
     - 74 tests, among them one leak bench run and three write bench runs
     - part of 8
     - 18
   * - signoff
     - lock, DRC, LVS and extraction of ``pr9t``; ``cell_ratio`` at 15 points, ``hold_snm`` at 5, ``write_trip`` at 9 and ``write_gate_voltage`` at 15; the ``wide_balancer_cell`` fault
     - 10 for layout, 5 for the cell rows, part of 20 for faults
     - 43

A local ``signoff run`` of the same tree took 36 s of wall time and 230 s of processor time, so the signoff stage needs about 4 core-minutes and should take two to three minutes on 2 cores. The whole of ``.ci/run`` took 75 s here. The later steps bring the array, the read benches and the pattern runs, which hold most of the 86 planned core-minutes.

``tests/test_sizing.py`` adds 28 tests to the pytest stage. Locally ``python3 -m pytest -q tests/test_sizing.py`` takes 2.5 s of wall time and 3.7 s of processor time, with four standby runs, one leak bench run through ``signoff sim``, and one operating point and one transient of the read device. The sizing code itself is not part of CI. A run of ``python3 -m jabtile.sizing pr9t`` takes about 15 s of wall time and 30 s of processor time on three workers.

Steps 3 to 5
------------

Steps 3 to 5 add three cells, the pair's spread row, the write through the extracted row driver and the offset rows over 40 mismatch samples. We measured each new signoff item in a local run of ``signoff run signoff/array8x8.toml`` on an 8-core machine with helpers running beside it, so the times are upper figures.

.. list-table:: Measured in local ``signoff sim`` and ``signoff run`` runs
   :header-rows: 1

   * - Item
     - Runs
     - Processor time
   * - ``write`` with the search, through the driver and a row of ten cells, both row patterns
     - 9 (ss, sf, fs at three temperatures)
     - about 70 s a run, 11 core-minutes
   * - ``write`` at the rails only, for ``write_gate_voltage`` and ``wl_boost``
     - 15
     - about 8 s a run, 2 core-minutes
   * - ``offset``, 11 decisions and one kickback transient a sample (two hold transients of 0.78 ns came later)
     - 200 at five corners and 80 at ss, -40 °C
     - about 3 s a run, 14 core-minutes
   * - ``pair_leak``
     - 15
     - under 1 core-minute
   * - faults ``half_boost`` (``wl_boost`` again), ``half_sense_offset_left`` and ``_right`` (one offset row each)
     - 15, 200 and 200
     - about 22 core-minutes

That is about 50 core-minutes more than the steps 1 and 2 measured, against the 6 planned for the offset row and 5 for the cell rows. The write search through the driver costs most of the overrun that the plan did not foresee, and the offset rows cost twice their plan, because each sample takes 12 transients of 2 ns at a 5 ps step, and a coarser step moved the offset by 0.6 mV. With the later steps still to come, the 120 core-minutes on 2 cores no longer hold. The pattern and swing benches are the largest planned items, and the next step should measure them before committing to 40 samples at every corner.

``.ci/run`` on a clean clone of commit 0ba273f, on an 8-core machine, took 17 min 11 s in all. Its stages were ci-install 5 s, install 6 s, make 21 s, pytest 55 s (255 tests) and signoff 950 s, of which spec took 229 s and faults 720 s. That run used 51 core-minutes of processor time, against 4 in the run of 814c24f. On 2 cores the signoff stage would take about 25 minutes.

The mirrored sense amplifier and the wider pair keep the same number of runs. A local ``signoff run signoff/array8x8.toml`` on commit d3a5977 took 16 min 53 s of wall time and 58 core-minutes of processor time, with spec at 242 s and faults at 770 s. The faults stage, which runs one offset row over 40 samples at five corners for each pair fault, is the longest. On 2 cores the signoff stage would take about 29 minutes.

``.ci/run`` on a clean clone of commit f78bb1e, on an 8-core machine, took 19 min 10 s in all. Its stages were ci-install 6 s, install 5 s, make 17 s, pytest 45 s (273 tests) and signoff 1082 s, of which spec took 226 s and faults 855 s.

``.ci/run`` on a clean clone of commit 4ca523e, on an 8-core machine, took 18 min 21 s in all. Its stages were ci-install 4 s, install 4 s, make 14 s, pytest 70 s (276 tests and one expected failure) and signoff 1013 s, of which spec took 224 s and faults 788 s. The offset bench there runs two hold transients of 0.78 ns a sample beyond the earlier run, and the spec stage stayed where it was.
