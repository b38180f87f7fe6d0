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
full-deck run and the short-deck run described under Monitor-path bench,
which had different versions of ``cml_comp``. The short deck has no data
path, so it gives no data figures.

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

A comparator at speed can keep part of the bit before the one it samples, and
then a mask edge is only as sharp as that memory allows.
``benches/comp_speed.py`` (bench ``comp_speed`` in CI at every corner, and
``make comp-speed CORNER=...``) measures it with three monitor comparators on
one early clock, each on its own ``ref_dac`` at codes 14, 8 and 1 (+70.6, +5.4
and −70.7 mV nominal). The deck carries ``clk_rx`` for I and Q and
``pi_early`` at code 8, and the DAC code bits and their 2.5 V lines are
driven through 200 ohm, because the level shifters are static. The data reach
each comparator through 50 ohm with the
lane's tanh edges at 16 Gb/s, offset onto its nominal threshold. The bit before
each sample lies anywhere within ±62.6 mV of the threshold (h0 at the lane's
codes, uniform), and the sampled bit within 20 mV of it. The sampled bits are
denser near the threshold (20 mV × u², u uniform) and lie on the far side of
the bit before three times in four, where a memory can turn a decision. The
run starts from zero supplies, and each comparator decides 150 samples from
6 ns on. The input is read at the clock crossing on the comparator pins,
against the DAC outputs as they are, and the decision 80 ps later at the
slave outputs.

Each comparator's decisions are fitted to the sign of
v + share × b + memory × d − offset, where v is the sample and b the bit
before, both taken from the threshold, and d is +1 or −1 for the previous
decision. The fit takes the grid point with the fewest wrong decisions (share
in steps of 0.0025, memory and offset in steps of 0.25 mV), the median share
among ties. A negative share means that the comparator leans away from the
bit before.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``share``
     - fitted share of the bit before, of the comparator with the largest
       magnitude
   * - ``farthest_wrong_mv``
     - farthest sample from its threshold that was decided on the side of the
       bit before, worst comparator (row ``comp_farthest_wrong``, at most
       5.5 mV, half a DAC step)
   * - ``farthest_any_mv``
     - the same for a wrong decision on either side, which includes the
       comparator's offset at speed
   * - ``samples``
     - decisions behind the figures, all three comparators
   * - ``memory_table_agrees``
     - 1 when ``benches/comp_memory.toml`` holds this run's ``share``,
       ``farthest_wrong_mv`` and ``samples`` at the corner (row
       ``comp_memory_table``)
   * - ``NAME_share``, ``NAME_previous_mv``, ``NAME_offset_mv``
     - fitted share, memory of the previous decision and offset of comparator
       ``high``, ``zero`` or ``low``
   * - ``NAME_farthest_wrong_mv``, ``NAME_farthest_any_mv``, ``NAME_wrong``,
       ``NAME_wrong_at_fit``
     - the farthest wrong decisions, the wrong decisions, and those that the
       fit leaves, of each comparator
   * - ``restarts``
     - 1 when the start-up stopped with "timestep too small" and the run was
       repeated with a 2 ns supply ramp
   * - ``cpu_s``
     - CPU seconds of the bench with its ngspice process

The memory table ``benches/comp_memory.toml`` holds ``share``,
``farthest_wrong_mv`` and ``samples`` for each corner. It is generated by
``make comp-memory`` (``make -j3`` runs three corners at once) from the
``comp_speed`` bench, and its first line says so. The model reads ``share``
for its corner, and the monitor bench takes its guard from
``farthest_wrong_mv``. A reader fails when the file, the corner or a key is
missing or not a number (``read_table`` in ``benches/comp_speed.py``).

.. list-table:: ``comp_speed``, schematic, ``signoff sim signoff/cleom.toml comp_speed`` (2026-12-21)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - typical
     - slow
     - cold
     - fast
   * - ``share``
     - 0.0225
     - 0.030
     - 0.010
     - 0.030
   * - ``farthest_wrong_mv``
     - 3.75
     - 3.66
     - 3.00
     - 4.89
   * - ``farthest_any_mv``
     - 3.75
     - 3.66
     - 3.00
     - 4.89
   * - previous decision, largest magnitude (mV)
     - 0.25
     - 0.5
     - 0.25
     - 1.25
   * - offset at speed, high / zero / low (mV)
     - +3.5 / +3.0 / +1.0
     - +1.0 / +2.5 / +1.75
     - +1.5 / +2.5 / +1.75
     - +5.25 / +2.5 / −0.75
   * - ``samples``
     - 450
     - 450
     - 450
     - 450
   * - ``restarts``
     - 0
     - 0
     - 0
     - 1
   * - ``cpu_s``
     - 144
     - 132
     - 150
     - 281

Every row passes at every corner. The largest term left is the offset at
speed, which the fit separates from the memory. It is 1 to 3.5 mV above the
DAC output where a slow ramp puts the static threshold within 0.8 mV of it,
and at fast it grows with the threshold (+5.25 mV at +70.6 mV), so the high
comparator sets ``farthest_wrong_mv`` there. Its cause is not known yet. It is
not compression of the data pair, because at fast neither tails of 1.5 mA nor
220 ohm emitter resistors changed it (+4.5 and +4.75 mV for the high
comparator, copies of the cell run on ``comp_speed``, 2026-12-21). The
fast run stopped in its start-up once and was repeated with the slower supply
ramp, which took its CPU seconds over the budget of 200.

The comparator as built, run on the same bench with 180 samples a comparator
before the mend, gave:

.. list-table:: ``comp_speed`` on the comparator as built, schematic, 180 samples a comparator (2026-12-21)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - typical
     - slow
     - cold
     - fast
   * - ``share``
     - 0.1475
     - 0.125
     - 0.14
     - 0.195
   * - ``farthest_wrong_mv``
     - 12.92
     - 12.48
     - 9.30
     - 14.93
   * - ``cpu_s``
     - 123
     - 132
     - 148
     - 146

With bits before of ±62.6 mV the first comparator kept 12.5 to 19.5% of them,
more than the 8.3 to 9.0% that an earlier version of the bench found with bits
before of 60 to 160 mV, because the master saturates on the larger ones.

The runs shared the machine with other simulations, and the CPU seconds move
with that load. Against a budget of 200 CPU s a corner, a deck of 30 samples a
comparator took 67.5 CPU s with the comparator as built and 72.4 CPU s with
the mended one when both ran side by side (typical, 2026-12-21), so the
mended cell costs about 7% more.

Cause of the memory and the mend
--------------------------------

A one-comparator copy of the earlier ``comp_speed`` deck (threshold +70.6 mV,
260 samples, typical, preamp and master nodes saved) split the memory of the
first comparator into three parts. The preamp output still held 6.7% of the
bit before at the clock crossing, because its 378 ohm load worked into about
29 fF, mostly the Miller capacitance of the master's sampling pair (11 ps).
The master lagged on top of that and held 16.8% of it at the edge, starting
each time from the last full-swing decision. When the slave opened, its outputs
coupled back through the Cbc of its sampling pair and pushed the master toward
the previous decision, worth +2.25 mV at the input.

The mended ``cml_comp`` attacks each part without adding a Vbe between the
preamp and the master, because at the cold corner (2.375 V) a follower leaves
too little for the clock pair and the tail:

- The preamp loads are 189 ohm and the pairs run at twice the current of each
  load, so the common mode stays near vcc − 0.31 V and the preamp pole is
  about 5 ps. The emitter resistors are 163 ohm, for a gain of 0.78 to 0.86
  over the corners.
- The master runs at 2 mA on 125 ohm, with the same swing, so it settles twice
  as fast from the last decision and from the bit before.
- A MIM capacitor (1.14 µm square, about 2 fF) from each slave output to the
  master output of the same sign cancels the kickback. It is the smallest MIM
  of the kit and about twice the Cbc, and the fitted memory of the previous
  decision is within ±1.25 mV at every corner.
- Both pairs carry the same current at code 16 at every corner. The trim bank
  puts 16 units on each reference emitter there, so two copies of bit 4 held
  on put 16 units on each data emitter, and both tails are cut by as much.
  Before this, the reference pair had more gain than the data pair, and a far
  threshold read about 3% high.

Each change was chosen by runs of ``benches/comp_speed.py`` (lane-like bits,
180 samples a comparator, and the ramp deck described below) on copies of
the cell at typical, with the sign-off tool's corner header, on 2026-12-21.
The trip points are from a slow ramp of ±12 mV across each threshold at a
fixed clock, 12 ns each way, and the static threshold from the same ramp
with the clock held low, so that every master tracks. The table gives the
worst comparator of the three.

.. list-table:: Runs of the mend, schematic, typical (2026-12-21)
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Comparator
     - share
     - previous (mV)
     - farthest wrong (mV)
     - slow ramp, up − down (mV)
     - CPU s
   * - as built
     - 0.1475
     - 2.75
     - 12.92
     - 6.9
     - 123
   * - preamp 189 ohm at twice the current, master 2 mA on 125 ohm
     - 0.0325
     - 2.0
     - 7.08
     - 8.9
     - 148
   * - the same with 0.9 fF ideal kickback capacitors
     - 0.035
     - 1.25
     - 5.78
     -
     - 136
   * - pairs balanced by a smaller reference tail, no capacitors
     - 0.0425
     - 2.25
     - 5.36
     - 9.4
     - 176
   * - the same, hold pair Nx=2
     - 0.0525
     - 1.75
     - 5.36
     - 7.9
     - 182
   * - the same, master back at 1 mA on 250 ohm
     - 0.08
     - 3.25
     - 5.35
     -
     - 178
   * - master 150 ohm, hold pair Nx=2, 2 fF MIM capacitors
     - 0.0775
     - 0.5
     - 4.73
     - 4.2
     -
   * - the same, hold pair Nx=4
     -
     -
     -
     - 3.7
     -
   * - pairs balanced by data-emitter copies at 20 µA per Nx, master 125 ohm, 2 fF MIM
     - −0.05
     - 0.75
     - 2.43
     - 6.9
     - 176
   * - the mend as committed: bank at 82 µA per Nx, short collector resistors (CI bench, 150 samples)
     - 0.0225
     - 0.25
     - 3.75
     - 6.7
     - 144

The smaller reference tail balanced the pairs at typical only, and at fast a
far threshold read 4 to 5 mV high. The copies of bit 4 at the data emitters
balance them at every corner. The master at 150 ohm or with an Nx=2 hold pair
stopped ``comp_speed`` at fast with "timestep too small" after a NaN in the
self-heating limiter of the slave tail (see below), so the hold pair stays at
Nx=1.

With copies of bit 4 built of two Nx=8 cells and long collector resistors,
the comparator leaned away from the bit before (share −0.05). That
capacitance on the data emitters lifted the preamp's gain at high frequency.
With short collector resistors and smaller copies the share is small and
positive again.

Trip points on a slow ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make comp-ramp`` runs the ramp deck (bench ``comp_ramp`` of
``benches/long.toml``) at one corner. On the mended comparator at typical
(``signoff sim benches/long.toml comp_ramp --corner typical``, 2026-12-21,
229 CPU s):

.. list-table:: Slow ramp, schematic, typical (mV)
   :header-rows: 1

   * - Comparator
     - trip up
     - trip down
     - static
     - farthest trip from static
   * - high (+70.6)
     - +5.19
     - −1.47
     - +0.24
     - 4.95
   * - zero (+5.4)
     - +4.65
     - −1.27
     - +0.26
     - 4.38
   * - low (−70.7)
     - +3.97
     - −1.94
     - +0.26
     - 3.72

Figures are relative to the DAC output. The target was trip points within
about 1 mV of each other and of the static threshold, and it is not met. Most
of the spread is self-heating of the master's hold pair: when a run of equal
decisions keeps one hold transistor on, it warms and lowers its Vbe, which
favours the same decision when the master next regenerates. With
self-heating switched off in the master's hold pair only (a diagnostic copy,
``selft=0``), an earlier version of the mend spread 3.9 mV instead of 9.4 mV,
and with it off in every device of the comparator 2.9 mV. An Nx=2 hold pair
halves its thermal resistance and took the spread from 9.4 to 7.9 mV, and
Nx=4 from 4.2 to 3.7 mV on a later version, but an Nx=2 hold pair stopped the
fast corner (below). On data like the lane's the decisions alternate and the
hold pair's temperature averages out, which is why the fitted memory of the
previous decision is within ±0.75 mV.

Self-heating NaN at fast
~~~~~~~~~~~~~~~~~~~~~~~~

Two states stopped ``comp_speed`` at fast with "timestep too small" after
ngspice reported that the self-heating limiter received NaN. Both were found
with a small deck, the ``comp_speed`` deck stopped at 5 to 9 ns with the bias
and latch nodes and the thermal nodes of the latch transistors saved.

The first came from the trim bank. With every bit built of cells at 20 µA per
Nx (63 Nx a bank, plus 32 for the copies at the data emitters), their Cbc
coupled the rise of the pair emitters into vbt during the supply ramp. vbt
overshot to 1.09 V, the helper of ``bias_gen`` cut off, and its reference
transistor sat saturated (Vce 0.16 V, Vbc +0.74 V) with nothing to pull vbt
back but the 10 kohm pull-down. The run then stopped in ``bias_gen`` or in a
slave tail. With bits 2 to 4 at 82 µA per Nx vbt peaked at 1.07 V (1.06 V
with the first cell) and settled to 0.99 V by 4 ns, about 0.5 ns later than
with the first cell, but the full deck at fast still stopped in its start-up,
in the slave tail of the low comparator at 2.7 ns while vbt was 1.03 V. With
the copies of bit 4 at Nx=2 as well (33 Nx of the comparator on vbt, against
19 as built and 105 with the first bank) that deck ran through, and so did
``comp_speed`` at fast without a restart. That version read the high
threshold 5.75 mV high at speed, and its farthest wrong decision at fast was
6.07 mV, so it was not kept, and the comparator as committed repeats its fast
start-up once (``restarts`` 1).

The second came with a master hold pair of Nx=2, or with 150 ohm master
loads. The run stopped at 4 to 6.5 ns at a rising clock edge with trouble in
the slave tail of the low comparator, once with vbt at its normal 0.99 V. The
tail's temperature rose by less than 3 K, and its collector dipped to 0.67 V
at the clock crossing, so its base-collector junction was forward biased by
about 0.32 V (0.36 V in the start-up failure above), as in the comparator as
built. So the state that ends in the NaN is a latch tail in soft saturation
at the clock crossing at fast, and anything that raises vbt or deepens the
dip brings it closer. We did not find what in the Nx=2 hold pair deepens it,
so the hold pair stays at Nx=1.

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

The data are 2-UI symbols of random level with the lane's tanh edges, placed
so that each monitor sample falls near the middle of one. A fifth spread over
±120 mV and the rest lie 26 to 50 mV from a nominal threshold, on either
side. The wide ones also keep 26 mV from both thresholds. VH (code 14) and
VL (code 2) sit up to 4.6 mV from nominal at the corners, so no sample should
fall within the 18 mV guard. The thresholds are asymmetric, so that swapped
H and L references would show.

One deck runs the six codes in turn: early codes 0, 8 and 15 with
``err_late`` low, then late codes 0, 8 and 15 with it high. It starts from
zero supplies with the clocks at 2 ns. The DACs come within 1 mV of their
final values 6.4 to 8.5 ns after the start. The first code lasts until
22.625 ns, so that it still holds 105 clock periods if the DACs take 9.5 ns.
Every other code lasts 13.625 ns, of which the first 0.5 ns after the code
change are left out, which also leaves 105 periods. A code change moves the
clock for up to 0.4 ns at cold, and an edge near the start of the window can
then be lost, so a code holds 104 or 105 samples. A tail of 3.2 ns brings the
last samples through the pipeline and the alignment span, and the deck stops
at 93.95 ns. Like the lane, it runs with a 4 ps maximum step and
``reltol=2e-3``. At fast the reference transistor of the ``ck2o`` converter
ran into a self-heating NaN and "timestep too small" at 88 ns, so a run that
stops that way is repeated once at a 3 ps step, and ``restarts`` gives the
count. Gear stopped the same way at 2.7 ns, and a 6 ps step stopped at
typical.

For each monitor edge after the settling time of its code, and after both DAC
outputs have settled to within 1 mV, the DFE input and both DAC outputs are
read at the clock crossing, and the sample counts as a hit when it lies
between them. Samples within the guard of either threshold are left out. The
error lanes are read on the falling ``ck2o`` edge, put in serial order, and
aligned with the hits at a single latency for the whole deck. A bit slip
between any two codes would therefore show as mismatches. The bench fails
when a code has fewer than 100 compared bits.

The full deck holds the pads, both CTLE stages, the level shifters, the DFE
comparators, muxes and latches, and all three demuxes beside the monitor
path. The DFE comparators compare with 0 V and both muxes are held on their
first inputs. The far end drives the pads through 50 ohm per side with 25 ps
PWL edges. Two decks run side by side, one for the early codes and one for
the late codes, each from zero supplies with 24 ns a code. The even data
lanes are aligned with the sign of the DFE input at the DFE edges in the same
way, which gives the error bit's place beside its data bit. That place must
be the same in both decks, or the bench fails.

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
     - distance from a threshold within which samples are left out
   * - ``dac_settled_ns``
     - time after which both DAC outputs stay within 1 mV of their final values
   * - ``error_latency_ui``
     - sample to the reading ``ck2o`` edge, lane 0 (``_early`` and ``_late`` in the full deck)
   * - ``error_change_ps_CODE``, ``demux_sample_ps``
     - where the error stream changes and where the first demux stage samples, after the rising DFE edge
   * - ``data_latency_ui``, ``data_change_ps``, ``error_behind_data_ui``
     - full deck only: the same for the data stream, and the place of an error bit after its data bit in the serial order
   * - ``restarts``
     - short deck: 1 when the run was repeated at a 3 ps step
   * - ``cpu_s``
     - CPU seconds of the bench, both runs when repeated

Results
~~~~~~~

The short deck was run with ``signoff sim`` at each corner on 2026-12-20
between 16:19 and 16:53 UTC, on the schematic netlists of commit 653d677 with
uncommitted changes to the bench. Every comparator ran at trim code 16.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (schematic)
     - typical
     - slow
     - cold
     - fast
   * - Mismatches
     - 0
     - 0
     - 0
     - 0
   * - Bits compared
     - 648
     - 638
     - 642
     - 655
   * - Bits / mismatches, early 0
     - 123 / 0
     - 113 / 0
     - 118 / 0
     - 130 / 0
   * - Bits / mismatches, early 8
     - 105 / 0
     - 105 / 0
     - 105 / 0
     - 105 / 0
   * - Bits / mismatches, early 15
     - 105 / 0
     - 105 / 0
     - 105 / 0
     - 105 / 0
   * - Bits / mismatches, late 0
     - 105 / 0
     - 105 / 0
     - 105 / 0
     - 105 / 0
   * - Bits / mismatches, late 8
     - 105 / 0
     - 105 / 0
     - 104 / 0
     - 105 / 0
   * - Bits / mismatches, late 15
     - 105 / 0
     - 105 / 0
     - 105 / 0
     - 105 / 0
   * - DACs within 1 mV (ns)
     - 7.27
     - 8.50
     - 7.86
     - 6.39
   * - Error latency (UI)
     - 17.7
     - 18.7
     - 18.7
     - 16.9
   * - First demux stage sampling (ps)
     - 85.1
     - 90.9
     - 89.3
     - 80.8
   * - CPU s
     - 855
     - 883
     - 909
     - 1092

No run was repeated (``restarts`` 0). The four corners took 3,739 CPU s in
all, which is about a third of CI's 3 CPU hours, and typical took 855 CPU s
against an aim of 600. The runs went two at a time on a machine shared with
other simulations, and that load alone moves the figure a lot: the same
16.5 ns deck at typical took 108 and 155 CPU s in two runs with the same
18,936 Newton iterations. Nearly every step is at the 4 ps limit (250 a ns),
and about 440 PSP transistors (the two DACs, the interpolators' code switches,
the converters and the comparator trims) take most of each iteration.

The full deck has been run once, at typical on the schematic, with codes held
for 18.5 ns and an earlier ``cml_comp``. It compared 560 error bits with no
mismatch, but it stopped with an error because 87 to 97 bits a code were left
after the guard. The even data lanes matched the sign of the DFE input at
every one of 786 DFE edges compared. The 24 ns version has not been run.
