Sizing
======

The sizes of every device live in ``jabtile/sizes.toml``. The layout code and the schematic template both read that file, so a change there moves the drawn cell and the schematic together. The two inverters stay identical, and MAD stays equal to AC1, because MAD can only cancel AC1's leakage and not an imbalance between the inverters. The free choices are the inverter widths, the power gates, the write device and the level to which the row driver boosts WL during a write.

pr9t
----

We keep minimum contacted devices and boost WL to 1.15 times VDD.

.. list-table:: Device sizes in ``sizes.toml``
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
   * - PU1, PU2
     - sg13_lv_pmos
     - 0.30
     - 0.13
   * - PD1, PD2
     - sg13_lv_nmos
     - 0.30
     - 0.13
   * - PGP
     - sg13_lv_pmos
     - 0.30
     - 0.13
   * - PGN
     - sg13_lv_nmos
     - 0.30
     - 0.13
   * - AC1, MAD
     - sg13_lv_nmos
     - 0.30
     - 0.13
   * - MDR
     - sg13_lv_pmos
     - 0.30
     - 0.13

W 0.3 um is the narrowest width that the PCell draws with a straight diffusion and a contact at each end. The word-line level is the parameter ``wl_boost`` of ``benches/write.sp``. It stands for the row driver's bootstrap until that driver is drawn.

The figures below are from ``signoff run signoff/array8x8.toml`` in ``.ci/run`` on a clean clone of commit 814c24f, on the extracted cell with ``parasitics = "rc"``, at the sizes above and ``wl_boost`` 1.15.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Range over its points
     - Worst point
   * - ``cell_ratio``
     - 0.8 to 1.25
     - 0.96684 to 0.99986 (15 points, WBL low and high)
     - sf, -40 °C
   * - ``hold_snm``
     - at least 250 mV
     - 435.85 to 509.97 mV (5 corners)
     - fs
   * - ``write_trip``
     - at least 150 mV
     - 485.16 to 534.99 mV (ss, sf, fs at -40, 25, 125 °C)
     - ss, -40 °C
   * - ``write_gate_voltage`` (project row)
     - at most 1.65 V
     - 1.242 to 1.518 V (15 points)
     - ff, -40 °C

The extracted cell leaks 39.3 pA holding 1 and 39.6 pA holding 0 at tt, 25 °C with WBL low (``hold1_pa`` and ``hold0_pa`` of the leak bench in that run). The transient cross-check of the leak bench gives 0.9908 at tt, 25 °C against 0.9905 and 0.9913 from ``.op``.

pr9t2
-----

The mirrored pair ``pr9t2`` is what the array steps. Row 1 is row 0 mirrored about the centre line of the VDD rail, so the two rows share that rail, its n-well tie and one n-well over both PMOS rows. Each outer edge carries a VSS rail with its substrate tie, and a column of pairs stepped at 8.42 um puts these rails on top of each other, so every rail and tie is shared in the array. WBL and RBL run through both rows on one third-metal track each, and the row lines keep their row's number (``WL0``, ``WL1`` and so on). The schematic is rendered flat from the ``[pr9t]`` table, so LVS compares all 18 devices and their sizes.

.. list-table:: Area per bit
   :header-rows: 1

   * - Cell
     - Outline (um)
     - Area per bit (um2)
   * - ``pr9t``
     - 3.67 x 5.10
     - 18.717
   * - ``pr9t2`` on its own
     - 3.67 x 9.20
     - 16.882
   * - ``pr9t2`` stepped in a column, pitch 8.42 um
     - 3.67 x 8.42
     - 15.451

The outlines are signoff's ``pr9t.area_um2`` (18.717) and ``pr9t2.area_um2`` (33.764). The stepped figure takes the pitch between the two VSS rails of the drawn pair. A stack of three pairs at that pitch passes the kit's DRC deck when run through ``signoff run --only drc`` on a configuration that lists the stack alone. It is not part of CI.

The project row ``pair_spread`` holds the standby current of the four stored words of the extracted pair within 10 %, with WBL low and high, at every corner and at -40, 25 and 125 °C. ``signoff sim signoff/array8x8.toml pair_leak`` on commit 2a1c824 gave 0.012 % to 3.306 % over the 30 values, the worst at sf, -40 °C. Words 01 and 10 draw the same current, so the mirror itself adds nothing. The spread comes from the cells' own small imbalance, which the two rows add up in words 00 and 11.

Write study
-----------

``benches/studies/write_study.py`` builds five sizings in copies of the tree, checks each layout with signoff's DRC and LVS, and runs the leak, SNM and write benches on each schematic at ``wl_boost`` 1.10 to 1.20. It writes ``doc/write_study.rst``, which holds every figure of every attempt. The summary below is taken from it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Widths (um)
     - Layout
     - Worst write margin at 1.10 / 1.15 / 1.20 (mV)
     - Worst hold SNM (mV)
     - Ratio
   * - A
     - all 0.30
     - 18.72 um2, clean
     - 455 / 492 / 493
     - 403 (fs)
     - 0.957 to 1.000
   * - B
     - PD 0.60, AC1 and MAD 0.40, rest 0.30
     - not drawn
     - 482 / 484 / 487
     - 384 (fs)
     - 0.964 to 1.000
   * - C
     - NMOS 0.40, PMOS 0.30
     - 19.08 um2, clean
     - 486 / 499 / 500
     - 395 (fs)
     - 0.961 to 1.000
   * - D
     - NMOS 0.50, PMOS 0.30
     - 19.45 um2, clean
     - 499 / 505 / 505
     - 388 (fs)
     - 0.965 to 1.000
   * - E
     - NMOS 0.60, PMOS 0.30
     - 19.82 um2, clean
     - 508 / 510 / 510
     - 381 (fs)
     - 0.968 to 1.000

All five write with more than 450 mV of margin across the whole boost window, and every attempt keeps the ratio and the SNM well inside their limits. Wider NMOS devices buy a few tens of millivolts of write margin and cost SNM, area, standby current and word-line load. The last matters for the bootstrap, whose boost falls as the load it drives grows. So we keep the minimum devices. With WL at VDD the cell still fails to write 1 at ss, -40 °C, which ``tests/test_bench.py`` holds as a case that must end in an error.

We choose 1.15 in the middle of the window. It leaves 132 mV between the worst gate voltage and 1.65 V, and 492 mV of write margin on the schematic, so a bootstrap that lands a few percent high or low still meets both rows.

The generator cannot draw B. Where a diffusion chain changes width, the wider device moves out by a contact pitch, and B's NMOS chain changes width four times while its PMOS chain does not, so the shared inverter gates no longer line up.

Pulse width
~~~~~~~~~~~

The write bench follows the planned write cycle, with WL high for two ticks of 1.25 ns. A first pass of the study used a 1 ns WL pulse. There, write 1 at ss, -40 °C failed at a boost of 1.10 for all five attempts, and attempt A gave only 146 mV at 1.15. We read this as the slow end of a 1 passed by an NMOS, whose current falls away as Q nears WL less the threshold, and the threshold is highest when cold. A shorter write pulse in the controller would need the study again.
