* ref_dac: 16-tap rppd ladder threshold DAC, (2k - 15) x 5.5 mV, cal gives 0 V
.subckt ref_dac c0 c1 c2 c3 c0h c0hb c1h c1hb c2h c2hb c3h c3hb calh calhb cal refp refn vbt vcc vss

* The ladder is a plain vcc divider rather than a current source on vbt. A vbt tail follows
* vcc - 2 Vbe, which sags 20% at the cold corner and takes the end codes below 75 mV. Every
* resistor has l=1u, so each ratio is set by widths alone and the step is vcc times a constant
* at every corner and temperature. vbt and the 1.2 V bits are not used inside.

* The selector channels put several pF on the taps, so the ladder runs at 1.4 mA to keep its
* Thevenin resistance near 110 ohm. At 0.35 mA a code step took about 16 ns to settle
* within 1 mV.

* top arm, sets the output common mode near vcc - 0.2 V
XRtop vcc tap15 vss rppd w=2.88u l=1u

* taps, 5.5 mV a segment at 1.4 mA
XRseg14 tap15 tap14 vss rppd w=83.6u l=1u
XRseg13 tap14 tap13 vss rppd w=83.6u l=1u
XRseg12 tap13 tap12 vss rppd w=83.6u l=1u
XRseg11 tap12 tap11 vss rppd w=83.6u l=1u
XRseg10 tap11 tap10 vss rppd w=83.6u l=1u
XRseg9 tap10 tap9 vss rppd w=83.6u l=1u
XRseg8 tap9 tap8 vss rppd w=83.6u l=1u
XRseg7 tap8 tap7 vss rppd w=83.6u l=1u
XRseg6 tap7 tap6 vss rppd w=83.6u l=1u
XRseg5 tap6 tap5 vss rppd w=83.6u l=1u
XRseg4 tap5 tap4 vss rppd w=83.6u l=1u
XRseg3 tap4 tap3 vss rppd w=83.6u l=1u
XRseg2 tap3 tap2 vss rppd w=83.6u l=1u
XRseg1 tap2 tap1 vss rppd w=83.6u l=1u
XRseg0 tap1 tap0 vss rppd w=83.6u l=1u

* bottom arm, ten units of the same length
XRbot0 tap0 bot1 vss rppd w=2u l=1u
XRbot1 bot1 bot2 vss rppd w=2u l=1u
XRbot2 bot2 bot3 vss rppd w=2u l=1u
XRbot3 bot3 bot4 vss rppd w=2u l=1u
XRbot4 bot4 bot5 vss rppd w=2u l=1u
XRbot5 bot5 bot6 vss rppd w=2u l=1u
XRbot6 bot6 bot7 vss rppd w=2u l=1u
XRbot7 bot7 bot8 vss rppd w=2u l=1u
XRbot8 bot8 bot9 vss rppd w=2u l=1u
XRbot9 bot9 vss vss rppd w=2u l=1u

* select lines, active low: fine from c1 c0, coarse from c3 c2
* The pull-ups set how fast a selector turns off, which is the slow edge of a code change.
* At 6 um a line took 3.5 ns to rise, and the old tap stayed half on meanwhile.
XMfp0_pa fp0 c0hb vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMfp0_pb fp0 c1hb vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMfp0_na fp0 c0hb fp0_s vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfp0_nb fp0_s c1hb vss vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfp1_pa fp1 c0h vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMfp1_pb fp1 c1hb vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMfp1_na fp1 c0h fp1_s vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfp1_nb fp1_s c1hb vss vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfp2_pa fp2 c0hb vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMfp2_pb fp2 c1h vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMfp2_na fp2 c0hb fp2_s vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfp2_nb fp2_s c1h vss vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfp3_pa fp3 c0h vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMfp3_pb fp3 c1h vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMfp3_na fp3 c0h fp3_s vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfp3_nb fp3_s c1h vss vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgp0_pa gp0 c2hb vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMgp0_pb gp0 c3hb vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMgp0_na gp0 c2hb gp0_s vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgp0_nb gp0_s c3hb vss vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgp1_pa gp1 c2h vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMgp1_pb gp1 c3hb vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMgp1_na gp1 c2h gp1_s vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgp1_nb gp1_s c3hb vss vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgp2_pa gp2 c2hb vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMgp2_pb gp2 c3h vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMgp2_na gp2 c2hb gp2_s vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgp2_nb gp2_s c3h vss vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgp3_pa gp3 c2h vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMgp3_pb gp3 c3h vcc vcc sg13_hv_pmos w=12u l=0.45u ng=1
XMgp3_na gp3 c2h gp3_s vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgp3_nb gp3_s c3h vss vss sg13_hv_nmos w=12u l=0.45u ng=1

* refn lines: reversed for tap 15 - k, straight under cal so refn lands on the refp tap
XMfn0_sn fn0 calh fp0 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfn0_sp fn0 calhb fp0 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMfn0_rn fn0 calhb fp3 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfn0_rp fn0 calh fp3 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMfn1_sn fn1 calh fp1 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfn1_sp fn1 calhb fp1 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMfn1_rn fn1 calhb fp2 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfn1_rp fn1 calh fp2 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMfn2_sn fn2 calh fp2 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfn2_sp fn2 calhb fp2 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMfn2_rn fn2 calhb fp1 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfn2_rp fn2 calh fp1 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMfn3_sn fn3 calh fp3 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfn3_sp fn3 calhb fp3 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMfn3_rn fn3 calhb fp0 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMfn3_rp fn3 calh fp0 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMgn0_sn gn0 calh gp0 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgn0_sp gn0 calhb gp0 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMgn0_rn gn0 calhb gp3 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgn0_rp gn0 calh gp3 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMgn1_sn gn1 calh gp1 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgn1_sp gn1 calhb gp1 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMgn1_rn gn1 calhb gp2 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgn1_rp gn1 calh gp2 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMgn2_sn gn2 calh gp2 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgn2_sp gn2 calhb gp2 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMgn2_rn gn2 calhb gp1 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgn2_rp gn2 calh gp1 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMgn3_sn gn3 calh gp3 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgn3_sp gn3 calhb gp3 vcc sg13_hv_pmos w=24u l=0.45u ng=1
XMgn3_rn gn3 calhb gp0 vss sg13_hv_nmos w=12u l=0.45u ng=1
XMgn3_rp gn3 calh gp0 vcc sg13_hv_pmos w=24u l=0.45u ng=1

* Selectors of sg13_hv pmos, two in series from tap to output. Each is about 75 ohm at
* typical and 105 ohm at slow, where a comparator's reference base current reaches 2 uA.
* refp
XMptap0 pgrp0 fp0 tap0 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap1 pgrp0 fp1 tap1 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap2 pgrp0 fp2 tap2 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap3 pgrp0 fp3 tap3 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap4 pgrp1 fp0 tap4 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap5 pgrp1 fp1 tap5 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap6 pgrp1 fp2 tap6 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap7 pgrp1 fp3 tap7 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap8 pgrp2 fp0 tap8 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap9 pgrp2 fp1 tap9 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap10 pgrp2 fp2 tap10 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap11 pgrp2 fp3 tap11 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap12 pgrp3 fp0 tap12 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap13 pgrp3 fp1 tap13 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap14 pgrp3 fp2 tap14 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMptap15 pgrp3 fp3 tap15 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMpgrp0 refp gp0 pgrp0 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMpgrp1 refp gp1 pgrp1 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMpgrp2 refp gp2 pgrp2 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMpgrp3 refp gp3 pgrp3 vcc sg13_hv_pmos w=100u l=0.45u ng=10

* refn
XMntap0 ngrp0 fn0 tap0 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap1 ngrp0 fn1 tap1 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap2 ngrp0 fn2 tap2 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap3 ngrp0 fn3 tap3 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap4 ngrp1 fn0 tap4 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap5 ngrp1 fn1 tap5 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap6 ngrp1 fn2 tap6 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap7 ngrp1 fn3 tap7 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap8 ngrp2 fn0 tap8 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap9 ngrp2 fn1 tap9 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap10 ngrp2 fn2 tap10 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap11 ngrp2 fn3 tap11 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap12 ngrp3 fn0 tap12 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap13 ngrp3 fn1 tap13 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap14 ngrp3 fn2 tap14 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMntap15 ngrp3 fn3 tap15 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMngrp0 refn gn0 ngrp0 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMngrp1 refn gn1 ngrp1 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMngrp2 refn gn2 ngrp2 vcc sg13_hv_pmos w=100u l=0.45u ng=10
XMngrp3 refn gn3 ngrp3 vcc sg13_hv_pmos w=100u l=0.45u ng=10

* kickback filter, about 0.5 pF each against comparator clock feedthrough
XCrefp refp vss cap_cmim w=18u l=18u
XCrefn refn vss cap_cmim w=18u l=18u

* wire loads, route to two comparators
Crefp_wire refp vss 20f
Crefn_wire refn vss 20f

.ends ref_dac
