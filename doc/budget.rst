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
