Array layout
------------

``jabtile/tiler.py`` places ``array8x8``, the signed-off block, and ``jabtile/templates/array8x8.spice.j2`` renders its schematic. ``jabtile array --cell pr9t --rows 8 --cols 8 --sense pulsed-pmos`` writes ``build/array8x8.gds``, as does ``python3 -m jabtile.tiler``, and ``make`` draws it after the other cells. Other sizes, bitcells and sense schemes are refused with one line. The tiler draws every part afresh from ``sizes.toml``, copies it into the array's layout without its labels, and returns the placed cell with a netlist of what it placed. A test compares that netlist with the rendered schematic, and LVS compares the layout with the rendered schematic only.

Floorplan
~~~~~~~~~

The parts stand side by side from left to right. The columns, the replica and the dummy columns share the column's rows, and every part at the row pitch uses the rails and row lines of ``pr9t``. Row 2p is placed as drawn and row 2p+1 is mirrored about its VDD rail, and each pair stands one pair step above the one below it, so that neighbouring pairs share a VSS rail and its ties, as in ``column8``. ``pr9t2.step()`` reads the step from the drawn pair as the distance between its two VSS rails, twice that from ``pr9t``'s VSS rail to its VDD rail, so it is 9.82 um at the present sizes and follows a taller bitcell.

.. list-table:: The array from left to right
   :header-rows: 1

   * - Part
     - Contents
   * - ``decoder``
     - the address inverters below the rows and one NAND3 and inverter a row, driving SEL on the row driver's SEL track
   * - strobe straps
     - third-metal straps for WR, RD and PG across the rows, with a second-via on each row driver's input line, and PG's strap on down to the columns' PG bus
   * - ``rowdrv`` ×8
     - one row driver a row, mirrored as the cells are
   * - bridge and ties
     - the drivers' row lines stepping up to fourth metal, and the left dummy's row lines tied to the rails
   * - left dummy column
     - four ``pr9t2`` whose word lines are tied off
   * - bridge
     - the row lines stepping down to second metal and on into column 0
   * - ``column8`` ×8
     - abutting at the column pitch, sharing the row lines, rails, PRE, PG, ISO and SAE
   * - ``replica``
     - abutting column 7, driving ISO and SAE for all eight columns, with a VSS line beside column 7's REF
   * - right dummy column and ties
     - four ``pr9t2`` whose word lines are tied off, and their ties

The drivers' row lines cross the left dummy column on fourth metal, since the dummy's own row lines would otherwise join them. Each line steps up through a second-via, a third-metal pad and a third-via beside the drivers, and down the same way beside column 0. The vias of neighbouring tracks are staggered by 1 um, because Magic reads two second-vias 0.22 um apart as one contact. The kit's deck allows them, but Magic's extraction shorted WL to WLPD and VVSS to WLPU of every row when they stood side by side.

A dummy cell keeps its power gates on, with WLPU and VVSS tied to VSS and WLPD to VDD, and holds 0, with WL tied to VDD and its write bitline to VSS through a via stack on row 0's VSS rail. The row ties are first-metal ties beside the dummy column, and WLPU and VVSS meet on second metal and share one tie. With WL low the dummy cells floated, and at ff the array's operating point left them halfway between their states, drawing 0.3 mA (``doc/array_leak.rst``). The dummy columns' read bitlines are left to their own cells.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Where it is labelled
   * - ADDR0 to ADDR2
     - input
     - the decoder's input pins below the rows
   * - DIN0 to DIN7
     - input
     - each column's DIN on fourth metal
   * - DOUT0 to DOUT7
     - output
     - each column's output latch node on second metal
   * - PRE
     - input
     - the columns' PRE bus, carried out to the left on third metal
   * - RD, WR
     - input
     - their straps
   * - PG
     - input
     - its strap, which also feeds the columns' PG bus
   * - SEN
     - input
     - the replica's SEN
   * - VDD, VSS
     - supply
     - column 0's rails

Timing
~~~~~~

The write benches run the write cycle below, in ticks of 1.25 ns, and the read bench runs the read cycle until DOUT is valid. Both cycles act on the row that ADDR selects, and ADDR is set at tick 0.

.. list-table:: Write cycle
   :header-rows: 1

   * - Tick
     - Event
   * - 0
     - PG rises. The addressed row's power gates turn off, and every column's write driver takes WBL to DIN.
   * - 1
     - WR rises, with DIN already set. The addressed row's word line rises and is then boosted.
   * - 3
     - WR falls, and the word line falls.
   * - 4
     - PG falls, after the word line has fallen. The power gates turn on again and WBL returns to VSS.

DIN must stay set until PG falls. A WR shorter than two ticks is outside what the benches verify. PG must not fall together with WR, because WLPD's rise then couples into the boosted word line.

.. list-table:: Read cycle
   :header-rows: 1

   * - Tick
     - Event
   * - 0
     - PRE falls and releases RBL and REF.
   * - 1
     - RD and SEN rise. RD raises the addressed row's VVSS, and the replica drops ISO and then raises SAE. RD and SEN must reach the array's pins with edges of 40 ps from rail to rail, as in the read bench, and RD must cross half the supply there no later than 5 ps after SEN (``doc/read_bench.rst``). An RD driven straight from a kit buffer rises too slowly and fails ``bitline_swing_read1`` at fs.
   * - 3
     - SEN falls, SAE follows, and DOUT is valid.
   * - 4
     - RD falls and PRE rises.

PRE must stay low until SAE has fallen, or DOUT does not hold the value read.
