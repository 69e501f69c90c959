* Yarlo start-up from a 1 ms input ramp
.include spice/yarlo.spice
.options method=gear reltol=1e-4

vsupply supply 0 dc {vdd} pwl(0 0 1m {vdd})
rsupply supply vin 1
xdut vin 0 vout 0 0 0 0 vin yarlo
rload vout 0 1e9

.control
op
let final = v(vout)
let final_error = abs(final - 1.2) / 1.2 * 100
echo "final_v = $&final"
tran 10u 20m 0 20u
meas tran settled find v(vout) at=20m
let settle = abs(settled - final) / final * 100
* Print no figure when the operating point does not regulate, so that the row cannot pass
if final_error > 6
  echo "final value $&final V is off regulation, start-up not judged"
else
  echo "settle_pct = $&settle"
end
.endc
.end
