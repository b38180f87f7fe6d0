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
own channel, with an h1 of 33 to 35 mV. The bench stops with an error if the
pulse runs give less than 30 mV, since the case would then show little.

The channel is the specification's channel (far end, fibre, trace, pads) with
a second mode group of the fibre that arrives one UI after the first and
carries half the signal. Because everything in front of the pads is linear,
the bench adds the delayed copy to the far-end waveform, so bit n is sent at
0.5 b(n) + 0.5 b(n−1) of the 400 mVppd swing. The CTLE stays at the lane's
code 8. We tried two other channels first, on pulse runs at typical. A slow
far end (a second pole at 3 GHz, CTLE code 2) gave only 23 mV of h1 with a
17.5 mV pre-cursor, and a 2 GHz pole left a tail that closed the eye after
one tap. The same copy at CTLE code 2 gave 38 mV of h1 but only 40 mVpp of
eye. Those trials ran with level shifters on the code lines, so the CTLE was
still between codes (see below). ``python3 benches/dfe.py pulse CTLE ECHO``
stops after the pulse runs and prints the cursors for such a trial.

The deck holds the DFE of the slice exactly as ``rx_slice.sp`` wires it. The
bench reads the lines of the four comparators, both muxes, the three latches
and the override network from that file, so the case follows the slice and a
planted fault in it. Around them are the far end, the channel, ``rx_term``,
both CTLE stages, the h1 ``ref_dac``, and the clock path of the slice
(``clk_rx`` for I and Q, ``pi_dfe`` at pure I, and ``pi_early`` and
``pi_late`` as the other clk_rx loads). ``ckd`` carries its wire load, the
divider ``Xdiv4`` and the two input latches of each data demux. The trims are
at code 16 and there is no mismatch.

The static 2.5 V code lines of the CTLE, the h1 DAC and ``cal`` are ideal
sources at vcc or 0 where the slice has ``lshift`` cells. The output inverters
of ``lshift`` take nanoseconds to charge the switch gates behind them. In the
pulse deck at typical with the level shifters in place, run on to 10 ns,
``b3h`` (the top bit of CTLE code 8) stood at 1.04 V at 2 ns, 1.88 V at 4 ns
and 2.45 V at 8 ns, and ``calh`` at 1.13 V at 2 ns and 0.24 V at 4 ns, which
leaves the calibration switch across the pads partly on. The pulse runs end
at 2.7 ns, so they measured a CTLE between codes. With the same cells the
bench of commit 34af03c read h1 at 40.9 mV at typical, where the settled code
gives 33.1 mV. The rails also take nine cells that do nothing after start-up
out of every run, which cut a pulse run at typical from 17.1 to 12.4 CPU s.
The override network keeps its own level shifters, as in the slice.

The deck has no operating point in ngspice, so every run starts from zero
with the supplies ramped over 1 ns, as the lane does. The clocks run from the
start, because a first clock edge into the perfectly balanced latches at the
end of the ramp once stopped a run with "timestep too small". The far end and
the clocks are B sources with the tanh edges of the lane (Transistor lane,
Stimulus). Every PWL knot is a breakpoint after which ngspice cuts the time
step tenfold, and with PWL sources the runs averaged a step of 2.0 ps under
the 4 ps limit. With B sources they run at close to 4 ps throughout.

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
   the instant falls 15 to 22 ps before the peak, where the pre-cursor is
   smaller.
#. One PRBS7 run with h1 at that code, the I clock placed so that a DFE edge
   reaches the comparators at the chosen instant (the clock insertion delay
   comes from the pulse run). The h1 DAC starts from zero with the supplies
   and is still 7 mV high after 5 ns at the slow corner, so bits 72 to 198,
   one whole PRBS7 period, are compared. Each decision is read from ``lep``
   or ``lop`` in the middle of the latch's hold phase after its sampling edge.
#. In the same run, 2.5 UI after the sampling instant of bit 198, four
   switches between the DAC outputs (``dacp``, ``dacn``) and the comparator
   references (``h1p``, ``h1n``) cross over. This puts h1 at the wrong sign
   with the magnitude of its code, and bits 203 to 250 are compared. The
   switches are 1 ohm B sources that break 20 ps before they make, and the
   pulse runs have 1 ohm resistors in their place. The DAC outputs do not
   move at the crossing. A change to code 15 − k would leave the DAC to
   settle again, so the bench of commit 34af03c gave the wrong sign a
   second run from zero.

Time step
---------

With B sources the runs take close to the largest step throughout, so the
step sets the cost. We compared the 4 ps step at typical against a 2 ps
reference on the same bits and the same cell netlists, both at the default
tolerance.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 4 ps
   * - h0 at the sampling instant (mV)
     - 40.97
     - 41.58
   * - h1 at the sampling instant (mV)
     - 32.74
     - 33.05
   * - h−1 at the sampling instant (mV)
     - 9.38
     - 9.63
   * - sampling instant after the launch (ps)
     - 566.75
     - 566.75
   * - clock insertion (ps)
     - 41.37
     - 41.44
   * - h1 code
     - 10
     - 11
   * - errors / bits, h1 at its code
     - 0 / 127
     - 0 / 127
   * - errors / bits, h1 at the wrong sign
     - 19 / 48
     - 19 / 48
   * - CPU time of the bench (s)
     - 361
     - 169

The 4 ps run is the typical run of the results below. The 2 ps run was made
later the same day (16:34 UTC) through the case mode of the bench
with the step given (``python3 benches/dfe.py case 2``), with the header and
cell netlist that ``signoff sim`` had written for the 4 ps run. At the
reference's sampling instants the DFE input of the two PRBS runs differs by
at most 0.15 mV (0.06 mV rms) over bits 72 to 250. The pulse is the
difference of two runs and moves more, by 0.6 mV on h0 and 0.3 mV on h1.
Note that h1 lies on the border between codes 10 and 11 (33.0 mV), so the two
runs took different codes, and both decided every bit right. An earlier pair
of 4 ps runs, with ``reltol=2e-3`` (the lane's tolerance) and with the
default, gave the same cursors to 0.01 mV and took 140 against 124 CPU s, so
the bench keeps the default tolerance. A 6 ps step stopped the PRBS run at
2.75 ns with "timestep too small" in the tail transistor of a demux input
latch, after a NaN in its self-heating, and an earlier trial at 8 ps stopped
a pulse run the same way.

Cost
----

The bench of commit 34af03c, run at typical in a copy of the working tree
with the same cells, took 359 CPU s, and the present bench 169 s (2026-12-20,
16:28 and 16:14 UTC). Run side by side at 16:41 UTC they took 358 and 165 s,
so the bench now costs 46 to 47% of what it did. By the file times of the
old run, its pulse runs took 37 and 30 s, the PRBS run at the right sign
162 s and the run at the wrong sign 130 s. The present bench spends 18 and
17 s on the pulse runs and 133 s on its one PRBS run. Three changes share the
saving. The B sources cut a single pulse run from about 28 to 17 s and the
ideal code rails from 17 to 12 s (typical, cells of 14:58 UTC), and one PRBS
run of 16.6 ns after the data start replaces runs of 13.3 and 8.4 ns, each of
which waited 4.5 ns for the DAC. With the cells as they stood at 15:14 UTC,
before the comparator's trim bank changed, the same comparison gave 140
against 379 s (37%). The four corners of the results below took 665 CPU s in
all. The planted fault runs the same bench, so it costs as much again at each
corner (174 CPU s at typical).

Results
-------

All figures are from the schematic netlists, one run a corner through
``signoff sim signoff/cleom.toml dfe --corner CORNER -j 1`` on 2026-12-20
(16:14 to 16:25 UTC), with the bench and the cells of the working tree on top
of commit 34af03c. A run of 127 bits proves no error rate. At typical and
slow h1 lies within 0.1 mV of the border between codes 10 and 11 (33.0 mV),
so a small change in the cells can move the code. The 2 ps reference above
took code 10 and decided every bit right as well.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - cold
     - fast
   * - h0 at the sampling instant (mV)
     - 41.6
     - 38.9
     - 39.6
     - 44.0
   * - h1 at the sampling instant (mV)
     - 33.1
     - 33.1
     - 34.5
     - 34.8
   * - h−1 at the sampling instant (mV)
     - 9.6
     - 8.1
     - 7.4
     - 10.9
   * - h2 at the sampling instant (mV)
     - 0.0
     - 0.0
     - 0.0
     - 1.4
   * - sampling instant from the pulse peak (ps)
     - −18.2
     - −21.2
     - −22.2
     - −15.2
   * - h1 code
     - 11
     - 11
     - 11
     - 11
   * - h1 DAC output before the crossing (mV)
     - 38.0
     - 36.1
     - 36.1
     - 39.9
   * - h1 at the comparators after the crossing (mV)
     - −38.0
     - −36.1
     - −36.1
     - −39.9
   * - eye after the DFE at that code, estimate (mVpp)
     - 50.2
     - 45.4
     - 51.2
     - 54.4
   * - errors / bits, h1 at its code
     - 0 / 127
     - 0 / 127
     - 0 / 127
     - 0 / 127
   * - errors / bits, h1 at the wrong sign
     - 19 / 48
     - 19 / 48
     - 19 / 48
     - 19 / 48
   * - override, worst output in mission mode (mV)
     - 254.7
     - 242.3
     - 200.7
     - 285.2
   * - override, worst output forced (mV)
     - 256.6
     - 244.8
     - 201.8
     - 287.8
   * - active force base (V)
     - 2.167
     - 1.988
     - 2.047
     - 2.304
   * - CPU time of the bench (s)
     - 169
     - 128
     - 169
     - 199

Loop timing
-----------

The timing comes from the PRBS run at each corner, over the bits compared at
the right sign. ``clock_to_q_ps`` is the worst delay from a sampling edge to
the comparator outputs, ``clock_to_select_ps`` the worst from a sampling edge
to the path latch output that drives the other mux's select, and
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
     - fast
   * - clock_to_q_ps
     - 8.8
     - 15.9
     - 11.5
     - 6.6
   * - clock_to_select_ps
     - 17.6
     - 27.0
     - 22.0
     - 13.8
   * - select_to_out_ps
     - 6.7
     - 8.8
     - 8.2
     - 5.2
   * - loop_ps
     - 24.2
     - 35.8
     - 30.2
     - 19.0
   * - settle_margin_ps
     - 50.0
     - 41.9
     - 46.8
     - 52.9

At slow, clock to q plus select to out is 24.7 ps, and the whole loop
through the path latch (``loop_ps``) is 35.8 ps, both well inside one UI.
Every mux output settles at least 41.9 ps before its latch closes, and
the latch setup has to fit into that. The worst clock to q depends on the
smallest input that a run happens to sample. An earlier run of the bench at
slow, with the clocks started at 1 ns and otherwise as in commit f4096f2, read
26.4 ps for it, 40.9 ps for ``loop_ps`` and 30.6 ps of margin, so these
figures are a spread rather than a bound.

Override and delay
------------------

The override pair must cost the loop nothing in mission mode. The ``bare``
mode of the bench (``python3 benches/dfe.py bare``, with the corner's header
and cell netlist from ``signoff sim``) takes ``XQfa`` and ``XQfb`` out of a
copy of the cell netlist and runs the same pulse runs and the same PRBS run
up to bit 198, without the crossing. Over the same 35 select moves at slow,
the worst select-to-out delay is 8.78 ps with the override pair and 8.27 ps
without it (mean 8.55 and 8.08 ps), so the pair adds about 0.5 ps.
``loop_ps`` moves from 33.40 to 33.87 ps and the decisions are the same
(0 errors in 127 bits). At typical the same comparison gives 6.74 against
6.47 ps (mean 6.60 and 6.34 ps), about 0.3 ps, and ``loop_ps`` 23.51 against
23.29 ps. These figures come from the bench of commit f4096f2, with PWL
sources and level shifters on the code lines, and ``bare`` has not been run
since.

Planted fault
-------------

``tests/faults/dfe_select_polarity.patch`` takes the odd mux's select from the
even latch with its two wires swapped, which feeds h1 back with the wrong sign
on every odd bit. The sign-off applies it to a copy and expects the
``dfe_errors`` row to fail.

The patch was applied with ``patch -p1`` to a copy of the working tree
(without ``build/``) on 2026-12-20, and the ``dfe`` bench run there at typical
through ``signoff sim`` gave 38 errors in the 127 compared bits, so
``dfe_errors`` failed (21 errors in 48 bits with h1 at the wrong sign,
174 CPU s). The pulse runs do not pass through the faulted select, so h1
and its code were the same as without the fault.
