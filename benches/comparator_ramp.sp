Comparator delay under a 1 mV/us ramp

.include spice/comparator.spice
.include benches/wires.spice
.include spice/outstage.spice

.param tripup = {vrefl+0.01}
.param tripdown = {vrefl-0.01}

* BENCH SUPPLIES
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* BIAS LINES
IBP vbp 0 0.625u
XDBP vbp vbp vddb vddb sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ISP vsp 0 0.3125u
XDSP vsp vsp vddb vddb sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ISN vddb vsn 0.3125u
XDSN vsn vsn 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ENABLE
VENA ena 0 {vdd}
XBEN en ena vddb 0 sg13g2_buf_1

* REFERENCE AND INPUT
VR ref 0 {vrefl}
RR ref vref 70k
* Hold below the window, then cross each static trip point at 1 mV/us from 3 mV away.
VI in 0 dc {vrefl-0.03} pwl(0 {vrefl-0.03} 5u {tripup-0.003} 13u {tripup+0.005} 18u {tripup+0.005}
+ 23u {tripdown+0.003} 31u {tripdown-0.005} 34u {tripdown-0.005})
RI in vin 10k

* SLICE AND LOAD
XC vin vref en vbp outb vddc 0 comparator_wired
XO outb en vsp vsn 0 out vddc 0 outstage
XL load out vddb 0 sg13g2_buf_1

.control
set noaskquit
let half = 0.5*@VDDC[dc]
let level = @VR[dc]
save v(vin) v(outb) v(out)

* COARSE STATIC TRIP POINTS
let tripup = -1
let tripdown = -1
let low = level - 0.03
let high = level + 0.03
dc VI $&low $&high 0.0001
let vin = v(vin)
let outb = v(outb)
let n = length(vin)
let i = 1
while i < n
  if tripup < 0
    if outb[i] < half
      let tripup = vin[i-1]
    end
  end
  let i = i + 1
end
destroy all
dc VI $&high $&low -0.0001
let vin = v(vin)
let outb = v(outb)
let n = length(vin)
let i = 1
while i < n
  if tripdown < 0
    if outb[i] > half
      let tripdown = vin[i-1]
    end
  end
  let i = i + 1
end
destroy all

* FINE STATIC TRIP POINTS
* Each fine sweep starts outside the hysteresis window so that its first point has one state.
let fineup = -1
let finedown = -1
if tripup > 0 & tripdown > 0
  let start = tripdown - 0.002
  let stop = tripup + 0.0003
  dc VI $&start $&stop 0.00001
  let vin = v(vin)
  let outb = v(outb)
  let n = length(vin)
  let i = 1
  while i < n
    if fineup < 0
      if outb[i] < half
        let fineup = vin[i-1]
      end
    end
    let i = i + 1
  end
  destroy all
  let start = tripup + 0.002
  let stop = tripdown - 0.0003
  dc VI $&start $&stop -0.00001
  let vin = v(vin)
  let outb = v(outb)
  let n = length(vin)
  let i = 1
  while i < n
    if finedown < 0
      if outb[i] > half
        let finedown = vin[i-1]
      end
    end
    let i = i + 1
  end
  destroy all
end

* RAMP THROUGH BOTH TRIP POINTS
if fineup < 0 | finedown < 0
  echo "error: static trip points not found"
else
  let tripup_mv = 1000*(fineup - level)
  let tripdown_mv = 1000*(finedown - level)
  echo "static_up_mv = $&tripup_mv"
  echo "static_down_mv = $&tripdown_mv"
  alterparam tripup = $&fineup
  alterparam tripdown = $&finedown
  reset
  save v(vin) v(out)
  tran 10n 34u 0 10n
  let time = time
  let vin = v(vin)
  let out = v(out)
  let n = length(time)
  let tinup = -1
  let toutup = -1
  let tindown = -1
  let toutdown = -1
  let i = 1
  while i < n
    if tinup < 0 & vin[i] >= fineup & vin[i-1] < fineup
      let tinup = time[i-1] + (time[i] - time[i-1])*(fineup - vin[i-1])/(vin[i] - vin[i-1])
    end
    if tindown < 0 & vin[i] <= finedown & vin[i-1] > finedown
      let tindown = time[i-1] + (time[i] - time[i-1])*(vin[i-1] - finedown)/(vin[i-1] - vin[i])
    end
    if toutup < 0 & out[i] >= half & out[i-1] < half
      let toutup = time[i-1] + (time[i] - time[i-1])*(half - out[i-1])/(out[i] - out[i-1])
    end
    if toutdown < 0 & out[i] <= half & out[i-1] > half
      let toutdown = time[i-1] + (time[i] - time[i-1])*(out[i-1] - half)/(out[i-1] - out[i])
    end
    let i = i + 1
  end
  if tinup < 0 | toutup < 0 | tindown < 0 | toutdown < 0
    echo "error: ramp edges not found"
  else
    let delayup = 1e6*(toutup - tinup)
    let delaydown = 1e6*(toutdown - tindown)
    let delaymax = delayup
    if delaydown > delayup
      let delaymax = delaydown
    end
    if delayup <= 0 | delaydown <= 0
      echo "error: output edge before the input crossing"
    else
      echo "delay_up_us = $&delayup"
      echo "delay_down_us = $&delaydown"
      echo "delay_max_us = $&delaymax"
    end
  end
end
.endc
.end
