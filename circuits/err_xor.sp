* err_xor: Gilbert XOR of the high and low samples, retimed while ck is high

.subckt err_xor hp hn lp ln ckp ckn ep en vbt vcc vss

* XOR, 250 ohm loads at 1 mA
XRxp vcc xn vss rppd w=1u l=0.7u
XRxn vcc xp vss rppd w=1u l=0.7u

* upper quad on h; the l = 1 side inverts
XQ1p xp hp el1 vss npn13G2 Nx=1
XQ1n xn hn el1 vss npn13G2 Nx=1
XQ0p xn hp el0 vss npn13G2 Nx=1
XQ0n xp hn el0 vss npn13G2 Nx=1

* lower pair on l at clock level
XQl1 el1 flp tail vss npn13G2 Nx=1
XQl0 el0 fln tail vss npn13G2 Nx=1
XQt tail vbt etail vss npn13G2 Nx=2
XRt etail vss vss rppd w=2u l=0.5u

* l followers, 0.4 mA each
XQfp vcc lp flp vss npn13G2 Nx=1
XQfn vcc ln fln vss npn13G2 Nx=1

* 0.32 V in series with each follower tail keeps its Vce under 1.5 V at fast
XRsp flp colp vss rppd w=0.8u l=2.2u
XRsn fln coln vss rppd w=0.8u l=2.2u
XQtp colp vbt etp vss npn13G2 Nx=1
XQtn coln vbt etn vss npn13G2 Nx=1
XRtp etp vss vss rppd w=0.8u l=0.5u
XRtn etn vss vss rppd w=0.8u l=0.5u

* retiming latch, follows while ck is high, 250 ohm at 1 mA
* The comparators change just after ck rises, so the error moves with them and holds through
* ck low. It then changes within half a UI of the rising DFE edge, as the data words do, and
* the demux takes it mid-window at every interpolator code.
XRlp vcc en vss rppd w=1u l=0.7u
XRln vcc ep vss rppd w=1u l=0.7u
XQsp en xp sample vss npn13G2 Nx=1
XQsn ep xn sample vss npn13G2 Nx=1
XQhp en ep hold vss npn13G2 Nx=1
XQhn ep en hold vss npn13G2 Nx=1
XQcs sample ckp ltail vss npn13G2 Nx=1
XQch hold ckn ltail vss npn13G2 Nx=1
XQlt ltail vbt eltail vss npn13G2 Nx=2
XRlt eltail vss vss rppd w=2u l=0.5u

* wire loads
Cflp flp vss 3f
Cfln fln vss 3f
Cxp xp vss 3f
Cxn xn vss 3f
Cep ep vss 5f
Cen en vss 5f

.ends err_xor
