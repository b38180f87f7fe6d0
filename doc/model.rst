Statistical model
=================

The model is a statistical eye of the DFE and the monitor, built in NumPy from
block runs of the same corner. It gives the timing margin, the monitor's mask
error rate (MER) over the mask grid, a BER estimate, and the plant on which the
logic's training is closed. ``model/bench.py`` runs it as the command bench
``model``, with every leaf cell of the slice listed, so the block runs see the
corner's header and cell netlists.

Every figure on this page comes from the model unless it says otherwise. A rate
from the model is an estimate under the noise and jitter stated below, and no
rate here was counted in a simulation.

Equations
---------

We write a received sample at time *t* at the DFE comparator inputs as

.. math::

   v(t) = \sum_k a_{-k} \, p(t + kT) + n, \qquad a_k = \pm 1

where *p* is the cursor pulse (half the response to a lone 1 against a run of
0s, as the lane measures it), *T* is one UI (62.5 ps) and *n* is Gaussian noise
of rms σ. Bit 0 is the one sampled and bit −1 the one before. The loop-unrolled DFE and the monitor both know the previous bit, so
we split off the main cursor and h1,

.. math::

   v(t) = a_0 p(t) + a_{-1} p(t + T) + r(t) + n

and the residual ISI *r* (cursors h−3 to h24 except h0 and h1) is a discrete
distribution, built by convolving the two-point distributions of its cursors on
a 0.1 mV grid (0.2 mV in the plant). A cursor that falls between grid points is
shared between its two neighbours, which keeps its mean.

After a 1 the DFE decides with the comparator at +h1, after a 0 with the one at
−h1, where h1 is the measured level of the h1 DAC code with its sign. The BER
at one phase is the mean of the four error probabilities,

.. math::

   \mathrm{BER} = \tfrac14 \sum_{a_{-1}} \left[ P(v < \theta \mid a_0 = 1)
                  + P(v > \theta \mid a_0 = 0) \right], \qquad
   \theta = a_{-1} h_1

and each term is a sum of Gaussian tails over the residual distribution. The
tails are summed directly and never formed as one minus a probability, which
would lose everything below about 1e-16.

The monitor counts a mask error when a sample lies between the VL and VH
thresholds (H xor L). For samples whose previous bit is *b*,

.. math::

   \mathrm{MER}(t, b) = \tfrac12 \sum_{a_0} \left| P(v > V_L) - P(v > V_H) \right|

at the interpolator's phase *t*. The plant gives each conditioned eye as it
is, with *b* the bit that was sent, because h1 acts on the line. The logic
files a hit under the bit that it decided, which is wrong at the bit error
rate, so it reads (1 − BER) MER(*t*, *b*) + BER MER(*t*, 1 − *b*). The logic
bench's harness brings that mix in once, through its own bit errors (Logic,
section Logic bench).

Jitter is a distribution of sampling offsets, the convolution of a Gaussian
(random jitter, rms) and an arcsine density on ±A (sinusoidal jitter of
peak-to-peak 2A at a random phase). The bathtub is the BER without jitter on a
0.25 ps grid, interpolated on its logarithm to a 0.025 ps grid and convolved
with the jitter there. On the coarse grid alone a tail that falls by decades
within one step comes out several times too low. The timing margin is the
width in UI of the bathtub at a BER of 1e-12 around its lowest point.

The comparator's preamp bandwidth acts on the pulse as a single pole for the
BER and the MER. The eye compared with the transistor lane is taken at the DFE
input itself, without that pole.

Assumptions
-----------

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Quantity
     - Value
     - Source
   * - Random jitter
     - 1 ps rms
     - the specification's margin condition, also used in the plant
   * - Sinusoidal jitter
     - 10 ps pp for the margin, 0, 10 and 20 ps pp for the opening
     - the specification
   * - Noise σ
     - CTLE output noise behind the comparator's pole, plus the comparator's
       own input-referred noise
     - ``.noise`` runs at the corner (below)
   * - Untrimmed offsets of the eight comparators
     - fixed-seed draw, 5.4 mV rms
     - two CTLE pairs (3.9 mV at the CTLE output) and one comparator pair
       (3.7 mV), from the kit's npn13G2 mismatch at 27 °C
   * - Slow tail added to every pulse from 2 UI after its peak
     - 0.14 mV, decaying with 3.2 ns
     - the transient pulse at typical, CTLE code 8 (below)
   * - Decision errors
     - not propagated through the DFE
     - error bursts are not modelled

The model leaves out the latch's own noise and metastability, the monitor's soft
mask edges (design review D5), and the residual data that a far end keeps
sending through the calibration switch.

Block runs
----------

All runs use the sign-off header and cell netlists of the corner.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Run
     - Deck
     - What the model takes
   * - CTLE response
     - 50 ohm differential source, ``rx_term``, both ``ctle_stage`` with the
       code through ``lshift``, 40 fF of wire and eight ``cml_comp`` inputs;
       ``.op``, ``.ac`` from 1 MHz to 50 GHz at every code, ``.noise`` at codes
       0, 5, 10 and 15
     - DFE input over pad voltage, and the pads' reflection, cascaded with the
       channel's S21 and S22 into the pulse at each code (22 dB channel too);
       the noise density at the DFE input
   * - Comparator
     - one ``cml_comp`` behind 50 ohm, loaded by a ``cml_latch``
     - preamp gain and −3 dB bandwidth, input-referred noise (output noise over
       the gain), threshold shift of all 32 trim codes
   * - Threshold DAC
     - the deck of ``benches/dac.py``, imported
     - the threshold of every DAC code, used for VH, VL and h1
   * - Clocks
     - both ``clk_rx``, ``pi_dfe`` at pure I and both monitor interpolators at
       one code, with the capacitor clock loads of ``benches/pi_sweep.py``, one
       run a code
     - DFE clock insertion from the source, and each early and late code's
       delay from the DFE clock

The AC deck needs an operating point, and ngspice finds none for the chain
without help (gmin and source stepping fail, with the latch master tracking or
not). It does find one for the chain without comparators and for a comparator
alone at the same common mode, and every comparator sits at the same point, so
each code first runs those two and seeds the full chain with their node
voltages as nodesets. After a second ``alterparam`` or an ``alter`` of the
code bits in the same session Newton no longer converged, so each code is its
own run.

The eight comparators of the chain are identical and hang on the same nets
(data, references, clocks and ``vbt``), so the deck carries one of them and
draws its pin currents seven times more through current-controlled sources
(``model.blocks.chain_lines()``). The operating point and the AC response are
those of eight comparators: against the deck with all eight, the AC response
at slow, code 6, agreed to 1.6e-9 and the pad ratio to 2e-11. The noise of the
seven copies is coherent with the one, which reads the noise at the DFE input
high: at typical, code 5, the density was at most 3.0% high and its rms behind
a 10 GHz pole 0.97% high, and the model's noise figure rose from 1.5033 to
1.5056 mV. We keep that small pessimism because the deck with eight
comparators costs ten times as much at slow (below).

The DFE samples each code at the peak of its pulse, which is also where the
lane places its clock. ``model.blocks.sampling_phase()`` gives that peak from
the far-end bit start, the DFE clock insertion, and their difference, for the
lane bench.

AC response against a transient pulse
-------------------------------------

The transient check runs two identical chains (channel, pads, CTLE, eight
comparators) from one operating point, one of them sent a lone 1, and takes
half their difference, so that start-up and thermal settling cancel (design
review A7). At typical, CTLE code 8, ``model.blocks.tran_pulse()`` over 7 ns at
a 1 ps step (803 CPU s, run by hand) against the AC pulse of the same code
gave the table below. That run had all eight comparators in each chain; the
deck now carries one comparator a chain with copied pin currents, as the AC
deck does, and was not run again.

.. list-table::
   :header-rows: 1

   * - Cursor
     - h−1
     - h0
     - h1
     - h2
     - h3
     - h5
   * - AC and channel (mV)
     - 13.90
     - 63.95
     - 6.12
     - −3.00
     - 0.53
     - 0.27
   * - Transient difference (mV)
     - 14.04
     - 62.72
     - 6.26
     - −2.85
     - 0.64
     - 0.38

The peaks lie at 562.2 and 562.6 ps from the far-end bit start, and every
cursor from h−2 to h59 agrees within 1.23 mV (the main cursor, 1.9%). The
transient pulse also carries a slow tail that the AC response lacks, about
0.1 mV at 0.3 ns after the peak and 0.02 mV at 6 ns, which sums to 4.5 mV over
h5 to h59. It decays with about 3.2 ns, close to the npn13G2 thermal time
constant. The model adds it to every pulse as stated above, which is an
extrapolation from one code at one corner. The run costs too much for the
bench, so the bench does not repeat it.

22 dB channel
-------------

The 22 dB channel is the specification's channel with a longer module trace of
the same stripline: 23.3 cm instead of 6 cm, so that skin and dielectric loss
grow together and the whole channel with pads loses 22.0 dB at 8 GHz.
``channel/build.py`` fits it like the first channel and writes
``channel/channel_22db.sp`` (subcircuit ``channel_22db``) and
``channel/loss_22db.png``. ``tests/test_channel.py`` checks its loss, its fitted
pulse against an FFT of S21, and its pulse in ngspice.

.. image:: ../channel/loss_22db.png

Plant
-----

``model.plant.Plant`` is the slice as the logic's harness sees it. It is written
to and read from JSON, and it holds the pulse of every CTLE code, σ per code,
the comparator bandwidth, the measured DAC levels, the interpolator delays, the
untrimmed offsets, the trim shifts and the jitter.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Method
     - Answer
   * - ``ones_probability(comparator, trim)``
     - P(decide 1) with the inputs shorted and the reference at 0 V:
       Φ(−(offset + shift(trim)) / σ). A higher trim code raises the
       threshold, and an offset beyond ±31 mV never reaches 0.5.
   * - ``mask_error_probability(ctle, h1, vh, vl, code, late, previous)``
     - MER of one monitored sample at the interpolator code's phase, given the
       decided previous bit, with 1 ps rms random jitter
   * - ``bit_error_probability(ctle, h1)``
     - BER of the DFE at its clock, with 1 ps rms random jitter

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Figure
     - Typical
     - Note
   * - ``train_ms``, reset to mission mode
     - 2.17 ms
     - the logic (``benches/train.py``) on the 15 dB plant, seed 1
   * - Codes found: CTLE, h1, VH, VL, early, late
     - 4, 9, 11, 7, 7, 6
     -
   * - ``margin_ui`` at 1e-12, 10 ps pp SJ and 1 ps rms RJ
     - 0.53
     - at the codes found; limit 0.25, stretch 0.35
   * - BER at the DFE clock, same jitter
     - 4.5e-90
     - an estimate, with the noise below
   * - Horizontal opening at MER 1e-3 with 0, 10 and 20 ps pp SJ
     - 15, 12, 7 codes
     - the mask found (VH, VL), the wider of the two conditioned eyes
   * - ``opening_fall_codes``
     - 3
     - limit 1
   * - ``mer_floor``
     - 9.3e-10
     - one error in a dwell of 2^30 samples, the logic's longest
   * - Cursors h−1, h0, h1, h2 at the codes found
     - 15.2, 63.1, 13.7, 0.3 mV
     -
   * - Tail, h5 to h59 summed
     - 5.7 mV
     - mostly the slow tail added from the transient pulse
   * - Noise σ at the comparator
     - 1.50 mV
     - 1.42 mV of it is the comparator's own
   * - Comparator gain, bandwidth
     - 0.88, 25.6 GHz
     - preamp
   * - Trim step, worst residual after training
     - 4.11 mV, 3.14 mV
     - residual on the drawn offsets
   * - Eye height after h1 at the DFE input, worst case
     - 86.3 mV
     - no noise or jitter, h1 at the DAC level of the code found
   * - R8: h1 + half the eye + 3σ, against 0.9 of the top threshold
     - 57.1 mV, 75.6 mV
     -
   * - R9: largest clean mask inside the eye, 15 dB and 22 dB
     - 1287, 584 mV·ps
     - see below
   * - DFE clock insertion from the source
     - 42.3 ps
     - capacitor clock loads
   * - Sampling phase, far-end bit start to pulse peak
     - 566.0 ps
     - at the CTLE code found

These figures come from the model part of the lane comparison run at typical
(``signoff sim`` of the ``lane`` bench pointed at ``model/bench.py lane``, ``-j
1``, schematic netlists of the working tree of 2026-12-20 at 16:13 UTC), which
computes exactly what the ``model`` bench does. The model part took 234 CPU s,
of which the block runs took 208 s.

The bathtub at typical was drawn from the plant file of the lane bench at
typical in the CI run of commit 725c586 on 2026-12-20 (``python3
model/plot.py PLANT.json 4 9 doc/bathtub_typical.png``), at the trained
codes CTLE 4 and h1 9. Its opening at 1e-12 is 0.53 UI with 10 ps
peak-to-peak SJ, the bench's ``margin_ui`` at that corner.

.. image:: bathtub_typical.png

The columns below come from the ``model`` bench in the CI run of commit
725c586 on 2026-12-20 (schematic block runs, the minimum area at 57 units).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - cold
     - fast
   * - ``margin_ui``
     - 0.530
     - 0.518
     - 0.514
     - 0.533
   * - ``opening_fall_codes``
     - 3
     - 3
     - 4
     - 4
   * - ``train_ms``
     - 2.17
     - 2.30
     - 2.17
     - 2.30
   * - CTLE, h1 codes found
     - 4, 9
     - 4, 9
     - 5, 9
     - 7, 9
   * - Noise σ (mV)
     - 1.51
     - 1.67
     - 1.45
     - 1.44
   * - R8 reach against limit (mV)
     - 57.1 / 75.6
     - 53.7 / 71.3
     - 49.0 / 71.9
     - 50.6 / 79.7
   * - R9 masks, 15 dB and 22 dB (mV·ps)
     - 1287 / 584
     - 1141 / 566
     - 1230 / 563
     - 1341 / 560
   * - Model CPU s
     - 215
     - 449
     - 200
     - 205

At slow every CTLE code's operating point goes through gmin stepping. The
cause is the npn13G2 model at 100 °C. Newton from ngspice's junction starting
point does not converge for it at all, so even one npn13G2 biased at 0.8 V
needs gmin stepping from about 50 °C up, with self-heating on or off, while it
converges in 11 iterations at 27 °C. Nodesets from the chain's own converged
point do not help, because the failure is not in the start. With eight
comparators in the deck the dynamic gmin stepping failed and the true gmin
stepping that followed took 40 to 110 s a code, 2,110 CPU s for the block runs
at slow against 208 s at typical. With one comparator carrying the others the
true gmin stepping takes about a tenth of that (code 6: 12.8 s against 124 s),
and the model bench took 422 CPU s at slow and 225 s at typical
(``signoff sim`` of the model bench on 2026-12-20, before the commit that
brought it in). A transient operating point (ngspice's ``optran``) was faster
still but not used: it leaves every master latch latched to one side, its AC
response lay 1.3% (slow, code 6) and 2.6 to 3.6% (typical, code 6) below that
of the balanced point, and it moved by 2 to 3% between a 200 ns and a 1 µs
ramp.

A mask counts toward the R9 area only when it lies between the two rails of its
conditioned eye at the DFE clock, because a mask above or below every sample
also reads no errors. The largest mask is taken over every pair of DAC codes
and every CTLE code, the smaller of the two conditioned eyes, with its width
from the clean run of interpolator phases around the DFE clock. The ratio of
the two areas is 2.2 at typical and cold, 2.0 at slow and 2.4 at fast (CI run
above), so a minimum area with 1.5 times of room each way (a ratio of 2.25)
fits at fast and just misses at the other corners on this measure. The
logic's own search scores an eye by its clean run of DAC slots times the width
of its mask, and on that rule the model plants of every corner leave 1.60
times of room below the 15 dB areas and 1.58 times above the 22 dB areas for
the minimum area of 57 units (``doc/logic.rst``).

Planted fault
-------------

``tests/faults/ctle_degeneration.patch`` draws the CTLE degeneration resistor
2.1 um long instead of 0.7 um, about three times its resistance, a slip in
sizing that the model must catch. The sign-off plants it in a copy and expects
``timing_margin`` to fail. On a copy of the tree at typical the main cursor at
CTLE code 0 fell from 62.5 to 19.9 mV, the logic still reached mission mode
(2.07 ms) but with h1 at code 13 (about 62 mV) against a channel h1 of
2.4 mV, and ``margin_ui`` was 0 (``opening_fall_codes`` 0 as well).
With h1 at the better of the two codes nearest the channel's h1, the margin at
CTLE codes 0, 2, 4 and 8 came out at 0.20, 0.13, 0.18 and 0.14 UI (hand runs of
the CTLE decks on the patched cells, with the other block runs of typical), so
the row fails at any of those codes even when h1 is right.

Lane comparison
---------------

As ``lane`` (``python3 model/bench.py lane``) the same script goes on to the
transistor lane through ``benches/lane.run()``, with the CTLE, h1, VH, VL and
early codes that the logic found, the sampling phase of the model, every trim
at 16 and the late interpolator at its pure-I code. The lane has no mismatch,
so the trims that cancel the plant's drawn offsets would add offsets of their
own, and it reads its skew figure at late code 0. The model's waveform for the
same PRBS7 bits is the noiseless superposition of the pulse, and both eyes
after h1 are read at the lane's DFE instants with the lane's measured h1. The
width is the span of sampling offsets where that eye stays open.
``eye_height_error_pct`` and ``eye_width_error_pct`` are the model's difference
from the lane in percent of the lane. The specification allows 20%.

The lane bench is meant to run this mode, so that the lane rows judge the
codes that the logic trains on each corner's model. Until ``signoff/cleom.toml``
points its ``lane`` bench at ``model/bench.py lane``, CI runs
``benches/lane.py`` on the committed codes and the two agreement rows stay
open. A training that ends short of mission mode, a failed block run and a
failed lane run all end the mode with a non-zero exit, so none of them can
pass a lane row. The mode prints every figure of ``benches/lane.py`` that the
lane rows and the README read (errors, bits, eye after h1, h1 DAC output,
power, skew, highest npn13G2 Vce, widest sg13_lv difference) without a prefix,
the model's figures with the prefix ``model_``, and ``lane_cpu_s`` and
``cpu_s_per_bit`` for the lane's own part.

The mode simulates 176 bits (``LANE_BITS``) and compares 136, one PRBS7 period
past the 40-bit pipeline in whole words, and its eye window holds a full
period. The bench's own ``benches/lane.py`` keeps 296 bits. The two lengths
were compared at typical on the same trained codes (CTLE 3, h1 9) and the same
block runs:

.. list-table::
   :header-rows: 1

   * - Bits simulated / compared
     - 296 / 256
     - 176 / 136
   * - Errors
     - 0
     - 0
   * - Eye height after h1 (mV)
     - 84.95
     - 85.35
   * - Lane power (mW)
     - 310.9
     - 311.3
   * - Lane CPU s, CPU s a compared bit
     - 437, 1.71
     - 321, 2.36

The shorter run saves about 116 CPU s a corner and stays under the 3 CPU s a
compared bit of the cost aim.

Both corners were run through ``signoff sim`` with the ``lane`` bench pointed
at ``model/bench.py lane`` (``-j 1``, schematic netlists of the working tree of
2026-12-20 at 16:13 UTC):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
   * - Trained CTLE, h1, VH, VL, early codes
     - 4, 9, 11, 7, 7
     - 3, 9, 11, 7, 9
   * - Errors / bits compared
     - 0 / 136
     - 0 / 136
   * - Eye height after h1, lane / model (mV)
     - 84.7 / 86.3
     - 75.6 / 76.6
   * - ``eye_height_error_pct``
     - 1.8%
     - 1.3%
   * - Eye width after h1, lane / model (ps)
     - 59.1 / 59.2
     - 59.3 / 59.5
   * - ``eye_width_error_pct``
     - 0.17%
     - 0.21%
   * - h1 DAC output in the lane (mV)
     - 16.7
     - 17.2
   * - Sampling phase, measured / placed (ps)
     - 565.5 / 566.0
     - 570.6 / 570.3
   * - Lane power (mW)
     - 307.6
     - 257.9
   * - DFE clock to late interpolator at code 0 (ps)
     - 0.25
     - 0.50
   * - Highest npn13G2 Vce, widest sg13_lv difference (V)
     - 1.28, 1.24
     - 1.16, 1.19
   * - CPU s: whole run, block runs, lane
     - 520, 208, 286
     - 2,373, 2,110, 242

At slow the eye after h1 is 75.6 mV on transistors, over the specification's
60 mV, where the codes trained before the search was corrected (CTLE 3, h1 10)
gave 55.0 mV. Every lane row is met at both corners. The slow run still spends
2,110 of its 2,373 CPU s in the block runs (see the cost at slow above).

