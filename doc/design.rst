Design of the block's cells
===========================

The block's cells are drawn in xschem under ``xschem/cells`` with the kit's symbols, and each schematic is the only place that holds its sizes. ``make`` netlists each one into ``build/netlist/CELL.spice`` as a ``.subckt`` with every subcircuit below it, and that netlist is the cell's LVS schematic. ``badtile.schematic`` reads it through KLayout's SPICE reader, turning the kit's X devices into devices with W and L in um and their finger count, and refuses a line that is not a comment, a ``.subckt``, ``.ends``, ``.end`` or an instance, an undefined cell, a device without W or L and any m other than 1. The recipes in ``blocks/ringpair`` draw each cell from it, and ``signoff/ringpair.toml`` signs the cells off against the same netlists. The cells are ``stage``, ``ring``, ``bias``, ``vtoi`` and ``outbuf``, and the top cell ``ringpair``, whose layout is an open item in ``signoff/pending``.

Ring
----

The ring is five current-starved stages with a series resistor from each stage output to the next stage's gates and the ring's own bias. A control current pushed into ICTL runs through the nmos diode MND. MNS of every stage mirrors it for the falling edges, and MNM copies it into the pmos diode MPD, which MPS of every stage mirrors for the rising edges. Both bias lines are decoupled with a cap_cmim.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - supply and substrate tie
   * - ICTL
     - control current in, the drain and gate of MND
   * - VBP
     - the pmos bias line, the drain and gate of MPD, for the output buffer
   * - N1 to N5
     - stage outputs, where an output buffer can tap the ring

.. list-table:: Devices (xschem/cells/ring.sch and stage.sch)
   :header-rows: 1

   * - Device
     - Size
     - W L (um2)
     - Nets
   * - MPS, starving pmos (each stage)
     - 48u / 4u, 6 fingers
     - 192
     - NP, VBP, VDD
   * - MP, inverter pmos (each stage)
     - 16.5u / 0.45u, 2 fingers
     - 7.4
     - Nk, G(k-1), NP
   * - MN, inverter nmos (each stage)
     - 7.5u / 0.45u
     - 3.4
     - Nk, G(k-1), NN
   * - MNS, starving nmos (each stage)
     - 22u / 4u, 4 fingers
     - 88
     - NN, ICTL, VSS
   * - Rk, rppd
     - 0.5u / 100u (51.5 kOhm)
     -
     - Nk to Gk
   * - Ck, cap_cmim
     - 2u x 2u (6.3 fF)
     -
     - Nk to VSS
   * - MND, nmos diode
     - 108u / 18u, 12 fingers
     - 1944
     - ICTL
   * - MNM, nmos mirror to the pmos diode
     - 108u / 18u, 12 fingers
     - 1944
     - VBP, ICTL, VSS
   * - MPD, pmos diode
     - 144u / 12u, 16 fingers
     - 1728
     - VBP
   * - CBN, CBP, cap_cmim
     - 20u x 20u (616 fF)
     -
     - ICTL to VSS, VBP to VDD

Each inverter device has three times the W/L of its starving device (36.7 against 12 for the pmos, 16.7 against 5.5 for the nmos). MNS is W/L 5.5 against 6.0 for MND, so a stage sinks about 0.92 times the control current, and MPS sources about the control current. At 1.5 times the reference current, ss and 2.7 V, the schematic's operating point puts every starving device and diode at 0.241 V of overdrive or less (0.218 V at -40 C, 0.241 V at 27 C, highest on MPS and MPD). ``tests/test_ring_overdrive.py`` runs that operating point and holds each device to 0.25 V.

Layout
~~~~~~

The layout is drawn by ``blocks/ringpair/ring.py`` from the netlist that xschem writes, read through ``badtile.schematic``, so every device, size and net comes from the schematic. The stages stand in a row in ring order, each as a column with its inverter devices beside its starving devices and its OUT track on the left. The pmos devices are inside one ntap ring on VDD and everything is inside one ptap ring on VSS, with a ptap bar NW.f1 (0.62 um) below the n-well.

The bias devices are single fingers in tiers beside the starving rows, MND and MNM in four tiers below the starving nmos and MPD in two tiers above the starving pmos. A tier holds no more gate length than the longest stage device has along the row, and has a dummy at each end with every terminal on its rail. Each pair of tiers is a mirror image (MND MNM MNM MND MND MNM above its reverse), and the tiers are symmetric about the row's centre. Along the row each bias device has the centroid of its starving devices. Across it the nmos bias centroid lies 25.3 um below the starving nmos and the pmos bias centroid 15.6 um above the starving pmos, which ``tests/test_ring.py`` keeps as an expected failure of the two-dimensional centroid test. A dummy's gate ties sideways to the ring from a step into the channel, and with its gate strap makes one Metal1 line 0.57 um wide, so the steps of two dummies that face each other across a channel stand 0.22 um apart (M1.e) and not 0.18 um (M1.b). The kit's deck in sign-off's drc does not report a space between two wide lines. Its metal1 table found nothing on two 0.59 um lines 0.18 um apart over 18 um, apart or joined, and it builds Mn.e, M1.f and Mn.f the same way. The tests therefore measure M1.e and M1.f on Metal1, and Mn.e and Mn.f on Metal2 to Metal5, on every drawn cell, across notches too, and the fault ``dummy_tie_wide_space`` holds the ring's test to the old 0.18 um.

Each rppd is folded into five series parts of 20 um in a band above the starving nmos, PLUS to OUT on Metal2 and MINUS to the next stage's gates on Metal1 and Metal3. The last stage's resistor returns to the first stage on Metal5. The node MIMs sit on the ptap bar beside the OUT tracks. CBN lies over the nmos tiers and CBP over the pmos tiers, since the kit's MIM rules (MIM.a to MIM.h) set nothing on what lies under a MIM.

.. list-table:: Ring layout (``signoff run signoff/ringpair.toml``, and ``python -m badtile.parasitics`` on its extracted netlist)
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 15,248 um2 (159.2 um by 95.8 um)
   * - Wiring capacitance, all nets
     - 1145 fF
   * - N1 to N5
     - 6.13 to 6.23 fF
   * - G1 to G4
     - 4.60 fF
   * - G5
     - 13.03 fF

The stage cell ``stage`` is drawn by ``badtile.starved`` at the sizes of its own schematic and is DRC- and LVS-clean at 1017 um2.

Series resistors
~~~~~~~~~~~~~~~~

The starved stage alone bows convexly with current, because the level at which the inverter device lets go of the node moves with the square root of the stage current. Trading only the inverter strength, the stage current and the MIM, a ring that met its 0.75 % linearity share at ss_wcs ran at 2.5 MHz or less at typical, which the 2 MHz floor at ff, 3.6 V and 125 C cannot spare. The rppd between each stage output and the next gates adds a lag that hardly depends on the stage current. That concave term offsets the bow. About 50 kOhm balances it at the five corners, and the MIM can then go to the kit's minimum, which buys back the frequency. The change was reviewed as the plan was (doc/design_review.rst, review of the ring change).

Sizing record
~~~~~~~~~~~~~

Every sizing below was run on the schematic with an ideal 8 uA control current at typical and ss_wcs, with the 15 points of the linearity sweep (a Python sweep of ngspice decks outside the repository, 8 periods counted after 1.5 us). In the first table the stages are stage_m with the inverter widths scaled, the bias diodes are 1:1 copies of the starving devices, the stage current is set by widening the starving devices, and the node capacitor is ideal. A dash is a run whose fixed window was too short to count its periods. Linearity is the largest distance from the least-squares line in % of span, and supply is one ring with both bias branches.

==============  =============  ===================  ===============  ==============  =================  ================  ===================
Inverter width  Stage current  Node capacitor (fF)  f typical (MHz)  f ss_wcs (MHz)  Linearity typical  Linearity ss_wcs  Supply typical (uA)
==============  =============  ===================  ===============  ==============  =================  ================  ===================
1               1              0                    5.02             8.05            0.85               1.38              29.9
1               1              20                   3.90             6.01            0.73               1.14              29.4
1               1              40                   3.20             4.81            0.65               1.00              29.1
1               1.5            0                    7.77             13.16           1.36               2.83              38.4
1               1.5            20                   6.00             9.58            1.16               1.85              37.2
1               1.5            40                   4.89             7.57            1.02               1.49              36.5
1               2              0                    10.83            20.10           2.01               7.24              48.5
1               2              20                   8.29             13.83           1.57               3.06              46.2
1               2              40                   6.72             10.71           1.35               2.20              44.7
1.5             1              0                    3.32             5.18            0.55               0.89              29.3
1.5             1              20                   2.79             4.24            0.51               0.82              29.0
1.5             1              40                   2.40             3.60            0.49               0.77              28.8
1.5             1.5            0                    5.04             8.09            0.85               1.39              36.8
1.5             1.5            20                   4.23             6.59            0.76               1.20              36.2
1.5             1.5            40                   3.65             5.57            0.70               1.09              35.8
1.5             2              0                    6.84             11.38           1.21               2.23              45.1
1.5             2              20                   5.73             9.17            1.07               1.71              44.1
1.5             2              40                   4.93             7.70            0.98               1.47              43.3
2               1              0                    2.49             3.82            0.44               0.72              29.0
2               1              20                   2.17             3.28            0.44               0.69              28.8
2               1              40                   1.93             2.88            0.46               0.66              28.7
2               1.5            0                    3.76             5.90            0.62               0.99              36.0
2               1.5            20                   3.29             5.06            0.59               0.93              35.7
2               1.5            40                   2.92             4.43            0.55               0.88              35.4
2               2              0                    5.06             8.11            0.86               1.41              43.6
2               2              20                   4.42             6.93            0.79               1.25              43.1
2               2              40                   3.93             6.06            0.73               1.14              42.6
3               1              0                    1.65             2.50            0.40               0.59              28.7
3               1              20                   1.50             2.26            --                 0.57              28.6
3               1              40                   --               2.06            --                 0.56              --
3               1.5            0                    2.50             3.84            0.43               0.72              35.4
3               1.5            20                   2.28             3.46            0.42               0.70              35.2
3               1.5            40                   2.10             3.15            0.42               0.68              35.0
3               2              0                    3.35             5.21            0.56               0.89              42.4
3               2              20                   3.06             4.69            0.54               0.85              42.1
3               2              40                   2.81             4.27            0.51               0.83              41.9
==============  =============  ===================  ===============  ==============  =================  ================  ===================

The second table holds the sizings tried after that, with 20 fF ideal load on stage_m unless stated. The resistor cases use kit rppd of 0.5 um width and cap_cmim loads, with MND and MNM at 70u/12u and MPD at 96u/8u, except the last row, which has the present bias. Linearity is given at typical, ss_wcs, ff_bcs, ss_bcs and ff_wcs where all five were run.

.. list-table::
   :header-rows: 1

   * - Sizing
     - f at I_ref (MHz)
     - Linearity (% of span)
     - Outcome
   * - nmos inverter twice as wide
     - 3.01 typical, 4.53 ss_wcs
     - 0.47, 0.81
     - no better than 1.5 times both inverters
   * - pmos inverter twice as wide
     - 2.61, 4.01
     - 0.57, 0.83
     - worse than the nmos
   * - 1.5 times both inverters, bias diodes 24 um long
     - 2.70, 4.18
     - 0.71, 0.98
     - a long diode bows more
   * - 1.5 times both inverters, starving and diodes 8 um long
     - 2.90, 4.75
     - 1.97, 3.47
     - long starving devices bow much more
   * - 1.5 times both inverters, ideal 20 kOhm in series
     - 2.76, 4.16
     - 0.27, 0.37
     - the series resistor straightens the ring at little cost
   * - same, 50 kOhm
     - 2.71, 4.03
     - 0.15, 0.41
     -
   * - stage_m, rppd 38.5 um (20 kOhm), MIM 3.5 um
     - 3.59, 5.36, 2.93, 5.41, 3.02
     - 0.59, 0.70, 0.63, 0.98, 0.29
     - ss_bcs misses
   * - stage_m, rppd 57.7 um (30 kOhm), MIM 3.5 um
     - 3.49, 5.19, 2.86, 5.24, 2.95
     - 0.45, 0.43, 0.52, 0.76, 0.16
     - ss_bcs at the limit
   * - stage_m, rppd 115.4 um (60 kOhm), MIM 3.5 um
     - 3.23, 4.70, 2.66, 4.77, 2.74
     - 0.07, 0.51, 0.14, 0.09, 0.27
     - straight, but slow
   * - stage_m, rppd 192.3 um (100 kOhm), MIM 3.5 um
     - 2.92, 4.14, 2.43, 4.24, 2.50
     - 0.69, 1.48, 0.84, 0.92, 0.84
     - over-compensated, concave
   * - stage_m, rppd 115.4 um, MIM 2.5 um
     - 3.55, 5.26, 2.89, 5.25, 3.02
     - 0.07, 0.54, 0.12, 0.11, 0.28
     -
   * - stage_m, rppd 100 um (51.5 kOhm), MIM 2 um
     - 3.78, 5.68, 3.05, 5.61, 3.21
     - 0.13, 0.30, 0.24, 0.31, 0.17
     - chosen
   * - same, MND and MNM 108u/18u, MPD 144u/12u
     - 3.76, 5.66, 3.03, 5.58, 3.21
     - 0.13, 0.32, 0.26, 0.31, 0.17
     - the bias area for the ring's sigma row (see Mismatch)

Supply stays at 28 uA a ring at typical in every resistor case. Each ring draws its stage current plus two bias branches of the control current, so a larger diode-to-starver ratio buys frequency at about 8 uA of supply for every 0.5 of ratio, and bows more.

Hand model
~~~~~~~~~~

``badtile.sizing.Ring`` reads the ring's netlist and predicts its frequency from the stage currents and the node capacitance:

    f = 1 / sum over the stages of ( C_N (VDD - V_rise) / I_P + C_N (VDD - V_fall) / I_N + 2 R C_G )

I_N and I_P are the control current scaled by the W/L ratios of MNS to MND, and of MNM to MND times MPS to MPD. C_N is the MIM, 0.48 fF for every um of the stage's inverter width, both ends of the rppd (4.80 fF each, from the kit's rppd model) and the next stage's gates, Cox W (L + 2 L_ov) from the kit's oxide thickness and overlap as extracted (58.1 fF for stage_m). C_G is what the resistor charges, the next gates and its far end. R is 260 Ohm a square on the width plus 6 nm, with 35 Ohm um at each head. V_rise (1.37 V), V_fall (1.02 V) and the 0.48 fF/um come from the stage bench alone (doc/primitives.rst) and were not refitted on the ring. With the present sizes C_N is 85.6 fF, C_G is 62.9 fF and R is 51.5 kOhm, which predicts 3.72 MHz at 8 uA and 3.3 V.

``Ring.mim_for`` gives the MIM that a target frequency needs, and ``mim_side`` the side of a square cap_cmim. For 3.0, 3.3 and 3.5 MHz at 8 uA and 3.3 V the model asks for 29.7, 18.8 and 12.5 fF (4.4, 3.485 and 2.835 um). The model reaches 3.72 MHz at the kit's minimum MIM and no higher target can be met by the MIM, so the ring is drawn with the minimum and its frequency window is set by the stage current.

At N1 and typical, a schematic transient that integrates the charge into the MIM, R1 and the next gates over one falling edge reads 69.7 fF for those parts, against 74.1 fF in the model (``python3 benches/node_charge.py DIR``, which ``tests/test_sizing_bench.py`` runs and holds within 0.75 to 1.33 of the model).

Extracted figures
~~~~~~~~~~~~~~~~~

The ``sizing`` testbench drives the extracted ring with an ideal current at 15 points from 0.5 to 1.5 times 8 uA, each from its own operating point with N1 held low while the point is found. It runs the fastest point once to measure its period, and then runs the points from the fastest down, each with a window of 13 periods of the point before, scaled by the current, at 250 steps a period. Counting starts at the 8th rise of N1, and four periods are counted. Its post script prints the model's worst error at 0.5, 1 and 1.5 I_ref (``frequency_error_pct``) and the largest distance from the least-squares line (``linearity_pct_span``).

The ring does not start at its running state. While the operating point is found the stages stand still, and the bias lines ICTL and VBP settle to the static currents. Once the ring runs, ICTL averages about 1.6 mV higher and VBP 1.5 mV lower over the first period, so the first period after the kick runs 1.6 to 1.9 % fast, and the error about halves each period (more slowly at the ss corners). The time step pulls the other way. At typical and I_ref a settled ring reads 3.99965, 4.00481, 4.00742 and 4.00810 MHz at 125, 250, 500 and 1000 steps a period, and gear integration read 0.1 % lower still, while reltol 1e-4 and trtol 1 changed nothing. The earlier bench counted from the 2nd rise at 127 steps a period, so its two errors partly cancelled and it read up to 0.21 % high at typical, 0.39 % at ss_wcs, 0.18 % at ff_bcs and 0.48 % at ss_bcs against a run counted from the 24th rise. Counted from the 8th rise, the 75 points of the five corners lie within 0.0079 % of that run (typical, 1.01 I_ref), with the sign changing from point to point, which is the phase of the time steps and not settling. A start with ICTL 2.4 mV low and VBP 2 mV high cut the first period's error to 0.2 % but still took four to five periods to settle, and the offsets depend on the point and corner, so it was not kept. At typical the bench now reads 1.9575, 4.0047 and 6.0706 MHz at 0.5, 1 and 1.5 I_ref, against 1.957, 4.004 and 6.070 MHz from a second simulation with 12 periods of settling, 12 counted and 200 steps a period (runs in a folder outside the repository, ``signoff sim signoff/ringpair.toml sizing`` on copies of the testbench).

.. list-table:: Extracted ring against the hand model (``signoff run signoff/ringpair.toml``, CI)
   :header-rows: 1

   * - Corner
     - f at 0.5, 1, 1.5 I_ref (MHz)
     - Model (MHz)
     - Model error (%)
     - Linearity (% of span)
   * - typical
     - 1.958, 4.005, 6.071
     - 1.981, 3.722, 5.265
     - +1.2, -7.1, -13.3
     - 0.204
   * - ss_wcs
     - 2.955, 6.031, 9.070
     - 2.697, 4.961, 6.887
     - -8.7, -17.8, -24.1
     - 0.284
   * - ff_bcs
     - 1.575, 3.241, 4.937
     - 1.748, 3.309, 4.711
     - +11.0, +2.1, -4.6
     - 0.355
   * - ss_bcs
     - 2.865, 5.957, 9.105
     - 2.697, 4.961, 6.887
     - -5.8, -16.7, -24.4
     - 0.391
   * - ff_wcs
     - 1.704, 3.426, 5.139
     - 1.748, 3.309, 4.711
     - +2.6, -3.4, -8.3
     - 0.111

The model's largest error is 24.4 % at ss_bcs and 1.5 I_ref, inside the 30 % of the sizing row. The model has no process or temperature term, and reads low at the slow corners, where the extracted ring is faster than its stage constants predict. The ring linearity row reads 0.391 % of span at ss_bcs against its 0.75 %. Before the bench counted after the start settled, the same run read 0.427 % and 24.7 % there.

.. list-table:: Residuals from the least-squares line in % of span, extracted ring (same run)
   :header-rows: 1

   * - Point (I_ref)
     - 0.5
     - 0.6
     - 0.7
     - 0.8
     - 0.9
     - 0.98
     - 0.99
     - 1.0
     - 1.01
     - 1.02
     - 1.1
     - 1.2
     - 1.3
     - 1.4
     - 1.5
   * - typical
     - 0.204
     - 0.066
     - -0.019
     - -0.059
     - -0.083
     - -0.075
     - -0.060
     - -0.066
     - -0.056
     - -0.059
     - -0.043
     - -0.001
     - 0.045
     - 0.088
     - 0.116
   * - ss_wcs
     - -0.139
     - -0.128
     - -0.079
     - -0.016
     - 0.049
     - 0.085
     - 0.090
     - 0.093
     - 0.095
     - 0.100
     - 0.112
     - 0.092
     - 0.025
     - -0.094
     - -0.284

The ring is convex at typical and at the fast and ss_bcs corners, and slightly concave at ss_wcs, where the resistor's lag is largest against the edge. Counted from the 24th rise instead of the 8th, ring linearity moves by 0.0033 % of span at most over the five corners.

Mismatch
~~~~~~~~

The ``ring_mismatch`` testbench runs the extracted ring at 8 uA with the kit's mismatch models and prints 100 ln(f / 1 MHz), whose sigma over the samples is the sigma of f in % of its mean. It counts four periods from the 6th rise of N1 at about 250 steps a period. Over the 20 fixed-seed samples of the ring sigma row it reads 0.270 % against 0.32 % (``signoff run signoff/ringpair.toml``, CI).

The figure depends on the time step more than on settling. A reference run of the same 20 samples, counted over eight periods from the 8th rise at about 450 steps a period, read 0.2713 %. The earlier bench counted from the 2nd rise at about 112 steps a period and read 0.2733 %, close only by chance. Counted from the 8th or 16th rise at the same 112 steps it read 0.3186 % and 0.3249 %, because each sample's reading moved with the phase of the time steps by 0.06 % rms against the reference. At 250 steps from the 6th rise that scatter is 0.005 % rms, and the sigma reads 0.2700 % (runs of the row's decks in a folder outside the repository). On the schematic the same 20 samples gave 100 sigma(f) / mean(f) of 0.3119 % and a sigma of 100 ln(f) of 0.3117 %, with the earlier, smaller bias.

Which devices set the sigma was run on the schematic at typical with mismatch switched on for one group at a time (``mm_ok`` on each instance, 40 fixed-seed samples a group, outside the repository). The nmos diode counts in full because it sets both edge currents, and the bias devices were made 2.25 times larger (same W/L) after the first run read 0.327 % for all devices over 20 samples.

.. list-table:: Sigma of one ring's frequency (%), schematic, typical, 8 uA
   :header-rows: 1

   * - Group with mismatch
     - MND 72u/12u, MNM 72u/12u, MPD 96u/8u (20 samples)
     - MND 108u/18u, MNM 108u/18u, MPD 144u/12u (40 samples)
   * - all devices
     - 0.327
     - 0.255
   * - MND
     - 0.254
     - 0.159
   * - MNM
     - 0.189
     - 0.119
   * - MPD
     - 0.107
     - 0.070
   * - starving devices
     - 0.108
     - 0.113
   * - inverter devices
     - 0.111
     - 0.118
   * - rppd
     - 0.005
     - 0.004
   * - MIM
     - 0.011
     - 0.015

The larger bias costs area. The ring is 15,248 um2, of which the tiers of bias fingers and their dummies take about 9,800 um2, so the two rings alone (30,496 um2) exceed the 30,000 um2 of the stretch area row.

Frequency window at the reference current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias is not built yet, so the window is judged here with an ideal 8 uA at every corner, supply and temperature. The bias's own spread over corners then multiplies these figures.

.. list-table:: Extracted ring frequency (MHz) at 8 uA (``signoff sim signoff/ringpair.toml ring_mismatch --corner typical,ss_wcs,ff_bcs,ss_bcs,ff_wcs --at vdd=2.7,3.3,3.6 --at temp=-40,27,125 --samples 0``, outside CI)
   :header-rows: 1

   * - Corner
     - 2.7 V, -40 C
     - 2.7 V, 27 C
     - 2.7 V, 125 C
     - 3.3 V, -40 C
     - 3.3 V, 27 C
     - 3.3 V, 125 C
     - 3.6 V, -40 C
     - 3.6 V, 27 C
     - 3.6 V, 125 C
   * - typical
     - 5.65
     - 5.44
     - 5.10
     - 4.13
     - 4.01
     - 3.81
     - 3.65
     - 3.54
     - 3.39
   * - ss_wcs
     - 6.03
     - 5.79
     - 5.42
     - 4.34
     - 4.20
     - 3.99
     - 3.81
     - 3.70
     - 3.53
   * - ff_bcs
     - 5.29
     - 5.11
     - 4.80
     - 3.94
     - 3.82
     - 3.63
     - 3.50
     - 3.40
     - 3.25
   * - ss_bcs
     - 6.24
     - 5.96
     - 5.57
     - 4.45
     - 4.31
     - 4.08
     - 3.90
     - 3.78
     - 3.61
   * - ff_wcs
     - 5.17
     - 4.98
     - 4.68
     - 3.85
     - 3.74
     - 3.55
     - 3.42
     - 3.33
     - 3.18

The extracted ring runs from 3.18 MHz (ff_wcs, 3.6 V, 125 C) to 6.24 MHz (ss_bcs, 2.7 V, -40 C) at an ideal 8 uA. The feasibility bias read about 2 % low at -40 C and 1.4 % high at 125 C at typical, and the review of the ring change estimated 6.3 to 6.8 uA at ff, rppd wcs, 125 C and 3.6 V. On those estimates the lowest point would be 2.5 to 2.7 MHz before the output buffer's load, which cost 3.3 to 3.6 % of frequency on the schematic in that review. The window is judged again with the real bias, in ``ringpair:spec:ref_frequency``.

Simulation time
~~~~~~~~~~~~~~~

The extracted ring holds 117 MOS, 25 rppd parts, 1,350 wire resistors and 1,316 capacitors (``signoff extract signoff/ringpair.toml ring``). With ngspice's default solver most of the time went into factoring the matrix (17.4 s of 22.2 s for 3 us), so the block's configuration sets KLU, which read the same period to seven digits six times faster. A ring alone runs at about 2 s of one thread a simulated microsecond at 250 steps a period. The seconds of every bench are in Simulation-time budget below.

Bias
----

The bias sums a PTAT and a CTAT current into the diode of a pmos copy mirror, whose outputs feed the two rings, the V-to-I and the bridge. The PTAT loop is a beta multiplier of eight units of MN1 against one, with RP in the source of MN2 and a pmos mirror above. The CTAT loop holds the gate-source voltage of MC1 across RC1 to RC6, with MC2 as a follower and a pmos mirror feeding MC1. MSP copies MN1 and MSC copies 0.8 of MC1 into the copy mirror's diode MR, which is four units of 4.35u/11.6u. MO and MS are four units of 8.7u/11.6u each, so each ring gets twice the summed current, and MV and ME are four units of 4.35u/11.6u. The copy mirror shares one length, so that the 4 uA outputs still have 200 um2 of W L at the same overdrive as the 8 uA ones. CG (20u x 20u) decouples the copy mirror's gate line PR to VDD.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - supply and substrate tie
   * - IREF, ISENSE
     - the reference and sense rings' control currents, 8 uA at typical, sourced from VDD
   * - IVTOI
     - 4 uA for the V-to-I's bias diode
   * - IEXC
     - 4 uA bridge excitation

.. list-table:: Devices (xschem/cells/bias.sch)
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - MN1, MN2
     - 20u / 2u in 2 fingers, 160u / 2u in 16 fingers
     - beta multiplier, K = 8
   * - RP
     - rppd 0.5u / 75.5u
     - PTAT resistor
   * - MPA, MPB
     - 10u / 4u
     - PTAT loop's pmos mirror
   * - MC1, MC2
     - 10u / 2u
     - CTAT device and its follower
   * - RC1 to RC6
     - rppd 0.5u / 91.7u each, in series
     - CTAT resistor
   * - MPC, MPF
     - 10u / 4u
     - CTAT loop's pmos mirror
   * - MSP, MSC
     - 20u / 2u in 2 fingers, 8u / 2u
     - PTAT and CTAT copies into MR
   * - MR, MO, MS, MV, ME
     - 17.4u, 34.8u, 34.8u, 17.4u, 17.4u / 11.6u in 4 fingers
     - copy mirror, 200 um2 or more for each output at about 0.4 V of overdrive
   * - CG
     - cap_cmim 20u x 20u
     - decoupling of PR
   * - MUA, MUC
     - 2u / 1u in series, gates PA and CP
     - start-up sense, pull SU high only when both loops conduct
   * - MW1 to MW32, RS
     - pmos 0.3u / 20u in series with gates on VSS, rppd 0.5u / 40u
     - weak pull-down of SU, and the resistor that shows its current
   * - MKA, MKC
     - pmos 0.3u / 4u, gates on SU
     - start-up injectors into NA and CB

Layout
~~~~~~

The bias is drawn by ``blocks/ringpair/bias.py`` from its xschem netlist, and every device is found by its connections, so a size changed in the schematic reaches the layout. The copy mirror lies at the top in its own ntap ring, as two matched rows (``badtile.mirror.MatchedRows``) with a dummy at each end: MO is matched with MS and MV with ME, and MR is the diode. CG lies over the mirror's right end. The mirror's gate line reaches PR through exactly one Via3 on the PR trunk, and CG's top plate reaches the same trunk on its own TopMetal1 strap, so no second path joins the gate line to PR. Below the mirror, one ntap ring holds the start-up chain (four columns of eight) beside the pmos row. MN1 and MN2 lie in one row about MN1 as nine units with dummies, with MSP, MC2, MC1 and MSC beside them, and the resistors stand upright beside the nmos row in equal parts with a dummy at each end. The resistor ends and the nmos sources share one Metal3 channel under the nmos row, and ten Metal4 trunks run over the rows. One ptap ring surrounds the cell.

.. list-table:: Bias layout (``signoff run signoff/ringpair.toml``, and ``python -m badtile.parasitics`` on the extracted netlist)
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 13,791 um2
   * - Wiring capacitance on PR, PA, NA, CP, CB
     - 287.2, 52.3, 95.3, 29.2, 18.6 fF

The width is set by the copy mirror's rows, and the height by the mirror, the chain's eight rows and the 20 um resistor parts. PR carries 215 fF of its wiring to VDD, which only adds to CG's 616 fF. The floorplan was compacted from 19,692 um2 to 11,887 um2 with 10 um copy units, and the copy mirror's 11.6 um length added the rest.

Start-up
~~~~~~~~

While either loop is off, its pmos gate is at VDD, so MUA or MUC is off and the chain holds SU low. MKA and MKC then push current into NA and CB until both loops conduct. Once they do, MUA and MUC pull SU to within a few mV of VDD, the injectors turn off, and only the chain's current is left, which flows through RS. The chain is 32 long devices so that this current stays under 0.1 uA at ff, -40 C and 3.6 V. Its own resistance and gate capacitance make it slow, but it never has to move SU during a supply ramp, because SU starts low and the loops' pmos gates follow VDD until they conduct.

An earlier draft pulled SU up through the chain and sensed the loops with series nmos, so the chain had to charge the injectors' gates at start-up. At -40 C that took 8.5 to 9 us (schematic, outside the repository), and the operating point did not converge at -40 C and 2.7 V.

Temperature weights
~~~~~~~~~~~~~~~~~~~

At a fixed 8 uA the extracted ring falls from 4.132 MHz at -40 C to 4.011 MHz at 27 C and 3.809 MHz at 125 C (typical, 3.3 V), so the reference current must rise by about 3 % from -40 C to 27 C and 5 % from 27 C to 125 C. The PTAT copy rises from 1.74 uA to 2.07 uA and 2.57 uA over those temperatures, and the CTAT copy falls from 2.13 uA to 1.95 uA and 1.62 uA. The rppd's +170 ppm/K is in both through the kit's model. With MSC at 0.8 of MC1, PTAT is 51 % of the sum at 27 C, and the bias gives 7.66, 7.98 and 8.35 uA (schematic operating point, a script outside the repository). Applied to the ring, f = f(8 uA) (1.024 I / 8 uA - 0.024) reads 3.952, 4.000 and 3.978 MHz, a drift of 1.20 % against the 3 % of the stretch row. A design study outside the repository reached 0.44 % with the beta multiplier deeper in moderate inversion and different weights, at a similar supply current.

A hand calculation at typical gives I_P = n U_T ln 8 / R_P and I_C = V_GS / R_C, summed as 2 (I_P + 0.8 I_C). With R_P = 39.3 kOhm and R_C = 286 kOhm from 260 Ohm a square, n from 1.3 to 1.5 and V_GS from 0.65 V to 0.8 V give 7.2 to 8.6 uA, against 7.97 uA simulated (``tests/test_bias_bench.py``). The beta multiplier runs near the edge of weak inversion, at 0.02 V of overdrive on MN1, so its delta V_GS is larger than n U_T ln 8.

Testbenches and extracted figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias testbenches load IREF and ISENSE each with an nmos diode of the ring's size (108u/18u in 12 fingers), IVTOI with a 20u/10u diode and IEXC with an rppd of 0.5u x 100u, and feed the bias through its own source. ``bias`` runs the operating point from the start values of Operating point below and prints each output, the bias's own supply current without its outputs, and the start-up's leftover current, read as the voltage on RS against a 0.5u x 40u rppd outside the cell that carries 1 uA, so that the figure does not depend on the corner's sheet resistance. ``bias_startup`` ramps VDD from 0 in 1 us and runs for 6 us, then runs 5 us from the zero state at a steady supply, with PA, CP and PR held at VDD and NA, CA, CB and SU at 0 V while the operating point is found (PR must be held too, because at -40 C it has no DC path with both loops off). Its post script ``benches/startup.py`` prints the time at which I(IREF) enters and stays within 5 % of its final value, and gives no figure for a run that is not settled for 2 us before the end of its window or ends below 1 uA. ``bias_mismatch`` prints the sense output against the reference output with the kit's mismatch.

.. list-table:: Bias rows on the extracted cell (``signoff run signoff/ringpair.toml``, CI)
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, five corners
   * - bias_iref (2.7, 3.3, 3.6 V, -40, 27, 125 C)
     - 5.7 to 11.4 uA
     - 6.25 uA (ff_wcs, -40 C, 2.7 V) to 9.72 uA (ss_bcs, 125 C, 3.6 V)
   * - bias_startup, from the end of a 1 us ramp (2.7, 3.6 V, -40, 125 C)
     - 3 us
     - 1.23 to 2.77 us
   * - bias_zero_start, from the zero state at steady supply
     - 3 us
     - 0.96 to 2.07 us
   * - bias_leftover (2.7, 3.3, 3.6 V, -40, 27, 125 C)
     - 100 nA
     - 21 to 80 nA
   * - bias_copy_sigma, 20 samples at typical
     - 0.25 %
     - 0.128 %

Start-up is slowest at ss_wcs, -40 C and 2.7 V, where the copy mirror's gates (about 1,400 um2 of W L on PR) charge from the diode's current. With 10 um copy units it read 2.39 us there, and CG at 14 um instead of 20 um read 2.71 us, so CG is not what sets it.

The window of the reference current keeps the ring inside 2 to 10 MHz with 10 % to spare. The extracted ring runs f(8 uA) (1.024 I / 8 uA - 0.024) with f(8 uA) between 3.18 MHz (slowest) and 6.24 MHz (fastest), so 2 MHz needs 5.10 uA and 10 MHz is reached at 12.71 uA, and the row holds 5.7 to 11.4 uA.

.. list-table:: Extracted reference current (uA) at -40, 27 and 125 C for each supply (same run)
   :header-rows: 1

   * - Corner
     - 2.7 V
     - 3.3 V
     - 3.6 V
   * - typical
     - 7.17, 7.53, 7.95
     - 7.54, 7.86, 8.23
     - 7.73, 8.04, 8.39
   * - ss_wcs
     - 6.65, 6.98, 7.36
     - 6.99, 7.28, 7.62
     - 7.16, 7.44, 7.76
   * - ff_bcs
     - 7.81, 8.20, 8.67
     - 8.21, 8.56, 8.98
     - 8.42, 8.76, 9.16
   * - ss_bcs
     - 8.30, 8.72, 9.24
     - 8.71, 9.09, 9.55
     - 8.92, 9.28, 9.72
   * - ff_wcs
     - 6.25, 6.56, 6.90
     - 6.58, 6.86, 7.16
     - 6.76, 7.02, 7.31

At typical and 3.3 V the extracted bias gives 7.54, 7.86 and 8.23 uA at -40, 27 and 125 C, 3.97 uA to each of IVTOI and IEXC, and draws 12.3 uA itself. Applied to the extracted ring's frequency at a fixed current, the reference ring would run 3.888, 3.938 and 3.921 MHz, a drift of 1.28 %. Over the five corners, 2.7 to 3.6 V and -40 to 125 C the same product predicts 2.88 MHz (ff_wcs, -40 C, 3.6 V) to 6.52 MHz (ss_bcs, 27 C, 2.7 V). Both are predictions from two cells simulated apart; the reference frequency row needs the block.

The bias's benches take about 1.3 core-minutes of the run (Simulation-time budget).

V-to-I
------

The V-to-I adds Id = i1 - i2 = 2 (VINP - VINN) / R_V to the sense ring's control current. Two OTAs hold the ends RA and RB of R_V at VINP and VINN. Each OTA drives the gate of a pmos pass device (MP1, MP2) whose drain is its end of R_V, and a sink of 3 uA (MK1, MK2) pulls on each end, so the pass currents are 3 uA plus and minus Vid / R_V. The copies MC1 and MC2 share the pass gates. MC1 sources its copy into IOUT, and MC2 feeds the diode MD of the subtracting mirror, whose output MM takes the copy of i2 back out of IOUT. IOUT is the sense ring's control node, where ISENSE from the bias and the ring's nmos diode also meet. MD is long enough to sit near the ring diode's gate-source voltage, so at Vid = 0 both copies carry the same current at nearly the same drain voltage and Id is zero up to mismatch.

Each OTA is a five-transistor stage with an nmos input pair. VINP (VINN) goes to the device on the output side and the R_V end to the device on the diode side, so the loop through the pass device is negative. The tails (1.5 uA each) and the sinks come from IVTOI, 4 uA from the bias's copy mirror, through the diode MB, all in units of 3u/20u. R_V is rppd like the bias's resistors, so the gain 2 / R_V tracks the reference current over process. The bridge excitation IEXC, a 4 uA copy of I_ref, is an output of the bias (design review V1).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - supply and substrate tie
   * - VINP, VINN
     - inputs, common mode VDD/2 plus or minus 125 mV, differential full scale plus or minus 250 mV
   * - IVTOI
     - 4 uA in from the bias, the drain and gate of MB
   * - IOUT
     - Id out, to the sense ring's control node (it sinks current for VINP below VINN)

.. list-table:: Devices (xschem/cells/vtoi.sch)
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - MB, MT1 and MT2, MK1 and MK2
     - nmos 3u / 20u units: 8, 3 each and 6 each
     - IVTOI diode, OTA tails of 1.5 uA, sinks of 3 uA
   * - MI1A, MI1B, MI2A, MI2B
     - nmos 40u / 6u in 4 fingers
     - OTA input pairs, 240 um2 each
   * - ML1A, ML1B, ML2A, ML2B
     - pmos 6u / 12u
     - OTA loads
   * - MP1, MP2, MC1, MC2
     - pmos 12u / 12u
     - pass devices and their copies
   * - MD, MM
     - nmos 24u / 30u in 2 fingers
     - subtracting mirror, 720 um2 each
   * - RV1 to RV8
     - rppd 0.5u / 26.85u each, in series, midpoint RM
     - R_V, 111.5 kOhm at typical from the formula below
   * - MCM
     - nmos 100u / 10u in 10 fingers, gate on RM
     - common-mode capacitor
   * - CC1 and RC1_1 to RC1_5, CC2 and RC2_1 to RC2_5
     - cap_cmim 43u x 43u, then five rppd 0.5u / 95u (245 kOhm)
     - compensation from each OTA output to its end of R_V

The product I_ref R_V is not 1 V at every corner, so R_V is a little under 1 V / I_ref and 250 mV reaches at least 0.53 I_ref at every corner. With 260 Ohm a square over 26.85 um / (0.5 um + 6 nm) and 35 Ohm um at each head (SG13G2 Process Specification, section 2.8), one rppd part is 13.94 kOhm, so R_V is 111.5 kOhm and 2 / R_V is 17.94 uA/V. The schematic's slope at typical, 3.3 V and VDD/2 is 18.13 uA/V, 1.1 % above the hand value, because the kit's model widens the part by 12 nm rather than 6 nm (its replica in the testbench reads 110.2 kOhm). ``tests/test_vtoi_bench.py`` holds the two within 3 %.

Loop compensation
~~~~~~~~~~~~~~~~~

Each OTA and its pass device form a two-stage loop, closed through the pass device's drain on R_V. For a difference of the inputs the midpoint of R_V is still, so each end sees R_V / 2 to an AC ground and the pass device has a gain near 1. For a common-mode change R_V carries no signal current, each end sees only the output resistance of its sink and pass device, and the pass device's gain is several hundred. The plan's compensation, a MIM from the OTA output to its R_V end with an rppd in series, is then a Miller capacitor, and the second pole sits at the pass device's transconductance over the capacitance on the R_V end. At the smallest pass current (about 0.3 uA at ff_wcs and -250 mV) that pole is below 1 MHz, and without MCM the common mode was poorly damped. The closed loop peaked by up to 25 dB for a common-mode input, and the least phase margin over the corners was 12.9 degrees (schematic study outside the repository, with the compensation otherwise as drawn at the time).

MCM, an nmos gate capacitor on R_V's midpoint, loads each end with R_V / 2 for the common mode too, above about 0.5 MHz, so both modes see nearly the same loop there. Its gate sits at the common mode, 1.1 V or more, so it is always in inversion. The study put the closed loop's peaking at 0.4 dB for a differential input and 1.6 dB for a common-mode input with it.

Start-up sets the rest. During the supply ramp the pass devices conduct before the bias runs, and the ends of R_V float up to about 2.6 V at 3.6 V. Once the bias is up, they come down at the sinks' current less the tail current that the OTA pushes into its Miller capacitor, and the compensation network and MCM then give up their charge through R_V and RC. The tails are 1.5 uA: a tail of 2 uA made this slower (3.18 us after the bias at ff_wcs, 3.6 V) and one of 1 uA gave 3.06 us with CC at 40u. A larger CC raises the phase margin and slows the start-up, and MCM sets how far Id overshoots at the end of it, 7.2 % with 160u of MCM and 3.4 % with 80u against a 5 % band. CC of 43u x 43u, RC of five 95 um parts and MCM of 100u keep 63.3 degrees and 2.36 us after the bias on the schematic (same study). Clamps from the R_V ends to the inputs, a keeper on the OTA outputs and a switch that held the R_V ends at the inputs until the bias ran were tried there and did not shorten it.

Mismatch and headroom
~~~~~~~~~~~~~~~~~~~~~

The sigma of Id at Vid = 0 is shared by the input pairs (as 2 Vos / R_V), the sinks, the pass devices against their copies, the subtracting mirror and the OTA loads, in that order. A schematic run that enlarged one group at a time fourfold in area (40 samples each, outside the repository) gave shares of about 16, 11, 13, 13 and 10 nA with earlier sizes. The sinks and the subtracting mirror are outside both loops, so they took area freely (360 um2 for each sink as six units, 720 um2 for MD and MM). The input pairs and the pass devices sit on the compensated nodes, where more gate area costs phase margin, so they stop at 240 um2 and 144 um2. The plan asked for 400 um2 of pass copies and subtracting mirror, and the row on the sigma is what holds the sum.

The tail devices set the lowest common mode. At ss_bcs, 2.7 V and an input of 1.1 V the tails keep about 110 mV over their saturation voltage, and MM keeps about 150 mV at ff_bcs, where the ring diode's gate-source voltage is lowest.

Layout
~~~~~~

The V-to-I is drawn by ``blocks/ringpair/vtoi.py`` from its xschem netlist, and every device is found by its connections, so a size changed in the schematic reaches the layout. One side is drawn once and placed again as its mirror image about the cell's vertical axis, so both OTAs have the same devices, wiring and trunks. A schematic whose two sides differ in any size is refused.

Each side holds, from the top, its pmos row, its input pair and, under the bias row, its compensation chain. The pmos row has ML1A and ML1B as 3u/12u halves in the order A B B A, then MP1 and MC1 as 6u/12u halves in the order P C C P, with a dummy at each end. Both pmos rows share one ntap ring. The pair is ``badtile.pair`` in two cross-coupled rows of 10u/6u fingers with dummies, inside its own ptap ring. RC1_1 to RC1_5 stand upright in 20 parts of 23.75 um with a dummy at each end. CC1 is four MIM units of 21.5 um with their plates joined, because the generator draws no MIM side over 30 um. It lies over its side's pmos row and pair, clear of MC1, and its top plate reaches the O1 trunk through a tower beside the bottom plate.

R_V stands on the axis between the pairs in its eight parts with a dummy at each end, and RA, RM and RB leave at the bottom of the parts. MCM lies in one row of ten 10u/10u fingers under R_V, with its gates and R_V's ends on one channel above it. The bias row below holds the 26 units of 3u/20u with MT1 and MT2 at its ends. MB, MK1 and MK2 lie between them, symmetric about the axis (``badtile.interleave.balanced``), so MK1 and MK2 have their centroid on the axis and equal second moments about it. MD and MM are four 6u/30u units each on the axis in the order D M M D D M M D, with a dummy at each end. The rows of 20 um and 30 um gates are turned upright (``badtile.upright``), with their sources on a ptap strip under the row or on the outer ring, and their gates and drains on a Metal3 channel above it. Nets between rows run on Metal4 trunks, each side's own in its own half. One ptap ring surrounds the cell, clear of the rppd's pSD as well as of the devices.

.. list-table:: V-to-I layout (``signoff run signoff/ringpair.toml``)
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 18,046 um2 (142.6 um by 126.2 um)
   * - Wiring capacitance on IOUT
     - 30.7 fF (``python -m badtile.parasitics`` on the extracted netlist)

Testbenches
~~~~~~~~~~~

The V-to-I testbenches place the bias and the V-to-I by their symbols with the block's loads. IREF and ISENSE each drive an nmos diode of the ring's size (108u/18u in 12 fingers), IOUT joins ISENSE at the sense ring's diode through a 0 V source that measures Id, and IEXC drives an rppd of 0.5u x 100u. The V-to-I has a supply source of its own. VINP and VINN are VDD/2 + cm + Vid/2 and VDD/2 + cm - Vid/2. The operating points start from the values of Operating point below.

``vtoi`` sweeps Vid from -250 to 250 mV in 21 points, once at each cm of -125, 0 and 125 mV, each sweep from an operating point found at its first point. It writes Id, I_ref, the V-to-I's supply current and R_V at each point, R_V read from a replica of its eight rppd outside the cell that carries 2 uA above the common mode. The post script ``benches/vtoi.py`` splits the sweep at each common mode, checks the three common modes against VDD/2, and prints for each I_ref, |Id| at Vid = 0, the largest supply current, R_V, the slope of the least-squares line, its error against 2 / R_V, the largest distance from the line in % of the span of Id, and the lesser of |Id| at the two ends against I_ref. A sweep of fewer than 21 points, one that does not end at -250 and 250 mV or has no point at 0 V, and a missing common mode give no figure. ``vtoi_mismatch`` prints Id at Vid = 0 with the kit's mismatch.

``vtoi_startup`` ramps VDD from 0 in 1 us with Vid at -250 mV and the inputs following the supply. The bias is held in its zero state while the operating point is found, as in ``bias_startup``, and the run lasts 8 us. Its steps are 10 ns at most, because with 20 ns ngspice stopped on the bias's NA at ss_wcs and ff_wcs, 3.6 V, with gear integration as well. The deck then steps Vid from -250 to 250 mV in 10 ns, 1.5 us into a run at a steady supply that starts from the true operating point. The post script ``benches/settling.py`` prints how long Id takes to settle within 5 % of full scale after I(IREF) has settled within 5 % of its final value (0 where Id settles first, with both times printed), the step's overshoot in % of the step, and its settling time within 1 %. A waveform that has not stayed in its band for the last 1 us of its window gives no figure.

``vtoi_loop`` is a script, because the loops cannot be opened at a gate in an extracted netlist. It builds its deck from the schematic netlists of the V-to-I and the bias and the circuit of ``vtoi``. The gate of MI1B (MI2B) is moved off RA (RB) behind a 0 V probe source, with a current source into RA (RB). Tian's two AC runs are made for each loop with the other closed, at Vid of -250, 0 and 250 mV. The phase margin is 180 degrees plus the phase of the loop gain where its magnitude falls through 1, unwrapped from 10 Hz, and the least over every crossing and the six cases is printed. The same runs give the least vds - vdsat over the V-to-I's transistors but MCM, which the kit's PSP model reports as vsat, positive in saturation for both polarities. The script's arithmetic is held by ``tests/test_vtoi_bench.py`` against a loop with an analytic loop gain.

.. list-table:: V-to-I rows (``signoff run signoff/ringpair.toml``, CI; extracted V-to-I and bias except where noted)
   :header-rows: 1

   * - Row
     - Limit
     - Five corners
     - Worst at
   * - vtoi_gain (2.7, 3.3, 3.6 V, cm -125, 0, 125 mV)
     - 2 %
     - 0.20 to 0.40 %
     - ff_bcs, 2.7 V
   * - vtoi_reach
     - 0.5 I_ref
     - 0.537 to 0.664
     - ff_bcs, 3.6 V
   * - vtoi_linearity
     - 0.1 % of span
     - 0.010 to 0.042 %
     - ff_bcs, 2.7 V
   * - vtoi_offset
     - 16 nA
     - 1.7 to 3.1 nA
     - ff_bcs, 3.6 V
   * - vtoi_supply
     - 20 uA
     - 11.9 to 17.6 uA
     - ss_bcs, 3.6 V
   * - vtoi_sigma, 20 samples at typical
     - 30 nA
     - 21.7 nA
     -
   * - vtoi_settling (2.7, 3.6 V)
     - 3 us
     - 1.02 to 2.50 us
     - ff_wcs, 3.6 V
   * - vtoi_overshoot (2.7, 3.6 V)
     - 10 %
     - 0.16 to 1.37 %
     - ss_wcs, 3.6 V
   * - vtoi_phase_margin, schematic (2.7, 3.6 V, cm -125, 125 mV)
     - 60 degrees
     - 64.0 to 69.5 degrees
     - ff_wcs, 2.7 V, the loop at its smallest pass current
   * - vtoi_saturation_margin, schematic
     - 50 mV
     - 110 to 464 mV
     - ss_bcs, 2.7 V, cm -125 mV, the tail MT1 at -250 mV

.. list-table:: Worst figure of each V-to-I row at each corner over its supplies and common modes (same run, read from its spec/values.csv)
   :header-rows: 1

   * - Row
     - typical
     - ss_wcs
     - ff_bcs
     - ss_bcs
     - ff_wcs
   * - vtoi_gain (%)
     - 0.30
     - 0.26
     - 0.40
     - 0.34
     - 0.25
   * - vtoi_reach (I_ref)
     - 0.563
     - 0.580
     - 0.537
     - 0.540
     - 0.614
   * - vtoi_linearity (% of span)
     - 0.015
     - 0.013
     - 0.042
     - 0.014
     - 0.017
   * - vtoi_offset (nA)
     - 2.2
     - 1.7
     - 3.1
     - 2.4
     - 1.8
   * - vtoi_supply (uA)
     - 15.3
     - 13.6
     - 17.3
     - 17.6
     - 12.9
   * - vtoi_settling (us)
     - 1.88
     - 2.01
     - 1.97
     - 1.49
     - 2.50
   * - vtoi_overshoot (%)
     - 0.73
     - 1.37
     - 0.29
     - 1.04
     - 1.28
   * - vtoi_phase_margin (degrees)
     - 68.9
     - 64.5
     - 66.4
     - 67.1
     - 64.0
   * - vtoi_saturation_margin (mV)
     - 170
     - 119
     - 150
     - 110
     - 211

The common mode moves every sweep figure by less than 1 % of its limit, and the supply by 0.1 uA. A full-scale step slews the OTAs for about 2 us, so its overshoot stays under 1.5 %, and the phase-margin row is what guards the loops' damping. With the earlier compensation (CC 45u, RC of five 100 um parts, MCM 120u) the extracted cell settled 3.45 us after the bias at ff_wcs and 3.6 V against 2.59 us on the schematic, because Id overshot by just over 5 % at the end of the start-up and left the band again. The present compensation reads 2.50 us there.

Every device's bias at Vid = 0 follows I_ref, so the supply current is about 1.9 uA per uA of I_ref, 17.6 uA at the highest I_ref of the corners. The plan's table gives 16 uA at typical and 19 uA at its worst crossing for the tails, pass branches and copies, and 4 to 5 uA for the bias diode, which this cell takes from IVTOI and the bias counts.

The V-to-I's benches take about 6.7 core-minutes of the run, against 38 before the operating points got their start values (Simulation-time budget).

Output buffer
-------------

Each ring drives its pin through ``outbuf``. The first inverter is starved like a stage, with MPS on the ring's VBP and MNS on its ICTL, so it never draws more than a stage's current, however slowly the ring node crosses. Its inverter devices MP and MN are long and narrow, and at the input's mid-level each carries less than the starving current, so the two of them set the switching threshold as in an unstarved inverter and it follows VDD/2. The second inverter, MPO and MNO, drives the pin. The ring's pmos bias line VBP is a port of ``ring`` for this.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - supply and substrate tie
   * - IN
     - a ring node (N1 to N5)
   * - VBP, VBN
     - the ring's VBP and ICTL
   * - OUT
     - OUTS or OUTR, rail to rail into 100 fF

.. list-table:: Devices (xschem/cells/outbuf.sch)
   :header-rows: 1

   * - Device
     - Size
     - Nets
   * - MPS, starving pmos
     - 48u / 4u, 6 fingers (the stage's)
     - np, VBP, VDD
   * - MP, first inverter pmos
     - 0.3u / 1.2u
     - mid, IN, np
   * - MN, first inverter nmos
     - 0.3u / 4.5u
     - mid, IN, nn
   * - MNS, starving nmos
     - 22u / 4u, 4 fingers (the stage's)
     - nn, VBN, VSS
   * - MPO, MNO, output inverter
     - 1u / 0.45u, 0.3u / 0.45u
     - OUT, mid, VDD and VSS

With the stage's inverter devices in the first inverter, the DC threshold lay at 0.64 to 0.84 of VDD over the five corners, 2.7 and 3.6 V and 0.5 and 1.5 I_ref, because the inverter device that switches is then always stronger than the opposite starving device. MP and MN at the minimum finger width of 0.3 um carry less than the starving current at mid-level up to 3.6 V at 1.5 I_ref, so the DC threshold is 0.496 to 0.511 of VDD there, and 0.498 to 0.625 at 0.5 I_ref (schematic DC sweeps with the ring's diodes, outside the repository). At the minimum width the gate area grows with the length that weakens a device, so MN's 4.5 um sets most of the input capacitance. MPO and MNO are the smallest that keep the output's edges near 2 to 3 ns.

The buffer is drawn by ``blocks/ringpair/outbuf.py`` from its xschem netlist, with devices found by their connections. The starving devices, the first inverter and the output inverter stand in three columns, the pmos row mirrored over the nmos row, inside one ntap ring on VDD and one ptap ring on VSS, with a ptap bar below the n-well as in the stage cell. Its area is 1,087 um2, and IN carries 2.9 fF of wiring (``signoff run signoff/ringpair.toml`` and ``python -m badtile.parasitics``). On the schematic the buffer on N1 slows the ring by 1.8 to 1.9 % at the five corners, the same for both rings (outside the repository).

``outbuf`` is a command bench. Its script ``benches/outbuf.py`` reads the corner's reference current from the operating point of the ``bias`` testbench on the bias's schematic netlist, because the extracted bias in the transient made each run take 6.6 minutes (the schematic value reads 1.5 % above the extracted bias at typical). It then runs ``xschem/benches/outbuf.sch`` on the extracted buffer into an ideal 100 fF, biased from the ring's diodes at 1.5 I_ref with a 15 MHz trapezoid of 50 % duty that has the extracted ring's fastest node edges (16.5 and 14.6 ns, ss_bcs, 2.7 V), and at 0.5 I_ref with its slowest edges (60.6 and 62.1 ns at 2.45 MHz, ss_wcs). It prints the duty cycle, the worse of the low and high levels as ``reach_frac``, the supply current at 15 MHz and at the slow edges, the output edges and the input charge. The helper's run of the rows (``signoff sim``, five corners, 2.7 and 3.6 V) read a duty cycle of 49.09 to 50.01 % and levels within 0.0001 of each rail.

At the slowest ring edge (ss_wcs, 2.7 V, 0.5 I_ref) one buffer draws 0.90 uA, of which the 100 fF load takes 0.66 uA. At 15 MHz one buffer draws 4.72 to 7.80 uA (ff_wcs, 3.6 V). The load alone takes 100 fF VDD f, so two buffers at 15 MHz and 3.6 V need 10.8 uA before their own current, above the plan's 10 uA for both, and 15.6 uA as drawn. The ring node itself is high for 51.9 to 52.3 % of a period at VDD/2, and with the ring driving the schematic buffer the output is high for 51.4 to 53.1 % (outside the repository), so the row's 50 % input is kinder than the ring.

Pair
----

``ringpair`` places the two rings on one bias. The bias's IREF feeds the reference ring's ICTL, and its ISENSE feeds the sense ring's ICTL, where the V-to-I's IOUT adds Id. IVTOI biases the V-to-I and IEXC leaves as a pin for the bridge. Each ring drives its own output buffer from N1, starved from that ring's VBP and ICTL. The decoupling of D2 is inside the cells: CG on the copy mirror's gate line in ``bias``, and CBN and CBP on each ring's ICTL and VBP. The pair has no layout yet, so ``signoff/ringpair.toml`` lists it with ``layout = ""`` and holds its rows to the schematic. The stretch area row (0.03 mm2) is not met: the cells of the pair take 64,507 um2 before the pair's own wiring.

.. list-table:: Ports (xschem/cells/ringpair.sym)
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - 2.7 to 3.6 V, and the substrate tie
   * - VINP, VINN
     - V-to-I inputs, common mode VDD/2 plus or minus 125 mV, full scale plus or minus 250 mV
   * - IEXC
     - bridge excitation, a 4 uA copy of I_ref at typical
   * - OUTS, OUTR
     - sense and reference outputs, rail to rail into 100 fF

.. list-table:: Instances (xschem/cells/ringpair.sch)
   :header-rows: 1

   * - Instance
     - Cell
     - Nets
   * - xbias
     - bias
     - IREF on ictlr, ISENSE on ictls, IVTOI on ivtoi, IEXC on the pin
   * - xvtoi
     - vtoi
     - VINP, VINN, IVTOI on ivtoi, IOUT on ictls
   * - xringr, xrings
     - ring
     - ICTL on ictlr and ictls, VBP on vbpr and vbps, N1 to N5 on nr1 to nr5 and ns1 to ns5
   * - xbufr, xbufs
     - outbuf
     - IN on nr1 and ns1, VBP and VBN on each ring's VBP and ICTL, OUT on OUTR and OUTS

Testbenches
~~~~~~~~~~~

Every testbench of the pair places ``ringpair`` with 100 fF on each output, an rppd of 0.5u x 100u on IEXC, and VINP and VINN at VDD/2 plus and minus half of Vid. The transients hold N1 of each ring low while the operating point is found, so both rings start at once, and count four periods from the 5th rise of each output. A short first run of 1.5 us at 1 ns gives each output's period, and the counted run then takes 250 steps to the faster period, with a window of 11 periods of the slower.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Prints
   * - ``freq`` (rows ref_frequency, ratio_equal_current)
     - Vid = 0
     - ``ref_mhz``, ``sense_mhz``, ``ratio_pct`` (100 f_sense / f_ref), ``ratio_error_pct``, and ``phase_drift_deg``, how far OUTS moves against OUTR over the counted periods
   * - ``mismatch`` (ratio_mismatch)
     - the same deck, 40 fixed-seed samples at typical
     - the same figures for each sample
   * - ``supply`` (supply_current)
     - Vid = +250 mV, the sense ring at its largest current
     - ``idd_ua``, the supply current averaged over four periods of OUTR
   * - ``startup`` (startup)
     - a 1 us ramp of VDD with Vid following it to -250 mV, where the sense ring is slowest, 12 us at 2 ns steps
     - ``benches/pair_startup.py``: ``time_us``, from the start of the ramp to the end of the first three periods of the later output that lie, with every later period, within 5 % of its settled period
   * - ``linearity`` (ratio_linearity)
     - a script, ``benches/linearity.py``
     - ``deviation_pct_span``, the largest distance of the ratio from its least-squares line against Vid, in % of the line's span, and ``reach_low`` and ``reach_high``

The start-up script takes the settled period as the median of an output's last three periods, and gives no figure for an output with fewer than six periods, one whose last three periods spread by more than 1 %, or one with fewer than three periods in the band. The time is read from the start of the ramp, so it includes the ramp itself. At ff_wcs, 125 C and 3.6 V the sense ring was still slowing by 1.2 % over its last three periods at 10 us, because a 5 % band of its period needs the V-to-I within about 2 % of full scale, where the own row ``vtoi_settling`` holds it to 5 %. The window is therefore 12 us, not the 10 us that the design review set (case V4), and that corner settles at 8.37 us.

The linearity script first runs ``linearity_map``, the bias and V-to-I with the loads of the ``vtoi`` testbench, at -250, 0 and 250 mV, and takes I_ref, the slope and the offset of Id. The input of each of the 15 points (0.5 to 1.5 I_ref in steps of 0.1, and 0.98, 0.99, 1.01 and 1.02) puts Id at its share of I_ref on that straight line, and a point that needs more than 250 mV stops the bench with no figure (design review V2). The error of the straight line, under 0.05 % of span, only moves where a point lies, because the fit runs against Vid itself. The script then runs the pair at those inputs from the fastest point down, each from its own operating point, at 150 steps to the faster period, which runs a third faster than 250 and read the deviation 0.005 to 0.017 % of span lower at typical, ss_bcs and ff_bcs. Last, ``linearity_lone`` runs one ring with its buffer on an ideal current of 0.5, 1 and 1.5 times the map's I_ref. The pair's ratio at each end, divided by the lone ring's ratio of that share to 1, must lie within 1 %, or the input did not reach the end and there is no figure (second review, S2). On a first version of the script this check found that the pair deck ran at the deck's own 3.3 V while the map ran at the corner's supply, and it failed at ss_wcs and ss_bcs by 4 to 5 %. ``benchlog.without_vdd`` now takes the deck's own VDD out of any parameter line.

Until the pair has a layout, its testbenches simulate the schematic of every cell. A deck that named ``bias`` or ``ring`` itself would pull those cells' extracted netlists in ahead of the pair's own, so the linearity map and the lone ring are separate decks of the script, run on the cells of the pair's netlist.

Figures on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff run signoff/ringpair.toml`` at the commit that added the pair's testbenches, except linearity, which was run again with ``signoff sim`` at 150 steps a period.

.. list-table:: Rows of the specification on the pair's schematic
   :header-rows: 1

   * - Row
     - Limit
     - Figures
     - Worst at
   * - ref_frequency, 5 corners, 2.7, 3.3, 3.6 V, -40, 27, 125 C
     - 2 to 10 MHz
     - 2.69 to 6.10 MHz
     - ff_wcs, 125 C, 3.6 V and ss_bcs, 27 C, 2.7 V
   * - ratio_equal_current, same points
     - 1 %
     - 0.0068 to 0.038 %
     - ff_wcs, 125 C, 3.6 V
   * - ratio_mismatch, 40 samples at typical
     - 1 %
     - sigma 0.482 %
     -
   * - ratio_linearity, 5 corners
     - 1 % of span
     - 0.084 to 0.254 %
     - ss_bcs
   * - supply_current, 5 corners at 3.6 V and 125 C
     - 150 uA
     - 99.7 to 131.1 uA
     - ss_bcs
   * - startup, 5 corners, 2.7 and 3.6 V, -40 and 125 C
     - 20 us
     - 5.68 to 8.72 us
     - ff_wcs, -40 C, 3.6 V

.. list-table:: Reference frequency (MHz) and ratio (%) at Vid = 0, typical
   :header-rows: 1

   * - Supply
     - -40 C
     - 27 C
     - 125 C
   * - 2.7 V
     - 4.704, 100.023
     - 4.750, 100.027
     - 4.704, 100.031
   * - 3.3 V
     - 3.645, 100.020
     - 3.680, 100.023
     - 3.663, 100.034
   * - 3.6 V
     - 3.311, 100.011
     - 3.340, 100.023
     - 3.330, 100.023

The sense ring runs 0.01 to 0.04 % fast at every point, the same sign everywhere, so besides the count's scatter there is a systematic offset of about 0.02 %, which was not traced further. Over supply the reference frequency falls 30 % from 2.7 to 3.6 V while the ratio moves by 0.02 %. Counted from the 5th rise and from the 8th, 12th, 20th and 30th, the ratio at the five corners at 3.3 V and 27 C scattered by 0.008 % rms with the phase of the time steps, and its mean over the five corners moved by 0.0075 % between the 5th and the 30th rise, so counting from the 5th rise leaves less than 0.01 % of settling in the ratio (``signoff sim`` on copies of the deck, outside CI).

Over the 40 samples the ratio had a mean of 99.986 % and a sigma of 0.482 %, from 99.09 % to 101.10 %. The phase drift ran from -15.6 to +13.2 degrees over the four counted periods, and in every sample it agreed with 360 x 4 x (100 / ratio - 1), its value from the ratio alone, within 0.0014 degrees. No sample drifted less than its ratio predicts, so none of them showed a lock within its window. Windows longer than the beat period are the coupling study's (design review D2).

.. list-table:: Residuals from the least-squares line in % of span (``signoff sim signoff/ringpair.toml linearity``, 150 steps a period)
   :header-rows: 1

   * - Point (I_ref)
     - 0.5
     - 0.6
     - 0.7
     - 0.8
     - 0.9
     - 0.98
     - 0.99
     - 1.0
     - 1.01
     - 1.02
     - 1.1
     - 1.2
     - 1.3
     - 1.4
     - 1.5
   * - typical
     - 0.140
     - 0.038
     - -0.028
     - -0.055
     - -0.055
     - -0.044
     - -0.031
     - -0.045
     - -0.019
     - -0.037
     - -0.011
     - 0.023
     - 0.010
     - 0.030
     - 0.083
   * - ss_bcs
     - 0.254
     - 0.070
     - -0.041
     - -0.089
     - -0.095
     - -0.078
     - -0.073
     - -0.073
     - -0.071
     - -0.065
     - -0.027
     - 0.015
     - 0.059
     - 0.093
     - 0.120
   * - ff_bcs
     - 0.196
     - 0.044
     - -0.040
     - -0.069
     - -0.074
     - -0.058
     - -0.036
     - -0.060
     - -0.054
     - -0.055
     - -0.054
     - 0.087
     - 0.055
     - 0.044
     - 0.072

The ratio bows convexly like the extracted ring alone (Ring, Extracted figures), and the four points about 1.0 lie on the curve, with no flat step that a lock would leave. The ends were reached within 0.2 % at every corner (``reach_low`` 1.0008 to 1.0017, ``reach_high`` 0.9995 to 0.9999).

.. list-table:: Start-up time (us) of OUTR and OUTS from the start of the ramp, Vid = -250 mV
   :header-rows: 1

   * - Corner
     - 2.7 V, -40 C
     - 2.7 V, 125 C
     - 3.6 V, -40 C
     - 3.6 V, 125 C
   * - typical
     - 4.87, 6.87
     - 4.50, 6.88
     - 4.64, 7.00
     - 4.49, 7.33
   * - ss_wcs
     - 5.30, 6.88
     - 4.97, 7.48
     - 4.74, 7.57
     - 4.61, 7.87
   * - ff_bcs
     - 4.46, 6.29
     - 4.05, 6.32
     - 4.22, 6.41
     - 4.08, 6.75
   * - ss_bcs
     - 4.57, 5.68
     - 4.26, 6.05
     - 4.26, 6.19
     - 4.14, 6.36
   * - ff_wcs
     - 5.22, 7.67
     - 4.78, 7.88
     - 5.03, 8.72
     - 4.86, 8.37

The reference ring settles with the bias, and the sense ring about 2 to 3.5 us later with the V-to-I, as the plan's start-up order has it.

.. list-table:: Supply current by consumer at ss_bcs, 3.6 V, 125 C, Vid = +250 mV (a copy of the ``supply`` deck with a 0 V source on each cell's VDD and on each bias output, outside CI), against the plan's table
   :header-rows: 1

   * - Consumer
     - Measured (uA)
     - Plan (uA)
   * - bias core
     - 15.3
     -
   * - IREF and ISENSE into the ring diodes
     - 9.9 and 9.9
     -
   * - reference ring and sense ring, stages and pmos diode branch
     - 25.0 and 37.6
     -
   * - two rings with their bias branches, and the bias core, with the sense ring's extra current
     - 97.7
     - 93 (78 and 15)
   * - V-to-I, tails, pass branches and copies, with Id into the sense ring
     - 18.7
     - 19
   * - IVTOI, the V-to-I's bias diode
     - 5.0
     - 5
   * - IEXC
     - 5.0
     - 5
   * - output buffers, OUTR and OUTS into 100 fF at 4.2 and 6.4 MHz
     - 2.0 and 2.9
     - 10
   * - total
     - 131.1
     - 132

The total matches the plan within 1 uA, with more in the rings and less in the buffers, which run at the pair's frequencies here and not at 15 MHz.

Operating point
---------------

The bias's start-up chain is 32 long pmos devices in series, most of them in weak inversion, and Newton cannot find their node voltages from zero. Without help every operating point of the extracted bias took about 1,400 iterations of gmin stepping (6 s alone, 26 s with the extracted V-to-I). The bias and V-to-I testbenches therefore include ``xschem/benches/bias_nodeset.spice`` and ``xschem/benches/vtoi_nodeset.spice``, which set a start value on every loop node and chain node. The values were read from the extracted cells' own operating points, the loop nodes as offsets from VDD or VDD/2, the chain nodes as fractions of VDD, and NA, CB and the V-to-I's nodes at the middle of their spread over the corners. The V-to-I's values follow the parameters ``vid`` and ``cm`` of the testbench, so each sweep starts from values at its own first point. With them Newton converges in 15 to 40 iterations at every corner, supply and temperature of the rows (45 bias runs, 15 V-to-I sweeps, 20 mismatch samples). A stale value costs time, because ngspice falls back to gmin stepping, and a value on a net that no longer exists stops the run with an error, which ``tests/test_nodesets.py`` checks against the schematic netlists first.

Newton stops as soon as it meets reltol, and from the start values that left I_ref up to 0.06 % short of the solution that gmin stepping reaches (ss_wcs, 125 C, 2.7 V). The testbenches that measure an operating point set reltol to 1e-5, which costs two iterations and gives the stepped solution to 6 digits.

KLU at its default pivrel of 1e-3 failed the extracted bias's operating point at ss_wcs and -40 C, and stalled the V-to-I's start-up transient below 0.1 ns a step. At pivrel 1e-2 it ran, but one extraction of the same layout needed 2,552 time points where another needed 617, because Magic numbers the nets differently from run to run. At pivrel 0.1 both took 617 points with waveforms within 1 pA of the sparse solver's, in 7 s against 26 s, so the block's configuration sets ``klu pivrel=0.1`` for every run. The extracted ring reads the same frequency to seven digits with it.

When gmin stepping and source stepping both fail, ngspice finds the operating point from a transient of its own and goes on without an error, from a state that need not be a DC solution. Seen at ss_wcs, -40 C, 2.7 V with gmin forced to 1e-9: I_ref 5.76 uA and ISENSE 6.02 uA from one copy mirror, and in another run the zero state. Every testbench refuses a log that shows this fallback: the post scripts of ``sizing``, ``bias_startup``, ``vtoi``, ``vtoi_startup`` and ``startup`` check it with their figures, the command benches check every deck they run, and the other decks run ``benches/operating_point.py``, which does only that.

Simulation-time budget
----------------------

CI must end within 60 minutes on two cores, so the whole of ``.ci/run`` is held to 100 core-minutes. The tables give one thread's seconds for each run, read from the run folders of ``signoff run signoff/ringpair.toml`` on 8 cores with 8 runs at once, before (at the state of the block's configuration after the V-to-I) and after the operating points got their start values and the ring benches their settling.

.. list-table:: Cell benches of ``signoff/ringpair.toml``
   :header-rows: 1

   * - Bench
     - Runs
     - Before, s a run
     - Before, s
     - After, s a run
     - After, s
   * - bias
     - 45
     - 6.0
     - 268
     - 0.5
     - 21
   * - bias_mismatch
     - 20
     - 5.6
     - 112
     - 0.4
     - 8
   * - bias_startup
     - 20
     - 8.1
     - 161
     - 2.3
     - 47
   * - vtoi
     - 15
     - 43.7
     - 655
     - 3.0
     - 45
   * - vtoi_mismatch
     - 20
     - 26.8
     - 536
     - 0.7
     - 14
   * - vtoi_startup
     - 10
     - 103.3
     - 1033
     - 19.4
     - 194
   * - vtoi_loop
     - 20
     - 10.9
     - 219
     - 7.4
     - 147
   * - outbuf
     - 10
     - 9.7
     - 97
     - 6.0
     - 60
   * - sizing
     - 5
     - 119.4
     - 597
     - 236.2
     - 1181
   * - ring_mismatch
     - 20
     - 7.8
     - 157
     - 17.2
     - 344
   * - total
     - 185
     -
     - 3835
     -
     - 2061

The whole ``signoff run signoff/ringpair.toml`` took 64.6 core-minutes before and 34.6 after (4 min 40 s on 8 cores), DRC, LVS, extraction and faults included. ``signoff run signoff/primitives.toml`` takes 3.8 core-minutes and pytest about one. On a clean clone limited to two cores (``taskset -c 0,1``) the whole ``.ci/run`` took 19 min 46 s and 36.8 core-minutes. The sizing and ring mismatch benches cost more than before, because they now count after the start settles at 250 steps a period (Ring, Extracted figures and Mismatch). Every figure of the bias and V-to-I rows is the same within its printed digits, except ``vtoi_gain`` and ``vtoi_linearity``, which moved by 0.0019 % and 0.0015 % of span at most.

.. list-table:: Benches of the pair on its schematic (``signoff run signoff/ringpair.toml``, 8 runs at once)
   :header-rows: 1

   * - Bench
     - Runs
     - s a run
     - s
   * - freq
     - 45
     - 14.4
     - 647
   * - mismatch
     - 40
     - 13.2
     - 530
   * - linearity, at 250 steps a period; 150 steps take a third less
     - 5
     - 196
     - 982
   * - supply
     - 5
     - 19.6
     - 98
   * - startup
     - 20
     - 18.1
     - 362
   * - fault sense_mirror_5pct, rerunning ratio_equal_current in a copy
     - 45
     -
     - 572

With the pair's benches on its schematic the whole run took 83.7 core-minutes (18 min 58 s on 8 cores), against 45 that the pair's issue allowed and the plan's 70 for the whole configuration with faults (design review D6). The linearity bench at 150 steps brings it to about 78. The schematic pair runs at 2.1 to 2.3 s of one thread a simulated microsecond at 1 ns steps.

The block is not drawn yet, so its benches are estimated from a deck of the extracted bias, V-to-I, two rings and two buffers wired as the block, with 100 fF on each output, and from the same deck on the schematic netlists (typical, a kicked start, a 3 us transient, one thread; the seconds moved by up to 30 % from run to run with the machine's load).

.. list-table:: One run of the pair, typical
   :header-rows: 1

   * - Netlists
     - Operating point (s)
     - 1 ns steps, about 260 a period (s a simulated us)
     - 2 ns steps, about 130 a period (s a simulated us)
   * - extracted cells, stacked
     - 1.4 to 1.6
     - 16 to 22
     - 10 to 16
   * - schematic pair
     - 0.4 to 0.5
     - 2.1 to 2.3
     - 1.4 to 1.6

At 1 ns the stacked deck read the ratio of the two rings within 0.001 % of a run at 0.5 ns, and at 2 ns 0.055 % away. Over an 8 us run at 1 ns, four periods counted from the 2nd rise read a ratio of 1.000298, from the 4th 1.000256, and from the 6th to the 24th between 1.000188 and 1.000294, which is the phase of the time steps, so the pair settles within 4 periods. Three things make the extracted pair slow. The extraction splits every finger of a device into an instance of its own, the rails are networks of about 3,000 resistors, and Newton takes about four iterations a time point. Joining each rail's pieces into one node ran 1.5 times faster and moved the period by 0.06 %, and C-only extraction ran twice as fast but moved the period by 2.3 %. Looser abstol and vntol and ngspice's bypass did not help.

.. list-table:: Estimate of the block's benches, extracted, at 20 s a simulated us (250 steps a period) and 1.6 s an operating point
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated us a run
     - Core-minutes
   * - freq (ref_frequency and ratio_equal_current)
     - 45
     - 2.0 (4 periods from the 4th rise)
     - 31
   * - mismatch
     - 40
     - 2.0
     - 28
   * - linearity
     - 75
     - 2.4
     - 62
   * - supply
     - 5
     - 2.0
     - 4
   * - startup, at 130 steps a period
     - 20
     - 10
     - 44
   * - model, drift and jitter
     - 18
     - 2.0 to 25
     - 22
   * - faults sense_mirror_5pct and stage_short_startup, each rerunning its row
     - 65
     -
     - 75
   * - total
     - 268
     -
     - 266

The same benches on the schematic pair took 53 core-minutes with the sense-mirror fault, as measured above. With the cells' 40 core-minutes the extracted block would need about 300 core-minutes, three times the budget, so the block's rows cannot all be run on its extracted netlist in CI as they stand. The levers measured so far are a netlist of the project's own with each rail joined into one node (1.5 times) and 130 steps a period where a row allows a 0.05 % error of the ratio (1.5 times). Neither closes the gap, which the block's layout issue must close before its rows leave the schematic.
