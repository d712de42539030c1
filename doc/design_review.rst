Design review
=============

The plan of the oscillator pair was read by reviewers who had no part in it, with only the statement of work and the plan in hand. Each finding below is a case they worked through and could show to fail. The plan and the locked limits were changed for every finding marked with a fix. The last column names the test or sign-off run that keeps each finding covered, or, where that part is not built yet, the row of ``signoff/pending`` that stays open until it is.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - One 62 kOhm resistor between the follower sources gives i1 - i2 = 2 Vid / R = I_ref at 250 mV, so the sense ring gets no current at -250 mV and the 0.5 I_ref point of the linearity sweep reads a dead ring.
     - blocker
     - R_V of about 125 kOhm, so that Id = 0.5 I_ref at 250 mV.
     - R_V is eight rppd parts of 0.5u x 26.85u, 111.5 kOhm from the process specification's sheet resistance, so Id is 0.56 I_ref at 250 mV at typical. The hand value 2 / R_V is in doc/design.rst and held against the schematic's slope by ``tests/test_vtoi_bench.py``, and the own rows ``vtoi_gain`` and ``vtoi_reach`` hold the extracted cell (0.40 % and 0.537 I_ref at worst). The ``linearity`` bench sets each point's input from a map of Id at its corner and holds the pair's end points against a lone ring at 0.5 and 1.5 I_ref. On the pair's schematic they were reached within 0.2 % at every corner (doc/design.rst, Pair).
   * - D2
     - Two nearly equal rings can pull into lock and read a ratio of exactly 1 over a band of control current. A 13-point sweep passes a lock of up to 4 % half-width, and a lock hides mismatch in the Monte Carlo row.
     - major
     - Linearity points also at 0.98, 0.99, 1.01 and 1.02 I_ref, cap_cmim decoupling on the shared mirror gate line and each ring's bias lines, a coupling study over windows longer than the beat period, and the phase drift between OUTS and OUTR printed for each Monte Carlo sample.
     - The decoupling is drawn: CG (20u x 20u) on the copy mirror's gate line in ``bias``, and CBN and CBP (20u x 20u) on each ring's bias lines in ``ring``. The ``linearity`` bench has the points at 0.98, 0.99, 1.01 and 1.02 I_ref, which lie on the curve without a flat step, and every sample of ``mismatch`` prints its phase drift, which agreed with its ratio within 0.0014 degrees in all 40 samples on the schematic (doc/design.rst, Pair). The coupling study over windows longer than the beat period is not built yet (``unbuilt:study:crossings``), and doc/coupling.rst will hold it.
   * - D3
     - A ring that never starts has no settled period, so a start-up script that prints the end of its window passes any window shorter than 20 us.
     - major
     - The ``startup`` bench runs 8 us. A ring without three settled periods prints no figure and a log line that names the output, so the row fails.
     - ``benches/pair_startup.py`` gives no figure for an output with too few periods, one still moving at the end of the window, or one with fewer than three periods in its band, and names the output. ``tests/test_pair_benches.py`` holds it to a dead ring, a late ring, a normal pair whose edges the test counts, and the band's edge. The window is 12 us, not 8 (case V4). The fault ``stage_short_startup`` needs the block's layout (``unbuilt:fault:stage_short_startup``).
   * - D4
     - A mirror built from whole units cannot draw an output 5 % wide, and a device cache keyed on parameters alone serves a patched generator from the cache.
     - major
     - A unit width for each mirror output, ``build = "make"`` on every fault, and a cache key that covers the code and Tcl that make a device.
     - The cache key: ``tests/test_magic.py`` (``test_changed_generator_gives_new_key`` changes badtile's own Tcl, ``test_changed_kit_generator_gives_new_key`` changes the kit's generator file). The unit width of each mirror output: ``tests/test_matched.py`` (``test_output_of_its_own_width_drawn_exactly``, and ``test_geometric_centroids_at_row_centre`` with one output 10 % wide). The fault ``sense_mirror_5pct`` widens every unit of MS to 9.135 um in the bias's schematic, the layout is drawn from it, and ``ratio_equal_current`` catches it on the pair's schematic at 4.97 to 5.33 % (``signoff run signoff/ringpair.toml``).
   * - D5
     - 50 fF of MIM gives 4.7 to 5.6 MHz at typical instead of 4.1 MHz, and leaves 1 to 16 % to the 10 MHz limit at ss_bcs.
     - major
     - About 65 fF of MIM, with the hand model calibrated before the rings are sized. Buffers and counter accept 15 MHz.
     - The stage part of the hand model is held to the ``stage`` bench by ``primitives:spec:stage_delay_prediction`` at five corners, and the ring model to the extracted ring by ``sizing_prediction`` (24.4 % at worst, ss_bcs, ``signoff run signoff/ringpair.toml``). The MIM is chosen with ``badtile.sizing`` (doc/design.rst). The reference frequency needs the bias (``ringpair:spec:ref_frequency``); at an ideal 8 uA the extracted ring runs 3.18 to 6.24 MHz over the five corners, 2.7 to 3.6 V and -40 to 125 C.
   * - D6
     - At 4.3 s per simulated microsecond the plan's benches need 76 to 110 core-minutes, and CI does not close.
     - blocker
     - One short form for every frequency bench, measured on the extracted block before the benches are finished.
     - doc/design.rst (Simulation-time budget) gives the seconds of every cell bench, 34.6 core-minutes for ``signoff run signoff/ringpair.toml`` with the cells' benches and faults, and an estimate of the block's benches from a deck of the extracted cells stacked as the block, which does not close (case T3 below). The whole block is not built yet (``unbuilt:block:ringpair_layout``).
   * - D7
     - At 0.4 V of overdrive on each starving device the stage needs 2.81 V at tt and 2.97 V at ss_bcs, so at 2.7 V the inverter devices set the current.
     - major
     - Ring bias diodes and starving devices run at 0.25 V of overdrive or less at 1.5 I_ref and get their matching from area.
     - ``tests/test_ring_overdrive.py`` reads the ring's operating point at ss, 2.7 V, 12 uA, -40 C and 27 C and holds every starving device and diode to 0.25 V (0.241 V at most). The ring's own linearity row holds at ss_wcs and ss_bcs on the extracted ring (0.284 % and 0.391 % of span). The ratio's linearity row reads 0.120 % and 0.254 % of span at ss_wcs and ss_bcs on the pair's schematic.
   * - D8
     - An nmos flipped voltage follower keeps both devices saturated over the VDD/2 common mode (1.225 V to 1.925 V) only with about 0.72 V of threshold, where the hv nmos has about 0.5 V.
     - major
     - A level-shifting source follower ahead of each V-to-I input, or a complementary input, with the headroom condition written in doc/design.rst.
     - The V-to-I is two OTAs with nmos input pairs instead (case S1a below). Its headroom over the common-mode range is the own row ``vtoi_saturation_margin`` on the schematic at the five corners, 2.7 and 3.6 V and VDD/2 plus and minus 125 mV (110 mV at worst, the tail at ss_bcs and 2.7 V), and the gain, reach and linearity rows hold it on the extracted cell over the same range. The crossing study's DC sweep over common mode is not built yet (``unbuilt:study:crossings``).
   * - D9
     - The only measured linearity miss (1.16 % of span) was at ff, 125 C, 3.6 V, a point that no corner ran.
     - major
     - ff_bcs runs at 3.6 V and 125 C, ss_wcs at 2.7 V and -40 C, and the linearity budget is 0.45 % for the rings, 0.25 % for the V-to-I and 0.1 % for coupling.
     - The corners in the locked limits. The row reads 0.196 % of span at ff_bcs on the pair's schematic.
   * - D10
     - The ring nmos diode sets both edge currents, so the mismatch budget read 0.56 % where it is 0.65 to 0.70 %.
     - minor
     - Ring nmos diodes and the nmos mirror to the pmos diode get at least 800 um2, and the budget was recomputed.
     - MND and MNM are 1944 um2 each and MPD 1728 um2. The ring's own sigma row reads 0.270 % against 0.32 % on the extracted ring over 20 samples, and doc/design.rst gives the share of each device group. The ratio's row reads a sigma of 0.482 % over 40 samples on the pair's schematic.
   * - D11
     - Magic's resistance extraction can fail on cells that hold only rppd and cap_cmim.
     - minor
     - Those test cells use ``parasitics = "c"``, and the configuration says that wire resistance is left out there.
     - ``signoff/primitives.toml``, where each resistor and capacitor cell is listed with ``parasitics = "c"`` under a comment that says so, and ``signoff run signoff/primitives.toml`` in CI.
   * - D12
     - A via removed from a gate net that is tied elsewhere leaves LVS clean, and a cache keyed on parameters hides a patched generator.
     - minor
     - The bias_gate_via fault removes the only via between the bias mirror's gate and its net. The cache key covers the generating code (D4).
     - The cache key as in D4. The fault ``bias_gate_via`` leaves out the one Via3 that joins the copy mirror's gate track to PR, and lvs on ``bias`` catches it (``signoff run signoff/ringpair.toml``); ``tests/test_bias.py`` counts exactly one via on that track, and CG's top plate reaches PR through its own path.

Second review
-------------

A second reading of the plan and the specification raised the cases below. Nothing was simulated for them, because neither part is built yet. Each rule is written into the pending row of the part that must meet it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A flipped voltage follower lets its input device's source move only over Vt - Vov of the input device, about 0.5 V at tt and less at ff and 125 C. One die must accept 1.225 V to 1.925 V (about 0.6 V at the sources after body effect), and a fixed level shift at the input only moves that window. With a pmos shifter the nmos pair's source lands near VDD/2, above its drain at about 1.0 V, so the pair leaves saturation.
     - major
     - The level shifter goes inside each follower's loop, between the input device's drain and the feedback gate, with headroom checked at ss and ff at 2.7 V and at 3.6 V.
     - The plan left flipped voltage followers for two OTAs (S1a below). The own rows of ``vtoi`` at VDD/2 and VDD/2 plus and minus 125 mV at each supply cover the input window: ``vtoi_saturation_margin`` (110 mV at worst, schematic) and ``vtoi_gain``, ``vtoi_reach`` and ``vtoi_linearity`` on the extracted cell (``signoff run signoff/ringpair.toml``).
   * - S2
     - The linearity bench steps Vid by the nominal formula, and nothing checks the control current that results. A V-to-I at 85 % of its gain spans only 0.575 to 1.425 I_ref, and a bow of 1.16 % of span then reads about 0.99 % and passes.
     - major
     - At each corner the end-point ratios are compared with those of the extracted ring driven at 0.5, 1 and 1.5 times that corner's I_ref, and no figure is given where the sweep falls short.
     - The ``linearity`` bench divides the pair's ratio at 0.5 and 1.5 I_ref by that of a lone ring and buffer driven at those shares of the corner's I_ref, and gives no figure beyond 1 %. ``tests/test_pair_benches.py`` holds it just either side of that tolerance at both ends. On the pair's schematic the ends were reached within 0.2 % at every corner. On a first version the check failed at ss_wcs and ss_bcs, and found that the pair deck ran at its own 3.3 V instead of the corner's supply (doc/design.rst, Pair).

Review of the V-to-I change
---------------------------

After the second review the plan moved from flipped voltage followers to two OTAs that force VINP and VINN onto the ends of R_V through pmos pass devices. A reading of the changed plan raised the cases below. The last column names the row or test that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1a
     - Body effect in an nmos follower's input device costs 17.5 % of gain, so 250 mV reaches only about 0.41 I_ref, and copies at unequal drain voltages give 40 to 99 nA of Id at Vid = 0.
     - major
     - Two OTAs force VINP and VINN onto the ends of R_V through pmos pass devices.
     - The ``vtoi`` cell and its own rows on the extracted cell at the five corners, 2.7, 3.3 and 3.6 V and three common modes: gain within 0.40 % of 2 / R_V, linearity 0.042 % of span, Id at Vid = 0 of 3.1 nA at most and a sigma of 21.7 nA over 20 samples (``signoff run signoff/ringpair.toml``).
   * - V1
     - A bridge powered from VDD gives a Vid proportional to VDD while the V-to-I's gain follows I_ref R_V, so one sensor state reads 1.41 at 2.7 V and 1.55 at 3.6 V, and no binding row sees it.
     - major
     - The block drives the bridge from IEXC, a copy of I_ref.
     - IEXC is an output of ``bias``, four units of the copy mirror like IVTOI, 3.97 uA at typical (doc/design.rst). The crossing study that holds the ratio at a fixed bridge imbalance over supply and temperature is not built yet (``unbuilt:study:crossings``).
   * - V2
     - At ss_bcs I_ref R_V is about 1.03 V, so 250 mV spans only 0.516 to 1.484 I_ref.
     - major
     - R_V of about 115 kOhm, and each Vid set from a DC run of Id / I_ref at its own corner.
     - R_V is 111.5 kOhm, and the own row ``vtoi_reach`` holds Id / I_ref at plus and minus 250 mV to at least 0.5 at every corner, supply and common mode (0.537 at worst, ff_bcs and 3.6 V, extracted). The ``linearity`` bench sets each input from a DC map of Id / I_ref at its corner, and gives no figure where a point needs more than 250 mV.
   * - V3
     - One ring at the 0.45 % row puts 0.64 % on the ratio by itself, the V-to-I had no row, and a copy-mirror row at its budget fails one 20-sample draw in four.
     - major
     - One ring at most 0.32 %, a V-to-I row of at most 30 nA at Vid = 0 with its real sinks, and the copy mirror sized for about 0.19 % against its 0.25 % row.
     - The own rows ``ring_sigma`` (0.270 %), ``vtoi_sigma`` (21.7 nA against 30 nA, with the sinks mirrored from IVTOI in the cell) and ``bias_copy_sigma`` (0.128 % against 0.25 %), each over 20 samples on the extracted cells (``signoff run signoff/ringpair.toml``). The ratio's row reads a sigma of 0.482 % over 40 samples on the pair's schematic. The mirror primitive's own sigma row is in the section on the primitives' layouts.
   * - V4
     - At Vid = 0 the V-to-I barely moves at power-up, and at full scale at ff_wcs its settling and three sense periods take 7.4 to 8.4 us, past an 8 us window.
     - major
     - The start-up bench runs at Vid = -250 mV with a window of 10 us at most, and the V-to-I settles to 5 % within 3 us of the bias.
     - The bias settles within 5 % in 2.77 us at most after a 1 us ramp, and 2.07 us from the zero state (own rows ``bias_startup`` and ``bias_zero_start``, 3 us). The own row ``vtoi_settling`` holds Id to 5 % of full scale at -250 mV within 3 us of the bias (2.50 us at worst, ff_wcs and 3.6 V, extracted), and doc/design.rst gives the settling at each corner. On the pair's schematic that 5 % was not enough at ff_wcs, 125 C and 3.6 V. A 5 % band of the sense ring's period needs the V-to-I within about 2 % of full scale, and the ring was still slowing by 1.2 % over its last periods at 10 us. The ``startup`` bench's window is therefore 12 us, and the row reads 5.68 to 8.72 us from the start of the ramp (doc/design.rst, Pair).
   * - V5
     - The supply table left out the V-to-I's bias diode for its tails and sinks.
     - minor
     - The branch is counted with IEXC, 132 uA at the worst crossing.
     - The V-to-I's own supply row ``vtoi_supply`` (17.6 uA at worst against 20 uA, extracted) holds its tails, pass branches and copies, and the bias counts the IVTOI and IEXC branches in its outputs. On the pair's schematic the row reads 131.1 uA at ss_bcs, 3.6 V and 125 C, with the split by consumer in doc/design.rst (Pair).
   * - M1
     - A five-stage ring of stage_m devices with 30 fF on each node bows by 0.58, 0.90 and 0.53 % of span at tt, ss -40 C 2.7 V and ff 125 C 3.6 V (a schematic sweep outside the repository), so the rings alone miss a 0.45 % share.
     - major
     - The linearity budget is split again: rings 0.75 %, V-to-I 0.1 %, coupling 0.1 %, and the ring is sized for its own linearity row and the frequency window together.
     - The own rows ``ring_linearity`` (0.391 % of span at worst, ss_bcs) and ``vtoi_linearity`` (0.042 % at worst, ff_bcs and 2.7 V) on the extracted cells, with the sizings tried in doc/design.rst. The ratio's row reads 0.084 to 0.254 % of span on the pair's schematic.

Layouts of the primitives
-------------------------

The primitives were read again as a circuit designer reads a layout, with extracted netlists and second simulations. Each case below was mended, and the figures after the fix come from ``signoff run signoff/primitives.toml`` and ``python -m badtile.parasitics`` on its extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The two outputs of mirror_1x1 were not routed alike: extracted coupling to IN of 12.8 fF on OUT1 and 3.6 fF on OUT2, and 4.4 fF and 8.2 fF to VDD and the substrate.
     - major
     - Two rows, the lower one the upper turned half a turn with the matched outputs exchanged, so the routing of one output is the image of the other's. Both outputs now couple 10.1 fF to IN and 6.5 fF to VDD and the substrate.
     - ``tests/test_matched.py`` (``test_layout_invariant_under_half_turn``, on the built mirror_1x1 and pair_l); the mirror testbench's OUT1 against OUT2.
   * - P2
     - The two sides of pair_l were not routed alike: DN to VSS 11.5 fF against DP 8.4 fF, DP to INN 1.4 fF against DN to INP 0.1 fF.
     - major
     - The pair uses the same two rows. DP and DN now couple 9.37 fF to VSS and 0.55 fF to the opposite input.
     - As P1; ``pair_offset`` reads 0.017 uV.
   * - P3
     - One row of IN OUT1 OUT2 OUT2 OUT1 IN matches to first order only, so a curved gradient lands unequally on the sense and reference copies.
     - major
     - Equal first and second moments (x, y, x2, y2 and xy) about the centre for matched outputs.
     - ``tests/test_matched.py`` (``test_matched_branches_have_equal_moments_in_both_orders``, for three patterns).
   * - P4
     - The mirror testbench held every output at the input's gate voltage, where the error cancels, and never printed OUT1 against OUT2.
     - major
     - Each output drives kit nmos diodes at its own current over 0.5, 1 and 1.5 I_ref, and the testbench prints OUT1 against OUT2.
     - ``mirror_ratio`` (0.420 % at ff_bcs); the stand-in tests in ``tests/test_matched_benches.py``. mirror_1x4 missed the row at 4 um length (0.516 %) and was drawn at 6 um.
   * - P5
     - No mismatch was simulated for the mirror or the pair.
     - major
     - Own rows ``mirror_sigma`` (0.25 %) and ``pair_offset_sigma`` (1 mV), 200 fixed-seed samples each.
     - The two rows, 0.212 % and 0.740 mV, against Pelgrom estimates of 0.203 % and 0.697 mV (``doc/primitives.rst``).
   * - P6
     - The capacitor testbench drove both top plates with one source, so coupling between TA and TB carried no current (1.58 fF in cap_pair_s, 2.5 % of each capacitor).
     - major
     - One top plate driven at a time with the other at AC ground, and an own row ``capacitor_coupling`` of 0.5 % of the smaller capacitor.
     - The row (0 % as extracted); ``tests/test_arrays.py``, where a stand-in with coupling just past the limit reads past it.
   * - P7
     - The capacitor buses ran along the other capacitor's units, the dummies' top plates were on COM, and units 8 um apart left the dummies too far away to set the edge environment.
     - major
     - A dummy on VSS between every two core units, VSS shields between each bus and the row, a ptap ring, and units at the least Metal5 space.
     - ``capacitor_ratio`` (0.048 %) and ``capacitor_coupling``; ``tests/test_arrays.py`` counts dummy-facing edges and looks for TA and TB metal within 8 um without VSS between.
   * - P8
     - The stage had no p+ tap between its nmos devices and the n-well, only the outer ring.
     - minor
     - A ptap bar across the ptap ring between the nmos row and the well.
     - ``tests/test_layout.py`` (``test_stage_ptap_between_nmos_and_well``); drc and lvs of the stage cells.

Review of the ring change
-------------------------

Within the plan's knobs the ring met its linearity share only at about 2.5 MHz (doc/design.rst, Sizing record), so an rppd of about 51 kOhm was put between each stage output and the next gates, and the MIM went to the kit's minimum. A reviewer who had no part in the change read the statement of work, the plan and the change with its schematic figures, worked the cases below from the kit's model files, and ran schematic decks of one ring where a number could not be had otherwise (about 1,300 single-thread transients). The reviewer found no fault in linearity over the rppd corners, supplies and temperatures (0.54 % of span at worst over 81 schematic combinations, 0.61 % with I_ref moved by 20 %), in the resistors' mismatch (0.005 to 0.014 % of frequency), noise (0.0045 % of a period), coupling through their substrate capacitance, start-up, the buffer tap on Nk or the supply current.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lowest frequency is at ff with rppd wcs, 125 C and 3.6 V, a crossing that the change's figures left out. With the bias there at an estimated 6.3 to 6.8 uA, 100 um of straight resistor with its wire back to the next gates, and a 15 fF buffer input, the ring would run at 2.0 to 2.2 MHz.
     - major
     - Each rppd is folded into five parts of 20 um inside its stage's column, so only G5 runs back across the row (13.0 fF of wiring against 4.6 fF on the other gate nets). The extracted ring runs 3.18 MHz at that crossing with 8 uA. If the real bias leaves it under 2.2 MHz, the stage current is raised through the diode-to-starver ratio.
     - The crossing at 8 uA in doc/design.rst (Frequency window, ``signoff sim`` outside CI). With the bias, ``ringpair:spec:ref_frequency`` at ff_wcs and the crossing study (``unbuilt:study:crossings``).
   * - R2
     - The hand model adds R C_G, about 3 ns, to each edge, where the simulated lag is about 1.07 ns and independent of the current. The model therefore reads the frequency low by up to about 14 %, and no bench checks that term, because the stage bench has no resistor.
     - minor
     - None in this issue. The model's constants stay those of the stage bench, and the lag term stays R C_G, which is the lag of a ramp and an upper bound. A stage-bench case with the resistor and the next stage in place would give the term a check of its own.
     - ``sizing_prediction`` on the extracted ring at five corners (24.4 % at worst, with the model low at the slow corners). The stage-bench case is not written.
   * - R3
     - At a fixed 8 uA the ring falls 8.2 % from -40 C to 125 C, with or without the resistors, so a bias that nulls the current's own drift leaves the reference drift row (stretch, 3 %) at about 4.8 %.
     - minor
     - The bias weights its PTAT and CTAT parts to null the drift of the reference frequency, not of the current, so it rises about 5 to 11 % from -40 C to 125 C.
     - The bias's temperature weights in doc/design.rst predict 1.28 % of drift from the extracted bias and ring, simulated apart. The drift bench is not built yet (``unbuilt:bench:drift``).

Not reached by the reviewers, and left to a run each once the block exists: V-to-I headroom at 2.7 V, ss, -40 C (now the own row ``vtoi_saturation_margin`` at ss_wcs, 119 mV at worst there); V-to-I clipping at 250 mV within its current budget (now ``vtoi_reach`` and ``vtoi_linearity``); output-buffer crowbar current at slow ring edges; start-up with the bias decoupling caps in place; rppd voltage nonlinearity; and the equal-current ratio against supply through channel-length modulation of the V-to-I output.

Repairs before the block's benches
----------------------------------

Before the block's benches were written, the cells' benches were measured for run time and for what their figures rest on. The cases below were found that way, and each was mended with the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Every operating point of the extracted bias took about 1,400 Newton iterations of gmin stepping (26 s with the extracted V-to-I), because Newton cannot find the 32 series devices of the start-up chain from zero. The V-to-I's benches took 38 core-minutes of a CI that has 100 for everything, before the block's 185 runs. Where every method fails, ngspice takes its operating point from a transient and goes on without an error, and at ss_wcs, -40 C it read I_ref and ISENSE 5 % apart, or the zero state.
     - blocker
     - Start values on every loop and chain node of the bias and V-to-I, reltol 1e-5 where a bench measures an operating point, and KLU at pivrel 0.1 for every run. Every testbench refuses a log that shows the transient fallback.
     - ``tests/test_nodesets.py`` (every start value names a net of the schematic), the fallback cases in ``tests/test_bias_bench.py``, ``tests/test_sizing_bench.py`` and ``tests/test_vtoi_bench.py``, and ``signoff run signoff/ringpair.toml``, where the bias and V-to-I rows read as before within their printed digits in 9 core-minutes instead of 51, buffer included (doc/design.rst, Operating point and Simulation-time budget). ``benches/operating_point.py`` checks it for the decks that have no post script of their own.
   * - T2
     - The ``sizing`` bench counted the ring from the 2nd rise after the kick, while its bias lines still settled and the first periods ran up to 2 % fast, at 127 steps a period, which read about 0.15 % low. The errors partly cancelled, and a second simulation read 0.1 % lower at I_ref and 0.2 % at 1.5 I_ref. ``ring_mismatch`` counted the same way at 112 steps a period, where each sample's reading moved with the phase of the time steps by 0.06 % rms, so the ring sigma row read 0.319 % or 0.273 % of its 0.32 % limit depending on where counting started.
     - major
     - ``sizing`` counts four periods from the 8th rise at 250 steps a period, ``ring_mismatch`` four from the 6th at 250 steps.
     - The settling run in doc/design.rst (Ring, Extracted figures): counted from the 24th rise the 75 points of the five corners move by 0.0079 % at most. The reference run of 20 samples at 450 steps (Ring, Mismatch). The stand-in rings that start fast in ``tests/test_sizing_bench.py``, on which the earlier decks read 0.22 % high. The block's ``freq``, ``mismatch`` and ``linearity`` benches must show their own settling once, to 0.01 % of the ratio, when they are written (``ringpair:spec:ratio_equal_current``).
   * - T3
     - On a deck of the extracted cells stacked as the block, one thread runs 16 to 22 s a simulated microsecond at 250 steps a period, against the plan's 4.3 s. The block's rows at their corners, supplies and samples, with the two faults that rerun a row, come to about 266 core-minutes, and CI to about 300, three times its budget.
     - blocker
     - None yet. Joining the rails in a netlist of the project's own (1.5 times) and 130 steps a period where a row allows 0.05 % of the ratio (1.5 times) were measured and do not close it. The rows are held to the schematic pair until the block's layout issue closes the gap, at about 30 core-minutes.
     - doc/design.rst (Simulation-time budget). ``unbuilt:block:ringpair_layout`` stays open until the block's rows run on its extracted netlist within the budget.
