* Yarlo start-up from a 10 us input ramp to 3.3 V
.include spice/yarlo.spice
.options method=gear reltol=1e-4

* The DC value serves the operating point, the ramp the transient
vsupply supply 0 dc 3.3 pwl(0 0 10u 3.3)
rsupply supply vin 1
xdut vin 0 vout 0 0 0 0 vin yarlo
rload vout 0 {rload}

.control
op
let final = v(vout)
let final_error = abs(final - 1.2) / 1.2 * 100
echo "final_v = $&final"
tran 1u 2m 0 5u
meas tran settled find v(vout) at=2m
let settle = abs(settled - final) / final * 100
* Print no figure when the operating point does not regulate, so that the row cannot pass
if final_error > 6
  echo "final value $&final V is off regulation, start-up not judged"
else
  echo "settle_pct = $&settle"
end
.endc
.end
