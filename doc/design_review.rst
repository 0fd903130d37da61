Design review
=============

The plan of the track-and-hold was reviewed twice before the first circuit, by reading and by
hand calculation only. The first review found R1 to R9, which the plan fixed before design began.
The second review found cases C1 to C4 after the plan was fixed. A review of the first circuit by
simulation found cases L1 to L9. After the bias lines were split, the sinks moved to their own
cell and the input buffer was resized, those changes were reviewed by reading, against the cells and
the kit's model files, and that review found A1 to A5. It was made after the changes were built,
not before. This table records each finding, its fix in this design, and the
bench or run that covers it now. Rows R1 to C4 give the figures of the first cut's schematic run
(commit 87058b4) unless a row names another run. Rows L1 to A5 give figures from ``signoff sim`` of
the named bench on the cells of commit 93456a9, with the core extracted, which the whole CI run of
commit 2399c00 repeats (see the README), and L6 gives those of ``make powerup``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Currents sized at ss_cold but counted as typical gave 25 mW at tt, or too little hold drop
       and trough current at ss_cold.
     - Blocks power or sfdr and acquisition
     - Every current is a multiple of the 25 uA bias unit and scales 0.63x at ss_cold and 1.82x at
       ff_hot. Power is 17.85 mW at tt.
     - power row (met); function row at every corner (met); operating levels printed by the sample
       bench
   * - R2
     - The RL drop follows 1/(mu R), so no fixed sizing keeps trough current at ss_cold and the
       track cascode saturated at ff_hot.
     - Blocks sfdr at one end
     - A replica loop in ``tha_bias`` sets the bleeds so that the drop is 0.30 V. It measures
       0.298 V at tt, 0.299 V at ss_cold and 0.304 V at ff_hot.
     - stability row, 69 to 74 degrees (met); replica_drop row (met)
   * - R3
     - With one steering phase the follower tracks a collapsing load for 14 ps, giving HD3 of -53
       to -62 dB.
     - Blocks sfdr at ss_cold
     - ``tha_clkgen`` nests follow inside track by 40 ps at the falling edge and 31 ps at the rising
       edge at tt (59 and 35 ps at ss_cold, 34 and 27 ps at ff_hot).
     - skews printed by the sample bench; sfdr row (not met)
   * - R4
     - The noise total was added wrongly. 250 uV needs about nine times the buffer and sink current.
     - Blocks noise
     - None in this architecture. The noise bench prints each group's share (tails 569 uV of
       668 uV at tt), and the row is carried to three recorded attempts.
     - noise row (not met, pending)
   * - R5
     - the pfet_01v8_lvt threshold magnitude at ss_cold puts the output above the saturation limit of its source.
     - Blocks function and sfdr at ss_cold
     - The output follower is 800/0.35 (see L8). The highest output at ss_cold is 1.338 V,
       0.182 V inside its limit.
     - output_headroom row (met); output_flatness row (met)
   * - R6
     - The follower charges the hold capacitor until its gate has fallen by one overdrive, giving a
       signal-dependent pedestal.
     - Costs sfdr margin at ss_cold
     - Not fixed yet. The common-mode pedestal is -42 mV at tt, -26 mV at ss_cold and -86 mV at
       ff_hot.
     - pedestal printed by the sample bench; sfdr row (not met)
   * - R7
     - Linearity allocated at tt only; at ss_cold the pair modulation rises to 50%.
     - Blocks sfdr at ss_cold
     - Tails are 1.74 mA at tt. The linearity budget is not yet shown by simulation.
     - sfdr row (not met)
   * - R8
     - A full run is 84 CPU minutes before extraction.
     - Costs the 30-minute aim
     - Mismatch is 16 samples. With the core extracted the longest sfdr run takes 0.69 CPU minutes,
       and the whole CI run of commit a484ad9 took 16.5 CPU minutes, 3.2 minutes on 8 cores.
     - CPU time recorded in the README
   * - R9
     - Dummy nodes swing in hold, so 3 fF of coupling to a held node reaches -50 dB of feedthrough.
     - Costs feedthrough margin after extraction
     - The drawn core keeps the dummy wiring at the cascodes, away from every held-node wire, and
       the extraction holds no capacitor between a dummy node and a held node. With the core
       extracted, feedthrough is -85.1, -75.4 and -90.1 dB (tt, ss_cold, ff_hot).
     - dummy_coupling row of the core, at most 1 fF (0 fF); feedthrough rows of both
       configurations
   * - C1
     - The replica loop had no reference that holds 0.30 V over corners. A vdd divider or the bias
       current in a resistor uses all of the margin.
     - Blocks sfdr at both ends
     - The reference is R_ref times the sum of a VBE/R current and a ninth of the bias unit, all in
       res_high_po units matched to RL. It reads 0.299 to 0.308 V at tt, ss_cold, ff_hot and at
       1.62 V ff 125 C and 1.98 V ss -40 C, with a mismatch sigma of 2.3 mV.
     - replica_drop row at every corner (met); the two crossings were run outside CI
   * - C2
     - Tails leave saturation at ff_hot, because headroom was worked at ss_cold only.
     - Costs sfdr at ff_hot
     - Confirmed in part. The lowest pair source clears the tail saturation voltage by 0.09 V at
       tt, 0.10 V at ss_cold and only 0.03 V at ff_hot, where sfdr is worst (42 dB). Still open.
     - tail_compliance row (met); sfdr row (not met)
   * - C3
     - At ss_cold the level stack does not close for the output follower or for the pull-down.
     - Costs sfdr and acquisition at ss_cold
     - The output half does not occur in simulation (0.182 V of margin, see R5). The pull-down half
       does: in hold the follower gate sits at 0.81 V against a lowest held level of 0.33 V, so the
       follower Vgs reaches 0.49 V in hold at ss_cold. Still open.
     - hold_vgs_max_v printed by the sample bench; sfdr and acquisition rows (not met)
   * - C4
     - The wells of both followers were missing from every simulation.
     - Costs acquisition margin
     - The kit's pd2nw diode (500 um^2) is on each output. Each held node carries a 54 fF estimate of
       its p-well to deep n-well junction, because the kit's pw2dn diode on that floating node
       made ngspice move the held level by up to 15 mV (see the failure record). The extraction of
       the drawn core gives each p-well 10.5 fF of area junction to its deep n-well and no
       sidewall, so ``cells/tha.spice`` keeps the remaining 23 fF a side as an estimate.
     - acquisition row, on the extracted core
   * - L1
     - The kit divides MOS mismatch by sqrt(l w mult), and ``m`` leaves ``mult`` at 1, so the pair,
       tails and sinks had 4 to 9 times their true sigma. sfdr_mismatch read 48.0 dB worst.
     - Misleads every mismatch row
     - Every multiplied kit device carries ``mult`` equal to ``m``.
     - ``tests/test_cells.py`` fails on any cell device whose ``m`` and ``mult`` differ;
       sfdr_mismatch row
   * - L2
     - At full scale the cascode current fell to 90 of 544 uA at tt, and the load-node HD3 at
       121 MHz was -48 dBc in track against -63 dBc at 15 MHz, so the dominant term is dynamic.
     - Blocks sfdr at every corner
     - In track the cascode carries exactly the RL current, so its lowest value is bounded near
       1 - swing/drop of its mean, and neither a larger drop nor a lower cascode gate helped (see
       the failure records). The fix works on what that current swing drives. The pair is
       224/0.35, whose output conductance no longer shunts the cascode. The bleeds are 160/0.5 and
       stay saturated with 2.5 mA at ff_hot, where the 80/0.5 bleeds reached 1.48 mS of output
       conductance. The cascodes are 40/0.15 for less pair-drain capacitance. The replica drop sits
       near 0.31 V. The lowest cascode current is 27.6, 28.9 and 26.7 % of its mean (tt,
       ss_cold, ff_hot).
     - static bench (each stage's static HD3); cascode_current row, at least 15 % at every corner;
       sfdr row (not met at tt)
   * - L3
     - Steering edges kicked ``bias_bleed`` by 10 mV at ff_hot and the replica loop restored it
       over 5 ns, so acquisition was 0.515 %.
     - Blocks acquisition at ff_hot
     - The kick reached the bleed gates through the shared tail and sink line. With separate lines
       (L4) the bleed gate moves by 0.08 mV over a track phase at ff_hot, and acquisition is 0.068,
       0.015 and 0.038 % (tt, ss_cold, ff_hot).
     - acquisition row; bleed movement printed by the acquisition bench
   * - L4
     - Tails and switched sinks shared ``bias_n``, which rippled 16 mV at ff_hot.
     - Costs sfdr and acquisition margin
     - The sinks have their own line from a four-unit diode with 2 pF of MIM decoupling. The tail
       line carries 30 pF of nfet decoupling, because the tails near triode at ff_hot otherwise
       kicked their own gates with the signal (held-sample HD3 -41.5 dBc). Ripple is 0.5 to 1.7 mV
       on the tail line and 6.7 to 19 mV on the sink line.
     - ripple of each line printed by the sample bench; function and sfdr rows at ff_hot
   * - L5
     - The follower's Vgs in hold reached 0.49 V at ss_cold against a threshold near 0.55 V.
     - Costs droop and feedthrough margin at ss_cold
     - Measured over every hold phase, the largest Vgs is 0.46 V at ss_cold against a threshold of
       0.63 V for the follower at its hold bias, a margin of 0.17 V. No change was needed.
     - hold_cutoff row, at least 0.1 V at every corner
   * - L6
     - The whole macro had never powered up in simulation. Its supply ramp stalled with femtosecond
       steps from vdd near 1 V.
     - Leaves the power-up state of the macro unknown
     - The stall was numerical. The kit's pw2dn diode on each held node has a series resistance of
       about 6 picoohms, and runs capped at 20,000 points stalled with it and ran the 3 us in
       3,013 points without it. The 54 fF junction estimate had already replaced it, so no cell
       changed. On the cells of commit ab5e0ed the macro powered up with the bias at 25.1, 15.7 and
       45.7 uA (tt, ss_cold, ff_hot).
     - ``make powerup`` (clock running, three corners, outside CI); the startup row now ramps the
       whole macro with the clock stopped high
   * - L8
     - At ss_cold the 400/0.5 output follower put the output at 1.463 V in a static sweep, 0.16 V
       below vdd, where its source compresses. Its incremental gain fell from 0.921 at mid-swing to
       0.844 at the top, a static HD3 of -51.2 dBc (-49.6 dBc from the input against -65.5 dBc at
       the held node), while output_headroom passed with 0.035 V. The gain moved by 3.3 % over the
       swing at tt and 1.7 % at ff_hot.
     - Blocks sfdr at ss_cold
     - The follower is 800/0.35, whose source-gate voltage is 0.15 V lower, with the same source. Its static HD3
       is -76.9, -69.2 and -86.8 dBc at tt, ss_cold and ff_hot, and its gain moves by 0.65, 0.50 and
       0.62 %. HD3 misses the -72 dBc that the architecture's linearity budget allots at ss_cold, because a wider follower or a larger source
       loads the output and held nodes enough to break acquisition.
     - output_flatness row, at most 2 % at every corner (met; the old follower gives 3.29, 8.34
       and 1.73 %); shifter_hd3_db printed by the static bench
   * - L7
     - The two tails inject their noise differentially, 569 uV of 668 uV.
     - Blocks noise
     - Attempt 2 degenerated the bleeds (664 uV) and attempt 3 the tails (627 uV). Both cost the
       function row at ff_hot and were not kept. 250 uV needs about eight times the buffer and
       sink current, over 100 mW.
     - noise row (not met, pending); doc/failures.rst
   * - L9
     - Held samples at 23.4 MHz and tt carried an HD3 of -54.5 dBc against -60.6 dBc static.
     - Blocks sfdr with L2
     - The held-sample HD3 moved with the output follower (L8) and the tail line (L4), and with
       both fixed it is -57.1, -51.2 and -49.7 dBc (tt, ss_cold, ff_hot), against -65.1, -56.2 and
       -66.9 dBc for the static path. Reading the held value 1.5 ns earlier in the hold moves it
       by under 1 dB, so droop is not the cause. At ff_hot the load node already carries -52.7 dBc
       in continuous track at 23.4 MHz, and a still tail line gave -68.1 dBc, so there the term is
       the tails' self-kick that the 30 pF decoupling only halves (L4). At tt the load carries
       -65.2 dBc in track, so the 8 dB that sampling adds there is the follower's turn-off (R6)
       or another sampling effect not yet isolated. The model's fit of the clocked staircase
       (CI run of commit 2399c00) gives the hold step a cubic term of -0.0186 against the held
       level, and the model, which carries no other sampling term, reads 56.0 dB at 19.53 MHz
       against 57.0 dB for the transistors. Not fixed; R6 stays open.
     - held-sample HD3 printed by the sample bench at each corner; static bench
   * - A1
     - The replica_drop row reads the replica, whose amplifier forces it onto the reference, so a
       slip in the main-to-replica ratio (say 18 bleed fingers for 20, 0.366 V of main drop at tt)
       would pass every row.
     - Leaves the binding quantity of R2 unjudged
     - The mean RL drop of the real loads over the track phases is now a row. It reads 0.309,
       0.313 and 0.301 V (tt, ss_cold, ff_hot).
     - load_drop row, 0.27 to 0.33 V at every corner
   * - A2
     - Only the beta-multiplier branch was judged at start-up. The new lines hang outside that loop,
       and bias_n carries about 42 pF on one unit, a time constant near 180 ns at ss_cold.
     - Could leave a line unsettled when the bias is read
     - The start-up bench times the last exit of bias_n, bias_sink and bias_bleed from their 1 %
       bands. The slowest settles 752, 1115 and 680 ns after the ramp (tt, ss_cold, ff_hot).
     - bias_settling row, at most 1500 ns at every corner
   * - A3
     - The clock generator's own bench loads every phase alike, while in the macro follow and
       pulldown are about 60 fF lighter than track and hold, worth about 9 ps of nesting.
     - Costs nesting margin, R3
     - The nesting measured in the macro, with its real loads and the extracted core, is now a row.
       It is 30.1 and 36.9 ps at tt, 47.3 and 44.7 ps at ss_cold and 25.4 and 33.5 ps at ff_hot
       (falling and rising edge).
     - nesting_fall and nesting_rise rows, at least 15 ps at every corner
   * - A4
     - The noise-budget test still placed the follow switch in the core, so a broken sinks group
       would go unseen.
     - Hides a fault in the noise budget
     - The fixture places it in the sink cell and checks the sinks group.
     - ``tests/test_noise_budget.py``
   * - A5
     - Documents still showed the first-cut figures and the old partition.
     - Misleads a reader
     - The README, the pending list and the power-up record name the run of each figure.
     - README run record; ``signoff/pending``

Five corners
------------

The design signed off at tt, ss_cold and ff_hot was then rerun one bench at a time across the
supply and temperature range, with the core extracted. That review found H1 to H8, and a review of
its findings by reading found V1 to V3. The lock gained ss_hot (ss, 1.62 V, 125 C, passives high)
and ff_hot_1v62 (ff, 1.62 V, 125 C, passives low). The figures in the fix column are from
``signoff sim`` of the named bench on the cells of commit 08293c9 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - At ss_hot acquisition was 0.58 % and sfdr 39.4 dB, and at tt and 125 C 0.21 % and
       46.7 dB. No locked corner held the slowest track path.
     - Blocks sfdr and acquisition over the temperature range
     - The sinks sit on a line that mixes 1.55 constant-gm units with a base-emitter current, so
       the pull-down depth is 0.92 V at ss_hot instead of 1.24 V, and 104-unit sinks damp the held
       node. Acquisition at ss_hot is 0.091 %. Sfdr at ss_hot is 43.2 dB, still unmet (H3).
     - acquisition and sfdr rows at ss_hot; the map
   * - H2
     - At ff_hot_1v62 the function error was 7.94 %, with the held node below the sink's
       compliance (-0.02 V) and a static follower HD3 of -43 dBc.
     - Blocks function at the low supply
     - The mixed line gives 2.2 mA a side at ff_hot_1v62 instead of 3.7 mA, and the sink is wider
       (104 units). The sink clears its saturation voltage by 0.117 V at the held trough in track,
       and the function error is 4.25 %.
     - function row at ff_hot_1v62; sink_margin_v of the track bench; held_margin_v of the sample
       bench
   * - H3
     - With the clock high at 121 MHz the load node carried -49.9, -45.4 and -39.1 dBc at tt, tt
       125 C and ss_hot, as the cascode trough fell to 16 % at ss_hot.
     - Blocks sfdr at every hot point
     - The track bench prints the load, pair-drain and held HD3 and the margin of each device of
       the stack. The drop now falls with temperature, which lifts the ss_hot trough to 23.0 % and
       sfdr at tt to 60.5 dB. The level budget shows that the stack does not close for sfdr at
       1.62 V and 125 C, where the load carries -40.3 dBc at ss_hot. Sfdr misses at ss_hot
       (43.2 dB) and ff_hot_1v62 (52.6 dB), after attempts 4 to 7 of the failure record.
     - track bench; sfdr row at five corners (pending); ``doc/budget.rst``
   * - H4
     - Power at tt rose from 14.3 to 24.0 mW between -40 and 125 C, and reached 36.6 mW at ff_hot,
       because every constant-gm current rises at hot.
     - Costs the headroom of H2 and H3
     - The sinks no longer follow the constant-gm line, and the tails stay on it (V3). Power is
       16.8 mW at tt, 30.9 mW at ff_hot and 23.9 mW at ff_hot_1v62.
     - power row at tt; power printed by the sample bench at five corners
   * - H5
     - Drain bleeds moved to the load nodes made the load HD3 worse at a 0.31 V drop.
     - Information
     - Tried again with a 0.41 V drop and 80/0.15 cascodes (attempt 5). The bleed's output
       conductance collapses the load gain to 0.50 to 0.87, and sfdr reads 23 to 37 dB. Not taken.
     - none
   * - H6
     - The noise cost left out the noise bandwidth.
     - Out of reach with power
     - The three attempt records under ``doc/attempts/`` carry the cost with the bandwidth that
       acquisition allows (1.08 GHz). RL and R_deg give 5.3 nV/sqrt(Hz) at the output, not the
       6.5 nV/sqrt(Hz) of the review, so they and kT/C would leave 150 uV for the transistors,
       which give about 660 uV. 250 uV needs about ten times the signal-path current.
     - noise row (out_of_reach, pending)
   * - H7
     - Sfdr fell with temperature everywhere on a map of the range, and interior points missed too.
     - Corners alone do not bound the range
     - ``make crossings`` runs the sample, acquisition, sfdr, startup, stability and clkgen benches
       at 50 points of process, temperature, supply and passives. Its run on commit ba56b2d
       confirms the finding: sfdr misses at 43 of 50 points, 35.9 dB at worst, and falls with
       temperature at every process and supply. A second pass of the feedthrough and static
       benches met at every point.
     - the map, ``doc/crossings.rst``; its misses stand in the pending list
   * - H8
     - On a clean clone ``make main`` stopped at once, because it did not draw the core.
     - Blocks the first command of a new user
     - ``make main`` depends on the layout. Run on a clean clone of commit 8fb9f50 with an empty
       HOME after its CI run, it drew the core and ran both benches, then exited 2, because
       ``signoff sim`` also failed the 125 C drop row at tt (design failures, "make main failed on
       the drop rows of other temperatures"). It now reads signoff's verdicts of the rows that hold
       at tt through the map's scripts, and the README's two commands were run again on a clean
       clone of commit f4aecb5 (README, run record).
     - ``make main`` on a clean clone; ``main`` in the pending list
   * - V1
     - At 125 C acquisition follows the passives, because the pull-down depth I_sink RL grows to
       about 1.4 V with high passives.
     - Blocks acquisition
     - The sink's base-emitter part makes I_sink RL follow the base-emitter voltage rather than
       1/mu, so the depth is 0.84 to 1.12 V at every locked corner.
     - acquisition row at ss_hot; the map runs every 125 C point with high, low and nominal
       passives
   * - V2
     - The drop's levers conflict, and taken one at a time they break hold_cutoff, the sink's room
       or the cascode's saturation.
     - Blocks sfdr at ss_hot
     - ``doc/budget.rst`` gives the drop window at each corner. The sink's room comes from width
       and a flatter current, not from more current. The drop rows follow the new operating point
       with a window of the old width at each temperature.
     - the budget; replica_drop and load_drop rows and their cold and hot rows
   * - V3
     - Tails that rise less at hot cost gm, gain and the function row at ff, 1.62 V, 125 C.
     - Blocks function at hot, low supply
     - The tails stay on the constant-gm line. Only the sinks moved off it, and the bleeds follow
       the tails through the replica loop.
     - function row at ff_hot_1v62; the map point ff, 1.62 V, 125 C, nominal passives

The revised cells were then reviewed once more by reading, against the budget, the cells and the
runs above, and that review found B1 to B8. The figures of B8 are from ``signoff sim`` with 16
fixed-seed mismatch samples at ss_cold on the cells of commit 08293c9.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The budget left out the pair, whose margin shrinks as the drop raises the cascode's peak
       current, mixed two saturation criteria and stated the cascode's condition with the wrong
       sign (at ff_hot_1v62 D + S is 0.529 V against a threshold of 0.480 V, yet the cascode is
       saturated).
     - Misled the budget's conclusion
     - ``doc/budget.rst`` has a pair row and a bleed row, one criterion (Vds above the model's
       vdsat) and the condition D + S <= VT + (Vov - vdsat). At ss_hot the window is 16 mV wide
       with every device at its edge and shut with 0.05 V of room.
     - the budget; margins printed by the track bench
   * - B2
     - At the ff corners the bleeds clear their saturation voltage by only 0.02 V in track, and a
       drop about 0.015 V lower puts them in triode. No row read that margin.
     - Costs margin at ff, unseen at other points
     - The sample bench prints the bleeds' margin over the track phases, and the new
       bleed_saturation row holds it at 0 V or more at every corner and map point (0.025 V at
       ff_hot and 0.022 V at ff_hot_1v62). The hot load-drop window now starts at 0.29 V. In hold
       the bleeds leave saturation at ff (-0.014 V over the whole record), which no row judges.
     - bleed_saturation row; load_drop_hot row; the map
   * - B3
     - The loads differ from the replica by -16 to +9 mV over the five corners, the replica's
       input common mode falls to 1.00 V at ss_hot against a cell comment of 1.09 to 1.11 V, and
       the reference's rising part tells ss_hot from ff_hot in the wrong direction.
     - Unbudgeted drop error
     - Not fixed in the circuit, because the sfdr of ff_hot peaks sharply at today's drop. The
       cell comments give the measured common mode and amplifier range, the budget names the
       difference, and the load drop rows judge the real drop.
     - load_drop, load_drop_cold and load_drop_hot rows
   * - B4
     - With slow transistors and low passives at 125 C the tails leave saturation, and the
       cascode trough and function row miss at 1.62 and 1.98 V, because the constant-gm current
       is 1.65 times that of ss_hot there. The revision did not touch the tails.
     - Blocks function and tail compliance inside the range
     - No fix that keeps the pair on its constant-gm line (V3) was found. The map records the
       points, and they stand in the pending list under ``crossings``.
     - the map; ``signoff/pending``
   * - B5
     - The drop rows with a window for each temperature carry corner lists, so no point of the
       map judges any drop row, while the old single row was judged at all of them.
     - Hides failures from the map
     - The bleed_saturation row, which has no corner list, judges the drop's lower bound at
       every point of the map. The drop windows themselves stay judged at the five locked corners
       only, because their centres are set by process as well as temperature.
     - bleed_saturation row at every map point
   * - B6
     - hold_cutoff is 0.132 V at ss_cold and 0.166 to 0.265 V at 125 C, below the plan's
       allowance for leakage (0.15 V at -40 C and 0.35 V at 125 C).
     - Costs margin
     - The row stays at 0.1 V, and the sample bench now prints the held output's droop over the
       last 0.6 ns of each hold. It is 3.2, 3.9, 1.9 and 2.3 mV differential at tt, ss_hot,
       ff_hot and ff_hot_1v62, mostly the tail of the follower's turn-off, and the function and
       sfdr rows read the samples at the end of the hold, so they carry it.
     - droop_mv of the sample bench; function and sfdr rows
   * - B7
     - The budget put the ff_hot_1v62 sfdr miss on the drop window, but its track path is within
       1.4 dB of ff_hot's while its sampled sfdr is 6 dB lower.
     - Pointed the fix at the wrong place
     - The budget now places the loss in sampling. Its cause is not found. The static buffer HD3
       at ff_hot_1v62 is -57.9 dBc.
     - sfdr row at ff_hot_1v62 (pending)
   * - B8
     - The mixed sink line's mismatch moves the pull-down depth, and acquisition at ss_cold has
       little room.
     - Costs margin
     - Confirmed. Over 16 mismatch samples at ss_cold, acquisition spans 0.011 to 0.170 % and
       misses 0.1 % in 3 samples, while hold_cutoff (0.117 to 0.154 V) and function (2.31 to
       3.68 %) hold. The specification asks for mismatch at typical only, so no row judges it.
     - recorded here; acquisition row at ss_cold without mismatch

Distortion by term
------------------

The five-corner design was then taken apart one distortion term at a time, on copies of its cells
with ``signoff sim`` of one bench at one corner, and that review found K1 to K10. Its work order
was reviewed once by reading, which found W1 to W5. The budget figures in the fix column come from
``make budget`` on the cells of commit dbd961f (the section "Distortion budget" of
``doc/budget.rst``), the attempts from the records named in ``doc/failures.rst``. No attempt kept
every met row, so the cells of the five-corner design stand, and each finding below says what
covers it there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - Three of the five sfdr figures rest on cancellation. With the sampling term taken out, sfdr
       at 121.09 MHz fell from 61.49 to 50.09 dB at tt and from 59.52 to 54.10 dB at ss_cold.
     - Blocks sfdr over the range
     - Measured, not fixed. The budget splits the held samples at each follow edge. At
       121.09 MHz the held node at the follow edge and the hold step read -53.3 and -57.4 dBc at
       tt, 168 degrees apart, and cancel to -60.7 dBc. The worst-case sum is -47.8, -48.3,
       -40.6, -53.6 and -49.7 dBc at the five corners against -58 dBc. Attempts 8 to 10 each
       removed one term and exposed another, and none was kept.
     - the budget table (``make budget``); sfdr row at five corners; ``signoff/pending``
   * - K2
     - The follow switch conducts in triode from the held level, and the pull-down starts before
       it opens, so the cut and the drag of the held node follow the signal. Sfdr at 19.53 MHz is
       47.9 to 53.4 dB at every corner.
     - Blocks sfdr at low frequency at every corner
     - Fixed in attempt 8 and not kept. Switches steered in saturation from a replica rail took
       the hold step at 19.53 MHz from -58.0, -58.3 and -59.8 dBc to -78.9, -89.4 and -63.2 dBc
       at tt, ss_cold and ss_hot, and sfdr there to 76.84, 61.21 and 59.04 dB. The old cut also
       supplied about 5 % of gain and damped the held node, so the trial lost gain (function
       5.12 % at ff_hot_1v62) and acquisition (0.481 % at ss_cold). The nesting rows stay as they
       are. No pull-down row was added, because the design that needs one was not kept.
     - sfdr_low row at five corners (pending); the hold step of the budget
   * - K3
     - At ff_hot and ff_hot_1v62 the track path is nonlinear at low frequency, -53 and -50 dBc
       at 19.53 MHz against -73 dBc at tt.
     - Blocks sfdr at ff_hot_1v62 at every frequency
     - Cause found, not fixed. Each tail and each bleed carries 13 to 15 % of the signal current
       through its output conductance there, with an HD3 of its own near -25 dBc, because the
       constant-gm bias puts 3.0 mA in a tail and 2.4 mA in a bleed. The two terms, each near
       -40 dB, cancel in the cascode. Cascoded tails do not fit the stack at 125 C, and wider
       bleeds only moved the balance.
     - track rows of the budget at 19.53 MHz; sfdr_low row at ff_hot and ff_hot_1v62 (pending)
   * - K4
     - The pair sources carry the input swing and about 0.8 pF each, and the track HD3 at
       121 MHz grows with frequency.
     - The main track term at 121 MHz
     - Cause refined, not fixed. Halving the tails' drain junctions (the shared rule) left the
       pair term within 0.7 dB, and zeroing them left it at -46.5 dB at tt. Ideal tails took it
       to -64.2 dB, and tails of a quarter of the gate area at the same W/L to -57.1 dB, so it is
       the tails' intrinsic charge on the pair sources. Short tails (attempt 10) raised the tails'
       conductance and were not kept.
     - track rows of the budget at 121.09 MHz; the track term by branch in the budget
   * - K5
     - The levels (drop, cascode gate, input common mode) are not the lever at ss_hot.
     - Closes those levers at ss_hot
     - None. The level budget records the stack. 15 % more drop gave 1.5 dB at ss_hot.
     - ``doc/budget.rst``
   * - K6
     - The pair-drain swing is the next track term, and a regulated cascode does not close the
       ss_hot stack.
     - Limits the track term once K4 is fixed
     - Measured, not fixed. With the pair term down, the drain loss reads -46.0 dB at tt at
       0.293 V of drop and -50.7 and -51.3 dB at 0.361 and 0.396 V, following the pair drain's
       own HD3. No junction or bleed substitution moved it by more than 1.6 dB. A regulated
       cascode needs its gate above vdd at ss_cold, ss_hot and ff_hot_1v62 by the level budget's
       figures, so none was built.
     - the track term by branch in the budget; failure record "Pair term at 121 MHz from the
       tails' gate area"
   * - K7
     - No row judged linearity below 121 MHz.
     - The main use is not measured
     - The sfdr bench runs at 19.53 MHz through the project row sfdr_low, at least 56 dB at every
       corner. It misses at all five (53.44, 49.69, 52.04, 50.12 and 47.90 dB).
     - sfdr_low row (pending); the map runs the sfdr bench at both tones
   * - K8
     - ``signoff sim`` runs the sfdr bench's 16 mismatch samples unless told not to.
     - Costs trial time
     - Every trial and the budget and map runners pass ``--samples 0``.
     - ``scripts/crossing_runs.py``
   * - K9
     - Once K2 is gone, the track path at 121 MHz is the whole gap, and an ideal part's benefit
       in continuous track does not carry over to clocked operation.
     - Fixing K2 alone breaks the sfdr row at tt and sfdr_mismatch
     - Confirmed. Attempt 8 alone read 51.64 dB at tt at 121.09 MHz, and attempt 10's short
       tails gained 3.2 dB at the held node in track at tt but read 49.11 dB clocked with the
       sampling term taken out. Every lever is judged in clocked operation, and the sampling fix
       waits for the track fix.
     - the budget's sampled rows at both tones
   * - K10
     - The drop is a lever at tt, ss_cold and ff_hot once K2 is fixed, but its room differs by
       corner.
     - Not one value for all corners
     - Measured, not built. 15 % more drop gave 1.0 dB at tt and 1.5 dB at ss_hot at the follow
       edge, and 10 % less at ff_hot left the bleeds 0.002 V. With the sampling term present the
       drop is not the limit, so no reference that follows the binding room was built.
     - load_drop and replica_drop rows; the level budget
   * - W1
     - Terms of -62 dBc each do not give 56 dB at every phase.
     - The target would not deliver the row
     - The budget prints the worst-case sum of the magnitudes of the held node at the follow
       edge, the hold step and the output-follower term, against -58 dBc at every corner and
       -62 dBc at tt.
     - worst-case sum rows of the budget
   * - W2
     - A budget at 30.27 MHz with magnitudes only could not separate the terms.
     - The table would not show what it claims
     - Both benches run at 5/64 and 31/64 of the rate, every HD3 carries its phase against the
       fundamental, the sampling term is the held sample less the held node at the follow edge
       over 64 edges, and the track rows give the held node and the output.
     - ``analysis/split.py``, ``analysis/track.py`` and their tests; the budget table
   * - W3
     - Zeroing junctions and ideal tails each remove more than one thing.
     - A mechanism would be misread
     - The budget gives the tails' conductance, the bleeds' conductance, the pair term and the
       drain loss as terms of their own, by branch current, and the pair term at both junction
       estimates.
     - the track term by branch in the budget
   * - W4
     - The junction estimate of an undrawn buffer is a free setting worth 5 to 8 dB.
     - Invites a tuned cancellation
     - One rule, the strips that the drawn core extracts to, is written in the budget (commit
       dbd961f) before any trial. Applied alone it missed sfdr_mismatch and model_agreement
       (54.11 dB and 10.11 dB at tt), so the cells keep the unshared estimate until the term
       fixes land, and the budget shows the terms at both estimates.
     - "Junction estimates" in the budget; failure record of the shared estimate
   * - W5
     - A regulated cascode does not fit the ss_hot stack, needs a stability row and must recover
       within acquisition.
     - A lever that could break two rows unseen
     - Not built, because its gate would need more than vdd at three corners (K6).
     - none, as nothing was built
   * - P1
     - A full-scale step 0.2 ns before the track edge read 0.344 % at ss_hot, with both pair
       drains still recovering from the slew.
     - Blocks acquisition late in hold
     - An equalizer replaces one dummy finger between the drains.
     - acquisition_late
   * - P2
     - A step ending 50 ps before the track edge read 0.193 % at ss_hot; the equalizer released
       still-diverging pair drains.
     - Blocks acquisition
     - The equalizer's gate moves to a phase that follows hold by 0.09 to 0.15 ns.
     - acquisition_edge, equalize_nesting
