Primitives
==========

Every primitive draws its devices through the device wrapper, places them with klayout.db, and writes a netlist of what it drew, which sign-off uses as the LVS schematic. Each is built as its own test cell at three sizes or more (``cells/``) and listed in ``signoff/primitives.toml``.

Device wrapper
--------------

Devices come from Magic's ihp-sg13g2 generators. Each one is cached in ``build/devices`` under a key of its kind, its parameters and a hash of ``badtile/magic.py`` and the kit's generator file, so a changed generator always draws afresh.

.. list-table::
   :header-rows: 1

   * - Kind
     - Range accepted
     - Terminals of the wrapped cell
   * - sg13_hv_nmos, sg13_hv_pmos
     - L 0.45 um (nmos) or 0.4 um (pmos) to 20 um, finger width 0.3 um to 10 um, 1 to 32 fingers
     - G (Metal1 strap over the gate contacts), S (Metal1 strap below), D (Metal2 strap across the middle)
   * - rppd
     - w 0.5 um to 20 um, l 0.5 um to 100 um, straight
     - PLUS (top end), MINUS (bottom end), both on Metal1
   * - cap_cmim
     - 2 um to 30 um a side
     - PLUS (TopMetal1 top plate), MINUS (Metal5 bottom plate)

A size outside these ranges, or off the 5 nm grid, raises ``ValueError`` with the kind and the range. The MOS generator is run with vias off and gate contacts on top only, because the wrapper draws its own straps. Magic writes rppd without EXTBlock (111/0), without which extraction finds no resistor, so the wrapper adds it over the pSD box. Resistors are drawn with ``bar 0`` (CntB.h1), and cap_cmim with ``guard 0``, which keeps it a cap_cmim.

Cells
-----

.. list-table:: Test cells, with area and extracted wiring capacitance from ``signoff run signoff/primitives.toml`` (CI)
   :header-rows: 1

   * - Primitive
     - Cells
     - Area (um2)
     - Wiring (fF)
   * - current-starved stage
     - stage_s, stage_m, stage_l
     - 314, 1010, 1605
     - 11, 56, 84
   * - device wrapper, MOS
     - dev_n_min, dev_n_long, dev_n_fingers, dev_p_min, dev_p_long, dev_p_fingers
     - 30 to 127
     - 1 to 9
   * - device wrapper, passives
     - dev_rppd_narrow, dev_rppd_unit, dev_rppd_wide, dev_cmim_min, dev_cmim_load, dev_cmim_max
     - 10 to 973
     - 1 to 17
   * - guard rings
     - ring_ptap_s, ring_ptap_m, ring_ptap_l, ring_ntap_s, ring_ntap_m, ring_ntap_l
     - 34 to 498
     - 1 to 31
   * - router
     - route_m2, route_m3, route_m4 (10, 40 and 100 um between devices)
     - 104, 302, 698
     - 2, 5, 8
   * - current mirror
     - mirror_1x1, mirror_1x2, mirror_1x4
     - 2237, 5016, 1033
     - 133, 300, 64
   * - matched pair
     - pair_s, pair_m, pair_l
     - 253, 1331, 4077
     - 13, 76, 288
   * - resistor array
     - res_pair_s, res_pair_m, res_pair_l (ratios 2, 4 and 15)
     - 374, 453, 3115
     - 20, 25, 199
   * - capacitor array
     - cap_pair_s, cap_pair_m, cap_pair_l (ratios 1, 2 and 3, units of 31 fF, 65 fF and 300 fF)
     - 2268, 4266, 13155
     - 43, 74, 187

The resistor and capacitor cells hold no MOS, where Magic's resistance extraction can fail, so they are extracted with ``parasitics = "c"`` and their wire resistance is left out.

Stage
-----

The stage is a column of starving devices beside a column of inverter devices, with the pmos row mirrored above the nmos row inside an ntap ring, and the whole cell inside a ptap ring. stage_m holds the ring's sizes and stage_s the feasibility sizes.

.. list-table:: Stage sizes (W, L in um, fingers)
   :header-rows: 1

   * - Cell
     - Starving pmos
     - Inverter pmos
     - Inverter nmos
     - Starving nmos
   * - stage_s
     - 8 / 2, 1
     - 4 / 1, 1
     - 2 / 1, 1
     - 4 / 2, 1
   * - stage_m
     - 48 / 4, 6
     - 16.5 / 0.45, 2
     - 7.5 / 0.45, 1
     - 22 / 4, 4
   * - stage_l
     - 64 / 5, 8
     - 24 / 0.5, 3
     - 10 / 0.5, 2
     - 30 / 5, 3

``badtile.sizing`` predicts each edge as t = C (VDD - V_release) / I, with C the load plus 0.48 fF for every um of inverter width, V_release 1.37 V for a rising and 1.02 V for a falling output. The constants were fitted on schematic netlists of the stage bench at the five corners. The ``stage`` bench drives each cell with 8 uA through bias diodes of its own starving sizes, loads it with 65 fF and an input slew of 65 fF VDD / 8 uA, and its post script prints the worse edge's error as ``delay_error_pct``.

.. list-table:: Stage delays at typical on extracted netlists (``signoff run``, CI)
   :header-rows: 1

   * - Cell
     - Rise (ns)
     - Fall (ns)
     - Model error, rise and fall (%)
   * - stage_s
     - 18.29
     - 17.92
     - -10.5, +8.0
   * - stage_m
     - 18.93
     - 21.92
     - -2.5, -0.5
   * - stage_l
     - 19.13
     - 22.84
     - +2.5, +1.5

Mirror and pair
---------------

Both are one matched row whose right half is its left half reversed, so every branch's centroid lies at the centre of the row, with a dummy at each end tied to the rail. Every device leaves on Metal2 straight up to its gate's Metal3 track and straight down to its drain's, so each device sees the same wiring. Each mirror output has a unit width of its own, so an output 5 % wide is drawn exactly.

Arrays
------

A resistor array is a row of straight unit rppd in the same mirrored pattern, joined in series (alternating ends) or in parallel by Metal3 tracks, with a dummy at each end tied to VSS. A capacitor array holds two capacitors in one core row, the smaller one in the middle, with a ring of dummy units whose plates are both on the common bottom plate. The two top-plate buses run on TopMetal1 in the channels above and below the core row, each with the same length per unit, and no Metal5 lies under them. The units are 8 um apart, because closer end dummies coupled more to the outer capacitor's top plates than to the inner one's. With 0.45 um between units, an array of 31 fF units read 1.27 % at typical, and 0.6 % with 4 um.

Specification
-------------

.. list-table:: Worst value of each row over the five corners (``signoff run signoff/primitives.toml``, CI)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
   * - stage_delay_prediction
     - 30 %
     - 15.39 %
     - ss_wcs
   * - mirror_ratio
     - 0.5 %
     - 0.0241 %
     - ff_wcs
   * - pair_offset
     - 500 uV
     - 32.8 uV
     - ss_bcs
   * - resistor_ratio
     - 0.5 %
     - 0.00019 %
     - ss_wcs
   * - capacitor_ratio
     - 0.5 %
     - 0.282 %
     - ss_bcs

The rows are systematic. No mismatch is simulated for the primitives.

Guard-ring continuity
---------------------

Each layout records its ring frames beside its GDS (``CELL.rings.json``). ``python -m badtile.rings GDS...`` fails, naming the cell, the ring and the place, when a ring is not covered without a gap on Activ, Metal1 and its implant (pSD for ptap, NWell for ntap), or when a side runs more than two contact pitches without a contact. ``make check`` runs it on every built GDS.
