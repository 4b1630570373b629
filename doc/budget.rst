Budget
======

CI must finish within 120 minutes of wall time and may run on a machine with 2 cores. We plan the whole of ``.ci/run`` at 180 core-minutes of processor time at most, which is 90 minutes on 2 cores and leaves a quarter of the time for a slow or busy machine. Every ngspice run takes one thread. ngspice starts two OpenMP threads a run whatever ``OMP_NUM_THREADS`` says, so ``signoff/array8x8.toml`` sets ``num_threads=1`` for every simulation through ``[spice] init``, and the sizing code and the studies set it in the decks they write (``tests/test_threads.py``). ``.ci/run`` prints a line ``stage NAME: N s`` for each stage, and this page keeps the measured figures beside the plan.

Plan and measured figures
-------------------------

The plan is the table of the architecture's section "Budgets". The measured column is processor time at one thread a run, from ``/usr/bin/time`` round ``python3 -m pytest -q``, ``signoff run signoff/array8x8.toml --only spec`` and ``signoff sim signoff/array8x8.toml offset`` in a clean clone of commit 32959cf on an 8-core machine, with study runs on up to three other cores. The faults' figure is what is left of the whole ``.ci/run`` of the same commit once the other stages are taken off.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Planned core-minutes
     - Measured core-minutes
   * - make, pytest
     - 1
     - 3
     - 3.1 (pytest 2.6, 282 tests)
   * - DRC, LVS and extraction of the signed-off cells
     - 5 cells now
     - 3
     - under 0.5
   * - cell rows, pair spread, the write through the driver and its boost rows
     - 80
     - 15
     - 12.5
   * - offset rows on their own bench, 200 samples at five corners and 80 at ss -40 °C
     - 280
     - 28 until step 7
     - 22.7, 4.9 s a sample, left CI in step 7
   * - faults: wide balancer, half boost, the two offset halves on the ss -40 °C rows, no guard ring
     - 5
     - 15
     - about 12.8
   * - read rows with the offset rows, 200 samples at five corners, 40 at ss -40 °C and five without mismatch
     - 245
     - 32
     - about 47, 9.8 to 13.8 s a sample
   * - faults half_sense_read0 and half_sense_read1, and the two offset faults now on the read bench
     - 480
     - 53
     - about 95
   * - array standby, correlation, column access
     - 10
     - 8
     - standby about 8, sixteen runs of about 29 s; correlation not built (step 10)
   * - access and pattern through the controller
     - 7
     - 30
     - not built (step 9)
   * - Liberty characterisation at five corners
     - 5
     - 10
     - not built (step 11)
   * - total
     -
     - 169 once the read bench prints the offset
     - 51.6 at commit 32959cf, 54.7 at commit 1916976, 147.0 at commit 88dcb3c with the read rows and faults, 162.1 at commit e7f881e, 163.3 at commit 748f196, 161.1 at commit f9d054e

The whole ``.ci/run`` of commit 32959cf took 51.6 core-minutes (50.8 of user time and 0.8 of system time, from ``time bash .ci/run``). On 2 cores that is about 26 minutes of signoff. The offset bench leaves CI in step 7, which frees its 22.7 core-minutes for the read rows.

Stage times
-----------

.. list-table:: ``.ci/run`` on a clean clone of commit 32959cf, 8-core machine
   :header-rows: 1

   * - Stage
     - Wall time (s)
     - What runs
   * - ci-install
     - 5
     - pip install of the package and its test extras
   * - install
     - 5
     - the editable install from ``make``
   * - make
     - 17
     - the device library through KLayout, five layouts, the rendered schematics, ``signoff extract``
   * - pytest
     - 84
     - 282 tests and one expected failure
   * - signoff
     - 752
     - lock, DRC, LVS and extraction of five cells (7 s), spec (361 s), faults (390 s)

The whole run took 14 min 18 s. Against the run of commit 4ca523e the faults stage fell from 788 to 390 s, since the two offset faults now run the ss -40 °C rows, 40 samples at one corner each, instead of 200 at five corners.

The column
----------

The column adds ``column8`` and ``column8_pair`` to the layout checks, the read butterfly at 15 points to the spec stage, and the fault ``vvss_short_lvs``, which rebuilds the layouts in a copy and runs LVS. ``tests/test_sizing.py`` now runs the whole sizing command once, with the column's reads, in a temporary copy.

.. list-table:: ``.ci/run`` on a clean clone of commit 1916976, 8-core machine
   :header-rows: 1

   * - Stage
     - Wall time (s)
     - What runs
   * - ci-install, install, make
     - 5, 4, 18
     - seven layouts now
   * - pytest
     - 167
     - 354 tests and two expected failures
   * - signoff
     - 623
     - DRC, LVS and extraction of seven cells (12 s), spec (260 s), faults (362 s)

The whole run took 13 min 32 s and 54.7 core-minutes of processor time (53.8 of user time and 0.9 of system time, from ``time bash .ci/run``). ``/usr/bin/time`` round ``python3 -m pytest -q`` in a clean clone of commit ab263f7, with that run beside it, gave 5.8 core-minutes for pytest, where the plan holds 3 for make and pytest together. The sizing command's test takes most of the difference. The total stays well inside 180 core-minutes.

Earlier steps
-------------

``.ci/run`` on a clean clone of commit 814c24f took 75 s in all and 4 core-minutes, with ``pr9t`` alone. Steps 3 to 5 added three cells, the pair's spread row, the write through the extracted row driver and the offset rows. The write search through the driver costs about 70 s a run, 11 core-minutes for its 9 runs, and the write at the rails about 8 s a run for the boost and gate-voltage rows. ``.ci/run`` on a clean clone of commit 0ba273f took 17 min 11 s and 51 core-minutes, and on a clean clone of commit 4ca523e 18 min 21 s, with pytest 70 s, spec 224 s and faults 788 s.

The read bench
--------------

A read sample runs four reads, ten decisions of the offset search and two short runs for the dynamic range in one ngspice process. Copies of one run folder of each kind from ``signoff run``, run alone with ``/usr/bin/time``, took 9.8 s of processor time at ff, 10.9 s at tt and 13.8 s at ss -40 °C. That is above the 8 s planned. What brought it down from the first deck's 12.4 s at tt with the schematic replica was ngspice's KLU solver (2.4 times faster on the extracted column) and first guesses for the drivers' inner nodes, which spare each operating point dynamic gmin stepping and cut its iterations from 181 to 43. A decision runs only to the time at which the slowest read's winning latch node had driven its buffer through half the supply, with SEN 1.35 ns earlier than in the reads, and each read after the first stops 0.6 ns after the latest valid DOUT. Judging the decisions there rather than at DOUT, and stopping the first read at 2.6 ns rather than 4 ns past tick 1, took a tt sample from 15.1 to 11.6 s with both runs side by side on a loaded machine, with the same figures. The per-sample costs above are of the deck before that change.

The rows run 245 samples and the four faults that use the read bench 480, about 142 core-minutes at the measured costs. The two offset faults plant the same halved sides as the two read faults, on the ss -40 °C offset rows.

The ``.ci/run`` of commit e1c04cb on a clean clone of an 8-core machine took 45 min 50 s and 158.9 core-minutes (9370 s of user time and 161 s of system time, from ``/usr/bin/time``), with pytest 152 s, spec 474 s and faults 2096 s of wall time. It stays under 180 core-minutes, with little to spare.


The array
---------

The array adds ``decoder`` and ``array8x8`` to the layout checks, the ``array_leak`` bench at tt and at fifteen corners and temperatures, and the fault ``wide_balancer_array``. The array is extracted with capacitance only. The ten cells' DRC, LVS and extraction took 44 s of wall time together in CI, and 38 s of processor time with ``-j 1`` (``signoff run signoff/array8x8.toml --only drc,lvs,pex -j 1`` on commit e7f881e). On commit 71009e3, one ``array_leak`` run took 43 s of processor time at one thread, of which the five operating points took 2.8 to 4.2 s each and the rest was ngspice reading the netlist again after each ``reset``, and its sixteen runs took 768 s (``signoff sim signoff/array8x8.toml array_leak``).

.. list-table:: ``.ci/run`` on a clean clone of commit 71009e3, 8-core machine
   :header-rows: 1

   * - Stage
     - Wall time (s)
     - What runs
   * - ci-install, install, make
     - 6, 6, 32
     - ten layouts now
   * - pytest
     - 199
     - 496 tests and two expected failures
   * - signoff
     - about 3420
     - DRC, LVS and extraction of ten cells (44 s), spec (698 s), faults (2697 s)

The whole run took 60 min 34 s and 205.7 core-minutes (12152 s of user time and 190 s of system time, from ``/usr/bin/time``), against 158.9 at commit e1c04cb. That was over the 180 planned. The run failed on ``wide_balancer_cell``, whose build drew the decoder, which then refused the taller cell that the fault's MAD makes.

Two changes won the time back. The column is now extracted with capacitance only, which the plan allows where a comparison with the resistive extraction at one corner moves the swing by less than 2 mV. The comparison at every corner moved each read's differential by 0.4 mV at most and cut a read sample's processor time by about a quarter (``doc/read_bench.rst``). Every read sample of the rows and of the four read and offset faults gains from it, 725 samples in all. The standby deck also sets its held sources with ``alter`` and keeps the circuit it read, where it used ``alterparam`` and ``reset`` before, and one run at tt went from 49 to 29 s (``doc/array_leak.rst``). A fault's build is no large part. ``make layouts netlists`` draws every cell in a copy in about 9 s, and the fault's run extracts only the cells that its row's bench uses.

.. list-table:: ``.ci/run`` on a clean clone of commit 88dcb3c, 8-core machine
   :header-rows: 1

   * - Stage
     - Wall time (s)
     - What runs
   * - ci-install, install, make
     - 8, 6, 36
     - ten layouts
   * - pytest
     - 133
     - the tests of commit 88dcb3c
   * - signoff
     - 2580
     - DRC, LVS and extraction of ten cells (18 s), spec (587 s), faults (1992 s)

The whole run took 45 min 57 s and 147.0 core-minutes (8662 s of user time and 158 s of system time, from ``/usr/bin/time``). The two read faults take most of the faults stage, 1962 and 1974 s at one thread for their 200 samples each. Against the resistive column the rows moved by less than 1 mV, ``column_access`` from 1.951 to 1.930 ns, and ``column_access_cold`` from 2.00 to 2.52 ns to 1.97 to 2.49 ns. Commit 88dcb3c still had the array's fault failing its build. The faults that build the taller array, ``wide_balancer_array`` and ``wider_balancer_array``, each add one standby run at tt and the array's extraction. The ``.ci/run`` of commit e7f881e on a clean clone, with both of them, the periphery study's tests and ``half_sense_offset_right`` judged over all 40 samples, took 45 min 2 s and 162.1 core-minutes (9548 s of user time and 175 s of system time), with pytest 145 s, spec 530 s and faults 1986 s of wall time. The two array faults took 40 and 43 s each for their row.

The write cycle and the hot reads
---------------------------------

The write through the column's own driver adds ``write_cycle``, ``write_release`` and ``write_flip``, fifteen runs of ``benches/write_cycle.sp`` of about 7 s each, and their mismatch twins at ss, -40 °C add ten more. The read bench now draws the seven other columns' currents from the selected VVSS, and the rows ``read_tick3`` and ``read_tick3_hot`` add 20 read runs without mismatch and 20 samples at 1.32 V, 125 °C.

.. list-table:: ``.ci/run`` on a clean clone of commit 748f196, 8-core machine
   :header-rows: 1

   * - Stage
     - Wall time (s)
     - What runs
   * - ci-install, install, make
     - 6, 4, 28
     - ten layouts
   * - pytest
     - 149
     - 541 tests and two expected failures
   * - signoff
     - 2610
     - DRC, LVS and extraction of ten cells (18 s), spec (558 s), faults (2052 s)

The whole run took 46 min 33 s and 163.3 core-minutes (9621 s of user time and 174 s of system time, from ``/usr/bin/time``), against 147.0 at commit 88dcb3c. It stays under 180 core-minutes, with 17 to spare. The ``.ci/run`` of commit e13623e, which had the write rows but not the new read load, took 171.3 core-minutes while other simulations shared the machine, so that figure is not comparable.

With the wider bitcell, the write rows' mismatch twins and the read bench's column standing as column 7, the ``.ci/run`` of commit f9d054e on a clean clone of the same machine took 45 min 27 s and 161.1 core-minutes (9495 s of user time and 170 s of system time, from ``/usr/bin/time``). Its stages took 210 s for pytest (558 tests and two expected failures), 550 s for spec and 1931 s for faults. A second run of the same work at commit 325292c had cost 13 core-minutes more than the first, so the margin to 180 is smaller than the 19 core-minutes that this figure leaves.
