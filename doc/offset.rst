Comparator offset
=================

Every comparator of the slice has a 5-bit current trim into the emitters of
its reference pair, and the calibration sets it with the input switch of
``rx_term`` closed. The far end may already be sending then, and the switch
leaves about a third of its swing at the pads. The trim must take out the
comparator's own offset and the offset of the CTLE output ahead of it, and what
is left must stay within the specification's 8 mV at every corner.

Trim bank
---------

The bank in ``cml_comp`` has five binary sources of about 6 µA a unit, each
steered by its bit between the ``rp`` and ``rn`` emitters of the reference
pair. A set bit pulls its current from ``rp`` and a clear one the same current
from ``rn``, so a unit moves the threshold twice as far as a bank on one side,
and one fixed unit on ``rn`` makes code 16 zero. A higher code raises the
threshold. The complements come from five minimum inverters on vdd inside the
cell, so the trim ports stay t0 to t4.

.. list-table:: Trim range and steps at the data input, ``benches/comp_trim.sp``, schematic, no mismatch, 2026-12-20 (mV)
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Smallest step
     - Largest step
   * - typical
     - +65.5
     - 0.0
     - −61.4
     - 4.01
     - 4.13
   * - slow
     - +68.0
     - +1.0
     - −63.6
     - 2.56
     - 4.46
   * - cold
     - +54.1
     - +0.4
     - −50.6
     - 2.73
     - 3.46
   * - fast
     - +68.9
     - −0.7
     - −64.7
     - 4.21
     - 5.56

With the far end quiet the search rule leaves each offset between 0 and one
step above zero. With the far end sending it leaves it within about one step
either side of zero (see Trim search), so a comparator that stays within the
range ends below 5.6 mV plus drift. The range is smallest at cold, where
``bias_gen``'s unit current is 27% low.

The sources on ``rn`` carry the current that the one-sided bank put in its
fixed copy of the top bit, so at code 16 each side still carries 16 units and
the preamp common mode stays at vcc − 0.36 V. The highest comparator Vce at
fast is 1.18 V, against 1.19 V before (master sampling pair, inputs at the top
of their range, trim codes 0, 16 and 31, schematic).

We first doubled the one-sided bank (Nx=2 sources at twice the width). That
added 96 µA to each side at code 16 and took the preamp common mode down by
37 mV, the comparator Vce at fast up to 1.25 V, and the low comparator's share
of the bit before its sample from 0.09 to 0.105 (``comp_speed``, typical). The
steered bank left ``comp_speed`` as it was (below).

Where the offset comes from
---------------------------

The kit draws the area of every npn13G2 with 10% sd, whatever its Nx, and
every rppd with a mismatch that falls with its area. We measured the share of
each device group with decks of 20 to 40 copies of one block in a single
``.dc`` run at typical, each copy with its own draw, and with the kit's
mismatch switched off (``mm_ok=0``) on every device outside the group. A
comparator was read at its master output with static clocks, as in the bench,
and the two CTLE stages at their output with the inputs shorted (code 8).

.. list-table:: Offset sd by device group, schematic, typical (mV)
   :header-rows: 1

   * - Block and group
     - Before
     - After
   * - ``cml_comp``, all devices
     - 15.5
     - 11.4
   * - preamp loads ``XRlp``, ``XRln``
     - 9.2
     - 4.7
   * - data and reference pairs
     - 8.2
     - 7.3
   * - master sampling pair
     - 7.5
     - 7.1
   * - preamp emitter resistors
     - 4.9
     - 2.0
   * - trim bank
     - 0.6
     - 0.7
   * - master loads, tails
     - 1.5, 0
     -
   * - ``ctle_stage`` x2, all devices
     - 9.1
     - 6.6
   * - input pairs
     - 9.4
     - 3.1
   * - tail transistors
     - 6.4
     - 2.8
   * - loads
     - 2.8
     - 3.0

The "before" column has 20 copies a group and the "after" column 30 or 40,
so each figure is good to about 15%. Before the change the preamp loads
(w = 1 µm, l = 1.2 µm) were the largest part. They are now w = 2 µm,
l = 2.66 µm and the emitter resistors w = 2 µm, l = 2.26 µm, with the same
resistance and the preamp gain unchanged at 0.89. Each CTLE input device
(Nx=2) is now two Nx=1 devices and each tail (Nx=6) six Nx=1 devices. The CTLE
response at codes 0, 8 and 15 stayed within 0.05 dB and 1.3% of bandwidth at
typical and fast (``benches/ctle_ac.sp``).

The pairs and the master sampling pair are left alone, because a wider device
loads the CTLE output or slows the master, and the monitor's mask edges
(``doc/monitor.rst``) depend on both. With about 11 mV from the comparator and
7 to 10 mV from the CTLE (see the results below), the offset at a comparator
input is 13 to 15 mV sd, and the trim covers more than 4 sd at typical and
about 3.5 sd at cold.

Deck
----

The offset bench (``benches/offset.py``, sign-off bench ``offset``) is
``rx_slice`` itself, flattened one level, with the blocks behind the
comparators taken out: the clock chain (``clk_rx`` and the three
interpolators), the DFE muxes and latches, the error XORs and their select,
the dividers, the demultiplexers and the converters. In this bench the
comparator slaves only hold, so those blocks load nothing that we read, and
with static clocks their latches stopped most start-ups. Every net that a
dropped block shared with a kept one gets a 15 fF capacitor as an estimate of
the input it loses. What stays is the bias, every level shifter, ``rx_term``
with its calibration switch, both CTLE stages at code 8, the three threshold
DACs and the eight comparators. Because the deck is cut from ``rx_slice.sp``
at run time, a change to the slice reaches the bench without an edit here.

The far end is connected as in the lane: 50 ohm per side, one ``channel``
subcircuit per side and 10 nF of AC coupling to the pads. From the far end to
the comparator inputs the delay is about 0.5 ns, and every read window is
placed that much after its far-end ramp. The clocks are held static through
50 ohm at the levels of the interpolator followers (vcc − 0.88 V high,
vcc − 1.18 V low), with every ``ckp`` pin low so that every master tracks. The
odd DFE comparators take ``ckd`` crossed, so the bench moves their clock pins
to nets of their own. All eight comparators are then read in one run, and a
single run holds one mismatch draw. Earlier versions ran the odd pair
separately, because swapping ``ckd`` inside a run stopped it.

Supplies and clocks ramp up over 3 ns from zero, and the run is a transient
with steps of at most 20 ps, KLU and reltol = 2e-3. A run whose start-up stops
is started again with a 5 ns ramp, and ``restarts`` counts how often that
happened. An operating point is not an option: ``op`` failed through gmin
stepping, source stepping and ngspice's transient operating point, with NaN in
the self-heating of the bias reference.

The looser reltol took a nanosecond of the search with the far end sending
from 4.4 to 2.9 CPU s at typical. On a version of the bench that ran only that
search, a 40 ps step with reltol = 2e-3 moved the offsets read at the same
trims by 0.26 mV at most against 20 ps and the default (sample 1, typical). Two
of the eight trims moved by one code, because a count at the edge of the band
changed by a sample. A 40 ps step stopped 3 of 8 runs at slow in the search
with the far end quiet, so the step stays at 20 ps.

Why the master is read
----------------------

A full-speed transient of the slice with its clock chain and the far end
sending costs about 32 CPU s per simulated ns at typical. So we hold each
comparator's master latch in track mode and read its differential output,
which is the preamp output amplified by the master's sampling pair. The
decision that the latch would take at a clock edge is the sign of that output
at that instant. The figure includes the offsets of the data and reference
pairs, the trim bank and the master's sampling pair. It leaves out the
master's hold pair, the slave, clock feedthrough and kickback at the clock
edge. The hold pair enters divided by the master's gain, about 2.7 at
typical.

Trim search
-----------

Calibration is on for the searches: ``cal`` closes the input switch of
``rx_term`` and puts the h1 DAC at 0 V, and ``calvh`` and ``calvl`` do the
same for VH and VL. Each comparator is trimmed by the logic's rule. The ones
count is taken at a trim code, and a count is above half over 5/8 of its
samples, below half under 3/8, and in the band between. The trim is the
midpoint between the highest code whose count is above half and the lowest
code whose count is below half, rounded up. For example, with counts above
half up to code 13, in the band from 14 to 19 and below half from 20, the
trim is 17.

Every run searches twice on the same mismatch draw. The first search runs
with the far end quiet, which is the specification's calibration with the
inputs shorted, and ``worst_mv`` and the far reads judge its trims. The second
runs with the far end sending, the case of the second review's S4, and gives
the ``sending_`` figures, which no row judges yet.

Both searches count a guessed code first, then stride two codes a slot upwards
until a count is below half and count the code they skipped, and do the same
downwards until a count is above half. With the count at each code fixed by
the run, the order in which codes are counted does not change the result. A
comparator that never brackets 50% keeps the end code where its count ran
out, is counted in ``trim_flagged`` (or ``sending_trim_flagged``) and is named
on standard error.

Far end quiet
~~~~~~~~~~~~~

Devices are silent in a transient, so one decision a code (a count of 1 or 0
out of 1) carries all there is, and the rule lands on the first code whose
decision is 0. A ramp of the far end at code 16, 3 ns after the supply ramp,
gives each comparator's threshold and a guess of its code, with the corner's
mean step from the table above. For example, a comparator 10 mV above zero at
code 16 is guessed at code 14. If code 14 reads 0, code 12 reads 1 and code
13 reads 1, its trim is 14. A comparator that does not cross on the guess ramp
lies beyond the range and starts at the end code on its side. The search has
four slots, and a search that needs more fails the run.

Each slot is 1 ns: the trims are altered, the run goes on for the slot and
the masters are read at its end. After a trim step a master output creeps for
about 1 ns, because the low trim bits have slow sources, and with 0.3 ns slots
some decisions came out on the wrong side.

Far end sending
~~~~~~~~~~~~~~~

The far end starts sending after the quiet read and stops when the search
ends. It sends a 16-bit pattern whose second half is the first inverted
(``1110001000011101``, runs of one to four bits), at the lane's 800 mVppd EMF
with tanh edges of 25 ps. Behind the closed switch and the CTLE this leaves
62 to 66 mVpp of residual data at the comparators at typical, 53 to 79 mVpp
over the corners (``residual_mvpp``), against 59.7 mVpp in the review's run
with PRBS7 at typical. The
inverted half puts the residual as often above the CTLE output's zero as below
it, by the same amounts, so the band is centred on the comparator's threshold
and its width does not pull the trim.

The pattern repeats every nanosecond. A slot is 1.25 ns: the trims are
altered, and after 0.25 ns of settling each master is read at 128 instants an
eighth of a UI apart over the last nanosecond, which is one period of the
pattern. The sign at each instant is one decision, so a count is what a clock
unlocked from the far end would give over a whole period, whatever the slot's
phase against the pattern. The search starts from the quiet search's trims.

The residual holds the count inside the band over four codes at typical
(``widest_band_codes``). Both edges of the band are found to within a code, so
the trim lands within about one step either side of the true code, where the
quiet rule lands between zero and one step above. An early version of the
bench counted 32 instants over a pattern that was not inverted in its second
half and did not line up with the slots. Its counts changed from slot to slot,
the band's edges drifted, and sample 2 at typical read 8.77 mV
(``doc/failures.rst``).

Note that the band must close about two codes beyond the true code on each
side, so with the far end sending a comparator whose true code is below about
2 or above about 29 cannot be bracketed. The quiet search trims such a
comparator, and the logic would end its calibration in ``cal_fail``.

The search may use twelve slots, and a search that needs more fails the run.
At typical it took seven. The far-end ramps and the DAC codes after the
search are fixed before the run, on a timeline that the bench moves forward
when the search ends early: the far end stops with the same tanh edge, and
the reads follow. The far end and the scheduled code bits are B sources,
because every PWL knot is a breakpoint and cut the step during the data.

Offset read
-----------

After the quiet search the far end ramps from 0 to −1.5 V, up to +1.5 V and
back down, 1 ns a way, with calibration still on. At typical this moves the
CTLE output by about ±92 mV through the channel, which also reaches a
comparator whose trim ran out. The same ramp follows the sending search,
1 ns after the far end stops, when the CTLE output has settled to within
0.1 mV. A comparator's threshold is the data-input
voltage where its master output changes sign, taken as the mean of the rising
and the falling ramp so that the comparator's lag cancels. The offset is that
threshold minus the CTLE output with the far end at zero, so the CTLE's own
offset counts against the comparator, as it does in mission mode. After the
second read the quiet search's trims are set again.

Far thresholds
--------------

During calibration VH and VL hold the logic's codes from reset (15 and 0), and
h1 holds code 8. After the offset read VH and VL leave calibration at those
codes, and after 8 ns the far end ramps over ±2.4 V, 1 ns a way. Then VH goes
to code 0 and VL to code 15, and the ramp is repeated after another 10 ns. The
input switch stays closed for these reads, which is why the far end swings so
far (about ±147 mV at the CTLE output at typical). Each monitor comparator's threshold error is its threshold, less the CTLE
output at zero far end, less the DAC output at the instant of each crossing.

The DACs are slow to move. At slow, VH and VL start to move about 4.5 ns after
they leave calibration and need about 3 ns more, and the step from code 15 to
0 takes about 10 ns. With 6.5 ns of settling VL moved by 19.6 mV during its
first read at slow (sample 1). A DAC that moves by more than 10 mV during its
read fails the run, and ``dac_move_mv`` gives the largest movement seen.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - ``worst_mv``
     - Largest magnitude of the eight offsets after trim (mV), judged by the
       ``comparator_offset`` row
   * - ``worst_comparator``
     - Index of that comparator in dep, dem, dop, dom, mhe, mle, mhl, mll
   * - ``offset_mv_<name>``
     - Offset of each comparator after trim, with its sign (mV)
   * - ``trim_<name>``
     - Trim code found (16 is no trim current)
   * - ``trim_flagged``
     - Comparators that never bracket 50% over the trim range
   * - ``sending_worst_mv``, ``sending_worst_comparator``
     - As ``worst_mv`` and ``worst_comparator``, after the search with the far
       end sending
   * - ``sending_offset_mv_<name>``, ``sending_trim_<name>``
     - Offset and trim of each comparator after that search
   * - ``sending_trim_flagged``
     - Comparators that never bracket 50% with the far end sending
   * - ``search_slots``
     - Slots the search with the far end sending used, of twelve
   * - ``widest_band_codes``
     - Most codes counted inside the band (3/8 to 5/8 of the samples) by any
       comparator
   * - ``residual_mvpp``
     - Peak-to-peak CTLE output while the far end sends, from 1 ns after the
       data reach the comparators (mV)
   * - ``ctle_offset_mv``, ``ctle_offset_drift_mv``
     - CTLE output with the far end at zero before the offset read, and its
       change by the last far read
   * - ``threshold_error_mv_<name>_code<k>``
     - Threshold error of a monitor comparator with its DAC at code 0 or 15
       (mV)
   * - ``worst_threshold_error_mv``
     - Largest magnitude of those errors
   * - ``dac_mv_<dac>_code<k>``, ``dac_move_mv``
     - Mean output of VH or VL over its read, and the largest movement of a
       DAC output during a read (mV)
   * - ``restarts``, ``simulated_ns``, ``cpu_s``
     - Starts again after a start-up stopped, simulated time of the run that
       finished, and CPU seconds of the bench with its ngspice process

Not covered
-----------

The bench reads each comparator at its own master output. The monitor
comparators are not read through the error XOR with the calibration settings
of the second review's S1 (H trimmed with VL at code 0, L with VH at code 15),
and the DFE comparators are not read through ``cml_mux`` with ``dfe_open`` and
``dfe_pick`` (D3). Both need the XORs, the muxes and the latches in the deck,
and those cells are not in the bench's cell list of the sign-off
configuration, so the deck cannot hold them yet. A clocked read through them
would also need real clock edges, and a first trial at typical with the
clocks running at 8 GHz stopped at the first edges with "timestep too small"
in the tail of ``xxor_l``'s retiming latch after a NaN in its self-heating.
The offset is the static part described above, from schematic netlists, and
no noise is simulated.

Results
-------

All figures are from schematic netlists with the kit's mismatch models, from
``signoff sim signoff/cleom.toml offset --corner <corner> -j 2`` (eight
samples) on 2026-12-20. The sign-off tool seeds sample n with n at every
corner, so the corners share their mismatch draws. The limit is 8 mV.

.. list-table:: Far end quiet, eight samples a corner
   :header-rows: 1

   * - Corner
     - ``worst_mv``
     - Offsets after trim (mV)
     - Trims
     - Flagged
     - CTLE offset, rms (mV)
     - ``worst_threshold_error_mv``
     - ``dac_move_mv``
   * - typical
     - 2.94 to 5.35
     - −1.15 to 5.35
     - 3 to 22
     - 0
     - 9.9
     - 9.7
     - 1.3
   * - slow
     - 3.22 to 4.54
     - −0.70 to 4.54
     - 2 to 23
     - 0
     - 10.4
     - 9.0
     - 3.1
   * - cold
     - 2.57 to 3.65
     - −0.76 to 3.65
     - 2 to 22
     - 0
     - 8.4
     - 8.2
     - 2.5
   * - fast
     - 2.73 to 5.67
     - −0.78 to 5.67
     - 5 to 21
     - 0
     - 9.8
     - 11.7
     - 0.5

.. list-table:: Far end sending, eight samples a corner
   :header-rows: 1

   * - Corner
     - ``sending_worst_mv``
     - Offsets after trim (mV)
     - Trim against the quiet one
     - Flagged
     - ``residual_mvpp``
     - ``widest_band_codes``
     - ``search_slots``
   * - typical
     - 1.35 to 3.35
     - −1.81 to 3.35
     - −1 to +1
     - 0
     - 61.8 to 65.6
     - 4
     - 7
   * - slow
     - 3.38 to 8.76
     - −8.76 to 4.72
     - −2 to +1
     - 1
     - 74.3 to 79.3
     - 4 to 5
     - 7 to 8
   * - cold
     - 2.52 to 9.44
     - −9.44 to 3.17
     - −2 to +1
     - 1
     - 67.5 to 72.3
     - 5
     - 8
   * - fast
     - 2.44 to 4.58
     - −2.44 to 4.58
     - −1 to +1
     - 0
     - 52.7 to 55.3
     - 3 to 4
     - 6 to 7

No comparator ran out of trim with the far end quiet, no run had to start
again, and the CTLE output drifted by 0.80 mV or less over a run. The small
negative offsets come from that drift between the search and the read. Against
the bench before the far end and the channel were added, the quiet search
found the same trims in 24 of the 32 samples. In the others one or two
comparators moved by one code, and ``worst_mv`` moved by 1.16 mV at most. In
the first attempt, with the one-sided ±33 mV bank and the old resistors, the
worst offsets were 20.1, 24.7, 18.3 and 17.5 mV, each from a comparator that
ran out of trim.

With the far end sending, the trims moved by up to two codes from the quiet
ones, and the offsets sit on both sides of zero as the band's midpoint
predicts. Sample 6 is the exception at slow and cold. Its ``dop`` needs
code 2 with the far end quiet, and with the far end sending its count was
still inside the band at code 0, so it kept code 0, was flagged, and read
−8.76 mV at slow and −9.44 mV at cold. The logic would end that calibration
in ``cal_fail``. The residual data take about two codes off each end of the
trim range, and this draw falls in that margin. No row judges the
``sending_`` figures, and the case stays open in the design review (S4).

At the CTLE output the bench's samples give 8.4 to 10.4 mV rms. The isolated
CTLE stages went from 10.7 to 6.0 mV sd with the split devices (60 copies each,
typical), and ``rx_term`` with both stages gave 6.9 mV sd (40 copies), so the
eight samples of the slice do not show the change, and the difference is not
explained yet. The trim range covers it at every corner with the far end
quiet: the widest trims were codes 2 and 23.

Comparator speed
~~~~~~~~~~~~~~~~

``benches/comp_speed.py`` (``make comp-speed``) at typical gave the same
figures with the old and the new comparator. Both runs used the same bench,
whose clock sources now ramp with vcc (``doc/failures.rst``), and the old
comparator gave the figures of ``doc/monitor.rst`` with it. The runs were
started by hand with the sign-off tool's typical header and cells.

.. list-table:: ``comp_speed``, typical, schematic
   :header-rows: 1

   * - Figure
     - Old comparator
     - Steered bank
     - Doubled one-sided bank (not kept)
   * - ``odd_share``, high / zero / low
     - 0.0825 / 0.0825 / 0.09
     - 0.0825 / 0.0825 / 0.09
     - 0.0825 / 0.0825 / 0.105
   * - ``guard_mv``
     - 18
     - 18
     - 19.5
   * - Farthest wrong decision (mV)
     - 17.55
     - 17.54
     - 19.32

Cost
~~~~

A sample simulates 53.9 to 56.4 ns, as the search with the far end sending
takes six to eight slots. It took 130 to 155 CPU s at typical (mean 143), 127 to 158 CPU s at slow (mean 143), 113 to 157 CPU s at cold (mean 141), 126 to 158 CPU s at fast (mean 148), with two samples at a time. The machine ran at a load of 6 to 12 on
its eight cores, and one sample took 110 s in a trial and 138 s in a run at a
higher load (typical, sample 1, 40 ps step), so these figures carry about 20%
from the load. That is over the two CPU minutes aimed at for this bench, and
about twice the 55 to 79 s of the bench before the far end was added. At slow (sample 1, 137 s) about 3 s go to reading the deck, 16 s to the
start-up with its guess ramp (9.5 ns), 12 s to the quiet search and its read,
44 s to the eight slots of the sending search, 10 s to its read, and 48 s to
the far reads (24.5 ns), most of them waiting for VH and VL to settle. The
sending search costs 5 to 6 CPU s a slot, because the data keep the step
short.
