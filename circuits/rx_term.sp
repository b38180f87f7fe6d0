* rx_term: 50 ohm input termination, pad capacitance and calibration short
.subckt rx_term padp padn cal vcc vss

* 50 ohm per side to the on-chip common mode
XRtp padp cm vss rppd w=4u l=0.5u
XRtn padn cm vss rppd w=4u l=0.5u

* common mode at 0.9 vcc (2.25 V), close to the CTLE output level, about 0.25 mA
* A lower level would let the first CTLE pair exceed 1.5 V of Vce on long runs.
XRcmt vcc cm vss rppd w=1u l=3.62u
XRcmb cm vss vss rppd w=1u l=34.7u
XCcm cm vss cap_cmim w=26u l=26u

* ESD, the kit's 2 kV diodes to vcc and vss
XDpu vcc padp vss diodevdd_2kv
XDpd vcc padp vss diodevss_2kv
XDnu vcc padn vss diodevdd_2kv
XDnd vcc padn vss diodevss_2kv

* top-up to 200 fF per pad, on top of about 50 fF of ESD and 110 fF of the calibration switch
XCpp padp vss cap_cmim w=5.2u l=5.2u
XCpn padn vss cap_cmim w=5.2u l=5.2u

* calibration short
* An NMOS would be off at this common mode, so the short is an sg13_hv PMOS driven by the
* complement of cal. Its n-well sits on the common-mode node to take out the body effect.
XMci calb cal vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMcp calb cal vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
* 300 um gives about 23 ohm at typical and uses most of the pad capacitance budget
XMsw padp calb padn cm sg13_hv_pmos w=300u l=0.45u ng=60

.ends rx_term
