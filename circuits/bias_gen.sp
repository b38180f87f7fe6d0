* bias_gen: tail bias line vbt for every CML block
.subckt bias_gen vbt vcc vss

* reference branch, 0.5 mA at typical
* about 0.77 V across this resistor at typical, so the unit current moves with vcc and Vbe
XRtop vcc ref vss rppd w=1u l=5.5u
* 1 kohm drops 0.5 V to hold the reference Vce near 1.1 V
XRcol ref refc vss rppd w=1u l=3.6u
XQref refc vbt eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=1u l=0.5u

* beta helper drives the line
* 1.2 kohm in the collector: about 0.2 mA of line current keeps Vce near 1.25 V (1.45 V at fast)
XRhelp vcc helpc vss rppd w=1u l=4.4u
XQhelp helpc ref vbt vss npn13G2 Nx=2
* the line sinks current too: hot tails with high Vcb push base current back out
XRpull vbt vss vss rppd w=0.5u l=20u

* line decoupling against clock kickback through tail Cbc
XCdec vbt vss cap_cmim w=30u l=30u

.ends bias_gen
