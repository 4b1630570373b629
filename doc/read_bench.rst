Read bench
==========

``benches/read.sp`` reads the extracted ``column8`` as the array will. Row 7, the farthest from the sense amplifier, is selected through the extracted ``rowdrv``, and ISO and SAE come from the extracted ``replica``. signoff runs it with the kit's mismatch models on every device, one sample a run, and ``python3 -m jabtile.analysis read`` turns the files that it writes into figures.

The column is extracted with capacitance only, and the row driver and the replica with wiring resistance too. We compared the two extractions of the column with ``signoff sim signoff/array8x8.toml read --samples 2`` on the tree of commit 0cddb9f, once as configured then and once from a copy of the configuration with the column at ``parasitics = "c"``. Over the eighteen runs, at five corners and at ss, -40 °C, with and without mismatch, each read's differential at ISO's fall moved by 0.4 mV at most, and DOUT came 15 to 24 ps earlier without the resistance. The offset search ended one step apart, 1.56 mV, in three runs. A run cost 11.3 against 15.0 s of processor time at tt and 14.7 against 17.4 s at ss, -40 °C, four runs side by side. Under the fault ``half_sense_offset_right``, 2 of 40 runs at ss, -40 °C had stopped with a failed operating point on the resistive extraction in the ``.ci/run`` of commit 71009e3, one in a read and one in a decision, both at the same singular node of a VSS piece. All 40 run on the capacitive extraction (``signoff sim ... read --corner ss --at temp=-40 --samples 40`` on a patched copy of commit 88dcb3c), and ``sense_offset_cold_negated`` catches the fault at 54.49 mV against 40.

Timing
------

The deck follows the read cycle of the architecture. PRE falls at tick 0 (0.3 ns) and RD and SEN rise together at tick 1 (1.55 ns), with edges of 40 ps. RD raises the selected VVSS through the row driver. SEN raises the replica's own read select, the replica line charges, and its detector drops ISO for the eight columns and then raises SAE through the buffer. SEN falls at tick 3 in the planned cycle. The deck holds it high, and ``read.tick3_slack_ns`` tells how long before tick 3 the latest read's DOUT is valid.

The other seven columns of the array read the value that this column reads, so each draws from ISO, SAE and the selected VVSS what this column draws. The deck takes each of the three pin currents through a 0 V source and draws seven times it again through a current-controlled source. On VVSS that is the read and reference currents of sixteen devices when every column reads 1, and the row driver's read select supplies them (``doc/sizing.rst``, section "The read select").

One run
-------

A run makes four reads, then finds the sample's offset, then takes two currents for the dynamic range.

1. Reads of 1 and of 0 with the seven other cells at 1 and at 0. Each read sets the cells through ``.ic`` and starts with DOUT at the other value, so that the read gives it an edge. The first read runs 2.6 ns past tick 1, and each later one stops 0.6 ns after the latest valid DOUT so far. A read whose DOUT has not reached its rail by then runs again to 4 ns past tick 1, and one that still leaves DOUT away from the value read stops the run with an error. Each read also measures the losing latch node where it ends.
2. The offset. RBL and REF are held through switches of 1 ohm from sources at the mean sampled common mode of the four reads, symmetric about it. No row is selected, and SEN rises 1.35 ns earlier, so that the replica fires the same ISO and SAE edges on a shorter transient. Both ends of plus and minus 0.2 V must give clear and opposite decisions, with the latch nodes a quarter of the supply apart, or the run stops. Eight bisection steps follow, each judged by which latch node is higher, and the offset is the middle of the last bracket, to 0.8 mV. The latch is judged at the time at which the slowest read's winning latch node had driven its buffer through half the supply.
3. The currents. RBL is held at its level at ISO's fall in the first read, PRE is low and the selected VVSS is at VDD from the start. The current into RBL with the selected cell at 1 and the others at 0 is the read current, and the current out of RBL with the selected cell at 0 and the others at 1 is the leakage of the seven unselected cells, with everything else that leaks off RBL. When cold, what else flows onto RBL can outweigh the seven cells' leakage, and RBL then gains current with them at 1. A run gives no dynamic range there, which happened in 5 of 40 samples at fs -40 °C in a trial run, a corner that no row uses.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``read.margin0_mv``
     - REF less RBL at ISO's fall plus the offset, the worse of the two patterns
   * - ``read.margin1_mv``
     - RBL less REF at ISO's fall less the offset, the worse of the two patterns
   * - ``read.offset_mv``, ``read.offset_neg_mv``
     - RBL less REF at which the latch turns, and its negation
   * - ``read.common_mode_mv``
     - the highest mean of RBL and REF at ISO's fall over the four reads
   * - ``read.access_ns``
     - the selected VVSS at 50 % to the last crossing of DOUT through half the supply toward the value read, the latest of the four reads
   * - ``read.tick3_slack_ns``
     - tick 3, two ticks after RD and SEN rise, less the latest valid DOUT of the four reads
   * - ``read.dynamic_range``
     - the read current over the leakage
   * - ``read.differential_CASE_mv``, ``read.common_mode_CASE_mv``, ``read.access_CASE_ns``
     - each read's own figures, CASE being the value read and the others' value

An offset above zero means that RBL must stand that far above REF to read 1. It therefore counts against read 1 and for read 0, and a negative offset the other way round. The swing and the common mode are taken at ISO's fall, where the latch samples. About 0.5 % of the bitlines' later motion reaches the held gates on this drawing (``doc/sizing.rst``).

Solver settings
---------------

The deck uses ngspice's KLU solver. On a tt read with the replica's first schematic it gave the same iterations and the same levels to the last printed digit as the default solver, in 1.08 s of processor time against 2.56 s. The kit's start-up file leaves KLU off, with a note that it does not yet work for every simulation, so ``tests/test_read_analysis.py`` holds one run of the bench to ngspice's own measures and to a separate ``.op``. The deck also gives the row driver's, the replica's and the amplifier's inner nodes their standby levels as ``.nodeset``. Without them every operating point needed dynamic gmin stepping and about four times the iterations.

Results
-------

The rows below come from ``signoff run signoff/array8x8.toml --only drc,lvs,pex,spec`` on the working tree over commit 6cc561c, with VVSS_P at 6 um and the latch's load at L 0.25 um, 40 samples a corner. The swing and offset rows are mean less or plus three sigma, and the common-mode and access rows hold every sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst at
   * - ``bitline_swing_read0``
     - at least 50 mV
     - 78.21 mV
     - fs
   * - ``bitline_swing_read1``
     - at least 50 mV
     - 56.99 mV
     - fs
   * - ``bitline_swing_read0_cold``, ``_read1_cold``
     - at least 50 mV
     - 94.93 and 76.40 mV
     - ss -40 °C
   * - ``sampled_common_mode_cold``, ``_fast``
     - at most 300 mV
     - 169.3 and 174.3 mV
     - ss -40 °C, ff
   * - ``column_access``
     - at most 2 ns
     - 1.84 ns
     - ss
   * - ``column_access_cold``
     - at most 2 ns
     - 2.23 ns, missed
     - ss -40 °C
   * - ``read_tick3`` (without mismatch)
     - at least 0 ns
     - 0.33 ns
     - ss 1.08 V -40 °C
   * - ``read_tick3_hot`` (10 samples)
     - at least 0 ns
     - 1.41 ns
     - tt 1.32 V 125 °C
   * - ``sense_offset``, ``_negated``
     - at most 40 mV
     - 31.98 and 27.61 mV
     - ff
   * - ``sense_offset_cold``, ``_cold_negated``
     - at most 40 mV
     - 23.65 and 19.74 mV
     - ss -40 °C
   * - ``read_dynamic_range`` (stretch, without mismatch)
     - at least 1000
     - 89971
     - sf

At ss -40 °C 13 of the 40 samples give DOUT later than 2 ns, from 1.85 to 2.23 ns, and ``column_access_cold`` stays open in ``signoff/pending``. The latch sets that time (``doc/sizing.rst``, section "Tail at 2 um"). The dynamic range is least at sf, 12.4 uA of read current against 138 pA of leakage.

Faults
------

``half_sense_read0`` and ``half_sense_read1`` halve the REF side and the RBL side of the input pair, in layout and schematic, and must fail their own swing rows. Neither does. The halved side moves the mean offset by only about 10 to 16 mV at tt and at ss 125 °C, against the 80 mV that the architecture expected. With the read bench of the results above, ``half_sense_read1`` leaves ``bitline_swing_read1`` at 55.05 mV at fs, its tightest corner, and ``half_sense_read0`` leaves ``bitline_swing_read0`` at 72.95 mV there (``signoff sim signoff/array8x8.toml read`` at each corner on patched copies of the same tree). The same halves moved it by about 36 to 40 mV at ss -40 °C, which the locked rows do not run, and there ``half_sense_offset_left`` and ``_right`` are caught by the offset rows at 59.46 and 56.28 mV against 40 (the ``.ci/run`` of commit 748f196). Both read faults stay in ``signoff/pending`` as listed misses.

Checks of the figures
---------------------

``tests/test_read_analysis.py`` checks the analysis on drawn waveforms, with bitlines that keep diverging after ISO falls, worse patterns in both orders, DOUT ending just inside and just outside 10 % of a rail, searches that do not hold and missing or garbled files. It also runs the deck once at tt on the extracted cells. The differential of each read must agree with ngspice's own ``meas`` at ISO's fall within 0.5 mV, the margins with the differential and the offset read off the search by hand, and the read current and the leakage with a separate ``.op`` of the extracted column with RBL held at the same level.
