Design failures
===============

Each entry gives what failed, why, and what was changed. Entries are in the order they were met.

Input buffer inverted the signal
--------------------------------
The first static sweep gave a gain of -0.42 from input to output, because the pair drain on the
``in_p`` side pulls ``load_p`` down. The pair drains are now crossed in ``tha_inbuf`` so that
``out_p`` follows ``in_p``.

Tails near triode gave expansive distortion
-------------------------------------------
With a 40/0.15 pair the pair sources sat at 0.30 V at tt and fell to 0.15 V at the input trough.
The tail current then bends with its drain voltage, which made the buffer expansive, with HD3 near
-44 dBc in a static sweep. The pair was widened to 160 um so that its Vgs is lower and the sources sit
about 0.15 V higher.

Standard pfets have no headroom at ss_cold
------------------------------------------
A pfet_01v8 at L = 1 needs more than 1.2 V of Vsg for useful current at ss, 1.62 V and -40 C
(|VT| near 1 V). The bleeds, the output follower sources and the bias_p reference are pfet_01v8_lvt.
The first bleed, a pfet_01v8 W = 4 L = 1, could not carry the ff_hot bleed current even with its gate
at 0 V, so the replica loop saturated there and the RL drop rose to 0.45 V.

Follower gains of 0.92 and 0.88
-------------------------------
The switched follower at L = 0.15 and the output follower at L = 0.35 lost 8% and 12% of gain to their
own output conductance and to their current sources. The switched follower is now 80/0.3 and the
output follower 400/0.5, which gives 0.97 and 0.95 at tt.

Pair output conductance shunted the cascode input
-------------------------------------------------
The lvt pair at L = 0.15 had a gds of 1.85 mS against the 100 ohm input of the track cascode, so 18%
of the signal current stayed in the pair and the gain fell to 0.83 at ff_hot. The pair length is now
0.25 um (gds 0.49 mS) and the cascodes are 60 um wide.

Steering phases crossing at mid-supply broke the pair drain path
----------------------------------------------------------------
A cascode conducts only when its gate is about VT above the pair drain (near 1.0 V), so two steering
phases that cross at 0.9 V leave both cascodes off for tens of picoseconds. The pair drain then swung
between 0.1 V and 2.5 V. The track and hold phases must overlap high, near 1.5 V, and the follow and
pulldown phases near 1.2 V.

Held node without a DC path in hold
-----------------------------------
In hold the held node is tied only to the hold capacitor, the reverse-biased well diode and two off
devices. An operating point taken in hold failed to converge. Every bench starts in track, with the
clock input high at time zero.
