Output stage function, power-down clamp and edges

.include spice/outstage.spice

* BENCH SUPPLIES
VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}

* BIAS LINES
ISP vsp 0 0.3125u
XDSP vsp vsp vddb vddb sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ISN vddb vsn 0.3125u
XDSN vsn vsn 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* INPUT AND ENABLE DRIVERS
VINA ina 0 pwl(0 0 10u 0 10.05u {vdd} 20u {vdd} 20.05u 0 40u 0 40.05u {vdd})
XBIN in ina vddb 0 sg13g2_buf_1
VENA ena 0 pwl(0 {vdd} 30u {vdd} 30.05u 0)
XBEN en ena vddb 0 sg13g2_buf_1

* STAGES WITH BOTH POWER-DOWN LEVELS
XLOW in en vsp vsn 0 outlow vddo 0 outstage
XHIGH in en vsp vsn vddo outhigh vddo 0 outstage
XLL loadlow outlow vddb 0 sg13g2_buf_1
XLH loadhigh outhigh vddb 0 sg13g2_buf_1

.control
set noaskquit
let supply = @VDDO[dc]
save v(outlow) v(outhigh) i(VDDO)
tran 1n 50u 0 1n
linearize v(outlow) v(outhigh) i(VDDO)
let low = v(outlow)
let high = v(outhigh)
let current = i(VDDO)
if length(low) < 50001
  echo "error: transient incomplete"
else

* FUNCTION
  let outinlow = vecmin(low[8000,9500])
  if vecmin(high[8000,9500]) < outinlow
    let outinlow = vecmin(high[8000,9500])
  end
  let outinhigh = vecmax(low[18000,19500])
  if vecmax(high[18000,19500]) > outinhigh
    let outinhigh = vecmax(high[18000,19500])
  end
  echo "out_in_low_v = $&outinlow"
  echo "out_in_high_v = $&outinhigh"

* POWER-DOWN PATTERN
* The clamp is checked with the input at both levels.
  let pdlow = vecmax(low[38000,39500])
  if vecmax(low[48000,49500]) > pdlow
    let pdlow = vecmax(low[48000,49500])
  end
  let pdhigh = vecmin(high[38000,39500])
  if vecmin(high[48000,49500]) < pdhigh
    let pdhigh = vecmin(high[48000,49500])
  end
  echo "pd_level_vss_v = $&pdlow"
  echo "pd_level_vdd_v = $&pdhigh"

* STATIC CURRENT
  let istatic = -1e9*mean(current[8000,9500])
  if -1e9*mean(current[18000,19500]) > istatic
    let istatic = -1e9*mean(current[18000,19500])
  end
  if -1e9*mean(current[28000,29500]) > istatic
    let istatic = -1e9*mean(current[28000,29500])
  end
  echo "istatic_na = $&istatic"
  let ipd = -1e9*mean(current[38000,39500])
  if -1e9*mean(current[48000,49500]) > ipd
    let ipd = -1e9*mean(current[48000,49500])
  end
  echo "ipd_na = $&ipd"

* OUTPUT EDGES
* 10 to 90 percent of the supply on the stage with VSS as its power-down level.
  let lo = 0.1*supply
  let hi = 0.9*supply
  let t10 = -1
  let t90 = -1
  let i = 10000
  while i < 11500
    if t10 < 0 & low[i] <= hi
      let t10 = i
    end
    if t90 < 0 & low[i] <= lo
      let t90 = i
    end
    let i = i + 1
  end
  let fall = t90 - t10
  let t10 = -1
  let t90 = -1
  let i = 20000
  while i < 21500
    if t10 < 0 & low[i] >= lo
      let t10 = i
    end
    if t90 < 0 & low[i] >= hi
      let t90 = i
    end
    let i = i + 1
  end
  let rise = t90 - t10
  if t10 < 0 | t90 < 0 | fall <= 0
    echo "error: output edges not found"
  else
    echo "fall_ns = $&fall"
    echo "rise_ns = $&rise"
  end
end
.endc
.end
