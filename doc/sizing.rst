Sizing
======

The sizes of every device live in ``jabtile/sizes.toml``. The layout code and the schematic template both read that file, so a change there moves the drawn cell and the schematic together. The two inverters stay identical, and MAD stays equal to AC1, because MAD can only cancel AC1's leakage and not an imbalance between the inverters.

pr9t
----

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

We start from minimum contacted devices. W 0.3 um is the narrowest width that the PCell draws with a straight diffusion and a contact at each end.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Sizes
     - Netlist
     - cell_ratio over five corners at -40, 25 and 125 °C
     - Worst point
   * - ``signoff run signoff/array8x8.toml`` from ``.ci/run`` on a clean clone of commit 0f5c498
     - minimum, as above
     - extracted, ``parasitics = "rc"``
     - 0.96684 to 0.99986 (30 values, two WBL levels a point)
     - sf, -40 °C
   * - ``jabtile bench leak --corner tt`` on the same build
     - minimum, as above
     - extracted
     - 0.9905 with WBL low, 0.9913 with WBL high; the 200 ns transient gives 0.9908 and 0.9908
     - 

The cell leaks 39.3 pA holding 1 and 39.6 pA holding 0 at tt, 25 °C with WBL low. The lowest ratio is at sf, -40 °C. The write margin at these sizes is not measured yet, since the write bench comes with the write study.
