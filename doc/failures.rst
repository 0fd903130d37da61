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

Bias start-up hung near 1 uA at ss_cold
---------------------------------------
The first start-up device injected into a node with its source on the multiplier gate, and its sense
device released it at about 1 uA, so the bias crawled for 1.4 us after the ramp. The injector now
pulls the mirror gates toward vss and the sense device is a quarter of the multiplier diode.

Replica reference moved with supply and temperature
---------------------------------------------------
The VBE feed mirror (W = 8, L = 2) left saturation at 1.62 V, and the common-mode follower of the
replica pair ran out of headroom at -40 C. The reference moved 10 to 13 mV between 1.62 and 1.98 V.
The feed is now a W = 80, L = 4 lvt mirror, the common mode comes from a divider plus a bias-unit
current, and the reference moves about 6 mV.

Replica loop phase margin of 41 degrees
---------------------------------------
Amplifier mirrors at L = 4 put their poles near 25 MHz, so the phase margin fell to 41 to 58
degrees. The mirrors are L = 2 and a 4 pF MIM capacitor sets the dominant pole at the amplifier
output, which gives 69 to 74 degrees.

Clock nesting varied 2:1 over corners
-------------------------------------
With the follow and track chains skewed by drive strength alone, the falling-edge nesting was 57 ps
at ss_cold and 16 to 32 ps at ff_hot. Part of the nesting now comes from the first stages' switching
thresholds on the clock ramp, which follow the clock edge and not the device speed. The three-stage
hold and pulldown chains also lagged the two-stage ones by 80 to 100 ps until their first two stages
were run at low fanout.

Whole-macro start-up bench too slow to run
------------------------------------------
A 3 us supply-ramp run of the whole macro took over ten minutes in ngspice. From about 0.54 us,
with vdd near 1 V and the bias not yet started, the time step fell to femtoseconds. Gear integration
cut the first 0.7 us from 104 s to 25 s, but the whole run still did not finish in ten minutes. The
start-up bench therefore drives the bias block's real loads as devices (300 nfet bias units, 64
output-source units and 20 bleed units). The cause of the stiff interval is not found yet.

Noise, attempt 1
----------------
The first cut gives 668 uV of differential output noise at tt against 250 uV. The tails give 569 uV
of it, the bleeds 179 uV and the pair, degeneration and loads about 120 uV each. This follows the
architecture's analysis that noise cannot be met together with power. No change was made for noise
in this attempt.

Held samples moved with the time step
-------------------------------------
The first sfdr runs gave 35 to 46 dB depending on the maximum time step, with spurs at high odd
harmonics that moved between bins from one step setting to the next, and the acquisition error at tt
read 0.065% at a 5 ps step and 0.204% at 2 ps. No tolerance setting removed it. The cause was the
kit's pw2dn diode on each held node. Its series resistance scales with the area factor to a few
picoohms, and on a node that floats in hold ngspice then moved the held level by up to 15 mV. The
deep n-well junction of each follower is now a 54 fF estimate in ``tha.spice``, beside the wire
loads, until the core is extracted. Every simulation also sets ``trtol=1`` through the ``[spice]``
options of the sign-off configuration. With both changes the sfdr bench agrees within 0.2 dB between 10 ps and 5 ps steps and
the acquisition bench within 0.001% between 10, 5 and 2.4 ps steps. Feedthrough at tt went from
-74 dB to -117 dB, close to the schematic estimate of the architecture.

SFDR limited by the input buffer in track
-----------------------------------------
With clean numerics, sfdr is 51.7 dB at tt, limited by HD3. The load node already shows HD3 of
-47.7 dBc before sampling, while the hold-phase errors (pedestal, droop, nesting) add less than
0.2 mV of nonlinear error. Two causes were measured in trial copies of the cells. The tails run out
of compliance at the pair-source minimum (5 mV of margin at tt, -21 mV at ss_cold), which is
expansive, and the cascode current nearly vanishes at the RL trough (25 to 40 uA at tt), which adds a
quadrature term through the pair drain capacitance. A 240 um pair with shared tail drains gave 60.2 dB
at tt, 51.1 dB at ss_cold and 54.6 dB at ff_hot in trials, partly by cancellation between the two
terms. That change is not taken into the cells yet, because the corner work has to give the tails
compliance at ss_cold and keep cascode current at the trough in a way that holds at every corner.

Static sweep slow under the sign-off's compatibility mode
---------------------------------------------------------
The first static-transfer bench swept the input in 801 steps of 1 mV and took 77 s, against 0.6 s
for the same deck in plain ngspice with results within 0.12 uV. The sign-off runs ngspice in its
``hsa`` compatibility mode, and there every sweep point started again from gmin stepping. The bench
now sweeps 161 points of 5 mV, which takes 16 s.

Output follower compressed at ss_cold
-------------------------------------
The static-transfer bench showed the 400/0.5 output follower putting the output at 1.463 V at
ss_cold, 0.16 V below vdd. Its pfet source there has a gds/I of 2.4 /V against 0.6 /V at 0.5 V of
Vsd, so the follower current fell toward the top of the swing. The incremental gain fell from 0.921
at mid-swing to 0.844 at the top, and the follower alone gave a static HD3 of -51.2 dBc, while the
output_headroom row passed with 0.035 V. The follower is now 800/0.35, whose |Vgs| is 0.15 V lower.
Its HD3 is -76.9, -69.2 and -86.8 dBc at tt, ss_cold and ff_hot, and its gain moves by 0.50 to
0.65 % over the swing. The row output_flatness now holds it to 2 %.

Wide output follower and long sources slowed acquisition
--------------------------------------------------------
A first fix used a 1600/0.35 follower and L = 1 sources fed from bias_p through a local nfet mirror.
Its static HD3 was -75.2 dBc at ss_cold, but the drain junctions on each output grew from 0.31 pF
to 1.07 pF. Acquisition at ss_cold rose from 0.041 % to 5.99 % and sfdr at ss_cold fell from 53.3 to
38.9 dB. The local mirror also copied the bias unit 18 % high at tt, because its L = 0.5 feed sits
at a larger Vsd than the bias_p diode. A 1000/0.35 follower with the old sources still gave 0.146 %
at ss_cold and 0.106 % at tt, so the follower was held at 800/0.35.

Linear output follower lost a cancellation at tt
------------------------------------------------
With the 800/0.35 follower, sfdr at tt fell from 51.69 to 49.52 dB. The third harmonic of the held
samples moved by a vector of -59.7 dBc at about 140 degrees from the remaining third harmonic,
close to the old follower's static HD3 of -59.1 dBc. The compressive old follower had cancelled
part of the input buffer's third harmonic. The cure belongs to the input buffer (see the sfdr row
in the pending list), so the follower was not made nonlinear again.

Function error at ff_hot after the output follower change
---------------------------------------------------------
With the 800/0.35 follower the worst held-sample error at ff_hot rose from 3.68 % to 4.66 % of full
scale, against the limit of 5 %, because the sampled gain fell from 0.949 to 0.927. The follower's
own static gain at ff_hot fell from 0.919 to 0.909, which accounts for about half of it. The rest is
not traced yet. The low gain of the whole path at ff_hot (0.88 in the static sweep) comes from the
input buffer.

