Sense amplifier
---------------

``jabtile/cells/sense_amp.py`` draws ``sense_amp`` from the ``[sense_amp]`` table of ``sizes.toml``, with every device of the template at its W, L and fingers. ``python3 -m jabtile.cells.sense_amp`` writes ``build/sense_amp.gds``, and ``make`` does so with the other cells.

Floorplan
~~~~~~~~~

The cell has two device rows with a routing channel between them. The NMOS row stands on the VSS rail at the bottom, with its substrate ties (ptap1) under the rail. The PMOS row hangs from the VDD rail at the top, and the input pair in its guard ring takes the left end of that row. Every device is a single PCell with a contacted gate pad on its left, on the channel side. A strip on a supply runs to its rail on first metal. Every other strip and every gate pad has a column into the channel. The PMOS row's columns come down on second metal and the NMOS row's columns go up on fourth metal through a via stack, so the two rows never meet in the channel and each net needs only one third-metal track. The tracks are packed from the left, which gives six tracks for fourteen nets. The inputs RBL, REF, ISO and SAE run on their tracks to the left edge, and DOUT to the right edge.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Metal
     - Where
   * - RBL, REF, ISO, SAE
     - Metal3
     - channel tracks from the left edge
   * - DOUT
     - Metal3
     - channel track to the right edge
   * - VDD
     - Metal1
     - top rail, over an n-well tap strip
   * - VSS
     - Metal1
     - bottom rail, over ptap1 ties

The tap under the VDD rail is drawn Activ with contacts, not the kit's ntap1. The PCell draws nBuLay, and the DRC deck derives nBuLay of its own under a wide n-well. The two came 1.45 um apart, which breaks NBL.b (1.5 um).

Input pair
~~~~~~~~~~

``prims.pair()`` draws the pair. PAIR_RA, PAIR_FA, PAIR_FB and PAIR_RB stand in that order on one diffusion, so the contact columns carry XR, TAIL, XF, TAIL and XR from left to right, and the centroids of the RBL side and the REF side coincide. The two XR columns meet on second metal above the row. The two TAIL columns meet on a first-metal bar below it. The INR gates join on a poly bar above the row and the INF gates on one below the TAIL bar. Where the two sides differ in width, as in the planted faults that halve one side, the wider device moves out by a contact pitch at each step in width. The split column is joined by Activ and first metal, so the narrower gate's end cap keeps clear of the wider Activ and the arrangement stays symmetric.

The template ties both channel ends of DUMMY_L and DUMMY_R to TAIL, while the pair's end columns carry XR. So each dummy stands on a diffusion of its own, one Activ space (0.21 um) from the pair, with its two strips on the TAIL bar and its gate on a pad that runs up into the ring. That keeps a gate at each end of the row, two gate pitches (1.02 um at L 0.13 um) from the outer pair gate, and the dummies are off with their gates at VDD.

Guard ring
~~~~~~~~~~

``prims.guard_ring()`` draws a closed ring of n-well tap around the pair, 0.30 um of Activ with a contact every 0.36 um or so and 0.26 um of first metal, inside an n-well that reaches 0.31 um past it. The ring keeps 0.21 um from any Activ, 0.03 um from the pair's pSD (pSD.d1), 0.07 um from poly and 0.24 um of first metal from everything inside. Its top side lies in the VDD rail, which ties it to VDD, and the pair's five ports leave across its bottom side on second metal. The same function draws a substrate ring of p+ Activ with pSD around an NMOS pair, and ``jabtile prim pair`` draws either on its own.

Our own check confirms the ring. It finds the pair as the PMOS gates whose poly carries a level that an NMOS device takes from RBL or REF, and it requires a loop of n-well tap Activ under first metal that holds all of them, on the VDD net.

.. code-block:: text

   $ python3 -m jabtile.checks.guard build/sense_amp.gds
   guard: sense_amp: the input pair (4 devices on 2 gate nets) lies inside a closed n-well tap ring on VDD, 6.38 x 3.61 um

The fault ``no_guard_ring`` draws the cell without the ring. That cell still passes DRC and LVS, and the check fails it with ``guard: no guard ring around the input pair of sense_amp: no n-well tap loop encloses the pair's 4 devices``.

Results
~~~~~~~

The table below is from the first drawing, whose pair had fingers of 0.5 um and whose latch had no buffers, 23 devices in all. The cell as it stands now, with fingers of 1.0 um, the load at L 0.5 um and the four buffer devices, passes drc, lvs (27 devices) and pex at 194.06 um2 in ``signoff run signoff/array8x8.toml --only drc,lvs,pex`` on commit 0ba273f. The figures below come from ``build/signoff/array8x8/report.json`` after ``make`` and ``signoff run signoff/array8x8.toml --only drc,lvs,pex -v``. PEX runs with ``parasitics = "rc"``, since Magic's resistance extraction works on this cell. The second column was drawn in a copy of the tree with PAIR_R at W 0.25 um, the size that the planted faults give one side, by the same commands.

.. list-table::
   :header-rows: 1

   * - Figure
     - sizes.toml
     - PAIR_R at 0.25 um
   * - Outline (um)
     - 16.26 x 9.56
     - 17.06 x 9.56
   * - ``sense_amp.area_um2``
     - 155.45
     - 163.09
   * - ``sense_amp.wiring_fF``
     - 39.41, with 140 resistors
     - 41.73, with 136 resistors
   * - drc
     - no violation
     - no violation
   * - lvs
     - 23 devices and 7 ports match
     - 23 devices and 7 ports match

The first drawing was 16.26 um wide, three and a half times the 4.6 um of a ``pr9t`` column, so ``column8`` cannot yet place one sense amplifier under each column at the bitcell's pitch.
