* cml_comp: degenerated preamp with current trim, then a master-slave CML latch

.subckt cml_comp dp dn rp rn ckp ckn qp qn t0 t1 t2 t3 t4 vbt vdd vcc vss

* preamp loads, 378 ohm, common mode near vcc - 0.36 V
* 2 um wide for half the mismatch sd of the 1 um loads, which were the largest part of the offset
XRlp vcc prep vss rppd w=2u l=2.66u
XRln vcc pren vss rppd w=2u l=2.66u

* data pair, 0.83 mA; 327 ohm per emitter keeps it linear past 100 mV
XQdp pren dp edp vss npn13G2 Nx=1
XQdn prep dn edn vss npn13G2 Nx=1
XRdp edp taild vss rppd w=2u l=2.26u
XRdn edn taild vss rppd w=2u l=2.26u

* 0.36 V in series with each preamp tail keeps its Vce under 1.5 V at fast
XRsd taild cold vss rppd w=1u l=1.4u
XQtd cold vbt etd vss npn13G2 Nx=2
XRtd etd vss vss rppd w=1.5u l=0.5u

* reference pair, a copy of the data pair with the outputs crossed
XQrp prep rp erp vss npn13G2 Nx=1
XQrn pren rn ern vss npn13G2 Nx=1
XRrp erp tailr vss rppd w=2u l=2.26u
XRrn ern tailr vss rppd w=2u l=2.26u
XRsr tailr colr vss rppd w=1u l=1.4u
XQtr colr vbt etr vss npn13G2 Nx=2
XRtr etr vss vss rppd w=1.5u l=0.5u

* trim bank, binary sources of about 6 uA a unit steered between the rp and rn emitters
* A set bit puts its current on rp and a clear one the same current on rn, so a unit moves the
* threshold twice as far as a one-sided bank, about +-64 mV in all, at the same common mode.
* One fixed unit on rn makes code 16 zero.
* Emitter resistors are sized for the Vbe of each bit current, not scaled from one unit.
* The switches sit in the source emitters, so every lv node stays near vss.
* About 0.25 V in each collector keeps the source Vce under 1.5 V with the inputs at vcc - 0.05 V at fast.

* bit complements for the rn side, static, minimum size
XMi0n tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi0p tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi1n tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi1p tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi2n tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi2p tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi3n tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi3p tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi4n tb4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi4p tb4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* rp side, on with the bit
XRc0 erp cb0 vss rppd w=0.5u l=77.5u
XQb0 cb0 vbt eb0 vss npn13G2 Nx=1
XRb0 eb0 sb0 vss rppd w=0.5u l=73.3u
XMb0 sb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRc1 erp cb1 vss rppd w=0.5u l=38.6u
XQb1 cb1 vbt eb1 vss npn13G2 Nx=1
XRb1 eb1 sb1 vss rppd w=0.5u l=32.2u
XMb1 sb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRc2 erp cb2 vss rppd w=0.5u l=19.2u
XQb2 cb2 vbt eb2 vss npn13G2 Nx=1
XRb2 eb2 sb2 vss rppd w=0.5u l=14.6u
XMb2 sb2 t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XRc3 erp cb3 vss rppd w=0.5u l=9.5u
XQb3 cb3 vbt eb3 vss npn13G2 Nx=1
XRb3 eb3 sb3 vss rppd w=0.5u l=6.4u
XMb3 sb3 t3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRc4 erp cb4 vss rppd w=0.5u l=4.6u
XQb4 cb4 vbt eb4 vss npn13G2 Nx=1
XRb4 eb4 sb4 vss rppd w=1u l=5.57u
XMb4 sb4 t4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* rn side, on with the complement
XRcn0 ern cn0 vss rppd w=0.5u l=77.5u
XQn0 cn0 vbt en0 vss npn13G2 Nx=1
XRbn0 en0 sn0 vss rppd w=0.5u l=73.3u
XMn0 sn0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRcn1 ern cn1 vss rppd w=0.5u l=38.6u
XQn1 cn1 vbt en1 vss npn13G2 Nx=1
XRbn1 en1 sn1 vss rppd w=0.5u l=32.2u
XMn1 sn1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRcn2 ern cn2 vss rppd w=0.5u l=19.2u
XQn2 cn2 vbt en2 vss npn13G2 Nx=1
XRbn2 en2 sn2 vss rppd w=0.5u l=14.6u
XMn2 sn2 tb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XRcn3 ern cn3 vss rppd w=0.5u l=9.5u
XQn3 cn3 vbt en3 vss npn13G2 Nx=1
XRbn3 en3 sn3 vss rppd w=0.5u l=6.4u
XMn3 sn3 tb3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRcn4 ern cn4 vss rppd w=0.5u l=4.6u
XQn4 cn4 vbt en4 vss npn13G2 Nx=1
XRbn4 en4 sn4 vss rppd w=1u l=5.57u
XMn4 sn4 tb4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* fixed unit on rn, a copy of bit 0 held on
XRcfx ern cfx vss rppd w=0.5u l=77.5u
XQfx cfx vbt efx vss npn13G2 Nx=1
XRfx efx sfx vss rppd w=0.5u l=73.3u
XMfx sfx vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* master, follows while ck is low; 250 ohm at 1 mA gives data level
* Nx=1 everywhere in the latches, near peak fT at 1 mA
XRmp vcc mn vss rppd w=1u l=0.7u
XRmn vcc mp vss rppd w=1u l=0.7u
XQmsp mn prep msam vss npn13G2 Nx=1
XQmsn mp pren msam vss npn13G2 Nx=1
XQmhp mn mp mhold vss npn13G2 Nx=1
XQmhn mp mn mhold vss npn13G2 Nx=1
XQmcs msam ckn mtail vss npn13G2 Nx=1
XQmch mhold ckp mtail vss npn13G2 Nx=1
XQmt mtail vbt emt vss npn13G2 Nx=2
XRmt emt vss vss rppd w=2u l=0.5u

* slave, follows while ck is high
XRsp vcc qn vss rppd w=1u l=0.7u
XRsn vcc qp vss rppd w=1u l=0.7u
XQssp qn mp ssam vss npn13G2 Nx=1
XQssn qp mn ssam vss npn13G2 Nx=1
XQshp qn qp shold vss npn13G2 Nx=1
XQshn qp qn shold vss npn13G2 Nx=1
XQscs ssam ckp stail vss npn13G2 Nx=1
XQsch shold ckn stail vss npn13G2 Nx=1
XQst stail vbt est vss npn13G2 Nx=2
XRst est vss vss rppd w=2u l=0.5u

* wire loads, preamp to master, master to slave, output to the next stage
Cprep prep vss 5f
Cpren pren vss 5f
Cmp mp vss 3f
Cmn mn vss 3f
Cqp qp vss 5f
Cqn qn vss 5f

.ends cml_comp
