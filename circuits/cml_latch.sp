* cml_latch: CML latch, transparent while ck is high

.subckt cml_latch dp dn ckp ckn qp qn vbt vcc vss

* 163 ohm loads for data level at 1.5 mA
XRp vcc qn vss rppd w=2u l=1u
XRn vcc qp vss rppd w=2u l=1u

* sample and hold pairs, Nx=1 runs near peak fT at 1.5 mA
XQsp qn dp sample vss npn13G2 Nx=1
XQsn qp dn sample vss npn13G2 Nx=1
XQhp qn qp hold vss npn13G2 Nx=1
XQhn qp qn hold vss npn13G2 Nx=1

* clock pair
XQcs sample ckp tail vss npn13G2 Nx=1
XQch hold ckn tail vss npn13G2 Nx=1

* 1.5 mA tail on vbt
XQt tail vbt etail vss npn13G2 Nx=3
XRt etail vss vss rppd w=3u l=0.5u

* output wires to the next select or demux
Cqp qp vss 5f
Cqn qn vss 5f

.ends cml_latch
