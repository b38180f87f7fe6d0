DFE loop and the DFE case
=========================

The DFE is a loop-unrolled one-tap DFE at half rate. On the rising edge of the
DFE clock two comparators sample the even bit, ``dep`` against +h1 and
``dem`` against −h1. The even mux passes ``dep`` when the last odd decision
(``lop``) is 1 and ``dem`` when it is 0, and the even path latch ``lat_e``
holds the result for the odd mux's select and the demux. The odd path is the
same on the falling edge (``dop``, ``dom``, ``mux_o``, ``lat_o``), selected by
``lep``. ``lat_r`` moves the odd decisions onto the even timing before their
demux.

Each path latch is transparent for the half period after its own sampling
edge and holds for the next. The even mux output must therefore settle before
``lat_e`` closes at the falling edge, which leaves one UI for the even
comparators (clock to q) and the mux (data to out), less the latch setup. The
odd decision that selects the even mux comes from the falling edge before,
through ``dop`` or ``dom``, ``mux_o`` and ``lat_o``. It reaches the even
select during the low phase, so the select path has close to two UIs, and
the data path is the one that sets the speed.

Calibration override
--------------------

During offset calibration the inputs are shorted and every reference sits at
0 V, so a comparator can only be observed if its mux passes it whatever the
other path decided. Two static bits from the logic do that.

.. list-table::
   :header-rows: 1

   * - ``dfe_open``
     - ``dfe_pick``
     - Even mux passes
     - Odd mux passes
   * - 0
     - any
     - ``dep`` or ``dem``, by ``lop``
     - ``dop`` or ``dom``, by ``lep``
   * - 1
     - 0
     - ``dep``
     - ``dop``
   * - 1
     - 1
     - ``dem``
     - ``dom``

Each ``cml_mux`` has a second select pair (``XQfa``, ``XQfb``) in parallel
with its own, with bases on the ports ``forcea`` and ``forceb``. Nothing is
added in series with the select path. In ``rx_slice`` the two bits pass
through ``lshift`` cells, and two sg13_hv PMOS in series make the AND that
pulls ``forcea`` (open and not pick) or ``forceb`` (open and pick) up through
2.5 kohm against 30 kohm to vss. An active force base sits at 0.84 to
0.87 vcc over the corners run (2.17 V at typical), well above the select
levels a Vbe below vcc, so the override pair takes the whole tail. In mission
mode both PMOS chains are off, the force bases sit at vss, and the override
pair only adds its junction capacitance to the mux's emitter nodes. The
error mux ``Xmux_err`` has its force inputs tied to vss.

The ``dfe`` bench checks the override at every corner. Three copies of the
slice's override network drive two muxes each, with data input a at 1, data
input b at 0, and the select driven to a in one mux and to b in the other.
``override_mission_mv`` is the worst output with ``dfe_open`` low, signed by
the select, and ``override_forced_mv`` the worst with ``dfe_open`` high,
signed by ``dfe_pick``. At every corner run the forced output is slightly
larger than the mission-mode one, which is the full swing of the mux (about
255 mV at typical and 200 mV at cold).

The DFE case
------------

The specification's channel at the lane's codes leaves h1 near 5 mV at the
DFE input, so both comparators of a path nearly always agree and a wrong
select or a wrong h1 sign goes unseen. The ``dfe`` bench therefore runs its
own channel, with an h1 of about 40 mV.

The channel is the specification's channel (far end, fibre, trace, pads) with
a second mode group of the fibre that arrives one UI after the first and
carries half the signal. Because everything in front of the pads is linear,
the bench adds the delayed copy to the far-end waveform, so bit n is sent at
0.5 b(n) + 0.5 b(n−1) of the 400 mVppd swing. The CTLE stays at the lane's
code 8. We tried two other channels first, on pulse runs at typical. A slow
far end (a second pole at 3 GHz, CTLE code 2) gave only 23 mV of h1 with a
17.5 mV pre-cursor, and a 2 GHz pole left a tail that closed the eye after
one tap. The same copy at CTLE code 2 gave 38 mV of h1 but only 40 mVpp of
eye. ``python3 benches/dfe.py pulse CTLE ECHO`` stops after the pulse runs and
prints the cursors for such a trial.

The deck holds the DFE of the slice exactly as ``rx_slice.sp`` wires it. The
bench reads the lines of the four comparators, both muxes, the three latches
and the override network from that file, so the case follows the slice and a
planted fault in it. Around them are the far end, the channel, ``rx_term``,
both CTLE stages, the h1 ``ref_dac`` behind its level shifters, and the clock
path of the slice (``clk_rx`` for I and Q, ``pi_dfe`` at pure I, and
``pi_early`` and ``pi_late`` as the other clk_rx loads). ``ckd`` carries its
wire load, the divider ``Xdiv4`` and the two input latches of each data
demux. The trims are at code 16 and there is no mismatch. The deck has no
operating point in ngspice, so every run starts from zero with the supplies
ramped over 1 ns, as the lane does. The clocks run from the start, because a
first clock edge into the perfectly balanced latches at the end of the ramp
once stopped a run with "timestep too small".

A run of the bench goes like this.

#. The override check above.
#. Two pulse runs with the same clocks, one sending 0s and one sending 0s
   with a lone 1. The pulse response at the DFE input is half their
   difference, so the start-up settling that both runs share does not read
   as ISI.
#. The sampling instant is the one, within half a UI before and a quarter UI
   after the pulse peak, where the eye after an exact h1 (main cursor less
   every cursor but h1) is widest. The h1 code is the one whose nominal level,
   (2k − 15) × 5.5 mV, lies nearest to h1 at that instant. With this channel
   the instant falls about 18 ps before the peak, where the pre-cursor is
   smaller.
#. A PRBS7 run with h1 at that code, the I clock placed so that a DFE edge
   reaches the comparators at the chosen instant (the clock insertion delay
   comes from the pulse run). The h1 DAC starts from zero with the supplies
   and is still 10 mV high after 5 ns at the slow corner, so bits 72 to 198,
   one whole PRBS7 period, are compared. Each decision is read from ``lep``
   or ``lop`` in the middle of the latch's hold phase after its sampling edge.
#. A second PRBS7 run with the same bits and h1 at the wrong sign (code
   15 − k), compared over bits 72 to 119. A code change inside one run would
   take about 5 ns, most of it in the level shifters, so this run starts from
   zero like the first.

Results
-------

All figures are from the schematic netlists, one run a corner through
``signoff sim signoff/cleom.toml dfe --corner CORNER -j 1``, with the other
blocks as they stood in the working tree at the time. A run of 127 bits proves
no error rate. The fast corner was run once on commit f4096f2 (2026-12-20)
with the same command: h0 54.0 mV, h1 42.5 mV at code 11 (DAC 39.9 mV),
0 errors in 127 bits, 18 in 48 with the wrong sign, override 285.2 mV in
mission mode and 287.8 mV forced, force base 2.30 V, loop 18.5 ps and
651 CPU s.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - cold
   * - h0 at the sampling instant (mV)
     - 52.0
     - 43.8
     - 52.2
   * - h1 at the sampling instant (mV)
     - 40.8
     - 35.9
     - 38.7
   * - h−1 at the sampling instant (mV)
     - 15.0
     - 15.4
     - 16.9
   * - h2 at the sampling instant (mV)
     - 0.2
     - 6.2
     - 0.7
   * - sampling instant from the pulse peak (ps)
     - -18.2
     - -23.2
     - -17.2
   * - h1 code
     - 11
     - 11
     - 11
   * - h1 DAC output at the end of the run (mV)
     - 38.0
     - 36.1
     - 36.1
   * - eye after the DFE at that code, estimate (mVpp)
     - 63.2
     - 37.8
     - 60.0
   * - errors / bits, h1 at its code
     - 0 / 127
     - 0 / 127
     - 0 / 127
   * - errors / bits, h1 at the wrong sign
     - 18 / 48
     - 18 / 48
     - 18 / 48
   * - override, worst output in mission mode (mV)
     - 254.7
     - 242.3
     - 200.7
   * - override, worst output forced (mV)
     - 256.6
     - 244.8
     - 201.8
   * - active force base (V)
     - 2.167
     - 1.988
     - 2.047
   * - CPU time of the bench (s)
     - 614
     - 508
     - 531

Loop timing
-----------

The timing comes from the first PRBS run at each corner, over the compared
bits. ``clock_to_q_ps`` is the worst delay from a sampling edge to the
comparator outputs, ``clock_to_select_ps`` the worst from a sampling edge to
the path latch output that drives the other mux's select, and
``select_to_out_ps`` the worst from a select crossing to the mux output
crossing it causes (only select moves with no data move within 30 ps).
``loop_ps`` is the sum of the last two. ``settle_margin_ps`` is the least time
from the last move of a mux output to the closing edge of its path latch, so
the latch setup must fit into it.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - cold
   * - clock_to_q_ps
     - 8.5
     - 14.2
     - 10.4
   * - clock_to_select_ps
     - 16.8
     - 25.1
     - 20.7
   * - select_to_out_ps
     - 6.7
     - 8.8
     - 8.1
   * - loop_ps
     - 23.5
     - 33.9
     - 28.7
   * - settle_margin_ps
     - 50.6
     - 43.6
     - 47.9

At slow, clock to q plus select to out is 23.0 ps, and the whole loop through
the path latch (``loop_ps``) is 33.9 ps, both well inside one UI. Every mux
output settles at least 43.6 ps before its latch closes, and the latch setup
has to fit into that. The worst clock to q depends on the smallest input that
a run happens to sample. An earlier run of the bench at slow, with the clocks
started at 1 ns and otherwise the same, read 26.4 ps for it, 40.9 ps for
``loop_ps`` and 30.6 ps of margin, so these figures are a spread rather than a
bound.

Override and delay
------------------

The override pair must cost the loop nothing in mission mode. The ``bare``
mode of the bench (``python3 benches/dfe.py bare``, with the corner's header
and cell netlist from ``signoff sim``) takes ``XQfa`` and ``XQfb`` out of a
copy of the cell netlist and runs the same pulse runs and the same first PRBS
run. Over the same 35 select moves at slow, the worst select-to-out delay is
8.78 ps with the override pair and 8.27 ps without it (mean 8.55 and
8.08 ps), so the pair adds about 0.5 ps. ``loop_ps`` moves from 33.40 to
33.87 ps and the decisions are the same (0 errors in 127 bits).
At typical the same comparison gives 6.74 against 6.47 ps (mean 6.60 and
6.34 ps), about 0.3 ps, and ``loop_ps`` 23.51 against 23.29 ps.

Planted fault
-------------

``tests/faults/dfe_select_polarity.patch`` takes the odd mux's select from the
even latch with its two wires swapped, which feeds h1 back with the wrong sign
on every odd bit. The sign-off applies it to a copy and expects the
``dfe_errors`` row to fail.

The patch was applied with ``patch -p1`` to a copy of the project (without
``build/``), and the ``dfe`` bench run there at typical through ``signoff sim``
gave 38 errors in the 127 compared bits, so ``dfe_errors`` failed (15 errors
in 48 bits with h1 at the wrong sign).
