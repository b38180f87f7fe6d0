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
own channel, with an h1 of 33 to 35 mV at the DFE input. The bench stops
with an error if the pulse runs give less than 30 mV, since the case would
then show little.

The channel is the specification's channel (far end, fibre, trace, pads) with
a second mode group of the fibre that arrives one UI after the first and
carries half the signal. Because everything in front of the pads is linear,
the bench adds the delayed copy to the far-end waveform, so bit n is sent at
0.5 b(n) + 0.5 b(n−1) of the 400 mVppd swing. The CTLE stays at the lane's
code 8. We tried two other channels first, on pulse runs at typical. A slow
far end (a second pole at 3 GHz, CTLE code 2) gave only 23 mV of h1 with a
17.5 mV pre-cursor, and a 2 GHz pole left a tail that closed the eye after
one tap. The same copy at CTLE code 2 gave 38 mV of h1 but only 40 mVpp of
eye. Those trials ran with level shifters on the code lines of the pulse
deck, so the CTLE was still between codes (see Code lines and the h1 step).
``python3 benches/dfe.py pulse CTLE ECHO`` stops after the pulse runs and
prints the cursors for such a trial.

The deck holds the DFE of the slice exactly as ``rx_slice.sp`` wires it. The
bench reads from that file the lines of the four comparators, both muxes, the
three latches, the override network, ``rx_term``, both CTLE stages, the wire
loads of the DFE input, the h1 ``ref_dac`` and the level shifters of ``cal``,
the CTLE code and the h1 code, so the case follows the slice and a planted
fault in it. The DAC outputs ``h1p`` and ``h1n`` reach the comparators
directly. Around these are the far end, the channel and the clock path of the
slice (``clk_rx`` for I and Q, ``pi_dfe`` at pure I, and ``pi_early`` and
``pi_late`` as the other clk_rx loads). ``ckd`` carries its wire load, the
divider ``Xdiv4`` and the two input latches of each data demux. The trims are
at code 16 and there is no mismatch.

The deck has no operating point in ngspice, so every run starts from zero
with the supplies ramped over 1 ns, as the lane does. The clocks run from the
start, because a first clock edge into the perfectly balanced latches at the
end of the ramp once stopped a run with "timestep too small". The far end and
the clocks are B sources with the tanh edges of the lane (Transistor lane,
Stimulus). Every PWL knot is a breakpoint after which ngspice cuts the time
step tenfold, and with PWL sources the runs averaged a step of 2.0 ps under
the 4 ps limit. With B sources they run at close to 4 ps throughout.

Code lines and the h1 step
~~~~~~~~~~~~~~~~~~~~~~~~~~

The code bits are 1.2 V B sources that follow ``vdd`` up, each behind 200 ohm
as in the monitor bench. In the PRBS run every 2.5 V code line comes from its
``lshift`` cell, and the four h1 bits step once, with a CMOS edge (tanh, 20 ps),
from the trained code k to 15 − k. That puts h1 at the wrong sign with the
magnitude of its code, and the change reaches the comparators through the
level shifters, the DAC's select logic and its taps, as it would in the
slice. Nothing else stands between the DAC and the comparators.

The level shifters are slow. Their latch pulls up through a PMOS 0.3 um wide
and 1 um long, and the output inverters then charge the switch gates of the
CTLE and the DAC. From zero supplies the top CTLE bit ``b3h`` (code 8) comes
within 25 mV of vcc only 7.4 ns after the start at fast and 11.7 ns at slow.
After the h1 step the eight h1 lines come within 25 mV of their new rails
2.8 ns (fast) to 5.0 ns (slow) later, and the DAC output ends on a tail with
a time constant of 0.9 to 1.1 ns, so it is within 1 mV of its new level
4.9 ns after the step at fast and 7.5 ns at slow. The step also kicks
``calh`` to −0.81 V (fast) and −0.66 V (slow), and ``calhb`` down to 2.07 V
and 1.91 V, through the gate capacitance of the DAC's refn pass gates. Both
take 5 ns (fast) to 9 ns (slow) to come back within 25 mV of their rails.
These figures are from the PRBS runs of the results below, whose record holds
every shifted line.

The pulse runs end at 2.7 ns, long before any level shifter has settled, so
they keep ideal rails (E sources at vcc or 0) at the settled levels of the
same codes, and the DAC outputs reach the comparators directly there too.
With level shifters in the pulse deck the bench of commit 34af03c read h1 at
40.9 mV at typical, where the settled code gives 33.1 mV.

Schedule
~~~~~~~~

Every bit compared must see a settled DAC. Before the PRBS run the bench runs
a short deck of the h1 and ``cal`` level shifters, ``rx_term`` (which shares
``calh``) and the DAC alone, from zero supplies and with the same code step
at 14 ns. It has no clock and no data, so it runs at a 20 ps step for 5 to
7 CPU s. From it the bench reads when the DAC output comes within 1 mV of its
final level for good, counted from the start and from the step, and the PRBS
run compares bits from 0.3 ns after each of those times. The first compared
bit therefore moves with the corner (bit 68 at fast, 102 at slow).

The PRBS run checks the result. The bench samples the DAC output at every
sampling instant and finds, for each sign, the first instant after which
every sample up to the last compared bit of that sign stays within 1 mV of
the median of the last 16. ``dac_settled_ns`` is that instant at the right
sign, counted from the start, and ``dac_resettled_ns`` the one at the wrong
sign, counted from the code step. ``dac_slack_ns`` is the least time from
either to the first bit compared at its sign, and row ``dfe_dac_settled``
asks it to be at least 0. In the runs below the PRBS run settled within
0.1 ns of the DAC deck, and never more than 5 ps later (Results).

``rail_error_mv`` is the largest distance of a shifted code line from its
rail at the compared bits. At every corner run it is ``b3h`` at the first
bits compared at the right sign, still 60 to 130 mV below vcc, so those bits
see the CTLE a few percent short of its full boost. The bench waits only for
the DAC.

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
#. The DAC deck, which sets the first compared bit at each sign.
#. One PRBS7 run, the I clock placed so that a DFE edge reaches the
   comparators at the chosen instant (the clock insertion delay comes from
   the pulse run). With h1 at code k, one whole PRBS7 period (127 bits) is
   compared. 2.5 UI after the sampling instant of the last of them the h1
   code steps to 15 − k, and the 48 bits from the first one after the DAC
   has settled again are compared with h1 at the wrong sign. Each decision
   is read from ``lep`` or ``lop`` in the middle of the latch's hold phase
   after its sampling edge.

Time step
---------

With B sources the runs take close to the largest step throughout, so the
step sets the cost. We compared the 4 ps step at typical against a 2 ps
reference on the same bits and the same cell netlists, both at the default
tolerance. The comparison was made on 2026-12-20 with the earlier form of the
case, whose code lines were ideal rails and whose wrong sign came from
crossing the DAC outputs at the comparators after bit 198, and it has not
been repeated since the level shifters came in.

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

The 4 ps run was that day's typical run through ``signoff sim``, and the
2 ps run was made at 16:34 UTC through the case mode of the bench with the
step given (``python3 benches/dfe.py case 2``), with the header and cell
netlist that ``signoff sim`` had written for the 4 ps run. At the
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

The PRBS run now waits for the DAC twice, from zero supplies and after the
code step, so it runs for 22.9 ns at fast, 24.5 ns at typical, 25.5 ns at
cold and 27.6 ns at slow, against 18.1 ns before. The DAC deck adds 5 to 7 s
and the pulse runs are as before. Every wait is set by the DAC's settling
through the level shifters, so the bench has little left to cut without a
faster DAC or faster level shifters.

The CPU times below moved with the load of the shared machine, whose load
average was 5 to 9 during these runs. By their file times the runs of the
results table spent 31 to 49 s on the two pulse runs, 5 to 7 s on the DAC
deck and 208 s (slow) to 299 s (cold) on the PRBS run, 7.5 to 11.7 CPU s a
nanosecond. Run one after the other at fast on 2026-12-21 (07:48 to 07:58
UTC, load average rising from 7 to 9), the bench of commit 64770bd took
225 CPU s (pulse runs 24 and 25 s, PRBS run 175 s) and the present bench
342 s (pulse runs 28 and 28 s, DAC deck 5 s, PRBS run 286 s).

In the CI run of 766a6a5 the earlier bench took 174, 150, 175 and 218 CPU s
at typical, slow, cold and fast. If its PRBS run took the same share there as
at fast side by side (78%) and the present PRBS run costs the same a
nanosecond, the present bench would take about 228, 217, 236 and 269 s in
that run, so it is over its budget of 250 CPU s at fast and close to it
elsewhere. The side-by-side pair suggests more, but its load rose between the
two runs.

A 5 ps step took 303 CPU s at fast (``python3 benches/dfe.py case 5`` with
the header and cells of the side-by-side fast run, 08:04 to 08:09 UTC). It ran
through, decided every bit right at code k and gave 16 errors in 48 at
15 − k, but moved h0 by +0.64 mV, h1 by −0.63 mV and h−1 by +0.81 mV against
the 4 ps run, more than the 2 ps reference moved them against 4 ps, so the
bench keeps 4 ps.

Results
-------

All figures are from the schematic netlists, one run a corner through
``signoff sim signoff/cleom.toml dfe --corner CORNER --out build/DIR`` on
2026-12-21 with the bench of commit e19bbaf and the comparator of commit
64770bd (fast from 07:23 UTC, slow, cold and typical one after another from
07:34 to 07:49 UTC). A run of 127 bits proves no error rate. At typical and
slow h1 lies within 0.1 mV of the border between codes 10 and 11 (33.0 mV),
so a small change in the cells can move the code.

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
   * - h1 code k, and 15 − k for the wrong sign
     - 11, 4
     - 11, 4
     - 11, 4
     - 11, 4
   * - eye after the DFE at code k, estimate (mVpp)
     - 50.2
     - 45.4
     - 51.2
     - 54.4
   * - DAC settled from the start, DAC deck / PRBS run (ns)
     - 6.75 / 6.75
     - 8.13 / 8.13
     - 7.25 / 7.25
     - 6.00 / 6.00
   * - DAC settled after the code step, DAC deck / PRBS run (ns)
     - 5.88 / 5.78
     - 7.63 / 7.53
     - 6.38 / 6.28
     - 5.00 / 4.91
   * - first compared bit, right sign / wrong sign
     - 80 / 308
     - 102 / 358
     - 88 / 324
     - 68 / 282
   * - ``dac_slack_ns``
     - 0.31
     - 0.31
     - 0.31
     - 0.31
   * - h1 DAC output, code k (mV)
     - 38.0
     - 36.1
     - 36.1
     - 39.9
   * - h1 DAC output, code 15 − k (mV)
     - −37.9
     - −36.0
     - −36.0
     - −39.9
   * - ``rail_error_mv`` (``b3h`` at the first compared bit)
     - 89.8
     - 129.0
     - 105.0
     - 62.7
   * - errors / bits, h1 at code k
     - 0 / 127
     - 0 / 127
     - 0 / 127
     - 0 / 127
   * - errors / bits, h1 at code 15 − k
     - 16 / 48
     - 15 / 48
     - 18 / 48
     - 16 / 48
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
     - 286
     - 247
     - 337
     - 298

The DAC outputs are the medians of the last 16 samples of each sign. The
CPU times were taken on a shared machine under a load average of 5 to 9, and
Cost gives what they suggest for CI.

On the mended comparator
~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from the same bench on the comparator of commit 452553c
(merge 9da7134), one run a corner through ``signoff sim signoff/cleom.toml
dfe --corner CORNER --out build/DIR`` on 2026-12-21, typical, slow, cold and
fast one after another from 08:24 to 08:45 UTC. The override figures did not
move (254.7, 242.3, 200.7 and 285.2 mV in mission mode) and are left out.
Both h0 and h1 moved by up to 0.6 mV, and the code and the schedule are those
of the first table at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - cold
     - fast
   * - h0 at the sampling instant (mV)
     - 42.1
     - 38.8
     - 39.6
     - 44.6
   * - h1 at the sampling instant (mV)
     - 33.6
     - 33.4
     - 34.8
     - 35.2
   * - h−1 at the sampling instant (mV)
     - 9.6
     - 7.8
     - 7.0
     - 11.1
   * - sampling instant from the pulse peak (ps)
     - −18.2
     - −21.2
     - −22.2
     - −19.2
   * - h1 code k
     - 11
     - 11
     - 11
     - 11
   * - eye after the DFE at code k, estimate (mVpp)
     - 52.2
     - 46.3
     - 52.4
     - 56.2
   * - DAC settled from the start, DAC deck / PRBS run (ns)
     - 6.75 / 6.75
     - 8.13 / 8.07
     - 7.25 / 7.25
     - 6.00 / 6.00
   * - DAC settled after the code step, DAC deck / PRBS run (ns)
     - 5.88 / 5.78
     - 7.63 / 7.53
     - 6.38 / 6.28
     - 5.00 / 4.91
   * - ``dac_slack_ns``
     - 0.31
     - 0.38
     - 0.31
     - 0.31
   * - h1 DAC output, code k / 15 − k (mV)
     - 38.0 / −37.9
     - 35.9 / −35.8
     - 36.0 / −36.0
     - 39.9 / −39.9
   * - ``rail_error_mv``
     - 89.8
     - 129.0
     - 105.0
     - 62.7
   * - errors / bits, h1 at code k
     - 0 / 127
     - 0 / 127
     - 0 / 127
     - 0 / 127
   * - errors / bits, h1 at code 15 − k
     - 16 / 48
     - 15 / 48
     - 18 / 48
     - 16 / 48
   * - clock_to_q_ps
     - 8.2
     - 13.0
     - 10.1
     - 6.3
   * - clock_to_select_ps
     - 16.9
     - 24.2
     - 20.6
     - 13.5
   * - select_to_out_ps
     - 6.7
     - 8.9
     - 8.3
     - 5.2
   * - loop_ps
     - 23.6
     - 33.1
     - 28.8
     - 18.7
   * - settle_margin_ps
     - 50.8
     - 44.9
     - 48.2
     - 53.1
   * - CPU time of the bench (s)
     - 314
     - 278
     - 275
     - 317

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
the latch setup must fit into it. The runs are those of the results above.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - cold
     - fast
   * - clock_to_q_ps
     - 8.9
     - 15.5
     - 11.6
     - 6.6
   * - clock_to_select_ps
     - 17.6
     - 26.6
     - 22.0
     - 13.8
   * - select_to_out_ps
     - 6.7
     - 8.8
     - 8.2
     - 5.2
   * - loop_ps
     - 24.2
     - 35.4
     - 30.2
     - 19.0
   * - settle_margin_ps
     - 50.0
     - 42.2
     - 46.7
     - 52.9

At slow, clock to q plus select to out is 24.3 ps, and the whole loop
through the path latch (``loop_ps``) is 35.4 ps, both well inside one UI.
Every mux output settles at least 42.2 ps before its latch closes, and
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
copy of the cell netlist and runs the same pulse runs, the DAC deck and the
PRBS run up to the last bit at the right sign, with no code step. Over the
same 35 select moves at slow, the worst select-to-out delay is 8.78 ps with
the override pair and 8.27 ps without it (mean 8.55 and 8.08 ps), so the pair
adds about 0.5 ps. ``loop_ps`` moves from 33.40 to 33.87 ps and the decisions
are the same (0 errors in 127 bits). At typical the same comparison gives
6.74 against 6.47 ps (mean 6.60 and 6.34 ps), about 0.3 ps, and ``loop_ps``
23.51 against 23.29 ps. These figures come from the bench of commit f4096f2,
with PWL sources and level shifters on the code lines, and ``bare`` has not
been run since.

Planted fault
-------------

``tests/faults/dfe_select_polarity.patch`` takes the odd mux's select from the
even latch with its two wires swapped, which feeds h1 back with the wrong sign
on every odd bit. The sign-off applies it to a copy and expects the
``dfe_errors`` row to fail.

The patch was applied with ``patch -p1`` to a copy of commit e19bbaf (from
``git archive``) on 2026-12-21, and the ``dfe`` bench run there at typical
through ``signoff sim`` (07:58 to 08:04 UTC) gave 37 errors in the 127 bits
compared at code k, so ``dfe_errors`` failed. With code 15 − k it gave 15
errors in 48 bits, and the run took 323 CPU s. The pulse runs and the DAC
deck do not pass through the faulted select, so h1, its code and the
schedule (bits 80 and 308) were the same as without the fault. The same
patch on a copy of merge 9da7134, with the mended comparator, gave 37 errors
in 127 and 15 in 48 at typical (08:45 to 08:50 UTC, 266 CPU s), so
``dfe_errors`` failed there too.
