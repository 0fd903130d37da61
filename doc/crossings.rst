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
garbled. The whole run took 5 minutes 5 seconds of wall time and 5.3 CPU minutes.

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

The figures are from ``make crossings`` at commit f0c9554cfc07, with tha_core extracted and every
other block on its schematic. Each cell gives the figure in the unit of its limit and the verdict.

.. list-table:: Crossing runs of commit f0c9554cfc07, tha_core extracted, every other cell on its schematic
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
     - 0.3054 met
     - 0.2829 met
     - 0.3080 met
     - 0.3061 met
     - 0.3045 met
     - 0.2732 met
   * - stability
     - stability
     - at least 60 degrees
     - 71.53 met
     - 71.44 met
     - 70.25 met
     - 70.33 met
     - 73.38 met
     - 71.49 met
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
     - 2.507 typical only
     - 6.341 typical only
     - 2.478 typical only
     - 5.480 typical only
     - 4.619 typical only
     - 3.887 typical only
   * - sample
     - function
     - at most 5 % of full scale
     - 2.507 met
     - 6.341 missed
     - 2.478 met
     - 5.480 missed
     - 4.619 met
     - 3.887 met
   * - sample
     - power
     - at most 20 mW
     - 12.37 typical only
     - 20.88 typical only
     - 16.20 typical only
     - 36.43 typical only
     - 26.32 typical only
     - 21.82 typical only
   * - sample
     - tail_compliance
     - at least 0 V
     - 0.09097 met
     - 0.07224 met
     - 0.09232 met
     - -0.02817 missed
     - -0.02497 missed
     - 0.1112 met
   * - sample
     - output_headroom
     - at least 0 V
     - 0.2026 met
     - 0.6135 met
     - 0.2150 met
     - 0.4838 met
     - 0.4553 met
     - 0.6173 met
   * - sample
     - hold_cutoff
     - at least 0.1 V
     - 0.2009 met
     - 0.4100 met
     - 0.2436 met
     - 0.5591 met
     - 0.4015 met
     - 0.4305 met
   * - sample
     - cascode_current
     - at least 15 % of mean
     - 24.99 met
     - 26.88 met
     - 25.29 met
     - 7.125 missed
     - 8.298 missed
     - 21.45 met
   * - sample
     - gain
     - no row
     - 1.004 printed
     - 0.8827 printed
     - 1.016 printed
     - 1.096 printed
     - 0.9289 printed
     - 0.9318 printed
   * - sample
     - held_hd3_db
     - no row
     - -53.37 printed
     - -42.41 printed
     - -57.45 printed
     - -51.17 printed
     - -35.73 printed
     - -43.57 printed
   * - acquisition
     - acquisition
     - at most 0.1 % of step
     - 0.03139 met
     - 0.1515 missed
     - 0.04518 met
     - 0.1073 missed
     - 0.3308 missed
     - 0.3367 missed

The bias and the clock generator work at every crossing. The start-up current is at least 19.5 uA,
the replica loop holds the RL drop between 0.273 and 0.308 V with at least 70.2 degrees of phase
margin, and the follower phases stay nested inside the steering phases by at least 30.8 ps. Both
slow, cold crossings meet every row.

Rows missed at the crossings
----------------------------

None of the cases below is mended yet. The cells were left as they are, and each case stands in
the pending list under ``crossings`` until it is mended and kept as a row, or listed.

The function row misses at ff_1v62_hot with 6.34 % of full scale. The gain there is 0.883 and the
held-sample HD3 is -42.4 dB. The lowest held level is 0.188 V, below the 0.2 V that the
architecture leaves for the sink and its switch, which is the likely cause. This was not confirmed.

Slow transistors with low passives at 125 C take the tails out of saturation at both supply ends.
The tail compliance is -0.0282 V at 1.98 V and -0.0250 V at 1.62 V, and the lowest cascode current
falls to 7.1 % and 8.3 % of its mean against the 15 % that the cascode_current row asks. The
function row misses at 1.98 V with 5.48 % and a gain of 1.096. At 1.62 V it is met with 4.62 %, but
the held-sample HD3 is -35.7 dB. The supply power at 1.98 V is 36.4 mW, against 12.4 to 26.3 mW at
the other crossings.

The acquisition row misses at four crossings against its limit of 0.1 % of the step. It is 0.152 %
at ff_1v62_hot, 0.107 % and 0.331 % for slow transistors with low passives at 1.98 V and 1.62 V,
and 0.337 % for fast transistors with high passives. In the last case the rising and the falling
steps are both slow (0.326 % and 0.337 %).

Not run at the crossings
------------------------

The sfdr, feedthrough and noise benches are not the shortest bench of any block and are not run at
the crossings, nor is any mismatch sample. The output follower's own row, output_flatness, is on
the static bench, which ``make crossings`` leaves out to keep the run short. A separate run of it
with ``make crossings CROSSING_BENCHES=static CROSSING_FIGURES= CROSSING_RUNS=build/crossings_static``
at commit f0c9554cfc07 met the row at every crossing, with at most 0.964 % at ff_1v62_hot against
2 %, in 2.7 CPU minutes.
