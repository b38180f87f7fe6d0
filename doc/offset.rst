Comparator offset
=================

Every comparator of the slice has a 5-bit current trim into the emitters of
its reference pair, and the calibration sets it with the far end quiet and
the inputs shorted. The trim must take out the comparator's own offset and the
offset of the CTLE output ahead of it, and what is left must stay within the
specification's 8 mV at every corner.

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

The search rule leaves each offset between 0 and one step above zero, so a
comparator that stays within the range ends below 5.6 mV plus drift. The range
is smallest at cold, where ``bias_gen``'s unit current is 27% low.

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

The far end is a floating source with 50 ohm per side on the pads. The clocks
are held static through 50 ohm at the levels of the interpolator followers
(vcc − 0.88 V high, vcc − 1.18 V low), with every ``ckp`` pin low so that
every master tracks. The odd DFE comparators take ``ckd`` crossed, so the
bench moves their clock pins to nets of their own. All eight comparators are
then read in one run, and a single run holds one mismatch draw. Earlier
versions ran the odd pair separately, because swapping ``ckd`` inside a run
stopped it.

Supplies and clocks ramp up over 3 ns from zero, and the run is a
quasi-static transient with steps of at most 20 ps and KLU. A run whose
start-up stops is started again with a 5 ns ramp, and ``restarts`` counts how
often that happened. An operating point is not an option: ``op`` failed
through gmin stepping, source stepping and ngspice's transient operating
point, with NaN in the self-heating of the bias reference.

Why the master is read
----------------------

A full-speed transient of the slice with its clock chain and the far end
sending costs about 32 CPU s per simulated ns at typical. So we hold each
comparator's master latch in track mode and read its differential output,
which is the preamp output amplified by the master's sampling pair. The
decision that the latch would take at the next clock edge is the sign of that
output. The figure includes the offsets of the data and reference pairs, the
trim bank and the master's sampling pair. It leaves out the master's hold
pair, the slave, clock feedthrough and kickback at the clock edge. The hold
pair enters divided by the master's gain, about 2.7 at typical.

Trim search
-----------

Calibration is on for the search: ``cal`` closes the input switch of
``rx_term`` and puts the h1 DAC at 0 V, and ``calvh`` and ``calvl`` do the
same for VH and VL. Each comparator is trimmed by the logic's rule: the ones
count is taken at a trim code, and the trim is the midpoint between the
highest code whose count is above half and the lowest code whose count is
below half, rounded up.

Devices are silent in a transient, so one decision a code (a count of 1 or 0
out of 1) carries all there is, and the rule lands on the first code whose
decision is 0. The order in which codes are counted does not change that
result, so the bench counts few of them. A ramp of the far end at code 16,
3 ns after the supply ramp, gives each comparator's threshold and a guess of
its code, with the corner's mean step from the table above. The search counts the guess, then steps one code a slot away from it
until the decision changes. For example, a comparator 10 mV above zero at
code 16 is guessed at code 14; if code 14 reads 0 and code 13 reads 1, its
trim is 14. A comparator that does not cross on the guess ramp lies beyond
the range and starts at the end code on its side. One that never brackets 50%
keeps the end code, is counted in ``trim_flagged`` and is named on standard
error. The search has four slots, and a search that needs more fails the run.

Each slot is 1 ns: the trims are altered, the run goes on for the slot and
the masters are read at its end. After a trim step a master output creeps for
about 1 ns, because the low trim bits have slow sources, and with 0.3 ns slots
some decisions came out on the wrong side. Everything after the search (the
far-end ramps and the DAC codes) is a PWL schedule fixed before the run.

Offset read
-----------

After the search the far end ramps from 0 to −1.5 V, up to +1.5 V and back
down, 1 ns a way, with calibration still on. At typical this moves the CTLE
output by about ±105 mV, which also reaches a comparator whose trim ran out.
A comparator's threshold is the data-input voltage where its master output
changes sign, taken as the mean of the rising and the falling ramp so that the
comparator's lag cancels. The offset is that threshold minus the CTLE output
with the far end at zero, so the CTLE's own offset counts against the
comparator, as it does in mission mode.

Far thresholds
--------------

During calibration VH and VL hold the logic's codes from reset (15 and 0), and
h1 holds code 8. After the offset read VH and VL leave calibration at those
codes, and after 8 ns the far end ramps over ±2.4 V, 1 ns a way. Then VH goes
to code 0 and VL to code 15, and the ramp is repeated after another 10 ns. The
input switch stays closed for these reads, which is why the far end swings so
far. Each monitor comparator's threshold error is its threshold, less the CTLE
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

The bench does not run the search with the far end sending (second review S4):
that needs real clocking and decisions on data. The DFE comparators are not
observed through the ``dfe_open`` and ``dfe_pick`` override and the monitor
comparators are not observed through the error XOR (second review S1): each
comparator is read at its own master output. The offset is the static part
described above, from schematic netlists, and no noise is simulated.

Results
-------

All figures are from schematic netlists with the kit's mismatch models, from
``signoff sim signoff/cleom.toml offset --corner <corner> --samples 8 -j 1``
on 2026-12-20. The sign-off tool seeds sample n with n at every corner, so the
corners share their mismatch draws. The limit is 8 mV.

.. list-table:: Eight samples a corner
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
     - 2.97 to 5.35
     - −0.71 to 5.35
     - 4 to 22
     - 0
     - 9.8
     - 9.3
     - 1.4
   * - slow
     - 3.29 to 4.61
     - −0.93 to 4.61
     - 2 to 23
     - 0
     - 10.4
     - 9.1
     - 2.9
   * - cold
     - 2.65 to 3.61
     - −0.75 to 3.61
     - 2 to 22
     - 0
     - 8.4
     - 7.6
     - 2.5
   * - fast
     - 2.79 to 5.62
     - −0.69 to 5.62
     - 5 to 21
     - 0
     - 9.8
     - 11.3
     - 0.6

No comparator ran out of trim, no run had to start again, and the CTLE output
drifted by 0.64 mV or less over a run. The small negative offsets come from
that drift between the search and the read. In the first attempt, with the
one-sided ±33 mV bank and the old resistors, the worst offsets were 20.1,
24.7, 18.3 and 17.5 mV, each from a comparator that ran out of trim.

At the CTLE output the bench's samples give 8.4 to 10.4 mV rms, close to the
10 mV of the first attempt. The isolated CTLE stages went from 10.7 to 6.0 mV
sd with the split devices (60 copies each, typical), and ``rx_term`` with both
stages gave 6.9 mV sd (40 copies), so the eight samples of the slice do not
show the change, and the difference is not explained yet. The trim range
covers it at every corner: the widest trims were codes 2 and 23.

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

A sample simulates 39.4 ns and took 55 to 79 CPU s (mean 64.6 at typical and
66.7 to 68.1 at the other corners), with five to six other simulations running
on the eight cores. The run before these changes took 87 and 100 CPU s at
typical on the same machine the same day (samples 1 and 2), and 121 to 162 s
in CI. The target of 40 CPU s was not reached. About 2.5 s go to reading the
deck, 15 s to the start-up with its guess ramp (9 ns), 2 to 3 s to each search
slot that moves trims, and the rest to the 30 ns of slots and reads, of which 18 ns wait
for VH and VL to settle.
