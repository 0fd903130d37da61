tha track-and-hold datasheet
============================

``tha`` is a fully differential track-and-hold on SKY130 for the supply-telemetry ADC of an
inference accelerator. It samples a 0.8 V peak-to-peak differential input at 250 MS/s from one
1.62 to 1.98 V rail and drives the ADC's sampler, 0.3 pF on each output. While ``clk`` is high the
outputs track the input, and the falling edge of ``clk`` samples it.

Using the macro
---------------

You place the macro as the subcircuit ``tha`` in ``cells/tha.spice``. It connects six blocks, each
in its own file in ``cells/``, and you instantiate it as the benches do::

   xdut vdd 0 clk in_p in_n out_p out_n tha

The input buffer (``tha_inbuf``) is a source-degenerated nfet pair. While tracking, its cascodes
steer the pair current into the real loads, and while holding they steer it into matched dummy
loads, so the input sees nearly the same load in both phases. In hold and for the first 0.1 ns or
so of track an equalizer also joins the two pair drains, so that a full-scale step late in hold
leaves them settled when it lets go. Each
side then has a switched source follower, an nfet_01v8_lvt in its own deep n-well with its body on
its source, that charges a MIM hold capacitor of 0.89 pF. In hold, a clocked pull-down takes the
follower's gate below cut-off. A pfet_01v8_lvt follower on each side (``tha_outbuf``) shifts the
held level back up to drive the output. A constant-gm bias with its own start-up (``tha_bias``)
feeds every block. The sinks' line adds a base-emitter current to the constant-gm unit, so that the
pull-down depth changes little with temperature. The clock generator (``tha_clkgen``) makes the
internal track, hold, follow, pulldown and equalize phases from ``clk``.

The steering cascodes with their equalizer, the switched followers and the hold capacitors form the
drawn core (``tha_core``), which ``make layout`` draws into ``build/gds/tha_core.gds``. The other
blocks are schematics so far, and ``cells/tha.spice`` carries estimated wire loads for them. Every
sign-off run simulates ``tha_core`` as extracted and the other blocks on their schematics.

The macro contains no logic, so it has no OpenROAD flow and no logic fault.

Block diagram
-------------

::

    in_p ─┐  tha_inbuf                tha_core (drawn)                            tha_outbuf
    in_n ─┴─ pair + R_deg ──drain──► steering cascodes ─► load (RL) ─┐
             tails, bleeds             │ hold: dummy (Rd), drain      ▼
             RL, Rd loads, C on Rd     │ equalizer     switched follower (DNW) ──held──► pfet follower ─► out_p, out_n
                                       └ C_H (MIM, 0.89 pF a side) on held                   (0.3 pF each)
                             tha_sink: sink current, follow → held, pulldown → load
    clk ─► tha_clkgen ─► track, hold, follow, pulldown, equalize
           tha_bias ─► bias_n (tails), bias_sink (sinks), bias_p, bias_bleed (replica loop)

Ports
-----

The ports are listed in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - ``vdd``
     - supply
     - The one supply rail, 1.62 to 1.98 V.
   * - ``vss``
     - supply
     - Ground. The hold capacitors' bottom plates are on it.
   * - ``clk``
     - input
     - CMOS clock at 250 MS/s. The macro tracks while it is high and samples on its falling edge.
   * - ``in_p``, ``in_n``
     - input
     - Differential input, 0.8 V peak-to-peak full scale about a 1.10 V common mode, from 50 ohm a
       side.
   * - ``out_p``, ``out_n``
     - output
     - Held differential output. Each side drives 0.3 pF.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply ``vdd``
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Input common mode
     - 1.10 V on each input
   * - Input full scale
     - 0.8 V peak-to-peak differential, each input 0.2 V peak about the common mode in antiphase
   * - Input source
     - 50 ohm on each input
   * - Output load
     - 0.3 pF from each output to ``vss``
   * - Sample rate
     - 250 MS/s

The benches model each output load as a kit MIM capacitor (``sky130_fd_pr__cap_mim_m3_1``, 12.1 by
12.1 um) from the output to ground. The macro adds its own estimate of 10 fF of wire on each output.

The sign-off judges every row at these five corners:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 40

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 125 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 125 C
     - low
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 125 C
     - low

Other combinations inside these ranges, such as the skewed processes sf and fs, or fast
transistors with high passives at 125 C, are run once outside the sign-off in a map of 50 points,
and the Crossing corners record gives every figure there and each row that misses.

Clock
-----

You drive ``clk`` rail to rail, from ``vss`` to ``vdd``, with a period of 4 ns that is high for half
of it. The macro tracks while ``clk`` is high and holds from its falling edge to the next rising
edge. The benches drive ``clk`` from a 50 ohm source with 125 ps ramps, which give about 100 ps
from 10 % to 90 %. Each phase chain of ``tha_clkgen`` but that of equalize, which follows hold,
starts at ``clk``, and its first stage sets part of the nesting of the internal phases by its
threshold on the clock ramp. Drive ``clk`` with
edges like those of the benches, because no bench uses another edge rate.

``clk`` drives the gates of four inverters in ``tha_clkgen``, with 30.25 um of nfet and 79 um of
pfet gate width, all at L = 0.15 um. The macro needs no other clock, enable or reset.

Your sampler must take the output at the end of the hold phase, as the sign-off does 0.1 ns before
the next rising edge of ``clk``. The specification's rows are not claimed for an earlier read,
because the held output is still settling.

Input
-----

The benches drive each input from a 50 ohm source about a 1.10 V common mode, with the two sides
in antiphase. A full-scale input is 0.2 V peak on each side. The inputs are the gates of the
input pair, an nfet_01v8_lvt of 224 by 0.35 um on each side. They see nearly the same load while
the macro tracks and while it holds. Because the equalizer pulls the pair drains together in hold,
the input current at 121.09 MHz is 2.5 % lower in hold than in track at tt (62.8 against
64.3 uA for full scale, fitted over the samples where ``clk`` is low and high, in a copy of the tt
run of the sfdr bench on the cells of 7fb274c with the source currents saved).

Start-up
--------

The macro starts itself when the supply comes up, with the clock stopped. The constant-gm bias in
``tha_bias`` has its own start-up devices, which pull the bias mirror's gates toward ``vss`` until
the bias nears its operating point and then release them. The start-up bench ramps ``vdd`` from
0 V to the corner's supply in 1 us, with ``clk`` held high from 50 ohm and both inputs at 1.10 V
from 50 ohm, and reads the bias current 2 us after the end of the ramp. The sign-off also times the
slowest bias line into its final band after the ramp. Outside the sign-off, ``make powerup``
ramps the supply in the same way with the clock running at 250 MS/s, at the five corners.

Start a simulation of the macro with ``clk`` high. In hold, the held nodes have no DC path, and an
operating point taken in hold does not converge.


Results
-------

The table below gives every row of the specification and of the project at each corner, with the
source of each figure and its status. It is generated by ``make results`` from the whole CI run
named at its top. A row that is still missed is given with its best figure and the reason that
the pending list gives for it.

.. include:: results.rst

The function rows use the sample bench's tone, 3/32 of the rate (23.44 MHz), and compare each held
sample with the input at the falling edge of ``clk``.

The noise row is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. The noise bench adds 2kT/C of the hold capacitors, 96 uV, to the track path's
.noise output integrated from 10 kHz to 10 GHz. The resistors RL and R_deg give 173 to 176 uV
over 1.08 GHz, the narrowest noise bandwidth that the acquisition row allows, and about 200 uV
with kT/C. That leaves about 150 uV for every transistor and the 50 ohm sources, whose noise
currents reach the output through the same resistors and give about 664 uV. Scaling every current of the signal path by k, with every resistance divided by k so that
the swing, the drops and the gains stay, meets 250 uV only for k of at least 10.3, about 97 mA and
175 mW against the 20 mW of the power row. Degenerating the tails or the bleeds buys noise without
current, but costs the compliance that the pair sources and the bleeds do not have at ff_hot. The
three recorded noise attempts, ``doc/attempts/noise_1.rst`` to ``noise_3.rst``, give the figures,
and the third works out this cost.

The sfdr figures are the sum of several distortion terms of different origin, which partly cancel.
``doc/budget.rst`` measures each term alone with its phase at the five corners and at 19.53 and
121.09 MHz (``make budget``), and names its cause. Its worst-case sum, which bounds the output's
third harmonic at any phase, is -40.7 to -53.6 dBc at 121.09 MHz and -45.3 to -51.8 dBc at
19.53 MHz, against the -58 dBc that the sfdr rows need with margin. The met sfdr figures at tt,
ss_cold and ff_hot therefore rest on a cancellation of the held node at the follow edge by the hold
step, and they can move with process, supply and temperature, as the map shows.

A step may come anywhere in the hold phase. The acquisition row applies its steps early in a long
hold. The row acquisition_late centres the same steps 0.2 ns before the track edge of a 2 ns hold
at 250 MS/s, and the row acquisition_edge 0.1 ns before it, so that each 100 ps step ends 50 ps
before the mid-ramp of ``clk``. While the input pair's sources slew behind a fast step, the pair
drains are thrown apart. An equalizer joins them in hold and for 0.09 to 0.15 ns after hold falls,
so that a step that ended at the track edge has left the pair sources when it lets go. At ss_hot a
step centred 0.15 to 1.5 ns before the rising edge of ``clk`` reads 0.0029 to 0.016 %, one centred
0.1 ns before 0.047 %, 0.08 ns before 0.069 % and 0.07 ns before 0.084 % (``signoff sim`` of the
acquisition_late bench with ``--at lead=...`` at 7fb274c, core extracted). The acquisition row is
missed at ss_hot for a full-scale step that ends 10 ps or less before the mid-ramp of ``clk``:
0.101 % for one that ends 10 ps before it and 0.121 % for one that ends at it. At the other four
corners a step that ends at the mid-ramp reads 0.020 % or less. Over the map the acquisition rows
miss at 125 C with high passives, up to 0.452 % for acquisition, 0.427 % for acquisition_late and
0.405 % for acquisition_edge (sf, 1.62 V), because the recovery from the hold limits a step at any
time there, and the Crossing corners record gives every point.

Model
-----

``model/tha.sv`` is a real-number model of the macro in SystemVerilog, one module with the same
ports as the subcircuit (``clk``, ``in_p``, ``in_n`` as ``input real`` and ``out_p``, ``out_n`` as
``output real``). You compile it with Icarus under ``-g2012``, together with a testbench such as
``model/tha_bench.sv``. The model steps every picosecond. While ``clk`` is above half the supply,
the held value follows the track path through the track pole. At the falling edge it takes the
pedestal and the sampled noise, and in hold it keeps its value plus the feedthrough of the input.
The output follower's polynomial and the output pole then give ``out_p`` and ``out_n`` about the
output common mode.

The command bench ``model`` of ``signoff/tha.toml`` fits every parameter at the corner it runs
at, from these block simulations of the macro with ``tha_core`` extracted:

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Parameters
     - What they carry
     - Block simulation
   * - ``BUFFER_A1``, ``A3``, ``A5``
     - input buffer as an odd polynomial of the differential input
     - track-mode runs at 31.25 and 62.5 MHz (``model/track.sp``)
   * - ``BUFFER_B0``, ``B2``, ``B4``, ``C0``, ``C2``
     - the buffer's rate and curvature terms, weighted by the level
     - the same track-mode runs
   * - ``FOLLOWER_F1``, ``F3``, ``F5``
     - switched follower, held against load
     - static sweep in track (``model/static.sp``)
   * - ``TRACK_POLE_HZ``
     - track bandwidth of the switched follower into the hold capacitor
     - AC response at zero input (``model/static.sp``)
   * - ``PEDESTAL_P0``, ``P1``, ``P3``
     - pedestal as a polynomial of the held value
     - clocked staircase from -0.4 to 0.4 V (``model/pedestal.sp``)
   * - ``FEEDTHROUGH``
     - input change in hold that reaches the held value
     - the feedthrough bench
   * - ``SHIFTER_O1``, ``O3``, ``O5``, ``OUTPUT_POLE_HZ``, ``OFFSET``, ``OUTPUT_COMMON``
     - output follower, its pole into the sampler, and the output offset and common mode
     - static sweep and AC response
   * - ``NOISE_RMS``
     - sampled noise, output-referred, as a seeded Gaussian
     - the noise bench's .noise estimate

The buffer's terms come from track-mode runs and not from its static transfer, because the
buffer's distortion at 121 MHz is dynamic (the design failures record, "Model buffer from its
static transfer"). The bench then runs the model at 121.09 MHz with its noise off, because the
transistors' devices are silent in transient, runs the transistor SFDR deck itself, and prints
the difference.

Model agreement
---------------

In the CI run named in the results table, the model read an SFDR of 59.57 dB at 121.09 MHz and tt
against 60.60 dB for the transistors, so ``model_agreement`` is 1.03 dB against its limit of 3 dB.
Both spurs are the third harmonic. With its sampled noise on, the model read 59.63 dB. The fitted
parameters at tt from that run are:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Unit
   * - ``BUFFER_A1``, ``A3``, ``A5``
     - 1.09479, -0.0163677, 0.065215
     - V/V, 1/V\ :sup:`2`, 1/V\ :sup:`4`
   * - ``BUFFER_B0``, ``B2``, ``B4``
     - 245.276, 18.521, -42.9197
     - ps, ps/V\ :sup:`2`, ps/V\ :sup:`4`
   * - ``BUFFER_C0``, ``C2``
     - -34314.1, -149072
     - ps\ :sup:`2`, ps\ :sup:`2`/V\ :sup:`2`
   * - ``FOLLOWER_F1``, ``F3``, ``F5``
     - 0.975292, -0.000379271, -0.000316397
     - V/V, 1/V\ :sup:`2`, 1/V\ :sup:`4`
   * - ``TRACK_POLE_HZ``
     - 1141.99
     - MHz
   * - ``PEDESTAL_P0``, ``P1``, ``P3``
     - -0.119316, 0.0112576, -0.0433847
     - mV, V/V, 1/V\ :sup:`2`
   * - ``FEEDTHROUGH``
     - 136.505
     - ppm of the input change
   * - ``SHIFTER_O1``, ``O3``, ``O5``
     - 0.920409, -0.00230889, -0.00134268
     - V/V, 1/V\ :sup:`2`, 1/V\ :sup:`4`
   * - ``OUTPUT_POLE_HZ``
     - 2437.23
     - MHz
   * - ``OFFSET``, ``OUTPUT_COMMON``
     - 0.0 (below 1 pV), 1.08899
     - mV, V
   * - ``NOISE_RMS``
     - 660.532
     - uV

The gain of the whole path, the product of the three linear terms, is 0.983.

The model bench also runs the model at 19.53 MHz (5/64 of the sample rate), the tone of the row
sfdr_low, and prints it as ``model_low_sfdr_db``. In the CI run named in the results table it read
53.33 dB against 53.35 dB for the transistors (sfdr_low at tt). A check at 82.03 MHz (21/64), with
``signoff sim`` of the sfdr deck at that tone in a copy of the project and the model run by
``model.records.tone`` on the cells of commit f4aecb5, before the pair-drain equalizer, read 60.57
dB for the transistors and 60.72 dB for the model. It was not repeated on the present cells. All
three tones are limited by the third harmonic. The row sfdr_low holds the macro to 56 dB at 19.53
MHz at every corner, and it misses at all five (see the results).

The specification compares the model at tt only. ``signoff sim`` of the model bench at the other
corners, on commit f4aecb5 (before the pair-drain equalizer) with ``tha_core`` extracted, fitted and
ran the model there and read 51.49 dB against 60.38 dB for the transistors at ss_cold (8.90 dB
apart), 43.95 against 43.21 dB at ss_hot (0.74 dB), 55.82 against 58.74 dB at ff_hot (2.92 dB) and
55.46 against 52.61 dB at ff_hot_1v62 (2.84 dB). At ss_cold the model is 9 dB pessimistic. At
ff_hot_1v62 it reads about what it reads at ff_hot, so it does not carry the 6.1 dB by which the
transistors fall below ff_hot there. The distortion budget places that difference at ff_hot. There
the held node at the follow edge reads 3.9 dB better than in continuous track, through the part of
the sampling action that lands before the follow edge, while at ff_hot_1v62 the two are equal. The
model's pedestal, a staircase fit, does not carry that part. The long records below are given at tt
for that reason.

Long records
------------

``make records`` fits the model at tt and runs the records that are too long for CI. The figures
below come from ``make records`` in the clone of the CI run of commit a5af974, whose figures the
run named in the results table repeats, so its parameters are those of the table above. The frequency and amplitude sweeps run with the sampled noise off, so that they show
distortion alone, and the 4096-point spectrum runs with it on. Every point is at full scale unless
its amplitude is given.

.. list-table:: SFDR of the model against input frequency, 256 samples at 250 MS/s
   :header-rows: 1
   :widths: 25 25 50

   * - Frequency (MHz)
     - SFDR (dB)
     - Against the 56 dB of the sfdr row
   * - 10.74
     - 53.10
     - below
   * - 18.55
     - 53.29
     - below
   * - 26.37
     - 53.60
     - below
   * - 34.18
     - 54.02
     - below
   * - 41.99
     - 54.58
     - below
   * - 49.80
     - 55.29
     - below
   * - 57.62
     - 56.19
     -
   * - 65.43
     - 57.30
     -
   * - 73.24
     - 58.67
     -
   * - 81.05
     - 60.34
     -
   * - 88.87
     - 62.26
     -
   * - 96.68
     - 63.91
     -
   * - 104.49
     - 64.04
     -
   * - 112.30
     - 62.27
     -
   * - 120.12
     - 59.84
     -
   * - 124.02
     - 58.67
     -

.. list-table:: SFDR of the model against amplitude at 121.09 MHz, 64 samples
   :header-rows: 1
   :widths: 25 25 50

   * - Amplitude (dBFS)
     - SFDR (dB)
     - Against the 56 dB of the sfdr row
   * - -20
     - 102.96
     -
   * - -15
     - 92.87
     -
   * - -10
     - 82.59
     -
   * - -6
     - 74.00
     -
   * - -3
     - 67.10
     -
   * - -1
     - 62.15
     -
   * - 0
     - 59.54
     -

The spur is the third harmonic at every point. Below -6 dBFS it falls by 2 dB for each dB of
amplitude, as a cubic term does, and a little faster near full scale. A 4096-point record at
121.03 MHz (bin 1983) with the sampled noise on gives an SFDR of 60.09 dB, a THD of -59.98 dB and an
SNR of 52.93 dB. In all, 6 of the 23 sweep points fall below 56 dB, the six lowest tones, from
10.74 to 49.80 MHz (53.10 to 55.29 dB). The transistors agree at 19.53 MHz (53.35 dB, see Model
agreement), so at tt the macro's sfdr is lowest at low input frequencies. In the model, the
largest third-order term at low frequency is the pedestal's cubic term: P3 x^3 with a full-scale
held value of 0.4 V gives a third harmonic of 0.0434 x 0.4^3 / 4 = 0.69 mV, -55.2 dBc, while the
buffer's static terms A3 and A5 nearly cancel (about -78 dBc). The buffer's rate and curvature
terms grow with frequency and cancel part of the pedestal's term, most near 100 MHz.

Plots
-----

``make plots`` draws these plots from the tt waveforms of a whole ``signoff run
signoff/tha.toml`` and from the model's record of SFDR against frequency. Each plot carries a note
that names the run folder, the corner and the commit it was drawn from, and whether it shows the
model or the transistors. ``make plots`` prints the same note with each caption.

.. figure:: spectrum.png
   :alt: Spectrum of the held output

   Spectrum of the held differential output at tt for a full-scale input at 121.09 MHz, from the
   64 held samples of the SFDR bench at 250 MS/s. Each bin is given in dB against a full-scale
   sine of 0.8 V peak-to-peak differential, and the DC bin is not shown. The fundamental and the
   largest spur are marked. The transistors are simulated with ``tha_core`` extracted and the
   other blocks on their schematics.

.. figure:: acquisition.png
   :alt: Acquisition of a full-scale step

   Acquisition at tt. The upper panel shows the differential output and ``clk`` over the
   acquisition bench, which applies a full-scale step in each direction while the macro holds.
   The lower panel shows each step's error against its settled value after the track edge, with
   the band and the time of the specification's acquisition row. The transistors are simulated
   with ``tha_core`` extracted and the other blocks on their schematics.

.. figure:: sfdr_frequency.png
   :alt: SFDR of the model against input frequency

   SFDR of the model against input frequency at tt, full scale, sampled noise off, with the
   specification's SFDR limit and the sign-off tone at 121.09 MHz marked.

.. figure:: tha_core.png
   :alt: Drawn core

   The drawn core, ``tha_core``, from the layout that ``make layout`` draws, pictured by ``make
   layout-png``.
