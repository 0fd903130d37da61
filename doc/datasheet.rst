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
loads, so the input sees the same load in both phases. Each side then has a switched source
follower, an nfet_01v8_lvt in its own deep n-well with its body on its source, that charges a MIM
hold capacitor of 0.89 pF. In hold, a clocked pull-down takes the follower's gate below cut-off. A
pfet_01v8_lvt follower on each side (``tha_outbuf``) shifts the held level back up to drive the
output. A constant-gm bias with its own start-up (``tha_bias``) feeds every block, and the clock
generator (``tha_clkgen``) makes the internal track, hold, follow and pulldown phases from ``clk``.

The steering cascodes, the switched followers and the hold capacitors form the drawn core
(``tha_core``), which ``make layout`` draws into ``build/gds/tha_core.gds``. The other blocks are
schematics so far, and ``cells/tha.spice`` carries estimated wire loads for them. Every sign-off
run simulates ``tha_core`` as extracted and the other blocks on their schematics.

The macro contains no logic, so it has no OpenROAD flow and no logic fault.

Block diagram
-------------

::

    in_p ─┐  tha_inbuf                tha_core (drawn)                            tha_outbuf
    in_n ─┴─ pair + R_deg ──drain──► steering cascodes ─► load (RL) ─┐
             tails, bleeds             │ hold: dummy (Rd)             ▼
             RL, Rd loads              │               switched follower (DNW) ──held──► pfet follower ─► out_p, out_n
                                       └ C_H (MIM, 0.89 pF a side) on held                   (0.3 pF each)
                             tha_sink: sink current, follow → held, pulldown → load
    clk ─► tha_clkgen ─► track, hold, follow, pulldown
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

The sign-off judges every row at these three corners:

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
   * - ff_hot
     - ff
     - 1.98 V
     - 125 C
     - low

Other combinations inside these ranges, such as slow transistors at 125 C, are run once outside the
sign-off, and the Crossing corners record lists the rows that miss there.

Clock
-----

You drive ``clk`` rail to rail, from ``vss`` to ``vdd``, with a period of 4 ns that is high for half
of it. The macro tracks while ``clk`` is high and holds from its falling edge to the next rising
edge. The benches drive ``clk`` from a 50 ohm source with 125 ps ramps, which give about 100 ps
from 10 % to 90 %. Each phase chain of ``tha_clkgen`` starts at ``clk``, and its first stage sets
part of the nesting of the internal phases by its threshold on the clock ramp. Drive ``clk`` with
edges like those of the benches, because no bench uses another edge rate.

``clk`` drives the gates of four inverters in ``tha_clkgen``, with 30.25 um of nfet and 79 um of
pfet gate width, all at L = 0.15 um. The macro needs no other clock, enable or reset.

The output holds while ``clk`` is low, and your sampler should take it in that phase. The sign-off
measurements read each held sample 0.1 ns before the next rising edge of ``clk``.

Input
-----

The benches drive each input from a 50 ohm source about a 1.10 V common mode, with the two sides
in antiphase. A full-scale input is 0.2 V peak on each side. The inputs are the gates of the
input pair, an nfet_01v8_lvt of 224 by 0.35 um on each side, and they see the same load while the
macro tracks and while it holds.

Start-up
--------

The macro starts itself when the supply comes up, with the clock stopped. The constant-gm bias in
``tha_bias`` has its own start-up devices, which pull the bias mirror's gates toward ``vss`` until
the bias nears its operating point and then release them. The start-up bench ramps ``vdd`` from
0 V to the corner's supply in 1 us, with ``clk`` held high from 50 ohm and both inputs at 1.10 V
from 50 ohm, and reads the bias current 2 us after the end of the ramp. The sign-off also times the
slowest bias line into its final band after the ramp. Outside the sign-off, ``make powerup``
ramps the supply in the same way with the clock running at 250 MS/s, at tt, ss_cold and ff_hot.

Start a simulation of the macro with ``clk`` high. In hold, the held nodes have no DC path, and an
operating point taken in hold does not converge.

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

   SFDR of the model against input frequency, with the specification's SFDR limit and the
   sign-off tone at 121.09 MHz marked.

.. figure:: tha_core.png
   :alt: Drawn core

   The drawn core, ``tha_core``, from the layout that ``make layout`` draws, pictured by ``make
   layout-png``.
