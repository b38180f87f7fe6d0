* lshift: static 1.2 V to 2.5 V level shifter for code bits
.subckt lshift a y yb vdd vcc vss

* input inverter on vdd, minimum sizes
XMpi ab a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMni ab a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* pull-downs see only 1.2 V of gate drive, so they are kept wider than the latch pull-ups
XMna yb a vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1
XMnb y ab vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1

* weak cross-coupled pull-ups, long so the pull-downs win at ss and low vdd
XMpa yb y vcc vcc sg13_hv_pmos w=0.3u l=1.0u ng=1
XMpb y yb vcc vcc sg13_hv_pmos w=0.3u l=1.0u ng=1

.ends lshift
