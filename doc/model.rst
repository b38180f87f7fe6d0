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

Comparator memory
-----------------

A comparator at speed keeps part of the bit before the one it samples
(Monitor, section Mask edges). The model takes that part as a share *s* of the
input one UI earlier at the same phase. A comparator with threshold θ decides
as if its input were

.. math::

   v(t) + s \left[ v(t - T) - \theta \right]

so it decides 1 when (v(t) + s v(t − T)) / (1 + s) exceeds θ. In the cursors of
the equations above, every cursor *c*\ :sub:`k` becomes
(*c*\ :sub:`k` + *s c*\ :sub:`k−1`) / (1 + *s*), and σ becomes
σ √(1 + *s*\ :sup:`2`) / (1 + *s*), because the noise of two samples one UI
apart is taken as independent. The main cursor gains *s* times h−1 and h1 gains
*s* times the main cursor, so the two conditioned eyes move apart. With the
cursors of the typical corner at CTLE code 4 (h−1 15.2, h0 63.1, h1 13.8 mV,
section Figures) and *s* = 0.09, the comparators decide h0 as 59.1 mV and h1
as 17.9 mV. The DFE comparators carry the same share as the monitor's, so the h1
that the DFE needs is the decided one, and that is also the one that the
monitor's conditioned eyes show the logic.

The share acts on both conditioned eyes, so on the MER of the bench and on the
MER that the logic reads through the plant, on the DFE decisions, the BER and
the bathtub, and on the rails between which a mask must lie
(``model.eye.decided_cursors()``). Three things are left as they were. The eye
after h1 that is compared with the lane (``eye_height_mv`` and the lane
comparison) is the waveform at the DFE input, and ``eye_height_decided_mv``
gives the same worst-case eye as the comparators decide it. R8 reads the
waveform too. The calibration with shorted inputs (``ones_probability``) keeps
its σ, because the share does not move the threshold at which half of the
decisions are ones.

*s* comes from the comparator's memory table ``benches/comp_memory.toml``,
which ``make comp-memory`` fits from the ``comp_speed`` bench at each corner
(schematic). The model bench reads ``share`` for its corner and prints it as
``comp_share``. A missing file, corner or key, or a share that is not a number
between −1 and 1, fails the bench. A negative share is a comparator whose
decision leans away from the bit before, and the same equations hold for it.
With *s* = 0 the model is the one without memory: the model bench at typical
with a local table of share 0 (code of commit 43fd251, 2026-12-21) printed
every figure of the same bench on commit 64770bd to the last digit, apart from
the CPU seconds and ``plants_agree``, which compares with plant files that
carry no share.

The comparator before its mend kept 8.3% to 9.0% of the bit before at typical
(Monitor, section Mask edges). To see what such a share does, we ran the model
bench at every corner with local tables of share 0 and 0.09, the typical figure
taken for all four corners (code of commit 7f3a0d5, at typical 43fd251, which
gives the same figures, 2026-12-21, and at slow with share 0 the bench on
64770bd). The reference areas are the logic's own score of the best CTLE code
(Logic, section Search), at share 0 on the committed reduced plants and at
0.09 on the bench's plant files.

.. list-table::
   :header-rows: 1

   * - Share 0 → 0.09
     - typical
     - slow
     - cold
     - fast
   * - CTLE, h1, VH, VL codes found
     - 4, 9, 11, 7 → 7, 9, 10, 7
     - 4, 9, 11, 7 → 6, 9, 10, 7
     - 4, 9, 11, 7 → 6, 9, 10, 7
     - 7, 9, 10, 6 → 8, 9, 10, 7
   * - h1 at the DFE input at those codes (mV)
     - 13.8 → 7.8
     - 12.7 → 9.3
     - 12.0 → 8.0
     - 9.8 → 8.0
   * - ``margin_ui``
     - 0.538 → 0.550
     - 0.527 → 0.520
     - 0.545 → 0.543
     - 0.541 → 0.559
   * - ``eye_height_mv`` (DFE input)
     - 80.1 → 69.2
     - 74.7 → 67.9
     - 75.7 → 68.0
     - 75.0 → 71.2
   * - ``eye_height_decided_mv``
     - 80.1 → 74.6
     - 74.7 → 73.4
     - 75.7 → 73.6
     - 75.0 → 76.2
   * - Horizontal opening with 0, 10, 20 ps pp SJ (codes)
     - 15, 12, 7 → 17, 13, 10
     - 14, 11, 7 → 16, 12, 8
     - 15, 12, 8 → 17, 13, 9
     - 15, 11, 7 → 17, 14, 10
   * - R9 masks, 15 dB and 22 dB (mV·ps)
     - 1314 / 584 → 1285 / 640
     - 1167 / 566 → 1058 / 567
     - 1280 / 563 → 1238 / 615
     - 1355 / 600 → 1332 / 542
   * - Reference area, 15 dB and 22 dB
     - 102 / 36 → 96 / 36
     - 91 / 39 → 90 / 39
     - 98 / 36 → 98 / 42
     - 98 / 39 → 96 / 33

The share adds to h1 what the DFE must cancel, so the logic trains a stronger
CTLE (less h1 on the line) with the same h1 code. The eye on the line gets
smaller by 4 to 11 mV, the decided eye changes by 1.2 to 5.5 mV, and the
timing margin hardly moves. The 22 dB training still times out at every
corner. At cold the 22 dB reference
area of 42 left the minimum area of 60 only 1.43 times of room above it,
short of the 1.5 that the logic's test asks, so the minimum is now 64 (Logic,
Search).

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
   * - Slow tail (npn13G2 self-heating) added to every pulse from its rising edge
     - fitted at each corner, about 13% of the pulse level settling with about 12 ns
     - a step run at CTLE code 8 in the bench (below)
   * - Decision errors
     - not propagated through the DFE
     - error bursts are not modelled
   * - Comparator memory
     - share *s* of the input one UI earlier, the same for every comparator
     - the comparator's memory table of the corner (``comp_speed``, schematic)

The model leaves out the latch's own noise and metastability, the monitor's soft
mask edges (design review D5), and the residual data that a far end keeps
sending through the calibration switch. It also leaves out the slow tail
beyond h24, because the eye takes cursors h−3 to h24 only. At typical that is
88% of the tail of each bit, about 0.55 mV rms on random data and up to
10.8 mV on an endless run of one bit (arithmetic on the fit at typical).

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
       0, 5, 10 and 15, and at code 8 a ``.tran`` step from the operating point
     - DFE input over pad voltage, and the pads' reflection, cascaded with the
       channel's S21 and S22 into the pulse at each code (22 dB channel too);
       the noise density at the DFE input; the slow tail from the step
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
comparators costs ten times as much at slow (below). These comparisons were
run on 2026-12-20, when the deck with one comparator came in, and were not
repeated.

The DFE samples each code at the peak of its pulse, which is also where the
lane places its clock. ``model.blocks.sampling_phase()`` gives that peak from
the far-end bit start, the DFE clock insertion, and their difference, for the
lane bench.

Self-heating and the slow tail
------------------------------

The npn13G2 model has self-heating on, and ngspice 45 gets it wrong in the AC
analysis. A one-transistor deck at typical shows it:

.. code-block:: spice

   Vcc vcc 0 2.5
   Vb b 0 dc 0.88 ac 1
   Rc vcc c 300
   XQ c b 0 0 npn13G2 Nx=1
   * ac dec 10 1e3 1e11, then dc vb 0.879 0.881 0.001

The AC gain is −4.10 at 1 kHz and −5.14 at 100 MHz, while the slope of the DC
sweep at the same point is −6.90. With ``selft=0`` on the device all three
read −4.59. So at low frequency the AC run puts the heating in with the wrong
sign. The CTLE chain shows the same thing. At typical, CTLE code 8, the AC run
gives 0.2025 from source EMF to DFE input at 1 MHz, where two operating points
at ±0.2 V give 0.2288 (0.2167 with self-heating off). Every pulse of the model
comes from the AC run, so every pulse carries this error below about 100 MHz.
A transient from the operating point gets it right and heads for the DC value.

To find where the slow tail of the old transient pulse check came from, we ran
the parts apart at typical. The channel's SPICE macromodel alone, driven with
one bit behind 50 ohm and loaded by the pads, gives the pulse of the FFT of its
S21 within 8 µV from h20 to h100 (h5 to h59 sum to 6.05 mV against 6.07 mV),
so the channel makes no tail. The CTLE chain alone, stepped from its operating
point, leaves its AC step response by 2.55 mV after 7.7 ns with self-heating
on, and by a constant 0.07 mV with it off. The tail is therefore the chain's
self-heating, missed by the AC run. It settles with about 12 ns, slower than
the 4.9 ns of one npn13G2's own thermal time constant. These runs were made on
2026-12-21 with scripts that are not kept in the project.

The model bench measures the tail at every corner. The AC run of CTLE code 8
also carries a step: the source rises by 0.2 V of EMF (differential, behind
2 × 50 ohm) at 0.2 ns with a 25 ps edge, and ``tran 10p 16n`` runs from the
operating point. The same code's AC response times the spectrum of the same
ramp gives the step that the AC run predicts. Their difference is timed from
the step's 50% point at the DFE input and fitted from 8 UI on with
*A* (1 − exp(−*x*/τ)) (``model.blocks.fit_tail()``). A fit that leaves more
than a tenth of the difference unexplained fails the bench. Each pulse then
gets

.. math::

   p_\mathrm{slow}(t) = \frac{A}{S} L \left[ g(x) - g(x - T) \right], \qquad
   g(x) = 1 - e^{-x/\tau}, \quad x = t - t_\mathrm{peak} + T/2

where *S* is the level of the step in the AC run and *L* is the pulse's own
level for a long run of ones (the cursor scale times the DC transfer of its
channel and code). One step from the operating point is enough because the
output of the symmetric chain is odd in its input. The opposite step gave the
mirror image within 2 µV, and a quarter of the step gave a difference 2.8%
larger in proportion. A 10 ps time step moved the difference at 7.7 ns by 6 µV
from that of a 1 ps step. The ratio *A*/*S* hardly depends on the code: at
typical, codes 0, 8 and 15 gave 12.9%, 13.3% and 13.6% (fitted from 4 UI, the
same runs as above), so code 8 stands for all of them.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - cold
     - fast
   * - ``slow_tail_pct``, *A*/*S* (%)
     - 13.34
     - 11.35
     - 13.72
     - 14.38
   * - ``slow_tail_tau_ns``, τ (ns)
     - 12.07
     - 12.68
     - 12.73
     - 11.80
   * - ``slow_tail_fit_uv``, rms left by the fit (µV)
     - 13.6
     - 18.8
     - 23.4
     - 10.5
   * - CPU s of the step in the code-8 run
     - 5.5
     - 13
     - 6.5
     - 5.4

The figures come from the ``plants`` bench in ``make -j3 plants`` on commit
d35b126 (2026-12-21), and the ``model`` bench printed the same in the runs
below. The CPU seconds are the difference between the code-8 deck with and
without the step on the same day, the mean of two pairs of runs (one pair at
cold). At the trained
codes of typical (CTLE 4) a lone bit leaves 0.063 mV of tail one UI after its
peak, and the tail sums to 2.97 mV over h5 to h59.

The tail replaces an older estimate of 0.14 mV decaying with 3.2 ns, taken from
a transient pulse check (``model.blocks.tran_pulse()``, two chains with eight
comparators each behind the channel macromodel, typical, code 8, 7 ns at a
1 ps step, 803 CPU s). That check found every cursor from h−2 to h59 of the AC
pulse within 1.23 mV of the transient one (the main cursor 63.95 against
62.72 mV), with the peaks at 562.2 and 562.6 ps. It was not repeated on the
present deck.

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
untrimmed offsets, the trim shifts, the jitter and the comparator's share of
the bit before, which every answer below except ``ones_probability`` carries.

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

The mended comparator (larger preamp current on 189 ohm, a 2 mA master, a
kickback cure and a trim range of about ±80 mV) came in with its memory table
(commit 452553c). A later table (commit f0a4ebf, the same ``cml_comp``)
changed only the typical share, from 0.0225 to 0.0175. After ``make -j2
plants`` (commit ecf30fc, 2026-12-21, and the typical and slip plants again on
commit 2c0c1a0), the ``model`` bench, ``signoff sim signoff/cleom.toml model
--corner CORNER --out build/model-CORNER``, gave the figures below on commit
ecf30fc at slow, cold and fast and on commit 2c0c1a0 at typical, the same
day. The columns marked share 0 come from the logic trained on the
same bench's 15 dB plant file with its share set to 0
(``benches/train.py``, seed 1), and the margin and eyes of ``model.eye`` at
the codes found, so they show what the share alone does.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - cold
     - fast
   * - ``comp_share`` (memory table, ``comp_speed``, schematic)
     - 0.0175
     - 0.030
     - 0.010
     - 0.030
   * - Codes found: CTLE, h1, VH, VL, early, late
     - 4, 9, 10, 7, 5, 7
     - 4, 9, 10, 7, 6, 8
     - 4, 9, 10, 6, 8, 7
     - 7, 9, 10, 6, 7, 6
   * - The same with share 0
     - 4, 9, 10, 6, 8, 7
     - 3, 9, 10, 7, 6, 8
     - 2, 9, 11, 7, 6, 5
     - 5, 9, 10, 6, 7, 6
   * - ``margin_ui`` (share 0)
     - 0.537 (0.539)
     - 0.527 (0.521)
     - 0.546 (0.519)
     - 0.555 (0.545)
   * - ``eye_height_mv``, DFE input (share 0)
     - 80.3 (80.3)
     - 73.0 (76.3)
     - 75.0 (77.5)
     - 76.3 (81.7)
   * - ``eye_height_decided_mv``
     - 80.4
     - 74.8
     - 75.6
     - 78.1
   * - ``train_ms``
     - 2.17
     - 2.30
     - 2.30
     - 2.30
   * - Horizontal opening with 0, 10, 20 ps pp SJ (codes)
     - 17, 14, 11
     - 18, 14, 10
     - 15, 12, 7
     - 15, 12, 8
   * - ``opening_fall_codes``
     - 3
     - 4
     - 3
     - 3
   * - R9 masks, 15 dB and 22 dB (mV·ps)
     - 1359 / 575
     - 1195 / 597
     - 1289 / 596
     - 1429 / 601
   * - Reference area of the best code, 15 dB and 22 dB (the same with share 0)
     - 98 / 39
     - 96 / 36
     - 98 / 39
     - 102 / 39
   * - ``timeout_22db``, clocks
     - 1, 1,264,135
     - 1, 1,264,135
     - 1, 1,264,135
     - 1, 1,264,135
   * - ``plants_agree``
     - 1
     - 1
     - 1
     - 1
   * - ``noise_mv``
     - 1.53
     - 1.71
     - 1.50
     - 1.45
   * - Comparator gain, bandwidth (GHz)
     - 0.81, 56.9
     - 0.77, 46.1
     - 0.78, 49.1
     - 0.85, 68.7
   * - Trim step, worst residual after training (mV)
     - 6.81, 4.89
     - 6.86, 4.89
     - 5.60, 4.89
     - 7.26, 4.89
   * - ``cpu_s`` (``block_cpu_s``)
     - 272 (205)
     - 368 (305)
     - 190 (134)
     - 175 (127)

The reference areas are the logic's own score (Logic, section Search) on the
committed reduced plants, and ``tests/logic/test_logic_support.py`` checks
that the minimum area (60 then, 64 now) lies 1.5 times below the 15 dB area
and 1.5 times above the 22 dB area at every corner. It passed on these plants (2026-12-21),
with 1.63, 1.60, 1.63 and 1.70 times of room below the 15 dB areas and 1.54,
1.67, 1.54 and 1.54 times above the 22 dB areas. The worst trim residual is
4.89 mV at every corner because the logic settles within one code of the
ideal trim and one comparator (``mhe``, 4.89 mV untrimmed) stays at code 16,
where the ideal is 15.

At these shares the trained CTLE code moves by up to two codes from where it
would be without the memory, the h1 code does not move, and the margin moves
by −0.002 to +0.027 UI. The comparator deck costs more than before at typical
and slow (45 and 40 s of wall time against 9 and 12 s), because 32 and 35 of
its 35 operating points now need gmin stepping, while it takes 2 s at cold and
7 s at fast. The DAC deck, which also holds the comparator, went from 24 to
30 s to 36 to 43 s. The CPU seconds follow the load of the machine: at typical
the bench took 244 CPU s (178 s of block runs) on commit ecf30fc with the
share of 0.0225 (codes 4, 9, 10, 7, 6 and 7, trained in 2.30 ms, margin
0.537), and 272 s on 2c0c1a0 while the logic bench ran beside it.

The tables below are from the comparator before its mend. The figures in them
come from the ``model`` bench, ``signoff sim
signoff/cleom.toml model --corner CORNER --out build/model-CORNER``, run at
every corner on 2026-12-21 on commit f91f0fd (schematic block runs, the
reduced plants of ``make plants`` committed, the minimum area at 57 units),
except where a row names the ``lane`` runs of commit ec5daaa below, which
trained on the search with the plateau within a sixteenth of the best and
the minimum area at 60. At typical both runs gave the same codes and
figures. The CPU seconds of the same decks vary by about a third with the
load of the machine, which other runs shared.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Figure
     - Typical
     - Note
   * - ``train_ms``, reset to mission mode
     - 2.30 ms
     - the logic (``benches/train.py``) on the 15 dB plant, seed 1
   * - Codes found: CTLE, h1, VH, VL, early, late
     - 4, 9, 11, 7, 7, 6
     -
   * - ``margin_ui`` at 1e-12, 10 ps pp SJ and 1 ps rms RJ
     - 0.538
     - at the codes found; limit 0.25, stretch 0.35
   * - ``ber_at_dfe_clock``, same jitter
     - 6.1e-95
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
     - 15.2, 63.1, 13.8, 0.2 mV
     -
   * - ``tail_mv``, h5 to h59 summed
     - 4.4 mV
     - 3.0 mV of it is the slow tail
   * - ``noise_mv``, σ at the comparator
     - 1.51 mV
     - 1.42 mV of it is the comparator's own
   * - Comparator gain, bandwidth
     - 0.88, 25.6 GHz
     - preamp
   * - Trim step, worst residual after training
     - 4.11 mV, 3.14 mV
     - residual on the drawn offsets
   * - ``eye_height_mv``, eye after h1 at the DFE input, worst case
     - 80.1 mV
     - no noise or jitter, h1 at the DAC level of the code found, every
       cursor from h−3 to h24 at its worst; the lane comparison below reads
       the model's eye on PRBS7 instead
   * - R8: h1 + half the eye + 3σ, against 0.9 of the top threshold
     - 58.3 mV, 75.6 mV
     -
   * - R9: largest clean mask inside the eye, 15 dB and 22 dB
     - 1314, 584 mV·ps
     - see below
   * - DFE clock insertion from the source
     - 42.3 ps
     - capacitor clock loads
   * - Sampling phase, far-end bit start to pulse peak
     - 566.1 ps
     - at the CTLE code found
   * - ``timeout_22db``, and the state and clock count at the end
     - 1, time-out (7) after 1,264,135 clocks
     - the logic on the 22 dB plant, seed 1; 1 only for a flagged time-out of
       the search
   * - ``plants_agree``
     - 1
     - the bench's reduced 15 and 22 dB plants equal the committed ones
   * - ``cpu_s``, of it ``block_cpu_s``
     - 150, 111
     - 14.7 s of 22 dB training, 4.1 s of plant check; 188 and 145 in a
       second run on commit f1cb9a6 with every other figure the same

The time-out flag is read from the training result's ``timeout`` and
``timeout_state`` fields. Without them the bench prints no ``timeout_22db``,
so its row fails. The plant check reduces the bench's own
``plant_15db.json`` and ``plant_22db.json`` with ``model/reduce_plant.py`` and
compares every field of the records exactly with
``tests/cases/model_plant_CORNER_LOSS.json``. A missing file or any difference
gives 0, with the differences on stderr. Each source pulse starts a fixed
time before its peak, and the peak is a parabola through three samples of an
FFT computed in NumPy, which picks its vector code for the CPU when it runs.
On a machine where it picked AVX-512 (``numpy.show_runtime`` lists X86_V4),
the same commit with the same pinned packages gave starts up to 4 ULP (about
2e-25 s) from the committed ones, while every value and every other field
agreed. The reducer therefore stores starts in whole attoseconds (6e-8 UI),
as it stores values in whole microvolts, and every field is compared
exactly.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - cold
     - fast
   * - ``margin_ui`` (``lane`` runs of ec5daaa)
     - 0.538
     - 0.527
     - 0.545
     - 0.541
   * - ``opening_fall_codes`` (``lane`` runs of ec5daaa)
     - 3
     - 3
     - 3
     - 4
   * - ``train_ms`` (``lane`` runs of ec5daaa)
     - 2.30
     - 2.30
     - 2.30
     - 2.30
   * - CTLE, h1 codes found (``lane`` runs of ec5daaa)
     - 4, 9
     - 4, 9
     - 4, 9
     - 7, 9
   * - ``eye_height_mv`` at those codes (their plant files)
     - 80.1
     - 74.7
     - 75.7
     - 75.0
   * - ``noise_mv``
     - 1.51
     - 1.66
     - 1.45
     - 1.44
   * - R8 reach against limit (mV)
     - 58.3 / 75.6
     - 49.5 / 71.3
     - 54.3 / 71.9
     - 51.6 / 79.7
   * - R9 masks, 15 dB and 22 dB (mV·ps)
     - 1314 / 584
     - 1167 / 566
     - 1280 / 563
     - 1355 / 600
   * - ``timeout_22db``, clocks
     - 1, 1,264,135
     - 1, 1,264,135
     - 1, 1,264,135
     - 1, 1,264,135
   * - ``plants_agree``
     - 1
     - 1
     - 1
     - 1
   * - ``cpu_s`` (``block_cpu_s``)
     - 150 (111)
     - 338 (287)
     - 146 (102)
     - 164 (115)

On commit f91f0fd the slow tail moved the slow corner's training from CTLE 4
and h1 9 (eye 72.0 mV, ``margin_ui`` 0.518, the same bench on commit 927fec7
on 2026-12-21) to CTLE 2 and h1 10, where the worst-case eye after h1 is
56.4 mV and ``margin_ui`` 0.507. Codes 2 to 4 tie on the logic's area there,
and its search took the first of them. The search now takes every
neighbouring code within a sixteenth of the best into its plateau and trains
on its middle, code 4 (Logic, section Search).

The bathtub below was drawn from the plant file of the model bench at
typical in the CI run of commit 9bff5e0 on 2026-12-21 (``python3 model/plot.py
PLANT.json 4 9 doc/bathtub_typical.png``), with the fitted slow tail. Its
opening at 1e-12 is 0.54 UI with 10 ps peak-to-peak SJ, the bench's
``margin_ui`` at that corner in that run (0.537).

.. image:: bathtub_typical.png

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

That operating point is still why the bench costs twice as much at slow as at
the other corners. The model bench on commit 64770bd took 402 CPU s at slow
(323 s of block runs) and 172 s at typical (124 s), and the CTLE runs alone
took 217 s against 39 s (wall time of their ngspice runs, ``signoff sim`` on
2026-12-21). The other block runs, the training and the eye differ little.
Each CTLE run needs its operating point once for the AC sweep, and again for
``.noise`` at four codes and for the step at code 8, so 21 times. At slow
every one of them takes about 2,200 Newton iterations: the first 100 fail,
dynamic gmin stepping stalls near 4.5e-5 S and fails, and true gmin stepping
converges. At typical the same deck converges in 14 iterations. The code-1
deck costs 7 to 9 CPU s at slow against 1.0 s at typical, and the AC sweep
itself 0.2 s of it. We tried these on the code-1 deck at slow (2026-12-21):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change to the deck
     - Result
   * - ``option noopiter`` (no first Newton attempt)
     - 0.5 s less of about 7 s, and it would force gmin stepping at every
       corner
   * - ``option gminsteps=0`` (source stepping only)
     - 2.9 to 4.0 s, but at code 11 source stepping failed after 43 s and the
       run found no operating point
   * - ``option gminfactor=100``
     - dynamic gmin stepping succeeded at some codes, but the 16 codes took
       181 s against about 188 s, within the spread of the machine's load
   * - ``option itl2=20``
     - 2,462 iterations
   * - ``option gmin`` of 1e-9 or 1e-6
     - no fewer iterations, and 1e-6 moved the AC response by 1.3%
   * - nodesets on every node of the converged point, device-internal nodes
       included
     - the same ladder, 2,635 iterations
   * - no nodesets
     - no operating point

None of them is kept. What was cut is the comparator's own operating point,
which seeds every code and now runs once a corner instead of sixteen times
(0.45 CPU s a run at typical, 0.85 s at slow).

A mask counts toward the R9 area only when it lies between the two rails of its
conditioned eye at the DFE clock, because a mask above or below every sample
also reads no errors. The largest mask is taken over every pair of DAC codes
and every CTLE code, the smaller of the two conditioned eyes, with its width
from the clean run of interpolator phases around the DFE clock. The ratio of
the two areas is 2.25 at typical, 2.06 at slow, 2.28 at cold and 2.26 at fast
(runs above), so a minimum area with 1.5 times of room each way (a ratio of
2.25) fits at typical, cold and fast and misses at slow on this measure. The
logic's own search scores an eye by its clean run of DAC slots times the width
of its mask. On that rule the model plants of every corner left 1.60 times of
room below the 15 dB areas and 1.58 times above the 22 dB areas for the
minimum area of 57 units (``doc/logic.rst``), on the plants before the slow
tail was fitted. That was not repeated on the present plants, but the 22 dB
training timed out in the search at every corner above.

Planted fault
-------------

``tests/faults/ctle_degeneration.patch`` draws the CTLE degeneration resistor
2.1 um long instead of 0.7 um, about three times its resistance, a slip in
sizing that the model must catch. The sign-off plants it in a copy and expects
``timing_margin`` to fail. ``make plants`` builds the typical 15 dB plant of
such a copy (``tests/cases/model_plant_ctle_slip_typical_15db.json``). In its
source plant (commit d35b126, 2026-12-21) the main cursor at CTLE code 0 is
19.98 mV against 62.61 mV without the slip. Before the search took only
runs with hits on both sides, the logic trained on that plant
(``python3 benches/train.py``, seed 1, same day) reached mission mode in
2.21 ms, with CTLE 2, h1 at code 13 (about 62 mV), VH 14 and VL 12, and no
flag, and an earlier fault run on a copy of the tree ended the same way (h1
code 13, ``margin_ui`` 0 and ``opening_fall_codes`` 0). With the rule it ends
in a flagged search time-out: in the logic bench's ``train_ctle_slip`` case
after 1,264,135 clocks (Logic, section Results), and in the ``model`` bench on
a copy of commit 29da329 with the patch applied (typical, 2026-12-21) with
CTLE 5 and h1 7 held, where ``margin_ui`` is 0.149 and ``train_ms`` is not
printed. With h1 at the better of the
two codes nearest the channel's h1, the margin at CTLE codes 0, 2, 4 and 8 came
out at 0.20, 0.13, 0.18 and 0.14 UI (runs of the CTLE decks on the patched
cells, with the other block runs of typical), so the row fails at any of those
codes even when h1 is right. Those runs predate the slow tail and were not
repeated.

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

The ``lane`` bench of the sign-off runs this mode, so that the lane rows judge
the codes that the logic trains on each corner's model. The mode leaves out
the 22 dB training and the plant check of the ``model`` bench. A training that ends short of mission mode, a failed block run and a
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

Every corner was run through ``signoff sim signoff/cleom.toml lane --corner
CORNER`` on 2026-12-21, on commit ec5daaa with the fitted slow tail and the
plateau search. The column marked f91f0fd is the slow corner on that commit,
before the plateau, and the columns marked 12-20 are the same bench on the
working tree of 2026-12-20 at 16:13 UTC, before the slow tail was fitted.
Those were not repeated.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - cold
     - fast
     - slow, f91f0fd
     - slow, 12-20
   * - Trained CTLE, h1, VH, VL, early codes
     - 4, 9, 11, 7, 7
     - 4, 9, 11, 7, 8
     - 4, 9, 11, 7, 7
     - 7, 9, 10, 6, 8
     - 2, 10, 11, 8, 6
     - 3, 9, 11, 7, 9
   * - Errors / bits compared
     - 0 / 136
     - 0 / 136
     - 0 / 136
     - 0 / 136
     - 0 / 136
     - 0 / 136
   * - Eye height after h1, lane / model (mV)
     - 84.8 / 87.0
     - 74.3 / 75.9
     - 78.4 / 80.0
     - 82.4 / 84.3
     - 55.9 / 58.0
     - 75.6 / 76.6
   * - ``eye_height_error_pct``
     - 2.6%
     - 2.2%
     - 2.0%
     - 2.3%
     - 3.7%
     - 1.3%
   * - Eye width after h1, lane / model (ps)
     - 59.1 / 59.5
     - 59.6 / 59.8
     - 59.7 / 60.0
     - 59.2 / 59.0
     - 58.8 / 59.2
     - 59.3 / 59.5
   * - ``eye_width_error_pct``
     - 0.55%
     - 0.47%
     - 0.57%
     - 0.41%
     - 0.65%
     - 0.21%
   * - h1 DAC output in the lane (mV)
     - 16.6
     - 16.1
     - 15.9
     - 17.3
     - 26.8
     - 17.2
   * - Sampling phase, measured / placed (ps)
     - 565.5 / 566.1
     - 569.7 / 569.4
     - 567.4 / 567.3
     - 559.5 / 560.4
     - 571.7 / 571.4
     - 570.6 / 570.3
   * - Lane power (mW)
     - 307.0
     - 257.3
     - 214.6
     - 391.0
     - 257.2
     - 257.9
   * - DFE clock to late interpolator at code 0 (ps)
     - 0.25
     - 0.50
     - 0.62
     - −0.09
     - 0.50
     - 0.50
   * - Highest npn13G2 Vce, widest sg13_lv difference (V)
     - 1.28, 1.24
     - 1.16, 1.19
     - 1.30, 1.20
     - 1.46, 1.30
     - 1.16, 1.19
     - 1.16, 1.19
   * - CPU s: whole run, block runs, lane
     - 452, 122, 299
     - 619, 351, 238
     - 465, 114, 323
     - 497, 118, 348
     - 611, 313, 265
     - 2,373, 2,110, 242

On the mended comparator, with its share of the bit before in the model,
``signoff sim signoff/cleom.toml lane --corner typical --out build/lane-typical``
ran on commit 2c0c1a0 (share 0.0175) and before it on ecf30fc (share 0.0225),
both on 2026-12-21. The other corners were not run.

.. list-table::
   :header-rows: 1

   * - Figure (lane bench, typical)
     - 2c0c1a0
     - ecf30fc
   * - ``model_comp_share``
     - 0.0175
     - 0.0225
   * - Trained CTLE, h1, VH, VL, early codes
     - 4, 9, 10, 7, 5
     - 4, 9, 10, 7, 6
   * - Errors / bits compared
     - 0 / 136
     - 0 / 136
   * - Eye height after h1, lane / model (mV), ``eye_height_error_pct``
     - 84.3 / 86.2, 2.24%
     - 84.3 / 86.2, 2.25%
   * - Eye width after h1, lane / model (ps), ``eye_width_error_pct``
     - 59.1 / 59.4, 0.59%
     - 59.1 / 59.4, 0.59%
   * - h1 DAC output in the lane (mV)
     - 16.6
     - 16.6
   * - Sampling phase, measured / placed (ps)
     - 566.0 / 566.4
     - 566.0 / 566.4
   * - Lane power (mW)
     - 353.6
     - 353.6
   * - DFE clock to late interpolator at code 0 (ps)
     - 0.19
     - 0.19
   * - Highest npn13G2 Vce, widest sg13_lv difference (V)
     - 1.25, 1.24
     - 1.25, 1.24
   * - ``model_margin_ui``, ``model_train_ms``
     - 0.537, 2.17 ms
     - 0.537, 2.30 ms
   * - CPU s: whole run, block runs, lane
     - 667, 204, 421
     - 574, 163, 382

Between the two runs only the early code changed, and the lane's figures
agree to the digits shown. The lane draws 47 mW more than on commit
ec5daaa (307.0 mW). The mend raised the comparator's preamp and master
currents, but the power was not split by block in these runs.

On commit f91f0fd the lane at slow missed the specification's 60 mV eye
after h1 on the codes that the logic trained then (55.9 mV). CTLE codes 2, 3
and 4 tie on the reference area of the slow 15 dB plant (91, against 90, 91
and 91 before the slow tail), and the logic took code 2. There h1 behind the
comparator's pole is 21.8 mV, so the logic set h1 code 10 (26.8 mV in the
lane), while h1 at the DFE input, where the row reads the eye, is 16.3 mV.
With the plateau search the logic trains on code 4 with h1 code 9, and the
lane's eye at slow is 74.3 mV.

With the slow tail the model's eye after h1 at typical moved from 86.3 to
87.0 mV against the lane's 84.8 mV, so the agreement is a little worse than
before (2.6% against 1.8%). Two things differ between the sides, and we have
not run which of them moves the agreement. The lane starts from zero supplies
and sends its data from 4 ns, so its devices are still heating up over the
bits it compares, while the model's devices sit at their operating point. And the
model's pulse records end 60 UI after the peak, while the tail settles with
about 12 ns.
