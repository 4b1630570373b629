Replica column
--------------

``jabtile/cells/replica.py`` draws ``replica``, the column that times the sense edge, and ``jabtile/templates/replica.spice.j2`` renders its schematic. ``python3 -m jabtile.cells.replica`` writes ``build/replica.gds``, ``jabtile cell replica -o FILE`` does the same, and ``make`` draws it with the other cells. The replica stands at the right end of the array beside column 7. It is one column pitch wide and as tall as ``column8``, 6.80 by 77.245 um, so that it abuts the column's right edge.

SEN turns on two always-on replica devices, which charge the replica line RBLR as a selected cell charges RBL. Eight load devices that stay off and CLINE load RBLR as the cells and the amplifier's inputs load RBL. The detector DETECT drops ISO once RBLR passes its threshold, and the buffer DRIVE1 to DRIVE3 raises SAE after it. While SEN is low, RESET holds RBLR at VSS.

Floorplan
~~~~~~~~~

The replica takes its heights from ``column8`` as drawn, so that a change in the amplifier or the foot moves the replica with it. Below the rows it has the column's four rails at the column's heights, each with its tie strip, the column's n-well bands across its whole width, and the column's supply rails down both sides. Its devices stand in the four bands between those rails.

.. list-table:: The replica from the bottom
   :header-rows: 1

   * - Part
     - Height (um)
     - Contents
   * - amplifier's NMOS band
     - 0 to 9.185
     - the bottom VSS rail, ARM_N and SELECT_N on the left, DRIVE1_N to DRIVE3_N on the right
   * - amplifier's PMOS band
     - 9.185 to 25.53
     - the amplifier's VDD rail, ARM_P and SELECT_P low on the left, CLINE and DETECT_P high on the left, DRIVE1_P to DRIVE3_P on the right, the SAE bus, and the ISO bus above the n-well
   * - foot's NMOS band
     - 25.53 to 31.965
     - the amplifier's top VSS rail, RESET and DETECT_N on the left
   * - foot's PMOS band
     - 31.965 to 37.185
     - the foot's VDD rail, REPLICA_A and REPLICA_B on the left, RBLR's step onto third metal
   * - four pairs of load rows
     - 37.185 to 77.245
     - a load device a row, where ``column8`` has its ``pr9t2``

The devices are turned across the cell as in the amplifier and the column's foot, and wired on second-metal lanes counted out from the axis in steps of 0.41 um. The line's devices stand left of the axis and reach their supply on the left side rail. The buffer stands on the right and reaches the right side rail. The ISO and SAE buses join the two halves on third metal.

.. list-table:: Lanes
   :header-rows: 1

   * - Lane
     - Left of the axis
     - Right of the axis
   * - 1
     - ISO from the detector
     - ISO to DRIVE1
   * - 2
     - SEN, then VSS to the replica devices' gates
     - SAE_1
   * - 3
     - RSEL
     - SAE_2
   * - 4
     - SEN_N
     - SAE
   * - 5
     - RBLR
     - the VDD strap

Every device is drawn from the ``[replica]`` table at build time, REPLICA_A and REPLICA_B from its REPLICA entry and the loads from MDR in ``[pr9t]``. A stack that outgrows its band, a finger too wide for its half of the cell or a device in the wrong band is refused with one line. Besides the present table we drew the replica with three other size sets. Among them were CLINE, DETECT_N and DRIVE3_N at W 2.0 um, DRIVE3_P in two and in four fingers, doubled lengths, widths down to 0.15 um, and MDR at L 1.0 um and at L 2.0 um, which widens the pitch to 8.68 um. Each passed DRC and LVS in signoff and left ``column8``, the replica and a second ``column8`` side by side clean in the kit's deck.

RBL's wire
~~~~~~~~~~

RBLR carries RBL's wire wherever RBL has one. Over the rows it is RBL's third-metal line at RBL's x, the full height of the rows, and each load device stands where MDR stands in the bitcell, with MDR's drain stack up to the line. Its gate goes up to a pad and on first metal to the VDD rail, and its source down to the VSS rail. In the foot RBLR steps from the line onto lane 5 at the height where RBL does, and follows RBL's lane down. RBL's lane reaches down to the amplifier's isolation device at 24.52 um, and RBLR's goes on to CLINE's gate at 22.145 um.

The replica lacks what RBL reaches below its lane, the isolation device and, through it, the pair's gates. CLINE stands in for them. RBLR also carries the drains of the replica devices and RESET and the detector's gates, which RBL does not have. On the extracted layouts RBLR's wiring holds 8.82 fF and RBL's 7.78 fF, each summed over its net's couplings.

Supplies and ports
~~~~~~~~~~~~~~~~~~

The VSS straps of the amplifier stand on fourth metal 0.205 um in from each side, with their pads run to the side, so that they merge with those of ``column8``. The left strap goes on up through every VSS rail of the rows. The right one stops at the amplifier's top rail, because a column to its right has its WBL line on third metal 0.05 um inside its edge. A VDD strap on lane 5 right of the axis joins the amplifier's VDD rail, the foot's and every pair's. So VSS and VDD are each one net inside the cell, and each band and each row has its own n-well and substrate ties.

A VSS line on third metal runs up the rows 0.05 um inside the left edge, where a column to the right would have its WBL, and merges with the left strap's pads at every VSS rail. It gives column 7's REF the same quiet neighbour that every other column's REF has in the next column's WBL, and shields it from RBLR (``doc/read_bench.rst``, section "Column 7").

.. list-table:: Ports of ``replica``
   :header-rows: 1

   * - Port
     - Metal
     - Where
   * - SEN
     - Metal2
     - lane 2 left of the axis, from the bottom edge to ARM
   * - ISO, SAE
     - Metal3
     - buses across the whole cell at the heights of the amplifier's
   * - VDD
     - Metal1
     - the foot's rail
   * - VSS
     - Metal1
     - the bottom rail

Results
~~~~~~~

The outline and area are those of the drawing of ``make`` at commit 127d239. The other figures come from ``signoff run signoff/array8x8.toml --only drc,lvs,pex`` and ``signoff extract signoff/array8x8.toml replica`` on the work tree of the change that added the replica, with ``parasitics = "rc"``. The other cells stayed clean in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``replica``
   * - Outline (um)
     - 6.80 x 77.245
   * - area (um2)
     - 525.27
   * - wiring (fF)
     - 50.72, with 200 resistors
   * - RBLR's wiring (fF)
     - 8.82
   * - drc
     - no violation
   * - lvs
     - 24 devices and 5 ports match
