* rx_slice: pad to CMOS lanes, one receiver slice
.subckt rx_slice padp padn ckip ckin ckqp ckqn cal err_late calvh calvl dfe_open dfe_pick
+ ctle0 ctle1 ctle2 ctle3 h1c0 h1c1 h1c2 h1c3 vhc0 vhc1 vhc2 vhc3 vlc0 vlc1 vlc2 vlc3
+ pie0 pie1 pie2 pie3 pil0 pil1 pil2 pil3
+ dep_t0 dep_t1 dep_t2 dep_t3 dep_t4 dem_t0 dem_t1 dem_t2 dem_t3 dem_t4
+ dop_t0 dop_t1 dop_t2 dop_t3 dop_t4 dom_t0 dom_t1 dom_t2 dom_t3 dom_t4
+ mhe_t0 mhe_t1 mhe_t2 mhe_t3 mhe_t4 mle_t0 mle_t1 mle_t2 mle_t3 mle_t4
+ mhl_t0 mhl_t1 mhl_t2 mhl_t3 mhl_t4 mll_t0 mll_t1 mll_t2 mll_t3 mll_t4
+ de0 de1 de2 de3 do0 do1 do2 do3 er0 er1 er2 er3 ck2o
+ vcc vdd vss

* bias
Xbias vbt vcc vss bias_gen

* static code levels for sg13_hv switches
Xlcal cal calh calhb vdd vcc vss lshift
Xlcvh calvh cvhh cvhhb vdd vcc vss lshift
Xlcvl calvl cvlh cvlhb vdd vcc vss lshift
Xlb0 ctle0 b0h b0hb vdd vcc vss lshift
Xlb1 ctle1 b1h b1hb vdd vcc vss lshift
Xlb2 ctle2 b2h b2hb vdd vcc vss lshift
Xlb3 ctle3 b3h b3hb vdd vcc vss lshift
Xlsel err_late selh selhb vdd vcc vss lshift

* pads and CTLE
Xterm padp padn calh vcc vss rx_term
Xctle1 padp padn midp midn b0h b1h b2h b3h vbt vcc vss ctle_stage
Xctle2 midp midn dinp dinn b0h b1h b2h b3h vbt vcc vss ctle_stage
* CTLE output to eight comparator inputs, about 150 um each way
Cwire_dinp dinp vss 40f
Cwire_dinn dinn vss 40f

* references
Xlh10 h1c0 h1c0h h1c0hb vdd vcc vss lshift
Xlh11 h1c1 h1c1h h1c1hb vdd vcc vss lshift
Xlh12 h1c2 h1c2h h1c2hb vdd vcc vss lshift
Xlh13 h1c3 h1c3h h1c3hb vdd vcc vss lshift
Xdac_h1 h1c0 h1c1 h1c2 h1c3 h1c0h h1c0hb h1c1h h1c1hb h1c2h h1c2hb h1c3h h1c3hb calh calhb cal h1p h1n vbt vcc vss ref_dac
Xlvh0 vhc0 vhc0h vhc0hb vdd vcc vss lshift
Xlvh1 vhc1 vhc1h vhc1hb vdd vcc vss lshift
Xlvh2 vhc2 vhc2h vhc2hb vdd vcc vss lshift
Xlvh3 vhc3 vhc3h vhc3hb vdd vcc vss lshift
Xdac_vh vhc0 vhc1 vhc2 vhc3 vhc0h vhc0hb vhc1h vhc1hb vhc2h vhc2hb vhc3h vhc3hb cvhh cvhhb calvh vhp vhn vbt vcc vss ref_dac
Xlvl0 vlc0 vlc0h vlc0hb vdd vcc vss lshift
Xlvl1 vlc1 vlc1h vlc1hb vdd vcc vss lshift
Xlvl2 vlc2 vlc2h vlc2hb vdd vcc vss lshift
Xlvl3 vlc3 vlc3h vlc3hb vdd vcc vss lshift
Xdac_vl vlc0 vlc1 vlc2 vlc3 vlc0h vlc0hb vlc1h vlc1hb vlc2h vlc2hb vlc3h vlc3hb cvlh cvlhb calvl vlp vln vbt vcc vss ref_dac

* clocks
Xclk_i ckip ckin ip in vbt vcc vss clk_rx
Xclk_q ckqp ckqn qp qn vbt vcc vss clk_rx
Xpi_dfe ip in qp qn vss vss vss vss ckdp ckdn vbt vdd vcc vss pi_dfe
Xpi_early qn qp ip in pie0 pie1 pie2 pie3 ckep cken vbt vdd vcc vss pi_early
Xpi_late ip in qp qn pil0 pil1 pil2 pil3 cklp ckln vbt vdd vcc vss pi_late
* clock wire, 20 fF a destination: 8 on ckd, 3 on cke and ckl
Cwire_ckdp ckdp vss 160f
Cwire_ckdn ckdn vss 160f
Cwire_ckep ckep vss 60f
Cwire_cken cken vss 60f
Cwire_cklp cklp vss 60f
Cwire_ckln ckln vss 60f
* monitor clocks carry the DFE clock's load, so pure I lands with the DFE edge
XCbal_ep ckep vss cap_cmim w=10.1u l=10.1u
XCbal_en cken vss cap_cmim w=10.1u l=10.1u
XCbal_lp cklp vss cap_cmim w=10.1u l=10.1u
XCbal_ln ckln vss cap_cmim w=10.1u l=10.1u

* DFE select override
Xlopen dfe_open openh openhb vdd vcc vss lshift
Xlpick dfe_pick pickh pickhb vdd vcc vss lshift
* forcea is pulled up only with dfe_open set and dfe_pick clear, forceb with both set
* Series hv pmos make the AND, so nothing draws current in mission mode and the bases sit at vss.
* 8 um switches keep the chain near 2 kohm, and 2.5 kohm over 30 kohm then puts an active
* force base near 0.85 vcc.
XMforce_ao forceat openhb vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1
XMforce_ap forceas pickh forceat vcc sg13_hv_pmos w=8u l=0.45u ng=1
XRforce_at forceas forcea vss rppd w=1u l=9.75u
XRforce_ab forcea vss vss rppd w=0.5u l=58.5u
XMforce_bo forcebt openhb vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1
XMforce_bp forcebs pickhb forcebt vcc sg13_hv_pmos w=8u l=0.45u ng=1
XRforce_bt forcebs forceb vss rppd w=1u l=9.75u
XRforce_bb forceb vss vss rppd w=0.5u l=58.5u
* wire to both DFE muxes
Cwire_forcea forcea vss 10f
Cwire_forceb forceb vss 10f

* DFE, even path on ckd rising
Xdep dinp dinn h1p h1n ckdp ckdn qepp qepn dep_t0 dep_t1 dep_t2 dep_t3 dep_t4 vbt vdd vcc vss cml_comp
Xdem dinp dinn h1n h1p ckdp ckdn qemp qemn dem_t0 dem_t1 dem_t2 dem_t3 dem_t4 vbt vdd vcc vss cml_comp
Xmux_e qepp qepn qemp qemn lop lon yep yen forcea forceb vbt vcc vss cml_mux
Xlat_e yep yen ckdp ckdn lep len vbt vcc vss cml_latch

* DFE, odd path on ckd falling
Xdop dinp dinn h1p h1n ckdn ckdp qopp qopn dop_t0 dop_t1 dop_t2 dop_t3 dop_t4 vbt vdd vcc vss cml_comp
Xdom dinp dinn h1n h1p ckdn ckdp qomp qomn dom_t0 dom_t1 dom_t2 dom_t3 dom_t4 vbt vdd vcc vss cml_comp
Xmux_o qopp qopn qomp qomn lep len yop yon forcea forceb vbt vcc vss cml_mux
Xlat_o yop yon ckdn ckdp lop lon vbt vcc vss cml_latch
* odd decisions move onto the even timing before the demux
Xlat_r lop lon ckdp ckdn rop ron vbt vcc vss cml_latch

* monitor, even bits only
Xmhe dinp dinn vhp vhn ckep cken hep hen mhe_t0 mhe_t1 mhe_t2 mhe_t3 mhe_t4 vbt vdd vcc vss cml_comp
Xmle dinp dinn vlp vln ckep cken mlowp mlown mle_t0 mle_t1 mle_t2 mle_t3 mle_t4 vbt vdd vcc vss cml_comp
Xmhl dinp dinn vhp vhn cklp ckln hlp hln mhl_t0 mhl_t1 mhl_t2 mhl_t3 mhl_t4 vbt vdd vcc vss cml_comp
Xmll dinp dinn vlp vln cklp ckln llp lln mll_t0 mll_t1 mll_t2 mll_t3 mll_t4 vbt vdd vcc vss cml_comp
Xxor_e hep hen mlowp mlown ckep cken eep een vbt vcc vss err_xor
Xxor_l hlp hln llp lln cklp ckln elp eln vbt vcc vss err_xor
* static select at data level: vcc or vcc - 0.25 V from the shifted bit
* About 19 kohm a side, so lshift's 1 um output nmos pulls selh within 0.3 V of vss at slow.
* At 4.5 kohm it sat at 1.28 V there and left 0.12 V of select.
XRsel_p vcc selp vss rppd w=0.5u l=4u
XRsel_pd selp selh vss rppd w=0.5u l=32u
XRsel_n vcc seln vss rppd w=0.5u l=4u
XRsel_nd seln selhb vss rppd w=0.5u l=32u
Xmux_err elp eln eep een selp seln emp emn vss vss vbt vcc vss cml_mux

* divider chain, clocked off the falling DFE edge so ck4 lands mid-window
Xdiv4 ckdn ckdp ck4p ck4n m4p m4n vbt vcc vss cml_div2
Xdiv2 ck4n ck4p ck2p ck2n m2p m2n vbt vcc vss cml_div2

* demultiplexers
Xdmx_e lep len ck4p ck4n ck2p ck2n qe0p qe0n qe1p qe1n qe2p qe2n qe3p qe3n vbt vcc vss demux_1to4
Xdmx_o rop ron ck4p ck4n ck2p ck2n qo0p qo0n qo1p qo1n qo2p qo2n qo3p qo3n vbt vcc vss demux_1to4
Xdmx_r emp emn ck4p ck4n ck2p ck2n qr0p qr0n qr1p qr1n qr2p qr2n qr3p qr3n vbt vcc vss demux_1to4

* CMOS lanes
Xcv_de0 qe0p qe0n de0 vbt vdd vcc vss cml2cmos
Xcv_de1 qe1p qe1n de1 vbt vdd vcc vss cml2cmos
Xcv_de2 qe2p qe2n de2 vbt vdd vcc vss cml2cmos
Xcv_de3 qe3p qe3n de3 vbt vdd vcc vss cml2cmos
Xcv_do0 qo0p qo0n do0 vbt vdd vcc vss cml2cmos
Xcv_do1 qo1p qo1n do1 vbt vdd vcc vss cml2cmos
Xcv_do2 qo2p qo2n do2 vbt vdd vcc vss cml2cmos
Xcv_do3 qo3p qo3n do3 vbt vdd vcc vss cml2cmos
Xcv_er0 qr0p qr0n er0 vbt vdd vcc vss cml2cmos
Xcv_er1 qr1p qr1n er1 vbt vdd vcc vss cml2cmos
Xcv_er2 qr2p qr2n er2 vbt vdd vcc vss cml2cmos
Xcv_er3 qr3p qr3n er3 vbt vdd vcc vss cml2cmos
Xcv_ck2 m2p m2n ck2o vbt vdd vcc vss cml2cmos

.ends rx_slice
