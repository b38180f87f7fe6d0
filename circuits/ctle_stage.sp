* ctle_stage: degenerated HBT pair with a switched boost and gain bank
.subckt ctle_stage inp inn outp outn b0 b1 b2 b3 vbt vcc vss

* loads, 67 ohm for a 0.2 V drop at 3 mA
XRlp vcc outp vss rppd w=4u l=0.77u
XRln vcc outn vss rppd w=4u l=0.77u

* input pair, Nx=2 a side sits near peak fT at 3 mA
* Each side is two Nx=1 devices, because the kit draws area mismatch per device whatever its Nx.
* The response matches one Nx=2 within 0.05 dB, and the pair's share of the offset falls by root 2.
XQpa outn inp ep vss npn13G2 Nx=1
XQpb outn inp ep vss npn13G2 Nx=1
XQna outp inn en vss npn13G2 Nx=1
XQnb outp inn en vss npn13G2 Nx=1

* degeneration, 125 ohm sets about -2.5 dB a stage at code 0
XRdeg ep en vss rppd w=2u l=0.7u

* split tails, 3 mA each from vbt
* 100 ohm in series with each tail drops 0.3 V, so the tails stay below 1.5 V at fast
XRsp ep tcp vss rppd w=4u l=1.28u
XRsn en tcn vss rppd w=4u l=1.28u
* six Nx=1 devices a tail, for the same reason as the pair: a tail mismatch flows through the degeneration
XQtp1 tcp vbt tep vss npn13G2 Nx=1
XQtp2 tcp vbt tep vss npn13G2 Nx=1
XQtp3 tcp vbt tep vss npn13G2 Nx=1
XQtp4 tcp vbt tep vss npn13G2 Nx=1
XQtp5 tcp vbt tep vss npn13G2 Nx=1
XQtp6 tcp vbt tep vss npn13G2 Nx=1
XQtn1 tcn vbt ten vss npn13G2 Nx=1
XQtn2 tcn vbt ten vss npn13G2 Nx=1
XQtn3 tcn vbt ten vss npn13G2 Nx=1
XQtn4 tcn vbt ten vss npn13G2 Nx=1
XQtn5 tcn vbt ten vss npn13G2 Nx=1
XQtn6 tcn vbt ten vss npn13G2 Nx=1
XRtp tep vss vss rppd w=6u l=0.5u
XRtn ten vss vss rppd w=6u l=0.5u

* fixed boost of 112 fF per side, which flattens code 0 against the output pole
XCfp ep vss cap_cmim w=5u l=15u
XCfn en vss cap_cmim w=5u l=15u

* boost bank, binary-weighted caps from each emitter to ground (unit 37.5 fF)
* Switch width follows the cap, so every bit has the same RC, and that RC puts the
* peak near 13 GHz. An open switch leaves its node floating near 0 V.
XC0p ep x0p cap_cmim w=5u l=5u
XC0n en x0n cap_cmim w=5u l=5u
XM0p x0p b0 vss vss sg13_hv_nmos w=6u l=0.45u ng=1
XM0n x0n b0 vss vss sg13_hv_nmos w=6u l=0.45u ng=1

XC1p ep x1p cap_cmim w=5u l=10u
XC1n en x1n cap_cmim w=5u l=10u
XM1p x1p b1 vss vss sg13_hv_nmos w=12u l=0.45u ng=2
XM1n x1n b1 vss vss sg13_hv_nmos w=12u l=0.45u ng=2

XC2p ep x2p cap_cmim w=10u l=10u
XC2n en x2n cap_cmim w=10u l=10u
XM2p x2p b2 vss vss sg13_hv_nmos w=24u l=0.45u ng=4
XM2n x2n b2 vss vss sg13_hv_nmos w=24u l=0.45u ng=4

XC3p ep x3p cap_cmim w=10u l=20u
XC3n en x3n cap_cmim w=10u l=20u
XM3p x3p b3 vss vss sg13_hv_nmos w=48u l=0.45u ng=8
XM3n x3n b3 vss vss sg13_hv_nmos w=48u l=0.45u ng=8

* bit complements for the load switches, static, minimum size
XMi0n c0 b0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMi0p c0 b0 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
XMi1n c1 b1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMi1p c1 b1 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
XMi2n c2 b2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMi2p c2 b2 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
XMi3n c3 b3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMi3p c3 b3 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1

* gain bank across the outputs
* Boost from the caps alone raises the main cursor by about 4 dB from code 0 to 15, so each bit
* also loads the outputs and takes that back. The switch sits at the output common mode between two
* resistor halves, where it carries no differential swing. Unit branch about 7.2 kohm with the switch.
XRk0p outp k0p vss rppd w=1u l=11u
XMk0 k0p c0 k0n vcc sg13_hv_pmos w=5u l=0.45u ng=1
XRk0n k0n outn vss rppd w=1u l=11u

XRk1p outp k1p vss rppd w=2u l=11u
XMk1 k1p c1 k1n vcc sg13_hv_pmos w=10u l=0.45u ng=2
XRk1n k1n outn vss rppd w=2u l=11u

XRk2p outp k2p vss rppd w=4u l=11u
XMk2 k2p c2 k2n vcc sg13_hv_pmos w=20u l=0.45u ng=4
XRk2n k2n outn vss rppd w=4u l=11u

XRk3p outp k3p vss rppd w=8u l=11u
XMk3 k3p c3 k3n vcc sg13_hv_pmos w=40u l=0.45u ng=8
XRk3n k3n outn vss rppd w=8u l=11u

.ends ctle_stage
