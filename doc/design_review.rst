Design review
=============

This table carries the findings of the review of the first architecture, and the cases of the second review of the plan, into the project. Each row names the failing case, how severe it is, what the design does about it, the test or run that covers it and where that stands today. A row whose part is not built yet says which step of the order of work brings it, and its open item stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Skewing only the second inverter to make write 1 work leaves one off pull-down and one off pull-up leaking in each state with different strengths. The hold-1 to hold-0 ratio falls to about 0.4 and MAD cannot mend it, since it only cancels AC1.
     - high
     - Both inverters have the same W and L and MAD equals AC1. ``sizes.toml`` holds one entry per device, and a test holds PU1 = PU2, PD1 = PD2 and MAD = AC1.
     - ``cell_ratio`` at five corners and three temperatures on the extracted cell; ``tests/test_pr9t.py``; the ratio beside each write candidate in ``doc/write_study.rst``
     - met, 0.967 to 1.000 on the extracted cell in the CI run of commit 814c24f (see ``doc/sizing.rst``)
   * - 2
     - With identical inverters and WL at VDD, write 1 at ss, 1.08 V, -40 °C reaches only Q = 0.52 V.
     - high
     - The row driver bootstraps WL 10 to 20 % above VDD, with every thin-oxide gate-source voltage at or below 1.65 V.
     - ``write_trip`` at ss, sf, fs and three temperatures; the project row ``write_gate_voltage`` on ``write.max_gate_v``; ``tests/test_bench.py`` holds the failed write with WL at VDD as an error
     - met with WL at 1.15 times VDD from a source, 485 mV and 1.518 V on the extracted cell in the CI run of commit 814c24f. The row driver's own bootstrap comes with step 4.
   * - 3
     - A fixed sense edge 1 ns after the read strobe finds RBL and REF settled close together, or outside the input pair's range.
     - high
     - SAE comes from a replica bitline and detector inside the block; the read bench prints the input common mode at SAE.
     - ``bitline_swing_read0``, ``bitline_swing_read1``, ``read_access``
     - open, steps 5 and 6
   * - 4
     - One shared REF line for eight sense amplifiers is loaded three times as heavily as RBL and takes eight kickbacks.
     - high
     - Each column has its own reference bitline loaded like RBL, with two-PMOS reference stacks whose gates are tied to VSS.
     - the bitline swing rows on ``column8``, the pattern test
     - open, step 6
   * - 5
     - The worse of read 0 and read 1 in each sample, taken against the absolute offset, is 0.4 sigma too lenient.
     - medium
     - Two rows, ``read.margin0_mv`` and ``read.margin1_mv``, with the offset found at the input levels present at SAE by a bounded bisection (finding 17). A search without a decision is an error.
     - the two locked rows, bisection tests with a case past the range
     - open, steps 5 and 6
   * - 6
     - A cell with taps only in strap rows extracts nine floating bodies, and LVS fails on a correct drawing.
     - medium
     - ``pr9t`` carries its own n-well tie (ntap1) and substrate tie (ptap1) under its rails. The mirrored pair will share one of each.
     - ``signoff extract`` and ``lvs`` of ``pr9t``, run before any other layout work
     - met for ``pr9t`` and ``pr9t2``, whose drc, lvs and pex pass in signoff
   * - 7
     - The first budget needed about 167 core-minutes of CI against 120.
     - high
     - Standby figures come from ``.op`` with one 200 ns transient as a cross-check. A budget table for 2 cores is kept against measured times.
     - the stage times that ``.ci/run`` prints, ``doc/budget.rst``
     - measured for steps 1 and 2
   * - 8
     - Two steps of the first plan held three to four times a step's work.
     - medium
     - Ten smaller steps, each landing green with the rest pending.
     - the issue list
     - in use
   * - 9
     - The first pattern left half the cells without both values and never read a 1 under seven 1s.
     - medium
     - A march ⇑(w0), ⇑(r0,w1), ⇓(r1,w0), ⇑(r0) and a checkerboard, 40 cycles through the controller.
     - ``pattern`` and ``pattern_cycles``
     - open, step 9
   * - 10
     - A read of the held DOUT value gives no edge, so access time is missing or negative.
     - medium
     - Each timed read follows a read of the opposite value, and a missing edge is an error.
     - ``read_access``
     - open, step 8
   * - 11
     - W 0.155 um, W off the 5 nm grid and 0.5 um in three fingers were accepted, and the PCell drew fingers without contacts.
     - medium
     - One size check in ``jabtile/rules.py`` for the command line, the primitives and the sizes file.
     - ``tests/test_rules.py``, ``tests/test_cli.py`` (each refusal writes nothing)
     - met
   * - 12
     - The XSPICE bridges default to 1.0 V levels, 1 ns edges and 1.0 V and 2.0 V thresholds, so a 1.2 V clock reads as unknown.
     - medium
     - Bridge levels follow ``{vdd}`` and edges are 30 to 50 ps.
     - the controller benches at every corner
     - open, step 8

Cases of the second review
--------------------------

These cases came from reading the plan. Each one held for the plan, and each part it concerns is not built yet, so each stands in ``signoff/pending`` under ``jabtile:case:`` and its rule is written below for the step that builds the part.

.. list-table::
   :header-rows: 1
   :widths: 4 34 28 20 14

   * - #
     - Case
     - Rule for the part
     - Check
     - State
   * - 13
     - The bootstrapped word line gains about VDD times Cb/(Cb+CL). A bootstrap sized against one cell gives 20 % on the write bench and about 3 % in the array, where CL is eight cells and the wire. At ss, 1.08 V the array's WL then reaches only 1.11 V, which does not write a 1 at -40 °C, while every row that loads WL with one cell still passes.
     - The write bench drives WL through the extracted row driver loaded by the array's extracted word line and all eight cells, and measures both the trip margin and ``write.max_gate_v`` with that load.
     - ``write_trip`` and the project rows ``write_gate_voltage`` and ``wl_boost``, through the extracted ``rowdrv`` and a row built from the extracted ``pr9t2``
     - met in the signoff run of commit d3a5977: 303.75 mV, 1.608 V and a settled boost of 1.119 at worst (see ``doc/sizing.rst``)
   * - 14
     - The swing rows run on ``column8`` with an SAE edge supplied by the bench, while the replica column that times SAE in the product comes in ``array8x8``. At ff RBL rises at about 10 V/ns, so 30 ps of replica or detector error moves it by 300 mV.
     - Once the replica exists, the read bench drives SAE through the extracted replica column, detector and buffer, loaded by eight sense amplifiers, with mismatch drawn in all of them.
     - ``bitline_swing_read0``, ``bitline_swing_read1``
     - not built yet (step 7, with the replica column)
   * - 15
     - DOUT holds the last word read through standby. A single-ended output stage leaks through its NMOS when high and through its PMOS when low, so standby current follows the Hamming weight of that word. A buffer of W 1.0 um PMOS and 0.5 um NMOS leaks 25.4 pA holding 1 and 54.0 pA holding 0 at tt, 25 °C, so FF and 00 differ by 229 pA over eight outputs, about 9 % of the 2.5 nA that the 64 cells leak (run below).
     - Each output latch and buffer is balanced by a complementary stage, so that one NMOS and one PMOS of equal size are off in either state. Both array leakage benches hold DOUT at a word read from the stored pattern.
     - ``array_spread``, ``hw_correlation``
     - met for ``array_spread``. The amplifier's output latch is two identical halves, and DOUT moves the array's standby current by at most 0.035 pA at 25 °C and below and 12.3 pA at ff, 125 °C, where the array draws 2.7 uA (``doc/array_leak.rst``).

The figures of case 15 come from ``benches/studies/dout_leak.sp``, run with ``ngspice -b dout_leak.sp`` in a folder holding the kit's ``.spiceinit`` with ``PDK=ihp-sg13g2``. The 64-cell figure is 64 times the 39.3 pA that the extracted ``pr9t`` leaks holding 1 at tt, 25 °C with WBL low, from the leak bench in the CI run of commit 814c24f.

Findings of the review of steps 3 to 6
--------------------------------------

A later review read the plan for the pair, the row driver, the sense amplifier and the column, and worked each case by hand with short schematic simulations. The numbering follows the cases above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 16
     - The replica follows RBL only until the detector trips. The buffers that drive eight tail devices then need 167 ps at ss and 70 ps at ff, both at -40 °C, and RBL goes on rising by 0.25 V and 0.7 V meanwhile. A trip set low enough for ss lets ff reach 0.81 V, above the PMOS threshold, where unselected cells holding 1 pull RBL and REF together.
     - high
     - The detector's first stage turns off NMOS isolation devices between the bitlines and the pair's gates, so the latch decides on the levels held at the trip, and SAE follows with no race. The replica ratio sets the trip near 0.1 V of RBL.
     - the isolation devices inside ``sense_amp`` (step 5); project rows on the sampled input common mode at ss and ff, -40 °C, with the unselected cells at 1 and at 0 (step 6)
     - isolation built in ``sense_amp`` and measured by the offset bench; the common-mode rows wait for the column, ``jabtile:row:sampled_common_mode`` in ``signoff/pending``
   * - 17
     - An offset ramp of 400 decisions took 4.7 s on the schematic latch. Over 200 samples with its fault that is 31 core-minutes the budget did not hold, and the total came to at least 131 against 120.
     - high
     - The offset comes from a bounded bisection of single-decision transients, and every new row and fault enters the budget table, whose planned total is 112 core-minutes.
     - the stage times in ``doc/budget.rst``, measured before each step lands
     - open, step 5
   * - 18
     - A MOS boost capacitor sized from Cb/(Cb+CL) for 15 % into 15.9 fF gave 10.6 % at ss, -40 °C, because only 0.16 V is left across it at the end and it is depleted. The boost also follows corner and row data, from 16.0 % (ss, row at 0) to 23.7 % (ff, row at 1) at one width, and a width that gives 18.1 % at ss puts 1.670 V on a gate at ff.
     - medium
     - The boost capacitor is the kit's MIM capacitor, or a MOS capacitor sized from simulated charge. The lowest boost (ss, -40 °C, row at 0) and the highest gate voltage (ff, -40 °C, row at 1) are both measured through the extracted driver.
     - project rows ``wl_boost`` and ``write_gate_voltage`` with both row patterns (step 4)
     - met in the signoff run of commit d3a5977; CB was chosen from the boost study, not from the linear formula
   * - 19
     - A signed offset judged at its mean plus three sigma against a maximum lets a large negative offset pass. A halved device that moves the offset by -80 mV with 10 mV sigma scores -50 mV against a 40 mV row, and two read faults that halve the same device can catch only one.
     - medium
     - The offset bench prints the offset and its negation, each held to 40 mV at three sigma, so the row bounds the mean's magnitude plus three sigma. The offset faults halve each side of the pair in turn, and the two read faults of the specification halve opposite devices.
     - ``sense_offset``, ``half_sense_offset_left`` and ``_right`` (step 5), ``half_sense_read0`` and ``_read1`` (step 6)
     - the offset rows are met and both offset faults caught in the signoff run of commit d3a5977; the read faults wait for the column in ``signoff/pending``
   * - 20
     - The locked swing rows run ss only at 125 °C, where the PMOS threshold is 0.43 V. At ss, -40 °C it is 0.56 V, so a column whose sampled read-1 level is 0.42 V passes every locked row and fails when cold.
     - medium
     - Project rows repeat ``read.margin0_mv``, ``read.margin1_mv`` and the offset at ss, -40 °C, at the input levels that the column gives at SAE.
     - ``sense_offset_cold`` (step 5) and the swing rows at ss, -40 °C (step 6)
     - ``sense_offset_cold`` met in the signoff run of commit d3a5977 (19.00 mV); the swing rows wait for the column

Cases found while building steps 3 to 5
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 28 20 14

   * - #
     - Case
     - Fix or reason
     - Check
     - State
   * - 21
     - A size set with PD2 doubled stopped the layout code with "PD2 and PU2 gates do not line up" instead of a symmetry error, and attempt B could not be drawn at all.
     - The sizes loader refuses a table that breaks PU1 = PU2, PD1 = PD2 or AC1 = MAD in one line naming the rule and both devices, before anything is drawn. The generator places both chains together and draws every legal set.
     - ``tests/test_sizes.py`` (``test_broken_symmetry_is_refused_in_one_line``, ``test_draw_refuses_a_broken_set_before_drawing``), ``tests/test_pr9t.py``, ``pr9t_wide`` in signoff
     - met
   * - 22
     - The sense amplifier's output latch loaded its two latch nodes according to what DOUT held, which gave 2 to 4 mV of offset that followed the previous result, and moved the measured offset by 25 mV for a 20 mV shift. These figures are from ngspice runs of ``benches/offset.sp`` on the rendered schematic at tt, made by hand before the buffers were added, not from a signoff run.
     - Equal inverters buffer both latch nodes before the output latch.
     - ``tests/test_offset.py`` (20 mV in RBL moves the offset by 20 mV within 2 mV)
     - met
   * - 23
     - The wl_boost row's limit of 1.10 did not make a write work. Taken at the peak, boosts of 1.117 and 1.131 at ss, -40 °C did not write a 1, and halving CB left the boost at 1.102, above the limit, while the write failed. The peak is an overshoot of the kick, about 28 mV above the level at which WL then settles, and the write study's 1.10 was a flat level.
     - The row takes the lowest WL level in the last nanosecond of the write pulse. Halving CB then gives 1.081 and fails it. A CB at L 0.30 um still settles at 1.109 at ss, -40 °C without writing a 1, because the boosted part of the pulse is shorter than the study's, so ``write_trip`` stays the defence for the write itself.
     - ``wl_boost``; the fault ``half_boost``
     - fault caught in the signoff run of commit d3a5977
   * - 24
     - Above VDD, the word-line pull-up MP conducts from WL back to VDD with its gate at VDD, and the boost droops by about 0.1 V over the pulse at 125 °C.
     - Left, since the trip margin at 125 °C is above 500 mV. The droop now sets the lowest ``wl_boost``, 1.119 at ff, 125 °C, 0.019 above the limit. A longer MP barely moves it (93.0 mV against 100.6 mV at L 0.20 um, ``doc/sizing.rst``), because WL falls until MP's subthreshold current dies out. A gate that follows WL would remove it.
     - ``write.droop_mv`` in the write bench; ``wl_boost``
     - noted
   * - 25
     - A word line of sixteen cells with today's CB boosts only to 1.079 at ss, -40 °C, and a 1 is not written.
     - The next release sizes CB again for its tile.
     - ``benches/studies/boost_study.py``, the 16-column run
     - open, ``jabtile:release:tile16x16``
   * - 26
     - The drawn ``sense_amp`` had a systematic offset of -23 to -39 mV without mismatch, against 0.4 mV on the schematic (``signoff sim signoff/array8x8.toml offset --samples 0`` on commit 19c2519, with and without ``--schematic``). Its latch nodes and the pair's gates were wired unequally (XR 7.0 fF against XF 9.2 fF, INR 2.7 fF against INF 4.4 fF), and with one side halved the drawn cell's offset moved by 110 to 200 mV, where the schematic's moved by 35 mV.
     - The cell is drawn as a half and its mirror, with a split pair and the cross-coupled nets swapping tracks at the axis (``doc/sense_amp_layout.rst``). Each side's nets now carry equal wiring to within 0.04 fF, and the offset without mismatch is -1.2 to -2.0 mV at every corner.
     - ``sense_offset`` and its three sibling rows on the extracted cell; the XOR of the layout with its mirror in ``tests/test_sense_amp.py``
     - met in the signoff run of commit d3a5977, and again on the drawing at the column pitch, whose latch nodes and held gates differ by 0.006 and 0.004 fF (``.ci/run`` on a clean clone of commit 32959cf)
   * - 27
     - On the mirrored cell with fingers of 1.0 um, the offset at ff spread with 13.5 mV sigma over 40 samples, and ``sense_offset_negated`` missed at 45.30 mV. Fingers of 1.5 um spread no less (46.63 mV) over the same draw, which two more draws showed to be chance. The runs are listed in ``doc/sizing.rst``.
     - Fingers of 2.0 um, 4.0 um a side. The pair's gate area is now four times the planned one, which the column's RBL load has to include.
     - ``sense_offset`` and ``sense_offset_negated`` at ff
     - met in the signoff run of commit d3a5977: 29.59 mV at worst. Two other draws at ff gave 34.19 and 34.10 mV. On the drawing at the column pitch the sigma at ff is 6.82 mV and the worse row figure 20.59 mV (``.ci/run`` on a clean clone of commit 32959cf).
   * - 28
     - On the extracted cell, a halved RBL side moves the offset down (-104 mV at tt without mismatch, fingers of 1.0 um) and a halved REF side up (+101 mV), while on the schematic the halved RBL side moves it up by 35 mV. These are ``signoff sim signoff/array8x8.toml offset --samples 0`` runs, with and without ``--schematic``, on copies of commit 43821cc with each fault's patch applied. The schematic has no wiring on XR and XF, so the halved device's drain is a large share of its latch node's load.
     - Each offset fault names the row of its sign on the extracted cell. On the drawing at the column pitch the extracted cell and the schematic move the same way: a halved RBL side moves the offset up by 41.8 mV at ss, -40 °C without mismatch (44.9 mV on the schematic), and a halved REF side down by as much. So ``half_sense_offset_left`` fails ``sense_offset_cold`` and ``half_sense_offset_right`` fails ``sense_offset_cold_negated``, the rows at ss, -40 °C of 40 samples at one corner.
     - the two faults
     - caught in the signoff run of commit d3a5977 (57.94 and 63.59 mV at ff), and on the drawing at the pitch at 56.79 and 58.39 mV (``.ci/run`` on a clean clone of commit 32959cf)
   * - 29
     - The held gates of ``sense_amp`` are not fully isolated on the extracted cell. Each bitline input has about 1.16 fF of wiring to its held gate, so 10.4 to 12.1 % of a bitline's move after ISO falls reaches the held differential, and the floating bitlines rise by 40 to 69 mV when SAE fires. ISO's wiring beside the held gates steps them down by about 250 mV when ISO falls. On the schematic the step is 73 mV, and the coupling and the kick at SAE are absent.
     - The first drawing left it. The drawing at the column pitch shields the held gates (``doc/sense_amp_layout.rst``). RBL and REF stop at the isolation devices under a grounded lane, ISO's wiring no longer runs beside the gates, and inside the ring a VDD lane stands between each held gate and its latch node. The column's read bench still moves the bitlines after ISO and holds what is left to the swing rows.
     - ``offset.hold_rbl_pct``, ``hold_ref_pct`` and the four kick figures of the offset bench; ``tests/test_offset.py`` holds the hold share to bounds from the extracted capacitances
     - met on the drawing at the column pitch, which shields the held gates: the share is 0.49 to 0.57 %, the kick at SAE 0.8 to 1.5 mV and at ISO -28.6 to -17.8 mV (``.ci/run`` on a clean clone of commit 32959cf; the first drawing's figures, from commit 3c2ca52, are in ``doc/sizing.rst``)

Findings of the review of the column, read and array steps
----------------------------------------------------------

These rows carry the findings of ``shared/design-review.md`` that came with the plan of steps 6 to 8. Where the part is not built yet, the row names the step that brings it and its open item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 30
     - A reference of two MDR-sized PMOS in series must charge its middle node before REF moves, so REF lags. On eight extracted cells read 0 had only 20 to 87 mV where 75 to 80 mV were needed.
     - high
     - Each row has one reference device identical to MDR, its gate on VSS and its source on the row's VVSS, and REF carries twice RBL's capacitance, so that it rises at half the read-1 rate. RBL and REF start from equal levels when PRE falls.
     - the read window study on the extracted ``column8`` (step 6, REF over RBL at the sample) and ``bitline_swing_read0`` (step 7)
     - ``column8`` draws one reference device a row in its strip, with REF's extra load in the column's foot, clean in DRC and LVS (``doc/column_layout.rst``). REF carries 28.95 fF against RBL's 15.01 fF at ss, 125 °C with ISO high, and the read study on the extracted column finds a window at every corner it ran (``doc/read_study.rst``). ``bitline_swing_read0`` waits for the read bench of step 7.
   * - 31
     - The drawn column's RBL carries about 16 fF, not the 8.9 fF that sized MDR. With MDR at L 1.06 um the slowest read is at ss 125 °C, and a SEN that falls at tick 2 resets the latch before DOUT settles, so ``pattern`` errs and ``read_access`` finds no edge.
     - high
     - SEN falls at tick 3. MDR is sized again on the extracted column's load, between the access time at ss 125 °C and the window at ff -40 °C.
     - the read window study and ``jabtile size pr9t`` on the column's load (step 6); the read bench at ss 125 °C and -40 °C, ``read_access`` and ``pattern`` (steps 7 to 9)
     - MDR is sized again on the extracted column's load, to W 0.30 um and L 0.50 um (``doc/sizing.rst``), where the window at ss, 125 °C opens at 256 ps and DOUT follows at 1688 ps. The swing, access and pattern rows stay open for steps 7 to 9, and at ss, -40 °C the latch itself nears 2 ns once ISO falls after about 240 ps (``doc/read_study.rst``). The read bench now runs with ISO and SAE from the extracted replica. ``column_access`` holds at ss 125 °C (at most 1.94 ns over 40 samples) and ``column_access_cold`` misses at ss -40 °C (2.03 to 2.38 ns), so ``array8x8:spec:column_access_cold`` stays open (row 36).
   * - 32
     - One offset sample costs 6 to 9 core-seconds and a read sample 13 to 18, so the offset rows, the read rows and their four faults with the rest came to about 300 core-minutes against 180.
     - high
     - Every ngspice run takes one thread. The two offset faults fail the ss -40 °C rows, 40 samples at one corner. The read bench prints the offset, so the offset rows move into it and the offset bench leaves CI. Reads end after their decision, and measured one-thread figures go into ``doc/budget.rst`` before each step lands.
     - the stage times of ``.ci/run`` and ``doc/budget.rst``; ``tests/test_threads.py`` for the thread setting
     - met. The read bench prints the offset and the offset bench has left CI. Reads end 0.6 ns after the latest valid DOUT and the offset search uses ten decisions on shortened transients. A read sample cost 9.8 to 13.8 core-seconds at one thread on the resistive column, above the 8 planned, and about a quarter less since the column is extracted with capacitance only. The whole ``.ci/run`` of commit 88dcb3c took 147.0 core-minutes (``doc/budget.rst``).
   * - 33
     - Only about 11 % of the bitline's move after ISO falls reaches the held gates, so a swing taken between the bitlines at SAE counts a divergence that the latch never sees, 10 to 35 mV too lenient against a 50 mV guard.
     - high
     - The swing and the sampled common mode are taken at ISO's fall, and the offset is found with the bitlines held through the same ISO and SAE edges. The drawing at the column pitch also brings the share down to about 0.5 % (row 29).
     - a test of the read analysis with bitlines that diverge after ISO, which must return the value at ISO, and both ``bitline_swing`` rows (step 7)
     - met. ``tests/test_read_analysis.py`` holds the value at ISO's fall, and ``bitline_swing_read0`` and ``_read1`` hold at 91.0 and 71.1 mV, both at fs, in the ``.ci/run`` of commit e1c04cb (``doc/read_bench.rst``).
   * - 34
     - The array's standby current is mostly the periphery's (a row driver 0.91 nA and a sense amplifier 0.23 nA at tt 25 °C, against 37 pA a cell), so MAD at twice AC1 moves the array by about 2.5 %, inside the 10 % of ``array_spread``, and the planted fault would go uncaught.
     - medium
     - The array bench prints the cells' and the periphery's current apart. The array fault first runs with the cell fault's own patch and stays a listed miss with its figure if uncaught. The periphery's standby current is cut toward the cells' own.
     - ``wide_balancer_array`` and the array bench's two currents (step 8)
     - open, ``array8x8:faults:wide_balancer_array``, a listed miss. The array bench prints the two parts, 5.7 nA of cells and 11.7 nA of periphery at tt 25 °C with the bitcell's pull-downs at 1 um, after the row driver was cut from 854 to 425 pA, the decoder drawn at 354 pA and the read select widened for the row's read currents (``doc/array_leak.rst``). Under the cell fault's widening the extracted array spreads 5.70 to 6.39 % at tt, so the fault goes uncaught. ``wider_balancer_array``, MAD at four times AC1, spreads 18.30 to 19.78 % and is caught. ``doc/sizing.rst`` splits the periphery, where the feet's CREF, the amplifiers' tails and the replica's SAE driver lead outside the row drivers.
   * - 35
     - The replica sized on its schematic put ISO inside the read window at every corner, but the drawn replica dropped ISO about 200 ps later at tt. RSEL carries 12 fF of wiring behind 0.4 kohm on SEN_N, and the replica line 8.7 fF, which the schematic lacks.
     - high
     - The replica is sized again on its own extraction, with wider select inverters, replica devices and detector, and CLINE at its least size.
     - the read bench's rows with ISO and SAE from the extracted replica, at five corners and at ss -40 °C
     - met. ISO falls 396, 422, 177 and 268 ps after the selected VVSS at ss -40 °C, ss 125 °C, ff -40 °C and tt without mismatch, inside the windows of ``doc/read_study.rst`` (``doc/sizing.rst``)
   * - 36
     - At ss -40 °C the column's access passes 2 ns. Both latch nodes rise together to the NMOS load's threshold, about 0.5 V when cold, before the latch regenerates, and XF_N falls 690 ps after XF passes half the supply.
     - high
     - The tail is doubled to 2.0 um a side, which gains about 230 ps without mismatch. The latch's regeneration when cold still needs a faster design.
     - ``column_access_cold`` over 40 samples
     - open, ``array8x8:spec:column_access_cold``, 2.03 to 2.38 ns at commit e1c04cb, 2.00 to 2.52 ns at commit 71009e3 after the row driver's resizing, 1.97 to 2.49 ns at commit 88dcb3c on the column extracted with capacitance only, 1.93 to 2.32 ns with the array's load on VVSS (``doc/sizing.rst``, section "The read select"), and 1.85 to 2.23 ns with the latch's load at L 0.25 um in the ``.ci/run`` of commit 748f196 (``doc/read_bench.rst``)
   * - 37
     - The read bench stands in the array's other seven columns on the selected VVSS with their capacitance only. Their read and reference devices, two a column, also draw current from VVSS through the row driver, and one column's two already cost about 9 % of the read current against an ideal VVSS at tt (``tests/test_read_analysis.py``, 17.4 against 19.2 uA before the row driver was put into its ``.op``).
     - medium
     - The read bench draws the seven other columns' currents from VVSS, ISO and SAE, and VVSS_P is widened from 2 to 6 um.
     - the swing rows on the read bench; ``read_access`` and ``pattern`` on ``array8x8`` (steps 8 and 9)
     - met on the read bench, ``bitline_swing_read1`` 56.99 mV at fs in the ``.ci/run`` of commit 748f196 (``doc/read_bench.rst``); open, ``array8x8:spec:read_access``

   * - 38
     - A write raises PG at tick 0, when ADDR is also sampled, and the decoder takes up to 0.70 ns at ss, 125 °C to move SEL to the new row (``doc/decoder_layout.rst``). For that time the row driver of the previously addressed row sees SEL and PG both high and turns that row's power gates off.
     - medium
     - The controller raises PG once SEL has settled, or gates PG with a decoded strobe, so that only the addressed row loses its gates. A row whose gates are off for 0.7 ns keeps its word on its gate capacitance, but the margin has not been simulated.
     - ``pattern`` through the controller (step 9)
     - open, for the controller
   * - 39
     - The write driver released WBL two gates after WR, before the boosted WL fell, so every written 1 was lost.
     - high
     - PG, which encloses WR, enables the write driver.
     - ``write_cycle`` and ``write_release``
     - met, 337 ps or more (``doc/sizing.rst``)
   * - 40
     - Hot at 1.32 V the losing latch node stayed above its buffer's threshold, so a 0 read as 1.
     - high
     - The cross-coupled load is shortened to L 0.25 um.
     - ``read_tick3`` and ``read_tick3_hot``
     - met, 0.33 ns or more (``doc/read_bench.rst``)
   * - 41
     - At ss -40 °C, AC1 lifted Q only near the second inverter's threshold, so a written 1 was still unflipped when WL fell, and 8 of 30 samples lost it.
     - high
     - Pull-downs at 1.0 um, AC1 and MAD at 0.6 um, CB at 1.3 um and MN at 0.5 um.
     - ``write_flip`` and its mismatch twins
     - met, 100 % (``doc/sizing.rst``)
   * - 42
     - Column 7's REF, beside the replica, coupled to the rising RBLR and lacked the quiet WBL that other columns' REF has beside it, so column 7 read 1 with 14 mV less.
     - high
     - A VSS line in the replica beside column 7, the read bench's column standing as column 7, and RD at most 5 ps behind SEN.
     - the swing rows; ``benches/studies/array_read.py``
     - met, ``bitline_swing_read1`` 53.40 mV at fs (``doc/read_bench.rst``)
   * - 43
     - The read cycle bounded RD's crossing, not its edge, so RD from a kit buffer missed the read-1 swing at fs.
     - medium
     - 40 ps edges at the array's pins, in the read cycle.
     - ``read_access`` through the controller
     - open, ``array8x8:spec:read_access``
