Transistor lane
===============

The lane bench (``benches/lane.py``) runs the whole receiver slice on
transistors in ngspice, from the far-end source through the channel, the pads
and every block of ``rx_slice`` to the CMOS lanes. The sign-off tool runs it as
the command bench ``lane`` at each corner, with every block listed as a cell.

Stimulus
--------

The far end is one PWL source per side behind 50 ohm, sending PRBS7 at
16 Gb/s with 25 ps linear edges. Its EMF is twice the 400 mVppd that a matched
load sees. Each side goes through one instance of the generated channel
subcircuit and a 10 nF coupling capacitor to its pad, because the channel
model is referenced to ground and the pads sit at 0.9 vcc. The 8 GHz I and Q
clocks come the same way from 50 ohm sources with 20 ps edges and 500 mVppd,
coupled into ``clk_rx``. Q lies 31.25 ps after I.

The whole slice has no operating point in ngspice, so the run starts from zero
with the supplies ramped over 1 ns (``uic``). Coupling capacitors start at
their final voltage. The clocks start at 7 ns and the data at 8 ns, because
the threshold DAC outputs need several nanoseconds to settle from zero. That
is a start-up artefact of the bench, not of the block in use, whose codes are
static. The DAC is still a few millivolts from its final value when the
compared bits begin (about 10 ns), which the h1 margin absorbs.

Codes
-----

The codes come from ``benches/lane_codes.toml`` until the sequencer trains
them on the model. ``make lane-sweep`` runs the lane's pulse measurement
(``LANE_PULSE_ONLY``) at CTLE codes 2, 5, 8, 11 and 14 at the typical corner
and prints the cursors at the DFE comparator inputs and an estimate of the
eye after h1 (twice the main cursor less every cursor but h1). The table below
comes from those pulse runs of ``benches/lane.py`` (schematic, typical), which
were started by hand with the typical header and cell netlist of the sign-off
tool, five in parallel.

.. list-table::
   :header-rows: 1

   * - CTLE code
     - h−1 (mV)
     - h0 (mV)
     - h1 (mV)
     - h2 (mV)
     - eye estimate (mV)
   * - 2
     - 15.2
     - 60.7
     - 16.0
     - 0.4
     - 85.6
   * - 5
     - 13.3
     - 61.6
     - 10.7
     - −1.9
     - 88.4
   * - 8
     - 12.9
     - 62.5
     - 4.9
     - −3.9
     - 87.4
   * - 11
     - 12.4
     - 63.5
     - −0.1
     - −6.0
     - 86.6
   * - 14
     - 11.7
     - 64.1
     - −3.7
     - −8.2
     - 85.6

The eye hardly moves with the CTLE code, because the pre-cursor, which the DFE
cannot remove, falls only from 15 to 12 mV. The h1 DAC has steps of 11 mV
(odd multiples of 5.5 mV), so the codes are picked as a pair: CTLE code 8 with
h1 code 8 (5.5 mV against a measured 4.9 mV) loses about 1 mV, where code 5
would lose about 10 mV to the nearest h1 step. All trims are at code 16
(zero), since the lane runs without mismatch.

Sampling phase
--------------

There is no CDR yet, so the bench places the clocks. A first, short run sends
a lone 1 in a run of 0s and records the differential voltage at the DFE
comparator inputs and the DFE clock at the comparator clock pins. The peak of
that pulse response, measured from the start of the bit at the far end, gives
the sampling instant, and the delay from the clock source to the comparator
clock pins gives the clock insertion delay. The second run places the I clock
so that a DFE clock edge arrives at the comparator pins at the pulse peak
(plus ``sample_offset_ps``, zero today). Both the peak time and the insertion
delay are measured at every corner, so the phase follows the corner.

Checks and figures
------------------

The eight data lanes are read on the falling edge of the 2 GHz CMOS clock,
the middle of their 500 ps window. The even and odd path streams are
interleaved, and the serial stream is compared with PRBS7 over the last 18
words (144 bits), searching the bit slip and which path holds the first bit
of each pair. ``errors`` and ``bits`` come from that comparison.

``eye_height_mv`` is the vertical eye at the DFE comparator inputs after h1,
read at every DFE clock edge after 40 bits: each sample is moved by the h1 of
the DAC code against the previous bit, and the height is the lowest 1 minus
the highest 0. ``power_mw`` is the mean power from vcc and vdd over the last
two thirds of the run. ``dfe_monitor_skew_ps`` is the delay from the DFE clock
to the late interpolator's clock at code 0 (its pure-I code). ``max_vce_v`` and
``max_lv_v`` are the highest npn13G2 Vce and the widest terminal difference of
any sg13_lv device after the clocks start, from a 4 ps resampling of the run.
The cursors of the pulse run are printed as well.

A lane run is a short run: 144 bits compared say nothing about a low error
rate.
