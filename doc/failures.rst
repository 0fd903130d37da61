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
(threshold magnitude near 1 V). The bleeds, the output follower sources and the bias_p reference are pfet_01v8_lvt.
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
output-source units and 20 bleed units).

The cause was the kit's pw2dn diode on each held node, the device of the entry "Held samples moved
with the time step". It was a numerical effect in ngspice and not a state of the circuit. Its model
gives a series resistance of 0.9 nanoohm, which ngspice divides by the area factor of 150, so each
diode had about 6 picoohms. The first-cut cells were run at tt in plain ngspice copies of the
power-up bench with the clock stopped, each capped at 20,000 time points by ``stop after``. With the
clock held at full level through the ramp, the cap was reached at 0.71 us. The first step under
0.1 ps came at 0.61 us with vdd at 1.1 V, and from there the held nodes reversed direction at 1,134
of the next 3,000 steps while the bias lines moved smoothly. The same run without the two diodes
reached 3 us in 3,013 points and 2.2 s. With a clock that follows the supply, the stall came at once
(2.6 ns in 12,000 points). In the present cells with that clock, a plain diode in place of the 54 fF
estimate reached only 11.8 ns in 20,000 points with a 6 picoohm series resistance and drove a held
node to -0.36 V, while the same diode without series resistance ran the 3 us in 3,013 points. The
54 fF junction estimate that replaced the diode for the held-sample error had already removed the
cause, so no cell was changed.

The power-up bench now ramps the whole macro with the clock running, and ``make powerup`` runs it at
tt, ss_cold and ff_hot. On the cells of commit ab5e0ed, before the bias lines were split, the bias
reference carried 25.1 uA at tt, 15.7 uA at ss_cold and 45.7 uA at ff_hot two microseconds after
the ramp, and the replica drop was 0.298, 0.299 and 0.304 V. The running clock makes each run take
95 to 127 s of analysis time, so it stays a make target outside CI. With the clock stopped high the
whole macro powers up in about 7 s of analysis time a corner, so the start-up bench of the sign-off
now ramps the whole macro that way. With the clock stopped low through the ramp at tt, the followers charge the held
nodes to 1.61 V before the sinks start, and the outputs sit at 1.80 V. A held node has no DC path in
hold, so it keeps that level until the first track phase, which brings it to 0.72 V within a
nanosecond.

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

Drawn core without gate poly
----------------------------
The first DRC run of the drawn core gave 40 KLayout and 28 Magic errors of poly width
(poly.1a) and 240 Magic errors of poly spacing to diffusion (poly.4). The layout script drew
the gate extensions, end caps and contact bars but not the gate poly over the diffusion, so each
end cap stood alone. The script now draws every gate across its diffusion.

Hold units left floating where via4 met via3
--------------------------------------------
LVS of the drawn core found two hold units whose top plates were on nets of their own. The met5
links that cross the array landed their via4 straight on the via3 of those units, and Magic then
lost the units' top-plate contacts. Each met5 link now lands on a pad 1.5 um beside the unit's
via3 pad, joined to it on met4.

Hold-unit top plates counted twice by the extraction
----------------------------------------------------
With met4 drawn over the whole of each hold unit, the extracted core carried 54 fF from each
held node to vss and 11 to 15 fF between the two held nodes, on top of the MIM model. A unit
drawn alone showed that Magic counts met4 over the MIM's top plate as met4 over the bottom plate,
about 10 fF a unit. Each unit is now contacted at a 1.2 um pad in its centre and joined by 0.6 um
straps, which gives 18 fF to vss and 1 fF between the held nodes.

Benches that probed the core by device name
-------------------------------------------
Once `signoff/tha.toml` simulated the extracted core, the sample bench stopped on its cascode
probe (`@m.xdut.xcore.xtrack_p...[vdsat]`) and the noise bench on its hold-capacitor probes,
because the extraction renumbers the core's devices. The sample bench no longer prints the
cascode's saturation voltage. The noise bench now prints every capacitance with ngspice's
`show`, and the noise budget picks the hold units out of that table, and the cascodes and
followers out of the noise totals, by their nets in the simulated netlist.

Mismatch sigma four to nine times too large
-------------------------------------------
The kit divides each MOS mismatch sigma by sqrt(l w mult), and an instance's ``m`` leaves ``mult``
at 1. The pair (m = 16) therefore had four times its true sigma, the tails (m = 70) 8.4 times and
the sinks 9.1 times, and sfdr_mismatch read 48.0 dB worst. Every multiplied kit device now carries
``mult`` equal to ``m``, and ``tests/test_cells.py`` fails on any cell device where they differ.

Buffer distortion at 121 MHz is dynamic
---------------------------------------
A track-mode run with the clock held high (121 MHz, full scale) gave a load-node HD3 of -48.2,
-47.1 and -51.6 dBc at tt, ss_cold and ff_hot, against -63.3 dBc at tt for 15 MHz. The pair drain
swings 0.12 V differential with an HD3 near -25 dBc, because the cascode current swings from about
a fifth to nearly twice its mean and the cascode's Vgs follows it. Trials on copies of the cells at
tt gave these load-node HD3 figures, none better than the cells: a 0.40 V RL drop -45.3 dBc (the
cascode reaches triode at the signal peak, -41.5 dBc at ff_hot), a cascode gate 0.15 V below vdd
from an ideal source -47.4 dBc (-42.5 dBc at ff_hot with 0.3 V), regular-VT cascodes -47.8 dBc,
cascodes of 30 and 120 um -48.5 and -46.5 dBc, a 160/1 bleed -45.6 dBc and a 320/0.5 pair -45.9
dBc. Zeroing the junction areas of the load and drain nodes moved it by under 1 dB. The RL drop
cannot exceed vdd less the cascode's threshold less the signal swing, and the cascode current
equals the RL current in track, so its lowest value is bounded near 1 - 0.23/0.30 of its mean.

Clock-rate ripple on the shared bias line
-----------------------------------------
The tails and the switched sinks shared ``bias_n``, whose 25 pF of gates hung on one 25 uA diode.
The sink drains jump at every clock edge, so the line rippled 16 mV at ff_hot and never settled
within a period, and the replica loop turned the common shift into a slow bleed-gate tail. Sfdr was
42.2 dB and acquisition 0.515 % at ff_hot. The sinks now have their own line from a four-unit diode
with 2 pF of decoupling. Sfdr went to 53.9, 57.1 and 49.6 dB at tt, ss_cold and ff_hot, acquisition
at ff_hot to 0.036 %, and the bleed gate moves by 0.08 mV over a track phase instead of 10 mV
(``signoff sim`` of each bench at each corner).

Tails kicked their own gate line
--------------------------------
Once the tails had ``bias_n`` to themselves, the function error at ff_hot rose from 3.68 % to
5.03 %, with a held-sample HD3 of -41.5 dBc at 23 MHz (-59.6 dBc on the shared line). Holding the
tail gates still with an ideal capacitor gave -68.1 dBc, and isolating them from the rest of the
line gave -40.8 dBc, so the tails disturb their own gates. Near triode at the pair-source trough a
tail's gate-drain capacitance grows toward half its 1,120 um^2 of gate, and the even part of the
source swing kicks the line. Tails of 24/1 made it worse (-37.8 dBc), as did tails of 16/0.5 (sfdr
38.6 dB at ff_hot). A 30 pF nfet decoupling capacitor on ``bias_n`` gives 4.58 % and -49.7 dBc at
ff_hot. It was first drawn with its drain on the line and its gate on vss, which decoupled nothing
until the terminal order was corrected.

Noise, attempt 2
----------------
The bleeds give 179 uV. Each bleed's source was degenerated by five 5.73/8.33 res_high_po units in
parallel a side, with a matched pair of units in the replica. Noise fell to 664 uV at tt (bleeds
150 uV) and sfdr at ff_hot rose to 53.8 dB, but the degeneration forced the 80/0.5 bleeds into
triode at ff_hot, so the gain there fell to 0.84 and the function error rose to 8.4 %. With 160/0.5
bleeds the error was 5.2 % at ff_hot and sfdr 50.2 dB at tt. The change was not kept.

Noise, attempt 3
----------------
The tails give 569 uV. Each tail was degenerated by about 40 ohm of res_high_po, with the pair
widened to 240/0.25 to lift its sources for the extra drop. Noise fell to 627 uV at tt (tails
520 uV), but sfdr at tt fell to 33.3 dB and the function error rose to 5.0 % at tt and 7.2 % at
ff_hot, with the gain at 1.16. The change was not kept.

Cost of the noise row
---------------------
The tail and bleed noise currents reach the output differentially through RL, so the track noise
scales as 1/sqrt(I) at a fixed RL drop and swing. An earlier estimate here took the 661 uV of the
track path against the 231 uV that 250 uV in all leaves beside the 96 uV of kT/C, a factor of 2.9,
and read it as about eight times the buffer and sink current, about 65 mA and over 100 mW. That
estimate left out that the passives alone, RL and R_deg at about 6.5 nV/sqrt(Hz) over the noise
bandwidth, already give about 236 uV (review finding H6). The cost analysis that closes the third
recorded noise attempt (``doc/attempts/noise_3.rst``) replaces it: with every signal-path current
scaled by k and every resistance divided by k, at the 1.08 GHz noise bandwidth that acquisition
allows, the row needs k >= 10.3, about 97 mA and 175 mW against the 20 mW of the power row.
Degeneration of the tails and bleeds, which buys noise without current, costs compliance that the
pair sources at ff_hot and the bleeds at ff_hot do not have (attempts 2 and 3). The noise row
therefore stays unmet at its best figure.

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
output_headroom row passed with 0.035 V. The follower is now 800/0.35, whose source-gate voltage is 0.15 V lower.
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


Crossing corners missed function, tail compliance and acquisition
-----------------------------------------------------------------
The first run of ``make crossings`` met every row at ss 1.62 V -40 C and at ss 1.98 V -40 C, with
passives nominal, but not elsewhere. At ff 1.62 V 125 C the held-sample error was 6.34 % of full
scale with a gain of 0.883, and the lowest held level fell to 0.188 V. With slow transistors and low
passives at 125 C the tails left saturation by 0.025 to 0.028 V and the lowest cascode current fell
to 7.1 % of its mean. Acquisition missed its 0.1 % at four of the six crossings, with up to 0.337 %.
The first run was at commit f0c9554. With the resized buffer of the third sfdr attempt (run at
commit e5a176e), ff 1.62 V 125 C meets every row (function 4.58 %), and the crossings with slow
transistors and low passives at 125 C still miss function (5.16 and 5.34 %), tail compliance
(-0.006 and -0.002 V), cascode current (11.1 and 13.1 %) and acquisition (0.112 and 0.303 %), as does
acquisition with fast transistors and high passives (0.339 %). None is mended yet. The figures stand
in the crossings document and in the pending list.

SFDR, attempt 3
---------------
Once the output follower was fixed, sfdr fell to 49.0, 49.8 and 51.4 dB at tt, ss_cold and ff_hot,
because the old follower's compression had partly cancelled the input buffer's distortion. At
ff_hot the buffer's static gain was 0.99 against 1.10 at tt and the function error 5.6 %. The
operating point showed why. The 80/0.5 bleeds carried 2.5 mA at ff_hot with about 1.1 V of
overdrive and sat near triode, with 1.48 mS of output conductance against 0.28 mS at tt, so the
pair-drain node shunted the signal away from the cascode. Trials on copies of the cells, sfdr at
tt, ss_cold and ff_hot:

- pair 224/0.35: 54.8, 57.6 and 63.3 dB, but 6.7 % function error at ff_hot
- pairs of 200/0.35, 256/0.35, 280/0.35, 288/0.45 and 320/0.5: each worse at one corner or more
- 224/0.35 pair with 160/0.5 bleeds: gain 0.93 and 3.8 % at ff_hot; 240/0.5 bleeds were worse
- half the tail current from VBE/R: 53.4, 47.7 and 50.7 dB, not kept
- a replica drop falling to 0.274 V at ff_hot: 44.8 dB there; near 0.31 V at every corner: 54.3,
  60.2 and 59.1 dB
- regular-VT cascodes: 43.8 dB at ss_cold, where the pair drain falls too low
- cascodes of 20, 30, 40 and 80 um: 40 um best (20 and 30 um lose ss_cold); 40/0.2 was worse

The cells now have the 224/0.35 pair, 160/0.5 bleeds, a replica drop of 0.310 to 0.317 V and
40/0.15 cascodes. With the core extracted, sfdr is 54.3, 58.1 and 58.9 dB (``signoff sim`` of the
sfdr bench at each corner), so the tt corner still misses by 1.7 dB. In track at 121 MHz the load
node still carries an HD3 near -49 dBc at tt, from the cascode's Vgs swinging with its current
against the pair-drain capacitance. Without the 30 pF on the tail line, sfdr reads 55.8, 59.7
and 56.4 dB, but the held-sample HD3 at 23 MHz and ff_hot falls back to -44.3 dBc, so the gain at
tt comes from the tail-line kick partly cancelling the buffer's distortion. The decoupling stays.
A 10 pF decoupling capacitor gave 54.9, 58.7 and 59.0 dB.

Trial copies simulated the drawn core
-------------------------------------
Once ``signoff/tha.toml`` gave ``tha_core`` its layout, every simulation used the extracted core.
Trial copies that changed ``cells/tha_core.spice`` but not the layout script therefore simulated
the old core, and a wider follower and three cascode sizes seemed to change nothing. Trials of the
core now run with ``--schematic``, against a base that does the same.

Sampling term of the held samples
---------------------------------
On the final cells of the third sfdr attempt, the held samples at 23.4 MHz carry an HD3 of -57.1,
-51.2 and -49.7 dBc at tt, ss_cold and ff_hot, while the static path gives -65.1, -56.2 and
-66.9 dBc. Reading the held values 1.5 ns earlier in each hold changed the figure at ff_hot by
0.6 dB, so the held nodes do not droop with the signal. In continuous track at 23.4 MHz the load
node gives -52.7 dBc at ff_hot and -65.2 dBc at tt, so at ff_hot the distortion is already there
before sampling. It is the tails kicking their own gate line near triode, which an ideal still
line removed (-68.1 dBc) and the 30 pF decoupling only halves. Feeding half the tail current from
VBE/R, which lowers the ff_hot tail current from 1.75 to about 1.28 times typical, did not help:
sfdr 52.0, 49.2 and 54.7 dB and a held-sample HD3 of -48.8 dBc at ff_hot. Nothing was changed.

Model buffer from its static transfer
-------------------------------------
The first model plan took the input buffer's nonlinearity from its static transfer. At tt that
transfer gives an HD3 of about -65 dBc at full scale, while the load node in continuous track
(clock held high, core extracted, 100 ns runs) carries -66.6, -65.9 and -49.9 dBc at 30.3, 60.5
and 121.1 MHz. A model built on the static transfer would therefore have read about 10 dB better
than the transistors at 121.09 MHz. Three buffer forms were tried in Python on those track runs
before the SystemVerilog model was written:

- a pair-drain node that integrates the difference between the load that the pair asks for and
  the load that the cascode gives, with the cascode's static characteristic and the drain
  capacitance from an AC impedance run (379 fF): -47.4 dBc at 121 MHz but -53.1 dBc at 60 MHz,
  because it misses a term that cancels the cascode's at lower frequencies
- the static polynomial plus rate terms whose weights grow with the level, fitted at 30 and 60 MHz:
  -61.4 dBc predicted at 121 MHz
- the same with the static polynomial taken from the DC sweep and curvature terms added: -54.0 dBc
  at 121 MHz, because the DC sweep lets the slow bias loops follow the input

The model now fits the buffer's polynomial together with rate and curvature terms to track-mode
runs at 31.25 and 62.5 MHz. In the prototype that fit predicted -50.7 dBc at 121 MHz against the
transistors' -49.9 dBc, and the model bench then gave a model SFDR of 53.88 dB against 54.25 dB for the
transistors (``signoff sim`` of the model bench at tt, commit 498c166). The model takes the
followers from the static sweep as planned. The hold step is needed too: without the pedestal
polynomial, the prototype read 52.1 dB, because the pedestal's cubic part cancels about a quarter
of the buffer's HD3 at the held node.

Model fits accepted degenerate inputs
-------------------------------------
The tests of the model fits found three inputs that gave figures where they should have failed.
Two track records at one input frequency passed the buffer fit, which counted records and not
frequencies. At a single tone the curvature is a multiple of the input, so the fit put the curvature
terms near zero and turned a cubic term of -0.020 into +0.005, with a residual under 1 uV. The
pedestal fit counted points and not levels, so four points on two held levels passed. A parameter
set that lacked a model parameter raised a KeyError instead of a measurement error. The buffer fit
now needs two distinct frequencies, the pedestal fit needs four levels more than 1 mV apart, and a
missing parameter fails as a measurement error.

Model testbench missed every sampling edge
------------------------------------------
The first Icarus runs of the model never finished. The testbench marked a sampling edge when the
clock fell below half the supply, but its clock ramp, stepped each picosecond, landed exactly on
half the supply, so the clock counted as low on neither side and no edge was seen. The testbench
now takes an edge when the clock is no longer above half the supply, as the model does, and stops
with an error once the record is four periods late.

Model off the transistors away from tt
--------------------------------------
The model agrees with the transistors at tt, where the specification compares them. At the other
corners it reads low: ``signoff sim`` of the model bench gave 49.36 dB against 58.06 dB at ss_cold
and 56.58 dB against 58.93 dB at ff_hot (commits f8edb07 and 498c166, whose fits differ only in
their input checks). At ss_cold the buffer is not the cause.
In continuous track at 121 MHz the load node carries -46.9 dBc against -48.7 dBc from the fitted
buffer terms, and the held node -50.6 dBc. The hold step takes the held samples to -58.1 dBc, and
that step depends on the input frequency. Fitted against the held level alone, its cubic term is
-0.037 from a clocked run at 57 MHz and -0.0027 from one at 121 MHz, against -0.023 from the
staircase. Adding rate terms fitted at 57 MHz made the prediction at 121 MHz worse (1.9 mV rms
against 1.0 mV). The model keeps the staircase pedestal. Its long records are given at tt only,
and the datasheet states this limit.

Five corners: the design missed at 125 C and at 1.62 V
------------------------------------------------------
Once the lock added ss_hot (ss, 1.62 V, 125 C, passives high) and ff_hot_1v62 (ff, 1.62 V, 125 C,
passives low), the cells of commit 24fa79a missed at both. ``signoff sim`` of each bench, core
extracted, gave sfdr 39.37 dB at ss_hot and 47.90 dB at ff_hot_1v62, acquisition 0.582 and
0.382 %, and at ff_hot_1v62 a function error of 7.94 % with a gain of 0.851. At ff_hot_1v62 the
static bench gave the switched follower an HD3 of -43.0 dBc and a gain of 0.930, because the held
node fell below the sink's compliance (held_margin_v -0.020 V). In continuous track at 121 MHz the
load node carried an HD3 of -50.05, -46.96, -53.38, -39.18 and -51.52 dBc at tt, ss_cold, ff_hot,
ss_hot and ff_hot_1v62 (the new track bench, core on its schematic).

Where the track-path distortion comes from
------------------------------------------
Trial copies of the cells of commit 24fa79a were run in track mode at 121 MHz with the core on its
schematic and the currents of the pair, tails, bleeds and cascodes saved, and parts were replaced
by ideal sources of the same current. At tt the differential pair current carries an HD3 of
-47.4 dBc, which ideal tails take to -64.3 dBc, so the tails' output conductance near their
compliance distorts the pair. With ideal tails and ideal bleeds the load still carries -51.3 dBc,
from the pair drain, where the cascode's Vgs swings with its current against the pair's output
conductance and the drain capacitance. Ideal bleeds moved to the load nodes, so that the cascode
carries the whole tail current, gave -60.0 dBc at the load and -65.4 dBc at the held node. At
ss_hot none of these reached -50 dBc. With ideal tails and bleeds the load carries -40.8 dBc, a
cascode gate 0.1 to 0.2 V below vdd from an ideal source puts the pair into triode (-27 to -34 dBc),
and a gate 0.1 to 0.3 V above vdd, which keeps the pair saturated, leaves -39 to -42 dBc. A linear
capacitor added at the pair sources costs 0.6 dB for 50 fF and 2.3 dB for 200 fF. Zeroing the
tails' drain junction areas moved tt by 8 dB, but it also moved the gain by 2 %, so that trial
changed more than the capacitance and is not read as a lever.

SFDR, attempt 4: the drop
-------------------------
The review pointed at the drop-to-swing ratio. The replica reference was set to 9, 11, 12 and 13
RL units instead of 10, which moves the drop from about 0.31 V by 31 mV a unit. The table gives
sfdr in dB (``signoff sim`` of the sfdr bench on copies of commit 24fa79a, core on its schematic,
which reads 54.42, 58.20, 39.45, 59.01 and 47.75 dB at the five corners with 10 units). The
corners after ff_hot_1v62 are points of the map at the temperature, supply and process named.

.. list-table:: Sfdr against the replica reference
   :header-rows: 1

   * - Corner
     - 9 units
     - 10 units
     - 11 units
     - 12 units
     - 13 units
   * - tt
     - 50.2
     - 54.4
     - 56.8
     - 59.6
     - 64.2
   * - ss_cold
     - 51.7
     - 58.2
     - 54.8
     - 49.9
     - 45.1
   * - ss_hot
     - 37.2
     - 39.5
     - 41.1
     - 42.2
     - 42.7
   * - ff_hot
     - 49.7
     - 59.0
     - 50.4
     - 46.7
     - 44.6
   * - ff_hot_1v62
     - 43.0
     - 47.8
     - 45.7
     - 41.4
     - 38.1
   * - tt, 125 C
     - 44.3
     - 46.8
     - 47.3
     - 47.4
     - 47.6
   * - tt, -40 C
     - 57.4
     - 68.6
     - 67.9
     - 58.1
     - 51.9
   * - tt, 1.62 V
     - 47.6
     - 50.7
     - 51.5
     - 49.5
     - 46.3
   * - tt, 1.98 V
     - 50.0
     - 53.4
     - 55.2
     - 56.9
     - 59.5
   * - ss, 27 C, passives high
     - 45.6
     - 48.7
     - 50.3
     - 51.5
     - 52.9
   * - ff, 27 C, passives low
     - 58.0
     - 65.2
     - 67.2
     - 67.5
     - 65.7

A larger drop helps at 1.8 and 1.98 V and 27 C, where tt reaches 64.2 dB at about 0.40 V, but every
corner at 1.62 V or -40 C peaks near 0.31 to 0.34 V, and ff_hot peaks sharply at 0.31 V, where the
cascode already sits at the edge of saturation at the load trough. At 0.40 V the hold cutoff at
ss_cold fell to 0.092 V. With 20 % more sink current it recovered (0.235 V at 0.37 V of drop) but
sfdr at ss_cold still fell (55.9 dB at 12 units, 49.6 dB at 13), because the held node nears the
sink's compliance at 1.62 V. The points at 125 C stay at 39 to 48 dB whatever the drop. A reference
that also held the drop at hot (a larger share of the bias unit in the reference, 39 VBE units and a
6.3 um reference sink) kept tt at 0.308 V and raised ss_hot from 0.282 to 0.295 V, but took ff_hot
to 0.339 V, past the cascode's saturation. No single drop serves the five corners, so the reference
stays at 10 units.

SFDR, attempt 5: bleeds on the load nodes
-----------------------------------------
With ideal sources, bleeds on the load nodes took the load HD3 at tt from -51.3 to -60.0 dBc (see
"Where the track-path distortion comes from"), because the cascode then carries the whole tail
current. With the 160/0.5 bleeds moved to the load nodes, the replica bleed moved with them, a
drop of 13 RL units (about 0.41 V) so that the bleed keeps some Vsd at the top of the load swing, and
80/0.15 cascodes for the larger cascode current, sfdr was 37.4, 36.2, 36.4, 23.0 and 23.0 dB
at tt, ss_cold, ss_hot, ff_hot and ff_hot_1v62 (copies of commit 24fa79a, core on its schematic).
The load gain in track fell to 0.87, 0.68 and 0.50 at tt, ss_hot and ff_hot, because the bleed's
output conductance at a few tenths of a volt of Vsd shunts RL. With 12 units and 40/0.15 cascodes
the gain was 0.42 to 0.81. A drop large enough to keep the bleed saturated at the top of the swing
puts the cascode into triode at the bottom unless its gate comes down, and at 1.62 V the pair has no
room for a lower cascode gate. Not kept.

SFDR, attempt 6: linear tails
-----------------------------
The tails distort the pair current at tt, and a resistor has no compliance edge, so each tail was
replaced by six 2.2 k res_high_po units in parallel to vss, without R_deg, and the replica tail by
the same resistance ten times over. The pair then runs near 1.1 mA with a gain of 1.06 to 1.11. Sfdr
was 47.2, 46.7, 35.4, 43.3 and 38.9 dB at tt, ss_cold, ss_hot, ff_hot and ff_hot_1v62 (copies of
commit 24fa79a, core on its schematic). The resistor tails leave the pair's own Vgs nonlinearity
less degenerated and tie the pair current to the input common mode and the threshold. Their noise
was not measured. A coordinate search over the bleed (12 to 24 fingers), R_deg (5.2 to 6.6 um units),
pair (12 to 20 fingers), cascode (3 to 6 fingers) and drop (10 or 11 units), judged on the worst
load HD3 in track at tt, ss_cold, ff_hot and ff_hot_1v62, found no point better than -47.5 dBc
against -47.0 dBc for the cells. Tails of 16/0.5, 24/1 and 32/1 units, 80/0.15 cascodes and a
12-finger pair were each worse at two corners or more. Not kept.

Track measurement hid an inverted load
--------------------------------------
The first tests of the track-mode measurement found that it gave an unsigned load gain, averaged
the load drop over points instead of time, crashed on a zero frequency and accepted time steps too
coarse for harmonics near -60 dBc. It now signs the gain from the phase of the load against the
input, weights the mean drop by time, checks its window options and needs steps of at most 1/700
of a period.

Constant-gm sinks at 125 C
--------------------------
With sinks on the constant-gm line, the pull-down depth in hold reached 1.24 to 1.59 V at ss_hot,
ff_hot and ff_hot_1v62, the sinks fell into triode in hold there, and at ff_hot_1v62 the held node
fell below the sink's compliance (held_margin_v -0.02 V, function 7.94 %). The sink line now mixes
1.55 constant-gm units with four copies of a base-emitter current of its own, so the depth stays
between 0.84 and 1.12 V at every corner. Trials on the way to it, each with ``signoff sim`` on
copies of the cells of commit 24fa79a:

- ss_cold is sensitive to the sink current. Depths of 0.83, 0.87 and 0.93 V gave acquisition of
  0.015, 0.075 and 0.150 %, and 3.6 % more current cost 0.23 dB of sfdr, so the current at ss_cold
  was kept.
- The first copy of the base-emitter current, a 20/1 follower under an 80/4 pfet diode, had 0.02 V
  of Vds at ss_cold. A 4/1 follower under an 80/2 mirror leaves 0.17 V against 0.10 V of Vdsat.
- 40/0.15 switches hurt sampling. The pull switch moved the sampled gain at tt from 0.985 to 1.000
  and acquisition at ss_hot from 0.33 to 0.47 %, and the follow switch cut nesting_fall to 22.3 ps
  and gave 0.56 % at ss_hot. Both stay at 20/0.15.
- 8/0.5 sink units dropped the follower gain at ff_hot_1v62 from 0.965 to 0.955 (function
  5.43 %). L = 2 and 4 gave only 0.969 and 0.973. The sinks stay at L = 1.
- Twice the sink width (166 units) gave 3.88 % at ff_hot_1v62 but overdamped the held node, with
  acquisition of 0.89 % at ss_hot and 0.43 % at ss_cold. Acquisition at ss_hot was 0.33, 0.09,
  0.075, 0.058, 0.33 and 0.83 % for 83, 98, 104, 110, 125 and 145 sink units, so the optimum is
  narrow. The sinks are 104 units.
- A sink switched off in hold reached 0.02 to 0.2 % at ss_hot, but needs about 3 mA of track
  current there, about 4.7 mA at ff_hot_1v62 and over 20 mW at tt. Not kept.
- An ideal 30 pF on ``bias_sink`` did not help acquisition (0.606 against 0.740 % with 83 units).

SFDR, attempt 7: a drop that falls with temperature
---------------------------------------------------
With the mixed sink line (commit 2556d80) sfdr was 57.04, 61.32, 42.33, 59.52 and 52.19 dB at tt,
ss_cold, ss_hot, ff_hot and ff_hot_1v62, and 53.85 dB worst over 16 mismatch samples at tt. The
drop still behaved as in attempt 4: 11 and 12 reference units gave 60.2 and 65.2 dB at tt but 50.4
and 47.2 dB at ff_hot. The reference now draws most of its current from the base-emitter string,
23 RL units instead of 31, with a 2/3 reference sink instead of 4.2/3, so the replica drop is
0.344 V at tt, 0.362 V at ss_cold, 0.293 V at ss_hot, 0.319 V at ff_hot and 0.317 V at
ff_hot_1v62 (``signoff sim`` of the startup bench). Sfdr is 60.51, 60.38, 43.21, 58.74 and
52.61 dB, 58.01 dB worst over the 16 mismatch samples at tt, and the model agrees within 1.18 dB
at tt. 24 units with a 2.1/3 sink gave 59.40, 63.51, 42.59, 59.06 and 51.78 dB, and 110 sink units
with 23 reference units 57.38, 63.45, 43.08, 57.54 and 51.63 dB, with more acquisition margin at
ss_hot (0.076 against 0.091 %). Kept, with 104 sink units. Sfdr still misses at ss_hot and
ff_hot_1v62, where the input buffer's load node carries -39 to -51 dBc in track.

Acquisition over the map: a shorter switched follower
-----------------------------------------------------
The map of commit 10c89bf (``make crossings``) missed acquisition at 125 C with high passives away
from the five locked corners, up to 0.49 % at sf, 1.62 V (the five corners read 0.0095 to 0.091 %).
In hold the held node slews by up to 0.8 V, and the follower's gate charge couples that slew into
the load node, which the pull-down must then settle through RL with high passives. The search
ran the sample and acquisition benches at 19 points (the five corners and 14 points of the map, 12 at
125 C and the two ss points at 27 C, with the core on its schematic) for 35 variants of the follower's length
and width, the sinks, the pull switch, the output-follower sources and an R-C across the hold
node. Only followers of L = 0.2 um or less brought every point under 0.1 %: at L = 0.3 the best
variant read 0.234 % at sf, 1.62 V, 125 C, at L = 0.25 0.174 %, at L = 0.2 0.085 %. The best
combination, 80/0.18 followers, sinks at 26 copies of the line, 40-unit output-follower sources and
15/0.15 pull switches, read 0.0013 to 0.049 % at all 19 points, with function 2.00, 2.64, 2.50,
2.75 and 4.23 % at tt, ss_cold, ss_hot, ff_hot and ff_hot_1v62. Its sfdr, on the same schematic
core, fell to 53.47, 53.84, 41.61, 55.47 and 51.46 dB, so the sfdr row would also miss at tt,
ss_cold and ff_hot, and the power at tt rose to 18.93 mW. The design reads 61.49 and 43.28 dB at
tt and ss_hot with the core on its schematic, and the 80/0.18 followers alone gave 55.96 and
42.79 dB there (``signoff sim`` of the sfdr bench with ``--schematic``, commit ba56b2d with that one
edit), so the shorter follower costs 5.5 dB at tt by itself. Which of its terms does it was not
separated. Not kept: the locked rows come first, and the acquisition misses of the map stand in the
pending list under ``crossings``.

make main failed on the drop rows of other temperatures
-------------------------------------------------------
On a clean clone of commit 8fb9f50, with an empty HOME, ``bash .ci/run`` passed and ``make main``
then drew the core, ran the sample and sfdr benches at tt, and exited 2. Every row that holds at
tt was met (sfdr 60.51 dB, function 1.68 %), but ``signoff sim`` judges each row of a bench at the
corner it runs, also the rows whose corners list leaves that corner out, and load_drop_hot
(0.29 to 0.33 V at 125 C) read 0.342 V at tt, missed. The split of the drop rows by temperature
had made ``make main`` fail.
``make main`` now runs both benches with ``scripts/crossing_runs.py`` and prints them with
``scripts/crossings.py``, which takes signoff's own verdicts and judges a row only at the corners
its configuration names, as the map does. The tool's behaviour stands in the pending list under
``main``.


Distortion budget of the five-corner cells
------------------------------------------
The row sfdr_low (sfdr at 19.53 MHz, 5/64 of the rate, at least 56 dB) misses at every corner:
53.44, 49.69, 52.04, 50.12 and 47.90 dB at tt, ss_cold, ss_hot, ff_hot and ff_hot_1v62. The
worst-case sum of the held node at the follow edge, the hold step and the output-follower term is
-47.8, -48.3, -40.6, -53.6 and -49.7 dBc at 121.09 MHz and -51.9, -48.1, -50.3, -48.2 and
-45.3 dBc at 19.53 MHz, against -58 dBc. At 121.09 MHz at tt the held node at the follow edge
(-53.3 dBc at -8 degrees) and the hold step (-57.4 dBc at 160 degrees) cancel to -60.7 dBc, and at
ss_cold (-56.9 at -70 and -54.6 at 142 degrees) to -59.7 dBc, so the met sfdr figures there rest on
a cancellation. At 19.53 MHz the two add within 11 degrees of each other at tt, ss_cold and ss_hot.
The figures come from ``make budget`` on commit 41e7d82 (the cells of dbd961f), ``tha_core``
extracted, and stand in the section "Distortion budget" of ``doc/budget.rst``. Once sfdr_low held
at tt, ``make main`` exited 2 on it (53.44 dB), a real miss that stands in the pending list.

SFDR, attempt 8: sink switches steered in saturation
----------------------------------------------------
The follow and pull switches (60/0.15 lvt) were driven from a switch rail made by a native
follower over a replica of the switch, so that the on switch steered the sink current in
saturation with its source at a fixed level. Load buckets on hold kicked the load node down at
the cut, and cross-coupled capacitors from each load to the opposite held node restored the
sampled gain. On the extracted core, with fin at 5/64 of the rate, the hold-step HD3 fell from
-58.0, -58.3 and -59.8 dBc to -78.9, -89.4 and -63.2 dBc at tt, ss_cold and ss_hot, and sfdr at
19.53 MHz rose from 53.44, 49.69, 52.04, 50.12 and 47.90 dB to 76.84, 61.21, 59.04, 57.43 and
55.43 dB at the five corners. Sfdr at 121.09 MHz fell to 51.64, 50.96, 41.98, 51.55 and 51.81 dB,
because the sampling term no longer cancelled the track term.

Three effects made it fail, and it was not kept. The old cut, whose timing followed the held
level, added about +4.6 mV/V of gain that hid the follower's gate coupling after the cut.
Without it the sampled gain fell to 0.909 to 0.937 at tt. With the gain capacitors, function
read 5.12 % at ff_hot_1v62. Acquisition lost the damping that the sink node gave the held node
through the triode switch. A 145 ohm, 0.5 pF damping network gave 0.013 % at tt but 0.435 % at
ss_hot, and the kept trial read 0.481 % at ss_cold and 0.237 % at ss_hot. The window is narrow:
in track the held trough (0.288 V at ss_cold, 0.340 V at ss_hot) leaves the switch 0.059 V and
-0.007 V of margin over its vdsat. At ss_cold the pull-down reached the switch threshold 180 ps
after the follow phase left it. Thirteen other variants of the rail, the damping and the timing
were run at tt first, and none held acquisition under 0.1 % at tt, ss_cold and ss_hot together.

The figures come from ``signoff sim`` of the sample and acquisition benches on commit c920194 and
from a copy of the sfdr bench with fin = 5*rate/64, core extracted. The trial was reverted in
26f3c2a. The gain that the old cut supplied and the damping it gave are the two things a
steering switch must bring with it.

Shared junction estimate alone broke two met rows
-------------------------------------------------
As part of attempt 9, the shared-strip junction estimate of ``doc/budget.rst`` was put on every
multi-finger device of ``tha_inbuf`` and on the replica tail (commit d98e7dd). On its own it moves
the cancellation between the track term and the sampling term. ``signoff sim`` of each bench on
d98e7dd, core extracted, ``--samples 0``, gave sfdr 54.11, 54.38, 51.91, 52.00 and 56.69 dB at tt,
ss_cold, ss_hot, ff_hot and ff_hot_1v62, against 60.51, 60.38, 43.21, 58.74 and 52.61 dB with the
unshared estimate. The model bench at tt read 64.22 dB against 54.11 dB for the transistors, so
model_agreement missed by 10.11 dB. Every row of the sample, acquisition, startup and stability
benches held at the five corners, acquisition at ss_hot went from 0.091 to 0.041 %, and
feedthrough at ss_hot and ss_cold from -65.5 and -66.2 dB to -73.5 and -73.1 dB. The branch
currents show that the estimate changes no distortion term by more than 2 dB and moves only the
angle between the pair term and the drain loss. The cells returned to the unshared estimate in
1f6102e, because the rule lands only together with the fixes of the terms.

SFDR, attempt 9: the track path's levers
----------------------------------------
The levers of the track path were tried on copies of d98e7dd with the core on its schematic and
the sampling term taken out by an ideal limiter that held the follow switches' gate to 1.0 V (a
stand-in of the trial copies only). The held node at the follow edge in clocked operation at
121.09 MHz read -52.3, -55.8, -46.5, -52.2 and -61.7 dBc at tt, ss_cold, ss_hot, ff_hot and
ff_hot_1v62 for those cells, against -49.9, -49.0, -40.4, -51.2 and -48.9 dBc with the unshared
estimate. Only ff_hot_1v62 reached -60 dBc, and there through a cancellation.

- 320/0.5 bleeds: -53.1, -55.3, -45.6, -46.7 and -51.9 dBc, and at 19.53 MHz -76.1, -64.3,
  -57.1, -61.4 and -62.1 dBc against -72.3, -65.7, -58.2, -55.1 and -50.4 dBc. The bleeds kept
  0.16 V at the ff corners, but the static cancellation moved and the one at 121 MHz at ff_hot was
  lost.
- Tails of 8/0.5 units with those bleeds, track load: -48.8, -39.5 and -46.2 dBc at tt, ss_hot
  and ff_hot.
- Tails of 24/1.5 and 32/2 units on the 16/1 line: the tail current rose and the bleeds left
  saturation, track load -35.6, -31.0 and -35.2 dBc, and -27.9, -23.9 and -28.8 dBc.
- 15 % more drop: -53.3 dBc at tt (0.387 V), -48.0 at ss_hot (0.342 V), -52.2 at ss_cold
  (0.412 V, past the hold cut-off's room). 10 % less at ff_hot: -59.6 dBc (0.277 V), but the
  bleeds kept 0.002 V and the track load at 19.53 MHz fell to -45.7 dBc. With 320/0.5 bleeds, 10
  and 15 % less gave -52.7 and -57.6 dBc at ff_hot and -52.9 and -51.3 dBc at ff_hot_1v62.
- The 70-unit tails under a 100/0.15 lvt cascode with its gate at an ideal 0.85 V gave
  -51.1 dBc at tt with the tail 0.007 V into triode, and -21.0 dBc at ss_hot. Tails of 280 units
  on a line of their own under a 160/0.15 lvt cascode, whose gate sat above the tail line by the
  line current through one res_high_po resistor, with a replica tail and cascode to match: with
  1.1 kohm the tail sat 0.024 V in triode at tt (-48.9 dBc), with 2.2 kohm tt read -38.7 dBc with
  the cascode 0.017 V above saturation, ss_hot -32.5 dBc with the cascode 0.022 V below, and
  ff_hot_1v62 -32.6 dBc with the cascode 0.139 V below. The pair sources' trough sits near 0.23 V
  at every corner, which leaves no room for two saturated devices at 125 C.

No drop reference was built, because the drop gave at most 1.5 dB at tt and ss_hot, and at ff_hot
a lower drop trades the cascode's room against the bleeds' saturation. Nothing was kept.

Static track term at the fast hot corners
-----------------------------------------
In continuous track at 19.53 MHz the load carries -53.4 and -50.6 dBc of HD3 at ff_hot and
ff_hot_1v62 against -73.9 dBc at tt (track bench copies of d98e7dd, core on its schematic, follow
gate limited to 1.0 V by an ideal limiter). Saving the channel current of every branch showed the
cause. There each tail and each drain bleed carries 13 to 15 % of the signal current through its
output conductance, with an HD3 of its own near -25 dBc, so each term sits near -40 dB against the
load current, and the two cancel in the cascode current. The corners differ mostly in current,
3.0 mA a tail and 2.4 mA a bleed at ff_hot_1v62 against 1.71 and 1.09 mA at tt, because the
constant-gm bias rises with low passives. Substitutions at ff_hot_1v62, load HD3 at 19.53 MHz
against -50.6 dBc:

- bleeds from a supply 0.3 V higher with their gate moved with it: -39.9 dBc
- pair body on its source: -40.9 dBc
- cascode gates 0.15 V above the track phase: -54.4 dBc
- 50 tail units instead of 70: -51.7 dBc, with the tail and bleed terms each down to -49 dB
- 320/0.5 bleeds: -61.8 dBc, with the terms at -41.1 and -43.2 dB, a new balance of the same
  cancellation
- 32/2 tails on a line of their own with 320/1 bleeds: -45.7 dBc, the tail's share only from
  15.0 to 13.6 %

Nothing was changed in the cells. Removing the term needs output impedance in the tails and
bleeds that the stack does not hold at 1.62 V.

Pair term at 121 MHz from the tails' gate area
----------------------------------------------
The pair current's HD3 at 121.09 MHz (-46.9 dB against the load current at tt, against -57.9 dB at
19.53 MHz) was taken apart on copies of the cells of commit a7e54ee, core on its schematic, track
bench at tt, one part replaced at a time. A tail gate line held still by an ideal low-pass, tails
without drain junctions, an ideal 815 ohm R_deg, a pair without junctions and a 0.001 ohm input
source each left it between -46.5 and -47.0 dB. Ideal tails of the same current took it to
-64.2 dB. Tails of 8/0.5 units instead of 16/1, at the same W/L on a local diode of the same
geometry, took it to -57.1 dB, against -47.7 dB for 16/1 tails on the same kind of local diode.
So the term is the tails' intrinsic charge, which follows the pair sources' swing through
1120 um2 of gate a side at L = 1 um, not their channel current or their junctions.

With the pair term down, the drain loss is left (the cascode current's HD3 against the pair's).
It read -46.0 dB with the 8/0.5 tails at a drop of 0.293 V, and bleed or pair-drain junctions at
zero, ideal bleeds or an 80/0.15 cascode moved it by 1.6 dB at most. It follows the drop and the
pair drain's own HD3: -50.7 and -51.3 dB at 0.361 and 0.396 V of drop, with the pair drain at
-31.4 and -32.2 dBc against -27.1 dBc.

SFDR, attempt 10: short tails on their own line
-----------------------------------------------
Tails of 70 units of 8/0.5, with the bias_n diode and the replica tail made 8/0.5 to match, were
run on copies of a7e54ee, core on its schematic. In track at 121.09 MHz at tt the held node read
-53.4 dBc against -50.2 dBc (drop 0.358 V against 0.342 V). The other users of bias_n stayed 16/1,
so their currents moved and the drop with them: 0.358, 0.379, 0.328, 0.317 and 0.321 V at tt,
ss_cold, ss_hot, ff_hot and ff_hot_1v62, which left the cascode 0.009 and -0.001 V from saturation
at the ff corners. Clocked, with the follow gate limited to 1.0 V in the copy, sfdr read 49.11,
45.30, 38.79, 44.37 and 39.75 dB at 121.09 MHz and 64.70, 57.13, 51.35, 51.24 and 46.60 dB at
19.53 MHz. On the real switches it read 50.24, 47.23, 40.88, 44.49 and 40.07 dB at 121.09 MHz and
50.87, 47.87, 48.60, 47.29 and 44.72 dB at 19.53 MHz. At tt the drain loss stays and the clocked
figure did not follow the track figure. At the ff corners the moved drop left the cascode at the
edge of saturation, and shorter tails have more output conductance, which carries the fast hot
term. Which of the two cost the ff corners was not separated. Not kept.

A step late in hold missed acquisition at ss_hot
------------------------------------------------
The row acquisition_late centres each full-scale step 0.2 ns before the track edge of a 2 ns hold
at 250 MS/s. On the cells of 8a6f59c, core extracted, it read 0.344 % at ss_hot against 0.1 %,
and 0.0068, 0.031, 0.023 and 0.018 % at tt, ss_cold, ff_hot and ff_hot_1v62. The acquisition row
missed nothing, because its steps come 3 ns before the track edge of a 4 ns hold.

The cause was found on trial copies of the ss_hot run, core on its schematic, where the row reads
0.332 %. A 100 ps step moves the pair's gates faster than their sources can follow, because about
0.8 pF on each source has to be charged by the tail current. The pair transistor whose gate falls
drops to 0.14 mA against the bleed's 1.3 mA, and the other surges to 4.6 mA. The first drain has
no path for the bleed's excess, since its dummy cascode cuts off, so it rises to 1.36 V, 0.42 V
above its settled level, where the bleed leaves saturation. Only the pair current less the bleed's,
the cascode's full-scale trough of about 0.13 mA, then pulls it back, so it is still 0.39 V high
at the track edge. That trough is lowest at ss_hot, 23 % of its mean against 27 to 38 % at the
other corners. The other drain falls 0.19 V below
its settled level, because its dummy cascode reaches triode against the dummy load's drop. After
the edge the first track cascode stays off and its load rises to vdd, and the other load starts
lower. Both held nodes then follow their loads, and the output is still 2.7 mV off at 1.6 ns.
Substitutions in the copy, each against 0.332 %:

- the same step 1.5 ns before the edge: 0.078 %
- an input edge of 300 ps instead of 100 ps: 0.274 %
- no junctions on the pair sources (tails and pair): 0.082 %
- an ideal clamp holding the rising drain below 0.98 V: 0.254 %
- an ideal source holding the falling drain above 0.74 V: 0.138 %
- both of these: 0.047 %
- an ideal clamp of the drain difference at 0.2 V: 0.060 % (at 0.3 V, 0.097 %)

So the fault is the large-signal excursion of both pair drains in hold, not the cascode's
small-signal drain loss. Attempts 1 to 3 were run on trial copies of the runs of 8a6f59c, core
extracted, with the added devices in the top cell and the kit's junction estimate, and were not
kept. Attempt 4 is the design.

Late step, attempt 1: transmission gate across the pair drains
--------------------------------------------------------------
A 40/0.15 nfet_01v8_lvt on ``hold`` and a 40/0.35 pfet_01v8_lvt on ``track`` joined the pair
drains in hold. acquisition_late read 0.021, 0.052, 0.062, 0.019 and 0.015 % at tt, ss_cold,
ss_hot, ff_hot and ff_hot_1v62, and acquisition 0.020, 0.038, 0.084, 0.024 and 0.011 %. But sfdr
at 121.09 MHz fell to 60.05, 60.81, 42.22, 57.66 and 51.23 dB, against 60.51, 60.38, 43.21, 58.74
and 52.61 dB, and sfdr_low read 53.91, 50.07, 51.75, 50.19 and 47.91 dB. With the core on its
schematic, the same devices held off gave 42.33 dB at ss_hot against 42.29 dB switching and
43.28 dB without them (51.52, 51.49 and 52.88 dB at ff_hot_1v62), and a linear 30 fF on each
drain gave 42.66 dB at ss_hot. The loss is therefore the
devices' capacitance on the pair drains, which adds to the drain loss at ss_hot, about 0.02 dB a
femtofarad. Not kept.

Late step, attempt 2: capacitors on the dummy nodes
---------------------------------------------------
A 1 pF capacitor from each dummy node to vdd, with nothing added on the pair drains, holds the
dummy node of the surging side up, so that its dummy cascode stays out of triode (without it that
node fell to 0.72 V against a drain at 0.60 V). acquisition_late read 0.0043,
0.0008, 0.173, 0.032 and 0.0022 %, and acquisition 0.033, 0.026, 0.013, 0.058 and 0.026 %. sfdr
read 60.48, 60.40, 43.18, 58.75 and 52.61 dB and sfdr_low 53.48, 49.67, 52.05, 50.12 and
47.90 dB. The rising drain still has no path for the bleed's excess, so ss_hot misses, and sfdr at
ss_hot is 0.03 dB lower. Not kept.

Late step, attempt 3: small equalizer with the dummy capacitors
---------------------------------------------------------------
The capacitors of attempt 2 with a single 20/0.35 pfet_01v8_lvt on ``track`` across the pair
drains. With the same capacitors, a 20/0.15 nfet on ``hold`` read 0.058 % at ss_hot and cost
more sfdr (42.92 and 52.25 dB at ss_hot and ff_hot_1v62), a 10/0.15 nfet read 0.079 % and a
10/0.35 pfet 0.087 %. acquisition_late read 0.0052, 0.0060,
0.052, 0.029 and 0.0029 %, and acquisition 0.016, 0.019, 0.013, 0.041 and 0.017 %. sfdr read
60.53, 60.36, 42.96, 58.87 and 52.32 dB and sfdr_low 53.56, 49.95, 51.88, 50.08 and 47.90 dB, so
the two listed sfdr misses are 0.25 and 0.29 dB worse. Not kept.

On the map, neither attempt 2 nor attempt 3 holds the row at the hot points with high passives.
At tt, ff and sf at 1.62 V and 125 C with high passives they left 0.24 to 0.41 % against 0.42 to
0.52 % on the unchanged cells, and there they took the acquisition row only from 0.33, 0.45 and
0.48 % to 0.25, 0.38 and 0.40 %, while at ss_hot they took it from 0.091 to 0.013 %. So at those
points the recovery from the hold is the limit, as for the acquisition row.

Late step, attempt 4: an equalizer in place of a dummy finger
-------------------------------------------------------------
Every device on the pair drains costs sfdr at ss_hot through its capacitance in track, so the
equalizer takes the place of one dummy finger a side. Each dummy cascode is 30/0.15, and one
10/0.15 nfet_01v8_lvt on ``hold`` joins the pair drains. The two sides' cascode diffusions are
drawn to meet on the axis under the equalizer's gate, so the equalizer shares each side's inner
drain strip and adds no strip. Each pair drain then carries 11.6 um2 of junction and 82 um of its
edge against 14.5 um2 and 103 um before, and 17.7 fF of extracted wiring against 20.0 fF, with
1.8 fF of it to the other drain. The 0.5 pF on each dummy node of attempt 2 stays, since 1 pF
held acquisition no better. A first drawing with the equalizer as a separate device between the
two cascode diffusions added 2.5 fF a drain and read 43.16 dB at ss_hot, and an equalizer of 7 or
8 um in it read 0.087 and 0.081 % there.

``signoff sim`` at a3e0abd, core extracted, read 0.0087, 0.021, 0.071, 0.023 and 0.0096 % for
acquisition_late and 0.0084, 0.018, 0.065, 0.029 and 0.0037 % for acquisition, at tt, ss_cold,
ss_hot, ff_hot and ff_hot_1v62. sfdr read 60.59, 60.28, 43.30, 58.75 and 52.73 dB and sfdr_low
53.44, 49.65, 52.03, 50.14 and 47.89 dB. At ss_hot a step centred 0.3 to 1.5 ns before the track
edge reads 0.044 to 0.050 %, one centred 0.15 ns before 0.106 % and one 0.1 ns before 0.193 %.
The equalizer lowers the hold level of the pair drains by 21 mV at ss_hot, but raises the lowest
pair Vds in hold at 121.09 MHz from 0.243 to 0.248 V (0.228 V in track), and at tt it makes the
input current at 121.09 MHz 2.6 % lower in hold than in track. Kept.

A step at the track edge missed acquisition at ss_hot
-----------------------------------------------------
The row acquisition_edge runs the acquisition_late deck with each 100 ps step centred 0.1 ns
before the track edge, so that it ends 50 ps before the clock input's mid-ramp. On the cells of
a55b5b7, core extracted, ``signoff sim`` read 0.193 % (rising step) and 0.191 % (falling) at
ss_hot, and 0.0062, 0.0095, 0.023 and 0.011 % at tt, ss_cold, ff_hot and ff_hot_1v62. At ss_hot
the pair sources are still slewing at the clock edge, so the pair drains are still being thrown
apart when ``hold`` falls, about 0.13 ns after the edge, and the equalizer turns off. drain_p is
0.15 V above its settled level 0.2 ns after the edge and 0.10 V at 0.4 ns. Its track cascode is
then cut off, load_p rises up to 0.10 V above its settled level, and held_p follows it to 43 mV
above its settled level at 0.8 ns, from where only the sink pulls it back.

Substitutions in trial copies of the ss_hot run, core extracted, each against 0.193 %:

- tails without drain junctions: 0.053 %
- tails and pair sources without junctions: 0.047 %
- the equalizer 40 um wide: 0.120 %
- its gate driven to 2.2 V in hold by an ideal source: 0.073 %
- its gate on an ideal copy of ``hold`` delayed by 50, 100, 150, 200 and 300 ps: 0.118, 0.058,
  0.019, 0.014 and 0.075 %; for a step 1 ns before the edge the same delays read 0.046 % (none),
  0.016, 0.0035, 0.022 and 0.071 %, and at tt, ss_cold, ff_hot and ff_hot_1v62 delays of 100 and
  200 ps kept both steps at or below 0.024 %

So the drains must stay joined until the pair sources have caught up with the step, which at
ss_hot is about 0.1 to 0.2 ns into track. The junctions of the pair sources set how long that is,
but they also set the pair term of sfdr, whose cancellation holds the met sfdr figures (the shared
junction estimate of attempt 9 moved sfdr at tt from 60.51 to 54.11 dB), so they were not the
lever. Attempt 6 is the design.

Late step, attempt 5: an equalize phase from clk
-------------------------------------------------
The equalizer's gate moved from ``hold`` to ``equalize``, a fifth output of ``tha_clkgen``: three
inverters from ``clk`` whose second stage pulled up through a 0.5/0.15 pfet and whose first stage
through a 0.42/0.3 pfet, so that ``equalize`` fell 0.22 ns after ``hold`` at ss_hot (clkgen bench)
and rose 78 to 137 ps after ``track`` fell at the sampling edge. The drawn core gave the
equalizer's gate a contact of its own below the hold bar, the pin ``equalize``. ``signoff run
signoff/tha.toml`` at d6b0780, core extracted, read 0.013, 0.015, 0.017, 0.021 and 0.0067 % for
acquisition_edge at tt, ss_cold, ss_hot, ff_hot and ff_hot_1v62, and at ss_hot a step centred
0.05 ns before the edge, which ends at the clock's mid-ramp, read 0.071 %. But ``make crossings``
in a clean clone of d6b0780 made listed misses worse at 1.98 V and 125 C with high passives, by
up to 12 % (acquisition_late at sf, 0.1399 to 0.1567 %; acquisition there 0.1534 to 0.1669 %),
and cascode_current at 125 C with low passives by 0.19 to 0.49 points and tail_compliance for fs
by 0.37 and 0.47 mV. In trial copies of the old cells with the gate on an ideally delayed copy of
``hold``, acquisition_late at sf, 1.98 V, 125 C, high passives read 0.140, 0.148, 0.156, 0.165 and
0.176 % for delays of 0, 50, 100, 150 and 200 ps, so any lag costs acquisition where the recovery
from the hold is the limit. The new first stage's load on ``clk`` also moved sfdr_low at ff_hot
from 50.14 to 50.05 dB with the equalizer still on ``hold``. Not kept.

Late step, attempt 6: equalize from hold
----------------------------------------
``equalize`` now follows ``hold`` through two inverters, so ``clk`` carries no new load. The first
pulls down through a 0.42/0.3 nfet, so ``equalize`` rises 0.12 to 0.23 ns after ``track`` falls
(row equalize_nesting), and pulls up through a pfet whose width sets the lag of the fall. In the
clkgen bench and the map's runs, on trial copies of 7fb274c's cells with only that width changed:

- 0.7 um: lag 0.21 ns at ss_hot; acquisition_late at sf, 1.98 V, 125 C, high passives
  0.1599 % (14 % worse than before attempt 5)
- 1.0 um: lag 0.18 ns; 0.1552 % (11 % worse)
- 1.2 um: lag 0.16 ns at ss_hot; 0.1537 % (9.9 % worse); a step ending at the mid-ramp at ss_hot 0.103 %
- 1.5 um, the cells' own: lag 0.14 ns at ss_hot and 0.15 ns at ss_cold, 0.08 to 0.11 ns at 1.98 V;
  0.1518 % (8.5 % worse)

A pull-up through a diode-connected pfet in series, to make the lag fall faster with the supply,
gave 0.20 ns at ss_hot and 0.10 to 0.11 ns at 1.98 V with 12 um devices, but at ss_cold, where two
thresholds leave almost no drive at 1.62 V and -40 C, ``equalize`` did not fall within the track
phase, and with 20 um devices it fell 1.7 ns after ``hold``. The design takes 1.5 um.

``signoff run signoff/tha.toml`` on a copy with these devices, core extracted, read 0.012, 0.013,
0.047, 0.020 and 0.0070 % for acquisition_edge, 0.012, 0.020, 0.0045, 0.022 and 0.0067 % for
acquisition_late and 0.010, 0.0023, 0.027, 0.027 and 0.0011 % for acquisition, at tt, ss_cold,
ss_hot, ff_hot and ff_hot_1v62. sfdr read 60.60, 60.39, 43.31, 58.76 and 52.72 dB and sfdr_low
53.35, 49.71, 52.03, 50.12 and 47.89 dB, against 60.59, 60.28, 43.30, 58.75 and 52.73 dB and
53.44, 49.65, 52.03, 50.14 and 47.89 dB before attempt 5. At ss_hot a step centred 0.15, 0.3, 0.5,
1 and 1.5 ns before the edge reads 0.016, 0.0029, 0.0074, 0.012 and 0.013 % (``signoff sim --at
lead=...``), one centred 0.08 and 0.07 ns before, which ends 30 and 20 ps before the clock's
mid-ramp, 0.069 and 0.084 %, and one that ends 10 ps before or at the mid-ramp 0.101 and 0.121 %.
The other four corners read at most 0.020 % for a step ending at the mid-ramp. With clock ramps of
300 ps instead of 100 ps, the step centred 0.1 ns before the edge reads 0.066 % at ss_hot (trial
copy of the deck). ``make crossings`` in a clean clone of 7fb274c, against the map of a3e0abd:
acquisition_late at 1.98 V and 125 C with high passives 7.3 to 8.6 % worse for tt, ff and sf
(0.1394 to 0.1496, 0.1392 to 0.1501 and 0.1399 to 0.1520 %) and acquisition there up to 5.9 %
worse, but both 2 to 11 % better at 1.62 V; the cascode_current misses 0.17 to 0.26 points and the
tail_compliance misses 0.37 and 0.50 mV deeper (1.7 to 2.4 % and 6.9 and 7.6 % of the figures);
sfdr 0.13 dB lower at most and sfdr_low 0.04 dB lower at most, with sfdr at ff, 1.98 V, -40 C
falling from 56.09 to 55.97 dB, a new miss. Kept, as no listed figure moved by more than a tenth of
itself.
