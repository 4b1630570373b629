Sense amplifier
---------------

``jabtile/cells/sense_amp.py`` draws ``sense_amp`` from the ``[sense_amp]`` table of ``sizes.toml``, with every device of the template at its W, L and fingers. ``python3 -m jabtile.cells.sense_amp`` writes ``build/sense_amp.gds``, and ``make`` does so with the other cells.

Floorplan
~~~~~~~~~

The cell is drawn as its RBL half and the mirror of that half about a vertical axis, with every net and device name swapped (XR and XF, INR and INF, RBL and REF, XR_N and XF_N, DOUT_N and DOUT, OUTN_M and OUT_M). The latch compares two floating gates and two latch nodes, so any wiring that one side has and the other lacks turns into offset. A mirrored drawing gives each net of one side a twin with the same wiring, by construction.

Each half has two device rows with a routing channel between them. The NMOS row stands on the VSS rail at the bottom, with its substrate ties (ptap1) under the rail. Going in towards the axis it holds OUTN_NB, OUTN_NA, SAE_N_R, BUF_RN, RESET_R, LOAD_R and ISO_R. The PMOS row hangs from the VDD rail at the top and holds OUTN_PB, OUTN_PA, BUF_RP, SAE_P_R and TAIL_R, and then the input pair in its guard ring straddles the axis. The tail and the inverter that drives SAE_N are split into one device a side for this, so the template has 30 devices where the first drawing had 27. SAE_N is 0.30 um a side, the narrowest device with a contact at each end, so the pull-down that switches the tail on is 0.60 um in all, against 0.50 um before.

Every device is a single PCell with a contacted gate pad on its side away from the axis, towards the channel. A strip on a supply runs to its rail on first metal. Every other strip and every gate pad has a column into the channel. The PMOS row's columns come down on second metal and the NMOS row's go up on fourth metal through a via stack, so the two rows never meet in the channel and each net needs only one third-metal track. The nets of both halves take tracks of their own, from the bottom XR, XF, TAIL, DOUT_N, DOUT, SAE_N, SAE, ISO, INR and INF, and the nets of one half only (XR_N, OUTN_M, RBL) pack onto tracks left of them. That makes 11 tracks.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Metal
     - Where
   * - RBL, REF
     - Metal3
     - a track piece over ISO_R and over ISO_F
   * - ISO, SAE
     - Metal3
     - channel tracks across the whole cell
   * - DOUT
     - Metal3
     - channel track from the axis to the right edge
   * - VDD
     - Metal1
     - top rail, over an n-well tap strip either side of the pair
   * - VSS
     - Metal1
     - bottom rail, over ptap1 ties

RBL and REF stop over their isolation devices, for the column's bitlines to land on from above. In a trial drawing that was not committed they ran on to the edges beside ISO, and ISO's fall then pulled the floating 10 fF bitlines of the offset bench down by about 0.2 V.

The tap under the VDD rail is drawn Activ with contacts, not the kit's ntap1. The PCell draws nBuLay, and the DRC deck derives nBuLay of its own under a wide n-well. The two came 1.45 um apart, which breaks NBL.b (1.5 um).

Crossings
~~~~~~~~~

The cross-coupled nets cannot stay on one side. LOAD_R's gate is XF, OUTN_NB's and OUTN_PB's gates are DOUT, and the pair's left diffusion holds a finger of each side. So XR and XF, DOUT_N and DOUT, and INR and INF each swap tracks at the axis. A pair's two tracks are neighbours, and a shared net lies between one pair and the next.

A crossing cannot be its own mirror, so each keeps one track mirrored and puts its unequal part on the other, quiet one. On the mirrored track the left net ends 0.25 um left of the axis and steps onto the quiet track on second metal, and the right net starts 0.25 um right of the axis. The quiet track's left net ends 0.75 um left of the axis and crosses on fourth metal to the mirrored track, where it comes down. The quiet tracks are XR's at the bottom of the channel, where only the NMOS row's columns pass, DOUT_N's, and INF's at the top, where only the PMOS row's columns pass. INR's mirrored track lies beside ISO, which is still while the latch decides. The pair's inner gate columns stand 0.75 um from the axis, so that they land clear of the crossings.

An XOR of the layout with its mirror (``tests/test_sense_amp.py``) finds differences only within 0.90 um of the axis, on the layers of the crossings.

Input pair
~~~~~~~~~~

``prims.pair()`` draws the pair in its split style. Two diffusions stand either side of the axis, each holding one finger of each side, PAIR_RA and PAIR_FA on the left and PAIR_RB and PAIR_FB on the right. Each diffusion's columns carry XR, TAIL and XF from left to right, so the fingers read A B A B. The right diffusion is a copy of the left one, and a copy of a symmetric diffusion is its mirror with A and B swapped. Each gate drops to a pad under its diffusion, A's to the left and B's to the right. The two sides are interdigitated, not in common centroid, so their centroids lie one finger pitch apart (0.51 um at L 0.13 um) and a gradient across the pair gives some offset that the simulations do not hold.

Where the two sides differ in width, as in the planted faults that halve one side, the wider device moves out by a contact pitch and the split column is joined by Activ and first metal, as in the common-centroid style. DUMMY_L and DUMMY_R stand on diffusions of their own at the two ends, with their gates and both channel ends on VDD through first metal into the ring. One pSD box covers all six diffusions, since the PCells' own implants left gaps narrower than pSD.b.

Guard ring
~~~~~~~~~~

``prims.guard_ring()`` draws a closed ring of n-well tap around the pair, 0.30 um of Activ with a contact every 0.36 um or so and 0.26 um of first metal, inside an n-well that reaches 0.31 um past it. The ring keeps 0.21 um from any Activ, 0.03 um from the pair's pSD (pSD.d1), 0.07 um from poly and 0.24 um of first metal from everything inside. Its top side lies in the VDD rail, which ties it to VDD, and the pair's ten columns leave across its bottom side on second metal. The same function draws a substrate ring of p+ Activ with pSD around an NMOS pair, and ``jabtile prim pair`` draws either on its own.

Our own check confirms the ring. It finds the pair as the PMOS gates whose poly carries a level that an NMOS device takes from RBL or REF, and it requires a loop of n-well tap Activ under first metal that holds all of them, on the VDD net.

.. code-block:: text

   $ python3 -m jabtile.checks.guard build/sense_amp.gds
   guard: sense_amp: the input pair (4 devices on 2 gate nets) lies inside a closed n-well tap ring on VDD, 8.46 x 3.84 um

The fault ``no_guard_ring`` draws the cell without the ring. That cell still passes DRC and LVS, and the check fails it with ``guard: no guard ring around the input pair of sense_amp: no n-well tap loop encloses the pair's 4 devices``.

Results
~~~~~~~

The figures come from ``signoff run signoff/array8x8.toml`` after ``make`` on commit d3a5977. PEX runs with ``parasitics = "rc"``. The capacitances are the wiring's, summed over each net's couplings in ``build/extracted/sense_amp.spice``. The first drawing is the two-row floorplan that this one replaced, as extracted on commit 96f502c.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mirrored
     - First drawing
   * - Outline (um)
     - 23.32 x 11.84
     - not recorded
   * - ``sense_amp.area_um2``
     - 276.11
     - 194.06
   * - ``sense_amp.wiring_fF``
     - 80.54, with 214 resistors
     - not recorded
   * - XR and XF (fF)
     - 13.48 and 13.45
     - 7.05 and 9.16
   * - INR and INF (fF)
     - 5.63 and 5.64
     - 2.66 and 4.39
   * - drc
     - no violation
     - no violation
   * - lvs
     - 30 devices and 7 ports match
     - 27 devices and 7 ports match

The mirrored cell, with the pair's fingers now 2.0 um wide, is 42 % larger than the first drawing and has about twice the wiring on each latch node, since every shared net runs the whole width. It is five times the 4.6 um of a ``pr9t`` column wide, so ``column8`` cannot place one sense amplifier under each column at the bitcell's pitch.
