Slice input-referred noise at level 3, from .noise

.include spice/comparator.spice
.include benches/wires.spice
.include spice/outstage.spice

* BENCH SUPPLIES
VDDC vddc 0 {vdd}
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
VENA ena 0 {vdd}
XBEN en ena vddb 0 sg13g2_buf_1

* REFERENCE AND INPUT
* VIN sits at the level, in the middle of the hysteresis band, where the latch holds its state
* and the pair sees both inputs equal.
.param level = {vrefl + 3 * (vrefh - vrefl) / 7}
VR r 0 {level}
RR r vref 68.6k
VI i 0 dc {level} ac 1
RI i vin 10k

* SLICE AND LOAD
XC vin vref en vbp outb vddc 0 comparator_wired
XO outb en vsp vsn 0 out vddo 0 outstage
XL load out vddb 0 sg13g2_buf_1

* The output noise at A - B, integrated up to 100 MHz, is referred to VIN by the low-frequency
* gain. ngspice's own input-referred total integrates the density past the first stage's
* bandwidth, where the gain has fallen away, and reads far too high.
.control
ac dec 20 1 100meg
let gain = mag(v(xc.xcore.a) - v(xc.xcore.b))
let gain_lf = gain[0]
let bandwidth = 0
let i = 0
while i < length(gain)
  if bandwidth eq 0
    if gain[i] lt gain_lf / sqrt(2)
      let bandwidth = frequency[i]
    end
  end
  let i = i + 1
end
noise v(xc.xcore.a, xc.xcore.b) VI dec 20 1 100meg
setplot noise2
let input_noise_uv = onoise_total / ac1.gain_lf * 1e6
let bandwidth_khz = ac1.bandwidth / 1e3
let gain_lf = ac1.gain_lf
print gain_lf bandwidth_khz input_noise_uv
.endc
.end
