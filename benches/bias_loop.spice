* Yarlo bias generator loop gain by double injection
.include spice/yarlo.spice
.options method=gear reltol=1e-4
.param inject_v=1 inject_i=0

* Bias loop opened for AC only at the OTA feedback input
vsupply supply 0 {vdd}
rsupply supply vin 1
xdut vin 0 vout 0 0 0 0 vin fb fb rb rb_sense yarlo_open
vinject rb_sense rb dc 0 ac {inject_v}
iinject 0 rb dc 0 ac {inject_i}
rload vout 0 1200

.control
* Inject voltage
ac dec 40 10 100meg
let ratio_v = -v(rb) / v(rb_sense)

* Inject current
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 40 10 100meg
let into_sense = -i(vinject)
let ratio_i = -(1 - into_sense) / into_sense

* Combine the two returns
let ratio_v = ac1.ratio_v
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_sign = real(loop[0]) / abs(real(loop[0]))
let dc_gain = loop_db[0]
echo "dc_sign = $&dc_sign"
echo "dc_gain_db = $&dc_gain"
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
* Wrap the phase, since a low-frequency pole of the sense path can lift it by 360 degrees
let pm = (phase_at_ugf + 180) - 360 * floor((phase_at_ugf + 180) / 360)
echo "pm_deg = $&pm"
.endc
.end
