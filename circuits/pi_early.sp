* pi_early: I/Q phase interpolator core with CML buffer and clock-level followers
.subckt pi_early ap an bp bn c0 c1 c2 c3 ckp ckn vbt vdd vcc vss

* code inverters
* ga is the complement for the a bank, gb the rebuffered bit for the b bank
XMpa0 ga0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMna0 ga0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpb0 gb0 ga0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMnb0 gb0 ga0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpa1 ga1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMna1 ga1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpb1 gb1 ga1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMnb1 gb1 ga1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpa2 ga2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMna2 ga2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpb2 gb2 ga2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMnb2 gb2 ga2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpa3 ga3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMna3 ga3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpb3 gb3 ga3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMnb3 gb3 ga3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* mixing pairs on one load, Nx=1 for up to 1.2 mA a pair
XQa1 mn ap ea vss npn13G2 Nx=1
XQa2 mp an ea vss npn13G2 Nx=1
XQb1 mn bp eb vss npn13G2 Nx=1
XQb2 mp bn eb vss npn13G2 Nx=1

* 300 ohm loads, 0.36 V at the full 15 units
XRmp vcc mp vss rppd w=2u l=2.06u
XRmn vcc mn vss rppd w=2u l=2.06u

* band limit of the mixing node, about 4 GHz with the loads
* the pairs switch hard, so at 10 GHz the middle steps came close to 4 ps at typical
XCmix mp mn cap_cmim w=5.7u l=5.7u
Cwire_mp mp vss 5f
Cwire_mn mn vss 5f

* tail DAC, unit 0.08 mA, legs of 1, 2, 4 and 8 units
* every leg scales Nx and every width with its weight, so the legs keep their ratio
* the collector rppd drops 0.35 V on an active leg to hold Vce below 1.5 V
* the lv switch sits under the emitter rppd, where no node exceeds 0.3 V
* an off leg has its emitter pulled to vdd, so its npn stays below 1.5 V Vce with no current
XRca0 ea xa0 vss rppd w=0.5u l=8.3u
XQta0 xa0 vbt ya0 vss npn13G2 Nx=1
XRea0 ya0 za0 vss rppd w=0.5u l=3u
XMsa0 za0 ga0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMua0 za0 ga0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XRca1 ea xa1 vss rppd w=1u l=8.3u
XQta1 xa1 vbt ya1 vss npn13G2 Nx=2
XRea1 ya1 za1 vss rppd w=1u l=3u
XMsa1 za1 ga1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMua1 za1 ga1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XRca2 ea xa2 vss rppd w=2u l=8.3u
XQta2 xa2 vbt ya2 vss npn13G2 Nx=4
XRea2 ya2 za2 vss rppd w=2u l=3u
XMsa2 za2 ga2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMua2 za2 ga2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XRca3 ea xa3 vss rppd w=4u l=8.3u
XQta3 xa3 vbt ya3 vss npn13G2 Nx=8
XRea3 ya3 za3 vss rppd w=4u l=3u
XMsa3 za3 ga3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMua3 za3 ga3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

XRcb0 eb xb0 vss rppd w=0.5u l=8.3u
XQtb0 xb0 vbt yb0 vss npn13G2 Nx=1
XReb0 yb0 zb0 vss rppd w=0.5u l=3u
XMsb0 zb0 gb0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMub0 zb0 gb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XRcb1 eb xb1 vss rppd w=1u l=8.3u
XQtb1 xb1 vbt yb1 vss npn13G2 Nx=2
XReb1 yb1 zb1 vss rppd w=1u l=3u
XMsb1 zb1 gb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMub1 zb1 gb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XRcb2 eb xb2 vss rppd w=2u l=8.3u
XQtb2 xb2 vbt yb2 vss npn13G2 Nx=4
XReb2 yb2 zb2 vss rppd w=2u l=3u
XMsb2 zb2 gb2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMub2 zb2 gb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XRcb3 eb xb3 vss rppd w=4u l=8.3u
XQtb3 xb3 vbt yb3 vss npn13G2 Nx=8
XReb3 yb3 zb3 vss rppd w=4u l=3u
XMsb3 zb3 gb3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMub3 zb3 gb3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output buffer, 1.2 mA into 250 ohm
* 0.3 V of swing keeps the clock near 0.25 V at the cold corner
XQbp on mp be vss npn13G2 Nx=1
XQbn op mn be vss npn13G2 Nx=1
XRbp vcc op vss rppd w=2u l=1.67u
XRbn vcc on vss rppd w=2u l=1.67u
* 290 ohm drops 0.35 V in the tail collector for Vce below 1.5 V
XRbdeg be bc vss rppd w=1u l=0.86u
XQbt bc vbt bt vss npn13G2 Nx=2
XRbt bt vss vss rppd w=2.4u l=0.5u
Cwire_op op vss 5f
Cwire_on on vss 5f

* followers to clock level, 1.8 mA each
* the pull-down current sets the falling slew into the clock wiring
XQfp vcc op ckp vss npn13G2 Nx=1
XQfn vcc on ckn vss npn13G2 Nx=1
* 194 ohm in each tail collector, 0.35 V
XRfdp ckp fcp vss rppd w=1.5u l=0.86u
XQftp fcp vbt fep vss npn13G2 Nx=4
XRftp fep vss vss rppd w=3.3u l=0.5u
XRfdn ckn fcn vss rppd w=1.5u l=0.86u
XQftn fcn vbt fen vss npn13G2 Nx=4
XRftn fen vss vss rppd w=3.3u l=0.5u

.ends pi_early
