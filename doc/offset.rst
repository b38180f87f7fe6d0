Comparator offset bench
=======================

The offset bench (``benches/offset.py``, sign-off bench ``offset``) trims the
eight comparators of the slice the way the calibration does and then reads
what is left of each offset. Its figure ``worst_mv`` is judged against the
specification's limit of 8 mV after trim, at every corner, with fixed-seed
mismatch (eight samples a corner in the sign-off run).

Deck
----

The deck is ``rx_slice`` itself, flattened one level by the bench, with the
blocks behind the comparators taken out: the clock chain (``clk_rx`` and the
three interpolators), the DFE muxes and latches, the error XORs and their
select, the dividers, the demultiplexers and the converters. In this bench the
comparator slaves only hold, so those blocks load nothing that we read, and
with static clocks their latches stopped most start-ups (timestep too small,
with NaN in the self-heating of a latch tail). Every net that a dropped block
shared with a kept one gets a 15 fF capacitor as an estimate of the input it
loses. What stays is the bias, every level shifter, ``rx_term`` with its
sg13_hv calibration switch, both CTLE stages at boost code 8, the
three threshold DACs and the eight comparators, exactly as the slice connects
them. Because the deck is cut from ``rx_slice.sp`` at run time, a change to
the slice reaches the bench without an edit here.

The far end is a floating source with 50 ohm per side on the pads, so the pads
keep their own common mode. The comparator clocks are held static through
50 ohm at the levels of the interpolator followers (vcc − 0.88 V high,
vcc − 1.18 V low). Supplies and clocks ramp up over 3 ns from zero, and the
run is a quasi-static transient with steps of at most 20 ps and KLU.

The start from zero is fragile. With longer steps (40 to 100 ps) most starts
stopped with "timestep too small" after a NaN in the self-heating of some
latch or bias tail, and even at 20 ps one start in sixteen stopped that way
(typical, eight samples). A run whose start-up stops is therefore started again with a 5 ns
ramp, which changes nothing after the start-up, and ``restarts`` counts how
often that happened.

Why the master is read
----------------------

A full-speed transient of the slice with its clock chain, muxes, latches and
XORs (only the demultiplexers and converters left out) and the far end sending
costs about 32 CPU s per simulated ns at typical (a 10 ns run by hand). A
search of 6 to 7 codes a comparator at 32 decisions a code would need about
45 ns of that, far beyond the bench's budget of about two CPU minutes. So we
hold each comparator's master latch in track mode and read its differential
output, which is the preamp output amplified by the master's sampling pair.
The decision that the latch would take at the next clock edge is the sign of
that output. The figure includes the offsets of the data and reference pairs,
the trim bank and the master's sampling pair. It leaves out the master's hold
pair, the slave, clock feedthrough and kickback at the clock edge. The hold
pair enters divided by the master's gain, about 2.7 at typical.

The odd DFE comparators take ``ckd`` crossed, so their masters track while
``ckd`` is high. They get a run of their own with the clock held high, and the
even comparators and the four monitor comparators share the run with ``ckd``
low. Both runs use the same netlist and seed, so the kit draws the same
mismatch for every device. The bench checks this by the CTLE output with the far end at zero,
which must agree within 0.1 mV between the two runs. After a start-up that
had to be run again the two differed by 0.03 mV. We tried swapping
``ckd`` inside one run, and the run stopped while every DFE latch sat balanced.

Trim search
-----------

Calibration is on for the search: ``cal`` closes the input switch of
``rx_term`` through its level shifter and puts the h1 DAC at 0 V, and
``calvh`` and ``calvl`` do the same for the VH and VL DACs. The far end is
quiet. Each comparator is trimmed by the logic's rule: the ones count is taken
at a trim code, and the trim is the midpoint between the highest code whose
count is above half and the lowest code whose count is below half, rounded up.
A code whose count is exactly half belongs to neither, so a flat stretch at 50%
is bracketed from both sides. The search bisects towards each edge in turn,
which takes 6 codes at most with a single decision a code.

Devices are silent in a transient, so one decision a code (a count of 1 or 0
out of 1) carries all there is. With a single decision the rule lands on the
first code whose decision is 0, and the residual offset lies between 0 and one
LSB (about 2 mV) above zero. A comparator whose count never goes above or
never goes below half over codes 0 to 31 keeps the end code nearest to it, is
counted in ``trim_flagged`` and is named on standard error.

Each search step is a 0.3 ns slot: the trims are altered, the run goes on for
the slot and the masters are read at its end. The run is stopped only at the
slot boundaries. Everything after the search (the far-end ramps and the DAC
codes) is a PWL schedule that is fixed before the run starts.

Offset read
-----------

After the search the far end ramps from 0 to −1.5 V, up to +1.5 V and back
down, 1.5 ns a way, with calibration still on. At typical this moves the CTLE
output by about ±105 mV, which also reaches a comparator whose trim ran out.
A comparator's threshold is the data-input voltage (``dinp`` − ``dinn``)
where its master output changes sign, taken as the mean of the rising and the
falling ramp so that the comparator's lag cancels. The offset is that threshold
minus the CTLE output with the far end at zero, so the CTLE's own offset counts
against the comparator, as it does in mission mode.

Far thresholds
--------------

The far thresholds are read in the odd run, where VH and VL are not needed for
the search, so they can leave calibration from the start. The monitor
comparators take the trims that the even run found. VH starts at code 15 and
VL at code 0, and after the odd read the far end ramps over ±2.4 V, 2 ns a way.
Then VH goes to code 0 and VL to code 15, and after 10 ns the ramp is repeated.
Each monitor comparator's threshold error is its threshold, less the CTLE
output at zero far end, less the measured DAC output at the instant of each
crossing.

The input switch stays closed for these reads, which is why the far end swings
so far (about ±170 mV at the CTLE output at typical). With ``cal`` low the
switch took 6 to 8 ns to open through its level shifter, and the first ramp
after it saw less than half the gain (typical, one sample run by hand).

The DACs settle slowly after a code step. At typical VL overshot to about
−84.3 mV and crept back to −81.0 mV over the next 7 ns (one sample run by
hand). At the slow corner a step from code 15 to code 0 took about 10 ns to
come within 1 mV (sample 1). Holding each crossing against the DAC output of
the same instant takes the remaining movement out. A DAC that moves by more than 10 mV during its read fails the
run, and ``dac_move_mv`` gives the largest movement seen.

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
     - CTLE output with the far end at zero in the even run, and the odd run's
       value less it
   * - ``threshold_error_mv_<name>_code<k>``
     - Threshold error of a monitor comparator with its DAC at code 0 or 15
       (mV)
   * - ``worst_threshold_error_mv``
     - Largest magnitude of those errors
   * - ``dac_mv_<dac>_code<k>``, ``dac_move_mv``
     - Mean output of VH or VL over its read, and the largest movement of a
       DAC output during a read (mV)
   * - ``restarts``, ``simulated_ns``, ``cpu_s``
     - Runs started again after their start-up stopped, simulated time of the
       runs that finished, and CPU seconds of the bench with its ngspice
       processes

Not covered
-----------

The bench does not run the search with the far end sending (second review S4):
that needs real clocking and decisions on data, which costs about 32 CPU s per
simulated ns. The DFE comparators are not observed through the
``dfe_open`` and ``dfe_pick`` override and the monitor comparators are not
observed through the error XOR (second review S1): each comparator is read at
its own master output. The offset is the static part described above, from
schematic netlists, and no noise is simulated.

Results
-------

All figures are from schematic netlists with the kit's mismatch models, from
``signoff sim signoff/cleom.toml offset`` with ``-j 2``. The sign-off tool
seeds sample n with n at every corner, so samples 1 and 2 hold the same
mismatch draw at each corner. The limit is 8 mV.

.. list-table:: ``worst_mv`` and what drives it, samples 1 and 2
   :header-rows: 1

   * - Corner
     - ``worst_mv``
     - Comparators flagged
     - CTLE offset (mV)
     - ``worst_threshold_error_mv``
   * - typical
     - 20.15 / 2.37
     - 3 / 0
     - 25.0 / 6.5
     - 22.8 / 11.9
   * - slow
     - 24.66 / 2.15
     - 3 / 0
     - 26.4 / 7.5
     - 28.7 / 13.8
   * - cold
     - 18.33 / 1.74
     - 3 / 0
     - 20.9 / 6.0
     - 23.6 / 13.9
   * - fast
     - 17.51 / 2.79
     - 3 / 0
     - 25.3 / 5.7
     - 19.3 / 13.9

At typical with all eight samples ``worst_mv`` ran from 2.37 to 20.15 mV, and
samples 1, 3 and 4 (20.15, 11.49 and 13.51 mV) miss the limit. In every miss
a comparator ran out of trim: its ones count was still above or below half at
code 31 or 0. Taking each offset back to code 16 with an LSB of 2.1 mV, the
56 comparators of samples 2 to 8 had an untrimmed offset of 20 mV standard
deviation against the signal's zero. The comparators alone had 16 mV and the
CTLE output 10 mV over the seven samples. The trim covers about ±33 mV, so a
comparator runs out about once in ten.

The comparators that did not run out of trim land between −0.5 and +3.8 mV.
The rule puts them between 0 and one step above zero, so some steps are larger
than 2.1 mV. In sample 4 the mle comparator stopped at code 16, the major
carry, with 3.8 mV. The small negative values probably come from the thermal
drift between the search and the read.

The far threshold errors differ from the trimmed offsets by 1 to 14 mV, always
with the sign of the DAC output, so each monitor threshold follows its DAC with
a slope of 1.03 to 1.13 rather than 1 (typical, sample 2).

A sample costs 138 to 150 CPU s at typical (176 s for the sample whose odd
run had to start again) and 138 to 144 CPU s at the other corners, for about
50 ns of simulated time in its two runs.
