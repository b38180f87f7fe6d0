Monitor path
============

The monitor measures how open the eye at the DFE input is. Four ``cml_comp``
comparators share the DFE input with the DFE itself. Two of them are clocked
by the early interpolator and compare the input with the high threshold (VH)
and the low threshold (VL), and the other two do the same on the late
interpolator. At each phase an ``err_xor`` takes H XOR L, which is 1 when the
sample lies between VL and VH, that is inside the mask. A ``cml_mux`` picks
the early or the late stream (``err_late``), and a ``demux_1to4`` on the
shared divider chain turns it into four CMOS lanes (``er0`` to ``er3``) at
2 Gb/s beside the data lanes. Only even bits are monitored.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Instance
     - Cell
     - Role
   * - ``Xmhe``, ``Xmle``
     - ``cml_comp``
     - H and L samples on the early clock (``cke``)
   * - ``Xmhl``, ``Xmll``
     - ``cml_comp``
     - H and L samples on the late clock (``ckl``)
   * - ``Xdac_vh``, ``Xdac_vl``
     - ``ref_dac``
     - thresholds, (2k − 15) × 5.5 mV for code k, 0 V under ``calvh`` or ``calvl``
   * - ``Xxor_e``, ``Xxor_l``
     - ``err_xor``
     - H XOR L, retimed on its own phase
   * - ``Xmux_err``
     - ``cml_mux``
     - early (``err_late`` low) or late stream
   * - ``Xdmx_r``, ``Xcv_er0`` to ``Xcv_er3``
     - ``demux_1to4``, ``cml2cmos``
     - error lanes ``er0`` to ``er3``

The early interpolator mixes Q̄ and I, so its code 0 lies half a UI
(31.25 ps) before the DFE clock and code 15 on it. The late interpolator
mixes I and Q, from the DFE clock at code 0 to half a UI after it at code 15.
Each code moves the phase by about 2.1 ps.

Error stream timing
-------------------

Each comparator's output changes just after its clock rises. The retiming
latch in ``err_xor`` is transparent while its clock is high, so the error bit
follows the comparators in the same half period and is held through the low
half. Relative to the DFE clock, an error bit therefore changes at the
interpolator's own shift plus the comparator and XOR delay, which spans
about −31 to +31 ps over the codes of both interpolators. The data words
change after the rising DFE edge as well (``cml_latch`` behind each DFE mux),
so both kinds of stream have their stable window in the same place. The
divider chain runs off the falling DFE edge, and the first demux stage takes
its bits about mid-window.

The first lane retimed while the clock was low. The error bit then changed
after the falling interpolator edge, which put it at the demux sampling
instant for late codes 0 to 7 and early code 15.

The monitor bench measures where each stream changes and which data bit each
error bit sits beside. In the table below, a change time is the median time
from a rising DFE edge at the comparator clock pins to the next crossing of
the stream at the demux input, and the latency runs from the sampling
instant to the falling ``ck2o`` edge that reads the word, for the bit in
lane 0. The figures come from the schematic at the typical corner, in the
full-deck run described under Monitor-path bench and in the short-deck run of
2026-12-20 (``signoff sim`` at 16:19 UTC on commit 653d677, with the 2-UI
symbols that the short deck used then), which had different versions of
``cml_comp``. The short deck has no data path, so it gives no data figures.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Figure (typical)
     - full deck
     - short deck
     - Note
   * - Data stream change (``lep``)
     - 15.9 ps
     -
     - both decks
   * - Error stream change, early code 0
     - −8.1 ps
     - −8.4 ps
     - 116.9 and 116.6 ps after the edge before
   * - Error stream change, early codes 8 and 15
     - 10.9 ps, 23.4 ps
     - 10.5 ps, 23.4 ps
     -
   * - Error stream change, late codes 0, 8 and 15
     - 23.3 ps, 41.9 ps, 54.2 ps
     - 23.2 ps, 40.5 ps, 52.7 ps
     -
   * - First demux stage sampling
     - 84.3 ps
     - 85.1 ps
     - both ``ck4`` edges
   * - Error latency
     - 17.9 UI, 17.4 UI
     - 17.7 UI
     - median over the codes of a deck (early and late deck in the full run)
   * - Data latency
     - 17.7 UI
     -
     - from the DFE edge
   * - Error bit behind its data bit
     - 0 UI
     -
     - both decks

The demux therefore takes an error bit 30.1 ps after it changes at late code
15 and 32.6 ps before it changes again at early code 0, the two ends of the
range (32.4 ps and 31.5 ps in the short deck).

An error bit lands in the same lane and the same word as the even data bit
that the DFE took at the DFE edge nearest its own sampling instant. For
example, the mask sample taken with early code 0, half a UI before the DFE
edge that decides ``de2`` of a word, comes out on ``er2`` of that same word.
The bit before it, on which the logic conditions the error bit, is the odd
data bit just before ``de2`` in the serial order that the lane bench finds.

Thresholds
----------

Each threshold DAC is an rppd ladder across vcc with sg13_hv PMOS tap
selectors. The selector channels put several pF on the taps, and the ladder
used to run at 0.35 mA with a Thevenin resistance near 430 ohm. After the
supplies came up, the outputs settled with a time constant near 4 ns, and a
code step from 1 to 14 took about 16 ns to come within 1 mV. The ladder now
runs at 1.4 mA with every width four times larger, so the ratios, and with
them the steps, are unchanged. The select-line pull-ups were doubled as well,
because a selector turning off was the slow edge of a code change and left
the old tap half connected for about 3 ns. The cost is about 2.7 mW a DAC,
8 mW for the three.

The ``dac`` bench prints ``settle_ns``, the time from a code step 1 to 14
until ``refp − refn`` stays within 1 mV of its final value, with both
comparator loads on the DAC.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (schematic)
     - typical
     - slow
     - cold
     - fast
   * - Code step 1 to 14 to within 1 mV (ns)
     - 6.68
     - 8.60
     - not run
     - 5.72
   * - Lowest / highest threshold (mV)
     - −83.76 / 84.06
     - −80.02 / 80.22
     - not run
     - −87.61 / 87.84
   * - Smallest / largest step (mV)
     - 11.18 / 11.21
     - 10.67 / 10.70
     - not run
     - 11.69 / 11.72

The figures come from ``signoff sim signoff/cleom.toml dac`` at each corner,
and the bench takes about 58 CPU seconds at typical. The cold corner was not
run by hand. The same step took 15.8 ns at typical with the first ladder, in
a deck of the DAC and its two comparator loads.

Mask edges
----------

A comparator at speed keeps part of the bit before the one it samples.
``benches/comp_speed.py`` shows this with three monitor comparators on one
early clock, each with its own ``ref_dac`` (codes 14, 8 and 1, which put the
thresholds at +70.6, +5.4 and −70.7 mV). The data arrive through 50 ohm with
25 ps edges at 16 Gb/s. Each sampled even bit is flat for about 18 ps either
side of the clock crossing and follows an odd bit that lies 60 to 160 mV from
the threshold on either side. Of 261 samples a threshold, 168 to 170 lie
within 30 mV of it.

Every wrong decision followed the odd bit before it. A fit of the decisions
to the sample plus a share of the odd bit gives 8.3% to 9.0% of the
difference between the odd bit and the threshold. Samples up to 17.5 mV
beyond a threshold were read on the side of the odd bit. In the lane, the bit
before a sample just beyond VH is nearly always well below it, so the mask
grows outward, which is the soft edge that the review of the first lane saw.

Reading the preamp and master nodes of one comparator at the clock edge
(a deck with one comparator at +69 mV) puts about 6% of the odd bit at the
preamp output, whose 378 ohm load works into the master's sampling pair, and
the rest in the master, which tracks on 250 ohm at 1 mA. Three changes were
simulated at typical. None was kept, because each made the comparator's own
memory worse, which was found with a slow ramp of ±12 mV across the
threshold at a fixed clock.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Comparator (schematic, typical)
     - share of the odd bit
     - farthest wrong decision (mV)
     - trip points on a slow ramp up / down (mV)
   * - as built (378 ohm preamp, 1 mA master)
     - 0.095
     - 20.2
     - +6.1 / −0.4
   * - master at 2 mA on 125 ohm
     - 0.070
     - 12.9
     - +7.6 / +0.8
   * - preamp at 190 ohm
     - 0.040
     - 11.7
     - +9.1 / −2.2
   * - both
     - 0.015
     - 7.2
     - none within ±12 mV

The first two columns come from one comparator at +69 mV with 300 samples,
the last from the same comparator on a ramp. The lower preamp gain halves
what is left of the odd bit but doubles the latch's memory referred to the
input, and with both changes a decision held for the whole ramp. That memory
matters more than the soft edge, because the offset calibration searches
with a shorted input, where only the memory acts. Note that the comparator
as built already trips 6.5 mV apart on a slow ramp, centred 2.9 mV above its
static threshold.

What remains is carried as a guard of 18 mV, the farthest wrong decision of
``comp_speed`` (17.5 mV, rounded up to 0.5 mV). The model should treat a
sample within 18 mV of a threshold as undecided. The monitor bench leaves such
samples out (``GUARD_MV``). This is a schematic figure at the typical corner
from 261 samples a threshold, so it bounds nothing rarer.

``cml_comp`` has since got larger preamp and emitter resistors and a steered
trim bank (commit 3a8d465). ``comp_speed`` at typical on that version (run
with ``signoff sim`` on 2026-12-20, 503 CPU s) gave odd-bit shares of 8.3% to
9.0% and a farthest wrong decision of 17.5 mV again, so the guard stays at
18 mV. The other corners were not run.

Cause of the memory and a mend not yet taken
--------------------------------------------

A one-comparator copy of the ``comp_speed`` deck (threshold +70.6 mV, 260
samples, typical, preamp and master nodes saved) splits the memory into three
parts. The preamp output still holds 6.7% of the bit before at the clock
crossing, because its 378 ohm load works into about 29 fF, mostly the Miller
capacitance of the master's sampling pair (11 ps). The master lags on top of
that and holds 16.8% of it at the edge. When the slave opens, its outputs
couple back through the Cbc of its sampling pair and push the master toward
the previous decision, worth +2.25 mV at the input. With the slave driven
through ideal buffers that term was gone. The bit two before acts only
through the previous decision, self-heating changes nothing at speed (it
accounts for about 2.3 mV of the trip-point spread on a slow ramp), and the
clock feedthrough shows no dependence on history. The same deck shows a fixed
error of about 3% of the threshold, because the reference pair carries the
trim current and the data pair does not.

A mend was simulated: preamp loads of 189 ohm and emitter resistors of
129 ohm (gain near 0.93), 15 µA trim units on Nx=2 sources, copies of trim
bit 4 held on at the data emitters so that both pairs carry the same current
at code 16, and a base-collector junction from each slave output to the
opposite master output to cancel the kickback. On ``comp_speed`` (schematic,
2026-12-20) it cut the share of the bit before to 0.0225 to 0.0375 and the
farthest wrong decision to 4.0 mV (typical), 4.7 (slow), 4.8 (cold) and 5.4
(fast), against 17.5, 16.8, not run and 18.6 mV as built. With the odd bits
up to 230 mV from the threshold the guard at typical came out at 6 mV. The
offset bench at typical gave a worst offset of 4.1 mV, and the highest Vce at
fast was 1.25 V. It was not taken, for two reasons found when the benches that
carry the comparator were run on it (2026-12-20): the model's DAC deck at slow
stopped with "timestep too small" in one of the crossed junctions after a
self-heating NaN, and the lane drew 409.8 mW at fast (391.6 mW as built),
because each comparator takes about 0.77 mA more from vcc. So the mask edges stay
soft by up to 18 mV and the guard stays, which is pending as
``monitor-soft-edges``.

Calibration of the monitor comparators
--------------------------------------

The monitor comparators reach the logic only through the XOR. To trim the
high comparator, VH is put on its calibration setting (``calvh``, 0 V) and VL
on code 0, so the low comparator always reads 1 and the error bit is the
inverse of H. The low comparator is trimmed with VL at ``calvl`` and VH at
code 15, where H always reads 0 and the error bit equals L.

A run at typical checked both settings on the schematic. Two pairs of
monitor comparators with their own DACs and XOR shared the early clock and a
shorted input at the CTLE output common mode, and the trim of the comparator
under test stepped through codes 0, 4, 8, 12, 14, 15, 16, 17, 18, 20, 24, 28
and 31, 1.5 ns each. At every code and every clock edge read, the error bit
was the inverse of H with L at 1 in the first pair, and equal to L with H at
0 in the second. The trimmed comparator changed its decision between codes 15
and 16 in both pairs. The run took 409 CPU seconds and is not a bench of the
project.

Monitor-path bench
------------------

``benches/monitor.py`` compares ``er0`` to ``er3`` with the mask hits
computed from the DFE input of the same run. It has two decks. The short deck
is the CI check (bench ``monitor``, rows ``monitor_mismatches`` and
``monitor_bits``). The full deck adds the DFE data path, which places each
error bit beside its data bit, and runs outside CI as ``make monitor``.

The short deck holds the monitor path with its real clocks: both clock
receivers, all three interpolators, the VH and VL DACs, the four monitor
comparators, both XORs, the error mux, the divider chain, the error demux and
the converters of ``er0`` to ``er3`` and ``ck2o``. The DFE input is driven
from the bench through 67 ohm per side, the CTLE's output load, around
vcc − 0.2 V. The code bits, and the 2.5 V lines that the level shifters
would give, are driven through 200 ohm. The level shifters cost 12% of the
run in a 16.5 ns deck, and their outputs are static. What the slice hangs on
the nets that the deck keeps is carried as capacitors per side:

.. list-table::
   :header-rows: 1
   :widths: 18 34 14 34

   * - Net
     - Left out
     - Capacitor
     - Against the real cells (typical)
   * - ``dinp``, ``dinn``
     - four DFE comparators
     - 40 fF
     - DFE input within 0.3 mV at the monitor samples
   * - ``ckdp``, ``ckdn``
     - four DFE comparators, three latches
     - 82 fF
     - DFE and late clocks within 0.1 ps
   * - ``ck4p``, ``ck4n``
     - two data demuxes
     - 80 fF
     - ``ck4`` 0.7 ps late
   * - ``ck2p``, ``ck2n``
     - two data demuxes
     - 150 fF
     - ``ck2`` 1.7 ps late, error lanes within 1.4 ps of the ``ck2o`` edge

The last column compares two 10.5 ns decks, one with these capacitors and one
with the real DFE comparators and two data demuxes whose inputs are held.

The DFE input carries 16 Gb/s bits with the lane's tanh edges (15 ps from
20 to 80%). Each monitor sample sits in the middle of its own bit, and the bit
before it takes one of the sixteen levels that the lane's cursors give at the
DFE input (h−1, h0, h1 and h2 of 15.2, 63.1, 13.8 and 0.2 mV, from the model
bench at the trained codes, typical), so it lies between 34 and 92 mV on
either side of zero, as in the lane. A sample just beyond VH therefore mostly
follows a bit well below it, which is where the comparator's memory of the bit
before shows. The samples of each code are planned against the guard *g*:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Samples of a code
     - Where they lie
   * - 30%
     - between *g* + 1 mV and 2\ *g* from VH or VL, on either side
   * - four
     - between *g*/2 and *g* from VH or VL, so they are left out
   * - the rest
     - spread over ±120 mV, at least *g* from both thresholds

The samples are planned against VH and VL as the DACs give them at the
corner, from the operating point described below, so the distances hold at
every corner. The 67 ohm source into the input capacitance leaves 1.40% of the
bit before and 0.61% of the bit after in a sample at the clock crossing, and
each sample's source level is set to undo that. The fit came from a typical
run of code early 0 and left 0.04 mV rms. VH (code 14) and VL (code 2) are
asymmetric, so that swapped H and L references would show.

The guard is the next 0.5 mV step above ``farthest_wrong_mv`` of the corner in
``benches/comp_memory.toml``, the memory table that ``make comp-memory``
writes from the ``comp_speed`` bench. A figure on a step goes to the next one,
because the table gives 0.1 mV. A missing table, corner or figure, or one that
is not a number, fails the bench.

One deck runs the six codes in turn: early codes 0, 8 and 15 with
``err_late`` low, then late codes 0, 8 and 15 with it high. A run of its own
first finds the operating point of the two DACs, and the main deck holds
every node inside both DACs and their outputs there through 100 ohm until
1.5 ns, while the supplies ramp up in 1 ns and the clocks start at 1 ns. From
zero supplies alone the DACs took 6.4 to 8.5 ns to come within 1 mV. Holding
only the taps and outputs left VH 17 mV high at 2.5 ns, and holding every node
inside the DACs, the select lines included, brings both within 1 mV by about
1.1 ns. Each code lasts 14.25 ns, the first from 2 ns, and the first 0.5 ns
after a code change is left out, which leaves 110 samples a code, 106 of them
planned outside the guard. A code change moves the clock for up to 0.4 ns at
cold, and an edge near the start of the window can then be lost. At slow, 10
more samples than planned fell within the guard in a deck with 108 samples a
code and no 1 mV margin, and one code kept only 99. A tail of 3.2 ns brings
the last samples through the pipeline and the alignment span, and the deck
stops at 90.7 ns.

Like the lane, the deck runs with the trapezoidal rule, a 4 ps maximum step
and ``reltol=2e-3``. Against a 2 ps run of two codes at typical, the sampled
DFE input was within 0.04 mV rms at 4 ps, 0.08 mV rms at 5 ps and 0.19 mV rms
with gear at 4 ps, and the decisions were the same in all four runs. Larger
steps and gear stop with "timestep too small" after a NaN in the solution
(see Design failures, Monitor-path bench), and the trapezoidal rule at 4 ps
can too. The stops of the full deck came at or soon after a code change
(16.9 ns after the change at 16.0 ns, and 44.75 ns), where the PWL knots of
the code lines cut the step, and a run that passed took 17 steps of about a
femtosecond at 44.75 ns. A run that stops that way is tried again at 4 ps with
``reltol=1e-3``, and then at 3 ps, and ``restarts`` gives the number of
retries. The data expression is split into windows of 1 ns picked by a tree
of conditions, because one expression of every edge cost about a fifth of
each iteration.

For each monitor edge after the settling time of its code, and after both DAC
outputs have settled to within 1 mV, the DFE input and both DAC outputs are
read at the clock crossing, and the sample counts as a hit when it lies
between them. Samples within the guard of either threshold are left out. The
error lanes are read on the falling ``ck2o`` edge, put in serial order, and
aligned with the hits at a single latency for the whole deck. A bit slip
between any two codes would therefore show as mismatches. The bench fails
when a code has fewer than 100 compared bits, or when fewer than a fifth of
the samples compared or left out lie within twice the guard of a threshold.

The full deck holds the pads, both CTLE stages, the level shifters, the DFE
comparators, muxes and latches, and all three demuxes beside the monitor
path. The DFE comparators compare with 0 V and both muxes are held on their
first inputs. The far end drives the pads through 50 ohm per side with 25 ps
PWL edges. Two decks run side by side, one for the early codes and one for
the late codes, each from zero supplies with 24 ns a code. The even data
lanes are aligned with the sign of the DFE input at the DFE edges in the same
way, which gives the error bit's place beside its data bit. That place must
be the same in both decks, or the bench fails. The full deck takes its guard
from the memory table as well, but its symbols are 2 UI long and lie 26 to
50 mV from a nominal threshold, so it has no near-guard check.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``mismatches``
     - error bits that differ from the mask hit at the common latency (row ``monitor_mismatches``, at most 0)
   * - ``bits``
     - error bits compared, at least 100 at each code (row ``monitor_bits``, at least 600)
   * - ``bits_CODE``, ``mismatches_CODE``
     - the same for each of the six codes
   * - ``guard_mv``
     - distance from a threshold within which samples are left out, from the memory table
   * - ``left_out``, ``left_out_wrong``
     - samples left out within the guard, and how many of them the error lanes misread
   * - ``near_guard``
     - samples compared or left out that lie within twice the guard, at least a fifth of them
   * - ``farthest_wrong_mv``
     - largest distance from a threshold of a misread sample, compared or left out
   * - ``dac_settled_ns``
     - time after which both DAC outputs stay within 1 mV of their final values
   * - ``error_latency_ui``
     - sample to the reading ``ck2o`` edge, lane 0 (``_early`` and ``_late`` in the full deck)
   * - ``error_change_ps_CODE``, ``demux_sample_ps``
     - where the error stream changes and where the first demux stage samples, after the rising DFE edge
   * - ``data_latency_ui``, ``data_change_ps``, ``error_behind_data_ui``
     - full deck only: the same for the data stream, and the place of an error bit after its data bit in the serial order
   * - ``restarts``
     - short deck: retries after a stopped run, at most two
   * - ``cpu_s``
     - CPU seconds of the bench, every try included

Results
~~~~~~~

Every run below is ``signoff sim signoff/cleom.toml monitor --corner CORNER``
on the schematic netlists, on 2026-12-21, with every comparator at trim code
16. The CPU seconds were taken on a machine shared with six to seven other
simulations, which slows each Newton iteration (about 7 to 9 ms against 6.5 ms
when it was quieter).

**Mended comparator.** These runs use commit 48c3e24, which holds the mended
``cml_comp`` and its memory table (``farthest_wrong_mv`` of 3.75, 3.66, 3.00
and 4.89 mV at typical, slow, cold and fast), so the guard is 4.0, 4.0, 3.5 and
5.0 mV.

Typical ran through, but the bench stopped in its evaluation because 17 rows
of the waveform file repeated the time 44.75 ns (steps of about a
femtosecond after the code change, printed with seven digits). The bench now
drops such rows, and the typical figures below come from the same waveforms
judged by the committed code, with the run's wall time on one core as its CPU
time. Slow stopped at 44.75 ns, where code late 0 begins, at 4 ps and again
at 4 ps with ``reltol=1e-3``, and passed at 3 ps, so its CPU time holds three
tries. Cold was not run on the mended comparator.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (schematic, mended comparator)
     - typical
     - slow
     - cold
     - fast
   * - Guard (mV)
     - 4.0
     - 4.0
     - not run
     - 5.0
   * - Mismatches / bits compared
     - 119 / 639
     - 96 / 625
     - not run
     - 117 / 631
   * - Left out / of them misread
     - 21 / 13
     - 35 / 27
     - not run
     - 29 / 23
   * - Within twice the guard
     - 252
     - 211
     - not run
     - 245
   * - Farthest misread sample (mV)
     - 13.0
     - 11.5
     - not run
     - 14.6
   * - Edges that fit the decisions, VH / VL (mV outside the DAC outputs)
     - 9.0 / 9.5
     - 9 / 8.75
     - not run
     - 12.25 / 9.25
   * - Bits compared a code
     - 105 to 108
     - 103 to 105
     - not run
     - 103 to 108
   * - DACs within 1 mV (ns)
     - 1.11
     - 1.08
     - not run
     - 1.11
   * - Error latency (UI)
     - 17.7
     - 18.7
     - not run
     - 16.9
   * - First demux stage sampling (ps)
     - 85.1
     - 90.9
     - not run
     - 80.8
   * - Retries
     - 0
     - 2
     - not run
     - 0
   * - CPU s
     - about 885
     - 2,089
     - not run
     - 1,172

Every misread sample lay outside the mask and was read as inside it, at both
thresholds, and at typical a quarter of them (37 of 132, compared or left out)
followed a bit before on the same side of their threshold, so this is not the
memory of the bit before alone. The decisions fit mask edges about 9 to 12 mV
outside the DAC outputs, much as if the comparators saw the input 13 to 17%
smaller than its value at the clock crossing against a static reference. The
input moves by 1.5 to 2.5 mV rms within 8 ps either side of the crossing in
this deck. ``comp_speed`` gave a farthest wrong decision of 3.75 mV at typical
for the same comparator, so the guard from its table does not cover what the
monitor path shows, and ``monitor_mismatches`` fails at every corner run. The
cause is not found. A reduced deck of codes early 0 and late 15 at typical
gave the same misreads, up to 7.8 mV, with the ``cml_comp`` of commit e1303a9,
whose data-emitter copies of trim bit 4 are at Nx=2 and which is not merged
here, as with the one merged.

The CPU time at 4 ps is about 1,200 Newton iterations a simulated ns at 7 to
9 ms each on the loaded machine, so 9 to 13 CPU s a ns and 885 to 1,172 CPU s
a corner for the 90.7 ns deck, against a budget of 500. Every try that stops
adds the time to the stop (2,089 CPU s at slow).

**Comparator before the mend.** These runs used the deck at earlier commits
with an uncommitted memory table. Its ``farthest_wrong_mv`` came from
``comp_speed`` runs with lane-like bits on the comparator as it was before the
mend (schematic, 2026-12-21: 12.92, 12.48, 9.30 and 14.93 mV), so the guard
was 13.0 mV at typical and 12.5 mV at slow. Typical ran on commit 5c717e8,
with 108 samples a code, gear at 4 ps and retries. It stopped twice (at 4 ps,
then at 4 ps with ``reltol=1e-3``) and passed at 3 ps, which is why it took
1,584 CPU s. Slow ran on commit d6a4a68 with the trapezoidal rule at 4 ps. It
ran through, but the bench failed because code early 8 kept 99 compared bits,
so its figures below come from the same waveforms, judged by the same code
with the 100-bit minimum waived, and its CPU time is the run's wall time on
one core. Cold and fast were not run on this comparator.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (schematic, comparator before the mend)
     - typical
     - slow
   * - Guard (mV)
     - 13.0
     - 12.5
   * - Mismatches / bits compared
     - 73 / 625
     - 65 / 614
   * - Left out / of them misread
     - 23 / 6
     - 34 / 14
   * - Within twice the guard
     - 337
     - 327
   * - Farthest misread sample (mV)
     - 25.6
     - 25.2
   * - Bits compared a code
     - 103 to 105
     - 99 to 106
   * - Error latency (UI)
     - 17.7
     - 18.7
   * - First demux stage sampling (ps)
     - 85.1
     - 90.9
   * - CPU s
     - 1,584 (three tries)
     - about 790

At typical, all 79 misread samples, compared or left out, lay outside the
mask and were read as inside it, and each followed a bit before on the other
side of its threshold. The memory of the comparator as it was therefore moved
the mask edges outward by up to 25.6 mV at typical, twice the 12.9 mV that
``comp_speed`` gave for it, and the bench shows it.

The full deck has been run once, at typical on the schematic, with codes held
for 18.5 ns and an earlier ``cml_comp``. It compared 560 error bits with no
mismatch, but it stopped with an error because 87 to 97 bits a code were left
after the guard. The even data lanes matched the sign of the DFE input at
every one of 786 DFE edges compared. The 24 ns version has not been run, nor
has the full deck with the guard from the memory table, so ``make monitor`` is
only known to build its decks (unit test).
