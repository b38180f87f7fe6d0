* comp_trim: cml_comp offset trim swept over all 32 codes, referred to the data input

Vss vss 0 0
Vcc vcc vss {vcc}
Vdd vdd vss {vdd}
Xbias vbt vcc vss bias_gen

* data and reference inputs at the CTLE output common mode, through 50 ohm
Vdp sdp vss {vcc-0.2}
Vdn sdn vss {vcc-0.2}
Rdp sdp dp 50
Rdn sdn dn 50
Vref sref vss {vcc-0.2}
Rrp sref rp 50
Rrn sref rn 50

* static clock, ck high, so the master holds and the preamp sees only its own loads
Vckp sckp vss {vcc-0.875}
Vckn sckn vss {vcc-1.125}
Rckp sckp ckp 50
Rckn sckn ckn 50

* trim bits from the logic
Vt0 st0 vss 0
Vt1 st1 vss 0
Vt2 st2 vss 0
Vt3 st3 vss 0
Vt4 st4 vss {vdd}
Rt0 st0 t0 1k
Rt1 st1 t1 1k
Rt2 st2 t2 1k
Rt3 st3 t3 1k
Rt4 st4 t4 1k

Xcomp dp dn rp rn ckp ckn qp qn t0 t1 t2 t3 t4 vbt vdd vcc vss cml_comp

* next stage, a latch data pair as in the DFE mux and the error XOR
Xload qp qn ckp ckn yp yn vbt vcc vss cml_latch

.control
set num_threads=1

* preamp gain at code 16, from plus and minus 20 mV of data
* Every value that must outlive an op is kept in a shell variable, because each op opens a new plot.
op
let level = v(vcc) - 0.2
set center = "$&level"
let level = v(vcc) - 0.19
set up = "$&level"
let level = v(vcc) - 0.21
set down = "$&level"
let level = v(vdd)
set vhigh = "$&level"
alter vdp dc = $up
alter vdn dc = $down
op
let plus = v(xcomp.prep) - v(xcomp.pren)
set outplus = "$&plus"
alter vdp dc = $down
alter vdn dc = $up
op
let minus = v(xcomp.prep) - v(xcomp.pren)
let gain = ($outplus - minus) / 0.04
set gain = "$&gain"
alter vdp dc = $center
alter vdn dc = $center
echo "preamp_gain = $gain"

* offset binary sweep, offset = preamp output / gain
* The offset is the data input that the trim adds, so a higher code raises the threshold.
set code = 0
set previous = 0
set lsbmax = 0
set lsbmin = 1000
while $code < 32
  let c = $code
  let b0 = c - 2 * floor(c / 2)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  let b4 = floor(c / 16)
  let v0 = b0 * $vhigh
  let v1 = b1 * $vhigh
  let v2 = b2 * $vhigh
  let v3 = b3 * $vhigh
  let v4 = b4 * $vhigh
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  op
  let offset = 1000 * (v(xcomp.prep) - v(xcomp.pren)) / $gain
  echo "code $code offset_mv $&offset"
  if c > 0
    let step = abs(offset - $previous)
    let top = $lsbmax
    let bottom = $lsbmin
    if step > top
      set lsbmax = "$&step"
    end
    if step < bottom
      set lsbmin = "$&step"
    end
  end
  if c = 0
    echo "trim_code0_mv = $&offset"
  end
  if c = 16
    echo "trim_code16_mv = $&offset"
  end
  if c = 31
    echo "trim_code31_mv = $&offset"
  end
  set previous = "$&offset"
  let next = c + 1
  set code = "$&next"
end
echo "trim_lsb_max_mv = $lsbmax"
echo "trim_lsb_min_mv = $lsbmin"
.endc

.end
