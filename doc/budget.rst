Level and distortion budget over the five corners
=================================================

In track, each side of the input buffer is a stack from vdd to vss. RL carries the cascode current
and drops D on average, and the signal moves the load node by S either way. The cascode's gate is
the track phase, at vdd, and its source is the pair drain. Below that sit the pair, whose gate is
the input at 1.10 +- 0.20 V, and its tail. The switched follower hangs from the load node, and its
sink needs room below the held node. This page gives the levels that bound the drop D at each
locked corner and what that leaves for sfdr, then the distortion terms of the sampled output one
at a time, with their causes.

Every figure of the level budget comes from ``signoff sim`` of the sample and track benches on the cells of commit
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

The table comes from the run records of ``make budget JOBS=7`` on commit 7fb274c, run on
2026-12-22 in a clean clone with ``tha_core`` extracted and every other block on its schematic.
Its cells are those of the five-corner design (commit dbd961f) with the pair-drain equalizer and
its equalize phase, and its sfdr figures are those of the sign-off run named in the README.
Against the budget of the equalizer on ``hold`` (commit 4ee3c69), every term moved by 0.2 dB or
less, except the hold step (b) at ff_hot_1v62 and 19.53 MHz, 81 dB below the fundamental, which
moved by 0.3 dB.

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
     - -52.5 at -53°
     - -42.5 at -86°
     - -53.3 at -18°
     - -52.5 at -98°
   * - track, HD3 at the output, 121.09 MHz
     - -50.2 at -11°
     - -50.9 at -50°
     - -42.7 at -84°
     - -53.4 at -19°
     - -52.6 at -97°
   * - sampled, held node at the follow edge (a), 121.09 MHz
     - -53.3 at -8°
     - -56.9 at -70°
     - -43.0 at -81°
     - -57.1 at -19°
     - -52.6 at -117°
   * - sampled, hold step (b), 121.09 MHz
     - -57.3 at 160°
     - -54.7 at 143°
     - -65.2 at 141°
     - -69.5 at 148°
     - -78.0 at 80°
   * - sampled, held node at the end of hold (a + b), 121.09 MHz
     - -60.8 at 6°
     - -59.8 at -173°
     - -43.3 at -91°
     - -58.9 at -19°
     - -52.5 at -122°
   * - sampled, output-follower term (e), 121.09 MHz
     - -83.9 at 172°
     - -76.0 at -2°
     - -63.4 at 87°
     - -81.1 at 156°
     - -70.0 at 55°
   * - sampled, output (a + b + e), 121.09 MHz
     - -60.6 at 7°
     - -60.4 at -171°
     - -43.3 at -91°
     - -58.8 at -19°
     - -52.7 at -122°
   * - worst-case sum of the magnitudes of a, b and e, dBc, 121.09 MHz
     - -47.80
     - -48.31
     - -40.68
     - -53.55
     - -49.80
   * - sampled sfdr, dB, 121.09 MHz
     - 60.60
     - 60.39
     - 43.31
     - 58.76
     - 52.72
   * - track, HD3 at the held node, 19.53 MHz
     - -72.8 at 99°
     - -59.6 at 179°
     - -54.3 at -167°
     - -53.0 at -170°
     - -49.5 at -171°
   * - track, HD3 at the output, 19.53 MHz
     - -72.0 at 120°
     - -58.2 at -179°
     - -53.9 at -168°
     - -52.9 at -170°
     - -49.5 at -171°
   * - sampled, held node at the follow edge (a), 19.53 MHz
     - -60.4 at 166°
     - -53.7 at 180°
     - -56.4 at -166°
     - -50.6 at -174°
     - -48.0 at -174°
   * - sampled, hold step (b), 19.53 MHz
     - -59.1 at 178°
     - -59.1 at 176°
     - -60.4 at 178°
     - -81.6 at 103°
     - -75.6 at 32°
   * - sampled, held node at the end of hold (a + b), 19.53 MHz
     - -53.3 at 171°
     - -49.6 at 177°
     - -52.0 at -174°
     - -50.0 at -176°
     - -47.8 at -176°
   * - sampled, output-follower term (e), 19.53 MHz
     - -73.9 at -5°
     - -69.9 at -1°
     - -71.6 at 8°
     - -68.9 at 7°
     - -65.6 at 8°
   * - sampled, output (a + b + e), 19.53 MHz
     - -53.3 at 171°
     - -49.7 at 177°
     - -52.0 at -174°
     - -50.1 at -177°
     - -47.9 at -176°
   * - worst-case sum of the magnitudes of a, b and e, dBc, 19.53 MHz
     - -51.82
     - -48.15
     - -50.31
     - -48.14
     - -45.26
   * - sampled sfdr, dB, 19.53 MHz
     - 53.35
     - 49.71
     - 52.03
     - 50.12
     - 47.89

Read each row as one term alone. Two terms whose phases are about 180 degrees apart cancel in the
output, as (a) and (b) do at 121.09 MHz at tt (-53.3 dBc at -8 degrees and -57.3 dBc at 160
degrees, -60.8 dBc at the end of hold), and a figure that rests on such a cancellation moves with
process, supply and temperature. The worst-case sum adds the magnitudes of (a), (b) and (e), each
against the output's fundamental, so it bounds the output's HD3 at any phase. The design aims at a
worst-case sum of at most -58 dBc at every corner and tone, so that the sfdr rows hold at any
phase, and at most -62 dBc at tt for the stretch row. Today the sum lies between -40.7 and
-53.6 dBc, above -58 dBc at every corner and at both tones.

Where each term comes from
--------------------------

Each term was found by substitution in trial copies of the cells, where an ideal part may stand
in for a real one. No ideal part stands in the cells themselves.

Sampling term
~~~~~~~~~~~~~

The sampling term is the follow switch's. It conducts in triode with its source at the held
level, and the pull-down phase starts to take the follower's gate down about 20 ps before the
follow phase opens it, so both the instant of the cut and the drag of the held node follow the
signal. Part of that drag lands before the follow phase's mid-swing, where the budget puts the
follow edge: at 19.53 MHz at tt the held node at the follow edge reads -60.4 dBc clocked against
-72.9 dBc in continuous track. The hold step and the held node at the follow edge are therefore
read together. At 19.53 MHz they add within 11 degrees at tt, ss_cold and ss_hot, and at
121.09 MHz they cancel at tt and ss_cold.

Attempt 8 steered the sink current with switches held in saturation from a replica rail, so that
the cut no longer followed the held level. It took the hold step at 19.53 MHz to -78.9, -89.4 and
-63.2 dBc at tt, ss_cold and ss_hot and sfdr at 19.53 MHz to 76.84, 61.21, 59.04, 57.43 and
55.43 dB at the five corners. The same cut also supplied about 5 % of the sampled gain and damped
the held node through the switch's resistance into the sink's drain capacitance, so a steering
switch must bring gain and damping with it. Without them the trial missed function at ff_hot_1v62
and acquisition at ss_cold and ss_hot.

Track term by branch
~~~~~~~~~~~~~~~~~~~~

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
factor of two between the two estimates below without moving it. It is the tails' intrinsic charge,
as the next section shows.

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

Pair term at 121 MHz
~~~~~~~~~~~~~~~~~~~~

The pair term at 121.09 MHz was taken apart on copies of the cells of commit a7e54ee (those of
dbd961f), core on its schematic, track bench at tt, with one part replaced at a time. Against the
cascode current, the pair term read -46.9 dB at 121.09 MHz and -57.9 dB at 19.53 MHz.

.. list-table:: Pair term at 121.09 MHz at tt, one part replaced, in dB against the load current
   :header-rows: 1

   * - Copy
     - Pair term
     - Cascode current
   * - cells as they are
     - -46.9
     - -50.4
   * - tail gate line held still by an ideal low-pass
     - -46.5
     - -49.5
   * - tails without drain junctions
     - -46.5
     - -53.9
   * - R_deg an ideal 815 ohm resistor
     - -47.0
     - -50.5
   * - pair without junctions
     - -46.9
     - -51.3
   * - input sources of 0.001 ohm
     - -47.0
     - -50.8
   * - ideal tails of the same current
     - -64.2
     - -52.4
   * - 16/1 tails on a local diode (the control of the next row)
     - -47.7
     - -50.6
   * - 8/0.5 tails on a local diode of their own geometry
     - -57.1
     - -46.0

Only the tails' gate area moves it. Each tail has 1120 um2 of gate at L = 1 um under a drain that
carries the pair source's swing, and its intrinsic charge follows that swing most strongly at the
trough, where the tail nears its saturation voltage. A quarter of the gate area at the same W/L
takes the term down by 9.4 dB, and the tail's channel current (the tail term) does not change, so
the term is charge and not conduction. The 8/0.5 tails cannot simply be kept (attempt 10 below),
because their output conductance is higher and that conductance is the fast hot term.

Drain loss
~~~~~~~~~~

With the pair term down, the cascode current carries what the pair drain loses. In the same copies
with 8/0.5 tails it read -46.0 dB at 0.293 V of drop, and zeroing the bleeds' or the pair's drain
junctions, ideal bleeds and an 80/0.15 cascode moved it by 1.6 dB at most. It follows the drop and
the pair drain's own HD3, which the cascode's Vgs gives as its current swings from about a third to
five thirds of its mean: -46.0, -50.7 and -51.3 dB at 0.293, 0.361 and 0.396 V of drop, with the
pair drain at -27.1, -31.4 and -32.2 dBc. Near -51 dB at tt it is the term that is left at the
largest drop the ff corners allow, and a regulated cascode, which would hold the pair drain, needs
its gate above vdd at ss_cold, ss_hot and ff_hot_1v62 (see "What the window leaves for sfdr").

Output follower
~~~~~~~~~~~~~~~

The output-follower term (e) is the output's held sample less the held node at the same instant.
It reads -63.3 to -83.8 dBc at 121.09 MHz and -65.6 to -73.9 dBc at 19.53 MHz, largest at ss_hot
and ff_hot_1v62, and the output_flatness row holds the follower's static gain. It is not the limit
at any corner.

Levers tried
------------

Attempts 8 to 10 each took one term down and left or exposed another, so none was kept. Their
records are in ``doc/failures.rst``.

- Attempt 8, sink switches steered in saturation: the sampling term fell by 20 dB or more at tt
  and ss_cold, and sfdr at 121.09 MHz fell to 51.64 dB at tt, because the sampling term no longer
  cancelled the track term. It also lost gain and acquisition.
- Attempt 9, the shared junction estimate and the track path's levers (bleed width, tail size,
  drop, cascoded tails): the shared estimate moved the cancellation between the pair term and the
  drain loss and missed sfdr_mismatch and model_agreement at tt. No lever brought the held node at
  the follow edge under -60 dBc at any corner but ff_hot_1v62.
- Attempt 10, tails of 8/0.5 on their own line: the pair term fell by 9 dB in track at tt, but
  clocked, with the sampling term taken out in the copy, sfdr read 49.11, 45.30, 38.79, 44.37 and
  39.75 dB at 121.09 MHz.

Result
------

The level budget closes for every row but sfdr, though at the ff corners only with about 0.02 V
on the bleed and 0.03 V on the cascode. With the drop that falls with temperature and the sinks on
their mixed line, function, acquisition, hold_cutoff, the sink's room, the cascode's and the
bleed's saturation and the tail's compliance hold at all five corners (see the results in the
README).

The distortion budget does not close. Its worst-case sum is -40.7 to -53.6 dBc at 121.09 MHz and
-45.3 to -51.8 dBc at 19.53 MHz against -58 dBc, and the met sfdr figures at tt, ss_cold and
ff_hot rest on the cancellation of the held node at the follow edge by the hold step. The terms
and their causes are these.

- Sampling: the follow switch in triode and the early pull-down, near -58 dBc at 19.53 MHz at tt,
  ss_cold and ss_hot. It has a fix (attempt 8) that still needs gain and damping.
- Pair term at 121.09 MHz: the tails' intrinsic charge, -46.9 dB at tt and -42.7 dB at ss_hot.
- Drain loss: the cascode's Vgs against its current, about -47 to -51 dB at tt and -40.8 dB at
  ss_hot, bound by the drop that the ff corners allow.
- Fast hot static term: the tails' and bleeds' output conductance at the constant-gm currents of
  low passives at 125 C, near -40 dB each and cancelling to -50 to -54 dBc.
- Output follower: -63 dBc or lower.

At ss_hot every track term is at its largest, because the slow transistors at 125 C run the
cascode's trough lowest (23 % of its mean) with the least room in the stack, and the held node at
the follow edge reads -43.0 dBc at 121.09 MHz. Sfdr there is 43.31 dB on the cells. The best
figure of any attempt was 51.91 dB, with the shared junction estimate of attempt 9, which took tt
to 54.11 dB. At ff_hot_1v62 the held node at the follow edge (-52.6 dBc) equals the track
figure (-52.5 dBc), while at ff_hot the follow edge reads 3.8 dB better than track, so the 6 dB
between the two corners' sfdr comes from the part of the sampling action that lands before the
follow edge at ff_hot, not from a loss at ff_hot_1v62. Sfdr at ss_hot and ff_hot_1v62 and sfdr_low
at every corner stay in the pending list with their best figures.
