* cml_div2: CML divide-by-two, master-slave ring with clock-level followers

.subckt cml_div2_latch dp dn ckp ckn qp qn vbt vcc vss
* 500 ohm loads for 0.25 V at 0.5 mA
XRp vcc qn vss rppd w=1u l=1.67u
XRn vcc qp vss rppd w=1u l=1.67u

* sample pair, Nx=1 is plenty at 0.5 mA
XQsp qn dp sample vss npn13G2 Nx=1
XQsn qp dn sample vss npn13G2 Nx=1

* hold pair
XQhp qn qp hold vss npn13G2 Nx=1
XQhn qp qn hold vss npn13G2 Nx=1

* clock pair
XQcp sample ckp tail vss npn13G2 Nx=1
XQcn hold ckn tail vss npn13G2 Nx=1

* 0.5 mA tail on vbt
XQt tail vbt etail vss npn13G2 Nx=1
XRt etail vss vss rppd w=1u l=0.5u

* output wires to the other latch and the followers
Cqp qp vss 3f
Cqn qn vss 3f
.ends cml_div2_latch

.subckt cml_div2 ckp ckn outp outn monp monn vbt vcc vss

* mon is the slave output itself, at data level
* master follows while ck is low, slave while ck is high, so out moves after ck rises
Xmaster monn monp ckn ckp masterp mastern vbt vcc vss cml_div2_latch
Xslave masterp mastern ckp ckn monp monn vbt vcc vss cml_div2_latch

* clock-level followers, 0.75 mA each for the demux and divider clock pairs
XQfp vcc monp outp vss npn13G2 Nx=2
XQfn vcc monn outn vss npn13G2 Nx=2

* 0.3 V or more in series with each follower tail keeps its Vce under 1.5 V at fast
XRsp outp colp vss rppd w=1.5u l=2.5u
XRsn outn coln vss rppd w=1.5u l=2.5u
XQtp colp vbt etp vss npn13G2 Nx=2
XQtn coln vbt etn vss npn13G2 Nx=2
XRtp etp vss vss rppd w=1.5u l=0.5u
XRtn etn vss vss rppd w=1.5u l=0.5u

.ends cml_div2
