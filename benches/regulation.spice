* Yarlo regulation at code 16
.include spice/yarlo.spice
.options method=gear reltol=1e-4

* Supply, pins and load
vsupply supply 0 {vdd}
rsupply supply vin 1
xdut vin 0 vout 0 0 0 0 vin yarlo
iload vout 0 {iload}

.control
op
let vout = v(vout)
let error = abs(vout - 1.2) / 1.2 * 100
echo "vout = $&vout"
echo "error_pct = $&error"
.endc
.end
