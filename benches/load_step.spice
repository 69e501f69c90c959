* Yarlo undershoot for a 0.1 to 5 mA load step
.include spice/yarlo.spice
.options method=gear reltol=1e-4

vsupply supply 0 {vdd}
rsupply supply vin 1
xdut vin 0 vout 0 0 0 0 vin yarlo
iload vout 0 pwl(0 0.1m 20u 0.1m 21u 5m)

.control
tran 20n 80u 0 50n
meas tran before find v(vout) at=19u
meas tran lowest min v(vout) from=20u to=80u
let undershoot = (before - lowest) * 1000
echo "undershoot_mv = $&undershoot"
.endc
.end
