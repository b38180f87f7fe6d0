* demux_1to4: CML 1:4 demux, a 1:2 on ck4 then two 1:2 on ck2

.subckt demux_1to4_latch dp dn ckp ckn qp qn vbt vcc vss lload=1.67u wtail=1u
* load length sets 0.25 V of swing at the tail current that wtail gives
XRp vcc qn vss rppd w=1u l={lload}
XRn vcc qp vss rppd w=1u l={lload}

* sample pair, smallest device, the clocks are 4 and 2 GHz
XQsp qn dp sample vss npn13G2 Nx=1
XQsn qp dn sample vss npn13G2 Nx=1

* hold pair
XQhp qn qp hold vss npn13G2 Nx=1
XQhn qp qn hold vss npn13G2 Nx=1

* clock pair
XQcp sample ckp tail vss npn13G2 Nx=1
XQcn hold ckn tail vss npn13G2 Nx=1

* tail on vbt, wtail um of emitter resistor for wtail x 0.5 mA
XQt tail vbt etail vss npn13G2 Nx=1
XRt etail vss vss rppd w={wtail} l=0.5u

* wire to the next latch
Cqp qp vss 3f
Cqn qn vss 3f
.ends demux_1to4_latch

.subckt demux_1to4 dp dn ck4p ck4n ck2p ck2n q0p q0n q1p q1n q2p q2n q3p q3n vbt vcc vss

* first 1:2 on ck4, 0.5 mA latches for 8 Gb/s input
* later bit, flip-flop on ck4 rising
Xa1 dp dn ck4n ck4p a1p a1n vbt vcc vss demux_1to4_latch lload=1.67u wtail=1u
Xa2 a1p a1n ck4p ck4n ap an vbt vcc vss demux_1to4_latch lload=1.67u wtail=1u

* earlier bit, sampled on ck4 falling and moved out on ck4 rising
Xb1 dp dn ck4p ck4n b1p b1n vbt vcc vss demux_1to4_latch lload=1.67u wtail=1u
Xb2 b1p b1n ck4n ck4p b2p b2n vbt vcc vss demux_1to4_latch lload=1.67u wtail=1u
Xb3 b2p b2n ck4p ck4n bp bn vbt vcc vss demux_1to4_latch lload=1.67u wtail=1u

* second 1:2 on ck2, 0.4 mA latches with 625 ohm loads
* ck2 falling takes bits 0 and 1, ck2 rising takes bits 2 and 3
Xq0a bp bn ck2p ck2n q0ap q0an vbt vcc vss demux_1to4_latch lload=2.16u wtail=0.8u
Xq0b q0ap q0an ck2n ck2p q0bp q0bn vbt vcc vss demux_1to4_latch lload=2.16u wtail=0.8u
Xq0c q0bp q0bn ck2p ck2n q0p q0n vbt vcc vss demux_1to4_latch lload=2.16u wtail=0.8u

Xq1a ap an ck2p ck2n q1ap q1an vbt vcc vss demux_1to4_latch lload=2.16u wtail=0.8u
Xq1b q1ap q1an ck2n ck2p q1bp q1bn vbt vcc vss demux_1to4_latch lload=2.16u wtail=0.8u
Xq1c q1bp q1bn ck2p ck2n q1p q1n vbt vcc vss demux_1to4_latch lload=2.16u wtail=0.8u

Xq2a bp bn ck2n ck2p q2ap q2an vbt vcc vss demux_1to4_latch lload=2.16u wtail=0.8u
Xq2b q2ap q2an ck2p ck2n q2p q2n vbt vcc vss demux_1to4_latch lload=2.16u wtail=0.8u

Xq3a ap an ck2n ck2p q3ap q3an vbt vcc vss demux_1to4_latch lload=2.16u wtail=0.8u
Xq3b q3ap q3an ck2p ck2n q3p q3n vbt vcc vss demux_1to4_latch lload=2.16u wtail=0.8u

* clock wires across the latch rows
Cck4p ck4p vss 10f
Cck4n ck4n vss 10f
Cck2p ck2p vss 15f
Cck2n ck2n vss 15f

.ends demux_1to4
