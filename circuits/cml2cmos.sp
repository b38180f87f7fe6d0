* cml2cmos: data-level CML to 1.2 V CMOS, followers and a level shift into two NMOS pairs

.subckt cml2cmos inp inn out vbt vdd vcc vss

* followers, then a 0.6 V drop in rppd carried by an 80 uA sink on vbt
* the drop follows the sink current, so the gate common mode stays near 0.95 V
* at every corner and none of the 0.27 V swing is lost
XQfp vcc inp fp vss npn13G2 Nx=1
XQfn vcc inn fn vss npn13G2 Nx=1
XRshp fp gp vss rppd w=0.5u l=14.3u
XRshn fn gn vss rppd w=0.5u l=14.3u
XQsp gp vbt esp vss npn13G2 Nx=1
XQsn gn vbt esn vss npn13G2 Nx=1
XResp esp vss vss rppd w=0.5u l=3.4u
XResn esn vss vss rppd w=0.5u l=3.4u

* 25 uA reference from vbt, turned around twice to reach the NMOS tails
* the emitter resistor drops about 0.16 V here because Vbe is lower at 25 uA
XQref pbias vbt eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=0.5u l=12.6u
XMpref pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.2u
XMpmir nbias pbias vdd vdd sg13_lv_pmos w=2u l=0.2u
XMnref nbias nbias vss vss sg13_lv_nmos w=1u l=0.5u

* first stage, 100 uA into 4 kohm loads, so each side swings from vdd down to vdd - 0.4 V
* one stage alone did not switch fully at the slow and cold corners
XMt1 tail1 nbias vss vss sg13_lv_nmos w=4u l=0.5u
XM1p yn gp tail1 vss sg13_lv_nmos w=2u l=0.13u
XM1n yp gn tail1 vss sg13_lv_nmos w=2u l=0.13u
XRlp vdd yp vss rppd w=0.5u l=7.5u
XRln vdd yn vss rppd w=0.5u l=7.5u

* second stage, 150 uA with mirror load, x rises when inp is above inn
XMt2 tail2 nbias vss vss sg13_lv_nmos w=6u l=0.5u
XMinp mir yp tail2 vss sg13_lv_nmos w=4u l=0.13u
XMinn x yn tail2 vss sg13_lv_nmos w=4u l=0.13u
XMload mir mir vdd vdd sg13_lv_pmos w=4u l=0.13u
XMout x mir vdd vdd sg13_lv_pmos w=4u l=0.13u

* two inverters, the second sized for about 10 fF
* the first PMOS width sets the duty cycle (50% at typical, 44 to 53% over the corners)
XMi1n xb x vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi1p xb x vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XMi2n out xb vss vss sg13_lv_nmos w=1u l=0.13u
XMi2p out xb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire between the stages
Cyp yp vss 1f
Cyn yn vss 1f
Cx x vss 2f

.ends cml2cmos
