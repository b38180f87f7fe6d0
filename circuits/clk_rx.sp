* clk_rx: terminated 8 GHz clock receiver with a CML buffer to data level
.subckt clk_rx ckp ckn outp outn vbt vcc vss

* 50 ohm termination per side to an internal common mode
XRtp ckp cm vss rppd w=4u l=0.5u
XRtn ckn cm vss rppd w=4u l=0.5u

* common mode at vcc - 0.25 V, 0.2 mA
* the source sees 25 ohm of common-mode load, so the divider only sets the level
XRcmtop vcc cm vss rppd w=0.5u l=2u
XRcmbot cm vss vss rppd w=0.5u l=20u
XCcm vcc cm cap_cmim w=20u l=20u

* buffer pair, 4 mA, Nx=2 for peak fT at 2 mA a device
XQp outn ckp tail vss npn13G2 Nx=2
XQn outp ckn tail vss npn13G2 Nx=2

* 62 ohm loads for 0.25 V at 4 mA
XRlp vcc outp vss rppd w=4u l=0.7u
XRln vcc outn vss rppd w=4u l=0.7u

* tail on vbt, n = 8
* 88 ohm in the collector drops 0.35 V, so Vce stays below 1.5 V at the fast corner
XRdeg tail tailc vss rppd w=4u l=1.1u
XQtail tailc vbt taile vss npn13G2 Nx=8
XRtail taile vss vss rppd w=8u l=0.5u

* wire to the three interpolators
Cwire_outp outp vss 60f
Cwire_outn outn vss 60f

.ends clk_rx
