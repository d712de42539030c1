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
     - capacitor_coupling (%)
   * - fast and hot at low supply
     - ff_bcs, 2.7 V
     - 18.40
     - 0.300
     - 0.0166
     - 0.00016
     - 0.048
     - 0
   * - slow and cold at high supply
     - ss_wcs, 3.6 V
     - 10.96
     - 0.290
     - 0.0184
     - 0.00019
     - 0.040
     - 0
   * - slow transistors, low-resistance passives, hot
     - ss_bcs, 125 C
     - 12.53
     - 0.253
     - 0.0163
     - 0.00016
     - 0.048
     - 0
   * - fast transistors, high-resistance passives, hot
     - ff_wcs, 125 C
     - 12.30
     - 0.420
     - 0.0169
     - 0.00019
     - 0.040
     - 0
   * - limit
     -
     - 30
     - 0.5
     - 500
     - 0.5
     - 0.5
     - 0.5

The stage model's worst case moves from 15.3 % at ss_wcs to 18.4 % at ff_bcs with 2.7 V, because its release levels were fitted at the corners' own supplies. The mirror's worst case stays at ff with 3.6 V and 125 C, where its outputs sit lowest (0.50 V at 0.5 I_ref) on their diodes. The mismatch rows run at typical only and have no crossing. The passive rows do not depend on the MOS corner, so their crossings repeat the corners' passive figures.
