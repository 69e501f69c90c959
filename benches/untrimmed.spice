* Yarlo untrimmed output at the tester point
.include spice/yarlo.spice
.options method=gear reltol=1e-4

* Tester point, 2.5 V and 5 mA at code 16
vsupply supply 0 2.5
rsupply supply vin 1
xdut vin 0 vout 0 0 0 0 vin yarlo
* Resistive load of 5 mA at 1.2 V, since an ideal current sink defeats the operating point
rload vout 0 240

.control
op
let vout = v(vout)
echo "vout = $&vout"
.endc
.end
