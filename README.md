# tha: track-and-hold front end on SKY130

`tha` is a fully differential track-and-hold for the supply-telemetry ADC of an inference
accelerator. It samples 0.8 Vpp differential at 250 MS/s from a 1.62 to 1.98 V rail and drives a 0.3
pF ADC sampler on each output. The input buffer is a source-degenerated nfet pair whose cascodes
steer its current into the real loads while tracking and into matched dummy loads while holding, so
the input sees nearly one load in both phases. In hold and for the first 0.1 ns or so of track an
equalizer also joins the two pair drains, so that a fast input step late in hold leaves them
settled when it lets go. Each side then has a
switched source follower (nfet_01v8_lvt in its own deep n-well, body on source) that charges a MIM
hold capacitor, and a pfet_01v8_lvt follower that shifts the held level back up. A constant-gm bias
with start-up feeds every block. The tails and the switched sinks have separate, decoupled bias
lines. The sink line adds a base-emitter current to the constant-gm unit, so that the hold pull-down
depth changes little from -40 to 125 C. A replica loop sets the drain bleeds so that the load drop
follows a reference that falls with temperature, about 0.36 V at -40 C, 0.34 V at 27 C and 0.29 to
0.32 V at 125 C, because the cascode's threshold, which bounds the drop, falls at hot. The cascodes
with their equalizer, the switched followers and the hold capacitors form the drawn core
(`tha_core`), which every sign-off run simulates as extracted.

```
 in_p ─┐  tha_inbuf                tha_core (drawn)                            tha_outbuf
 in_n ─┴─ pair + R_deg ──drain──► steering cascodes ─► load (RL) ─┐
          tails, bleeds             │ hold: dummy (Rd), drain      ▼
          RL, Rd loads, C on Rd     │ equalizer     switched follower (DNW) ──held──► pfet follower ─► out_p, out_n
                                    └ C_H (MIM, 0.89 pF a side) on held                   (0.3 pF each)
                          tha_sink: sink current, follow → held, pulldown → load
 clk ─► tha_clkgen ─► track, hold, follow, pulldown, equalize
        tha_bias ─► bias_n (tails), bias_sink (sinks), bias_p, bias_bleed (replica loop)
```

There is no logic in this macro, so it has no OpenROAD flow and no logic fault.

## Results

Every figure below comes from the whole run of `bash .ci/run` on a clean clone of commit e5bcd34,
listed under "Run record". The datasheet, `doc/datasheet.rst`, gives the same rows with their source,
the power at each corner, the model and its long records. Every row simulates the whole macro with
`tha_core` drawn and extracted and every other block on its schematic, and the model rows come
from the model fitted to those simulations. A row marked pending stands in `signoff/pending` with
its reason. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high), ss_hot
(ss, 1.62 V, 125 C, passives high), ff_hot (ff, 1.98 V, 125 C, passives low) and ff_hot_1v62 (ff,
1.62 V, 125 C, passives low).

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | status |
|---|---|---|---|---|---|---|---|
| function_typical: worst held sample error | at most 5 % of full scale | 1.68 | | | | | met |
| function: the same at every corner | at most 5 % of full scale | 1.68 | 2.29 | 2.22 | 2.70 | 4.26 | met |
| sfdr at 121.09 MHz | at least 56 dB | 60.60 | 60.39 | 43.31 | 58.76 | 52.72 | pending (ss_hot, ff_hot_1v62) |
| sfdr_low at 19.53 MHz (project row) | at least 56 dB | 53.35 | 49.71 | 52.03 | 50.12 | 47.89 | pending |
| sfdr_mismatch, 16 samples at tt | at least 56 dB | 58.05 (worst), 64.34 (best) | | | | | met |
| sfdr_stretch at tt | at least 62 dB | 60.60 | | | | | missed (stretch, gates nothing) |
| feedthrough at 120 MHz, clock stopped in hold | at most -50 dB | -78.02 | -66.48 | -65.86 | -84.80 | -82.41 | met |
| acquisition, 1.6 ns after the track edge | at most 0.1 % of step | 0.0104 | 0.0023 | 0.0272 | 0.0273 | 0.0011 | met |
| acquisition_late, the same for a step 0.2 ns before the track edge of a 2 ns hold (project row) | at most 0.1 % of step | 0.0116 | 0.0200 | 0.0045 | 0.0216 | 0.0067 | met |
| acquisition_edge, the same for a step 0.1 ns before the track edge (project row) | at most 0.1 % of step | 0.0119 | 0.0130 | 0.0472 | 0.0202 | 0.0070 | met |
| noise, differential, 2kT/C plus track .noise (an estimate) | at most 250 uV rms | 660.5 | | | | | pending, out of reach |
| power at 250 MS/s | at most 20 mW | 16.81 | | | | | met |
| startup, bias unit current 2 us after a 1 us ramp of the whole macro | at least 5 uA | 25.1 | 15.7 | 25.6 | 45.7 | 44.1 | met |
| stability of the replica loop, phase margin | at least 60 degrees | 65.3 | 71.7 | 66.9 | 62.4 | 63.7 | met |
| model_agreement: model SFDR against the transistors at 121.09 MHz | at most 3 dB | 1.03 (model 59.57, transistors 60.60; at 19.53 MHz 53.33 against 53.35) | | | | | met |
| replica_drop, at 27 C (project row) | 0.31 to 0.37 V | 0.344 | | | | | met |
| replica_drop_cold, at -40 C (project row) | 0.33 to 0.39 V | | 0.362 | | | | met |
| replica_drop_hot, at 125 C (project row) | 0.27 to 0.33 V | | | 0.293 | 0.319 | 0.317 | met |
| load_drop, mean RL drop of the real loads at 27 C (project row) | 0.31 to 0.37 V | 0.342 | | | | | met |
| load_drop_cold, at -40 C (project row) | 0.33 to 0.39 V | | 0.364 | | | | met |
| load_drop_hot, at 125 C (project row) | 0.29 to 0.33 V | | | 0.302 | 0.304 | 0.306 | met |
| tail_compliance (project row) | at least 0 V | 0.120 | 0.135 | 0.088 | 0.050 | 0.051 | met |
| bleed_saturation, drain bleeds above their saturation voltage in track (project row) | at least 0 V | 0.412 | 0.645 | 0.285 | 0.025 | 0.022 | met |
| cascode_current, lowest against mean (project row) | at least 15 % | 33.5 | 37.7 | 22.2 | 26.8 | 27.8 | met |
| hold_cutoff, follower threshold less its largest hold Vgs (project row) | at least 0.1 V | 0.178 | 0.133 | 0.166 | 0.265 | 0.227 | met |
| output_headroom (project row) | at least 0 V | 0.403 | 0.261 | 0.409 | 0.573 | 0.555 | met |
| output_flatness, output follower gain over the swing (project row) | at most 2 % | 0.66 | 0.53 | 0.63 | 0.59 | 0.86 | met |
| bias_settling, slowest bias line after the ramp (project row) | at most 1500 ns | 679 | 1108 | 904 | 465 | 619 | met |
| nesting_fall, follow ahead of track (project row) | at least 15 ps | 30.2 | 46.3 | 40.5 | 27.1 | 31.2 | met |
| nesting_rise, follow after track (project row) | at least 15 ps | 37.2 | 45.2 | 52.5 | 34.2 | 38.6 | met |
| equalize_nesting, equalize rises after track falls (project row) | at least 15 ps | 142.5 | 188.6 | 225.9 | 122.6 | 154.1 | met |
| shifter_gain, output follower gain in the model (project row) | at least 0.9 | 0.920 | | | | | met |

The function rows use the sample bench's tone, 3/32 of the rate (23.44 MHz), and compare each held
sample with the input at the falling edge of `clk`.

The sample bench prints the power at every corner: 16.81, 10.18, 14.32, 30.91 and 23.9 mW at tt,
ss_cold, ss_hot, ff_hot and ff_hot_1v62. The power row holds it at tt only.

`signoff run signoff/tha.toml` ends in `SIGNOFF OPEN`, because sfdr, sfdr_low and noise stand in
the pending list. `signoff run signoff/tha_core.toml` ends in `SIGNOFF PASS`. The planted circuit
faults are caught by their rows: uncrossed pair drains by function_typical (99.05 % of full scale),
and the output followers' n-wells on vdd by shifter_gain, whose model fit reads 0.815. The planted
layout fault (followers without their deep n-well) is caught by LVS, which finds held_p and held_n
shorted to vss through the substrate.

The sfdr figure is the sum of several distortion terms, and the distortion budget of
`doc/budget.rst` (`make budget`) measures each alone, with its phase, at the five corners and at
121.09 and 19.53 MHz. It splits each held sample into the held node at the follow edge, the hold
step that follows and the output follower's part. Their worst-case sum, which bounds the output's
third harmonic at any phase, is -40.7 to -53.6 dBc at 121.09 MHz and -45.3 to -51.8 dBc at
19.53 MHz, against the -58 dBc that the rows need with margin. The met sfdr figures at tt, ss_cold
and ff_hot therefore rest on a cancellation. At 121.09 MHz at tt the held node at the follow edge
(-53.3 dBc) and the hold step (-57.3 dBc) lie 168 degrees apart and cancel to -60.8 dBc, while at
19.53 MHz the two add, so sfdr_low misses at every corner. The budget names each term's cause,
found by substitution in trial copies of the cells:

| term | cause |
|---|---|
| sampling | the follow switch conducts in triode from the held level, and the pull-down starts before it opens |
| pair term at 121 MHz | the tails' intrinsic charge on the pair sources, which carry the input swing |
| drain loss | the cascode's Vgs against its current, loading the pair-drain capacitance |
| fast hot static term | the tails' and bleeds' output conductance at the high constant-gm currents of low passives at 125 C |
| output follower | -63 dBc or lower, not a limit |

Ten sfdr attempts are recorded in `doc/failures.rst`. Attempts 8 to 10 each took one term down
and left or exposed another. Sink switches steered in saturation took sfdr at 19.53 MHz to 76.84,
61.21, 59.04, 57.43 and 55.43 dB, but sfdr at 121.09 MHz fell to 51.64 dB at tt without the
cancellation, and the trial lost gain and acquisition. The shared junction estimate and the track
path's levers moved a cancellation (tt fell to 54.11 dB), and short tails, which take the pair term
down by 9 dB in track, did not improve clocked operation. No attempt kept every met row, so the
cells are those of the five-corner design, with only the pair-drain equalizer of the late step
and its equalize phase added since. At ss_hot every track term is at its largest, because
slow transistors at 125 C run the cascode's trough lowest with the least room in the stack. The
map of `doc/crossings.rst` shows the same over the whole range: sfdr misses at 43 of 50 points,
sfdr_low at 39, and no point meets both.

A step may come anywhere in the hold phase. The row acquisition_late centres the acquisition
row's steps 0.2 ns before the track edge of a 2 ns hold at 250 MS/s. While the pair sources slew
behind a 100 ps full-scale step, the pair current on one side falls below its bleed's and on the
other surges, so the pair drains are thrown apart, by 0.42 V up and 0.19 V down at ss_hot. An
equalizer pulls them together in hold, and 0.5 pF on each dummy node keeps the surging side's
dummy cascode out of triode. The equalizer takes the place of one dummy finger a side and shares
the inner drain strips on the axis, because every femtofarad on the pair drains in track costs
about 0.02 dB of sfdr at ss_hot (`doc/failures.rst`, attempts 1 to 4 of the late step). A step
that ends just before the track edge is still throwing the drains apart when hold falls, so the
equalizer's gate is a phase of its own, `equalize`, which follows `hold` through two inverters and
lets go 0.09 to 0.15 ns after it. The row acquisition_edge centres the steps 0.1 ns before the
track edge, so that they end 50 ps before the clock's mid-ramp. A longer lag holds steps nearer
the edge but costs acquisition at 1.98 V and 125 C with high passives, where the recovery from the
hold is the limit (attempts 5 and 6). So the acquisition row is missed at ss_hot for a full-scale
step that ends 10 ps or less before the mid-ramp of `clk`: 0.101 % for one that ends 10 ps before
it and 0.121 % for one that ends at it (`signoff sim` of the acquisition_late bench with
`--at lead=0.06n` and `0.05n` at 7fb274c, core extracted).

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient, so the bench adds 2kT/C of the simulated hold capacitors to the track path's .noise
output integrated from 10 kHz to 10 GHz, with the bench's 50 ohm sources included. The row stands
as out of reach after three recorded attempts (`doc/attempts/noise_1.rst` to `noise_3.rst`). The
resistors RL and R_deg alone give about 175 uV over the 1.08 GHz noise bandwidth that acquisition
allows, and meeting 250 uV would take every signal-path current scaled by at least 10.3, about
175 mW against the 20 mW of the power row.

The map of `doc/crossings.rst` runs the sample, acquisition, acquisition_late, sfdr (at both
tones), startup, stability, clkgen, feedthrough and static benches at 50 points of process (ss, tt,
ff, sf, fs), temperature (-40, 27, 125 C), supply (1.62, 1.98 V) and passives. Besides the two sfdr
rows, acquisition misses at 9 points, at 125 C with high passives and for ss at 1.98 V and 27 C,
up to 0.452 % (sf, 1.62 V, 125 C, high passives), acquisition_late at 8 of the same points and
acquisition_edge at 9. With low passives at 125 C slow and fs transistors leave the tails at the
edge of saturation (cascode_current down to 7.6 %, function 5.11 % at one point). Each miss stands
in the pending list under `crossings`.

## Ports

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, one rail |
| `clk` | input | CMOS clock, high tracks, the falling edge samples |
| `in_p`, `in_n` | input | 0.8 Vpp differential full scale about a 1.10 V common mode, from 50 ohm a side |
| `out_p`, `out_n` | output | held signal, each side loaded by 0.3 pF |

## Drawn core

The core (`tha_core`) is drawn by `layout/tha_core.py` with klayout.db, on the kit's layers. The
device sizes are named at the top of that script, so a change of size is one edit there and one
in `cells/tha_core.spice`. Each side's four track and three dummy cascode fingers share one
diffusion, paired about each load and dummy strip. The two sides' diffusions meet on the axis under
the gate of the pair-drain equalizer, which shares each side's inner drain strip and so adds no
junction to the pair drains. Its gate runs down past the hold bar to a contact of its own, the pin
`equalize`. Each follower sits in its own deep n-well, with its p-well
tapped to its source (the held node) and an n-well ring tied to vdd. The four hold units of each
side form a common centroid, ABBA down the left column and BAAB down the right, with a column of
dummy units tied to vss at each end. The two sides are mirrored about the vertical axis, except
the met5 links that cross the array, which run over the second row for `held_p` and over the
third for `held_n`. The dummy-load wiring stays at the cascodes, well away from every held-node
wire, so it needs no crossing. `signoff/tha.toml` names the layout, so every row of the macro simulates the extracted
core, and `signoff/tha_core.toml` signs the core off on its own.

![Drawn core](doc/tha_core.png)

The picture is made by `scripts/layout_png.py` (`make layout-png`). The ports are labelled on
these metals:

| port | metal |
|---|---|
| `vdd` | met2 |
| `vss` | met3, the hold capacitors' bottom plate |
| `track`, `hold`, `equalize` | met1 |
| `drain_p`, `drain_n`, `load_p`, `load_n`, `dummy_p`, `dummy_n` | met2 |
| `held_p`, `held_n` | met4 |

The figures below come from the same run of `bash .ci/run`, whose `signoff run
signoff/tha_core.toml` ended with `SIGNOFF PASS`.

| figure | value |
|---|---|
| area (`tha_core.area_um2`) | 3876.7 um2, 49.6 by 78.2 um |
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 22 devices and 13 nets match uniquely |
| extracted wiring capacitance (`tha_core.wiring_fF`) | 194.0 fF |
| coupling from `dummy_p` or `dummy_n` to `held_p` or `held_n`, each of the four pairs | 0 fF (limit 1 fF) |
| feedthrough at tt, ss_cold, ss_hot, ff_hot, ff_hot_1v62, other blocks on their schematics | -78.01, -66.48, -65.86, -84.79, -82.41 dB (limit -50 dB) |
| planted layout fault (followers without their deep n-well) | caught by LVS: held_p and held_n shorted to vss through the substrate |

The extraction holds no capacitor at all between a dummy node and a held node, so each coupling
figure is 0. You can print the four figures with `make coupling`, which fails above 1 fF. The
extraction gives each follower's p-well only an area capacitance of 120 aF/um2 to its deep
n-well, with no sidewall, so `cells/tha.spice` keeps the rest of the kit's junction capacitance,
23 fF a side, as an estimate.

## Model

`model/tha.sv` is a real-number SystemVerilog model of the macro (one module, `input real` and
`output real` ports, Icarus with `-g2012`). It carries the input buffer as an odd polynomial of
the input with rate and curvature terms, each switched follower and output follower as an odd
polynomial, the track and output poles, the pedestal as a polynomial of the held value, the hold
feedthrough, the gain and offset, and the sampled noise as a seeded Gaussian of the .noise
estimate. The command bench `model` of `signoff/tha.toml` fits every parameter to block
simulations of the corner it runs at (track-mode runs at 31.25 and 62.5 MHz, a static sweep with
the track AC response, a clocked pedestal staircase, the feedthrough bench and the noise bench),
runs the model in Icarus at 121.09 MHz and runs the transistor SFDR deck itself, then prints the
difference (`sfdr_error_db`) and every parameter. It also runs the model at 19.53 MHz, the tone of
the row sfdr_low, and prints it as `model_low_sfdr_db`. The buffer's terms come from the track-mode
runs and not from its static transfer, because the buffer's distortion at 121 MHz is dynamic
(see `doc/failures.rst`). `make records` fits the model at one corner and runs the records that
are too long for CI, which the datasheet gives.

## Using it

You need ngspice, Icarus Verilog (`iverilog` and `vvp`, for the model bench), Python 3 with numpy
and pytest, the SKY130 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command (`signoff help`). `make plots` also needs matplotlib.
`signoff` judges every row of the specification from the benches in `benches/`, and only a run
whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, from a clone of the project, two commands set it up and run it:

```sh
bash .ci/run   # installs what it uses, draws the core, runs the tests and both sign-offs
make main      # the main job: the sample and SFDR benches at tt on the drawn core
```

The first is the test command of CI, `make check`, with its set-up. It ends with the last line
of each sign-off, and it exits 0 when every row that fails stands in `signoff/pending`. The
second prints the held-sample and SFDR rows at tt, and exits 2 if a row that holds at tt misses.
Today it exits 2, because sfdr_low, which holds at every corner, misses at tt (53.35 dB).
`signoff sim` itself also fails a bench on rows that hold at other corners only, such as the
125 C drop row at tt, so `make main` reads its verdicts through the map's scripts (the `main`
entry of the pending list).

| command | what it does |
|---|---|
| `make main` | draws the core, then runs the sample and SFDR benches at the typical corner with `signoff sim` and prints their rows with signoff's verdicts; it fails if a row that holds at tt misses or a run fails (see `main` in the pending list) |
| `make check` | runs the measurement tests, then the whole sign-off (the test command of CI) |
| `make times` | prints the analysis time of each bench from the last sign-off run |
| `make layout` | draws the core into `build/gds/tha_core.gds` |
| `make extract` | draws and extracts the core into `build/extracted/tha_core.spice` |
| `make coupling` | prints the dummy-to-held coupling of the extracted core, and fails above 1 fF |
| `make layout-png` | redraws `doc/tha_core.png` from the layout |
| `make records` | fits the model at tt (or `CORNER=...`) and runs its long records into `build/records/CORNER/`: SFDR against input frequency from 10.7 to 124 MHz and against amplitude from -20 dBFS to full scale, and a 4096-point spectrum, outside CI (about 7 minutes) |
| `make plots` | draws the datasheet's plots into `doc/` from the tt waveforms of the last `signoff run signoff/tha.toml` and from the model's `build/records/tt/sfdr_frequency.csv`, outside CI, and prints each caption with the run that made it |
| `make results RUN="..."` | writes `doc/results.rst` for the datasheet from the last whole sign-off run of both configurations, outside CI. It gives every row with its source and status, the power at each corner, the core's area and wiring and both verdicts, and `RUN` names the run (for example "bash .ci/run on a clean clone of commit abc1234") |
| `make powerup` | ramps the whole macro's supply with the clock running at the five sign-off corners, and prints the bias current and operating levels 2 us after the ramp with each run's analysis time (about 2 CPU minutes a corner, outside CI) |
| `make crossings` | runs the map of `benches/crossings.toml` outside CI: the startup, stability, clkgen, sample, acquisition, acquisition_late (at both step times) and sfdr benches (the last at both tones) at 50 points (ss, tt, ff, sf and fs at -40, 27 and 125 C and 1.62 and 1.98 V, with high, low and nominal passives at 125 C), `JOBS` at a time (two unless given), and prints a table of its rows, recorded in `doc/crossings.rst` (11.4 minutes of wall time with `JOBS=7` on 8 cores); `BENCHES="feedthrough static" CROSSING_RUNS=build/crossings_extra` runs the second pass of the record |
| `make budget` | runs the sfdr and track benches at 121.09 and 19.53 MHz at the five corners, `JOBS` at a time (two unless given), core extracted and no mismatch, prints the distortion budget of `doc/budget.rst` and writes it to `build/budget/table.rst`; it fails on a failed run or a missing figure, outside CI (about 8 minutes with two jobs) |
| `make crossing-map` | regenerates `benches/crossings.toml` from `scripts/map_corners.py` |

`bash .ci/run` installs what the run needs, draws the core and calls `make check`, which signs
off both `signoff/tha.toml` and `signoff/tha_core.toml`.

## Files

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `tha.spice` connects them and carries the wire-load estimates |
| `layout/` | the klayout.db script that draws the core |
| `benches/` | one ngspice deck a specification row, the late-step acquisition deck, plus the clock generator's block bench, the whole-macro power-up bench, the static-transfer sweep, the track-mode bench (clock held high at 121.09 MHz, or 19.53 MHz for the budget, HD3 with its phase at the load, pair drain, held node and output, and each device's margin), and `crossings.toml`, generated by `scripts/map_corners.py`, which adds the map's points for `make crossings` |
| `model/` | the real-number model and its testbench, the block decks that its fit simulates, and the fit, run and long-record code |
| `analysis/` | held-sample, spectrum, single-bin DFT, settling, noise-budget, static-transfer, coupling and sampled-split measurements (numpy) |
| `scripts/` | the bench-time, layout-picture, crossing-table, distortion-budget, datasheet-plot and results-table scripts |
| `tests/` | tests of the measurements, their generated cases and the planted faults |
| `signoff/` | the locked limits, the configurations of the macro and of the drawn core, and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the record of design failures, the level and distortion budget over the five corners (`budget.rst`), the three recorded noise attempts (`attempts/`), the crossing map and the picture of the drawn core |

## Run record

The figures above and the times below are from `bash .ci/run` on a clean clone of commit e5bcd34
(`git clone . /tmp/clean`), run on 2026-12-22 with an empty HOME on a machine with 8 cores. With
no copy of the shared lock beside that clone, both sign-offs listed their lock check as not
applicable, and the lock was compared separately with `signoff lock` in the working tree (`LOCK
PASS`). Only the generated results table and this record changed after the run. The whole CI run
(drawing the core, 523 tests, both sign-offs and their three planted faults) took 5 minutes
18 seconds of wall time and 22.4 CPU minutes, against the 30-minute aim. Every figure of both
sign-offs is the same as in the run of commit a5af974, in whose clone the plots and the model's
long records were made. `make times` printed the analysis time of each bench of the macro's
sign-off:

| bench | runs | CPU minutes in all | longest run, minutes |
|---|---|---|---|
| acquisition | 5 | 0.3 | 0.07 |
| acquisition_late | 10 | 0.9 | 0.12 |
| feedthrough | 5 | 0.3 | 0.07 |
| model | 6 | 1.1 | 0.42 |
| noise | 1 | 0.0 | 0.00 |
| sample | 5 | 1.3 | 0.28 |
| sfdr | 26 | 11.1 | 0.50 |
| stability | 5 | 0.0 | 0.00 |
| startup | 5 | 0.1 | 0.03 |
| static | 5 | 0.8 | 0.29 |
| all | 73 | 16.0 | |

The sfdr bench runs 26 times: five corners at 121.09 MHz, five at 19.53 MHz for the row sfdr_low,
and 16 mismatch samples at tt. The model bench runs at tt only, where its rows are judged, and its
six counted runs are the decks it simulates for the fit and the transistor SFDR. The two planted
circuit faults rerun the benches of their rows at tt, the sample bench and the model bench, which
took 120 s of the sign-off. The core's own sign-off (DRC, LVS, extraction, the feedthrough bench at
five corners and its planted fault) took under half a minute.
