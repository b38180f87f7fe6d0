* lshift: static 1.2 V to 2.5 V level shifter for code bits
.subckt lshift a y yb vdd vcc vss

* input inverter on vdd, minimum sizes
XMpi ab a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMni ab a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* pull-downs see only 1.2 V of gate drive, so they are kept wider than the latch pull-ups
XMna lyb a vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1
XMnb ly ab vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1

* weak cross-coupled pull-ups, long so the pull-downs win at ss and low vdd
XMpa lyb ly vcc vcc sg13_hv_pmos w=0.3u l=1.0u ng=1
XMpb ly lyb vcc vcc sg13_hv_pmos w=0.3u l=1.0u ng=1

* output inverters: the weak pull-ups alone take nanoseconds on the CTLE and DAC switch gates
XMpy y lyb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMny y lyb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMpyb yb ly vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMnyb yb ly vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends lshift
