Sizing
======

The sizes of every device live in ``jabtile/sizes.toml``. The layout code and the schematic template both read that file, so a change there moves the drawn cell and the schematic together. The two inverters stay identical, and MAD stays equal to AC1, because MAD can only cancel AC1's leakage and not an imbalance between the inverters. The free choices are the inverter widths, the power gates, the write device and the level to which the row driver boosts WL during a write.

pr9t
----

We keep minimum contacted devices except in three places. The inverters' pull-downs and AC1 with MAD are wider, so that a 1 is written while the word line is high at ss, -40 °C (see Writing 1 when cold below). MDR's length comes from the column's read window (see Sizing code below). The row driver boosts WL to about 1.15 times VDD.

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
     - 1.00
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
     - 0.60
     - 0.13
   * - MDR
     - sg13_lv_pmos
     - 0.30
     - 0.50

W 0.3 um is the narrowest width that the PCell draws with a straight diffusion and a contact at each end. The word-line level is the parameter ``wl_boost`` of ``benches/write.sp``. It stands for the row driver's bootstrap until that driver is drawn.

The figures below are from ``signoff run signoff/array8x8.toml`` in ``.ci/run`` on a clean clone of commit 814c24f, on the extracted cell with ``parasitics = "rc"``, with minimum devices throughout, MDR at L 0.13 um and ``wl_boost`` 1.15. The figures at the present sizes are under Sizing code below and under Writing 1 when cold.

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

The mirrored pair ``pr9t2`` is what the array steps. Row 1 is row 0 mirrored about the centre line of the VDD rail, so the two rows share that rail, its n-well tie and one n-well over both PMOS rows. Each outer edge carries a VSS rail with its substrate tie, and a column of pairs stepped at 9.82 um puts these rails on top of each other, so every rail and tie is shared in the array. WBL and RBL run through both rows on one third-metal track each, and the row lines keep their row's number (``WL0``, ``WL1`` and so on). The schematic is rendered flat from the ``[pr9t]`` table, so LVS compares all 18 devices and their sizes.

.. list-table:: Area per bit
   :header-rows: 1

   * - Cell
     - Outline (um)
     - Area per bit (um2)
   * - ``pr9t``
     - 5.06 x 5.80
     - 29.35
   * - ``pr9t2`` on its own
     - 5.06 x 10.60
     - 26.82
   * - ``pr9t2`` stepped in a column, pitch 9.82 um
     - 5.06 x 9.82
     - 24.84

The outlines are signoff's ``pr9t.area_um2`` (29.348) and ``pr9t2.area_um2`` (53.636) in ``signoff run signoff/array8x8.toml --only drc,lvs,pex,spec`` on the tree of commit 127d239. At minimum devices with MDR at L 1.06 um the cell was 4.60 x 5.10 um, 23.46 um2, and 19.37 um2 a bit when stepped. The stepped figure takes the pitch between the two VSS rails of the drawn pair.

The project row ``pair_spread`` holds the standby current of the four stored words of the extracted pair within 10 %, with WBL low and high, at every corner and at -40, 25 and 125 °C. The signoff run of the write table below gave 0.027 % to 2.202 % over the 30 values, the worst at sf, -40 °C. Words 01 and 10 draw the same current to within 0.1 %, so the mirror adds nothing. The spread comes from the cells' own small imbalance, which the two rows add up in words 00 and 11.

pr9t_wide
---------

The generator places the two diffusion chains together, so that PD1 lines up with PU1 and PD2 with PU2 for any legal size set, and stretches a joint where one chain is shorter. ``pr9t_wide`` is attempt B of the write study drawn that way (PD 0.6 um, AC1 and MAD 0.4 um, the rest as ``pr9t``). It passes DRC, LVS and extraction in signoff at 25.33 um2. No bench measures it, since it stands only to hold the generator to a stepped chain. A size set that breaks the symmetry of the cell is refused by the sizes loader before anything is drawn.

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

All five write with more than 450 mV of margin across the whole boost window, and every attempt keeps the ratio and the SNM well inside their limits. Wider NMOS devices buy a few tens of millivolts of write margin and cost SNM, area, standby current and word-line load. The last matters for the bootstrap, whose boost falls as the load it drives grows. So the study kept the minimum devices. A write through the whole row driver later showed that they write 1 too slowly at ss, -40 °C, and the present cell is wider (see Writing 1 when cold). With WL at VDD the cell still fails to write 1 at ss, -40 °C, which ``tests/test_bench.py`` holds as a case that must end in an error.

We choose 1.15 in the middle of the window. It leaves 132 mV between the worst gate voltage and 1.65 V, and 492 mV of write margin on the schematic, so a bootstrap that lands a few percent high or low still meets both rows.

When the study ran, the generator could not draw B, whose NMOS chain changes width four times while its PMOS chain does not. It now can, as ``pr9t_wide`` above.

Pulse width
~~~~~~~~~~~

The write bench follows the planned write cycle, with WL high for two ticks of 1.25 ns. A first pass of the study used a 1 ns WL pulse. There, write 1 at ss, -40 °C failed at a boost of 1.10 for all five attempts, and attempt A gave only 146 mV at 1.15. We read this as the slow end of a 1 passed by an NMOS, whose current falls away as Q nears WL less the threshold, and the threshold is highest when cold. A shorter write pulse in the controller would need the study again.

Sizing code
-----------

``jabtile/sizing.py`` sizes ``pr9t``. We run it as ``python3 -m jabtile.sizing pr9t``, and the command line will call it as ``jabtile size pr9t``. It takes the inverters, the power gates and AC1 as they stand in ``sizes.toml``, refuses the file if PU1 and PU2, PD1 and PD2 or AC1 and MAD differ, and chooses MDR. It snaps every size to the size rules and rewrites only the ``[pr9t]`` table, so other tables of the file stay as they were. Every ngspice run has a folder of its own under ``build/sizing/`` and one thread, and three run at a time. The whole run takes about 90 s, or 4 minutes of processor time, most of it the column's reads.

Standby leakage
~~~~~~~~~~~~~~~

The code runs ``.op`` on the schematic cell with the standby bias of ``benches/leak.sp`` at all five corners at -40, 25 and 125 °C, holding 1 and 0, with WBL low and high. It reads the PSP model's own currents for each device and sums them into three parts.

.. list-table::
   :header-rows: 1

   * - Part
     - PSP quantities
   * - channel
     - ``ids``, counted only for a device that is off in that state
   * - junction
     - ``ijs``, ``ijd``, ``igidl``, ``igisl``
   * - gate
     - ``igs``, ``igd``, ``igb``

A conducting device's channel only carries the leakage of the devices in series with it, so the tables show "on" there. The supply current is formed separately, as the sum of the terminal currents of every device terminal on VDD, WLPD and, when it is high, WBL. The code fails unless that sum agrees with the sources' current to 1e-4. Over the 60 runs they are at most 1.3e-5 apart. Two details of the model matter here. PSP reports ``ide`` and ``ise`` for its internal drain, which is the instance's source when ``sdint`` is -1, and with the signs of an NMOS. It also puts a fixed 1e-15 S between drain and source (``GMIN`` in the kit's PSP103 source) that neither current includes and that ngspice's ``gmin`` option does not change. The code allows for all three.

The tables below are from ``python3 -m jabtile.sizing pr9t`` at the sizes above, in pA, with WBL low. Hold 1 is on the left and hold 0 on the right. The inverters' off pair is PD1 with PU2 when holding 1 and PU1 with PD2 when holding 0.

.. list-table:: tt, 1.20 V, 25 °C
   :header-rows: 1

   * - Devices
     - Hold 1 channel
     - junction
     - gate
     - total
     - Hold 0 channel
     - junction
     - gate
     - total
     - Ratio of totals
   * - inverters, off pair
     - 17.87
     - 0.043
     - 0.577
     - 18.50
     - 17.87
     - 0.043
     - 0.577
     - 18.50
     - 1
   * - inverters, on pair
     - on
     - 0.000
     - 8.747
     - 8.747
     - on
     - 0.000
     - 8.747
     - 8.747
     - 1
   * - AC1 with MAD
     - 4.796
     - 0.001
     - 0.338
     - 5.136
     - 4.796
     - 0.001
     - 0.338
     - 5.136
     - 1
   * - MDR
     - 0
     - 0.010
     - 0.000
     - 0.010
     - 0
     - 0.084
     - 0.478
     - 0.562
     - 0.0187
   * - PGP with PGN
     - on
     - 0.000
     - 8.747
     - 8.747
     - on
     - 0.000
     - 8.747
     - 8.747
     - 1
   * - all devices
     - 22.67
     - 0.055
     - 18.41
     - 41.14
     - 22.67
     - 0.128
     - 18.89
     - 41.69
     - 0.9868
   * - supply current
     -
     -
     -
     - 41.14
     -
     -
     -
     - 41.69
     - 0.9868

.. list-table:: sf, 1.08 V, -40 °C, the state furthest from a ratio of 1
   :header-rows: 1

   * - Devices
     - Hold 1 channel
     - junction
     - gate
     - total
     - Hold 0 channel
     - junction
     - gate
     - total
     - Ratio of totals
   * - inverters, off pair
     - 1.699
     - 0.002
     - 0.260
     - 1.961
     - 1.699
     - 0.002
     - 0.260
     - 1.961
     - 1
   * - inverters, on pair
     - on
     - 0.000
     - 3.549
     - 3.549
     - on
     - 0.000
     - 3.549
     - 3.549
     - 1
   * - AC1 with MAD
     - 0.009
     - 0.000
     - 0.056
     - 0.065
     - 0.009
     - 0.000
     - 0.056
     - 0.065
     - 1
   * - MDR
     - 0
     - 0.000
     - 0.000
     - 0.000
     - 0
     - 0.003
     - 0.409
     - 0.412
     - 2.3e-6
   * - PGP with PGN
     - on
     - 0.000
     - 3.549
     - 3.549
     - on
     - 0.000
     - 3.549
     - 3.549
     - 1
   * - all devices
     - 1.709
     - 0.002
     - 7.414
     - 9.124
     - 1.709
     - 0.005
     - 7.823
     - 9.536
     - 0.9568
   * - supply current
     -
     -
     -
     - 9.127
     -
     -
     -
     - 9.540
     - 0.9568

The row of all devices sums the parts, while the supply current is the exact figure, and at these two points they agree to 0.1 %. Over all 30 states the schematic's ratio runs from 0.95678 to 0.99975. The inverters, the power gates and AC1 with MAD balance exactly, and the whole imbalance is MDR. When the cell holds 0, QB puts MDR's gate at VDD over a source and drain at VSS, and the gate tunnels through its overlaps, 0.41 pA of the 9.54 pA at sf, -40 °C. That current follows MDR's width and not its length, and lengthening MDR from 0.13 to 1.06 um moved the lowest ratio only from 0.95679 to 0.95678. A device that put the same gate overlap on Q would cancel it. The ratio meets its limit of 0.8 without one, so we leave it.

Read device
~~~~~~~~~~~

This subsection and the next record the first sizing of MDR, on an assumed 8.9 fF of RBL. MDR on the column's read window, further below, replaces it.

MDR's read current is its current with the selected row's VVSS at VDD, RBL at VSS and the cell holding 1 (QB low). The target comes from the read budget at ss, 1.08 V, -40 °C. RBL must lead the reference by 150 mV within 0.5 ns, which is 40 mV for the sense amplifier's offset at three sigma, the specification's 50 mV, and 60 mV kept for the reference and the replica. The reference conducts half the read-1 current, so RBL itself must swing about 300 mV in 0.5 ns.

The load on RBL is measured by a transient at ss, -40 °C on eight instances of the extracted ``pr9t``, all unselected, four holding 1 and four holding 0, with the sense amplifier's input on RBL. That input is a PMOS of W 1 um, L 0.13 um with its gate on RBL and an isolation NMOS of W 0.3 um, L 0.13 um with its drain on RBL and its gate at VDD. The PMOS's source and drain sit at VDD, where its gate sees the inverted channel, the larger of its two loads. A DC current of 1 uA charges RBL, and C = I Δt / ΔV between 0.05 and 0.25 V.

A wider MDR is not better. With the minimum MDR, RBL rises at about 10 V/ns at ff, 1.32 V, -40 °C, and the sense amplifier samples it one gate delay after the replica's trip, so the weakest MDR that meets the target at ss is best. The code tries W 0.3 um with L from 0.13 to 2.0 um on the 5 nm grid at ss, -40 °C and keeps the candidate with the least current that still reaches the target with a 40 % margin. We keep W at 0.3 um because the generator does not draw a narrower MDR clean yet. With MDR at W 0.2 um, L 0.13 um, ``signoff run signoff/array8x8.toml --only drc,lvs`` on a copy of the tree fails DRC on ``V1.c1``.

The margin is 40 % because the column transient takes longer than C ΔV / I. The current falls as RBL rises, and a long MDR draws part of its channel charge from RBL as it turns on. At the chosen size the transient takes 20 % longer than C ΔV / I, and the remainder covers MDR's mismatch, the pre-discharge device and the wire outside the cells, none of which the measured load contains.

The two time checks run on the same column with the candidate's length written into the extracted MDR. Only L changes, so MDR's diffusions and with them RBL's junction load stay as drawn. For the time to 300 mV the selected row's VVSS rises in 20 ps, the time runs from its 50 % point, and the seven other cells hold 1, which loads RBL most. For the slope at ff the seven others hold 0, which lets RBL rise fastest. The code fails rather than write a size whose time to 300 mV at ss exceeds 0.5 ns.

The load depends on the drawn cell, so the choice was iterated through the layout. The first run, on the extraction with MDR at L 0.13 um, measured 9.263 fF and chose L 1.02 um. After ``make`` the extraction gave 8.937 fF and the code chose L 1.06 um. A third run on the extraction of L 1.06 um chose L 1.06 um again. The figures below are from that run, ``python3 -m jabtile.sizing pr9t``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - RBL capacitance, eight extracted cells and the sense input
     - 8.937 fF
   * - target current, 300 mV in 0.5 ns
     - 5.362 uA
   * - required with the 40 % margin
     - 7.507 uA
   * - chosen MDR
     - W 0.30 um, L 1.06 um
   * - next weaker candidate, L 1.065 um, refused
     - 7.489 uA
   * - read current, ss, -40 °C
     - 7.522 uA
   * - read current, ff, 125 °C
     - 11.607 uA
   * - standby current, the largest of the four states, ss, -40 °C
     - 2.067 pA
   * - standby current, the largest of the four states, ff, 125 °C
     - 9777 pA
   * - read-to-hold current ratio, ss, -40 °C
     - 3.64e6
   * - read-to-hold current ratio, ff, 125 °C
     - 1187
   * - time to 300 mV by C ΔV / I, ss, -40 °C
     - 0.357 ns
   * - time to 300 mV by transient, ss, -40 °C
     - 0.429 ns
   * - RBL slope from 0.1 to 0.3 V, ss, -40 °C
     - 0.829 V/ns
   * - RBL slope from 0.1 to 0.3 V, ff, 1.32 V, -40 °C
     - 1.849 V/ns

The slopes fit the sense timing. The replica trips at about 0.1 V of RBL and the sample follows one buffer delay later, 170 ps at ss and 70 ps at ff, so the sampled read-1 level is about 0.1 + 0.829 × 0.17 = 0.24 V at ss and 0.1 + 1.849 × 0.07 = 0.23 V at ff, both inside the planned 0.2 to 0.3 V.

``tests/test_sizing.py`` checks the code against two independent figures. The summed supply current at tt, 25 °C agrees with ``hold1_pa`` and ``hold0_pa`` of ``signoff sim signoff/array8x8.toml leak --corner tt --schematic`` within 2 % (41.14 pA against 41.1392 pA holding 1 with WBL low). MDR's read current at tt, 25 °C agrees with C dV/dt of the same MDR charging 1 pF from 10 to 30 mV within 10 % (9.837 uA from ``.op`` against 9.830 uA from the transient). The bracketed figures are from the run logs of ``python3 -m pytest -q tests/test_sizing.py``.

Sign-off at the new size
~~~~~~~~~~~~~~~~~~~~~~~~

The lengthened MDR is drawn clean in DRC and LVS (``signoff run signoff/array8x8.toml --only drawn -v``). The figures below are from ``signoff run signoff/array8x8.toml -j 3`` on the extracted cell at commit 2f503a8. The earlier column is the run of 814c24f quoted above, which a local run at 0e74c21 reproduced.

.. list-table::
   :header-rows: 1

   * - Row
     - MDR L 0.13 um
     - MDR L 1.06 um
     - Worst point now
   * - ``cell_ratio``
     - 0.96684 to 0.99986
     - 0.96763 to 0.99986
     - sf, -40 °C
   * - ``hold_snm``
     - 435.85 mV
     - 435.86 mV
     - fs
   * - ``write_trip``
     - 485.16 mV
     - 469.86 mV
     - ss, -40 °C, writing 1
   * - ``write_gate_voltage``
     - 1.518 V
     - 1.518 V
     - ff
   * - ``pr9t.area_um2``
     - 18.717
     - 23.46
     -

The cell grows by a quarter. The write margin falls by 15 mV where writing 1 is weakest. We read that as MDR's larger gate on QB, which the second inverter must discharge within the word-line pulse. The margin is still three times its limit of 150 mV. The patch of the fault ``wide_balancer_cell`` carries the ``[pr9t]`` table as context, so it was regenerated against the new file, and the fault still fails ``cell_ratio``.

MDR on the column's read window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn column carries 14.94 fF on RBL and 29.19 fF on REF at ss, 125 °C with ISO high, against the 8.9 fF that the first sizing assumed. The code measures that load on ``build/extracted/column8.spice`` with 2 uA into each line from 0.03 to 0.13 V, and sizes MDR on the column itself, between two corners of the read window of ``doc/read_study.rst``. That window is the range of ISO times in which both reads keep 70.6 mV of differential and at most 0.3 V of common mode at ISO's fall. The slow corner is ss, 125 °C, where ``read_access`` wants DOUT within 2 ns of the selected VVSS at 50 %. The fast corner is ff, -40 °C, where the bitlines move fastest and the window is shortest.

The code finds both windows with the drawn MDR. Transients with ISO held high place a grid of ISO times 50 ps apart around each window's edges, and each ISO time then has a read of its own with ISO's real edge, as in the study. At ss, 125 °C SAE follows ISO by 170 ps and the run lasts until DOUT settles, which gives the time from ISO's fall to a valid DOUT. The replica is to fire ISO at about the same fraction of the read at every corner, so we ask the slow corner for the room that the fast window gives. The latest ISO time that still meets 2 ns, over the slow window's opening, must be at least the fast window's closing over its opening. The bitlines' times follow C / I, so MDR's current at ss, 125 °C must grow by the ratio of the two. We take the weakest MDR that reaches it, because a stronger one only shortens the fast window, into which the replica's detector delay and ISO's 40 ps edge must fit. If no candidate reaches it, the code takes the strongest and says so.

.. list-table:: MDR from the read window, ``python3 -m jabtile.cli size pr9t`` on the working tree over commit aa2b60f
   :header-rows: 1

   * - Figure
     - Drawn at L 1.06 um
     - Drawn at L 0.50 um
   * - RBL and REF load, ss, 125 °C, ISO high
     - 14.94 and 29.19 fF
     - 15.01 and 28.95 fF
   * - MDR's current at ss, 125 °C, RBL at 0.15 V
     - 5.334 uA
     - 10.691 uA
   * - window at ss, 125 °C, opens
     - 586 ps
     - 256 ps
   * - ISO's fall to a valid DOUT there
     - 1410 ps
     - 1432 ps
   * - DOUT with ISO at the opening
     - 1996 ps
     - 1688 ps
   * - latest ISO for DOUT within 2 ns, over the opening
     - 590 ps, 1.007
     - 568 ps, 2.218
   * - window at ff, -40 °C, and its closing over its opening
     - 214 to 450 ps, 2.098
     - 92 to 213 ps, 2.309
   * - current required at ss, 125 °C
     - 11.120 uA
     - 11.130 uA
   * - chosen MDR
     - W 0.30 um, L 0.50 um
     - W 0.30 um, L 0.50 um

At L 1.06 um the latch needs 1.41 ns from ISO's fall to a valid DOUT at ss, 125 °C, so ISO must fall by 590 ps, 4 ps after the window opens, and the replica has no room. The code asked for 11.12 uA, which L 0.475 um gives. The column generator draws the reference device clean only from L 0.5 um. At 0.475 and 0.48 um ``signoff run signoff/array8x8.toml --only drc,lvs`` on copies of commit aa2b60f fails M1.b 16 times in the reference strip, and at 0.5, 0.55, 0.6 and 0.7 um it passes. So the candidates start at L 0.5 um, and the code took that strongest one, 4 % short of the target. On the column drawn at L 0.50 um the slow corner keeps a ratio of 2.22 against the fast window's 2.31, and a second run there chose L 0.50 um again.

``tests/test_sizing.py`` holds the measured load to a second figure. While the column reads 1 at tt, 25 °C, RBL rises from 0.1 to 0.3 V at MDR's current over that load within 10 %. The study at L 0.50 um gives 1.307 and 1.296 V/ns, with the seven other cells at 0 and at 1, against 1.281 V/ns from 19.216 uA over 15.00 fF.

The column stays 6.8 um wide, since the generator keeps that pitch and gives the reference strip what a shorter MDR frees. The bitcell narrows, and ``pr9t.area_um2`` falls from 23.46 to 20.604 um2 and ``pr9t2.area_um2`` from 42.32 to 37.168 um2. The windows at all four corners of the study follow, from ``python3 benches/studies/read_study.py -j 3`` at each size. DOUT is the latest of the four reads with ISO at the window's opening.

.. list-table:: Read window in ps after the selected VVSS at 50 %
   :header-rows: 1

   * - Corner
     - L 1.06 um
     - DOUT
     - L 0.50 um
     - DOUT
   * - ss, -40 °C
     - 408 to 898
     - 2082
     - 188 to 446
     - 1877
   * - ss, 125 °C
     - 586 to beyond 1200
     - 1996
     - 256 to 600
     - 1688
   * - ff, -40 °C
     - 214 to 450
     - 764
     - 92 to 213
     - 659
   * - tt, 25 °C
     - 336 to 724
     - 1201
     - 147 to 345
     - 1027

The latch, not MDR, now sets the access. At ss, -40 °C DOUT comes 1.88 ns after the selected VVSS with ISO at the window's opening and after 2 ns once ISO falls later than about 240 ps. From ISO at 400 ps, where the sampled common mode passes 0.26 V, read 1 gives no valid DOUT within 2 ns of SAE at all. When SAE turns the tail on, it lifts the held gates to about 0.5 V and the pair nearly stops conducting, as the sense amplifier section below describes for the first drawing. ``read_access`` also holds ss, -40 °C, so the sense amplifier has to decide faster there.

The cell rows at the new size hold. The L 1.06 um column is from ``signoff run signoff/array8x8.toml --only drc,lvs,pex,spec -j 3`` on a copy of commit aa2b60f after ``make layouts netlists extracted``, and the L 0.50 um column from the same command on the working tree over that commit after ``make``. DRC, LVS and extraction pass on all seven cells in both.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - MDR L 1.06 um
     - MDR L 0.50 um
     - Worst point at L 0.50 um
   * - ``cell_ratio``
     - 0.8 to 1.25
     - 0.96763 to 0.99986
     - 0.96763 to 0.99986
     - sf, -40 °C
   * - ``cell_ratio_tran``
     - 0.8 to 1.25
     - 0.99096 to 0.99107
     - 0.99096 to 0.99107
     - tt
   * - ``hold_snm``
     - at least 250 mV
     - 435.86 mV
     - 435.85 mV
     - fs
   * - ``read_snm``
     - at least 250 mV
     - 403.78 mV
     - 403.78 mV
     - fs, 125 °C
   * - ``write_trip``
     - at least 150 mV
     - 303.75 mV
     - 447.19 mV
     - ss, -40 °C
   * - ``write_gate_voltage``
     - at most 1.65 V
     - 1.6083 V
     - 1.6159 V
     - ff, -40 °C
   * - ``wl_boost``
     - at least 1.10
     - 1.1187
     - 1.1195
     - ff, 125 °C
   * - ``pair_spread``
     - at most 10 %
     - 3.294 %
     - 3.286 %
     - sf, -40 °C
   * - ``sense_offset``, ``sense_offset_negated``
     - at most 40 mV
     - 20.353, 20.588 mV
     - 20.353, 20.588 mV
     - ff
   * - ``sense_offset_cold``, ``sense_offset_cold_negated``
     - at most 40 mV
     - 15.095, 14.782 mV
     - 15.095, 14.782 mV
     - ss, -40 °C, 0.2 V

The write margin at ss, -40 °C grows by 143 mV, and the boost and the gate voltage rise by a few millivolts. We read both as QB's lighter load, since MDR's gate on QB is less than half its former area. The largest gate voltage keeps 34 mV below its limit, against 42 mV before. The sense amplifier is drawn the same at both sizes, so its offset rows do not move.

Read butterfly
~~~~~~~~~~~~~~

``benches/read_snm.sp`` opens the loop as ``benches/snm.sp`` does, but with the cell in the read condition. WL is low, both power gates conduct, the selected row's VVSS is at VDD and WBL is low or high. Of all this, only MDR reaches the storage nodes, through its gate on QB. With its source at VDD, MDR's gate passes current into QB, and that current grows with RBL at any level of QB. A lone MDR at tt, 25 °C passes 10 pA into a low QB with RBL at VSS and 23 pA with RBL at VDD (``.op`` of the device alone). A released RBL rises from VSS only through MDR, so we hold it at VSS and at VDD, which bound every level a read can reach, and the project row ``read_snm`` takes the worst of the four butterflies. We do not let RBL float. In DC a floating RBL with MDR off settles where MDR's leakage meets ``gmin``, a level that no column sees. MDR's capacitances play no part in a DC butterfly, so the kick that VVSS's rise puts on QB through MDR's gate overlap belongs to the column's read transient.

.. list-table:: Read SNM in mV, the worst of WBL low and high with RBL at VSS and at VDD
   :header-rows: 1

   * - Corner
     - Extracted, -40 °C
     - 25 °C
     - 125 °C
     - Schematic, -40 °C
     - 25 °C
     - 125 °C
   * - tt
     - 501.49
     - 482.43
     - 447.66
     - 499.84
     - 480.86
     - 446.32
   * - ss
     - 486.83
     - 469.98
     - 438.94
     - 485.92
     - 469.09
     - 438.13
   * - ff
     - 510.00
     - 489.90
     - 452.98
     - 507.43
     - 487.56
     - 451.08
   * - sf
     - 460.83
     - 444.64
     - 413.67
     - 460.04
     - 443.82
     - 412.87
   * - fs
     - 453.60
     - 435.86
     - 403.78
     - 452.13
     - 434.48
     - 402.63

The worst point is fs at 125 °C, 403.78 mV extracted and 402.63 mV on the schematic, against the limit of 250 mV. The figures are from ``signoff sim -j 3 signoff/array8x8.toml read_snm``, with and without ``--schematic``, on the working tree on top of commit b5e4397.

The read SNM equals the hold SNM to the printed 0.01 mV. In the butterfly files at tt, 25 °C, on the cell with the pull-downs at 1 um (see Writing 1 when cold), the two differ by at most 2 nV, and the read square is the larger by up to 1.97 nV with RBL at VDD. At these sizes the lobe with QB high is the smaller one, and MDR's gate leaks out of a high QB in hold but not in read. At minimum devices the lobe with QB low was the smaller, and the read square lay 0.05 to 0.52 µV below the hold square. Either way the difference agrees with a hand bound. A lone MDR at L 0.50 um passes 11.05 pA into a low QB with RBL at VDD and 4.92 pA with RBL at VSS (``.op`` of the device alone at tt, 25 °C). The second inverter holds QB with an output conductance of at least 7.98 µS on the extracted cell, so QB moves by at most 1.4 µV, and the largest move in the extracted butterfly is 0.451 µV. The square moves by no more than QB does. These figures come from ``signoff sim signoff/array8x8.toml snm read_snm --corner tt --at temp=25`` on the working tree that became commit 127d239, as ``tests/test_read_snm.py`` runs it, which holds these relations.

Row driver
----------

``rowdrv`` holds one row's drivers, pitched to the cell row so that a cell abutted on its right continues WL, WLPD, VVSS and WLPU on second metal. The decoded select SEL gates the three strobes of the port table.

.. list-table:: Ports of ``rowdrv``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - SEL
     - input
     - decoded row select
   * - WR
     - input
     - write strobe, raises the boosted WL
   * - PG
     - input
     - power-gate strobe, raises WLPU and lowers WLPD
   * - RD
     - input
     - read strobe, raises VVSS
   * - WL, WLPU, WLPD, VVSS
     - output
     - the row lines of the cells
   * - VDD, VSS
     - supply
     - 

The word line is bootstrapped. When SEL and WR are both high, MP pulls WL to VDD. After the delay of three stacked stages (see Standby current below), MP is released, and one gate after that the kick inverter lifts the bottom plate of CB from VSS to VDD, which carries WL above VDD. When WR falls, KICK falls first and the NOR then turns MN on, so WL is never pulled low while it is kicked. CB is an NMOS capacitor, gate on WL, source and drain on KICK, chosen over the kit's MIM capacitor because it fits the row pitch on the lower metals. A MOS capacitor is not linear. It ends the kick with only the boost across it and is partly depleted, so we sized it from the simulated boost through the extracted driver and row, not from Cb/(Cb+CL).

The boost study (``python3 benches/studies/boost_study.py``, tables in ``doc/write_study.rst``) swept CB at W 1.0 um from L 0.25 to 0.50 um at ss and ff, -40 °C, with both row patterns. Only L 0.40 and 0.45 um meet the boost, the write trip and the gate voltage together. L 0.35 um holds 1.122 at ss but only 101 mV of trip margin, shorter ones do not write a 1 at ss, -40 °C at all, and L 0.50 um puts 1.651 V on a gate at ff. We chose L 0.40 um, the middle of the two that pass. CB is now W 1.3 um at that length, for the wider AC1 of the present cell (see Writing 1 when cold).

The kick overshoots. At ss, -40 °C with the row at 0, WL peaks at 1.253 V and holds 1.225 V at the end of the pulse (``signoff sim signoff/array8x8.toml write --corner ss --at temp=-40 --at search=0`` on commit b06e6e0). The cell is written at the settled level, and the write study's 1.10 was a flat level held through the pulse. So the ``wl_boost`` row takes the lowest WL level in the last nanosecond of the write pulse, not the peak, and ``write_gate_voltage`` keeps the peak. With the peak, a CB at half its width still showed 1.102 at ss, -40 °C while the row at 0 was not written. Its settled level is 1.081.

.. list-table:: The write through the extracted driver and row, CB W 1.0 um L 0.40 um, signoff run of commit d3a5977
   :header-rows: 1

   * - Row
     - Limit
     - Range
     - Worst point
   * - ``write_trip``
     - at least 150 mV
     - 303.75 to 514.69 mV
     - ss, -40 °C, row at 0
   * - ``write_gate_voltage`` (project row)
     - at most 1.65 V
     - 1.269 to 1.608 V
     - ff, 125 °C
   * - ``wl_boost`` (project row)
     - at least 1.10
     - 1.119 to 1.176
     - ff, 125 °C, both rows

The row is built from the extracted pair. Row 0 of each ``pr9t2`` is a cell of the written row and its row 1 a cell of the next row, held in standby with WL low, so the written row sees the pair's own wiring and the next row sees its WBL swing. The two searched cells in columns 7 and 8 are single extracted ``pr9t`` cells, at the far end of the word line from the driver, because the locked row ``write_trip`` is held on ``pr9t``. Dummies at both ends are wired to WL like the other cells and hold the row's data, which is the heavier load at ss and the more boosting data at ff.

The boost droops during the pulse, by 28 to 46 mV at -40 °C and by 101 to 114 mV at 125 °C on the extracted netlists, counted from the peak. The study traced it to MP's channel. Once WL is above VDD, MP's drain becomes its source, and with its gate at VDD it conducts in weak inversion. Its drain junction forward-biases by the boost too, but carries only 12 to 30 nA at 125 °C on the schematic, which accounts for less than 0.4 mV of the droop. The trip margin at 125 °C is still above 500 mV, so we left MP's gate at VDD. The hot droop sets the lowest ``wl_boost``, 1.119 at ff, 125 °C, where the peak is 1.195.

A longer MP does not help. With MP at L 0.20 um the droop at ff, 125 °C with the row at 0 fell only from 100.6 to 93.0 mV on the extracted row and from 318 to 309 mV on the schematic (``signoff sim signoff/array8x8.toml write --corner ff --at temp=125 --at search=0``, with and without ``--schematic``, on copies of commit b5faaa9 with the MP line of ``sizes.toml`` changed). WL falls until MP's subthreshold current has died out, about 0.16 V above VDD at ff, 125 °C, where MP's threshold is lowest. A smaller W/L moves that level only by the logarithm of the ratio. Setting MP's drain junction areas on WL to zero in the extracted netlist of the same run left the droop at 100.8 mV, so the junction plays no part. A gate that follows WL would remove the droop, since MP's gate-source voltage would then be zero.

A word line of sixteen cells, as the next release's tile needs, settles at only 1.045 at ss, -40 °C with this CB (1.079 at the peak), and the cell is not written. The next release starts from that figure and needs a larger CB, checked against 1.65 V at ff (the same CB gives 1.626 V there).

The end of the write
~~~~~~~~~~~~~~~~~~~~

WBL must hold the written level until AC1 is off. Q floats while the row's power gates are off, and an AC1 still on with its bitline at VSS pulls a written 1 back down. WL falls only after EN, KICK, the NOR and MN, several gates after WR, while a driver that followed WR would release WBL two gates after it. So the column's write driver is a NAND of DIN and PG, which rises a tick before WR and falls a tick after it. WBL then holds until PG falls at tick 4, and DIN must stay set until then. In the write bench every written bitline follows PG in the same way.

``benches/write_cycle.sp`` writes row 7 of the extracted column through its own driver and the extracted row driver in the planned cycle, with 1 and with 0, each into cells that hold the other value. The seven other columns of the row draw from WL, WLPU, WLPD and VVSS through current-controlled sources that copy this column's pin currents, so the row driver sees a whole row. After the next cycle, which is idle, every cell of the column must hold its value. The project row ``write_cycle`` counts the cells that do not, and ``write_release`` holds the time from WL falling through a tenth of the supply to WBL falling through nine tenths when writing 1. ``write_flip`` holds QB's fall from the supply, in percent of the supply, as WL falls through half the supply when writing 1, so that the cell must have flipped while the word line is high. ``write_cycle_mismatch`` and ``write_flip_mismatch`` hold the same two figures over 10 samples at ss, -40 °C.

.. list-table:: Write rows, ``signoff run signoff/array8x8.toml --only drc,lvs,pex,spec`` on the tree of commit 127d239
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst point
   * - ``write_cycle``
     - at most 0
     - 0 at every point
     -
   * - ``write_release``
     - at least 0 ps
     - 337 to 879 ps
     - ss, 125 °C
   * - ``write_flip``
     - at least 90 %
     - 100.01 to 100.25 %
     - sf, 125 °C
   * - ``write_cycle_mismatch``
     - at most 0
     - 0 in every sample
     -
   * - ``write_flip_mismatch``
     - at least 90 %
     - 100.19 to 100.35 %
     - ss, -40 °C
   * - ``write_trip``
     - at least 150 mV
     - 413 to 506 mV
     - fs, 125 °C
   * - ``wl_boost``
     - at least 1.10
     - 1.1199 to 1.1694
     - ff, 125 °C
   * - ``write_gate_voltage``
     - at most 1.65 V
     - 1.250 to 1.574 V
     - ff, -40 °C

The write bench judges a cell as written only if QB has crossed half the supply before WL falls through half the supply, and the cell still holds the value at the end. A figure above 100 % means that QB has already dipped below VSS.

Writing 1 when cold
~~~~~~~~~~~~~~~~~~~

AC1 passes a 1 only up to WL less its threshold, raised by body effect. At ss, 1.08 V, -40 °C the boosted word line settles near 1.23 V and Q stops near 0.6 V. The second inverter switches at 0.53 V there (its transfer curve on the schematic devices), so QB falls, but only slowly, and with minimum devices it had not finished when WL fell. The power gates' return then settled the cell from wherever Q and QB stood. A 1 written through the whole row driver load was lost in 2 of 10 samples and 8 of 30, and ``write_flip`` gave 79.16 % without mismatch and 45.38 % over 10 samples (``signoff sim`` of ``write_cycle`` on commit d5b40d1).

The boost cannot go higher, since ``write_gate_voltage`` is already within 80 mV of 1.65 V at ff. So the cell writes 1 faster from the same Q. Wider pull-downs lower the second inverter's switching point and pull QB down harder, and a wider AC1 brings Q closer to its limit and narrows AC1's mismatch. The two inverters stay identical and MAD stays equal to AC1, so the standby balance holds. A longer pull-up does not help, because in this kit a longer PMOS has the lower threshold and its inverter switches higher, at 0.548 V for L 0.25 um against 0.531 V.

We tried the sizes below by editing the widths in the extracted column of commit d5b40d1 and running ``write_cycle`` at ss, -40 °C without mismatch and over 30 samples. The drawn cell's junctions and wiring at each size are not in these runs.

.. list-table:: Written 1 at ss, 1.08 V, -40 °C, 31 runs each
   :header-rows: 1

   * - PD1, PD2 (um)
     - AC1, MAD (um)
     - 1 lost
     - ``write_flip`` below 90 %
     - least ``write_flip``
   * - 0.30
     - 0.30
     - 8
     - 21
     - 27.9 %
   * - 0.60
     - 0.40
     - 1
     - 6
     - 62.2 %
   * - 1.20
     - 0.30
     - 0
     - 5
     - 66.2 %
   * - 1.20
     - 0.40
     - 0
     - 2
     - 81.8 %
   * - 0.80
     - 0.50
     - 0
     - 1
     - 82.8 %
   * - 1.00
     - 0.50
     - 0
     - 1
     - 89.5 %
   * - 0.80
     - 0.60
     - 0
     - 0
     - 91.1 %
   * - 1.00
     - 0.60
     - 0
     - 0
     - 97.8 %
   * - 1.20
     - 0.60
     - 0
     - 0
     - 100.0 %

We chose PD 1.0 um with AC1 and MAD at 0.6 um. Drawn, it lost no 1 and gave at least 100.03 % over the same 30 samples (at PD 1.2 um, 99.61 %). The cell grows from 4.04 x 5.10 um to 5.06 x 5.80 um, and the column keeps its pitch of 6.8 um because the reference strip narrows.

The wider AC1 loads the word line, and with CB at W 1.0 um ``wl_boost`` fell to 1.1031 at ff, 125 °C, against 1.10. CB at W 1.2 um gave 1.1153 and 1.561 V of gate voltage, and at W 1.3 um 1.1203 and 1.576 V. We took W 1.3 um. The heavier word line also falls more slowly, and with MN at W 0.3 um ``write_release`` gave -21.2 ps at ss, 125 °C. At W 0.5 um it gives 337 ps and at 0.6 um 398 ps. We took W 0.5 um, which also tightens the release over mismatch at ss, -40 °C to 318 to 410 ps over 10 samples. With MN at 0.3 um and CB at 1.0 um it spread from -31 to 269 ps over 30 samples. These figures are from ``signoff sim`` of ``write_cycle`` and ``write`` on copies of the working tree over commit d5b40d1.

The cells now leak more, and the cells' share of the array's standby current grows. At tt, 25 °C ``array_spread`` gives 0.134 % and ``array_spread_corners`` at most 0.505 % (sf, -40 °C), and ``cell_ratio`` 0.97836 at the least (sf, -40 °C). ``hold_snm`` is 404.18 mV at fs and ``read_snm`` 366.29 mV at fs, 125 °C. These are from the signoff run of the table above.

The read select
~~~~~~~~~~~~~~~

RD raises the selected row's VVSS through the inverter VVSS_P and VVSS_N. VVSS carries the sources of the row's eight MDR and of the eight columns' reference devices, so VVSS_P supplies sixteen read currents when every column reads 1 and eight when every column reads 0. The replica starts from SEN through its own select and drops ISO at a fixed time whatever VVSS does, so every millivolt that VVSS loses under this load slows both bitlines before the latch samples them.

VVSS_P is W 6 um in six fingers of 1 um. In the read bench, which loads VVSS with the seven other columns' currents, VVSS stands 6.3 to 7.3 % below VDD at ISO's fall when every column reads 1 and 3.5 to 4.0 % when every column reads 0, over the five corners without mismatch. At W 2 um it stood 15 % below VDD at fs, and ``bitline_swing_read1`` fell to 21.1 mV. VVSS_P is off with the full supply across it in every row in standby, so its width costs standby current. At 6 um the array bench gives the periphery 10.43 nA at tt against 9.09 nA at 2 um, and ``rowdrv.area_um2`` grows from 120.08 to 131.27 um2. We did not go wider, because the periphery dilutes what the cells' imbalance adds. With MAD at four times AC1 (``wider_balancer_array``) the extracted array spreads 11.36 % at tt with VVSS_P at 6 um and 10.85 % at 8 um, against the limit of 10 %, while the read-1 swing at fs without mismatch gains only 1.4 mV from 6 to 8 um.

The figures at 6 um are from ``signoff run signoff/array8x8.toml --only drc,lvs,pex,spec`` and ``signoff sim signoff/array8x8.toml read --samples 0`` on the working tree over commit 9688e28, and those at 2 um from ``signoff sim signoff/array8x8.toml read`` on commit 9688e28 itself. The 8 um figures and the fault's spread come from ``signoff sim`` of the read and array standby benches on copies of the tree of commit e13623e with the new read bench and VVSS_P at 4, 6 and 8 um.

Standby current
~~~~~~~~~~~~~~~

In standby SEL, WR, PG and RD are low, so every node of the driver rests at a rail or inside an off stack. The supply current is then the channel current of the off devices and the gate tunnelling of the on ones. ``benches/studies/rowdrv_leak.py`` runs ``.op`` on the extracted ``rowdrv`` and on its rendered schematic at the tt, ss and ff corners of the limits file, that is tt at 1.20 V and 25 °C, ss at 1.08 V and 125 °C and ff at 1.32 V and -40 °C. On the schematic it reads every device's PSP currents and gives each device its part of the supply current, the current into those of its terminals that sit on nets above half the supply. The parts must add up to the source's current within 0.1 %, or the study fails.

The first driver drew 854 pA at tt on the extraction. The table gives the largest parts on the schematic, from the study on a copy of commit d2cd502.

.. list-table:: Standby current of the first driver by device, schematic (pA)
   :header-rows: 1

   * - Device
     - W / L (um)
     - State
     - tt
     - ss, 125 °C
     - ff, -40 °C
   * - D2_N
     - 0.3 / 0.5
     - on
     - 94.18
     - 24.32
     - 342.86
   * - MP, KICK_P, VVSS_P, each
     - 2.0 / 0.13
     - off
     - 84.08
     - 780.37
     - 45.54
   * - D1_N, D3_N, each
     - 0.3 / 0.5
     - off
     - 58.25
     - 650.42
     - 14.15
   * - WLPU_P
     - 1.0 / 0.13
     - off
     - 42.04
     - 390.19
     - 22.77
   * - EN_P, D4_P, each
     - 0.8 / 0.13
     - off
     - 35.16
     - 312.0
     - 20.04
   * - MN, KICK_N, VVSS_N, each
     - 1.0 / 0.13
     - on
     - 29.36
     - 5.59
     - 135.68
   * - D1_P, D3_P, each
     - 0.5 / 0.5
     - on
     - 20.13
     - 6.31
     - 53.42
   * - NOR_PA, NOR_PB, each
     - 1.0 / 0.13
     - on
     - 15.59
     - 5.08
     - 45.31
   * - the other 27 devices
     -
     -
     - 143.4
     - 348.1
     - 410.9
   * - all, schematic
     -
     -
     - 878.2
     - 5068
     - 1586
   * - all, extraction
     -
     -
     - 853.8
     - 5059
     - 1520

At tt the off devices carry 514 pA and the gates of the on devices 364 pA. Hot at ss the off channels carry 98 % of the current, and cold at ff the gates carry 85 %. An on device's part is almost all gate current, and an off device's almost all channel current. The three long-channel delay inverters took 253 pA at tt, 29 % of the whole, because a long NMOS is a poor choice in this kit both ways. Off, D1_N at L 0.5 um leaks 58 pA where NOR_NA, as wide at L 0.13 um, leaks 4.8 pA, and on, D2_N's large gate tunnels 94 pA. The off PMOS of 2 um width each took 84 pA.

The extraction draws 2.8 % less than the schematic at tt, 0.2 % less at ss and 4.1 % less at ff. That is the kit's ``pre_layout`` switch. The schematic leaves it at 1, where the kit's model gives every gate an overlap about 9 nm longer than at 0, which the extraction sets, and with it more overlap tunnelling, which weighs most at ff. The same study on the schematic with ``pre_layout=0`` added to every device gave 854.9, 5059 and 1520 pA.

The driver now builds its delay from stacks at L 0.13 um. D1 and D3 pull down through three NMOS in series and D2 pulls up through two PMOS, each against one device on the other side, and every device of the chain is W 0.3 um, L 0.13 um. An off stack leaks a small part of one device's current, 1.0 pA for D1's three NMOS at tt against 58 pA for the long D1_N. A switching stack is slow, so the chain keeps its delay without long channels. The other changes only narrow devices whose edges have room, and all of them are in the table. The NAND gates keep their sizes, because RSL shares them and drives the inverter that sets the read's VVSS edge. VVSS_N, VVSS_P, NOR_N and CB are unchanged too.

.. list-table:: Sizes changed in the ``[rowdrv]`` table (W / L in um)
   :header-rows: 1

   * - Key
     - Before
     - After
     - Devices
   * - DELAY_N
     - 0.30 / 0.50
     - 0.30 / 0.13
     - stacks of three in D1 and D3, single in D2
   * - DELAY_P
     - 0.50 / 0.50
     - 0.30 / 0.13
     - stack of two in D2, single in D1 and D3
   * - EN_N, EN_P
     - 0.50, 0.80
     - 0.30, 0.50
     - EN and D4
   * - KICK_N, KICK_P
     - 1.00, 2.00 in two fingers
     - 0.30, 1.00 in one
     - KICK
   * - MP
     - 2.00 in two fingers
     - 1.60 in two fingers
     - MP
   * - MN
     - 1.00
     - 0.30
     - MN
   * - NOR_P
     - 1.00
     - 0.30
     - NOR_PA, NOR_PB
   * - WLPU_N, WLPU_P
     - 0.50, 1.00
     - 0.30, 0.30
     - WLPU

The delay from EN to C3 has two bounds. MP must bring WL to VDD before it is released, which is tightest at ff, and the kick must settle before the last nanosecond of WR, where ``wl_boost`` is measured from 3.25 ns, which is tightest at ss, -40 °C. A stack slows down more than a long inverter when cold at ss. At ff, -40 °C WL now reaches 99 % of VDD 62 ps before MP is released, against 134 ps before, and at ss, -40 °C KICK crosses half the supply at 2.96 ns, against 2.73 ns before. These times are from the decks of the write runs below at ``search = 0``, run again with ``meas`` lines on EN, PU_N, C3, KICK and WL. An earlier attempt, which also had three PMOS in D2 and EN_P at 0.30 um and KICK_P at 0.60 um, kicked at 3.33 ns there, after the window opens, and gave ``wl_boost`` 1.040 at ss, -40 °C (``signoff sim signoff/array8x8.toml write -j 3`` on a copy of commit d2cd502 with those sizes). The stacks and the new links add columns, and ``rowdrv.area_um2`` grows from 115.34 to 120.08 um2.

.. list-table:: Standby current before and after (pA), by stage, schematic, and in all on both netlists
   :header-rows: 1

   * - Stage
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - delay, D1 to D3
     - 253.5
     - 18.2
     - 1447
     - 68.7
     - 479.4
     - 46.5
   * - read select, RSL and VVSS
     - 130.0
     - 130.0
     - 808.5
     - 808.5
     - 223.3
     - 223.3
   * - kick, KCK and KICK
     - 130.0
     - 63.8
     - 808.5
     - 413.8
     - 223.3
     - 86.4
   * - word line, MP and MN
     - 113.4
     - 75.6
     - 786.0
     - 625.0
     - 181.2
     - 61.7
   * - EN and D4
     - 94.2
     - 57.8
     - 628.6
     - 380.0
     - 146.5
     - 74.4
   * - power gates, PGT and WLPU
     - 70.5
     - 35.1
     - 415.0
     - 122.0
     - 118.0
     - 74.6
   * - NOR, REL and WEN
     - 86.6
     - 62.5
     - 174.8
     - 166.9
     - 214.3
     - 143.2
   * - all, schematic
     - 878.2
     - 443.0
     - 5068
     - 2585
     - 1586
     - 710.1
   * - all, extraction
     - 853.8
     - 425.2
     - 5059
     - 2577
     - 1520
     - 661.6

On the extraction at tt the driver now draws 425.2 pA against 853.8 pA, half as much. The "before" figures are from ``python3 benches/studies/rowdrv_leak.py`` on a copy of commit d2cd502 and the "after" figures from the same command on the working tree over that commit, after ``make build/rowdrv.gds build/netlists/rowdrv.spice`` and ``signoff extract signoff/array8x8.toml rowdrv``. The read select is now the largest stage, 130 pA of 443 pA at tt, of which VVSS_P takes 84 pA and VVSS_N 29 pA. It is left as it was, since it sets the read's VVSS edge.

The write rows hold at every point where they run, with about the same margins as before. The "after" figures are from ``signoff sim signoff/array8x8.toml write -j 3`` on the working tree over commit d2cd502 with the change, and the "before" figures from the same command on a copy of that commit. ``benches/write.sp`` was written again by ``benches/write_deck.py``, so that ``write.max_gate_v`` covers the new devices. Each figure is the worse of the row at 0 and the row at 1. The trip margin moves in steps of 8.4 mV, the last bisection step at 1.08 V.

.. list-table:: Write rows before and after the change, through the extracted driver and row
   :header-rows: 1

   * - Corner
     - ``wl_boost`` before
     - after
     - ``write_gate_voltage`` before (V)
     - after (V)
     - ``write_trip`` before (mV)
     - after (mV)
   * - tt, -40 °C
     - 1.1691
     - 1.1688
     - 1.4456
     - 1.4416
     -
     -
   * - tt, 25 °C
     - 1.1720
     - 1.1677
     - 1.4510
     - 1.4412
     -
     -
   * - tt, 125 °C
     - 1.1579
     - 1.1542
     - 1.4514
     - 1.4392
     -
     -
   * - ss, -40 °C
     - 1.1495
     - 1.1582
     - 1.2784
     - 1.2822
     - 447.19
     - 447.19
   * - ss, 25 °C
     - 1.1557
     - 1.1579
     - 1.2849
     - 1.2823
     - 497.81
     - 497.81
   * - ss, 125 °C
     - 1.1602
     - 1.1577
     - 1.2907
     - 1.2840
     - 514.69
     - 514.69
   * - ff, -40 °C
     - 1.1807
     - 1.1743
     - 1.6159
     - 1.5993
     -
     -
   * - ff, 25 °C
     - 1.1672
     - 1.1626
     - 1.6156
     - 1.5989
     -
     -
   * - ff, 125 °C
     - 1.1195
     - 1.1206
     - 1.6018
     - 1.5918
     -
     -
   * - sf, -40 °C
     - 1.1534
     - 1.1580
     - 1.2855
     - 1.2865
     - 472.50
     - 472.50
   * - sf, 25 °C
     - 1.1587
     - 1.1572
     - 1.2917
     - 1.2871
     - 480.94
     - 480.94
   * - sf, 125 °C
     - 1.1468
     - 1.1435
     - 1.2958
     - 1.2871
     - 489.38
     - 489.38
   * - fs, -40 °C
     - 1.1662
     - 1.1715
     - 1.2986
     - 1.2985
     - 506.25
     - 506.25
   * - fs, 25 °C
     - 1.1723
     - 1.1716
     - 1.3041
     - 1.2979
     - 506.25
     - 506.25
   * - fs, 125 °C
     - 1.1717
     - 1.1674
     - 1.3082
     - 1.2980
     - 514.69
     - 506.25

The lowest ``wl_boost`` is still at ff, 125 °C, now 1.1206. A narrower MP conducts less once WL is above VDD, and the droop there falls from 124.1 to 111.7 mV with the row at 1. The highest gate voltage, at ff, -40 °C with the row at 1, falls from 1.6159 to 1.5993 V, and WL's peak there from 1.615 to 1.598 V. We read that as KICK_P at half its width raising CB's plate more slowly, so that the kick overshoots less. The fault ``half_boost`` still fails ``wl_boost`` on the new driver, at 1.0858 at ff, 125 °C (``signoff sim signoff/array8x8.toml write --at search=0 --at temp=-40,25,125 -j 3`` on a copy with CB at W 0.5 um).

The read bench drives the selected row's VVSS through the extracted driver, and the redrawn cell puts 6.76 fF on VVSS against 6.49 fF, summed from the capacitors on VVSS in ``build/extracted/rowdrv.spice``. Without mismatch the read margins move by less than 0.7 mV and the access time by at most 3 ps. At tt ``read.margin0_mv`` and ``read.margin1_mv`` go from 124.37 and 116.26 mV to 123.90 and 115.71 mV, and at ss, -40 °C from 132.68 and 134.01 mV to 132.12 and 133.35 mV (``signoff sim signoff/array8x8.toml read --corner tt --samples 0``, and ``--corner ss --at temp=-40``, on copies of commit d2cd502 without and with the change). The read rows with mismatch were not run again.

The periphery
^^^^^^^^^^^^^

This split was made with the read select VVSS_P at 2 um, before it was widened to 6 um (section "The read select"), which adds about 1.3 nA. The array bench (``doc/array_leak.rst``) then gave the periphery 9.1 nA at tt, of which the row drivers and the decoder took 3.8 nA. ``benches/studies/periphery_leak.py`` splits the rest as ``rowdrv_leak.py`` splits the row driver. It runs ``.op`` on the rendered schematics of ``column8`` and ``replica`` with the inputs where ``benches/array_leak.sp`` puts them. PRE is high, RD, WR, PG, SEN and DIN are low, the rows are in standby, and ISO is high and SAE low as the replica holds them, so WBL, RBL and REF rest at VSS. The eight cells' Q and the column's DOUT hang on their rails through sources of their own, whose current counts as supply. The study refuses an operating point in which a QB or DOUT_N did not follow or a held source carries more than 1 uA. Each device gets its part of the supply current as in the row driver's study, with the same 0.1 % agreement, and the parts are summed by block after the instance names in the templates.

.. list-table:: Blocks of ``column8``
   :header-rows: 1

   * - Block
     - Instances
   * - cells
     - ``XCELLS0`` to ``XCELLS3``
   * - reference strip
     - ``REF0`` to ``REF7``
   * - foot
     - PRE_R, PRE_F, CREF and the write driver's NAND and inverter
   * - sense amplifier
     - ``XSENSE`` less its output latch
   * - output latch
     - OUT_* and OUTN_* in ``XSENSE``

The same levels run on the extracted ``column8`` and ``replica`` for their totals. The cells' part of the extracted column comes from four extracted ``pr9t2`` at the same levels, as in the array bench. The figures below are from ``python3 benches/studies/periphery_leak.py`` on the working tree of 2026-12-23, with the netlists and extractions that ``build/`` held that day.

.. list-table:: Standby current by block, cells and DOUT at 1 (pA)
   :header-rows: 1

   * - Block
     - tt
     - ss, 125 °C
     - ff, -40 °C
   * - cells, eight
     - 329.1
     - 1820
     - 626.2
   * - reference strip
     - 0.08
     - 446.1
     - 0.00
   * - foot
     - 231.0
     - 540.4
     - 590.2
   * - sense amplifier
     - 198.6
     - 2968
     - 243.3
   * - output latch
     - 79.25
     - 498.8
     - 104.4
   * - column less its cells, schematic
     - 508.9
     - 4454
     - 937.9
   * - column less its cells, extraction
     - 491.7
     - 4447
     - 889.1
   * - replica, schematic
     - 700.9
     - 6585
     - 706.1
   * - replica, extraction
     - 686.4
     - 6579
     - 666.8

Neither the stored data nor DOUT moves the periphery. Its part is the same to 0.01 pA for the cells at 0 and at 1 with DOUT at 0 and at 1, in all four combinations. The extraction draws 3.4 % less than the schematic at tt, 0.1 % less at ss and 5.2 % less at ff for the column, and 2.1, 0.1 and 5.6 % less for the replica. That is the ``pre_layout`` switch again. The same runs on copies of the schematics with ``pre_layout=0`` added to every device gave the column less its cells 491.7, 4447 and 889.1 pA and the replica 686.4, 6579 and 666.8 pA, the extraction's figures.

.. list-table:: The largest devices outside the cells, schematic (pA)
   :header-rows: 1

   * - Device
     - W / L (um)
     - State
     - tt
     - ss, 125 °C
     - ff, -40 °C
   * - CREF
     - 2.0 / 0.735
     - on
     - 122.6
     - 37.9
     - 336.1
   * - TAIL_R, TAIL_F, each
     - 2.0 / 0.13
     - off
     - 62.7
     - 659.2
     - 28.7
   * - INV_P
     - 1.2 / 0.13
     - off
     - 48.7
     - 466.8
     - 25.5
   * - OUTN_PA, OUTN_PB, each
     - 0.6 / 0.13
     - off
     - 27.8
     - 231.1
     - 17.2
   * - PAIR_RA to PAIR_FB, each
     - 2.0 / 0.13
     - on
     - 0.07
     - 374.4
     - 0.00
   * - INV_N
     - 0.6 / 0.13
     - on
     - 15.4
     - 2.9
     - 69.5
   * - PRE_R, PRE_F, each
     - 0.5 / 0.13
     - on
     - 11.9
     - 2.3
     - 53.2
   * - replica DRIVE3_P
     - 8.0 / 0.13
     - off
     - 296.6
     - 3062
     - 144.7
   * - replica SELECT_P
     - 2.0 / 0.13
     - off
     - 84.1
     - 780.4
     - 45.5
   * - replica DETECT_N
     - 3.0 / 0.13
     - off
     - 80.5
     - 607.6
     - 26.1
   * - replica SELECT_N, DRIVE3_N, each
     - 1.0 / 0.13
     - on
     - 29.4
     - 5.6
     - 135.7

At tt the column's periphery splits evenly between its off devices (258 pA), nearly all channel current, and its on devices (251 pA), nearly all gate current. Cold at ff the on devices carry 86 %. CREF is a PMOS held in inversion, its gate on REF at VSS and its channel on VDD, so its whole gate tunnels. The tails, the write driver's PMOS and the output latch's idle PMOS are off with the full supply across them. Hot at ss the junctions between PMOS diffusions at VSS and the n-well carry 2.5 nA of the column's 4.5 nA. That is why the input pair and the reference devices appear there, although they are on with nothing across their channels, and why the eight sense amplifiers then take 23.7 nA of the periphery's 68 nA. In the replica, the SAE driver DRIVE3_P is off with the full supply across it while SAE rests low, and at 297 pA at tt it draws more than any device of the column.

The parts add up to what the array bench measures. The table puts the extracted parts together as the array holds them, with the address at 0, so that row 0's driver has SEL high and the decoder raises SEL0. The last row is the periphery that the array bench prints with all cells at 1, taken from ``doc/array_leak.rst`` and not run again.

.. list-table:: The array's periphery by part, extraction (pA)
   :header-rows: 1

   * - Part
     - tt
     - ss, 125 °C
     - ff, -40 °C
   * - eight columns less their cells
     - 3934
     - 35579
     - 7113
   * - replica
     - 686
     - 6579
     - 667
   * - sixteen dummy cells
     - 712
     - 3245
     - 1509
   * - eight row drivers
     - 3401
     - 20746
     - 5245
   * - decoder
     - 354
     - 2023
     - 629
   * - sum
     - 9087
     - 68171
     - 15163
   * - array bench
     - 9095
     - 68177
     - 15165

The sum falls 0.09 % short of the bench at tt and 0.01 % short at ss and ff. The columns, the replica, eight drivers of 425 pA and the decoder's 354 pA alone give 8376 pA at tt, 719 pA short. The gap is the two dummy columns. Their word lines are high on WBL at VSS, so every AC1 in them is on and tunnels through its gate, and each of their sixteen cells draws 44.5 pA against 39.6 pA for a cell holding 0 in standby. The same split on the schematic ``pr9t2`` at both biases puts nearly all of the difference on AC1, whose gate draws 5.2 pA a cell. The bench takes its cells' part from copies of the 64 array cells, so the dummies count as periphery. Row 0's driver with SEL high draws 0.3 pA more than an idle one at tt, 127 pA more at ss and 48 pA less at ff.

Outside the row drivers the largest part at tt and ff is the eight feet, 1.85 and 4.72 nA, and CREF is more than half of it, 0.98 and 2.69 nA. Its gate current comes with the inverted channel that gives REF its capacitance while REF is low, so no change of bias removes it, but a capacitor without a thin gate in CREF's place, such as the kit's MIM capacitor ``cap_cmim`` of the same capacitance, should carry next to none with every size kept. We have not tried that.

Sense amplifier
---------------

``sense_amp`` decides between RBL and its reference REF near VSS, so its input pair is PMOS.

.. list-table:: Ports of ``sense_amp``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RBL, REF
     - input
     - read bitline and reference bitline
   * - ISO
     - input
     - high while the pair's gates follow the bitlines, falls to hold them
   * - SAE
     - input
     - sense enable pulse, turns the tail on and the reset off
   * - DOUT
     - output
     - the result, held until the next read if PRE stays low until SAE has fallen
   * - VDD, VSS
     - supply
     - 

Between reads SAE is low, the tail is off and two reset devices hold both latch nodes XR and XF at VSS. While ISO is high, NMOS isolation devices join RBL and REF to the gates INR and INF of the input pair. When ISO falls the gates keep the sampled levels, so SAE may come any time later with no race against the bitlines. SAE turns the PMOS tail on and the reset off. The side whose gate is lower conducts more, its latch node rises first and the cross-coupled NMOS load pulls the other node down. XF winning means RBL was above REF. Equal inverters buffer XR and XF into a NAND latch that sets or clears DOUT and holds it while both nodes are reset.

The first version drove the latch's NOR gates straight from XR and XF, and each node's load then depended on what DOUT held. Without mismatch that gave 2 to 4 mV of offset that depended on the last result. The buffers give both nodes the same load in either state, and the offset of the schematic without mismatch is now within the bisection's 0.8 mV step at every corner.

The layout is the RBL half and its mirror (``doc/sense_amp_layout.rst``). The first drawing placed the two sides' devices and tracks wherever they packed best. Without mismatch, its extracted netlist decided with an offset of -23 to -39 mV, because XF had 2.1 fF more wiring than XR and INF 1.7 fF more than INR, with unequal couplings to SAE, SAE_N and TAIL. The first mirrored cell balanced these to within 0.04 fF and decided within -1.2 to -2.0 mV at every corner (``signoff sim signoff/array8x8.toml offset --samples 0`` on commit d3a5977, and the same at ss, -40 °C with ``--at cm=0.2,0.3``). It was 23.3 um wide, five bitcells. The drawing at the column pitch, 6.80 um wide, keeps the mirror and turns every device across the cell. Its latch nodes differ by 0.006 fF and its held gates by 0.004 fF, and it decides within the bisection's 0.39 mV at every corner without mismatch (``signoff sim signoff/array8x8.toml offset --samples 0`` on commit cb0242b).

.. list-table:: Sizes in the ``[sense_amp]`` table
   :header-rows: 1

   * - Device
     - W x L (um)
     - Note
   * - input pair PAIR_R, PAIR_F
     - 2 fingers of 2.0 x 0.13 a side
     - interdigitated on two diffusions, one dummy finger at each end, inside an n-well guard ring
   * - load LOAD
     - 1.0 x 0.25
     - strong enough to pull the losing node below its buffer's threshold when hot
   * - tail TAIL
     - 2.0 x 0.13 a side
     - one device in each half of the layout, 1.0 um until the read bench
   * - SAE inverter SAE_P, SAE_N
     - 0.5 x 0.13 and 0.3 x 0.13 a side
     - drives SAE_N to the tail and the resets
   * - isolation ISO, reset RESET
     - 0.3 x 0.13
     - 

We started with the planned pair of W 1 um a side. Its offset over ten mismatch samples at ss was 41.8 mV at three sigma on the schematic, past the 40 mV row. Doubling the pair and lengthening the load brought that to 25.1 mV (``signoff sim signoff/array8x8.toml offset --corner ss --schematic --samples 10``).

On the mirrored layout, ff is the corner with the widest spread, since the pair there runs with the most overdrive. We tried three finger widths on the extracted cell with the 40 samples of the rows, by ``make layouts netlists extracted`` and ``signoff sim signoff/array8x8.toml offset``. The 1.0 um run is of commit 5a32106, and the 1.5 um and 2.0 um runs are of copies of commit 43821cc with the three pair lines of ``sizes.toml`` changed, at ff and tt only. The figure is the larger of ``sense_offset`` and ``sense_offset_negated``.

.. list-table:: Finger width of the input pair, 40 samples, extracted
   :header-rows: 1

   * - Finger W (um)
     - Sigma at ff (mV)
     - Row figure at ff (mV)
     - Sigma at tt (mV)
     - Area (um2)
   * - 1.0
     - 13.5
     - 45.30, missed
     - 10.4
     - 252.79
   * - 1.5
     - 14.5
     - 46.63, missed
     - 12.0
     - not measured
   * - 2.0
     - 9.17
     - 29.59
     - 6.72
     - 276.11

The 1.5 um fingers spread no less than the 1.0 um ones over the rows' draw, where the area alone would predict 11 mV. We took 2.0 um, which keeps 10 mV of margin there, and later traced the 1.5 um figure to the draw. The table below repeats the three widths at ff on copies of commit 3c2ca52 with the pair lines of ``sizes.toml`` changed, on the schematic and on the extracted cell, with the rows' draw and two more (``signoff sim signoff/array8x8.toml offset --corner ff --samples 40``, with ``--schematic`` or ``--seed 11`` or ``--seed 23``).

.. list-table:: Sigma of the offset at ff over 40 samples (mV)
   :header-rows: 1

   * - Finger W (um)
     - Schematic, rows' draw
     - Extracted, rows' draw
     - Extracted, seed 11
     - Extracted, seed 23
   * - 1.0
     - 8.79
     - 13.5
     - 15.6
     - 16.8
   * - 1.5
     - 7.32
     - 14.5
     - 12.6
     - 14.2
   * - 2.0
     - 6.42
     - 9.17
     - 10.7
     - 10.3

On the schematic the sigma falls with the square root of the area, as it should. On the extracted cell, a sigma from 40 samples moves by 10 to 20 % from one draw to the next, and over the three draws the 1.5 um fingers sit between the other two. The extracted cell spreads 1.4 to 2 times as much as the schematic at every width. With 2.0 um fingers the larger of the two row figures is 29.59 mV on the rows' draw, 34.19 mV with seed 11 and 34.10 mV with seed 23, so another draw leaves about 6 mV of margin rather than 10.

Why the first drawing spread more
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/studies/offset_sigma/`` traced the factor on the first mirrored drawing of commit 141af54, at ff over 40 samples. signoff's seed gives a schematic device and its extracted twin different mismatch draws, because Magic writes the devices in another order and with their areas, so the study writes every variant with its devices in the schematic's order to hold one draw. On that draw the extracted devices without wiring spread by 6.76 mV and the whole extraction by 9.29 mV. The devices' geometry plays no part, and neither does the wiring's resistance.

The extra spread is the pair's mismatch of length, width and current factor, which the wiring brings out. On the pair alone that part gives 1.64 mV on the extracted devices and 7.10 mV on the whole extraction, while the pair's threshold mismatch gives 4.15 and 4.47 mV. The kit draws a length error of 2 nm on every finger, whatever its area, so wider fingers do not shrink this part. What brings it out is mostly ISO's wiring beside each held gate, 1.45 fF a side, which pulls the held gates to -0.063 V when ISO falls (0.120 V without wiring). The pair then runs with more overdrive, where a current mismatch weighs more. Putting those two couplings to VSS alone brings the extraction from 9.29 to 7.25 mV. The latch nodes' 13.5 fF make up most of the rest, since the schematic with the four extracted totals of XR, XF, INR and INF lumped to VSS gives 7.80 mV.

The drawing at the column pitch keeps ISO off the held gates (0.019 fF a side) and puts 11.0 fF on each latch node. ISO's fall now takes the held gates from 0.2 V to 0.152 to 0.163 V at the five corners. Its extraction spreads by 6.82 mV at ff in the rows' draw (``.ci/run`` on a clean clone of commit 32959cf) and the schematic by 6.42 mV in its own draw, but those are two draws. On one draw the study gives the whole extraction 7.95 mV against 6.79 mV for the schematic on seeds 1 to 40, a ratio of 1.17, and 6.45 against 7.05 mV on seeds 41 to 80, a ratio of 0.91, where the first drawing gave 1.37. Over all 80 samples the ratio is 1.04, and a sigma over 40 samples is known only to about 11 %. The pair's current-factor mismatch is still brought out, now by the latch nodes' load rather than by ISO, to about three times its spread without wiring, but the load's and the isolation devices' shares fall with the wiring and keep the total close. These runs are in ``benches/studies/offset_sigma/README.md``, on commit cb0242b.

The pair of 4.0 um a side has four times the gate area of the planned pair and loads RBL through ISO. The sizing code chose MDR's length for a lighter RBL, so the column step has to take the pair into its RBL load.

Isolation and kickback
~~~~~~~~~~~~~~~~~~~~~~

When ISO falls, the isolation devices give up their channel charge and pull both held gates down, and any wiring that ISO has beside the gates adds to the step. After ISO, whatever still couples to a held gate carries a bitline's later move, or the latch's own, into the held differential. The offset bench prints both, each input on its own. The kickback is the step on each 10 fF bitline, floating from 0.5 ns, across the fall of ISO and across the rise of SAE. The hold share is the change of the held differential for a 100 mV step on one bitline after ISO has fallen and before SAE, in percent of that step.

The drawing at the column pitch shields the held gates (``doc/sense_amp_layout.rst``). Each bitline has 0.031 fF of wiring to its held gate and ISO 0.019 fF, against 1.16 and 1.45 fF in the first mirrored drawing.

.. list-table:: Isolation and kickback at the column pitch, extracted, 40 samples, both inputs
   :header-rows: 1

   * - Corner
     - Held gates after ISO (V)
     - Kick at ISO (mV)
     - Kick at SAE (mV)
     - Hold share (%)
   * - tt
     - 0.156 to 0.158
     - -23.7 to -22.3
     - 0.9 to 1.2
     - 0.50 to 0.57
   * - ss
     - 0.161 to 0.163
     - -19.7 to -18.6
     - 0.9 to 1.0
     - 0.52 to 0.56
   * - ff
     - 0.152 to 0.154
     - -28.6 to -26.7
     - 0.9 to 1.5
     - 0.49 to 0.56
   * - sf
     - 0.161 to 0.163
     - -20.0 to -18.9
     - 0.9 to 1.1
     - 0.50 to 0.56
   * - fs
     - 0.160 to 0.162
     - -21.1 to -19.9
     - 0.8 to 1.0
     - 0.51 to 0.57
   * - ss, -40 °C, 0.2 V
     - 0.161 to 0.163
     - -19.6 to -18.6
     - 0.9
     - 0.51 to 0.57
   * - ss, -40 °C, 0.3 V
     - 0.262 to 0.264
     - -18.8 to -17.8
     - 0.8
     - 0.51 to 0.57

These figures are from the logs of the offset rows in ``.ci/run`` on a clean clone of commit 32959cf (``kick_iso_rbl_mv``, ``kick_iso_ref_mv``, ``kick_sae_rbl_mv``, ``kick_sae_ref_mv``, ``hold_rbl_pct``, ``hold_ref_pct``, and ``inr_before`` of the hold transients). The hand bounds of ``tests/test_offset.py``, from the extracted capacitances, hold the share of both inputs on this drawing too. What is left of the share is mostly the isolation device's own drain-to-source capacitance, and what is left of the kick at ISO is its channel charge, which the schematic shows as well (-37 to -31 mV at ff, where the extracted gates carry more capacitance).

The first mirrored drawing had ISO's wiring beside each held gate, and on it the gates sampled at 0.2 V landed near -0.05 V. Its figures follow, taken from the same lines in the logs of the offset rows in ``.ci/run`` on a clean clone of commit 3c2ca52.

.. list-table:: Isolation and kickback of the first mirrored drawing, extracted, 40 samples, both inputs
   :header-rows: 1

   * - Corner
     - Held gates after ISO (V)
     - Kick at ISO (mV)
     - Kick at SAE (mV)
     - Hold share (%)
   * - tt
     - -0.056 to -0.051
     - -55.2 to -51.3
     - 48.2 to 61.1
     - 10.6 to 12.0
   * - ss
     - -0.042 to -0.038
     - -45.4 to -43.0
     - 46.1 to 48.6
     - 11.0 to 12.0
   * - ff
     - -0.066 to -0.059
     - -68.3 to -62.7
     - 49.3 to 69.0
     - 10.4 to 11.9
   * - sf
     - -0.037 to -0.034
     - -45.3 to -42.8
     - 46.1 to 53.7
     - 10.7 to 11.9
   * - fs
     - -0.036 to -0.032
     - -48.2 to -45.0
     - 41.5 to 47.6
     - 10.7 to 12.0
   * - ss, -40 °C, 0.2 V
     - -0.041 to -0.037
     - -44.0 to -41.9
     - 42.6 to 48.1
     - 10.7 to 12.1
   * - ss, -40 °C, 0.3 V
     - 0.058 to 0.061
     - -42.0 to -40.6
     - 40.1 to 43.9
     - 10.7 to 12.1

On the schematic the kick at SAE and the hold share are zero, so on that drawing both came from the wiring. A hand figure from the extracted capacitances bounds the hold share. The bitline's coupling over the held gate's wiring alone gives 20.6 %, and with the pair's full oxide capacitance added it gives 7.9 %. The 10.9 % measured at tt without mismatch (``signoff sim signoff/array8x8.toml offset --corner tt --samples 0`` on commit 3c2ca52) lies between, and puts about half the pair's oxide capacitance on the gate. ``tests/test_offset.py`` holds both inputs to these bounds and the schematic below 1 %.

The kick at SAE comes after the sample and does not disturb the decision in progress. The hold share matters to the column. RBL keeps charging for one buffer delay after ISO falls, by up to 0.7 V at ff according to the sense timing of the architecture. On the first mirrored drawing about 11 % of that reached the held gate, and on the drawing at the pitch about 0.5 % does, so the latch decides on what the bitlines held at ISO's fall. The column's read bench, which moves the bitlines after ISO, is where what is left shows.

When SAE turns the tail on, TAIL rises to about 1 V and lifts the held gates through the pair's gate capacitance, both by about the same amount. The figures of this paragraph are of the first mirrored drawing. At ss, -40 °C with the inputs sampled at 0.3 V and equal, the gates start at 0.07 V after ISO and reach 0.36 V 0.4 ns after SAE and 0.40 V after 0.7 ns, while the balanced latch is still deciding. That is close to where the pair stops conducting, and the latch decides more slowly there. These levels are from the deck of ``signoff sim signoff/array8x8.toml offset --corner ss --at temp=-40 --at cm=0.3 --samples 0`` on commit 3c2ca52, run once to 2 ns with ``v(xdut.inr)`` printed. The bench accepts a slow decision inside the search but requires a clear one at both ends of the range. The sampled levels of the column should stay at or below 0.3 V for this reason.

Replica column
--------------

``replica`` gives the eight columns ISO and SAE. SEN raises the replica's own read select RSEL through two inverters, ARM and SELECT, and releases RESET, which held the replica line RBLR at VSS. Two always-on replica devices with their gates on VSS and their sources on RSEL charge RBLR. The line runs the column's full height on RBL's lane and carries eight read devices that stay off at the rows' MDR places, so it has RBL's wire and drains (8.7 fF of wiring against RBL's 7.8 fF on the extractions). The detector inverter DETECT drops ISO once RBLR passes its threshold, and three inverters raise SAE for the eight tails. CLINE is a trim capacitor on the line, left at its least size.

.. list-table:: Devices of ``replica`` (W x L in um)
   :header-rows: 1

   * - Device
     - Size
     - Note
   * - REPLICA_A, REPLICA_B
     - 1.40 x 0.50
     - MDR's length, so that the line follows the read device over corners
   * - LOAD0 to LOAD7
     - MDR, 0.30 x 0.50
     - gates on VDD, sources on VSS
   * - ARM, SELECT
     - N 0.5 / P 1.0, N 1.0 / P 2.0 in 2 fingers
     - RSEL carries 12 fF of wiring
   * - DETECT
     - N 3.0 in 2 fingers / P 0.5
     - a strong pull-down and a weak pull-up put the threshold low
   * - DRIVE1, DRIVE2, DRIVE3
     - P 1.5 / N 0.3, N 2.0 / P 1.0, P 8.0 in 4 fingers / N 1.0
     - skewed toward SAE's rising edge
   * - CLINE, RESET
     - 0.15 x 0.13, N 0.3 x 0.13
     -

We sized it in two passes. The first used the replica's schematic beside the extracted column, row driver and amplifier, with the other seven columns' load on ISO, SAE and VVSS (``benches/studies/column_load.sp``). A line of two MDR-sized devices and a CLINE of 0.6 x 0.5 um put ISO inside the read study's window at all four corners (variant E of ``doc/replica_sweep.rst``). The first extraction of the drawn replica then dropped ISO about 200 ps later at tt. RSEL rose 160 ps after the schematic's, behind 12 fF of wiring and 0.4 kohm on SEN_N, and the line's own wire slowed RBLR. The second pass sized the cell on its own extraction, with ``signoff extract`` after each change. We widened the select inverters and the buffer, cut CLINE to its least size and widened the replica devices from 0.65 to 0.9 and then 1.4 um with DETECT_N at 3.0 um. The table gives ISO's fall after the selected VVSS at 50 % on the last of these, without mismatch, against the window of ``doc/read_study.rst``. The figures are the read bench's (``doc/read_bench.rst``) in the runs without mismatch of ``signoff run signoff/array8x8.toml --only spec``, which the stretch row ``read_dynamic_range`` makes, and of ``signoff sim signoff/array8x8.toml read --corner ss --at temp=-40 --samples 0``, on the sizes of this table.

.. list-table:: ISO's fall with the extracted replica, without mismatch
   :header-rows: 1

   * - Corner
     - ISO (ps)
     - Window (ps)
     - Least differential (mV)
     - Highest common mode (mV)
     - Access (ns)
   * - ss, -40 °C
     - 396
     - 188 to 446
     - 132.0
     - 189.2
     - 2.164
   * - ss, 125 °C
     - 422
     - 256 to 600
     - 103.4
     - 149.7
     - 1.871
   * - ff, -40 °C
     - 177
     - 92 to 213
     - 135.0
     - 187.2
     - 0.738
   * - tt
     - 268
     - 147 to 345
     - 118.7
     - 167.0
     - 1.147

The replica tracks the read over temperature at ss, where ISO moves by 26 ps between -40 and 125 °C, and the window's middle by 111 ps. It lands late in the cold window and early in the hot one, which leaves the least differential at ss 125 °C. ``doc/replica_sweep.rst`` keeps the first pass, on the replica's schematic, and its last variant ``chosen`` shows the present sizes there, where ISO falls far earlier than on the extraction.

Tail at 2 um
------------

With the replica's timing the latch set the column's access at ss, -40 °C. XF took 250 ps to pass half the supply after the tail turned on and XF_N another 690 ps, since both latch nodes rise together until the NMOS load's threshold, about 0.5 V when cold, before the latch regenerates. Doubling both tail devices to 2.0 um brought DOUT at ss, -40 °C from 2.17 to 1.94 ns after the selected VVSS without mismatch and from 2.34 to 1.99 ns on mismatch sample 3, with the schematic replica of the first pass. The pair, the load and the mirror are unchanged, and ``sense_amp`` and ``column8`` stay clean in DRC and LVS at the wider tail.

Load at L 0.25 um
-----------------

Once the latch has decided, the losing side's input device is still on, since its held gate sits near VSS like the winner's. The losing node then settles where the cross-coupled NMOS load sinks that device's current, and the load is weakest against it when hot at the high supply. At L 0.50 um reading 0 with the others at 1 left DOUT at 1 at ff and sf, 1.32 V, 125 °C, and at tt, 1.32 V, 125 °C the losing node ended at 0.62 V (``signoff sim signoff/array8x8.toml read --samples 0 --at vdd=1.08,1.32 --at temp=-40,125`` on commit 6cc561c). The load is now W 1.0 um, L 0.25 um, which doubles its W/L at the same width, so the amplifier keeps its drawing and shrinks from 178.84 to 177.14 um2.

The project rows ``read_tick3`` and ``read_tick3_hot`` hold DOUT valid at tick 3, where SEN falls, over both ends of the supply and temperature ranges at every corner without mismatch, and at tt and ff at 1.32 V and 125 °C over 10 samples. The read bench also prints the losing node where each read ends.

.. list-table:: The load at L 0.25 um, from ``signoff run signoff/array8x8.toml --only drc,lvs,pex,spec`` on the working tree over commit 6cc561c
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - least slack to tick 3, without mismatch
     - 0.33 ns
     - ss, 1.08 V, -40 °C
   * - least slack to tick 3, 10 samples
     - 1.41 ns
     - tt, 1.32 V, 125 °C
   * - losing node where the read ends, without mismatch
     - 0.30 to 0.38 V, 0.39 to 0.48 V and 0.36 to 0.47 V
     - tt, ff and sf, 1.32 V, 125 °C
   * - ``sense_offset``, ``_negated``
     - 31.98 and 27.61 mV
     - ff
   * - ``sense_offset_cold``, ``_cold_negated``
     - 23.65 and 19.74 mV
     - ss, -40 °C
   * - ``column_access``
     - 1.84 ns
     - ss, 125 °C
   * - ``column_access_cold``
     - 1.85 to 2.23 ns, still missed
     - ss, -40 °C

The stronger load costs offset, 31.98 mV at ff against 22.34 mV at L 0.50 um on the working tree over commit 9688e28. We read that as the load's mismatch weighing more against the pair's. It speeds the regeneration, and the column's access at ss, -40 °C falls from 2.32 to 2.23 ns at the slowest sample. We also drew the load at W 2.0 um, L 0.50 um, the same W/L with twice the area. It read right at 1.32 V, 125 °C too and gave the same offset at ff, 31.98 mV, but its larger gates slowed the latch. ``column_access`` reached 1.995 ns and ``column_access_cold`` 2.52 ns, and the slack to tick 3 at ss, 1.08 V, -40 °C fell to 0.03 ns (``signoff sim signoff/array8x8.toml read`` on a copy of commit 50153bf with that size and the tick-3 rows).
