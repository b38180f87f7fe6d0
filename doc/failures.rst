Design failures
===============

Each entry is a failure met while building the slice, with its cause and the
fix (or the reason it is still open). Figures are from schematic simulations at the corner named.

Bias
----

**Bias helper saturated, then over the Vce limit.** The beta helper in
``bias_gen`` first had 2 kohm in its collector to keep its Vce under 1.5 V. In
an early whole-lane run the line drew about 0.8 mA, so the helper saturated,
``vbt`` sagged to 0.85 V and the lane drew 46 mA instead of about 105 mA
(typical, supply-ramp start). With 400 ohm the finished lane drew only about
0.2 mA from the line, and the helper then reached 1.46 V Vce at typical and
1.58 V at fast (the highest Vce of the whole lane, lane runs by hand at each
corner). The resistor is now 1.2 kohm, which gives 1.26 V at typical and
1.37 V at fast with 0.15 mA of line load (operating point of bias_gen alone).

**Reference and helper over the Vce limit.** With the helper's base on the
reference collector, the reference transistor sat at 1.62 V Vce (typical) and
1.67 V (cold), and the helper at 1.55 V. A 1 kohm rppd in the reference
collector and the helper's collector resistor bring both under 1.5 V.

**Bias current follows vcc and Vbe.** The reference current is set by about
0.77 V across an rppd, so the unit tail current is 0.48 mA at 0 °C, 0.51 mA at
typical and 0.58 mA at 100 °C, and 27% lower at the cold corner than at
typical. This is left for the corner work (a supply-independent reference).

Pads and CTLE
-------------

**Calibration switch off.** An sg13_hv NMOS across the pads is off at any pad
common mode that the CTLE accepts (Vgs under 0.7 V with the source near 2 V).
The switch is an sg13_hv PMOS with its n-well on the common-mode node, driven
from ``cal`` through an internal inverter, 23 ohm at typical.

**First CTLE pair over the Vce limit.** With the pads at 0.72 vcc the first
pair reached 1.55 V Vce. The pad common mode was raised to 0.9 vcc and the
tails got 0.3 V of series rppd, and the worst case is now 1.14 V.

**Main cursor out of range with a capacitor-only boost.** The boost bank alone
raised the estimated main cursor from 61 to 96 mV between codes 0 and 15. A
switched resistor bank across the outputs, on the same bits, lowers the gain
as boost rises and keeps the cursor at 55 to 68 mV over the corners.

**AC gain below 30 MHz reads low.** The npn13G2 self-heating network makes the
AC gain drop 0.5 dB below 30 MHz while DC and transient gain are 0.6 dB
higher. The CTLE bench reads its low-frequency gain at 100 MHz and reports the
true DC gain from two operating points.

Comparators and DFE
-------------------

**Trim sources over the Vce limit.** The trim sources hang on the reference
pair's emitters and reached 1.48 V Vce at fast (1.53 V with the inputs at the
top of their range). About 0.25 V of rppd in each bit's collector brings the
worst case to 1.28 V.

**A balanced mux select stopped the transient.** A ``cml_mux`` whose select
sat at sp = sn gave "timestep too small" at the first time point, and the
message named the bias reference. Benches drive every select to a valid level.

**Unexercised DFE select.** With h1 below half the main cursor both DFE
comparators agree and the select never reaches the output, so the DFE loop
bench uses h1 = 40 mV, where a copy with a swapped select gives 39 errors in
150 bits.

Clocks and interpolators
------------------------

**Self-heating skewed the clock duty cycle.** With PULSE clocks the operating
point starts with one device of each clock pair fully on, and the self-heating
imbalance outlasted the measurement window. It skewed the clk_rx duty cycle by
1.5 ps and stretched the early range to 35.3 ps against 31.5 ps for the late
one. The benches' clocks now start from their common mode.

**Uneven steps with a 10 GHz mixing node.** Band-limiting the mixing node to
about 10 GHz gave an S-shaped code curve with steps from 1.2 to 4.3 ps at
typical, because the pairs switch hard. A cmim across the mixing node brings
the limit to about 4 GHz, which gives 1.5 to 3.0 ps at every corner.

**DFE clock late from its heavier load.** pi_dfe drives 252 fF per side and
each monitor interpolator 96 fF, so pure I on the early interpolator came out
7.3 ps before the DFE clock (typical). A 156 fF cmim on each monitor clock
side balances the loads, and the skew is 0.2 ps or less at every corner.

**Off DAC legs near the Vce limit.** An off tail leg with a floating emitter
had 1.37 V Vce at typical, about 1.6 V expected at fast. A PMOS pull-up puts
the off leg's emitter at vdd.

**Clock swing too small at cold.** At first-cut currents the clock reached only
0.135 V single-ended at cold. Mixer current moved into the followers and the
buffer swing went up to 0.3 V, which gives 0.17 to 0.20 V at cold.

Demux and converters
--------------------

**cml2cmos stuck at slow and cold.** A follower, a 0.6 resistive divider and
one NMOS pair with a mirror load saw only ±0.16 V at its gates, did not switch
fully at slow, and the clock output never crossed vdd/2 (136 errors in 136
bits at slow and cold). A series rppd level shift carried by a vbt sink keeps
the full swing, and a resistively loaded NMOS stage now comes ahead of the
mirror stage.

**cml2cmos reference saturated.** The reference npn sat at 0.02 V Vce because
its PMOS diode needed about 1 V of Vsg. The reference is now 25 µA into a
wider, shorter diode.

Threshold DAC
-------------

**Ladder current from vbt sagged at cold.** A ladder current copied from
``vbt`` gave 5.70 mV a step at typical but 4.54 mV at cold (about ±68 mV at
the end codes), because vbt − Vbe follows vcc − 2 Vbe. The ladder is now an
rppd divider from vcc whose resistors share one length, so the step follows
vcc only.

**Codes settled slowly through the level shifters.** With a 4-level tree
selector about 3 pF of switch gates hung on each level shifter's weak pull-up,
codes took far longer than 20 ns to settle and the thresholds came out
non-monotonic. Decoding NAND gates now sit between the shifters and the
switches.

**A 4-level tree was too resistive.** Four switches plus a series cal switch
gave about 530 ohm at slow, 1.1 mV with the measured 2.1 µA base current. The
selector is now two levels of 4:1, and cal straightens refn's select lines
instead of adding a series switch.

**Per-code DC sweeps failed.** Each sweep needed a fresh operating point with
two latching comparators, and the run aborted at code 2 after 693 CPU s. The
bench uses one quasi-static transient instead.

Lane
----

**No operating point for the whole slice.** ngspice's operating point of the
full slice failed through gmin and source stepping, with the self-heating
network reporting NaN. The lane starts from zero with ramped supplies (uic) and
the AC coupling capacitors set to their final voltage, and settles for 1 ns
before the first bit.

**Threshold DACs settled slowly from a zero start.** Started from zero, the h1
DAC read 1 V of difference at 4 ns and 52 mV at 8 ns against 27.5 mV, because
the level shifters' weak cross-coupled pull-ups and the small decoder gates
charged about 1.4 pF of switch gates on each select line. The level shifter
now has hv output inverters and the decoder gates are three times wider, which
brings the DAC within 10 mV by 8 ns (typical). A slower tail of a few
millivolts remains, so the lane bench starts its clocks at 7 ns and its data at
8 ns. Presetting the DAC outputs with ``.ic`` instead failed at the first time
point, because 2.3 V on those nodes with the supplies at zero drove the
self-heating network to NaN.

**The channel's output port is referenced to ground.** DC coupling put the
channel model's 50 ohm port termination in parallel with the pad's 50 ohm to
its 2.25 V common mode. The far end is AC coupled at the pads, as an optical
module's TIA would be.

**Every other figure line was lost.** The log reader's pattern for trailing
``from= to=`` text could run across a newline, so each match swallowed the
next figure and half of the 2,667 stress figures went missing. The pattern
now stays on one line, and a test with a block of twenty figures covers it.

**Too many par() calls.** ngspice allows 99 ``par()`` expressions per input
file, so one ``.meas`` per device for Vce failed. Each device is now a vector
maximum in the control block, over a resampled copy of the run.

Channel
-------

**FFT reference rounded the pulse corner.** A rectangular pulse through a
bare pole has a sharp peak, and the 100 GHz band limit of the FFT put the
peak 2.7 ps early and 2.7% low. The known-answer test uses a trapezoid with
10 ps edges, whose exact response is four ramps through the pole.

DFE case and static select
--------------------------

**No operating point for the DFE deck.** ``.op`` failed through gmin and
source stepping, ``rshunt`` ran for 11 minutes, and nodesets from a transient
converged only after 4 CPU minutes. The DFE bench starts from zero with ramped
supplies, as the lane does.

**Level shifters loaded by the force dividers.** Driving the override
dividers straight from ``lshift`` through 10 kohm legs pulled its outputs to
0.125 V and 2.06 V. Series sg13_hv PMOS switches now take the divider current,
so ``lshift`` drives gates only.

**Force base too low.** With 2 µm switches and 5 kohm on top, the force base
reached 1.73 V, and the forced mux gave 163 mV instead of 253 mV with the
select the other way. 8 µm switches and 2.5 kohm give 2.17 V and 256.6 mV
(typical).

**Channel for the DFE case.** A 3 GHz far-end pole at CTLE code 2 gave h1 of
23 mV, 2 GHz closed the eye after one tap, and the echo channel at code 2 gave
38 mV of h1 with a 40 mVpp eye. The case now uses the specification's channel
at CTLE code 8 with a second mode group one UI late, which gives h1 of 36 to
41 mV and an eye of 38 to 63 mVpp.

**h1 below 30 mV at slow.** Choosing the sampling phase with the DAC step in
the search put h1 at 27.4 mV. The phase is now chosen for an exact h1 and the
code is picked afterwards.

**DAC start-up read as errors.** Comparing from bit 48 gave 6 errors at slow,
all while the h1 DAC was still 11 mV high at 5.2 ns. The comparison starts at
bit 72.

**Balanced latches at the end of the supply ramp.** The faulted copy stopped
with "timestep too small" and a self-heating NaN at the first clock edge,
when every latch sat exactly balanced. The clocks now run from t = 0.

Monitor path
------------

**Error bit retimed on the wrong phase.** ``err_xor`` retimed while its clock
was low, so an error bit changed after the falling interpolator edge, where
the demux samples at some codes. It now retimes while its clock is high, and
the error bit changes near the rising DFE edge like the data words.

**Threshold DACs settled over nanoseconds.** The selector channels put several
pF on a ladder of about 430 ohm Thevenin resistance, and the slow select-line
pull-ups left the old tap half on for about 3 ns. Ladder widths are four
times larger (1.4 mA, same ratios, so the same steps), the select-line
pull-ups go from 6 to 12 µm and the cal pass gates are doubled. A code step
now settles to 1 mV in 6.7 ns at typical (15.8 ns before), for about 8 mW
more over the three DACs.

**Comparator memory of the previous bit (open).** At speed the comparator
keeps 8.3 to 9.0% of the bit just before its sample, about 6% from the 378 ohm
preamp load and the rest from the master latch on 250 ohm at 1 mA, and wrong
decisions reach 17.5 mV beyond the threshold. A 190 ohm preamp load with the
master at 2 mA brings the share to 1.5%, but every such change added latch
memory, which the shorted-input calibration sees (the comparator as built
already trips at +6.1 mV rising and −0.4 mV falling on a slow ramp).
``cml_comp`` is unchanged, and the monitor check leaves out samples within
18 mV of a threshold.

**Steps above 4 ps abort.** Maximum steps of 8 to 20 ps stop with "timestep
too small" in VBIC devices of ``cml2cmos``, ``cml_comp`` and ``bias_gen``.

Offset bench
------------

**Offsets beyond the trim range.** With the kit's mismatch models the
comparators had about 16 mV sd of offset and the CTLE output about 10 mV sd,
against a trim of about ±33 mV, so about one comparator in ten ran out of trim
and the worst offset after trim reached 20.1 mV at typical. Decks with the
mismatch switched off outside one device group showed that the 1 µm preamp
loads were the largest part, then the pairs and the master sampling pair, and
in the CTLE the input pairs and the tail transistors. The loads and emitter
resistors of ``cml_comp`` are now about four times the area, the CTLE input
and tail devices are split into Nx=1 devices, and the trim bank steers each
source between the two emitters, which doubles the range to about ±64 mV.

**A doubled one-sided trim bank slowed the comparator.** Doubling every trim
source added 96 µA to each preamp side at code 16, took the preamp common
mode down by 37 mV, and raised the low monitor comparator's share of the bit
before its sample from 0.09 to 0.105 (``comp_speed``, typical). Steering the
6 µA sources between the emitters doubles the range at the old common mode,
and ``comp_speed`` came out as before.

**No operating point for the offset deck.** ``op`` failed through gmin
stepping, source stepping and the transient operating point, with NaN in the
self-heating of the bias reference, so a bench of operating points and DC
sweeps was dropped. The bench stays a quasi-static transient with 20 ps steps
and KLU, started from zero with a 3 ns ramp and retried once with 5 ns.

**Clock swapped mid-run.** Swapping ``ckd`` inside one run stopped it while
every DFE latch sat balanced. The odd DFE comparators now get clock nets of
their own, so all eight masters track in one run.

**Decisions before the master settled.** With 0.3 ns slots a master output was
still creeping after a trim step, and offsets of −4.4 mV came out where the
rule leaves 0 to 4.5 mV. The slots are 1 ns.

**Guesses from an unbiased slice.** A guess ramp 1 ns after the supply ramp
gave codes up to 11 away from the trims, because the master outputs sat at
−0.33 V until about 2.5 ns after the ramp. The guess ramp now starts 3 ns
after it.

**DACs moved during their reads.** VH and VL start to move 3.5 ns (typical)
to 4.5 ns (slow) after they leave calibration. With 4 ns of settling VH moved
by 12.3 mV during the first far read at typical, and with 6.5 ns VL moved by
19.6 mV at slow. The far reads now wait 8 ns after calibration ends and 10 ns
after the code change.

**Calibration switch opens slowly.** ``rx_term``'s switch opens 6 to 8 ns
after ``cal`` falls through ``lshift``. The offset bench keeps ``cal`` on for
its far-end reads.

**comp_speed start after the comparator resize.** With the larger trim bank the
comp_speed deck stopped at 4 ps (timestep too small in ``clk_rx``), because the
clock pins started 2.25 V above an unpowered ``clk_rx``. The clock sources now
start at the coupling capacitors' charge and ramp to zero with vcc.

Lane bench
----------

**PWL knots as breakpoints.** With PWL sources the mean step stayed at 1.73 ps
under a 3 ps maximum. Tanh-edged B sources with the same 20 to 80% edge times
took 154 CPU s on a 4.25 ns deck against 225 s.

**Slow stress post-processing.** About 2,700 ``let`` lines on a plot with
every node took 2 to 3 CPU minutes. The run now saves only the waveforms, the
supply currents and the device terminals.

**Data before the DAC settled.** With data at 1.25 ns the lane made 3 errors
in 192 bits and read h1 as 82 mV. Clocks start at 3.5 ns and data at 4.0 ns.

**Front-end phase deck from an operating point.** At slow it stopped with
"timestep too small" within femtoseconds. It starts from zero like the lane,
and the far end idles at 0 V and sends one bit at twice the amplitude, so no
DC step charges the coupling capacitors.

**Comparator loads as capacitors moved the phase.** A 12 fF estimate per
comparator put the sampling phase 4 ps late, which cost 7 mV of eye at typical
and 13 mV at slow. The phase deck carries the real comparators and h1 DAC.

Model
-----

**No operating point for the chain with eight comparators.** The model's
CTLE decks seed the full chain with nodesets from the chain without
comparators and from one comparator alone. At slow every code still went
through true gmin stepping, about 80 s a code, so the model bench took about
2,200 CPU s there against about 240 s at the other corners, three times in CI
(model, lane and the planted CTLE fault). Seeding every code from the first
code's whole operating point was tried and made it worse, and so were KLU,
gmin settings, source stepping and a transient operating point (different
latch state). Fix: the deck carries one comparator and draws its pin currents
seven times more through current-controlled sources, which gives the same
operating point and AC response to 1e-9 in a tenth of the time (422 CPU s for
the model bench at slow).

**Second alter of the code bits does not converge.** One ngspice run a code.

**Bathtub undercounted steep tails.** The first bathtub read about 2.6 times
low at 1e-14. A finer jitter grid and summing the lower tails directly fixed
it.

**A multiplier does not stand in for eight comparators.** ``m=8`` on one
comparator put the DFE-input response 12% off at 20 GHz, so all eight are
instantiated.

Logic
-----

**Eye found outside the eye.** The thin-slot vertical scan could take clean
slots beyond an eye's outer rail as the eye, which read 60 units of area on
the synthetic 22 dB plant instead of about 4. The previous-one eye's run must
now have a hit below it and the previous-zero eye's run a hit above it.

**False time-out after a long idle.** With registered time-out compares, the
flag left from the idle state could end a new training at once. The flag is
ignored while the timer has just been cleared, and the case
``train_after_idle`` covers it.

**Concurrent Verilator builds.** Two builds in one folder broke each other's
precompiled header. The build takes a file lock.

**Minimum area set on synthetic plants.** The reset value of 40 came from the
synthetic plants and left only 1.2 times of room below the best 15 dB area of
the model at slow (48 units). It is now 34, near the geometric middle of that
area and the largest 22 dB area of the model (24 units), which leaves about
1.4 times each way. On that area rule the model's areas were too close for
1.5 each way, which the new rule under "Mask area rule" mends.

**Trim step of the plants.** The synthetic plants kept a 2 mV trim step after
the comparator's step was doubled, so the case of an offset beyond the trim
put its offset at −41 mV, inside the new range, and the logic bench failed.
The plants now use 4 mV and that case −82 mV.

Monitor-path bench
------------------

**Too slow for CI.** The first monitor bench ran two decks with the pads, the
CTLE and the DFE data path beside the monitor, at about 16 CPU s a simulated
ns and 2,700 CPU s a corner. A deck of the monitor path alone, with its input
driven through 67 ohm, still took 14.6 CPU s a ns at typical, because the
PWL knots of its clocks and data held the step at 338 a ns and the level
shifters added 110 static transistors. The short deck uses the lane's
tanh-edged B sources (250 steps a ns at the 4 ps limit) and drives the
shifters' static 2.5 V lines from the bench, which took 12% off a 16.5 ns
run. It still takes about 9 CPU s a ns while the shared machine is loaded.

**Every node saved.** Without a save list the short deck held 1.25 GB of
waveforms at its end. It now saves only the 21 vectors that it reads.

**Steps of 6 ps abort.** In the short deck a 6 ps maximum step stopped at
4.6 ns with "timestep too small" in the reference transistor of the ``ck2o``
converter, and 8 ps at 2.2 ns. The deck keeps the lane's 4 ps.

**Self-heating NaN at fast (open).** With a 4 ps step the short deck stopped
at 88.1 ns at fast with "timestep too small" in the same transistor, after
the temperature limiting of the HBT model received a NaN. Under gear it
stopped at 2.7 ns. The named transistor is not the cause (see Self-heating
stops). The bench repeats
a run that stops this way once at a 3 ps step, which doubles its cost at
that corner. The deck of the final runs passed at fast without a repeat, so
the repeat has only been exercised by its unit test.

Training and the model at slow
------------------------------

**h1 one DAC code above the eye centre.** The search put each eye's centre in
the middle of its run of clean thin slots, which is known only to half a slot,
and rounded a tie between two h1 codes up. Runs of equal length put every
other centre distance exactly on such a tie. On the model of typical the runs
read the conditioned eyes at ±22.4 mV against a centre near 18.7 mV, so h1
went to code 10 (28.1 mV) instead of 9 (16.9 mV), and at slow the lane read an
eye after h1 of 55.0 mV on the trained codes. Each centre now leans a quarter
slot toward the outside neighbour with fewer mask hits, which gives code 9 at
typical and slow. On the trained codes the slow lane now reads 75.6 mV
(CTLE 3, h1 9).

**Low boost from tied areas.** The mask area counts whole slots and
interpolator steps, so on the model of typical codes 2 to 8 scored the same
best area and the first of them, the lowest boost, was trained. The search
now runs the middle code of the tied run once more and trains on it.

**Every operating point at slow needs gmin stepping.** With npn13G2 at
100 °C, ngspice's Newton iteration does not converge from its junction
starting point. One npn13G2 at Vbe = 0.8 V behind 500 ohm already runs 5,000
iterations without converging at 50 °C and above, with self-heating on or
off, and converges in 11 at 27 °C. Nodesets from the chain's own converged
point change nothing. For the chain with eight comparators the dynamic gmin
stepping fails and true gmin stepping takes 40 to 110 s a code, depending on
the comparator netlist. These were tried on the deck and did not help: no
nodesets on the thermal nodes, KLU (it refuses nodesets and fails without
them), gmin of 1e-10, gminfactor 3 (it passed at one code and failed at
others), spice3 gmin stepping and source stepping (both fail), the comparator
clocks balanced, and ``optran``. The last found a point in 6 to 12 s, but the
AC response after it was 13% low at slow and 34% low at typical at 1 MHz, so
it cannot stand in for the operating point. Fix: the chain's decks carry one
comparator for the eight (see Model above), and the true gmin stepping then
takes a tenth of the time.

DFE case cost
-------------

**Pulse runs read an unsettled CTLE.** The DFE case drove its static code
lines through ``lshift`` cells, whose output inverters took about 7 ns to
bring ``b3h`` (CTLE code 8) within 0.1 V of vcc and 4 ns to bring ``calh``
under 0.25 V (typical, from zero). The pulse runs end at 2.7 ns, so they
measured h1 with the CTLE between codes and the calibration switch partly on
(40.9 mV at typical against 33.1 mV with the code settled). The case
now drives these lines from ideal rails.

**Larger steps stopped the run.** With B sources in place of PWL sources the
runs sit at the 4 ps step limit. At 6 ps the PRBS run stopped at 2.75 ns with
"timestep too small" in the tail transistor of a demux input latch
(``xdmx_ob.xqt``) after a NaN in its self-heating, and a trial at 8 ps
stopped a pulse run the same way (typical). The limit stays at 4 ps.

Code lines at the lane start
----------------------------

**Lane data met code lines that were still moving.** The lane and its
front-end deck start from zero supplies, and the ``lshift`` output inverters
take nanoseconds to charge the switch gates behind them. At typical with the
trained codes, ``calh`` was 164 mV and ``b2h`` 56 mV from their levels when
the data started at 4.0 ns, and at CTLE code 8 ``b3h`` stood at 1.99 V when
the front-end deck launched its pulse. Both decks now hold every ``lshift``
output at its level through 100 ohm until 3.0 ns, and the lane fails when a
line moves by more than 25 mV after the first data bit.

Reduced model plants
--------------------

**Coarse pulses moved the eye.** The first reduced plants took every fourth
sample of the model's pulses (2 ps). The plant runs the comparator's pole as a
recursion on the stored samples, which lags about half a step less than the
pole, so h1 at the DFE clock moved by 0.6 mV (typical 15 dB). With the
bandwidth slowed to match that delay, the typical 15 dB area at CTLE 3 and 4
still fell from 56 to 52 and 48 units. The reducer now stores values that
give the source's filtered pulse at every sample, sets the bandwidth so that
the peaks stay in place, and uses a 1.5 ps step.

**Model plant class not found in the simulator.** ``benches/train.py`` run by
hand on a model plant stopped with no module ``model``, because the cocotb
runner sets the simulator's ``PYTHONPATH`` from the caller's ``sys.path``.
``tests/logic/loop.py`` now adds the project root itself.

**Plant starts in their last bits.** On a machine with AVX-512, the CI run
of 5ef06f8 read ``plants_agree`` 0 at every corner. The pulse starts of the
reduced plants were 1 to 4 ULP (about 2e-25 s) away from the committed ones,
while every value and every other field agreed. Each start follows from a
parabola through three FFT samples, and NumPy picks its vector code for the
CPU it runs on. The commit and the pinned packages were the same, so the CPU
is the likely cause; the older machine was not run again. The reducer now
rounds each start to whole attoseconds, and the committed plants were written
again with ``make plants``.

Offset search with the far end sending
--------------------------------------

**Counts out of step with the pattern.** The first search with the far end
sending counted 32 master decisions, 33/64 of a UI apart, at the end of each
1.5 ns slot, while the far end sent a 16-bit pattern with unequal halves that
repeated every nanosecond. Successive slots saw different parts of the
pattern, so the counts moved by a few samples from slot to slot and the edges
of the band moved with them. Every offset came out positive, and sample 2 at
typical read 8.77 mV. The pattern's second half is now the first inverted,
and each slot counts 128 decisions over exactly one period of it. The same two
samples then read 3.31 and 2.24 mV.

**Trim range lost to the residual data (open).** With only the search with
the far end sending in the bench, sample 6 at slow left ``dop`` at code 0 with
its count still inside the band there, flagged, at −8.46 mV (residual
75 to 80 mVpp at slow, eight samples from 1.67 to 8.46 mV). The quiet search
trims the same draw at code 2. The band must close about two codes beyond the
true code on each side, so the data take that much off each end of the trim
range. ``worst_mv`` is now judged after the quiet search, which is the
specification's calibration with the inputs shorted, and the search with the
far end sending runs after it in the same run and is reported beside it. There
the same draw still keeps code 0 and reads −8.76 mV in ``sending_worst_mv``.

**Reads shifted the wrong way.** A search that ends early moves the rest of
the timeline forward, and the first version added the shift in the deck where
the analysis took it away. The read ramps came 15 ns away from their windows
and the run failed with no crossing. A test now evaluates the deck's timeline
cards at the instants that the analysis reads.

**Data through the channel were slow to simulate.** With PWL data behind the
channel, a nanosecond of search cost 5.5 CPU s at typical, against 3.4 s with
the far end on the pads and 1 to 2 s with the far end quiet. Tanh edges in B
sources took it to 4.4 s, and reltol = 2e-3 to 2.9 s.

**Trim changes at 40 ps steps stopped runs at slow.** With a 40 ps step, 3 of
8 runs at slow stopped 0.12 ns after a trim change in the search with the far
end quiet, with "timestep too small" in the slave tail of ``mll`` (samples 2,
5 and 8). The default reltol and 100 ps trim edges did not help, and
breakpoints every 20 ps after each change cost more than a 20 ps step. The
step is back at 20 ps, with reltol = 2e-3, and samples 5 and 8 then passed.

**Clocked read through the XOR stopped (open).** A trial deck with the XORs,
muxes and latches and 8 GHz clocks started at 9.3 ns stopped 0.38 ns later
with "timestep too small" in the tail of ``xxor_l``'s retiming latch, after a
NaN in its self-heating (typical, 10 ps step). The latches had held static
clocks until then, as in the DFE case before its clocks ran from t = 0. The
offset bench still reads the masters.

Mask area rule
--------------

**No minimum area with 1.5 times of room.** The search scored an eye by the
height of its half-height mask times the mask's width. Halving the clean run
and rounding up gave the slow 15 dB previous-zero eye, clean over 6 slots, the
same 3-slot mask as a run of 5, so it scored 48 units against 24 for the
22 dB plants (reduced model plants of the CI run of 604e565). A factor of 2.0
leaves at most 1.41 times each way. The eye now scores its whole clean run
times the width of the same mask, which gives 91 to 98 units at 15 dB and 34
to 36 at 22 dB over the corners, and the minimum area of 57 leaves 1.60 and
1.58 times.

Error select levels
-------------------

**Error select swing short at every corner.** The lane's code-line check
stopped the lane at slow because ``selh``, the shifted ``err_late`` bit, ended
at 1.28 V with the bit at 0. The select dividers drew about 0.5 mA through
4.5 kohm from vcc, more than the 1 µm output nmos of ``lshift`` sinks at slow,
so the select between the two error streams was 0.12 V at slow and 0.14 to
0.18 V at the other corners against the intended 0.25 V (operating points of
``lshift`` and the dividers alone). The monitor bench missed it because its
error mux still switched cleanly at 0.12 V. The dividers are now about
19 kohm a side (4 µm and 32 µm of rppd), which pulls ``selh`` to 0.21 to
0.30 V and gives 0.24 to 0.28 V of select at every corner.

Comparator memory at speed
--------------------------

**The slave kicked the master towards the previous decision.** When the slave
opens at the clock edge, its outputs swing back from the held decision and
couple through the Cbc of its sampling pair into the regenerating master.
That moved the threshold by about 2 mV at the input towards the previous
decision (one-comparator copy of the ``comp_speed`` deck, typical), and with
the slave driven through ideal buffers the term was gone. A base-collector
junction from each slave output back to the opposite master output cancels
it on ``comp_speed``, but at slow the model's DAC deck, which starts from zero
supplies, stopped with "timestep too small" in one of those junctions after a
self-heating NaN. Not taken yet.

**A shorter preamp read the high threshold 9 mV high.** Halving the preamp
load and cutting the emitter resistors to 129 ohm made the emitter resistance
of the transistors matter, and the reference pair, which also carries the trim
current, then had more gain than the data pair. A threshold at +70.6 mV read
about 9 mV high. Copies of trim bit 4, held on at the data emitters, gave both
pairs the same current at code 16.

**The data-emitter sources reached 1.35 V Vce at fast.** Their collectors
sit on the data emitters, which rise up to 80 mV above the reference ones.
With the inputs at vcc − 0.05 V at fast the worst source reached 1.35 V, and
0.34 V of rppd in each collector brought it to 1.25 V.

**Crossed junctions on the master's sampling pair slowed the slowest
decisions.** Neutralising the Miller capacitance of the master's sampling pair
took the share of the bit before a sample from 0.035 to 0.0275, but the
latest output crossing after the clock went from 18.6 to 24.1 ps, so it was not
kept.

**The mend cost power.** The balanced pair currents and the larger trim units
add about 0.77 mA a comparator, and the lane drew 409.8 mW at fast against
391.6 mW as built (typical was not run with it).

Training on a misread eye
-------------------------

**The search took the clean band beyond an outer rail for the eye.** The
previous-one eye needed a clean run with a hit below it and the previous-zero
eye one with a hit above it. On the typical 15 dB model plant with every pulse
scaled by 0.32, the band above the previous-one eye's upper rail (slots 11
to 14) and the one below the previous-zero eye's lower rail (slots 0 to 3)
passed both tests and beat the one-slot inner eyes. Training reached mission
at CTLE 8 with h1 code 13 (61.6 mV) and the mask above every sample, where
the model's BER estimate is 0.5. The same happened at 0.5 and on the plant of
the planted CTLE slip. A run now counts only with hits on both sides in its
own conditioned eye, and a code without such a run in both eyes scores 0, so
those plants end in the search time-out.

**The harness mixed the conditioned eyes twice.** The plant mixed each
conditioned MER with the other by the bit error rate, and the harness then
drew the hit by the bit that was sent, so the logic's own conditioning on its
decided bit mixed them a second time. The plant now gives each eye unmixed,
and the mix comes once, from the harness's bit errors.

**The training time was checked against itself.** ``train_ms`` was compared
with ``TRAIN_CYCLES`` over 250 MHz, the same formula on both sides. The
harness now counts the clocks of a training itself, and a copy of the RTL
whose timer ran during the search only then failed every 15 dB case.

**A noisy tie chose the lowest boost, and the eye row at slow fell to
55.9 mV.** With the model's slow tail fitted at each corner, CTLE codes 2 to
4 of the slow plant tie at 91 units and codes 5 and 6 score 90. The search
took only codes with exactly the best score as its plateau, its dwells scored
code 2 ahead of the others, and it trained there with h1 code 10. At code 2,
h1 is 21.8 mV behind the comparator's pole but 16.3 mV at the DFE input, so
the lane's eye after h1 at slow came out at 55.9 mV against the
specification's 60 mV (0 errors in 136 bits). The plateau now takes every
neighbouring code within a sixteenth of the best, the slow training ends at
CTLE 4 with h1 code 9, and the lane's eye at slow is 74.3 mV.

**The minimum area lost its room on the new plants.** With the fitted slow
tail the slow and fast 22 dB plants score 39 units, so 57 was only 1.46 times
above them. The reset value of ``MIN_AREA`` is now 60, and a test checks it
against the committed plants.

Model's slow tail
-----------------

**The AC run gets npn13G2 self-heating wrong.** The model's slow tail was a
constant (0.14 mV, 3.2 ns) from one hand-run transient at typical, taken to
be thermal. Run apart, the channel macromodel makes no tail, and the CTLE
chain stepped from its operating point leaves its AC step response by
2.55 mV after 7.7 ns with self-heating on and by a constant 0.07 mV with it
off. A single npn13G2 reads an AC gain of −4.10 at 1 kHz against a DC slope of
−6.90, and −4.59 for all three with ``selft=0``, so ngspice's AC analysis puts
the heating in with the wrong sign at low frequency. The model bench now
steps the code-8 chain at every corner and fits the tail, about 13% of the
pulse level settling with about 12 ns.

Comparator without memory
-------------------------

**Bits before of 60 to 160 mV understated the memory.** The master saturates
on large bits, so the fitted share fell with the size of the bit before. With
the bit before spread over ±h0, as in the lane, the comparator as built kept
12.5 to 19.5% of it, against 8.3 to 9.0% on the old stimulus. ``comp_speed``
now spreads the bit before over ±62.6 mV.

**Trim current in the reference pair only.** With 163 ohm emitter resistors
the reference pair had more gain than the data pair, and far thresholds read
3 to 6% high. Two copies of trim bit 4 held on at the data emitters make both
pairs carry the same current at every corner.

**A trim bank of one current density lifted vbt at start-up.** The Cbc of the
wider bank pushed vbt to 1.09 V while the supplies rose, ``bias_gen`` latched
with its reference saturated, and the run stopped on a NaN in the
self-heating limiter at fast. Bits 2 to 4 now run at 82 µA per Nx, which
keeps the bank's capacitance on vbt small.

**Copies with long collector resistors gave a negative share.** Their
capacitance on the data emitters lifted the preamp's gain at high frequency,
and the fit read −0.05. They now have short collector resistors.

**An Nx=2 hold pair or 150 ohm master loads stopped the fast run.** The slave
tail was in soft saturation at the clock crossing (Vbc about +0.32 V) when the
self-heating limiter received NaN. The cause was not found, and the hold pair
stays at Nx=1, which leaves about 6 mV between the trip points on a slow
ramp, most of it from self-heating of that pair.

**Clocking while vbt settles.** A comparator clocked at 2 ns at fast stopped
the start-up. ``comp_speed`` starts its clock at 3 ns.

**Mismatch draws follow the deck.** The kit draws each device's mismatch in
the order of the deck, so removing idle blocks from the offset deck gave every
sample a new draw (on sample 1 at typical the trims moved by up to 5 codes).
The offset doc says which draws its figures come from.

**DAC entering calibration undershoots.** 0.6 ns after ``calvh`` switched, VH
was up to 18 mV off and the input against it was not monotonic. The
trip-point ramps start 1 ns after the switch, and each input is taken against
the reference at the same instant.

**Odd DFE comparators with static clocks.** With ``ckd`` held, the odd
comparators' masters hold, and the static search in the clocked deck flagged
``dop`` and ``dom`` at code 0. They now have clock nets of their own that
carry ``ckd`` crossed while the clocks run.

**Late decisions in the clocked search.** 5 to 6% of the decisions held at the
demux inputs differ from the slave read 0.75 of a period after the edge. The
logic counts what the path took, so the clocked search counts at the demux
inputs.

**Level shifters are slow on heavy code lines.** From zero supplies the CTLE's
top code line comes within 25 mV of vcc only after 7.4 ns (fast) to 11.7 ns
(slow), and a step of the h1 code kicks ``calh`` to −0.66 to −0.81 V through
the gate capacitance of the DAC's pass gates, which takes 5 to 9 ns to
recover. The DFE case waits for the h1 DAC only. Both are open.

**The monitor's DACs took 6.4 to 8.5 ns to settle from zero supplies.**
Holding only the taps and outputs left VH 17 mV high at 2.5 ns. The monitor
bench now finds the DACs' operating point in a run of its own and holds every
node inside them, select lines included, until 1.5 ns, so both settle within
1 mV by 1.1 ns.

**One expression for every data edge cost a fifth of each iteration.** The
monitor bench's B sources now hold only the edges of a 1 ns window each.

**The monitor's edges are wider than ``comp_speed`` shows (open).** With
lane-like bits before each sample, the mended comparator reads samples up to
11.5 to 14.6 mV outside VH and VL as inside the mask, against farthest wrong
decisions of 3.66 to 4.89 mV in ``comp_speed``. Every misread is an outside
sample read inside. The cause is self-heating of the master's sampling and
hold pairs: each transistor's temperature follows its power over about 5 ns,
so when a comparator mostly decides one way (VH mostly reads below, VL mostly
above) the pair on that side warms, its Vbe falls and the master leans
towards the usual decision. ``comp_speed`` centres its data on each threshold,
so its decisions are balanced and hide it. In ``make comp-thermal`` the edges
were 6.5 and 5.5 mV at typical and 1.75 and 0.5 mV with self-heating off in
the master's pairs (``make comp-thermal-cool``). Larger master devices make it
worse (Nx=4: edges near 15 mV). Not mended yet. Swapping VH and VL between
the H and L comparators of each phase every 1 ns, which leaves H XOR L
unchanged, cut the edges to 0 and 1 mV in a deck with ideal references. With
the real DACs each swap moves C(VH − VL) through the DAC's output resistance,
which would leave a standing error of several millivolts at a 1 ns swap, so
it was not built. ``cml_comp`` now cancels the lean instead (see Thermal lean
of the master below). The monitor bench then misreads 30, 10, 11 and 14 of
about 620 bits at typical, slow, cold and fast with guards of 1.5 to 3.5 mV,
up to 3.9 to 5.0 mV beyond a threshold. Still open.

**The same heating moves the trip points read through the logic's paths.**
``mhe`` trips 3.4 to 4.8 mV above its static point in ``trip_agree`` because
it has decided 0 for 7 ns with VH parked at code 15 before its own phase, and
the static point of ``dep`` drifts by about 2 mV because its first static
ramp runs while the devices are still warming. Mended in the bench and the
logic (see Thermal lean of the master below).

**The slow corner's model cost is its operating points.** At 100 °C each
operating point of the CTLE chain needs about 2,200 Newton iterations (direct
Newton fails, dynamic gmin stepping stalls near 4.5e-5 S, true gmin stepping
converges) against 14 at typical. No solver option cut it safely, and source
stepping found no operating point at CTLE code 11. The mended comparator's
35 trim operating points in the model's comparator deck also need gmin
stepping now, about 35 s more a corner. Both are open.

**The lane at fast stopped on the mended comparator.** The PRBS run stopped
at 8.4 ns with "timestep too small" after a NaN in the self-heating limiter,
in the CI run of commit 480cee4. The lane ran at fast on the comparator
before its mend. The bench now repeats the run once at a 3 ps step, which
went through (0 errors in 136 bits). The NaN itself is open.

Thermal lean of the master
--------------------------

**Cutting the heat of the master's pairs left most of the lean.** Resistors of
150 ohm in the sampling-pair collectors cut the on device's power by about a
third, but the collectors then swing by the drop as well. The Miller load on
the preamp grew, the share of the bit before went from 0.0175 to 0.045, and
the ``comp_thermal`` edges stayed at 6.5 and 5.5 mV. A hold pair of Nx=2
loads the master outputs in the same way (share 0.05). A drop common to the
master loads lowered the edges to 5.5 and 3.5 mV at 0.3 V and no further at
0.4 V, because the hold pair's Vce is a Vbe less the swing at any common mode.
``cml_comp`` now cancels the lean with a 5 ns low-pass of the master outputs
that steers a degenerated pair on the preamp loads the other way (Monitor
path, The lean cancel).

**A low-pass with capacitors to vss kept the cancel's tail in saturation
after power-up.** With 100 fF from each side to vss, the common mode took some
25 ns to rise, and the tail was forward biased by up to 0.64 V at cold. One
50 fF capacitor across the two sides filters only the difference.

**A low-pass of the slave outputs reads as an offset with the clock
stopped.** The slave keeps its last decision, so a static deck would see the
whole pull, about 12 mV at the input. The cancel takes the master outputs,
which track the input while the clock is held.

**The lean cancel overshoots on slow ramps (open).** The ``dac`` bench reads
every threshold about 2 mV lower at slow and cold, which leaves
``dac_highest`` at 75.46 mV. ``comp_trim``, which holds the clock high, reads
codes 18 to 31 12.5 mV lower at cold because the held master sits on one
side, and the memory of the previous decision in ``comp_speed`` moved from
about 0 to −0.25 to −0.5 mV. ``trip_agree`` reads a clocked hysteresis of
−0.5 to −3.6 mV, the cancel being stronger than the heating near a trip
point. The cancel is tuned to the kit's thermal network, which gives each
device one thermal pole and no coupling to its neighbours, so how well it
follows silicon is not known.

**The static trip point drifts for tens of nanoseconds after power-up.** In
the trip-point deck at typical the static trip points fell from +2.7 mV at
3.65 ns to +0.45 mV at 28 ns, about 30% of what was left every 5 ns. A static
ramp taken before the clocks start read 1 to 2 mV off, and the first version
of the bench read that drift as a clocked shift. A twin comparator on the same
DAC with its clock held now tracks the static point through the deck. The
offset bench's static search runs 3.5 to 12 ns after the supplies come up and
was not changed.

**A parked monitor comparator carries its history into its own phase.**
``mle`` parked at 1 for about 10 ns read about 5 mV low, and its twin moved
−6.3 mV. Each monitor phase now has a run of its own, in the logic's order.

**Clocked decisions chatter at a trip point.** ``mle`` decided 0 1 0 1 over
1 mV at typical, which stopped the bench. Back-and-forth over up to four edges
is accepted, and the trip point is the middle of the boundaries with the
fewest wrong decisions. On the comparator with the cancel, the twin's static
master changed sign three times within 0.1 mV as it crossed zero, and sign
changes within 1 mV now count as one crossing.

**A warm start did not settle.** A settling run with the npn13G2 thermal
capacitance divided by 20 (``altermod``), with its 1,965 node voltages held
through the operating point of a second run, needed 1 zF capacitors on nodes
without a diagonal element before KLU accepted it, took about 370 s for the
operating point, and read what an ordinary start reads about 5 ns later. It
was dropped.

**The minimum area lost its room again on the new plants.** The plants made
on the comparator with its lean cancel gave a 22 dB area of 42 at cold, which
left the minimum area of 60 only 1.43 times of room, and the logic's test
failed. The reset value is now 64, which leaves 1.53 times below the smallest
15 dB area and 1.52 times above the largest 22 dB area (Logic, Search).

**A one-way sweep reads a trip point late by the hysteresis.** The logic
stepped each trim from code 0 to 31, so every comparator had decided one way
for many dwells before its crossing. It now sweeps up and down and takes the
middle of the two crossings (Logic, Calibration), which adds 13,830 clocks
(55.3 µs of lane time) to a calibration.

Self-heating stops
------------------

**The transistor named in a self-heating stop is not the cause.** ngspice
flags only the first device that reads the NaN, so every such stop names the
last self-heating npn13G2 of its deck. In the monitor's short deck at 8 ps
(typical, stop at 1.99 ns), moving ``Xcv_ck2`` ahead of the other converters
moved the name to ``xcv_er3.xqref``. Self-heating off in that reference moved
the name to ``xqsn`` of the same cell at the same instant, and a reference
with a five times wider PMOS diode (Vbc +0.27 V against +0.45 V) stopped at
the same time. With the lean cancel in ``cml_comp`` the latch deck's stop
names ``xqtth``, the cell's new last npn13G2. ``xdmx_ob.xqt``, the slave tail
of ``mll``, the tail of ``xxor_l`` and the slave tail of the low comparator in
``comp_speed`` are in the same way the last devices of their decks.

**Self-heating NaN at a latch's clock crossing (open).** The NaN needs
self-heating and a clocked latch, and comes at a step that spans a clock
crossing. In copies of the short monitor deck at 8 ps (typical), self-heating
off in every npn13G2 gave no stop over 6 ns. With it on only in the four
monitor comparators, or only in their masters' sampling and hold pairs, the
deck stopped at the same 1.99 ns as with every device on. One ``cml_comp``
with an ideal clock and inputs from a supply ramp (``make latch-step``) shows
it alone: it stops at 8 and 12 ps at every corner and at 6 ps at typical and
slow, and at 8 ps with self-heating off it runs through everywhere. Shifting
the clock moves the stop with the crossing. KLU or the default solver, gmin,
rshunt, abstol, vntol, reltol down to 1e-4, trtol, xmu, itl4 from 4 to 200,
gear, backward Euler and 5 fF on the emitter nodes did not remove it. A stop
is final because ngspice retries a rejected step from the failed iterate
rather than the last accepted point, so every retry reads the NaN again down
to the minimum step. ngspice lets the thermal node move about 100 K per
iteration, and we take it that the VBIC temperature scaling fails once an
iterate reaches absolute zero (iterates could not be observed). The kit's
card has no temperature step limit (``vbe_max``, ``vbc_max`` and ``vce_max``
only feed the safe-operating-area warnings). Benches keep 4 ps and repeat a
stopped run.

**Larger steps cost more iterations.** Nearly every point of the short
monitor deck sits at the step limit, but the Newton iterations per point were
4.6 at 4 ps, 4.8 at 5 ps, 5.0 at 6 ps and 9.0 at 8 ps (first 6 ns at typical,
the 8 ps case with self-heating off). 5 ps cost 8% less than 4 ps at typical
with the same figures but stopped at fast at 17.2 ns, and 6 ps stopped at slow
and fast within 3 ns. The step stays at 4 ps.

**A code change stopped the short monitor deck at slow.** At 4 ps the deck
stopped at 44.75 ns, where code late 0 begins, with "timestep too small" and
no NaN. The code lines changed through PWL knots, which are breakpoints, and
the step onto a knot could be a few femtoseconds long. A gear run stopped the
same way 2.2 fs before the supply ramps' knot, with self-heating off. Each
code change is now a tanh step of a B source in series with the line's ramp,
and slow ran through without a repeat. Other decks that step lines through
PWL knots during a run can meet the same stop.

**Fewer than 100 compared bits at slow.** With the 2 mV guard of the
comparator with the lean cancel, 53 samples instead of the planned 24 fell
within the guard at slow, and code early 8 kept 99 compared bits, so the
monitor bench stopped. Each code is now held for 120 clock periods instead of
110.
