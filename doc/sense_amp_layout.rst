Sense amplifier
---------------

``jabtile/cells/sense_amp.py`` draws ``sense_amp`` from the ``[sense_amp]`` table of ``sizes.toml``, with every device of the template at its W and L. ``python3 -m jabtile.cells.sense_amp`` writes ``build/sense_amp.gds``, and ``make`` does so with the other cells. The circuit is unchanged from the first drawing: the PMOS input pair with its dummies in a closed n-well guard ring, the isolation devices, the PMOS tail, the cross-coupled NMOS load, the reset, equal buffers on both latch nodes and the output latch.

Pitch
~~~~~

The cell is one column pitch wide, so that eight of them stand under eight columns. A column is the mirrored bitcell pair ``pr9t2`` and beside it a reference strip (``doc/column_layout.rst``), which holds for each row one reference PMOS drawn as MDR is, and the REF line on third metal. The amplifier needs six lanes a side, and the column's supply straps must clear its own, so the pitch is never below 6.80 um. With MDR at L 0.50 um the pair is 4.04 um wide and the strip takes the remaining 2.76 um. REF's extra load, which doubles its capacitance, stands in the column's foot and adds no width. ``draw()`` takes the pitch as a parameter and by default draws it from the bitcell's drawn width and MDR's size (``column_pitch()``), so that a longer MDR redraws the amplifier wider. A wider pitch spreads the cell, and one that leaves no room for six lanes a side is refused with one line. The drawing was first made and measured with MDR at L 1.06 um, 4.60 um of bitcell pair and a strip of 2.20 um, at the same 6.80 um.

Floorplan
~~~~~~~~~

The cell is drawn as its RBL half and the mirror of that half about a vertical axis in the middle, with every net and device name swapped (XR and XF, INR and INF, RBL and REF, XR_N and XF_N, DOUT_N and DOUT, OUTN_M and OUT_M). The latch compares two floating gates and two latch nodes, so any wiring that one side has and the other lacks turns into offset. The mirror gives each net of one side a twin with the same wiring.

Every device is turned a quarter, so that its gate runs across the cell and its two contact strips are horizontal bars. The devices of a half stand one above the other, each beside its mirror. Second-metal lanes run up the cell and take a via wherever they cross a bar of their net, and a bar that does not reach its lane is extended on first metal. A gate leaves at one end of its poly for a contacted pad in the 0.57 um gap above or below its device, and the pad stands under its net's lane. So every terminal meets its lane without a jog, and first metal never crosses itself. The table lists the cell from the bottom.

.. list-table:: The RBL half from the bottom
   :header-rows: 1

   * - Part
     - Devices, bottom first
   * - VSS rail
     - substrate tie strip
   * - NMOS devices
     - OUTN_NB, OUTN_NA, BUF_RN, SAE_N_R, RESET_R, LOAD_R
   * - VDD rail
     - n-well tie strip
   * - PMOS devices
     - OUTN_PB, OUTN_PA, BUF_RP, SAE_P_R, TAIL_R
   * - input pair
     - in its guard ring, across the axis
   * - isolation device
     - ISO_R
   * - VSS rail
     - substrate tie strip

.. list-table:: Lanes, counted out from the axis
   :header-rows: 1

   * - Lane
     - Nets, bottom first
   * - 0 (the axis)
     - SAE_N, TAIL, ISO (shared by both halves)
   * - 1
     - XR
   * - 2
     - XR_N, then a VDD screen inside the ring
   * - 3
     - DOUT_N, INR
   * - 4
     - OUTN_M, XF, the VSS shield
   * - 5
     - DOUT, RBL
   * - 6
     - SAE

The lanes stand 0.41 um apart, and the strips of supply devices run out on first metal to a supply rail along each side of the cell, VSS beside the NMOS devices and VDD beside the PMOS devices and the ring. These side rails meet those of the next column. VDD ties the ring through a strap across each side. The two VSS rails are joined by fourth-metal straps at both sides, so the cell's VSS is one net without help from the level above.

The cross-coupled nets cross the axis on third metal. LOAD_R's gate lane (XF) joins the other half's XF lane, and the mirror of that jumper joins LOAD_F's gate lane to XR, 0.41 um higher. DOUT and DOUT_N cross the same way over the buffer rows. Each pair of jumpers is the mirror of itself but for its height. The strobes ISO and SAE are third-metal buses across the whole cell, so that the array's eight amplifiers abut on them.

Input pair
~~~~~~~~~~

The pair is a cell of its own (``sense_amp_pair``), centred on the axis with its fingers across the cell. Each of its two diffusions reads D_A, A, S, B, D_B from the bottom, where A is the RBL side, and a dummy of its own stands below and above them. XR takes the A drains on lane 1, XF the B drains on lane 1 of the other half, and TAIL the sources on the axis. A's gates leave to the left for pads below each diffusion and B's to the right for pads above each one. Turned half a turn about its centre, with A and B swapped, the pair is itself, wiring included. That makes each latch node's and each held gate's capacitance equal. A and B then have centroids one finger pitch (0.51 um) apart, as in the first drawing, so a gradient across the pair gives an offset that the simulations do not hold. A layout in common centroid was drawn first. It left XR 0.17 fF above XF and INR 0.17 fF above INF, since A's drains and gate pads faced the dummies and B's faced each other.

Each dummy's gate runs past its diffusion's end to a pad. The lower dummy's pad goes to the ring's left side and its strips to the right side, and the upper dummy the other way round. Where a side's widths differ, as in the planted faults that halve one side, ``prims._one_diffusion`` joins the split source column, and the shorter bars reach their lanes on first metal.

Guard ring
~~~~~~~~~~

``prims.guard_ring()`` draws a closed ring of n-well tap round the pair and its dummies, 0.30 um of Activ with a row of contacts and 0.26 um of first metal, inside an n-well that reaches 0.31 um past it. The lanes leave across its top and bottom sides on second metal.

Our own check confirms the ring. It finds the pair as the PMOS gates whose poly carries a level that an NMOS device takes from RBL or REF, and it requires a loop of n-well tap Activ under first metal that holds all of them, on the VDD net.

.. code-block:: text

   $ python3 -m jabtile.checks.guard build/sense_amp.gds
   guard: sense_amp: the input pair (4 devices on 2 gate nets) lies inside a closed n-well tap ring on VDD, 4.08 x 6.99 um

The fault ``no_guard_ring`` draws the cell without the ring, with the dummies' ties run out to the VDD side rails instead. That cell still passes DRC and LVS, and the check fails it with ``guard: no guard ring around the input pair of sense_amp: no n-well tap loop encloses the pair's 4 devices``.

Held gates
~~~~~~~~~~

After ISO falls, INR and INF hold the sampled levels, and whatever still couples to them moves the decision. RBL and REF stop at the isolation devices, which stand under a grounded lane (lane 4) between INR's lane and RBL's, so that neither strip passes under the other's lane. Inside the ring a VDD lane stands between INR and XR. RBL's coupling to INR falls from 1.16 fF in the first drawing to 0.031 fF, and XR's from 1.0 fF, when the pair's gate lane ran beside its drain lane in a first try of this drawing, to 0.041 fF.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Where
   * - RBL, REF
     - Metal2
     - lane 5 of each half, from the isolation device to the top edge
   * - ISO, SAE
     - Metal3
     - buses across the whole cell
   * - DOUT
     - Metal2
     - lane 5 of the RBL half, to the bottom edge
   * - VDD
     - Metal1
     - the middle rail, over an n-well tie strip
   * - VSS
     - Metal1
     - the bottom rail, over a substrate tie strip

Results
~~~~~~~

The figures of this drawing come from ``signoff run signoff/array8x8.toml --only drc,lvs,pex`` on commit 641d909. PEX runs with ``parasitics = "rc"``. The capacitances are the wiring's, summed over each net's couplings in the extracted netlist. The first drawing's are from commit d3a5977.

.. list-table::
   :header-rows: 1

   * - Figure
     - At the pitch
     - First mirrored drawing
   * - Outline (um)
     - 6.80 x 26.30
     - 23.32 x 11.84
   * - ``sense_amp.area_um2``
     - 178.84
     - 276.11
   * - ``sense_amp.wiring_fF``
     - 51.71, with 205 resistors
     - 80.54, with 214 resistors
   * - XR and XF (fF)
     - 11.01 and 11.01
     - 13.48 and 13.45
   * - INR and INF (fF)
     - 2.52 and 2.51
     - 5.63 and 5.64
   * - RBL to INR (fF)
     - 0.031
     - 1.16
   * - drc
     - no violation
     - no violation
   * - lvs
     - 30 devices and 7 ports match
     - 30 devices and 7 ports match

An XOR of the layout with its mirror (``tests/test_sense_amp.py``) finds differences only inside the pair's ring and on the third metal and second vias of the four jumpers, and the pair is its own half turn on every layer.
