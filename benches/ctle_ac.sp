* ctle_ac: pads to second CTLE stage, small-signal response at one boost code

.param code=0

* supplies and bias
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Xbias vbt vcc 0 bias_gen

* boost code, 1.2 V bits through 1 kohm and lshift to 2.5 V
Vb0 b0s 0 {vdd*(code-2*floor(code/2))}
Vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3s 0 {vdd*floor(code/8)}
XRb0 b0s b0l 0 rppd w=1u l=3.6u
XRb1 b1s b1l 0 rppd w=1u l=3.6u
XRb2 b2s b2l 0 rppd w=1u l=3.6u
XRb3 b3s b3l 0 rppd w=1u l=3.6u
Xls0 b0l b0 b0b vdd vcc 0 lshift
Xls1 b1l b1 b1b vdd vcc 0 lshift
Xls2 b2l b2 b2b vdd vcc 0 lshift
Xls3 b3l b3 b3b vdd vcc 0 lshift

* far end, floating so the pads keep their own common mode
Vsrc srcp srcn dc 0 ac 1
XRsp srcp padp 0 rppd w=4u l=0.5u
XRsn srcn padn 0 rppd w=4u l=0.5u

* calibration off
XRcal cal 0 0 rppd w=1u l=3.6u

Xterm padp padn cal vcc 0 rx_term
Xctle1 padp padn midp midn b0 b1 b2 b3 vbt vcc 0 ctle_stage
Xctle2 midp midn outp outn b0 b1 b2 b3 vbt vcc 0 ctle_stage

* wire between the stages
Cwire_midp midp 0 10f
Cwire_midn midn 0 10f

* eight comparator data inputs at 12 fF each (estimate) and 40 fF of wire
Ccomp_outp outp 0 96f
Ccomp_outn outn 0 96f
Cwire_outp outp 0 40f
Cwire_outn outn 0 40f

.control
set num_threads=1
op

let out_cm = (v(outp)+v(outn))/2
let mid_cm = (v(midp)+v(midn))/2
let pad_cm = (v(padp)+v(padn))/2
let vce_pair1 = max(v(midp),v(midn)) - min(v(xctle1.ep),v(xctle1.en))
let vce_pair2 = max(v(outp),v(outn)) - min(v(xctle2.ep),v(xctle2.en))
let vce_tail1 = min(v(xctle1.tcp)-v(xctle1.tep),v(xctle1.tcn)-v(xctle1.ten))
let vce_tail2 = max(v(xctle2.tcp)-v(xctle2.tep),v(xctle2.tcn)-v(xctle2.ten))
let supply_ma = -1000*i(Vvcc)
echo "out_cm_v = $&out_cm"
echo "mid_cm_v = $&mid_cm"
echo "pad_cm_v = $&pad_cm"
echo "vce_pair1_v = $&vce_pair1"
echo "vce_pair2_v = $&vce_pair2"
echo "vce_tail1_min_v = $&vce_tail1"
echo "vce_tail2_max_v = $&vce_tail2"
echo "supply_ma = $&supply_ma"

* true DC gain from two operating points, self-heating included
dc Vsrc -0.005 0.005 0.01
let out_step = (v(outp)[1]-v(outn)[1]) - (v(outp)[0]-v(outn)[0])
let pad_step = (v(padp)[1]-v(padn)[1]) - (v(padp)[0]-v(padn)[0])
let op_gain = db(out_step/pad_step)
echo "op_gain_db = $&op_gain"

* The response is read from 100 MHz up. Below about 30 MHz the AC gain of the self-heating
* HBT model drops by 0.5 dB, while DC and transient settle 0.6 dB above the 100 MHz value.
* Balanced data moves far faster than the thermal time constant, so neither level applies to it.
ac dec 40 100e6 200e9
let gain = db((v(outp)-v(outn))/(v(padp)-v(padn)))
meas ac dc_gain find gain at=100e6
meas ac gain_8g find gain at=8e9
meas ac gain_max max gain
let limit = dc_gain - 3
meas ac f3db when gain=limit fall=last
let peak = gain_max - dc_gain
let boost = gain_8g - dc_gain
let f3db_ghz = f3db/1e9
echo "dc_gain_db = $&dc_gain"
echo "gain_8g_db = $&gain_8g"
echo "boost_8g_db = $&boost"
echo "peak_db = $&peak"
echo "f3db_ghz = $&f3db_ghz"
.endc

.end
