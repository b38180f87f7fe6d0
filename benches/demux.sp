* demux: divider chain, 1:4 demux and CMOS converters at 8 Gb/s

* data phase: 21 ps puts every data transition about 62 ps (a quarter ck4 period)
* ahead of the next ck4 edge at typical, the bench prints it as data_lead_ps
.param tdata=21p

* supplies, split by block for the currents
Vccbias vccbias 0 {vcc}
Vccdiv vccdiv 0 {vcc}
Vccdmx vccdmx 0 {vcc}
Vccload vccload 0 {vcc}
Vcccv vcccv 0 {vcc}
Vddcv vddcv 0 {vdd}
Xbias vbt vccbias 0 bias_gen

* 8 GHz clock at clock level through 50 ohm
Vck8p ck8srcp 0 PULSE({vcc-1.125} {vcc-0.875} 50p 20p 20p 42.5p 125p)
Vck8n ck8srcn 0 PULSE({vcc-0.875} {vcc-1.125} 50p 20p 20p 42.5p 125p)
Rck8p ck8srcp ck8p 50
Rck8n ck8srcn ck8n 50

* divider chain, the second one on the inverse of ck4
Xdiv4 ck8p ck8n ck4p ck4n mon4p mon4n vbt vccdiv 0 cml_div2
Xdiv2 ck4n ck4p ck2p ck2n mon2p mon2n vbt vccdiv 0 cml_div2

* divider outputs to the three demuxes of the lane
Cck4p ck4p 0 20f
Cck4n ck4n 0 20f
Cck2p ck2p 0 20f
Cck2n ck2n 0 20f

* 8 Gb/s PRBS7 at data level, 125 ps bits, 20 ps edges
Vdcm dcm 0 {vcc-0.125}
Vdp dsrcp dcm PWL(
+ 0 -0.125 740p -0.125 760p 0.125 865p 0.125 885p -0.125 1490p -0.125 1510p 0.125
+ 1740p 0.125 1760p -0.125 2240p -0.125 2260p 0.125 2365p 0.125 2385p -0.125
+ 2490p -0.125 2510p 0.125 2615p 0.125 2635p -0.125 2990p -0.125 3010p 0.125
+ 3490p 0.125 3510p -0.125 3740p -0.125 3760p 0.125 3865p 0.125 3885p -0.125
+ 4240p -0.125 4260p 0.125 4365p 0.125 4385p -0.125 4490p -0.125 4510p 0.125
+ 4740p 0.125 4760p -0.125 4990p -0.125 5010p 0.125 5365p 0.125 5385p -0.125
+ 5490p -0.125 5510p 0.125 5615p 0.125 5635p -0.125 5740p -0.125 5760p 0.125
+ 5865p 0.125 5885p -0.125 6115p -0.125 6135p 0.125 6740p 0.125 6760p -0.125
+ 6865p -0.125 6885p 0.125 6990p 0.125 7010p -0.125 7490p -0.125 7510p 0.125
+ 7865p 0.125 7885p -0.125 8240p -0.125 8260p 0.125 8365p 0.125 8385p -0.125
+ 8615p -0.125 8635p 0.125 8740p 0.125 8760p -0.125 8990p -0.125 9010p 0.125
+ 9240p 0.125 9260p -0.125 9365p -0.125 9385p 0.125 9615p 0.125 9635p -0.125
+ 9740p -0.125 9760p 0.125 9865p 0.125 9885p -0.125 9990p -0.125 10010p 0.125
+ 10240p 0.125 10260p -0.125 10365p -0.125 10385p 0.125 10865p 0.125 10885p -0.125
+ 10990p -0.125 11010p 0.125 11240p 0.125 11260p -0.125 11615p -0.125 11635p 0.125
+ 11865p 0.125 11885p -0.125 11990p -0.125 12010p 0.125 12115p 0.125 12135p -0.125
+ 12365p -0.125 12385p 0.125 12490p 0.125 12510p -0.125 12615p -0.125 12635p 0.125
+ 12990p 0.125 13010p -0.125 13115p -0.125 13135p 0.125 13490p 0.125 13510p -0.125
+ 13740p -0.125 13760p 0.125 13990p 0.125 14010p -0.125 14240p -0.125 14260p 0.125
+ 14365p 0.125 14385p -0.125 14490p -0.125 14510p 0.125 14615p 0.125 14635p -0.125
+ 14740p -0.125 14760p 0.125 14865p 0.125 14885p -0.125 14990p -0.125 15010p 0.125
+ 15865p 0.125 15885p -0.125 16615p -0.125 16635p 0.125 16740p 0.125 16760p -0.125
+ 17365p -0.125 17385p 0.125 17615p 0.125 17635p -0.125 18115p -0.125 18135p 0.125
+ 18240p 0.125 18260p -0.125 18365p -0.125 18385p 0.125 18490p 0.125 18510p -0.125
+ 18865p -0.125 18885p 0.125 19365p 0.125 19385p -0.125 19615p -0.125 19635p 0.125
+ 19740p 0.125 19760p -0.125 20115p -0.125 20135p 0.125 20240p 0.125 20260p -0.125
+ 20365p -0.125 20385p 0.125 20615p 0.125 20635p -0.125 20865p -0.125 20885p 0.125
+ 21240p 0.125 21260p -0.125 21365p -0.125 21385p 0.125 21490p 0.125 21510p -0.125
+ 21615p -0.125 21635p 0.125 21740p 0.125 21760p -0.125
+ ) td={tdata}
Vdn dcm dsrcn PWL(
+ 0 -0.125 740p -0.125 760p 0.125 865p 0.125 885p -0.125 1490p -0.125 1510p 0.125
+ 1740p 0.125 1760p -0.125 2240p -0.125 2260p 0.125 2365p 0.125 2385p -0.125
+ 2490p -0.125 2510p 0.125 2615p 0.125 2635p -0.125 2990p -0.125 3010p 0.125
+ 3490p 0.125 3510p -0.125 3740p -0.125 3760p 0.125 3865p 0.125 3885p -0.125
+ 4240p -0.125 4260p 0.125 4365p 0.125 4385p -0.125 4490p -0.125 4510p 0.125
+ 4740p 0.125 4760p -0.125 4990p -0.125 5010p 0.125 5365p 0.125 5385p -0.125
+ 5490p -0.125 5510p 0.125 5615p 0.125 5635p -0.125 5740p -0.125 5760p 0.125
+ 5865p 0.125 5885p -0.125 6115p -0.125 6135p 0.125 6740p 0.125 6760p -0.125
+ 6865p -0.125 6885p 0.125 6990p 0.125 7010p -0.125 7490p -0.125 7510p 0.125
+ 7865p 0.125 7885p -0.125 8240p -0.125 8260p 0.125 8365p 0.125 8385p -0.125
+ 8615p -0.125 8635p 0.125 8740p 0.125 8760p -0.125 8990p -0.125 9010p 0.125
+ 9240p 0.125 9260p -0.125 9365p -0.125 9385p 0.125 9615p 0.125 9635p -0.125
+ 9740p -0.125 9760p 0.125 9865p 0.125 9885p -0.125 9990p -0.125 10010p 0.125
+ 10240p 0.125 10260p -0.125 10365p -0.125 10385p 0.125 10865p 0.125 10885p -0.125
+ 10990p -0.125 11010p 0.125 11240p 0.125 11260p -0.125 11615p -0.125 11635p 0.125
+ 11865p 0.125 11885p -0.125 11990p -0.125 12010p 0.125 12115p 0.125 12135p -0.125
+ 12365p -0.125 12385p 0.125 12490p 0.125 12510p -0.125 12615p -0.125 12635p 0.125
+ 12990p 0.125 13010p -0.125 13115p -0.125 13135p 0.125 13490p 0.125 13510p -0.125
+ 13740p -0.125 13760p 0.125 13990p 0.125 14010p -0.125 14240p -0.125 14260p 0.125
+ 14365p 0.125 14385p -0.125 14490p -0.125 14510p 0.125 14615p 0.125 14635p -0.125
+ 14740p -0.125 14760p 0.125 14865p 0.125 14885p -0.125 14990p -0.125 15010p 0.125
+ 15865p 0.125 15885p -0.125 16615p -0.125 16635p 0.125 16740p 0.125 16760p -0.125
+ 17365p -0.125 17385p 0.125 17615p 0.125 17635p -0.125 18115p -0.125 18135p 0.125
+ 18240p 0.125 18260p -0.125 18365p -0.125 18385p 0.125 18490p 0.125 18510p -0.125
+ 18865p -0.125 18885p 0.125 19365p 0.125 19385p -0.125 19615p -0.125 19635p 0.125
+ 19740p 0.125 19760p -0.125 20115p -0.125 20135p 0.125 20240p 0.125 20260p -0.125
+ 20365p -0.125 20385p 0.125 20615p 0.125 20635p -0.125 20865p -0.125 20885p 0.125
+ 21240p 0.125 21260p -0.125 21365p -0.125 21385p 0.125 21490p 0.125 21510p -0.125
+ 21615p -0.125 21635p 0.125 21740p 0.125 21760p -0.125
+ ) td={tdata}
Rdp dsrcp dp 50
Rdn dsrcn dn 50

* demux under test
Xdmx dp dn ck4p ck4n ck2p ck2n q0p q0n q1p q1n q2p q2n q3p q3n vbt vccdmx 0 demux_1to4

* the other two demuxes of the lane load the clocks, each on its own 50 ohm
Rl1p dsrcp dl1p 50
Rl1n dsrcn dl1n 50
Rl2p dsrcp dl2p 50
Rl2n dsrcn dl2n 50
Xload1 dl1p dl1n ck4p ck4n ck2p ck2n l10p l10n l11p l11n l12p l12n l13p l13n vbt vccload 0 demux_1to4
Xload2 dl2p dl2n ck4p ck4n ck2p ck2n l20p l20n l21p l21n l22p l22n l23p l23n vbt vccload 0 demux_1to4

* converters, four data bits and the 2 GHz clock
Xcv0 q0p q0n o0 vbt vddcv vcccv 0 cml2cmos
Xcv1 q1p q1n o1 vbt vddcv vcccv 0 cml2cmos
Xcv2 q2p q2n o2 vbt vddcv vcccv 0 cml2cmos
Xcv3 q3p q3n o3 vbt vddcv vcccv 0 cml2cmos
Xcvck mon2p mon2n ock vbt vddcv vcccv 0 cml2cmos

* flop input and wire on each converter output
Cflop0 o0 0 10f
Cflop1 o1 0 10f
Cflop2 o2 0 10f
Cflop3 o3 0 10f
Cflopck ock 0 10f

.control
set num_threads=1
save v(vddcv) v(vcccv) v(ck4p) v(ck4n) v(ck2p) v(ck2n) v(dp) v(dn) v(o0) v(o1) v(o2) v(o3) v(ock) v(q0p) v(q0n) v(mon2p) v(mon2n) vddcv#branch vcccv#branch vccdiv#branch vccdmx#branch vccbias#branch
tran 1p 21.5n 0 4p

* supply currents over whole words
meas tran i_div avg vccdiv#branch from=5n to=21n
meas tran i_demux avg vccdmx#branch from=5n to=21n
meas tran i_cv_vcc avg vcccv#branch from=5n to=21n
meas tran i_cv_vdd avg vddcv#branch from=5n to=21n
let vccv = v(vcccv)[0]
let vddv = v(vddcv)[0]
let div_ma = -i_div * 1000 / 2
let demux_ma = -i_demux * 1000
let cml2cmos_mw = -(i_cv_vcc * vccv + i_cv_vdd * vddv) * 1000 / 5
echo "div_ma = $&div_ma"
echo "demux_ma = $&demux_ma"
echo "cml2cmos_mw = $&cml2cmos_mw"

* data phase: time from a data transition to the next ck4 edge
meas tran t_data when v(dp)=v(dn) cross=40
meas tran t_ck4 when v(ck4p)=v(ck4n) cross=1 from=$&t_data
let lead_ps = (t_ck4 - t_data) * 1e12
echo "data_lead_ps = $&lead_ps"

* CMOS clock edges and duty cycle
let half = vddv / 2
let low = vddv * 0.1
let high = vddv * 0.9
meas tran ck_rise when v(ock)=$&half rise=1 from=10n
meas tran ck_fall when v(ock)=$&half fall=1 from=$&ck_rise
meas tran ck_next when v(ock)=$&half rise=1 from=$&ck_fall
let duty_pct = 100 * (ck_fall - ck_rise) / (ck_next - ck_rise)
echo "ck_duty_pct = $&duty_pct"
meas tran ck_rise_time trig v(ock) val=$&low rise=1 from=10n targ v(ock) val=$&high rise=1 from=10n
meas tran ck_fall_time trig v(ock) val=$&high fall=1 from=10n targ v(ock) val=$&low fall=1 from=10n
meas tran q0_rise_time trig v(o0) val=$&low rise=1 from=10n targ v(o0) val=$&high rise=1 from=10n
meas tran q0_fall_time trig v(o0) val=$&high fall=1 from=10n targ v(o0) val=$&low fall=1 from=10n
let ck_rise_ps = ck_rise_time * 1e12
let ck_fall_ps = ck_fall_time * 1e12
let q0_rise_ps = q0_rise_time * 1e12
let q0_fall_ps = q0_fall_time * 1e12
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "q0_rise_ps = $&q0_rise_ps"
echo "q0_fall_ps = $&q0_fall_ps"

* where the CMOS data moves within the CMOS clock period
meas tran q0_move when v(o0)=$&half cross=1 from=10n
let search_from = q0_move - 400e-12
meas tran ck_before when v(ock)=$&half rise=1 from=$&search_from
let q0_after_ck_ps = (q0_move - ck_before) * 1e12
echo "q0_after_ck_ps = $&q0_after_ck_ps"

* sample every word on the CMOS clock falling edge, mid-window
* linearize opens a new plot, so the scalars cross over as shell variables
meas tran first_fall when v(ock)=$&half fall=1 from=4n
set first = "$&first_fall"
set threshold = "$&half"
linearize v(o0) v(o1) v(o2) v(o3)
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0
let step = time[1] - time[0]
let words = 34
let got = vector(4 * words)
let k = 0
while k < words
  let index = floor(($first + k * 500e-12) / step + 0.5)
  let got[4 * k] = v(o0)[index] gt $threshold
  let got[4 * k + 1] = v(o1)[index] gt $threshold
  let got[4 * k + 2] = v(o2)[index] gt $threshold
  let got[4 * k + 3] = v(o3)[index] gt $threshold
  let k = k + 1
end

* best alignment against the sent bits, any latency and bit slip
let span = 4 * words
let best = span
let offset = 0
while offset + span <= length(sent)
  let last = offset + span - 1
  let wrong = mean(abs(got - sent[$&offset,$&last])) * span
  if wrong < best
    let best = wrong
    let best_offset = offset
  end
  let offset = offset + 1
end
echo "bits = $&span"
echo "bit_errors = $&best"
echo "bit_offset = $&best_offset"
.endc

.end
