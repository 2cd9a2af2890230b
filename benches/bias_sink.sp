Bias sink fixture: current against its setting over the IBIAS pin's range

.include benches/fixtures.spice

* SUPPLY AND PIN
* The pin is held from 0.3 V to 0.4 V below the supply, the range in which the macro's IBIAS pin
* sits at every corner and both settings.
Vbench vbench 0 {vdd}
Vsweep sweep 0 0
Bpin drive 0 V = 0.3 + v(sweep) * ({vdd} - 0.7)
Vpin drive pin 0
Vtarget target 0 {ibias_bench * 1e6}

* SINK
Xsink pin vbench 0 bias_sink

.control
dc vsweep 0 1 0.02
let sink_ua = i(vpin) * 1e6
let error_pct = 100 * abs(sink_ua / v(target) - 1)
let sink_error_pct = vecmax(error_pct)
let sink_low_ua = sink_ua[0]
print sink_low_ua sink_error_pct
.endc
.end
