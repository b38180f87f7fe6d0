Transistor lane
===============

The lane bench (``benches/lane.py``) runs the whole receiver slice on
transistors in ngspice, from the far-end source through the channel, the pads
and every block of ``rx_slice`` to the CMOS lanes. A lane run is two ngspice
runs in one process: a small front-end deck that places the sampling phase,
then the PRBS7 run of the whole slice.

The sign-off tool runs the lane as the command bench ``lane`` at each corner
through ``model/bench.py lane``. That command first builds the model of the
corner and trains the logic on it, then calls ``run()`` of this bench with the
trained codes and 176 bits (136 compared), and compares the eye with the
model's (``doc/model.rst``). ``make lane`` runs that bench at one corner.
``make lane-committed`` runs ``benches/lane.py`` on its own (bench
``lane_committed`` of ``benches/long.toml``), on the committed codes of
``benches/lane_codes.toml`` with 296 bits, which is the run described below,
and ``make lane-sweep`` runs its pulse runs over CTLE codes.

Stimulus
--------

The far end sends PRBS7 at 16 Gb/s from 50 ohm per side. Its EMF is twice the
400 mVppd that a matched load sees. Each side goes through one instance of the
generated channel subcircuit and a 10 nF coupling capacitor to its pad,
because the channel model is referenced to ground and the pads sit at
0.9 vcc. The 8 GHz I and Q clocks come the same way from 50 ohm sources with
500 mVppd at the pins. Q lies 31.25 ps after I.

The sources are B sources with tanh edges, not PWL sources. Every PWL knot is
a breakpoint, and ngspice cuts the time step tenfold after each one. With PWL
clocks and data the knots held the average step at 1.7 ps although the largest
step was set to 3 ps. The edges keep the 20 to 80% times of the linear edges
they replace: 12 ps for the clocks (a 20 ps linear edge) and 15 ps for the
data (a 25 ps linear edge). A tanh edge starts earlier and ends later than a linear
one, so a lone bit reaches 98.8% of its level at the far end. In the runs of
the step comparison below, the same 232 bits at a 2 ps step gave an eye after
h1 of 82.31 mV with PWL sources and 80.42 mV with B sources, so the tanh edges
read the eye 1.9 mV low. Errors, power, stress, phase and insertion agreed.

The whole slice has no operating point in ngspice (gmin and source stepping
both fail on a NaN in the self-heating of the HBTs), so the run starts from
zero with the supplies ramped over 0.5 ns (``uic``). Coupling capacitors start
at their final voltage. The clocks start at 3.5 ns and the data at 4.0 ns.
What sets this start is the threshold DAC. From zero it swings to almost 1 V
differential at about 2 ns and comes within 2 mV of its final value only at
about 4 ns. That swing is an artefact of the bench start, since the codes
are static in use, but it would show up as errors and as a 2.4 V Vce on the
comparator reference pairs if the data window began earlier.

The code lines behind the ``lshift`` cells are held at their levels through
the start. Each level shifter's output inverter drives up to about 300 fF of
switch gates, and from zero supplies it is slow. Without the hold, at typical
with the trained codes (CTLE 4, h1 9, VH 11, VL 7), ``calh`` still stood
164 mV above 0 V and ``b2h`` 56 mV below vcc at 4.0 ns. The first compared
bit is sampled at about 5.5 ns, when ``calh`` was still 29 mV off, and every
line came within 25 mV of its level only at 5.6 ns and within 10 mV at
6.4 ns. These times come from a deck of the whole slice with the lane's start
and no clocks or data. A code with the top CTLE bit is worse, because
``b3h`` drives the largest switches. In the front-end deck at CTLE code 8,
``b3h`` stood at 1.99 V when the pulse was launched and at 2.38 V at the end
of the run.

Both decks therefore put a B source on every ``lshift`` output that pulls it
to vcc or to 0 V through 100 ohm, and lets go over about 0.1 ns around 3.0 ns
(a tanh fade, so no breakpoint is added). By then the level shifters' own
latches have resolved, which took about 2 ns at typical. After the release
the lines behind the threshold DACs sag by a few mV while the DACs settle.

The lane fails unless every ``lshift`` output stays within 25 mV of its level
at the end of the run from the first data bit on, and ends on the side of
vcc / 2 that its bit sets. 25 mV is 1% of vcc and moves a CTLE switch's
on-resistance by about 1%. The largest distance is the figure
``code_settle_mv``. The front-end deck has the same holds but no check of its
own.

The hold was run on 2026-12-20 between 21:00 and 21:17 UTC on commit d39c1b0
with the change in the tree (schematic, typical). The sign-off lane
(``signoff sim signoff/cleom.toml lane --corner typical``) gave a
``code_settle_mv`` of 6.8 (``calhb`` at 4.13 ns), with every CTLE line within
0.7 mV. Against the same bench run just before without the hold, the errors
stayed at 0 of 136, the eye after h1 went from 84.71 to 84.84 mV, the h1 DAC
output from 16.69 to 16.58 mV and the model's eye height error from 1.85 to
1.86%, at the same CPU time (351 s for the PRBS run). ``run()`` on the same
trained codes without the holds failed the check, with ``calh`` moving by
164 mV after 4.0 ns. ``run()`` on the committed codes of
``benches/lane_codes.toml`` (CTLE 8) with the holds gave 6.8 mV and 0 errors in
136 bits. The sign-off lane at cold and at fast gave 6.7 and 4.7 mV, 0 errors
in 136 bits, and eyes after h1 of 81.06 and 82.44 mV (80.70 and 82.35 mV in
earlier runs without the hold). The slow corner was not run with the hold.

Repeat after a stop
-------------------

With the mended comparator, the PRBS run at fast stopped at 8.4 ns in the CI
run of commit 480cee4 (2026-12-21): the self-heating limiter of an npn13G2
received NaN, and ngspice gave up with "timestep too small". The device it
names is only the first in its list, as the monitor deck showed. The bench
now runs the deck once more at a 3 ps step when a run stops that way, keeps
the stopped log beside it, and prints ``restarts``. At fast the repeat went
through with 0 errors in 136 bits and an eye of 82.6 mV after h1, at
782 CPU s for the whole bench (``signoff sim signoff/cleom.toml lane --corner
fast``, 2026-12-21). The cause of the NaN is not found.

Sampling phase
--------------

There is no CDR yet, so the bench places the clocks. A small deck holds the
far end, the channel, the pads, both CTLE stages, the eight comparators on
the CTLE output against the h1 DAC, and the clock path (both ``clk_rx``,
``pi_dfe``, ``pi_early`` and ``pi_late``). The comparators are clocked as in
``rx_slice``, and the other clock destinations are the capacitor estimates of
the interpolator sweeps. The deck starts from zero like the lane, and at
4.0 ns, when the lane's data would start, the far end sends one bit. The far
end idles at 0 V and that bit is twice the NRZ amplitude, which is a lone 1
among 0s less its DC level. A step to the 0 level would charge the coupling
capacitors with a time constant of a microsecond and read as ISI. The deck
gives the peak time of the pulse response at the comparator inputs, measured
from the start of that bit at the far end, and the delay from the clock source
to the DFE clock. It runs at the lane's step and tolerance, and the peak is
taken from a parabola through the highest samples. It costs about 66 CPU
seconds at typical.

The PRBS run then puts a DFE clock edge at the comparator pins at the peak
(plus ``sample_offset_ps``, zero today). It measures the phase and the clock
insertion that it actually got and prints them, so a wrong estimate from the
small deck shows. ``run()`` in ``benches/lane.py`` takes the phase and the
insertion as arguments, and the model's block runs can supply them instead of
this deck.

Note that the eye after h1 falls steeply on the late side of the peak, so
the phase matters as much as the step. The table gives the eye after h1 (mV)
of two lane runs made on 2026-12-20 (04:43 and 04:49 UTC, commit f52c286 with
uncommitted changes) with the samples moved off the DFE instants. Both runs
took their phase from an earlier version of the deck with capacitor estimates
for the comparator inputs.

.. list-table::
   :header-rows: 1

   * - Corner
     - 6 ps early
     - 3 ps early
     - at the phase
     - 3 ps late
     - 6 ps late
   * - typical (566.5 ps)
     - 83.3
     - 85.2
     - 78.2
     - 68.6
     - 58.2
   * - slow (572.5 ps)
     - 75.9
     - 70.2
     - 60.9
     - 50.9
     - 40.2

Earlier versions of the deck gave these results:

* With capacitor estimates of the comparator inputs (12 fF each) the peak came
  4 ps later than with the comparators themselves (566.5 against 562.5 ps at
  typical).
* From an operating point the deck is cheaper, but its transient stopped with
  "timestep too small" within the first femtoseconds at the slow corner, under
  gear as well as the trapezoidal rule.
* A lone bit at 2.0 ns came too early: the main cursor read 78.6 mV against
  62.6 mV at 4.0 ns, while the peak moved by 4 ps.
* At 4 ps with ``reltol=2e-3`` the peak came 0.44 ps and the insertion
  0.24 ps later than at 2 ps, and the deck took 66 CPU s instead of 116.

Codes
-----

The codes come from ``benches/lane_codes.toml`` until the sequencer trains
them on the model. ``make lane-sweep`` runs the front-end deck
(``LANE_PULSE_ONLY``) at CTLE codes 2, 5, 8, 11 and 14 at the typical corner
and prints the cursors at the DFE comparator inputs and an estimate of the
eye after h1 (twice the main cursor less every cursor but h1). The table
below comes from those runs, made with ``signoff sim`` on 2026-12-20 at about
05:46 UTC on commit f52c286 with uncommitted changes (schematic, typical).
They predate the code-line hold, so at codes 8, 11 and 14 the CTLE was still
between codes. Two front-end deck runs at code 8 on commit d39c1b0
(2026-12-20, about 20:58 UTC, typical) gave h1 of 7.00 mV without the hold
and 6.61 mV with it, the main cursor 63.18 and 63.03 mV, and the peak 0.47 ps
earlier with the hold.

.. list-table::
   :header-rows: 1

   * - CTLE code
     - h−1 (mV)
     - h0 (mV)
     - h1 (mV)
     - h2 (mV)
     - eye estimate (mV)
   * - 2
     - 16.44
     - 61.89
     - 18.32
     - 1.92
     - 82.9
   * - 5
     - 14.91
     - 62.39
     - 12.40
     - −0.61
     - 90.4
   * - 8
     - 14.22
     - 63.11
     - 7.11
     - −3.29
     - 88.5
   * - 11
     - 13.73
     - 63.68
     - 1.89
     - −5.52
     - 86.3
   * - 14
     - 13.36
     - 63.88
     - −2.55
     - −7.60
     - 83.3

The eye hardly moves with the CTLE code, because the pre-cursor, which the DFE
cannot remove, falls only from 16 to 13 mV. The h1 DAC has steps of 11 mV
(odd multiples of 5.5 mV), so the codes are picked as a pair: CTLE code 8 with
h1 code 8 (5.5 mV against a measured 7.1 mV) loses about 3 mV, where code 5
would lose about 8 mV to the nearest h1 step (16.5 mV against 12.4 mV). All
trims are at code 16 (zero), since the lane runs without mismatch.

Checks and figures
------------------

The eight data lanes are read on the falling edge of the 2 GHz CMOS clock,
the middle of their 500 ps window. Every word read from 40 bits after the
first data bit to the end of the run is compared, which leaves about 12 UI of
margin over the latency from the far end to the lanes (about 28 UI at
typical). The even and odd path streams are interleaved and compared with
PRBS7, searching the slip (126 at most, since the pattern repeats every
127 bits) and which path holds the first bit of each pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``errors``, ``bits``
     - bit errors and bits compared on the CMOS lanes
   * - ``eye_height_mv``
     - vertical eye at the DFE comparator inputs after h1, at every DFE clock
       edge from 40 bits after the first data bit
   * - ``h1_mv``
     - the h1 DAC output (``h1p`` less ``h1n``) averaged over the data window
   * - ``power_mw``
     - mean power from vcc and vdd over the data window
   * - ``max_vce_v``, ``max_lv_v``
     - highest npn13G2 Vce and widest terminal difference of any sg13_lv
       device over the data window
   * - ``dfe_monitor_skew_ps``
     - delay from the DFE clock to the late interpolator's clock at code 0
       (its pure-I code), within half a clock period either way
   * - ``sample_phase_ps``, ``clock_insertion_ps``
     - the DFE clock edge at the comparator pins from the start of the bit it
       samples at the far end, and the delay from the I source to those pins,
       both as measured in the PRBS run
   * - ``code_settle_mv``
     - largest distance of any ``lshift`` output from its level at the end of
       the run, from the first data bit on (at most 25 mV, or the run fails)
   * - ``simulated_bits``, ``step_ps``
     - bits sent and the largest time step
   * - ``cpu_s``, ``cpu_s_per_bit``, ``wall_s``
     - CPU seconds of both runs (ngspice and Python), the same per compared
       bit, and wall time

The eye after h1 uses the h1 that the DAC gives in the same run, with its
sign: each sample is moved by that h1 against the previous bit, and the height
is the lowest 1 less the highest 0. A DFE with h1 of the wrong sign therefore
reports a smaller eye. The data window runs from the first data bit to the
end of the run. The stress figures take the maximum over the raw time points
of the window.

A lane run is a short run: a few hundred bits compared say nothing about a low
error rate.

Results
-------

The figures below are from schematic netlists. Each corner was run once with
``signoff sim signoff/cleom.toml lane --corner CORNER -j 1`` on 2026-12-20
between 05:10 and 05:44 UTC, on commit f52c286 with uncommitted changes to
``cml_comp``, ``cml_mux``, ``err_xor``, ``ref_dac`` and ``rx_slice`` in the
tree, while other runs shared the eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - cold
     - fast
   * - errors / bits compared
     - 0 / 256
     - 0 / 256
     - 0 / 256
     - 0 / 256
   * - eye after h1 (mV)
     - 85.2
     - 73.8
     - 79.7
     - 85.7
   * - h1 DAC output (mV)
     - 5.52
     - 5.78
     - 5.30
     - 5.75
   * - power (mW)
     - 327.3
     - 273.8
     - 214.9
     - 391.8
   * - highest npn13G2 Vce (V)
     - 1.27
     - 1.17
     - 1.30
     - 1.45
   * - widest sg13_lv difference (V)
     - 1.24
     - 1.19
     - 1.20
     - 1.30
   * - DFE clock to late interpolator (ps)
     - 0.20
     - 0.51
     - 0.64
     - −0.09
   * - sampling phase (ps)
     - 562.6
     - 568.9
     - 565.5
     - 558.9
   * - CPU s / a compared bit
     - 747 / 2.92
     - 700 / 2.73
     - 838 / 3.27
     - 977 / 3.82
   * - wall time (s)
     - 827
     - 779
     - 867
     - 1,018

Time step and cost
------------------

The run sends 296 bits and compares 256 of them. Its largest time step is
4 ps with ``reltol=2e-3``, and the run keeps only the waveforms, the supply
currents and the device terminals that the stress figures read. ngspice looks
vectors up by a linear search, so with every node kept the stress lines after
the run took 2 to 3 CPU minutes.

At these settings the lane at typical took 747 CPU s for both runs (the
front-end deck about 66 s), which is 2.92 CPU s a compared bit.

The step was chosen by running the same 232 bits at several settings against
a 2 ps reference. The runs were made on 2026-12-20 at commit 1b1363e with
uncommitted changes in the tree (the circuits as they stood at about
04:05 UTC, with the reworked ``ref_dac`` and the DFE select), at the typical
corner, through ``run()`` with the sign-off tool's typical header and a phase
of 566.5 ps and insertion of 42.3 ps from the operating-point version of the
front-end deck. CPU seconds are those of ``run()``, without the front-end
deck.

.. list-table::
   :header-rows: 1

   * - Largest step
     - CPU s
     - Errors / bits
     - Eye after h1 (mV)
     - Against 2 ps (mV)
     - Largest sample change (mV)
   * - 2 ps
     - 1,161 (all nodes kept)
     - 0 / 192
     - 80.42
     -
     -
   * - 3 ps
     - 701
     - 0 / 192
     - 80.09
     - −0.33
     - 0.19
   * - 4 ps
     - 771 (all nodes kept)
     - 0 / 192
     - 79.57
     - −0.85
     - 0.45
   * - 4 ps, ``reltol=2e-3``
     - 519
     - 0 / 192
     - 79.56
     - −0.85
     - 0.45

The sample change is the largest difference of the DFE input at the DFE
instants against the reference, and the instants themselves moved by 0.08 ps
at 3 ps and 0.2 ps at 4 ps. Going from the default reltol to 2e-3 at 4 ps
changed no sample by more than 3 µV.

The B sources were tried on a 4.25 ns deck of the whole slice at a 3 ps step.
With PWL sources it took 2,272 time points and 225 CPU s, with B sources
1,439 time points and 154 CPU s.
