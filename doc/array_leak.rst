Array standby current
---------------------

``benches/array_leak.sp``, written by ``benches/array_leak_deck.py``, measures the standby supply current of the extracted ``array8x8`` with all 64 cells at 1 and at 0. ``python3 -m jabtile.analysis standby`` reads the currents that the deck writes and prints the figures. The locked row ``array_spread`` judges the spread at tt, and the project row ``array_spread_corners`` holds it to the same 10 % at all five corners at -40, 25 and 125 °C.

Method
~~~~~~

The array stands in standby with PRE high, RD, WR, PG and SEN low and the address at 0. Every cell's Q and every DOUT is held by a source at its rail, and the deck checks after each operating point that QB and DOUT_N followed, that no held source carries more than 1 uA, and that every row and bitline rests at its standby level. A source at VDD carries the leakage of the node that it holds in place of the pull-up, so its current counts as supply. With ``.nodeset`` alone the operating point lost stored words at five of the sixteen corners and temperatures.

The write drivers hold WBL low while PG is low, so WBL high is no state of its own in standby. For the WBL-high cases the deck raises PG and DIN, so that the drivers take every WBL to VDD, and a source on row 0's WLPD keeps that row's power gates on. That source's current, about 100 uA through the power-gate NAND at tt, is no supply current and is printed apart.

The cells' part comes from 32 extracted ``pr9t2`` beside the array, holding the same words at the array's standby levels on sources of their own. The periphery's part is the array's current less the cells' part.

.. list-table:: Cases of one run
   :header-rows: 1

   * - Case
     - Cells
     - DOUT
     - WBL
   * - ones_low, zeros_low
     - 1, 0
     - 1, 0
     - low
   * - ones_high, zeros_high
     - 1, 0
     - 1, 0
     - high
   * - ones_dout0
     - 1
     - 0
     - low

The spread is the difference between the all-1 and all-0 currents over their mean, printed for WBL low and for WBL high. ``dout_diff_pa`` is the array's current with the cells at 1 and DOUT at 1 less the same with DOUT at 0, the figure of case ``dout_balance``.

``jabtile.analysis`` refuses a run in which the periphery draws more than 50 times the cells' part. Over the fifteen corners and temperatures below it draws 2.0 to 5.0 times, while a latch left at its metastable point draws microamperes. Before the dummy columns were tied, their floating cells sat there at ff and the array drew 0.30 to 0.45 mA, which diluted the spread below 0.0001 % without any error (the same command on the working tree before commit 71009e3, on the resistive extraction).

The array is extracted with capacitance only (``signoff/array8x8.toml``). Wiring resistance carries picoamperes in standby, and one run on the resistive extraction took 23 minutes at tt and lost a stored word.

Results
~~~~~~~

From ``signoff sim signoff/array8x8.toml array_leak`` on the working tree of commit 37c20ac with the dummy columns tied as now, one thread a run. The same command on commit 71009e3 after ``make layouts netlists extracted`` gave the same figures to the digits shown. Its sixteen runs took 768 s of processor time, most of it ngspice reading the netlist again after each ``reset``. The deck now sets each case's sources with ``alter`` and keeps the circuit it read. On commit 88dcb3c, the run at tt 25 °C gave the same currents as the deck with ``alterparam`` and ``reset`` to six digits, and took 29 s of processor time against 49 s, the two run side by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - Spread, WBL low and high (%)
     - Cells, all 1 (pA)
     - Periphery, all 1 (pA)
     - DOUT 1 less DOUT 0 (pA)
   * - tt
     - -40, 25, 125
     - 0.37, 0.20, 0.015
     - 713, 2512, 102540
     - 2554, 9095, 383430
     - 0.0006, -0.005, 0.40
   * - ss
     - -40, 25, 125
     - 0.47, 0.41, 0.014
     - 112, 221, 14511
     - 451, 914, 68177
     - 0.004, 0.002, 0.002
   * - ff
     - -40, 25, 125
     - 0.28, 0.10, 0.014
     - 4663, 24186, 623610
     - 15165, 79476, 2105000
     - -0.007, -0.035, 12.3
   * - sf
     - -40, 25, 125
     - 0.59, 0.15, 0.005
     - 512, 3601, 136230
     - 2366, 16784, 683270
     - 0.009, -0.0002, -1.37
   * - fs
     - -40, 25, 125
     - 0.23, 0.11, 0.008
     - 533, 2677, 125000
     - 1574, 5515, 256080
     - 0.005, -0.004, 0.61

The worst spread is 0.59 % at sf, -40 °C. The spread listed is the larger of the two WBL levels. The output latch in ``sense_amp`` is two identical halves, DOUT and DOUT_N, so one NMOS and one PMOS of each size are off whichever value it holds. DOUT moves the array's current by at most 12.3 pA, at ff 125 °C where the array draws 2.7 uA, against 229 pA before the latch was balanced.

The periphery draws 10.4 nA at tt 25 °C against the cells' 2.5 nA in the spec stage of the ``.ci/run`` of commit 748f196, even after the row driver was cut from 854 to 425 pA (``doc/sizing.rst``) and the decoder from 1397 to 354 pA (``doc/decoder_layout.rst``). The row drivers' read select, widened for the row's read currents, adds 1.3 nA of it. The rest is split in ``doc/sizing.rst`` under "The periphery", on the tree before that widening, where the periphery drew 9.1 nA. The eight columns' feet, amplifiers and output latches draw 3.9 nA, the replica 0.7 nA, and the sixteen dummy cells 0.7 nA, which the bench counts as periphery since its cells' part holds only the 64 array cells.

``tests/test_array_leak.py`` checks the deck against its generator, the spread's arithmetic, a case just past 10 %, both orders of the patterns, missing or garbled files, and a periphery just past 50 times the cells. It also runs the cells' copies on the extracted ``pr9t2`` at tt 25 °C and compares their supply with 64 times the current of one extracted ``pr9t`` from the leak bench's operating point, within 10 %.

Faults
~~~~~~

``wide_balancer_array`` draws MAD at twice AC1's width in every cell, the cell fault's own widening, 1.2 um against 0.6 um. ``pr9t2.step()`` takes the pair step from the drawn pair, so the taller cell builds into the array. The row does not catch it. At tt 25 °C the spread is 6.39 % with WBL low and 5.70 % with WBL high, as the cells' 5.7 to 6.9 nA sit beside the periphery's 11.7 nA. The fault stays in ``signoff/pending`` as a listed miss. ``wider_balancer_array`` draws MAD at four times AC1's width and is caught, with 19.78 and 18.30 % at tt. With the same patch ``array_spread_corners`` reaches 28.10 % at tt 125 °C. These figures come from ``signoff sim signoff/array8x8.toml array_leak --corner tt`` on patched copies of the working tree over commit 49b5695, with the bitcell's pull-downs at 1 um. At minimum devices the same faults gave 2.99 to 3.62 % and 10.17 to 11.36 % (the ``.ci/run`` of commit 748f196).
