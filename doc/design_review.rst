Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in
it, and a second review of the plan added four cases later. Each row gives the
failing case, its severity, what was done about it, and the test or run that
covers it. Where that test does not exist yet, the row says so and the item
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The monitor clock passed an interpolator, its buffer and a follower that
       the DFE clock did not, so it ran about 20 ps late and the h1 estimate
       read 7.8 mV against 22.9 mV.
     - blocker
     - ``pi_dfe``, a third copy of the interpolator held at its pure-I code,
       clocks the DFE and the divider chain.
     - ``lane.dfe_monitor_skew_ps`` (late interpolator at code 0 against the
       DFE clock), printed at every corner. The model agreement rows are not
       built yet.
   * - R2
     - clk_rx I drove the latches, the divider and both interpolators while Q
       drove only the interpolators, which cost 2 to 4 ps of late range.
     - major
     - Each clk_rx drives exactly three interpolators (``rx_slice``).
     - ``pi_early_sweep`` and ``pi_late_sweep`` behind both clk_rx with the
       lane's clock loads, at every corner.
   * - R3
     - Square clocks through two poles give steps up to 5.1 ps at 15 GHz of
       bandwidth.
     - major
     - The mixing node is band-limited by a cmim across it. At about 10 GHz
       the pairs still switched hard and the steps ran from 1.2 to 4.3 ps, so
       the limit was lowered to about 4 GHz (hand estimate), which gives 1.5 to
       3.0 ps at every corner.
     - The step rows of both sweeps, fast corner included.
   * - R4
     - Taps of 5 mV put the end codes exactly at ±75 mV, and the slow corner
       fell short.
     - major
     - Taps of 5.5 mV (±82.5 mV in 11 mV steps) and selector resistance times
       base current under 0.5 mV. The ladder current from a replica segment on
       vbt fell 20% at cold, so the ladder is an rppd divider from vcc whose
       resistors share one length, and the step follows vcc alone.
     - The ``dac`` rows at every corner.
   * - R5
     - (2k − 15) is always odd, so no code gave 0 V for calibration.
     - major
     - ``cal`` puts both ref_dac outputs on one tap.
     - ``dac.cal_mv`` is printed at every corner. The offset bench, which reads
       offsets against this setting, is not built yet.
   * - R6
     - Shorting the CTLE output left the CTLE offset (about 12 mV at 3 sigma)
       outside the trims.
     - major
     - The calibration switch in ``rx_term`` shorts the CTLE input behind the
       terminations.
     - The offset bench with both CTLE stages ahead of the comparators, not
       built yet.
   * - R7
     - An undegenerated pair's slope at 75 mV falls to 0.2 of its small-signal
       value, which turns a trimmed offset into an 18.5 mV threshold error.
     - major
     - Data and reference pairs of ``cml_comp`` are emitter-degenerated.
     - The offset bench reading thresholds at codes 0 and 15, not built yet.
       The ``dac`` bench reads the whole threshold range through one
       comparator.
   * - R8
     - The mask had to reach h1 plus half the eye, beyond the top code, and a
       2^14 dwell gave 8 errors at MER 1e-3.
     - major
     - Main cursor held to 50 to 75 mV, the sum plus 3 sigma held to 0.9 of the
       top threshold, dwell 2^15, search budgeted at 5 ms.
     - The lane prints the main cursor. The model figure and the
       ``training_time`` row are not built yet.
   * - R9
     - A longer fibre alone keeps 60% of the 15 dB mask area, so no minimum
       area both times out at 22 dB and trains at slow.
     - major
     - The 22 dB case adds trace loss, and the minimum area is chosen on the
       model with 1.5 times of margin each way.
     - The logic bench's 22 dB case, not built yet.
   * - R10
     - One retiming phase for both error streams left a 62.5 ps window over the
       interpolators' range.
     - major
     - Each ``err_xor`` retimes on its own interpolator's clock before the
       select.
     - A monitor-path bench at codes 0 and 15, not built yet.
   * - R11
     - Followers and buffers put 1.53 to 1.65 V across an npn13G2 tail, and the
       corners had no cold low-supply case.
     - major
     - Single-level stages carry an rppd of at least 0.3 V in series with the
       tail collector, and the cold corner (ss, 0 °C, 2.375 V) is locked.
     - ``lane.max_vce_v`` and ``lane.max_lv_v`` at every corner.
   * - R12
     - Training with Python acting every cycle takes 1 to 4 minutes a run and
       an eye-scan dwell up to 56 minutes.
     - major
     - The model sets a seeded error generator once per dwell, the eye scan
       runs only in the model bench.
     - The wall time of every bench, recorded in the README. The logic bench
       is not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The monitor comparators reach the logic only through H XOR L, and one
       cal bit puts both thresholds at 0 V, so a ones-count search on the
       error bit drives the high trim the wrong way and leaves the low trim
       unobservable.
     - major
     - Not built yet. The calibration must trim H with VL held at code 0 (L
       reads 1) and L with VH held at code 15 (H reads 0), each search running
       on the error bit, which needs separate cal settings for VH and VL.
     - The logic bench and the offset bench, not built yet.
   * - S2
     - With no latch after the DFE muxes, each decision is valid for one UI
       only, because the other path reselects the mux in the second UI.
     - major
     - A ``cml_latch`` follows each DFE mux (transparent in the first UI of
       its path), and feeds the other select and the demux.
     - The transistor lane at typical, the ``dfe_loop`` block bench, and a
       one-off run at typical (see Review runs) with h1 = 38.5 mV: 0 errors in
       150 bits with the latches, 36 with them removed.
   * - S3
     - Early and late error streams and both data paths share one demux phase,
       so at an end code error bits can be corrupted or shifted by one, and no
       row checks them.
     - major
     - The odd data path is retimed onto the even timing before its demux.
       The error streams are still open.
     - Not covered yet: the lane compares data bits only.
   * - S4
     - The calibration switch shunts a live line, so a third of the far end's
       signal is left at the comparators and the offset search can stop
       anywhere within about ±9 mV.
     - major
     - Still open. A one-off run at typical confirmed the case: with the far
       end sending, the 23 ohm switch leaves 0.32 of the swing at the pads and
       at the CTLE output (see Review runs).
     - The offset bench with the far end sending, not built yet.
