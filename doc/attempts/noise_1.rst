Noise, attempt 1: the first cut
===============================

The first cut of ``tha`` was not sized for noise. Its input buffer is a pair of 160/0.25
nfet_01v8_lvt devices whose sources are joined by 815 ohm of res_high_po and fed by tails of 70 bias
units, 1.74 mA a side at tt. Drain bleeds of 80/0.5 pfet_01v8_lvt carry part of each tail's current,
and the rest flows through the cascodes into the 550 ohm loads RL. The noise row allows 250 uV rms
of differential output noise at tt. The noise bench estimates it as 2kT/C of the two hold capacitors
plus the track path's .noise output from 10 kHz to 10 GHz, with the clock held high and the bench's
50 ohm sources in place.

Change
------

No change was made for noise in this attempt. It records where the first cut's noise comes from,
and attempts 2 and 3 start from it. Before the first cut, the Design review had already found, in
its row R4, that 250 uV needs about nine times the buffer and sink current.

Figures
-------

The noise bench prints the share of each group of devices, the root-sum-square of their totals.

.. list-table:: First cut at tt
   :header-rows: 1
   :widths: 50 50

   * - Group
     - Noise (uV rms)
   * - whole row, limit 250
     - 668
   * - tails
     - 569
   * - bleeds
     - 179
   * - pair
     - about 120
   * - degeneration
     - about 120
   * - loads
     - about 120

The row misses by a factor of 2.7. The tails give 73 % of the noise power, so attempt 3 works on
them, and the bleeds come next, which attempt 2 works on. Even silent tails would leave
sqrt(668^2 - 569^2) = 350 uV, so no change to the tails alone can meet the row.

Run
---

The total of 668 uV and the tails' 569 uV come from the first cut's schematic run, ``bash .ci/run``
on a clean clone of commit 87058b4. The README's Run record at commit ef5f4b6 gives that run, and
the Design review names it for its rows R1 to C4. The shares of the bleeds, pair, degeneration and
loads are those of the entry "Noise, attempt 1" in Design failures, written in commit 0de10be. The
history names no run that printed them, so that entry is their source and the run itself is not
recoverable.
