Corner crossings
================

The five sign-off corners fix supply and temperature for each process corner. The specification's ranges also allow the crossings below, which sign-off does not run. Each primitive bench was run once at each crossing on the extracted netlists with ``make crossings``, outside CI, and every row held. The block has no crossing run yet, because it is not built.

.. list-table:: Worst value of each primitive row at each crossing (``make crossings``)
   :header-rows: 1

   * - Crossing
     - Corner and override
     - stage_delay_prediction (%)
     - mirror_ratio (%)
     - pair_offset (uV)
     - resistor_ratio (%)
     - capacitor_ratio (%)
   * - fast and hot at low supply
     - ff_bcs, 2.7 V
     - 18.35
     - 0.0174
     - 32.5
     - 0.00016
     - 0.282
   * - slow and cold at high supply
     - ss_wcs, 3.6 V
     - 11.02
     - 0.0231
     - 31.9
     - 0.00019
     - 0.237
   * - slow transistors, low-resistance passives, hot
     - ss_bcs, 125 C
     - 12.47
     - 0.0166
     - 33.1
     - 0.00016
     - 0.282
   * - fast transistors, high-resistance passives, hot
     - ff_wcs, 125 C
     - 12.25
     - 0.0174
     - 31.8
     - 0.00019
     - 0.236
   * - limit
     -
     - 30
     - 0.5
     - 500
     - 0.5
     - 0.5

The stage model's worst case moves from 15.4 % at ss_wcs to 18.4 % at ff_bcs with 2.7 V, because its release levels were fitted at the corners' own supplies. The passive rows do not depend on the MOS corner, so their crossings repeat the corners' passive figures.
