* Yarlo untrimmed output at the tester point
.include spice/yarlo.spice
.options method=gear reltol=1e-4

* Tester point, 2.5 V and 5 mA at code 16
vsupply supply 0 2.5
rsupply supply vin 1
xdut vin 0 vout 0 0 0 0 vin yarlo
iload vout 0 5m

.control
op
let vout = v(vout)
echo "vout = $&vout"
.endc
.end
