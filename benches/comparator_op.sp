Comparator operating point at levels 0 and 7

.include spice/comparator.spice
.include benches/wires.spice
.include spice/outstage.spice

* BENCH SUPPLIES
VDD0 vdd0 0 {vdd}
VDD7 vdd7 0 {vdd}
VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}

* BIAS LINES
IBP vbp 0 0.625u
XDBP vbp vbp vddb vddb sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ISP vsp 0 0.3125u
XDSP vsp vsp vddb vddb sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ISN vddb vsn 0.3125u
XDSN vsn vsn 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ENABLE
VENA ena 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.1u 0)
XBEN en ena vddb 0 sg13g2_buf_1

* REFERENCES AND INPUTS
VR0 r0 0 {vrefl}
RR0 r0 vref0 70k
VR7 r7 0 {vrefh}
RR7 r7 vref7 70k
VI0 i0 0 dc {vrefl+0.02}
RI0 i0 vin0 10k
VI7 i7 0 dc {vrefh+0.02}
RI7 i7 vin7 10k

* SLICES 0 AND 7
XC0 vin0 vref0 en vbp outb0 vdd0 0 comparator_wired
XO0 outb0 en vsp vsn 0 out0 vddo 0 outstage
XL0 load0 out0 vddb 0 sg13g2_buf_1
XC7 vin7 vref7 en vbp outb7 vdd7 0 comparator_wired
XO7 outb7 en vsp vsn vddo out7 vddo 0 outstage
XL7 load7 out7 vddb 0 sg13g2_buf_1

.control
set noaskquit
set mv = _mv
set volts = _v
let half = 0.5*@VDD0[dc]
let sides = 0
let sidemin = 1000
let sidemax = -1000

* TRIP SWEEPS
* Each sweep starts outside the hysteresis window and continues from the previous point, so it holds the state.
foreach k 0 7
  if $k = 0
    let ref = @VR0[dc]
    set na = xc0.xcore.a
    set nb = xc0.xcore.b
    set ntail = xc0.xcore.tail
    set nvdds = xc0.xcore.vdds
  else
    let ref = @VR7[dc]
    set na = xc7.xcore.a
    set nb = xc7.xcore.b
    set ntail = xc7.xcore.tail
    set nvdds = xc7.xcore.vdds
  end
  let vdiode = 1
  let vsd = 1
  let vdstail = 1
  let trips = 0
  foreach d 1 2
    if $d = 1
      set dir = up
      let start = ref - 0.03
      let stop = ref + 0.03
      let stepsize = 0.0001
    else
      set dir = down
      let start = ref + 0.03
      let stop = ref - 0.03
      let stepsize = -0.0001
    end
    save v(vin$k) v(vref$k) v(outb$k) v($na) v($nb) v($ntail) v($nvdds)
    dc VI$k $&start $&stop $&stepsize
    let vin = v(vin$k)
    let outb = v(outb$k)
    let n = length(vin)
    let found = -1
    let startok = 0
    if $d = 1
      if outb[0] > half
        let startok = 1
      end
    else
      if outb[0] < half
        let startok = 1
      end
    end
    let i = 1
    while i < n
      if found < 0
        if $d = 1
          if outb[i] < half
            let found = i - 1
          end
        else
          if outb[i] > half
            let found = i - 1
          end
        end
      end
      let i = i + 1
    end
    if found < 0 | startok = 0
      echo "error: no $dir trip at level $k"
    else
      let f = found
      let trip = 1000*(0.5*(vin[f] + vin[f+1]) - v(vref$k)[f])
      echo $dir$k$mv = $&trip
      let side = trip
      if $d = 2
        let side = -trip
      end
      let sides = sides + 1
      if side < sidemin
        let sidemin = side
      end
      if side > sidemax
        let sidemax = side
      end
      let va = v($na)
      let vb = v($nb)
      let vt = v($ntail)
      let vs = v($nvdds)
      let high = va[f]
      if vb[f] > va[f]
        let high = vb[f]
      end
      if high < vdiode
        let vdiode = high
      end
      if vt[f] - high < vsd
        let vsd = vt[f] - high
      end
      if vs[f] - vt[f] < vdstail
        let vdstail = vs[f] - vt[f]
      end
      let trips = trips + 1
    end
    destroy all
  end
  if trips = 2
    echo vdiode$k$volts = $&vdiode
    echo vsd$k$volts = $&vsd
    echo vdstail$k$volts = $&vdstail
  end
end
if sides = 4
  echo "hyst_min_mv = $&sidemin"
  echo "hyst_max_mv = $&sidemax"
end

* SUPPLY CURRENTS
* Both are averages from a transient, because an operating point can settle a latch in a false state.
save i(VDD0) i(VDD7)
tran 50n 150u 0 50n
linearize i(VDD0) i(VDD7)
let current0 = i(VDD0)
let current7 = i(VDD7)
if length(current0) < 3001
  echo "error: supply transient incomplete"
else
  let islice = -1e6*mean(current0[300,400])
  if -1e6*mean(current7[300,400]) > islice
    let islice = -1e6*mean(current7[300,400])
  end
  let pdslice = -1e9*mean(current0[2600,3000])
  if -1e9*mean(current7[2600,3000]) > pdslice
    let pdslice = -1e9*mean(current7[2600,3000])
  end
  echo "islice_ua = $&islice"
  echo "pd_slice_na = $&pdslice"
end
.endc
.end
