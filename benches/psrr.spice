* Yarlo supply rejection at 10 mA
.include spice/yarlo.spice
.options method=gear reltol=1e-4

vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 1
xdut vin 0 vout 0 0 0 0 vin yarlo
* Resistive load, since an ideal current sink defeats the operating point when the loop is not yet regulating
rload vout 0 120

.control
ac dec 20 100 10k
let rejection = -db(v(vout) / v(vin))
meas ac psrr_db find rejection at=1k
.endc
.end
