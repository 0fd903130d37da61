Crossing corners
================

The sign-off corners pair slow transistors with cold, low supply and high passives (ss_cold), and
fast transistors with hot, high supply and low passives (ff_hot). The specification's ranges
(1.62 to 1.98 V, -40 to 125 C, process tt, ss and ff, passives high or low) also allow crossings of
these, and each block's shortest bench must work at them before the corners count as closed. The
crossings are run once by hand, outside CI, because CI time is kept for the sign-off corners.

Running the crossings
---------------------

You run every crossing with ``make crossings``. It draws the core, then runs each bench at each
crossing corner with ``signoff sim benches/crossings.toml BENCH --corner NAME``, one simulation at
a time on one thread, and prints the table below. The configuration ``benches/crossings.toml``
includes ``signoff/tha.toml``, so it takes the project's cells, drawn core, ``[spice]`` settings,
benches and rows as they are, and adds only the crossing corners. It is kept out of ``signoff/``
because CI signs off every configuration there. ``signoff validate`` accepts it, and ``signoff
sim`` runs each bench at each of its corners.

Each run leaves its exit status, the output of ``signoff sim``, its ``values.csv`` and its ngspice
and post-script logs in ``build/crossings/CORNER/BENCH/``. ``scripts/crossings.py`` reads them and
shows the verdict that ``signoff sim`` gave each row. The rows whose limits hold at typical only
(function_typical and power) are printed and not judged, as in the sign-off. The script also
writes the table as reStructuredText to ``build/crossings/table.rst``, which is the table below. It
exits non-zero when a row misses or a run fails, and prints no table when a record is missing or
garbled.

Benches and corners
-------------------

Each block is run on its shortest bench. The bias (tha_bias) runs the startup and stability benches.
The clock generator (tha_clkgen) runs the clkgen bench, which has no row, so the table shows its two
nesting skews and its slowest phase edge. A positive skew means that the follower phase lies inside
the steering phase at that clock edge. The input buffer, core, sink and output buffer (tha_inbuf,
tha_core, tha_sink and tha_outbuf) run the sample bench, which exercises the whole chain. The table
adds its gain and held-sample HD3, which help to read a function miss. The acquisition bench covers
the settling of the track-to-hold path after the track edge.

The three crossings of transistors, supply and temperature keep the passives nominal, because
ss_cold already has them high and ff_hot low. For the passives against the transistors, slow
transistors with low passives and fast transistors with high passives were first tried at 1.8 V and
27 C and at the range ends, with ``signoff sim`` of the sample and acquisition benches at commit
cb01e37 (every block on its schematic). Slow transistors with low passives were worse at 125 C than
at 1.8 V and 27 C, where the lowest cascode current was 13.1 % of its mean, and better at 1.62 V and
-40 C. At 125 C the high supply broke the function row and the low supply gave the slowest
acquisition, so both are run. Fast transistors with high passives gave the slowest acquisition at
1.98 V and 125 C (0.217 %, against 0.105 % at 1.8 V and 27 C and 0.169 % at 1.62 V and 125 C).

Results
-------

The figures are from ``make crossings`` at commit e5a176e, with tha_core extracted and every
other block on its schematic. Each cell gives the figure in the unit of its limit and the verdict.
The whole run took 5 minutes 45 seconds of wall time and 6.1 CPU minutes.
The cells and the layout have not changed since. On commit 481380e, ``signoff sim`` of the sample
bench at both slow crossings with low passives at 125 C and of the acquisition bench at the three
crossings that miss it gave the same figures: function 5.158 and 5.339 %, tail_compliance -0.0064
and -0.0023 V, cascode_current 11.06 and 13.13 %, and acquisition 0.1118, 0.3031 and 0.3394 %.

.. list-table:: Crossing runs of commit e5a176e90a4c, tha_core extracted, every other cell on its schematic
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - ss_1v62_cold (ss, 1.62 V, -40 C, RC nominal)
     - ff_1v62_hot (ff, 1.62 V, 125 C, RC nominal)
     - ss_1v98_cold (ss, 1.98 V, -40 C, RC nominal)
     - ss_rc_low_1v98_hot (ss, 1.98 V, 125 C, res low, cap low)
     - ss_rc_low_1v62_hot (ss, 1.62 V, 125 C, res low, cap low)
     - ff_rc_high_1v98_hot (ff, 1.98 V, 125 C, res high, cap high)
   * - startup
     - startup
     - at least 5 uA
     - 19.50 met
     - 32.01 met
     - 20.29 met
     - 47.43 met
     - 45.49 met
     - 25.88 met
   * - startup
     - replica_drop
     - 0.27 to 0.33 V
     - 0.3173 met
     - 0.2942 met
     - 0.3204 met
     - 0.3187 met
     - 0.3153 met
     - 0.2846 met
   * - startup
     - bias_settling
     - at most 1500 ns
     - 941.5 met
     - 937.7 met
     - 735.1 met
     - 654.0 met
     - 849.9 met
     - 843.0 met
   * - stability
     - stability
     - at least 60 degrees
     - 67.06 met
     - 65.27 met
     - 65.51 met
     - 62.83 met
     - 66.19 met
     - 66.22 met
   * - clkgen
     - skew_fall_ps
     - no row
     - 50.19 printed
     - 36.30 printed
     - 32.62 printed
     - 33.93 printed
     - 43.82 printed
     - 30.80 printed
   * - clkgen
     - skew_rise_ps
     - no row
     - 47.02 printed
     - 40.49 printed
     - 35.37 printed
     - 43.67 printed
     - 54.71 printed
     - 35.81 printed
   * - clkgen
     - edge_ps
     - no row
     - 58.04 printed
     - 61.93 printed
     - 45.29 printed
     - 59.03 printed
     - 69.61 printed
     - 54.42 printed
   * - sample
     - function_typical
     - at most 5 % of full scale
     - 2.246 typical only
     - 4.576 typical only
     - 2.174 typical only
     - 5.158 typical only
     - 5.339 typical only
     - 2.813 typical only
   * - sample
     - function
     - at most 5 % of full scale
     - 2.246 met
     - 4.576 met
     - 2.174 met
     - 5.158 missed
     - 5.339 missed
     - 2.813 met
   * - sample
     - power
     - at most 20 mW
     - 12.37 typical only
     - 20.85 typical only
     - 16.19 typical only
     - 36.54 typical only
     - 26.36 typical only
     - 21.78 typical only
   * - sample
     - tail_compliance
     - at least 0 V
     - 0.1182 met
     - 0.09369 met
     - 0.1187 met
     - -0.006448 missed
     - -0.002250 missed
     - 0.1306 met
   * - sample
     - output_headroom
     - at least 0 V
     - 0.2238 met
     - 0.6047 met
     - 0.2363 met
     - 0.4970 met
     - 0.4714 met
     - 0.6118 met
   * - sample
     - hold_cutoff
     - at least 0.1 V
     - 0.1841 met
     - 0.4048 met
     - 0.2279 met
     - 0.5414 met
     - 0.3878 met
     - 0.4269 met
   * - sample
     - cascode_current
     - at least 15 % of mean
     - 30.34 met
     - 23.54 met
     - 30.66 met
     - 11.06 missed
     - 13.13 missed
     - 19.18 met
   * - sample
     - load_drop
     - 0.27 to 0.33 V
     - 0.3177 met
     - 0.2936 met
     - 0.3200 met
     - 0.2979 met
     - 0.2990 met
     - 0.2861 met
   * - sample
     - nesting_fall
     - at least 15 ps
     - 46.70 met
     - 30.10 met
     - 30.60 met
     - 28.20 met
     - 36.60 met
     - 27.30 met
   * - sample
     - nesting_rise
     - at least 15 ps
     - 44.80 met
     - 37.80 met
     - 33.70 met
     - 41.80 met
     - 52.50 met
     - 33.80 met
   * - sample
     - gain
     - no row
     - 0.9888 printed
     - 0.9175 printed
     - 1.004 printed
     - 1.092 printed
     - 0.9066 printed
     - 0.9524 printed
   * - sample
     - held_hd3_db
     - no row
     - -52.62 printed
     - -43.26 printed
     - -55.14 printed
     - -42.47 printed
     - -33.66 printed
     - -46.35 printed
   * - acquisition
     - acquisition
     - at most 0.1 % of step
     - 0.02337 met
     - 0.09644 met
     - 0.04065 met
     - 0.1118 missed
     - 0.3031 missed
     - 0.3394 missed
   * - static
     - output_flatness
     - at most 2 %
     - 0.4705 met
     - 0.9946 met
     - 0.4267 met
     - 0.4971 met
     - 0.4877 met
     - 0.6893 met

The bias and the clock generator work at every crossing. The start-up current is at least 19.5 uA,
every bias line settles within 942 ns of the ramp, the replica loop holds the RL drop between 0.285
and 0.320 V with at least 62.8 degrees of phase margin, and the follower phases stay nested inside
the steering phases by at least 27.3 ps in the macro. Both slow, cold crossings and fast transistors
at 1.62 V and 125 C meet every row.

Rows missed at the crossings
----------------------------

None of the cases below is mended yet. The cells were left as they are, and each case stands in
the pending list under ``crossings`` until it is mended and kept as a row, or listed.

Slow transistors with low passives at 125 C leave the tails at the edge of saturation at both
supply ends. The constant-gm currents rise as 1/(mu R^2), so with low resistors the tails carry
more current into less compliance. The tail compliance is -0.006 V at 1.98 V and -0.002 V at
1.62 V, the lowest cascode current falls to 11.1 % and 13.1 % of its mean against the 15 % that
the cascode_current row asks, and the function row misses with 5.16 % and 5.34 % of full scale.
The held-sample HD3 is -42.5 and -33.7 dBc there.

The acquisition row misses at three crossings against its limit of 0.1 % of the step: 0.112 % and
0.303 % for slow transistors with low passives at 1.98 V and 1.62 V, and 0.339 % for fast
transistors with high passives at 1.98 V, where the high resistors and capacitors slow the load
and hold poles together.

Not run at the crossings
------------------------

The sfdr, feedthrough and noise benches are not the shortest bench of any block and are not run at
the crossings, nor is any mismatch sample.
