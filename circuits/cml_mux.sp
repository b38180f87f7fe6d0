* cml_mux: 2:1 CML mux, select shifted to the lower pair by its own followers

.subckt cml_mux ap an bp bn sp sn yp yn forcea forceb vbt vcc vss

* 163 ohm loads for data level at 1.5 mA
XRp vcc yn vss rppd w=2u l=1u
XRn vcc yp vss rppd w=2u l=1u

* a and b pairs share the loads
XQap yn ap ea vss npn13G2 Nx=1
XQan yp an ea vss npn13G2 Nx=1
XQbp yn bp eb vss npn13G2 Nx=1
XQbn yp bn eb vss npn13G2 Nx=1

* select pair at clock level
XQsp ea selp tail vss npn13G2 Nx=1
XQsn eb seln tail vss npn13G2 Nx=1

* static override, in parallel with the select pair so nothing is added in series
* In mission mode both force bases sit at vss, so these devices are off and add only their
* junction capacitance to ea, eb and tail, which Nx=1 keeps smallest. A force base near 0.85 vcc
* is well above the highest select level, a Vbe below vcc, and takes the whole tail.
XQfa ea forcea tail vss npn13G2 Nx=1
XQfb eb forceb tail vss npn13G2 Nx=1

* 1.5 mA tail on vbt
XQt tail vbt etail vss npn13G2 Nx=3
XRt etail vss vss rppd w=3u l=0.5u

* select followers, 0.4 mA each
XQfp vcc sp selp vss npn13G2 Nx=1
XQfn vcc sn seln vss npn13G2 Nx=1

* 0.32 V in series with each follower tail keeps its Vce under 1.5 V at fast
XRsp selp colp vss rppd w=0.8u l=2.2u
XRsn seln coln vss rppd w=0.8u l=2.2u
XQtp colp vbt etp vss npn13G2 Nx=1
XQtn coln vbt etn vss npn13G2 Nx=1
XRtp etp vss vss rppd w=0.8u l=0.5u
XRtn etn vss vss rppd w=0.8u l=0.5u

* wire loads
Cselp selp vss 3f
Cseln seln vss 3f
Cyp yp vss 5f
Cyn yn vss 5f

.ends cml_mux
