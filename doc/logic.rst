Logic
=====

The slice logic (``rtl/rx_logic.sv``) runs on the 250 MHz clock of the 1:8
tree. Every clock it takes 64 data bits and 32 mask error bits, and it drives
the static codes of the analog blocks. It holds the training sequencer, a
dwell counter for the monitor, a PRBS7 and PRBS31 generator and checker, the
final 1:2 to a 128-bit word at 125 MHz, and a register file. It is
synthesisable SystemVerilog, one module a file under ``rtl/``:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Module
     - Contents
   * - ``rx_logic``
     - top level, input registers, alignment, registers
   * - ``sequencer``
     - state, time-outs and code registers, with the three units below
   * - ``calibration``
     - offset sweeps of the eight comparators with the input shorted
   * - ``trim_tracker``
     - crossing of 50% on one ones count over one pass of a trim sweep
   * - ``search``
     - CTLE and h1 search, eye acceptance, mask area and the best code
   * - ``eye_scan``
     - grid stepping for software, with the codes it displaced kept aside
   * - ``dwell``
     - settling wait, the counts of one dwell and its MER test
   * - ``accumulator``
     - 32-bit count with the upper bits one clock behind
   * - ``prbs_gen``, ``prbs_check``
     - PRBS7 and PRBS31, 64 bits a clock
   * - ``bit_delay``
     - delay of a parallel stream by a number of bits (word and error alignment)
   * - ``word_pack``
     - RTL 1:2
   * - ``reset_sync``
     - reset with asynchronous assertion and synchronous release

``yosys -p "read_slang rtl/*.sv; synth -top rx_logic"`` maps it to 13,626
generic cells (Yosys 0.69, 2026-12-21).

Ports and bit order
-------------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Width
     - Meaning
   * - ``clk``
     - 1
     - 250 MHz from the 1:8 tree
   * - ``rst_n``
     - 1
     - asserts every flop at once, released on the second clock edge
   * - ``data_in``
     - 64
     - bit 0 is the oldest, even indices come from the even DFE path
       (``de0`` to ``de3``) and odd ones from the odd path
   * - ``err_in``
     - 32
     - bit k is the mask error of even data bit 2k
   * - ``word``, ``word_valid``
     - 128, 1
     - two consecutive 64-bit words with the older in bits 63 to 0, and
       ``word_valid`` high for one clock in two
   * - ``ctle``, ``h1``, ``vh``, ``vl``, ``pi_early``, ``pi_late``
     - 4 each
     - analog codes
   * - ``trim``
     - 40
     - five bits each, from bit 0: dep, dem, dop, dom, mhe, mle, mhl, mll
   * - ``cal``, ``calvh``, ``calvl``
     - 1 each
     - input short and h1 DAC at 0 V, VH DAC at 0 V, VL DAC at 0 V
   * - ``dfe_open``, ``dfe_pick``
     - 1 each
     - static DFE select, where ``dfe_pick`` = 0 picks the +h1 comparators
       (dep, dop)
   * - ``err_late``
     - 1
     - error stream of the late (1) or early (0) interpolator
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``, ``reg_rdata``
     - 8, 32, 1, 32
     - register access
   * - ``state``, ``timeout``, ``cal_fail``, ``prbs_lock``
     - 4, 1, 1, 1
     - status, also in ``STATUS``

The tree must be wired so that the bit order above holds. The logic can take
out a residual slip: ``ALIGN`` delays the error stream by 0 to 31 even bits,
or the data that conditions it by 0 to 31 bit pairs, and shifts the word
boundary by 0 to 63 bits.

Registers
---------

The register bus is registered where it enters. A write takes effect one
clock after the edge that samples ``reg_we``, and ``reg_rdata`` shows the
register that ``reg_addr`` named two clocks before.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 50 18

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0x00
     - CONTROL
     - W
     - 0 train, 1 scan, 2 abort and 3 scan_next, at most one of them, and
       4 clear flags (``timeout``, ``cal_fail``, bad write, PRBS counts)
     - reads 0
   * - 0x01
     - STATUS
     - R
     - 3:0 state, 4 timeout, 5 cal_fail, 6 prbs_lock, 7 bad write,
       8 scan_ready, 23:16 calibration fail mask (trim order), 27:24 state
       that timed out
     - 0
   * - 0x02
     - CODES
     - RW
     - 3:0 ctle, 7:4 h1, 11:8 vh, 15:12 vl, 19:16 pi_early, 23:20 pi_late,
       24 err_late
     - 0x000F0F80
   * - 0x03
     - TRIM_DFE
     - RW
     - 4:0 dep, 12:8 dem, 20:16 dop, 28:24 dom
     - 16 each
   * - 0x04
     - TRIM_MONITOR
     - RW
     - 4:0 mhe, 12:8 mle, 20:16 mhl, 28:24 mll
     - 16 each
   * - 0x05
     - STATICS
     - RW
     - 0 cal, 1 calvh, 2 calvl, 3 dfe_open, 4 dfe_pick
     - 0
   * - 0x06
     - ALIGN
     - RW
     - 5:0 word slip in bits, 12:8 error delay in even bits, 20:16 data delay
       in bit pairs
     - 0
   * - 0x08
     - DWELL
     - RW
     - 4:0 search log2 (10 to 20), 12:8 cal log2 (10 to 20), 20:16 scan log2
       (10 to 30), 31:24 settle clocks (8 to 255)
     - 15, 10, 20, 32
   * - 0x09
     - MIN_AREA
     - RW
     - 15:0 minimum mask area in slot-steps
     - 64
   * - 0x0A to 0x0D
     - CAL_LIMIT, SEARCH_LIMIT, TRAIN_LIMIT, SCAN_LIMIT
     - RW
     - 21:0 limit in units of 1024 clocks, not 0
     - 64, 1221, 2441, 4096
   * - 0x10
     - RESULT
     - R
     - 15:0 best area, 19:16 its CTLE code, 23:20 its h1 code
     - 0, 0, 8
   * - 0x11
     - TRAIN_CYCLES
     - R
     - clocks from the start of training to its end state
     - 0
   * - 0x14
     - SCAN_POINT
     - R
     - 4:0 phase, 11:8 slot, 16 scan_ready
     - 0
   * - 0x15 to 0x18
     - DWELL_MASK0, DWELL_MASK1, DWELL_SAMPLES0, DWELL_SAMPLES1
     - R
     - mask hits and samples of the last dwell, by previous data bit
     - 0
   * - 0x19, 0x1A
     - DWELL_ONES_EVEN, DWELL_ONES_ODD
     - R
     - ones of the even and odd data bits in the last dwell
     - 0
   * - 0x20
     - PRBS
     - RW
     - 0 PRBS31 (else PRBS7), 1 checker on, 2 generator on the word output
     - 1, 1, 0
   * - 0x21, 0x22
     - PRBS_ERRORS, PRBS_WORDS
     - R
     - bit errors and words checked while locked, saturating
     - 0
   * - 0x30
     - BAD_WRITE
     - R
     - 7:0 address of the last rejected write, 9:8 reason, 16 bad write flag
     - 0

The code reset values are CTLE 0, h1 8, VH 15, VL 0, early code 15 and late
code 0, with every trim at 16 (no trim current) and every static bit low.

Bad writes
~~~~~~~~~~

A rejected write changes nothing. It sets the bad write flag and records its
address and reason in ``BAD_WRITE`` until the next one.

.. list-table::
   :header-rows: 1
   :widths: 45 10 45

   * - Write
     - Reason
     - Example
   * - a field out of range, a reserved bit set, or two commands at once
     - 1
     - search log2 of 31, a limit of 0, train and scan together
   * - a setting, a code or a train or scan command while calibration, the
       search or a scan runs, and scan_next with no point waiting
     - 2
     - a new dwell length during the search
   * - an address with no writable register
     - 3
     - 0x01 (STATUS), 0x7F

``abort`` and the ``PRBS`` register are accepted at any time.

Sequencer
---------

Training starts by itself when reset is released, and again on a ``train``
command. It goes through calibration and the search and ends in mission mode,
or in a flagged stop.

``sequencer`` holds the state, the timers, the flags and every code register.
The steps of each state run in a unit of their own (``calibration``,
``search`` and ``eye_scan``), which asks for code changes through load
strobes. The sequencer applies them on the same clock edge as the unit's own
step, so a code change and the dwell start that follows it keep the timing of
a single state machine. An abort or a time-out holds the units for the clock
on which it acts, and each unit is restarted when its state is entered. The
testbench reads ``scored_area`` and ``scan_ready`` on ``sequencer``.

.. list-table::
   :header-rows: 1
   :widths: 6 14 44 36

   * - Code
     - State
     - What it does
     - Time-out (register, reset value)
   * - 0
     - idle
     - rests until ``train`` or ``scan``
     - none, nothing is pending
   * - 1
     - cal_dfe
     - trims the four DFE comparators, two at a time
     - ``CAL_LIMIT``, 64 units (262 µs)
   * - 2
     - cal_monitor
     - trims the four monitor comparators, one at a time
     - ``CAL_LIMIT``, counted again from entry
   * - 3
     - search
     - CTLE and h1 search, pass after pass until a mask reaches the minimum area
     - ``SEARCH_LIMIT``, 1221 units (5.0 ms)
   * - 4
     - mission
     - trained codes applied, monitor left on the best mask
     - none
   * - 5
     - scan
     - eye scan, one grid point at a time
     - ``SCAN_LIMIT``, 4096 units (16.8 ms) of waiting for software per point
   * - 6
     - cal_fail
     - stop after a calibration that found no trim for some comparator
     - none, flagged by ``cal_fail``
   * - 7
     - timeout
     - stop after any time-out
     - none, flagged by ``timeout``

A unit is 1024 clocks (4.096 µs). Besides the per-state limits, the whole
training from its start to mission mode is held to ``TRAIN_LIMIT``, 2441 units
(10.0 ms). ``STATUS`` records which state timed out. On a stop the input short,
the DAC calibration settings and the static DFE select are released and the
other codes stay as they were. ``abort`` returns to idle from any state.

Every code change is followed by ``settle`` clocks (32 by default, 128 ns)
before a dwell counts, so the DACs and the interpolators settle and the tree's
pipeline is flushed. A dwell then counts 2^n monitored samples, 32 a clock.

Calibration
~~~~~~~~~~~

During calibration ``cal`` shorts the CTLE input and puts the h1 DAC at 0 V,
and ``dfe_open`` breaks the DFE loop. With ``dfe_pick`` = 0 the even data bits
are the decisions of dep and the odd ones those of dop, and with
``dfe_pick`` = 1 those of dem and dom, so one sweep trims two comparators. The
monitor comparators are seen only through H XOR L, so each is trimmed with the
other threshold of its phase parked where its decision is certain:

.. list-table::
   :header-rows: 1
   :widths: 15 17 17 17 34

   * - Comparator
     - ``calvh``, ``calvl``
     - Other DAC
     - ``err_late``
     - Error bit
   * - mhe
     - 1, 0
     - VL at code 0
     - 0
     - not H (L reads 1)
   * - mhl
     - 1, 0
     - VL at code 0
     - 1
     - not H
   * - mle
     - 0, 1
     - VH at code 15
     - 0
     - L (H reads 0)
   * - mll
     - 0, 1
     - VH at code 15
     - 1
     - L

Each comparator is swept twice, from code 0 to 31 and then from 31 back to 0,
with one dwell of 2^10 samples a code (``cal_log2``). A count is low below
3/8 of the samples and high above 5/8. On each pass the crossing is the
midpoint between the first code where the count leaves the side it started on
and the last code before it reaches the other side, and the trim is the
middle of the two crossings, rounded up. A comparator whose master warms on
the side of its usual decision crosses late on each pass, at a higher code on
the way up and at a lower one on the way down, so the middle cancels its
hysteresis to first order. For example, with counts low up to code 13, in the
band at 14 to 16 and high from 17 on the way up, and high down to code 10, in
the band at 9 and low from 8 on the way down, the crossings are 15 and 9 and
the trim is 12. If the count moves from low to high between codes 11 and 12
with nothing in the band on both passes, the trim is 12. The rule does not
care which way the trim moves the count, and with the far end sending it
still finds the middle of the range of codes where residual data holds the
count near 50%. A comparator has no trim when its count is not low at one end
and high at the other on either pass, or when it runs the same way in code
order on both passes. Its trim stays at 16 and its bit is set in the
calibration fail mask, the other comparators are still trimmed, and the
sequencer ends in cal_fail. Calibration takes 27,660 clocks (111 µs) at the
reset settings, 13,830 clocks more than a single pass. A longer calibration
dwell needs a larger ``CAL_LIMIT``, because each calibration state makes up
to 256 dwells.

Search
~~~~~~

The search visits CTLE codes 0 to 15. At each code it runs:

1. A vertical scan at the centre phase (early interpolator at code 15). Slot v
   is the thin mask from VL = v to VH = v + 1, for v = 0 to 14. A slot is
   clean for one conditioned eye when its mask hits are at most 1e-3 of its
   samples, and it needs at least 1024 samples. The test runs over four
   clocks after the dwell and holds for dwells up to 2^20 samples, the
   longest that the search accepts. Each eye's opening is its longest run
   of clean slots that has a slot that is not clean just below its first
   slot and just above its last slot, both in its own conditioned eye. A run
   that reaches slot 0 or slot 14 is never taken. If either eye has no such
   run, the code scores 0.
2. The h1 estimate. Eye p spans slots lo_p to hi_p, so its centre is
   (lo_p + hi_p − 14) × 5.5 mV, known to half a slot. The two slots just
   outside the run (lo_p − 1 and hi_p + 1) tell which way the eye reaches
   further, so the centre leans a quarter slot toward the one with fewer mask
   hits (counts compared saturated at 16 bits). A taken run always has both
   neighbours, and one whose neighbours read the same count does not lean. In
   quarter slots the centre is Q_p = 2 (lo_p + hi_p + 1) + lean_p, with lean_p
   of −1, 0 or +1, and h1 is half the distance between the two centres. The
   h1 code k gives (2k − 15) × 5.5 mV, so k = (64 + Q1 − Q0) / 8 rounded down.
   For example, eyes at slots 6 to 12 (previous bit 1) and 2 to 8 (previous
   bit 0) put the centres exactly between codes 9 and 10. If slot 5 has fewer
   hits than slot 13, and slot 9 fewer than slot 1, both centres lean toward
   zero, Q1 − Q0 = 14 and k = 9, which is +16.5 mV.
3. For each eye, a mask half the eye's height (rounded up), centred on it.
4. For each eye and side, a binary search over the 16 codes of that
   interpolator for the outermost clean phase, at most five dwells each.

The area of an eye is its whole clean run from step 1, in DAC slots, times the
width of its half-height mask in interpolator steps, from the early code to the
late one. One unit is about 11 mV × 2.08 ps (22.9 mV·ps). For example, an eye
clean over slots 4 to 9 (a run of 6) gets a mask of 3 slots, and if that mask
is clean from early code 3 to late code 4 it is 16 steps wide, so the eye
scores 6 × 16 = 96. The run counts rather than the mask's own height, because
halving a run and rounding up gives a run of 6 the same mask as a run of 5, and
the 15 dB and 22 dB areas would then lie too close for the minimum area
(below). The CTLE code scores the smaller area of its two eyes.

The area is coarse, and the RTL's clean decisions are noisy near 1e-3, so
neighbouring codes often score within a unit or two of each other even where
their exact areas are equal. The first of them is the lowest boost, which is
rarely the best place to sit. After code 15 the search forms a plateau around
the first code with the best area: the consecutive codes on either side whose
areas are at least the best minus a sixteenth of it (``best − (best >> 4)``).
It walks down and then up from the best code, one code a clock. The code in
the middle of the plateau (rounded up) is searched once more. If it still
reaches ``MIN_AREA``, that code is applied with its h1 and the mask of its
previous-one eye, otherwise the best code with its own. For example, the exact
areas of the slow model plant at 15 dB are 91 at codes 2 to 4 and 90 at codes
5 and 6, so with a best of 91 the limit is 86, the plateau runs from code 2 to
6, and code 4 is searched again and trained on. Before the tolerance, the
training on that plant ended at code 2 with h1 code 10. At code 2, h1 is
21.8 mV behind the comparator's pole but 16.3 mV at the DFE input, so the
lane's eye after h1 at slow came out at 55.9 mV, below the specification's
60 mV (``signoff sim`` lane at slow, 2026-12-21). At code 4 the model's
worst-case eye at the DFE input is 74.7 mV with h1 code 9.

If the best area is below ``MIN_AREA`` another pass begins, so a channel
with no usable mask ends in the search time-out. A pass takes at most 35 dwells
a code, 16 × 35 × 1063 clocks (2.4 ms) with the reset settings, and the
repeated code at most 35 dwells more (0.15 ms), which fits the 5 ms search
budget.

A clean run is not always an eye. When the signal is small, the band beyond
an eye's outer rail is clean as well, and it can be wider than the eye
itself. That band always reaches an end of the DAC range, which is why a run
must be bounded by mask hits on both sides. For example, take the model plant
of typical at 15 dB (``make plants``, 2026-12-21) with every pulse value
multiplied by 0.32 (main cursor 20.2 mV). At CTLE 8 and h1 code 8 its exact probabilities give these clean
runs:

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Eye
     - Clean slots
     - Taken
   * - previous bit 1
     - 0 to 4, 7, 11 to 14
     - 7
   * - previous bit 0
     - 0 to 3, 7, 10 to 14
     - 7

Only slot 7 lies between the rails in both eyes, so each eye gets a one-slot
mask, 11 and 10 steps wide, and the code scores 10 units. No code of this
plant scores more than 16, far below ``MIN_AREA``, so every pass ends without
a code and the search times out. The RTL did so after 1,264,135 clocks
(``python3 benches/train.py`` on the scaled copy, 2026-12-21). A rule that
took the previous-one run with a hit below it and the previous-zero run with
a hit above it would take slots 11 to 14 and 0 to 3 here. That puts h1 at
code 13 (61.6 mV) and the mask above every sample, and the search would
enter mission mode where the model's BER estimate is 0.5. With the pulses
multiplied by 0.5 the eyes are real but small (36 units at best), and the
search again ends in the time-out.

The rule has a cost at the other end. An eye whose outer rail lies beyond
the threshold DAC range, about ±82.5 mV at the DFE input, has no mask hits
beyond it, so its run reaches slot 14 (or slot 0) and is not taken at that
CTLE code. On the model plant of typical at 15 dB the upper rail of the
previous-one eye already lies in slots 13 and 14 at the low codes. With every
pulse multiplied by 1.5, codes 0 to 7 score 30 units at most, but codes 8 to
15 still score 110 to 140 and the search trains on code 8 or 9. With 2.0 only
code 0 keeps an eye (30 units), so no code reaches ``MIN_AREA`` and a channel
with that much less loss ends in the search time-out (exact probabilities on
the committed typical plant, 2026-12-21).

The default minimum area of 64 units was chosen on the model's plants. The
table gives the best area over the 16 CTLE codes by the sequencer's rule on
exact probabilities (``reference_area`` in ``tests/logic/plants.py``),
computed on the reduced model plants in ``tests/cases/`` (made by ``make
plants`` on 2026-12-21, schematic block runs), with the clean run and mask
width of each eye at the first best code and the plateau that the search
forms around it. The last two columns are what the RTL measured in the logic
bench run of 2026-12-21 below: the area of the code it trained on
(``RESULT``), and the largest area that any code scored during the 22 dB
search.

.. list-table::
   :header-rows: 1

   * - Corner
     - 15 dB area (codes), plateau
     - 15 dB eyes, previous 0 and 1 (run in slots × width in steps)
     - 22 dB area (codes)
     - 22 dB eyes, previous 0 and 1
     - RTL, 15 dB trained
     - RTL, 22 dB largest
   * - typical
     - 102 (5), 3 to 5
     - 6 × 17; 6 × 17
     - 36 (12 to 14)
     - 3 × 13; 3 × 12
     - 98 at CTLE 4
     - 36
   * - slow
     - 91 (2 to 4), 2 to 6
     - 7 × 13; 6 × 16
     - 39 (9, 10)
     - 3 × 13; 3 × 13
     - 91 at CTLE 4
     - not run
   * - cold
     - 98 (3, 4), 3 to 5
     - 7 × 14; 7 × 14
     - 36 (10 to 12)
     - 3 × 13; 3 × 12
     - 96 at CTLE 5
     - not run
   * - fast
     - 98 (6, 7), 5 to 7
     - 7 × 14; 7 × 14
     - 39 (14)
     - 3 × 13; 3 × 13
     - 98 at CTLE 3
     - 39

On the plants of the table the smallest 15 dB area (91 at slow) and the
largest 22 dB area (39 at slow and fast) were a factor of 2.33 apart, and 60
left 1.52 times below the one and 1.54 times above the other, so the 1.5
times each way that the architecture asks for (section Monitor and training)
held at every corner. The plants were then made again on the comparator with
its thermal lean cancel (``make plants``, 2026-12-21), and their best areas
are 102 and 36 at typical, 98 and 32 at slow, 105 and 42 at cold and 98 and
36 at fast (15 and 22 dB). The 22 dB area of 42 at cold left 60 only 1.43
times of room, so the reset value is now 64. It lies 1.53 times below the
smallest 15 dB area (98) and 1.52 times above the largest 22 dB area (42).
Only 63 to 65 meet the rule on these plants, so a model change that moves
these areas by a unit or two can break it. The other columns of the table
were not computed again.
``test_min_area_leaves_room_each_way_on_the_model_plants`` checks the reset
value against the committed plants, and the model bench checks that those
plants are current. The minimum was 57 on the plants of the CI run of
commit 604e565, whose 22 dB areas were at most 36. A longer search dwell
(``DWELL``) makes each clean decision less noisy, but it does not move the
exact areas.

In slots and steps, a 15 dB eye still passes with a run of 5 slots if it is
12 steps wide, and with a run of 4 slots at 15 steps. A 22 dB eye would need
20 steps at its present run of 3 slots, seven more than the widest, or a run
of 4 slots at 15 steps. The RTL's clean decisions are noisy near 1e-3. In the
bench run below its 15 dB areas equalled the exact ones of the same code at
typical, slow and cold and came out 2% high at fast (98 against 96 at
CTLE 3), and on the two 22 dB plants that the bench runs its largest area
equalled the exact one.

Eye scan
~~~~~~~~

A ``scan`` command (from idle, mission, cal_fail or timeout) steps the whole
grid: 32 phases (early codes 0 to 15, then late codes 0 to 15) and the 15 thin
slots of each, 480 points in order of phase and then slot. Each point is one
dwell of 2^n samples with n from 10 to 30 (``scan_log2``, 20 at reset). The
sequencer then holds the counts and sets ``scan_ready``. Software reads
``SCAN_POINT`` and the four ``DWELL_*`` counts and writes ``scan_next``. After
the last point the sequencer returns to its previous state and restores the
mask codes. The counters are 32 bits wide, so the longest dwell of 2^30
samples resolves one error in 2^30 monitored samples (about 2^29 a
conditioned eye). A point at that length takes 2^25 clocks (134 ms), and the
whole grid about 64 s.

PRBS and words
--------------

The checker runs on the received data as it comes. While it searches, each
bit is predicted from the 31 bits before it on the line, and two clean
non-zero words in a row load its generator from the line. Locked, it compares
against its own generator, counts every differing bit, and drops the lock
after four words in a row with more than 16 errors each. The polynomials are
x^7 + x^6 + 1 and x^31 + x^28 + 1, not inverted. A single bit error counts
once. With ``PRBS`` bit 2 set, the generator replaces the data on the word
output.

Latencies
---------

The figures below count clock edges and follow from the RTL.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Path
     - Clocks
   * - ``rst_n`` released to the first training step
     - 3
   * - ``data_in`` sampled to ``word`` updated (later half, no slip)
     - 2
   * - ``data_in`` and ``err_in`` sampled to the dwell counts
     - 3
   * - code change to the first counted ``data_in`` sample
     - settle − 1
   * - ``reg_addr`` to ``reg_rdata``
     - 2

Timing
------

The logic has to close at 250 MHz in the sg13g2 cells at the slow corner,
which leaves about 4 ns a path. To help that, the register bus is registered
where it enters, every popcount is registered before its sum, the sums carry
their upper bits a clock late, the MER test runs over the dwell's drain clocks
and the time-out compares are registered. The OpenROAD flow has not been run
on it yet, so no slack is claimed here.

Logic bench
-----------

The bench ``logic`` (``benches/logic.py``) builds the Verilator model of
``tests/logic/harness.sv`` around ``rx_logic``, runs the cocotb cases of
``tests/logic/logic_cases.py`` on it, then the cases of
``tests/logic/calibration_cases.py`` on ``calibration`` alone in Icarus, and
then the Icarus reset test ``tests/logic/reset_test.sv``. It prints
``failures`` and ``cases`` over both sets of cases, ``reset_unknowns``, and
it exits non-zero when a build fails or a run leaves no result. ``make logic`` builds the model under ``build/logic/``.

The harness holds a seeded line source (random bits, PRBS7 or PRBS31) and an
error source. Each data bit is flipped with the plant's bit error probability,
and each even bit's mask error is drawn with the plant's mask error
probability for the bit that was sent before it, because h1 acts on the line.
With ``cal`` high the data bits are instead the chosen DFE comparators'
decisions with the input shorted, and the error bit follows the monitor
comparators. Python queries the plant only when the codes change, once per
dwell, so a training of 540,000 clocks takes about 7 s on a synthetic plant
and about 20 s on a model plant, whose eyes are built from pulses. The
simulation runs with ``OPENBLAS_NUM_THREADS=1``, because OpenBLAS threads
only spin on the plant's small NumPy calls.

The logic files each hit under the previous bit that it decided, and the
harness has flipped that bit with the bit error probability *w*. So the logic
mixes the two conditioned eyes exactly as the slice does, once: under decided
bit *k* it reads (1 − *w*) *m*\ :sub:`k` + *w* *m*\ :sub:`1−k`, where
*m*\ :sub:`k` is the MER of the eye after a sent *k*. For that the plant gives
each conditioned eye unmixed. A plant that mixed them as well would bring the
mix in twice, and a harness that drew the hit by the decided bit would leave
it out. For example, with *w* = 0.2, one eye at 0.43 and the other at 0, the
logic must read 0.344 and 0.086, where a double mix gives 0.292 and 0.138.

The harness also keeps its own count of a training's clocks, from
``bits_sent``: from the edge on which the state enters cal_dfe to the one on
which it rests. ``TRAIN_CYCLES`` holds the logic's timer as it stood before
that last edge, one clock less. The training cases and ``benches/train.py``
fail when the two differ by more than 4 clocks, which leaves room for where
the harness samples the state, while a timer that loses its enable or counts
in the wrong unit is thousands of clocks off.

A training that ends in mission mode must leave the plant's BER estimate at
the trained CTLE and h1 codes below 1e-12, and every case that reaches mission
mode logs that estimate and asserts it. A training case on a model plant must
end there or in a search time-out with ``timeout`` set and the search state in
``STATUS``.

The training and time-out cases run on the model's own plants. The ``model``
bench writes a plant file of about 3 MB a corner and channel, with each CTLE
code's pulse in 8001 samples at 0.5 ps. ``model/reduce_plant.py`` turns it
into a file of about 140 kB in ``tests/cases/`` that the same plant class
reads. It keeps the span that the eye reads at any interpolator code and
jitter offset (3 UI ahead of the earliest sample to 24 UI after the latest,
with 20 ps to spare), stores it at a 1.5 ps step in whole microvolts with
each pulse's start in whole attoseconds, and leaves the other fields as they
are apart from the comparator's bandwidth.
The plant runs the comparator's pole as a recursion on the stored samples, and
at the coarser step that recursion gives a different pulse. So the stored
values are chosen to give the source's filtered pulse exactly at every stored
sample, and the bandwidth is set by bisection so that the stored pulses peak
where the source's do (on average over the codes), because the peak sets the
DFE clock. On the eight files of the CI run of 604e565 the DFE clock of a code
moved by at most 0.053 ps, and every cursor within ±36 ps of it by at most
0.032 mV.

``python3 model/reduce_plant.py compare SOURCE REDUCED`` checks a reduced
file against its source. Every probability that decided a code's area must
agree within 10% (plus 1e-6), as must the thin-slot MER map of the best code
over all 32 phases. The best CTLE and h1 codes must be identical. A code's
area may differ only where one of its deciding probabilities lies within 10%
of 1e-3 in the source, where the logic's dwells cannot tell the two apart.
On the eight files of the CI run of 604e565, with the area rule above
(2026-12-20), every best code, h1 code and area came out identical but one
15 dB area away from the best. Slow code 1 has 70 units in the source and 75
in the reduced file, and one of its deciding probabilities lies within 10% of
1e-3. The largest difference in the
MER maps was 5.2% (typical 22 dB). ``tests/test_reduce_plant.py`` repeats the
check for both typical files against the answers that the source files gave,
which are kept in ``tests/cases/``.

The other cases use synthetic plants from ``tests/logic/plants.py``, which
can be bent to cases that no model corner shows: per CTLE code a Gaussian eye
with main cursor, h1, residual ISI and noise, and each comparator with an
offset and a 4 mV trim step (the comparator's step is 2.6 to 5.6 mV over the
corners, schematic).

.. list-table::
   :header-rows: 1
   :widths: 24 24 52

   * - Case
     - Plant
     - Checks
   * - train_fifteen_db, at typical, slow, cold and fast
     - model 15 dB of the corner
     - mission within 10 ms below the BER limit, every trim within one code
       of the one that leaves the model's comparator nearest zero, the CTLE
       code within 85% of the best area by the same rule on exact
       probabilities, h1 at the DAC code nearest the model's h1 at the DFE
       clock, behind the comparator's pole, and ``TRAIN_CYCLES`` within
       4 clocks of the harness's count
   * - train_scaled_fifteen_db, at 0.32 and 0.5
     - model typical 15 dB with every pulse scaled by 0.32 (main cursor
       20.2 mV) or 0.5, noise unchanged
     - mission below the BER limit or a flagged search time-out, never a
       clean band beyond an outer rail taken for an eye, and
       ``TRAIN_CYCLES`` within 4 clocks of the harness's count
   * - train_ctle_slip
     - model typical 15 dB with the planted CTLE slip
       (``tests/faults/ctle_degeneration.patch``), reduced like the others
     - as train_scaled_fifteen_db
   * - train_flat_top
     - synthetic 15 dB with codes 5 to 11 given the eye of code 9
     - the CTLE code within one of the middle of the plateau around the best
       area (code 8), not the first code of it, and h1 at the nearest code
   * - timeout_twenty_two_db, at typical and fast
     - model 22 dB of the corner
     - timeout flagged in the search state, 1221 units after the search
       began, and ``TRAIN_CYCLES`` within 4 clocks of the harness's count
   * - cal_far_end_sending
     - synthetic 15 dB with ±9 mV of residual data at the comparators
     - every trim within one code of the ideal, although the count stays near
       50% over about eight codes
   * - cal_fail_offset
     - synthetic 15 dB with dom at −82 mV, beyond the ±64 mV trim
     - cal_fail flagged with only dom in the fail mask, dom at 16, the other
       trims found
   * - prbs31_burst
     - PRBS31 line
     - lock, a 37-bit burst counted as 37 errors with the lock held, lock lost
       and found again after six inverted words, PRBS7 from the generator on
       the word output
   * - word_alignment
     - PRBS31 line
     - each word is 128 consecutive line bits at slips 0, 1, 37 and 63
   * - eye_scan_scaled
     - synthetic 15 dB
     - 480 points in order with dwells of 2^10 samples, each count within
       5 sigma of the plant's probability mixed once by the bit error
       probability, mission codes restored
   * - conditioned_eyes_mixed_once
     - synthetic 15 dB with a bit error probability of 0.2
     - a scan at CTLE 9 and h1 9 with dwells of 2^14 samples, each count by
       decided bit within 5 sigma of the single mix, and at the centre phase
       slots 3 and 11 (each holding one eye's rail alone) more than 5 sigma
       from both the unmixed MER and the MER mixed twice
   * - reset_during_training
     - synthetic 15 dB
     - reset asserted between clock edges in the search: outputs at their
       reset values before the next edge, then a full training again
   * - bad_writes
     - synthetic 15 dB
     - every reason of the table above, the setting unchanged, training
       unaffected
   * - train_after_idle
     - synthetic 15 dB
     - a train command after 70 units in idle reaches mission, although every
       timer was past its limit when the command came
   * - abort_and_scan_timeout
     - synthetic 15 dB
     - abort in calibration releases the input short and the DFE select, and
       an unread scan point ends in a timeout flagged in the scan state with
       the mask codes restored

A time-out case runs 1.28 million clocks, about 14 CPU s. The ``model`` bench
trains the logic on the 22 dB plant of every corner (row ``timeout_22db``), so
the logic bench runs the 22 dB case at typical and fast only, where the
planted search-timer slip must show.

The calibration cases answer each dwell request of the unit with counts from
comparators whose band of codes near 50% differs between the way up and the
way down:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checks
   * - dfe_middle_of_both_passes
     - dep, dop, dem and dom, with the crossing up above the crossing down
       (dep, dem) and below it (dop, dom), counts rising and falling with the
       code: trims 12, 7, 19 and 28, where one pass alone would give 15 or 9,
       5 or 9, 20 or 18 and 26 or 29, and every comparator swept 0 to 31 and
       back
   * - dfe_pass_turned
     - dep and dom, whose counts run the same way in code order on both
       passes, have no trim and set their fail bits, while dop and dem are
       trimmed
   * - monitor_sweeps_and_a_pass_that_never_crosses
     - mhe and mhl trimmed to 15 and 10 from crossings in both orders, mle
       (count 0 at every code) and mll (no crossing on the way down) at 16
       with their fail bits set, and ``failed`` at the end

The reset test drives known random inputs, asserts ``rst_n`` between clock
edges, reads every register address and runs 2000 clocks of training. It
counts the output bits that were ever unknown after the reset was asserted.

Results
~~~~~~~

``python3 benches/logic.py`` on commit ec5daaa (2026-12-21: runs with hits
on both sides, the plateau within a sixteenth of the best, the minimum area at
60, model plants of ``make plants`` of the same day) gave failures = 0,
cases = 20 and reset_unknowns = 0 in 159 CPU seconds, with the Verilator model
already built. Clocks are ``TRAIN_CYCLES``, and the harness counted one more
in every case. The BER estimate is the plant's at the codes held when the
training stopped. These are results of the RTL on the model, not on
transistors. The table predates the calibration's sweep up and down, which
adds 13,830 clocks to every training, the minimum area of 64 and the plants
of the comparator with its lean cancel, and it was not run again in full.
On those, ``signoff sim signoff/cleom.toml logic`` (2026-12-21) gave
failures = 0, 23 cases and reset_unknowns = 0.

.. list-table::
   :header-rows: 1

   * - Case
     - Plant
     - End
     - Clocks
     - CTLE, h1
     - BER estimate
     - Area read by the RTL
   * - train_fifteen_db
     - model typical 15 dB
     - mission
     - 574,613 (2.30 ms)
     - 4, 9
     - 3.7e-160
     - 98
   * - train_fifteen_db
     - model slow 15 dB
     - mission
     - 574,615 (2.30 ms)
     - 4, 9
     - 7.0e-104
     - 91
   * - train_fifteen_db
     - model cold 15 dB
     - mission
     - 574,612 (2.30 ms)
     - 5, 9
     - 1.0e-160
     - 96
   * - train_fifteen_db
     - model fast 15 dB
     - mission
     - 541,623 (2.17 ms)
     - 3, 9
     - 4.4e-159
     - 98
   * - train_scaled_fifteen_db
     - typical 15 dB × 0.32
     - search time-out
     - 1,264,135
     - 5, 8
     - 2.7e-22
     - 12
   * - train_scaled_fifteen_db
     - typical 15 dB × 0.5
     - search time-out
     - 1,264,135
     - 5, 8
     - 6.0e-40
     - 36
   * - train_ctle_slip
     - CTLE slip, typical 15 dB
     - search time-out
     - 1,264,135
     - 5, 7
     - 6.3e-22
     - 13
   * - timeout_twenty_two_db
     - model typical 22 dB
     - search time-out
     - 1,264,135
     - 11, 9
     - 4.2e-30
     - 36 at most
   * - timeout_twenty_two_db
     - model fast 22 dB
     - search time-out
     - 1,264,135
     - 12, 9
     - 1.3e-22
     - 39 at most

At a time-out the area is ``RESULT`` when it struck, and for the 22 dB cases
the largest area that any code scored. Every trim came out within one code of
the model's best. At fast the RTL's dwells scored code 3 at 98 units, above
its neighbours by more than a sixteenth, and it trained there. By the exact
rule code 3 has 96 units, 98% of the best. In ``conditioned_eyes_mixed_once``,
at the centre phase, slot 3 read 698 hits in 8,292 samples after a decided 0
(0.084 against a single mix of 0.086, a double mix of 0.138 and 0 unmixed),
and 2,826 in 8,092 after a decided 1 (0.349 against 0.344, 0.292 and 0.430).
Slot 11 read the mirror image.

The same bench on the RTL before the search took only runs with hits on both
sides (commit c2ac21b, model plants of the CI run of 604e565) gave
failures = 3 of 20 cases, and those three are the cases that this rule is
for. The scaled plants and the slip plant all reached mission mode where the
plant's BER estimate is 0.5: at 0.32 with CTLE 8 and h1 13 after 610,786
clocks, at 0.5 with CTLE 6 and h1 14 after 603,338 clocks, and on the slip
plant with CTLE 2 and h1 13 after 552,266 clocks.

On the synthetic 15 dB plant, training took 541,622 clocks (2.17 ms of link
time), which is 13,830 clocks of calibration and one search pass. It chose
CTLE 9 (the best code of the plant) with h1 code 9 (+16.5 mV, the code nearest
the plant's 20.4 mV) and every trim within one code of the ideal. That plant
no longer has a case of its own, but the other synthetic cases train on it.
``benches/train.py`` runs the same harness on a plant file for the model
bench. The trace below is a training on the reduced model plant of typical at
15 dB, drawn by ``python3 benches/train.py
tests/cases/model_plant_typical_15db.json FOLDER 1 --plot
doc/training_typical.png`` (2026-12-21, commit 9bff5e0, on the plants of the
comparator with its lean cancel). It shows every dwell of the search, with the
CTLE code stepping through a pass and h1 following the eye centres. After
code 15 the search runs code 4, the middle of its plateau, once more and ends
in mission at CTLE 4 and h1 9 after 588,444 clocks (2.35 ms).

.. image:: training_typical.png

The planted fault ``tests/faults/logic_search_timer.patch`` restarts the
search timer at every CTLE code, so the search never times out. On a copy of
commit ec5daaa with the patch applied, the bench gave failures = 2 (226 CPU
seconds with the Verilator build, 2026-12-21). Both 22 dB cases timed out
after 2,499,585 clocks, at the training limit. The scaled and slip cases also
ran to the training limit, which they accept, because it is a flagged
time-out.

The planted fault ``tests/faults/search_one_sided_eye.patch`` takes a clean
run with a mask hit on one side only as an eye. On a copy of the same commit
with the patch applied, the bench gave failures = 3 (165 CPU seconds with the
Verilator build, 2026-12-21): the 0.32 plant reached mission at CTLE 0 and
h1 3, the 0.5 plant at CTLE 4 and h1 2, and the slip plant at CTLE 0 and h1 3,
each where the plant's BER estimate is 0.5.
