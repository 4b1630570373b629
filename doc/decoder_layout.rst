Row decoder
-----------

``jabtile/cells/decoder.py`` draws ``decoder``, which turns the row address ADDR[2:0] into the eight row selects SEL0 to SEL7 of the row drivers, and ``jabtile/templates/decoder.spice.j2`` renders its schematic. ``python3 -m jabtile.cells.decoder`` writes ``build/decoder.gds``, ``jabtile cell decoder -o FILE`` does the same, and ``make`` draws it with the other cells. The tiler places it left of the stack of eight ``rowdrv``, with a strip of strobe straps between them.

Three inverters make the complements ADDR0_N to ADDR2_N. Each row has a NAND3 of the true or complement lines of its own address, followed by an inverter that drives SEL. SEL_k is high when ADDR2 ADDR1 ADDR0 is k in binary, ADDR0 being the least significant bit, and exactly one SEL is high for every address.

Floorplan
~~~~~~~~~

Every row is drawn in the frame of ``pr9t``, between its VSS rail at y = -1.71 um and its VDD rail at 3.20 um, as ``rowdrv`` is. One body cell, ``decoder_row``, holds the NAND3 and the SEL inverter, and each row adds the three second-metal stubs that take its gates to its address lines. Row 0 stands in the frame as drawn. Row 2p+1 is row 2p mirrored about the VDD rail's centre, and rows 2p and 2p+1 stand p pair steps higher, as the ``pr9t2`` pairs of ``column8`` do. The step comes from ``pr9t2.step()`` and is 9.82 um at the present sizes. Neighbouring pairs overlap by 0.78 um and share a VSS rail. Every row places its devices at the same x, so what meets across a shared rail is the same drawing mirrored onto itself.

The NMOS devices stand over the VSS rail and the PMOS devices under the VDD rail, at the heights that ``rowdrv`` uses. The NAND3's NMOS devices are in series from its output Y at the left to VSS at the right, and its PMOS devices share contact columns above them. Y leaves the NMOS row by a short jog to the left, so that its spine keeps clear of the first input pad, and joins the PMOS drains on a bar under the PMOS row. The three gate pads stand in the gap between the rows. B's pad is the higher one, and A's and C's share a height one second-metal pitch lower, because their stubs run to lines on either side of the NAND. The pads follow the PMOS row up, but never so far that C's stub comes closer to SEL than M2.b. That holds them down in the present cell, as in any taller one, where the VDD rail rises further than SEL's track. The SEL inverter stands right of the NAND, and its input comes down from Y between the stages. Its PMOS of 0.5 um stops above SEL's track, so the via up to the track stands on the first-metal spine that joins the two drains. A PMOS wide enough to cross the track carries the via on its own output column instead, and two PMOS fingers are joined by poly under the PMOS row.

The three address inverters stand below row 0, mirrored about row 0's VSS rail, so they share that rail and its tie. Each inverter stands under its two address lines. The true line passes over the inverter's input pad and the complement line over its output column, so that each reaches its line through one via1 and one via2 a minimum second-metal piece apart. The output's via stands higher than the input's, because Magic reads two vias whose gap is exactly V1.b as one contact, and the two risers are only one line pitch apart. That short joined ADDR to ADDR_N in the first extraction.

The address lines run on third metal up the whole cell. The true lines start at the bottom edge, where ADDR0 to ADDR2 are labelled, and the complement lines start at their inverters. A VDD strap on third metal left of the lines and a VSS strap right of them join every rail of the cell through a via1 and a via2 on each rail, so each supply is one net inside the cell. Every rail has one substrate or n-well tie, at x = 0.5 um.

The cell is as wide as the row body or the address inverters need, whichever is wider. With the present sizes the body needs 3.80 um and the inverters 4.18 um, because their n-well stops NW.b short of the right edge, so the inverters set the width.

.. list-table:: The decoder from the bottom
   :header-rows: 1

   * - Part
     - Height (um)
     - Contents
   * - address inverters
     - -7.12 to -1.32
     - three inverters, their VDD rail and n-well, which stop 0.62 um short of the right edge
   * - rows 0 to 7
     - -2.10 to 37.96
     - four mirrored pairs of rows on the pair step of 9.82 um

Right edge
~~~~~~~~~~

The tiler relies on four things at the right edge, and ``tests/test_decoder.py`` checks each of them.

- Each row's SEL runs on second metal on ``rowdrv``'s SEL track, read from ``rowdrv``'s port, and ends at the right edge. The track is centred at y = 1.365 um in an even row and at 5.035 um in an odd one, plus the pair's step.
- Each row's VDD and VSS rails run the whole width, at the positions and widths of ``pr9t``'s rails.
- The n-well of every row meets the right edge exactly as ``rowdrv``'s band does, from 1.30 um to the row's top, mirrored in odd rows. The wells of the two cells abut. The edge stands at least at the outer side of the PCell's own n-well round the SEL inverter's PMOS, so that the band meets it straight. Below row 0 ``rowdrv`` has nothing, so the address inverters' n-well and VDD rail stop NW.b short of the edge.
- Nothing else, neither activ, poly, contact, via nor metal, stands within 0.3 um of the right edge.

Ports
~~~~~

.. list-table:: Ports of ``decoder``
   :header-rows: 1

   * - Port
     - Metal
     - Where
   * - ADDR0 to ADDR2
     - Metal3
     - the true lines from the bottom edge up to row 0, at x = 0.65, 1.67 and 2.69 um
   * - SEL0 to SEL7
     - Metal2
     - each row's SEL line, from its inverter's output to the right edge
   * - VDD
     - Metal1
     - row 0's VDD rail
   * - VSS
     - Metal1
     - row 0's VSS rail

Sizes
~~~~~

Every device is drawn from the ``[decoder]`` table of ``jabtile/sizes.toml``. The table was added by hand below the others, as ``[replica]`` was, and ``jabtile.sizing`` keeps it when it rewrites ``[pr9t]``.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Drives
   * - INV_N, INV_P
     - 0.60 / 0.13, 1.00 / 0.13
     - a complement line, four NAND3 inputs and 42 um of third metal
   * - NAND_N, NAND_P
     - 0.30 / 0.13, 0.30 / 0.13
     - the SEL inverter's input
   * - DRIVE_N, DRIVE_P
     - 0.30 / 0.13, 0.50 / 0.15
     - SEL, with 15 fF taken for ``rowdrv``'s three NAND2 inputs and the line to them

The decoder is sized for low standby current within its timing budget. ADDR is set at tick 0 and RD and WR rise at tick 1, 1.25 ns later, and by then SEL must have passed ``rowdrv``'s NAND2 gates. So we hold the delay from the middle of the address edge to SEL's midpoint, for the slowest row, to 0.8 ns at the project's ss corner (1.08 V, 125 °C), and every SEL must rest within 10 % of a rail 1.1 ns after the address edge. PG, which a write cycle raises at tick 0, is not covered by this budget. The SEL edge has no target of its own. We print it from 20 % to 80 % of the supply, the thresholds of the kit's standard-cell Liberty files.

The PMOS finger is held to 1.0 um by the n-well band. The pads between the NAND's rows hold NAND_N to 1.855 um while NAND_P is 0.525 um or less, and the two widths to 2.38 um together for a wider NAND_P. The generator refuses a table past any of these limits in one line. We drew and extracted the decoder with fourteen size sets, the first being the set drawn for the earlier target of SEL edges under 100 ps. A scratch script on the working tree of 2026-12-23 ran the decks of ``tests/test_decoder.py`` on each extraction. The delay is for the slowest of the eight rows. The standby current is the supply current at tt 25 °C with the address at 0, and at 7 with the true lines on the supply. The sets were drawn before the NAND's series-node strips were put on the 5 nm grid, and the chosen set gave the same figures after that change.

.. list-table:: Size sets tried, extracted
   :header-rows: 1

   * - INV N/P, NAND N/P, DRIVE N/P (W in um, L 0.13 unless given for DRIVE_P)
     - SEL rise, fall (ps)
     - delay rise, fall (ps)
     - standby at address 0, 7 (pA)
     - selection
   * - 0.6/1.0, 1.0/0.5, 1.2/2.0 in two fingers
     - 80.3, 79.8
     - 493, 436
     - 1397, 1490
     - clean
   * - 0.6/1.0, 1.0/0.5, 0.3/0.6
     - 193.5, 218.7
     - 547, 511
     - 748, 841
     - clean
   * - 0.6/1.0, 0.5/0.3, 0.3/0.5
     - 232.4, 219.2
     - 603, 520
     - 480, 573
     - clean
   * - 0.3/0.5, 0.5/0.3, 0.3/0.5
     - 233.2, 221.8
     - 845, 723
     - 436, 489
     - clean
   * - 0.3/0.5, 0.3/0.3, 0.3/0.5
     - 239.8, 221.5
     - 908, 704
     - 373, 426
     - SEL0 at 0.924 V
   * - 0.3/0.5, 0.3/0.3, 0.3/0.5 at L 0.15
     - 274.2, 221.5
     - 940, 708
     - 310, 363
     - SEL4 at 0.948 V
   * - 0.6/1.0, 0.3/0.3, 0.3/0.5
     - 238.8, 219.2
     - 665, 508
     - 417, 510
     - clean
   * - 0.6/1.0, 0.3/0.3, 0.3/0.5 at L 0.15 (chosen)
     - 273.5, 219.3
     - 697, 511
     - 354, 447
     - clean
   * - 0.6/1.0, 0.3/0.3, 0.3/0.5 at L 0.17
     - 304.0, 219.4
     - 724, 515
     - 327, 420
     - clean
   * - 0.6/1.0, 0.3/0.3, 0.3/0.5 at L 0.20
     - 344.7, 219.5
     - 762, 520
     - 307, 400
     - clean
   * - 0.6/1.0, 0.3/0.3, 0.3/0.3
     - 377.6, 216.1
     - 765, 496
     - 343, 436
     - SEL0 at 0.962 V
   * - 0.45/0.8, 0.3/0.3, 0.3/0.5 at L 0.15
     - 273.4, 220.1
     - 757, 582
     - 334, 411
     - clean
   * - 0.6/1.0, 0.4/0.3, 0.3/0.5 at L 0.15
     - 269.5, 219.3
     - 659, 518
     - 385, 478
     - clean
   * - 0.4/1.0, 0.3/0.3, 0.3/0.5 at L 0.15
     - 273.3, 221.0
     - 697, 617
     - 339, 427
     - clean

In three sets a SEL still stood between 10 % and 90 % of the supply 1.1 ns after the address edge, still rising. Most of the standby current flows in the seven idle rows. There the SEL inverter's PMOS is off with the full supply across it, and the on devices of the NAND3 and the SEL inverter's NMOS draw gate current in proportion to their area. In this kit an off PMOS leaks less at a longer channel, and an off NMOS more, so we lengthened only DRIVE_P. Each step of its length from 0.13 to 0.20 um cut 20 to 63 pA and added 27 to 38 ps. Narrowing NAND_N from 0.5 to 0.3 um cut 63 pA of the idle rows' gate current and added 62 ps, since the lighter address lines did not make up for the weaker series stack.

We chose the set that draws 354 pA, below the 400 pA we aimed at, and leaves about 100 ps of the 0.8 ns budget. The address inverters keep their old sizes, because the complement lines set the slowest rows. Halving them put the delay past the budget, and trimming INV_N alone or both devices saved 15 to 20 pA for 60 to 106 ps.

Results
~~~~~~~

The outline and area are those of the drawing of ``make`` at commit 127d239. The other layout figures come from ``signoff run signoff/array8x8.toml --only drawn`` on the working tree of 2026-12-23, with ``parasitics = "rc"``. The other cells, ``array8x8`` with this decoder among them, stayed clean in the same run. The simulated figures come from ``python3 -m pytest tests/test_decoder.py -s`` on the extraction of ``signoff extract signoff/array8x8.toml decoder`` of the same tree. The transient steps the address from 0 to 7 and back to 0, 1.2 ns a step with 50 ps edges, with 15 fF on every SEL. It takes about 5 s of processor time at one thread, and the same deck with 2 ns steps and a 2 ps time step moved no figure by more than 0.3 ps. The standby ``.op`` puts a high address bit on the supply, as the array's standby bench does with its inputs, so that the current includes what the NAND3s draw through the true lines.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``decoder``
   * - Outline (um)
     - 4.18 x 45.08
   * - area (um2)
     - 188.43
   * - wiring (fF)
     - 78.1, with 276 resistors
   * - drc
     - no violation
   * - lvs
     - 70 devices and 13 ports match
   * - rows selected, ss 125 °C
     - exactly the addressed row in each of the nine steps
   * - ADDR to SEL delay, rising and falling SEL, ss 125 °C, 15 fF
     - 697 ps and 511 ps, slowest row, against 800 ps
   * - SEL rise and fall, 20 to 80 %, ss 125 °C, 15 fF
     - 273.5 ps and 219.3 ps, slowest row
   * - standby supply current, tt 25 °C, ``.op``
     - 354 pA with the address at 0, 416 pA at 5 and 447 pA at 7

The slowest row is row 0 as the address steps from 7 to 0, because all three of its complement lines must rise before its NAND3 pulls Y down. A complement line carries four NAND3 inputs and 42 um of third metal beside the true line, which switches the other way, so the delays are long beside the schematic's. The same deck on the rendered schematic gives 430 ps and 303 ps. With the address at 0, the standby current is 15 % of the 2.37 nA that 64 cells draw at 37 pA each.
