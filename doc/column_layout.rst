Column
------

``jabtile/cells/column8.py`` draws ``column8``, the column as it stands in the array, and ``jabtile/templates/column8.spice.j2`` renders its schematic. ``python3 -m jabtile.cells.column8`` writes ``build/column8.gds``, ``jabtile cell column8 -o FILE`` does the same, and ``make`` draws it with the other cells. The column is one pitch wide, the mirrored bitcell pair ``pr9t2`` and its reference strip, 6.80 um, and 77.245 um tall.

Floorplan
~~~~~~~~~

.. list-table:: The column from the bottom
   :header-rows: 1

   * - Part
     - Height (um)
     - Contents
   * - ``sense_amp``
     - 26.05
     - the amplifier at the column pitch (``doc/sense_amp_layout.rst``)
   * - foot
     - 11.135
     - the pre-discharge devices of RBL and REF, REF's load CREF, the write driver, a VDD rail with its n-well tie
   * - four ``pr9t2`` and their strips
     - 40.06
     - rows 0 to 7, each pair one pair step (``pr9t2.step()``, 9.82 um) above the last, so that neighbours share a VSS rail and its ties

The foot's devices are turned across the cell and wired on second-metal lanes, as in the amplifier. PRE_R and PRE_F stand on RBL's and REF's lanes as they leave the amplifier, and their gates meet PRE at the axis. The write driver is a NAND of DIN and PG and an inverter, so WBL follows DIN while PG is high and rests low otherwise. PG encloses WR by a tick at each end, so WBL holds the written level until the word line has fallen. Above the driver, RBL, REF and WBL step onto third metal and rise to the bitcells' lines.

Reference strip
~~~~~~~~~~~~~~~

The strip stands right of each bitcell row. It holds one reference PMOS drawn as MDR is and at MDR's height, its gate on a pad under its activ with a first-metal strap to the VSS rail, its source up to the row's VVSS line and its drain up to REF on third metal, as MDR's drain goes up to RBL. One implant joins it to MDR's, since the gap between them is narrower than pSD.b allows. The row's four lines, both rails and the n-well band run through the strip, so that columns abut on them. The strip needs the reference device's activ plus 0.15 um towards the bitcell and the n-well's 0.31 um beyond it, 1.64 um for MDR at L 0.50 um. The column is never narrower than 6.80 um, where the amplifier's lanes and the column's supply straps fit, so beside the 5.06 um bitcell pair the strip is 1.74 um wide. A longer MDR widens the bitcell and the strip, and the pitch follows once it passes 6.80 um.

REF must carry twice RBL's capacitance. Its lines, drains and amplifier input match RBL's, and CREF adds the rest as one PMOS in the foot with its gate on REF and its channel and body on VDD, W 2.00 um and L 0.735 um. A PMOS with its gate near VSS and its channel at VDD is inverted, so its capacitance holds while REF stays low. The first plan put a smaller load beside each reference device, but a lumped load in the foot leaves the strip as narrow as the reference device alone. The read study (``doc/read_study.rst``) measures REF against RBL on the extracted column.

Supplies and ports
~~~~~~~~~~~~~~~~~~

Two fourth-metal straps run up the column. VSS at x = 1.76 um starts on the amplifier's shield lane at its top rail and takes every pair's VSS rails, and VDD at x = 0.65 um starts on the amplifier's ring strap and takes the foot's rail and every pair's. DIN runs down on fourth metal from the driver to the bottom edge, over the amplifier, where it is still while a read senses. The cells' own labels are cleared inside the column, so that only the column's ports carry names.

.. list-table:: Ports of ``column8``
   :header-rows: 1

   * - Port
     - Metal
     - Where
   * - WL0 to WL7, WLPU0 to WLPU7, WLPD0 to WLPD7, VVSS0 to VVSS7
     - Metal2
     - row lines across the whole column
   * - PRE, PG
     - Metal3
     - buses across the foot
   * - ISO, SAE
     - Metal3
     - the amplifier's buses
   * - DIN
     - Metal4
     - from the bottom edge to the write driver
   * - DOUT
     - Metal2
     - the amplifier's output at the bottom edge
   * - VDD
     - Metal1
     - the foot's rail
   * - VSS
     - Metal1
     - the amplifier's bottom rail

Two columns side by side
~~~~~~~~~~~~~~~~~~~~~~~~

``column8_pair`` places two columns at one pitch apart, as the array will, and is signed off with them. Its schematic (``jabtile/templates/column8_pair.spice.j2``) shares the row lines, PRE, PG, ISO and SAE and keeps DIN and DOUT apart. The first drawing of the pair failed the kit's deck where the amplifiers' fourth-metal VSS straps and their via pads met across the junction, 0.15 um apart. The straps now stand 0.205 um in from each side, half of what V3.b and M4.b need, and their pads run to the side and merge with the neighbour's.

Fault
~~~~~

``tests/faults/vvss_short_lvs.patch`` runs a first-metal strap from row 0's reference gate strap up to VVSS0 and takes a via onto it, in the layout only. LVS of ``column8`` then fails with "the ports VVSS0 and VSS are shorted". The layout stays clean in DRC. ``vvss_short_ratio``, the same short judged by ``cell_ratio``, stays pending, since VVSS rests at VSS in standby.

Results
~~~~~~~

The outlines and areas are those of the drawing of ``make`` at commit 127d239. The other figures come from ``.ci/run`` on a clean clone of commit 1916976, with MDR at L 0.50 um. The column's pex runs with ``parasitics = "rc"``, the pair's with ``"c"``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``column8``
     - ``column8_pair``
   * - Outline (um)
     - 6.80 x 77.245
     - 13.60 x 77.245
   * - area (um2)
     - 525.27
     - 1050.5
   * - wiring (fF)
     - 150.21, with 630 resistors
     - 295.92
   * - drc
     - no violation
     - no violation
   * - lvs
     - 119 devices and 40 ports match
     - 238 devices and 42 ports match
