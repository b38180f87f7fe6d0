Review runs
===========

Two cases of the second plan review (S2 and S4 in the design review) were run
as short demonstrations on the schematic at the typical corner (tt models,
27 °C, vcc = 2.5 V, vdd = 1.2 V). They are one-off runs in a scratch folder,
not benches of the project, and the sign-off tool does not run them. Each
deck includes the blocks straight from ``circuits/`` and ``channel/``, so what
was simulated is the netlist as it stands.

DFE latch after the mux (S2)
----------------------------

In the loop-unrolled DFE each path's mux is selected by the other path's
decision. A ``cml_comp`` output holds for a whole clock period, but the
other path makes its next decision halfway through it. Without a latch the
select then changes to the bit after the current one instead of the bit
before, so the mux output is only right in the first UI of its decision.
The ``cml_latch`` after each mux holds the previous decision for the select
and the demux.

Both decks are copies of ``benches/dfe_loop.sp`` with a new PWL stimulus
made the same way (PRBS7, seed all ones, through 50 ohm, 20 ps edges). The
input at bit n is 60 mV·b(n) + 38.5 mV·b(n−1) + 10 mV·b(n+1) differential,
with b = ±1. The h1 references stay on the bench's ladder, which gives
40.2 mV. Bits 8 to 157 are checked, 150 in all, and a bit counts as an error
when the output is wrong or within 50 mV of zero.

In the deck without latches each mux output drives the other select directly
and one demux input latch, which keeps its load close to the lane's. The
checker reads the mux outputs in the second UI of each decision, because that
is where a single demux phase serving both paths would read one of them. Each
run was checked in the deck at one point (100 ps with latches, 93.75 ps
without) and again from its waveform at 40, 50, 62.5, 70, 80, 93.75, 100, 110
and 120 ps after the path edge.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Run
     - Read point after the path edge
     - Errors in 150 bits
     - CPU time
   * - ``s2_latched`` (as ``rx_slice``)
     - 40 to 120 ps
     - 0
     - 62 s
   * - ``s2_bare`` (latches removed)
     - 40 to 80 ps
     - 0
     - 76 s
   * - ``s2_bare`` (latches removed)
     - 93.75 to 120 ps
     - 36
     - same run

With the latches the outputs move 10 to 20 ps after the path edge, so the
window from about 20 to 135 ps is clean and the bench's own read point
(100 ps) has margin on both sides. Without them the mux outputs move a
second time 75 to 85 ps after the edge, when the other path's decision
reaches the select. The 36 wrong bits are exactly the bits where
b(n) ≠ b(n−1) and b(n+1) = b(n). Only there do the two comparators of a path
disagree, and only there does the wrong select pick the wrong one.

Calibration with the far end sending (S4)
-----------------------------------------

Offset calibration shorts the pads with the PMOS switch in ``rx_term`` (about
23 ohm) and trims each comparator for half ones with its references at 0 V.
The specification assumes the inputs are shorted, but the far end may already
be sending. The switch is then a shunt across a live 100 ohm line, and it
leaves about a third of the normal swing at the pads instead of nothing.

The deck uses the lane's stimulus: PRBS7 at 16 Gb/s with 25 ps edges, an EMF
of 800 mVppd behind 50 ohm per side, one channel subcircuit per side, and
10 nF coupling to the pads. Behind the pads sit ``rx_term``, both
``ctle_stage`` at boost code 8 (b3 only, 1.2 V bits through 1 kohm and
``lshift``), ``bias_gen`` and the comparator load estimate of
``benches/ctle_ac.sp``. ``cal`` comes from a 1.2 V source through 1 kohm and
``lshift``. The deck starts from an operating point (pads at 2.239 V), and
residuals are read over the 64 bits from 3 to 7 ns.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Differential peak-to-peak
     - cal = 1 (``s4_cal1``)
     - cal = 0 (``s4_cal0``)
     - Ratio
   * - Pads
     - 117.5 mV
     - 369.1 mV
     - 0.32
   * - CTLE output
     - 59.7 mV
     - 184.9 mV
     - 0.32
   * - CPU time
     - 11 s
     - 15 s
     -

The DFE comparators see the 60 mVppd residual against 0 V. At a fixed
sampling phase near the centre of the far end's eye, no sample lies within
12.7 mV of 0 V, so the ones count stays at the data's share (34 of 64) for
every offset from −10 to +10 mV. Averaged over all phases, which is what a
clock unlocked from the far end gives, the ones fraction only moves from 0.59
to 0.47 between −5 and +5 mV of offset. A search for half ones can therefore
stop anywhere within about ±12 mV of the true offset, set by the data and the
sampling phase rather than by the comparator. That is more than the 8 mV
allowed for trimmed offsets by the specification's binding rows. The search
needs the far end quiet or the CTLE input isolated from the line,
and neither is in the design yet.
