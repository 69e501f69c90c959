* Yarlo regulation loop gain by double injection
.include spice/yarlo.spice
.options method=gear reltol=1e-4
.param inject_v=1 inject_i=0

* Loop opened for AC only at the amplifier input
vsupply supply 0 {vdd}
rsupply supply vin 1
xdut vin 0 vout 0 0 0 0 vin fb_divider fb_amplifier rb rb yarlo_open
vinject fb_amplifier fb_divider dc 0 ac {inject_v}
iinject 0 fb_divider dc 0 ac {inject_i}
* Resistive load, since an ideal current sink defeats the operating point when the loop is not yet regulating
rload vout 0 {1.2 / max(iload, 1e-12)}

.control
* Inject voltage
ac dec 40 10 100meg
let ratio_v = -v(fb_divider) / v(fb_amplifier)

* Inject current
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 40 10 100meg
let into_amplifier = -i(vinject)
let ratio_i = -(1 - into_amplifier) / into_amplifier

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
