* Yarlo quiescent current at zero load
.include spice/yarlo.spice
.options method=gear reltol=1e-4

* Open trim pins, as in use
vsupply supply 0 dc 3.3 pwl(0 0 10u 3.3)
rsupply supply vin 1
xdut vin 0 vout open0 open1 open2 open3 open4 yarlo

.control
tran 1u 4m 0 5u
meas tran vout_end find v(vout) at=4m
meas tran supply_current avg i(vsupply) from=3.5m to=4m
let iq = -supply_current * 1e6
let vout_error = abs(vout_end - 1.2) / 1.2 * 100
* Print no figure unless the output regulates, so that a dead macro cannot pass
if vout_error > 6
  echo "output $&vout_end V is off regulation, current not judged"
else
  echo "iq_ua = $&iq"
end
.endc
.end
