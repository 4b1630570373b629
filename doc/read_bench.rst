Read bench
==========

``benches/read.sp`` reads the extracted ``column8`` as the array will. Row 7, the farthest from the sense amplifier, is selected through the extracted ``rowdrv``, and ISO and SAE come from the extracted ``replica``. signoff runs it with the kit's mismatch models on every device, one sample a run, and ``python3 -m jabtile.analysis read`` turns the files that it writes into figures.

The column is extracted with capacitance only, and the row driver and the replica with wiring resistance too. We compared the two extractions of the column with ``signoff sim signoff/array8x8.toml read --samples 2`` on the tree of commit 0cddb9f, once as configured then and once from a copy of the configuration with the column at ``parasitics = "c"``. Over the eighteen runs, at five corners and at ss, -40 °C, with and without mismatch, each read's differential at ISO's fall moved by 0.4 mV at most, and DOUT came 15 to 24 ps earlier without the resistance. The offset search ended one step apart, 1.56 mV, in three runs. A run cost 11.3 against 15.0 s of processor time at tt and 14.7 against 17.4 s at ss, -40 °C, four runs side by side. Under the fault ``half_sense_offset_right``, 2 of 40 runs at ss, -40 °C had stopped with a failed operating point on the resistive extraction in the ``.ci/run`` of commit 71009e3, one in a read and one in a decision, both at the same singular node of a VSS piece. All 40 run on the capacitive extraction (``signoff sim ... read --corner ss --at temp=-40 --samples 40`` on a patched copy of commit 88dcb3c), and ``sense_offset_cold_negated`` catches the fault at 54.49 mV against 40.

Timing
------

The deck follows the read cycle of the architecture. PRE falls at tick 0 (0.3 ns) and RD and SEN rise together at tick 1 (1.55 ns), with edges of 40 ps. RD raises the selected VVSS through the row driver. SEN raises the replica's own read select, the replica line charges, and its detector drops ISO for the eight columns and then raises SAE through the buffer. SEN falls at tick 3 in the planned cycle. The deck holds it high, and ``read.tick3_slack_ns`` tells how long before tick 3 the latest read's DOUT is valid.

The other seven columns of the array read the value that this column reads, so each draws from ISO, SAE and the selected VVSS what this column draws. The deck takes each of the three pin currents through a 0 V source and draws seven times it again through a current-controlled source. On VVSS that is the read and reference currents of sixteen devices when every column reads 1, and the row driver's read select supplies them (``doc/sizing.rst``, section "The read select").

Column 7
--------

The deck's column stands as column 7, the array's last, beside the replica. In the array each column's REF runs 0.51 um from the next column's WBL, which is quiet during a read. The replica carries a VSS line on third metal where a next column's WBL would be, so column 7's REF has a quiet neighbour too. It still couples 0.24 fF to the replica's RBLR, which rises with every read. The deck adds what the array gives column 7's REF beyond the column's own extraction, 2.07 fF to VSS and 0.24 fF to RBLR. It drives the second from a copy of RBLR, because the replica's own extraction already loads RBLR at its edge. ``tests/test_read_neighbour.py`` holds both to the array's extraction.

Without the VSS line, column 7's REF coupled 0.54 fF to RBLR and had no quiet neighbour, and it read 1 with 69.4 mV at ISO's fall at fs without mismatch, against 83.6 mV in columns 1 to 6. With the deck's column standing as that column 7, ``bitline_swing_read1`` gave 45.01 mV at fs and 46.54 mV at ss over 40 samples (``signoff sim signoff/array8x8.toml read`` at each corner on the tree of commit 49b5695).

``benches/studies/array_read.py`` reads row 7 of the whole extracted array in every column at fs and ss without mismatch, every cell at the read value, and runs the deck beside it. The array is extracted with capacitance only, which drops ISO about 13 ps earlier than the replica's resistive extraction does, so the study also runs the deck with the replica extracted as the array has it. The table gives RBL less REF at ISO's fall, from ``python3 benches/studies/array_read.py -j 4`` on a copy of the tree of commit f9d054e. The fs rows came out the same to the printed 0.01 mV when the study ran again on the working tree over commit 9995658, with the runner that it now shares with ``jabtile.sizing``.

.. list-table:: RBL less REF at ISO's fall without mismatch (mV)
   :header-rows: 1

   * - Read
     - Array, column 7
     - Array, columns 1 to 6
     - Array, column 0
     - Deck, replica as in the array
     - Deck, resistive replica
   * - 1 at fs
     - 80.89
     - 83.71
     - 82.12
     - 81.10
     - 86.19
   * - 1 at ss
     - 84.72
     - 87.64
     - 85.93
     - 84.60
     - 88.53
   * - 0 at fs
     - -95.70
     - -91.61
     - -92.90
     - -99.62
     - -103.61
   * - 0 at ss
     - -98.13
     - -93.87
     - -95.24
     - -101.93
     - -105.17

For read 1, column 7 is the weakest column, and the deck matches it within 0.21 mV. For read 0 the weakest columns are 1 to 6, whose REF also couples 0.23 fF to the next column's RBL, and the deck overstates them by 8.0 mV at fs and 8.1 mV at ss. The deck's ``bitline_swing_read0`` leaves more than that above 50 mV (see Results), so we take read 0 on the deck as it stands.

RD and SEN
----------

The selected VVSS follows RD, and the replica times ISO's fall from SEN. The swing rows assume that RD and SEN cross half the supply together at the array's pins. A lag of RD behind SEN shortens the bitlines' time before the latch samples. At fs without mismatch the deck's read-1 figure falls from 85.41 to 78.14 and 70.75 mV for lags of 20 and 40 ps, 0.37 mV a picosecond, and read 0 loses 0.31 mV a picosecond (``signoff sim signoff/array8x8.toml read --corner fs --samples 0`` on copies of the deck with RD delayed, on the tree of commit f9d054e). With ``bitline_swing_read1`` 3.40 mV above its limit at fs, RD may lag SEN by about 9 ps, and the read cycle allows 5 ps. RD fans out to eight row drivers and SEN to the replica alone, so the controller must drive RD harder than SEN or launch it earlier. The swing rows also need both edges to reach the pins in 40 ps from rail to rail, as the deck has them, and an RD driven straight from a kit sg13g2_buf_4 rises there in 87.5 ps from 10 to 90 %, which takes ``bitline_swing_read1`` to 46.82 mV at fs (an ngspice run of the whole extracted array with kit buffers on its inputs, and ``signoff sim signoff/array8x8.toml read --corner fs`` on a copy of the deck with RD's ramp widened to that edge, both on the tree of commit 0698a24).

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

The rows below come from ``signoff run signoff/array8x8.toml --only drc,lvs,pex,spec`` in the ``.ci/run`` of commit f9d054e, with the deck's column standing as column 7, 40 samples a corner. The swing and offset rows are mean less or plus three sigma, and the common-mode and access rows hold every sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst at
   * - ``bitline_swing_read0``
     - at least 50 mV
     - 75.78 mV
     - fs
   * - ``bitline_swing_read1``
     - at least 50 mV
     - 53.40 mV
     - fs
   * - ``bitline_swing_read0_cold``, ``_read1_cold``
     - at least 50 mV
     - 93.20 and 74.28 mV
     - ss -40 °C
   * - ``sampled_common_mode_cold``, ``_fast``
     - at most 300 mV
     - 168.9 and 176.9 mV
     - ss -40 °C, ff
   * - ``column_access``
     - at most 2 ns
     - 1.83 ns
     - ss
   * - ``column_access_cold``
     - at most 2 ns
     - 2.13 ns, missed
     - ss -40 °C
   * - ``read_tick3`` (without mismatch)
     - at least 0 ns
     - 0.32 ns
     - ss 1.08 V -40 °C
   * - ``read_tick3_hot`` (10 samples)
     - at least 0 ns
     - 1.42 ns
     - tt 1.32 V 125 °C
   * - ``sense_offset``, ``_negated``
     - at most 40 mV
     - 39.68 and 34.14 mV
     - ff
   * - ``sense_offset_cold``, ``_cold_negated``
     - at most 40 mV
     - 24.84 and 20.15 mV
     - ss -40 °C
   * - ``read_dynamic_range`` (stretch, without mismatch)
     - at least 1000
     - 86643
     - ss

At ss -40 °C 13 of the 40 samples give DOUT later than 2 ns, from 1.84 to 2.13 ns, and ``column_access_cold`` stays open in ``signoff/pending``. The latch sets that time (``doc/sizing.rst``, section "Tail at 2 um"). The offset rows moved from 31.98 and 27.61 mV at ff with the minimum bitcell to 39.68 and 34.14 mV, although the amplifier is drawn the same. Each sample's draws follow the order of the devices in the extracted column, which the wider bitcell changed, and we did not check whether that alone moves the figure. The dynamic range is least at ss.

Faults
------

``half_sense_read0`` and ``half_sense_read1`` halve the REF side and the RBL side of the input pair, in layout and schematic, and must fail their own swing rows. Neither does. The halved side moves the mean offset by only about 10 to 16 mV at tt and at ss 125 °C, against the 80 mV that the architecture expected. With the read bench of the results above, ``half_sense_read1`` leaves ``bitline_swing_read1`` at 58.71 mV at fs, its tightest corner, above the clean 53.40 mV, and ``half_sense_read0`` leaves ``bitline_swing_read0`` at 73.42 mV there (``signoff sim signoff/array8x8.toml read`` at each corner on patched copies of the same tree). The same halves moved it by about 36 to 40 mV at ss -40 °C, which the locked rows do not run, and there ``half_sense_offset_left`` and ``_right`` are caught by the offset rows at 59.46 and 56.28 mV against 40 (the ``.ci/run`` of commit 748f196). Both read faults stay in ``signoff/pending`` as listed misses.

Checks of the figures
---------------------

``tests/test_read_analysis.py`` checks the analysis on drawn waveforms, with bitlines that keep diverging after ISO falls, worse patterns in both orders, DOUT ending just inside and just outside 10 % of a rail, searches that do not hold and missing or garbled files. It also runs the deck once at tt on the extracted cells. The differential of each read must agree with ngspice's own ``meas`` at ISO's fall within 0.5 mV, the margins with the differential and the offset read off the search by hand, and the read current and the leakage with a separate ``.op`` of the extracted column with RBL held at the same level.
