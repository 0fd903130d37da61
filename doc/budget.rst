Level budget over the five corners
==================================

In track, each side of the input buffer is a stack from vdd to vss. RL carries the cascode current
and drops D on average, and the signal moves the load node by S either way. The cascode's gate is
the track phase, at vdd, and its source is the pair drain. Below that sit the pair, whose gate is
the input at 1.10 +- 0.20 V, and its tail. The switched follower hangs from the load node, and its
sink needs room below the held node. This page gives the levels that bound the drop D at each
locked corner, and what that leaves for sfdr.

Every figure comes from ``signoff sim`` of the sample and track benches on the cells of commit
08293c9, one bench at one corner, with ``tha_core`` extracted and every other block on its
schematic. The track bench holds the clock high at 121.09 MHz and prints each device's margin
above its saturation voltage. The sample bench gives the swing, the cascode trough and the hold
cut-off at 23.4 MHz and 250 MS/s.

Junction estimates
------------------

Every MOS of a block that is not drawn carries junction areas and perimeters, because the kit's
defaults are zero. The estimate follows one rule, the finger arrangement that
``layout/tha_core.py`` draws and whose junctions Magic's extraction of the core reports. A device of
nf fingers of width W lies in one row on one diffusion. Its diffusion strips are 0.29 um long, so a
strip has an area of 0.29 W and a perimeter of 2 (W + 0.29), and the extraction gives each strip in
equal parts to the fingers on either side of it. With an even nf the fingers pair about each drain
strip and the two end strips are sources, so each finger of the device carries

- drain: ad = 0.145 W, pd = W + 0.29 (half an inner strip)
- source: as = 0.29 W (nf + 2) / (2 nf), ps = 2 (W + 0.29) (nf + 2) / (2 nf)

A device with one finger keeps a whole strip on each side, ad = as = 0.29 W and pd = ps =
2 (W + 0.29). That single-finger figure, written for every finger of a multi-finger device, is the
unshared estimate that the cells of the five-corner design carry. It gives a drain about twice the
junction of the shared rule. The extracted core reads exactly the shared rule (1.45 um2 and
10.29 um for a 10 um finger beside an inner strip).

With an odd nf one end strip is a drain, so drain and source each carry 0.29 W (nf + 1) / (2 nf)
and 2 (W + 0.29) (nf + 1) / (2 nf), as in the replica tail of seven fingers.

The shared rule is written here before any trial that uses it. It lands only together with the
fixes of the distortion terms, and the budget gives every term at the unshared estimate too, so
that no figure rests on an estimate of an undrawn block alone.

Drop window
-----------

The cascode carries exactly the RL current in track, so its lowest current is 1 - S/D of its
mean. A larger drop raises that trough, and four things cap it. The load node must stay high
enough for the cascode to remain saturated at the trough of the load, the cascode's larger peak
current must not push the pair drain into the pair's triode region, the held node must stay high
enough for the sink, and the pull-down in hold must take the follower's gate below cut-off from a
lower load level. From below, a smaller drop lowers the cascode's Vgs at its trough current, which
is the bleed's Vsd, because the bleed's gate tracks the replica and its source is at vdd.

Each bound is today's drop moved by the margin that its device or row has left. A device counts as
saturated while its Vds exceeds its saturation voltage (the model's vdsat), which is the margin
that the track bench prints, and hold_cutoff counts down to its row's 0.1 V. The pair's margin
shrinks by about 0.2 to 0.4 V a volt of drop, because the cascode's peak overdrive grows with its
peak current (D + S)/RL, and the bleed's margin by about 1.3 V a volt (an estimate from the
cascode's inversion level at its trough, not a measurement). The table uses 0.4 and 1.3.

.. list-table:: Drop window at each corner, in V unless marked
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_1v62
   * - swing S a side (sample bench, mean less lowest drop)
     - 0.226
     - 0.225
     - 0.233
     - 0.221
     - 0.220
   * - drop D today (sample bench, mean RL drop)
     - 0.342
     - 0.364
     - 0.302
     - 0.303
     - 0.306
   * - cascode trough today (% of mean)
     - 33.9
     - 38.3
     - 23.0
     - 27.0
     - 28.1
   * - lowest D for the trough of tt (33.9 %)
     - 0.342
     - 0.340
     - 0.352
     - 0.335
     - 0.333
   * - lowest D, bleed saturated
     - below 0.1
     - below 0.1
     - 0.091
     - 0.286
     - 0.291
   * - highest D, cascode saturated at the load trough
     - 0.453
     - 0.548
     - 0.405
     - 0.338
     - 0.332
   * - highest D, pair saturated at the input peak
     - 1.0
     - 0.65
     - 0.453
     - 1.4
     - 0.56
   * - highest D, hold_cutoff at least 0.1 V
     - 0.420
     - 0.396
     - 0.368
     - 0.468
     - 0.433
   * - highest D, sink saturated at the held trough
     - 0.670
     - 0.526
     - 0.459
     - 0.748
     - 0.423

At 27 C and -40 C the window is wide. At 125 C it is not. At ss_hot the trough of tt asks for
0.352 V, and the hold cut-off allows 0.368 V, so the window is 16 mV wide with every device exactly
at saturation. Asking each device for 0.05 V more than its saturation voltage takes 0.05 V off the
cascode's bound, 0.05 V off the sink's and 0.12 V off the pair's, and shuts it. ff_hot and
ff_hot_1v62 sit between the bleed and the cascode, 0.286 to 0.338 V and 0.291 to 0.332 V, and
today's drops are inside both, with 0.022 and 0.019 V on the bleed and 0.036 and 0.026 V on the
cascode. No drop gives both devices 0.05 V there.

With its gate at vdd, the cascode's Vds at the load trough is Vgs - D - S, so it stays saturated
while D + S stays below Vgs - vdsat = VT + (Vov - vdsat). Its threshold is 0.649 V at tt, 0.756 V
at ss_cold and 0.601 V at ss_hot, but 0.500 and 0.480 V at ff_hot and ff_hot_1v62, which is why the
ff corners take the least drop. The replica's reference is therefore built to fall with
temperature. It gives 0.344 V at tt and 0.362 V at ss_cold, and 0.293, 0.319 and 0.317 V at
ss_hot, ff_hot and ff_hot_1v62. Its rising part follows 1/(mu R) and so tells ss_hot from ff_hot in
the wrong direction, and the load drops at 125 C come out flat (0.302 to 0.306 V) only because the
replica and the loads differ by +9 mV at ss_hot and -16 mV at ff_hot. ss_hot therefore runs 0.05 V
below the drop its trough asks for.

What the window leaves for sfdr
-------------------------------

The drop is only one of the levels that sfdr needs at 125 C and 1.62 V. At ss_hot the pair clears
its saturation voltage by 0.060 V and the tail by 0.090 V at the peaks of the input. The tail's
margin does not depend on D, and the pair's shrinks only slowly with it. The pair's drain sits at vdd less the cascode's Vgs, so the pair needs
vdd - Vgs(cascode) >= Vin,max - VT(pair) with some room, while the cascode needs the load trough
above vdd - VT(cascode). Together, with the gate at vdd or anywhere else,

   vdd >= (Vin,max - VT(pair)) + Vov(cascode) + D + S + margins,

and at ss_hot (threshold of the pair 0.565 V at the input peak, overdrive of the cascode 0.228 V,
both printed by the track bench of commit 6a5b4dc on the cells of 08293c9) that leaves D <= 0.885 - 0.228 - 0.233 - margins, about 0.32 V
with 0.05 V of room for each device. A lower
cascode gate only moves room from the pair to the cascode.

The decomposition in the design failures record ("Where the track-path distortion comes from")
shows that the trough alone does not set sfdr at ss_hot. With ideal tails and ideal bleeds the load
still carries -40.8 dBc there, and with the pair given 0.1 to 0.3 V more room by an ideal cascode
gate above vdd it carries -39 to -42 dBc. Only a cascode that carries the whole tail current, with
the bleeds on the load nodes, reached -60 dBc, and that only at tt. At ss_hot it needs
D >= S + Vdsat(bleed) + margin, about 0.39 V, on top of a cascode at the full tail current, which
the stack above does not hold at 1.62 V, and the real pfet bleed then shunts RL (attempt 5). The
sweep of attempt 4 shows the same from the other side: sfdr at ss_hot rises only from 37.2 to
42.7 dB as the drop goes from 0.28 to 0.40 V.

Track term by branch
--------------------

The track term was taken apart on trial copies of the cells of commit d98e7dd, which carry the
shared junction estimate. Each copy simulates the core on its schematic and holds the follow
switches' gate to 1.0 V with an ideal limiter, which takes out the sampling term. The track bench
saved the channel current of each pair device, tail, drain bleed and track cascode, and the table
gives the third harmonic of each branch's differential current in dB against the fundamental of
the cascode current, which the load carries. The cascode current is the pair current less what the
pair drain loses to the bleed, to the drain capacitance and to the pair's output conductance (the
drain loss), and the pair current is what the tail, R_deg and the source capacitance take. A term
whose phase is near that of another subtracts from it, so the load can read lower than its parts.

.. list-table:: Third harmonic of each branch against the load current, in dB, track bench
   :header-rows: 1

   * - Corner
     - Tone (MHz)
     - Pair
     - Tail
     - Bleed
     - Drain loss
     - Load
     - Tail and bleed share of the signal (%)
   * - tt
     - 121.09
     - -46.7
     - -54.1
     - -57.0
     - -51.0
     - -52.4
     - 8.3 and 4.1
   * - tt
     - 19.53
     - -57.8
     - -54.0
     - -58.3
     - -58.0
     - -72.8
     - 8.5 and 4.1
   * - ss_cold
     - 121.09
     - -53.4
     - -59.7
     - -65.5
     - -51.6
     - -55.1
     - 6.7 and 2.3
   * - ss_cold
     - 19.53
     - -63.2
     - -59.6
     - -67.2
     - -64.8
     - -59.8
     - 6.9 and 2.3
   * - ss_hot
     - 121.09
     - -42.7
     - -48.6
     - -48.3
     - -40.8
     - -46.4
     - 9.9 and 5.9
   * - ss_hot
     - 19.53
     - -55.7
     - -48.3
     - -50.2
     - -49.6
     - -55.0
     - 10.3 and 5.8
   * - ff_hot
     - 121.09
     - -36.9
     - -40.5
     - -39.0
     - -38.5
     - -52.4
     - 14.7 and 13.3
   * - ff_hot
     - 19.53
     - -41.6
     - -40.4
     - -39.7
     - -39.6
     - -53.5
     - 15.0 and 13.3
   * - ff_hot_1v62
     - 121.09
     - -38.3
     - -41.0
     - -39.9
     - -38.8
     - -62.5
     - 14.3 and 13.1
   * - ff_hot_1v62
     - 19.53
     - -43.7
     - -40.9
     - -40.5
     - -40.5
     - -50.6
     - 14.6 and 13.1

At the fast hot corners each tail and each bleed carries 13 to 15 % of the signal current through
its output conductance, with a third harmonic of its own near -25 dBc, so both terms sit near -40 dB
at both tones. They cancel in the cascode current, which leaves -50 to -54 dBc at 19.53 MHz. This is
the static track term at ff_hot and ff_hot_1v62. Against its own current, a tail's output
conductance is 0.13 /V at tt and 0.15 /V at ff_hot_1v62, and a bleed's 0.27 and 0.34 /V, so the
corners differ mostly in current: with low passives the constant-gm bias puts 3.0 mA in each tail at
ff_hot_1v62 against 1.71 mA at tt, and the bleed then takes 2.4 mA against 1.09 mA. With 50 tail
units instead of 70 (2.16 mA at ff_hot_1v62) each of the two terms fell to -49 dB at 19.53 MHz, and
the load still read -51.7 dBc, because the cancellation went with them. The conductance is that of a
device a few tenths of a volt or less above its saturation voltage, not channel-length modulation.
Tails of 32/2 units on a line of their own, at the same current density and with 320/1 bleeds,
took the tail's share at ff_hot only from 15.0 to 13.6 %, and their doubled capacitance took the pair term at 121.09 MHz from
-46.7 to -33.3 dB at tt.

At 121.09 MHz the pair term grows at every corner, from -57.8 to -46.7 dB at tt and from -55.7 to
-42.7 dB at ss_hot, and so does the drain loss, most at ss_hot (-40.8 dB), where the cascode's
trough current is lowest. The pair term does not come from the drain swing. With the pair drains
held at their mean level by ideal sources and the pair current copied into the drain nodes, it read
-45.9 dB at tt and -40.0 dB at ss_hot. Nor does it come from the tails' junctions, which differ by a
factor of two between the two estimates below without moving it. It stays with the pair and its source
node at 121.09 MHz, and it was not taken apart further.

The shared estimate leaves every term within 0.7 dB of its size at the unshared estimate (copies
of the cells of commit dbd961f, same stand-in), except the drain loss, which it lowers by 0.6 to
2.0 dB. At 19.53 MHz every term is within 1 dB at both estimates. What the estimate moves at
121.09 MHz is the angle between the pair term and the drain loss, which subtract in the cascode
current. The gain at the load, 5.6 dB at ss_hot and 9.2 dB at ff_hot_1v62, is therefore a gain in
cancellation and not in the size of a term.

.. list-table:: Pair term and drain loss at 121.09 MHz at both estimates, in dB, and the angle between them
   :header-rows: 1

   * - Corner
     - Pair, shared and unshared
     - Drain loss, shared and unshared
     - Angle, shared and unshared (degrees)
     - Load, shared and unshared
   * - tt
     - -46.7 and -46.9
     - -51.0 and -49.0
     - 25 and 42
     - -52.4 and -50.4
   * - ss_cold
     - -53.4 and -53.1
     - -51.6 and -49.9
     - 41 and 78
     - -55.1 and -49.1
   * - ss_hot
     - -42.7 and -43.2
     - -40.8 and -38.8
     - 32 and 53
     - -46.4 and -40.8
   * - ff_hot
     - -36.9 and -37.0
     - -38.5 and -37.9
     - 2 and 8
     - -52.4 and -53.3
   * - ff_hot_1v62
     - -38.3 and -38.5
     - -38.8 and -38.2
     - 0 and 10
     - -62.5 and -53.3

The shared estimate halves the tails' drain junction on the pair sources. The next table gives the
held node at each fall of the follow phase in clocked operation, 64 coherent edges of the sfdr
bench and of a copy at 5/64 of the rate (19.53 MHz), with the same stand-in, at both estimates.
The unshared figures come from copies of the cells of commit dbd961f.

.. list-table:: Third harmonic of the held node at the follow edge, in dBc
   :header-rows: 1

   * - Corner
     - 121.09 MHz, unshared
     - 121.09 MHz, shared
     - 19.53 MHz, unshared
     - 19.53 MHz, shared
   * - tt
     - -49.9
     - -52.3
     - -73.8
     - -72.3
   * - ss_cold
     - -49.0
     - -55.8
     - -64.6
     - -65.7
   * - ss_hot
     - -40.4
     - -46.5
     - -56.6
     - -58.2
   * - ff_hot
     - -51.2
     - -52.2
     - -55.0
     - -55.1
   * - ff_hot_1v62
     - -48.9
     - -61.7
     - -50.3
     - -50.4

No corner but ff_hot_1v62 reaches -60 dBc at 121.09 MHz, and there only through the cancellation
of the first table. The tail and bleed terms need more output impedance than the stack holds at
1.62 V. A cascoded tail does not fit it: with tails four times wider on a line of their own and a
160/0.15 lvt cascode, the pair sources' trough near 0.23 V left the tail 0.011 V above its
saturation voltage and the cascode 0.022 V below its own at ss_hot, and the load fell to
-32.5 dBc at ss_hot and -38.7 dBc at tt. The drop is a small lever at tt and ss_hot, where 15 %
more drop gave 1.0 and 1.5 dB at the follow edge at 121.09 MHz, and at ff_hot a lower drop trades
the cascode's room against the bleeds' saturation.

Result
------

The budget closes for every row but sfdr, though at the ff corners only with about 0.02 V on the
bleed and 0.03 V on the cascode. With the drop that falls with temperature and the sinks on their
mixed line, function, acquisition, hold_cutoff, the sink's room, the cascode's and the bleed's
saturation and the tail's compliance hold at all five corners (see the results in the README).

For sfdr the stack does not close at 125 C and 1.62 V. The architecture changes that were tried
for it, the bleeds on the load nodes (attempt 5) and linear tails (attempt 6), close it no better,
and the design review found none that would. At ff_hot_1v62 the drop is not what limits sfdr. Its
track path is within 1.4 dB of ff_hot's (load HD3 -51.4 against -52.8 dBc, held -52.4 against
-53.3 dBc), but its sampled sfdr is 52.6 dB against 58.7 dB, so about 6 dB goes after the track
path, in sampling. Sfdr at ss_hot and ff_hot_1v62 stays in the pending list with its best figures.

Distortion budget
-----------------

The sfdr figure at the output is the sum of several third-harmonic terms of different origin, and
today some of them cancel. The distortion budget measures each term alone, with its phase, at the
five corners and at two tones, 121.09 MHz (31/64 of the rate) and 19.53 MHz (5/64). You run it
with ``make budget`` (two jobs at once unless you give ``JOBS``). It runs the sfdr bench at both
tones, the second through the row sfdr_low, and the track bench at both tones, with ``tha_core``
extracted and no mismatch, then prints the table and writes it to ``build/budget/table.rst``. A
run that fails or a figure that is missing makes the target fail and shows as "no figure". The run
below took 7.8 minutes of wall time with two jobs, and one sfdr run took about 52 s of analysis
time at tt at either tone.

The sampled rows split the 64 coherent held samples of the sfdr bench at each sampling edge. The
follow edge is the instant at which the follow phase falls through half of its own swing. Term (a)
is the differential held node at the follow edge, (b) the hold step from there to the end of the
hold, and (e) the output's held sample less the held node at the same instant, so the output's held
samples are exactly a + b + e. The HD3 of (a) and (b) is given against the fundamental of the held
node at the follow edge, and that of (e) and of the output against the output's fundamental. The
phase is phi3 - 3 phi1, wrapped to +-180 degrees. The track rows hold the clock high and give the
HD3 at the held node and at the output over six periods at 121.09 MHz and one at 19.53 MHz.

The table comes from the run records of ``make budget`` on commit 41e7d82, whose cells are those of
commit dbd961f, run on 2026-12-21 with ``tha_core`` extracted and every other block on its
schematic.

.. list-table:: Distortion terms at each corner, HD3 in dBc at its phase in degrees
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_1v62
   * - track, HD3 at the held node, 121.09 MHz
     - -50.1 at -10°
     - -52.4 at -53°
     - -42.5 at -86°
     - -53.3 at -18°
     - -52.4 at -98°
   * - track, HD3 at the output, 121.09 MHz
     - -50.2 at -11°
     - -50.8 at -50°
     - -42.7 at -84°
     - -53.4 at -19°
     - -52.4 at -97°
   * - sampled, held node at the follow edge (a), 121.09 MHz
     - -53.3 at -8°
     - -56.9 at -70°
     - -42.9 at -82°
     - -57.2 at -20°
     - -52.5 at -116°
   * - sampled, hold step (b), 121.09 MHz
     - -57.4 at 160°
     - -54.6 at 142°
     - -65.5 at 140°
     - -69.8 at 146°
     - -78.0 at 77°
   * - sampled, held node at the end of hold (a + b), 121.09 MHz
     - -60.7 at 5°
     - -59.7 at -175°
     - -43.2 at -91°
     - -58.9 at -21°
     - -52.4 at -122°
   * - sampled, output-follower term (e), 121.09 MHz
     - -83.8 at 172°
     - -75.8 at -4°
     - -63.3 at 87°
     - -81.0 at 154°
     - -69.9 at 56°
   * - sampled, output (a + b + e), 121.09 MHz
     - -60.5 at 6°
     - -60.4 at -173°
     - -43.2 at -91°
     - -58.7 at -20°
     - -52.6 at -121°
   * - worst-case sum of the magnitudes of a, b and e, dBc, 121.09 MHz
     - -47.84
     - -48.29
     - -40.62
     - -53.64
     - -49.69
   * - sampled sfdr, dB, 121.09 MHz
     - 60.51
     - 60.38
     - 43.21
     - 58.74
     - 52.61
   * - track, HD3 at the held node, 19.53 MHz
     - -72.9 at 99°
     - -59.6 at 179°
     - -54.3 at -167°
     - -53.0 at -170°
     - -49.5 at -171°
   * - track, HD3 at the output, 19.53 MHz
     - -72.1 at 121°
     - -58.2 at -178°
     - -53.8 at -167°
     - -52.9 at -170°
     - -49.5 at -171°
   * - sampled, held node at the follow edge (a), 19.53 MHz
     - -60.4 at 166°
     - -53.6 at 179°
     - -56.4 at -166°
     - -50.6 at -174°
     - -48.0 at -174°
   * - sampled, hold step (b), 19.53 MHz
     - -59.2 at 177°
     - -59.1 at 176°
     - -60.4 at 177°
     - -82.0 at 115°
     - -75.2 at 31°
   * - sampled, held node at the end of hold (a + b), 19.53 MHz
     - -53.4 at 171°
     - -49.5 at 177°
     - -52.0 at -174°
     - -50.0 at -176°
     - -47.8 at -176°
   * - sampled, output-follower term (e), 19.53 MHz
     - -73.9 at -5°
     - -69.8 at -1°
     - -71.6 at 8°
     - -68.9 at 7°
     - -65.6 at 8°
   * - sampled, output (a + b + e), 19.53 MHz
     - -53.4 at 171°
     - -49.7 at 177°
     - -52.0 at -174°
     - -50.1 at -177°
     - -47.9 at -176°
   * - worst-case sum of the magnitudes of a, b and e, dBc, 19.53 MHz
     - -51.90
     - -48.12
     - -50.31
     - -48.18
     - -45.25
   * - sampled sfdr, dB, 19.53 MHz
     - 53.44
     - 49.69
     - 52.04
     - 50.12
     - 47.90

Read each row as one term alone. Two terms whose phases are about 180 degrees apart cancel in the
output, as (a) and (b) do at 121.09 MHz at tt (-53.3 dBc at -8 degrees and -57.4 dBc at 160
degrees, -60.7 dBc at the end of hold), and a figure that rests on such a cancellation moves with
process, supply and temperature. The worst-case sum adds the magnitudes of (a), (b) and (e), each
against the output's fundamental, so it bounds the output's HD3 at any phase. The design aims at a
worst-case sum of at most -58 dBc at every corner and tone, so that the sfdr rows hold at any
phase, and at most -62 dBc at tt for the stretch row. Today the sum lies between -40.6 and
-53.6 dBc, above -58 dBc at every corner and at both tones.
