* Loop gain from double injection at the amplifier input
* Needs vinj and iinj of loop_block_inject.sp in the circuit. Include it
* inside .control, after the operating point is set (load, supply).

* inject voltage
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1 100meg
set voltage_run = $curplot
let forward = v(inp)
let returned = v(fbd)

* inject current
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 100meg
let through = i(vinj)
alter @iinj[acmag] = 0

* combine both runs, positive for negative feedback
let tv = -{$voltage_run}.returned / {$voltage_run}.forward
let ti = through / (1 - through)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let sign = real(loop[0]) / abs(real(loop[0]))
meas ac ugf_hz when loop_mag = 1 fall = 1
meas ac phase_deg find loop_phase at = ugf_hz

* wrap the phase so the margin is the distance from -180 degrees
let pm_deg = (phase_deg + 180) - 360 * floor((phase_deg + 180) / 360)
let loop_db = db(loop_mag[0])
echo "loop_sign = $&sign"
echo "loop_dc_db = $&loop_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
