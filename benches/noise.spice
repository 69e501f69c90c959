* Yarlo output noise, an estimate from .noise
.include spice/yarlo.spice
.options method=gear reltol=1e-4

vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 1
xdut vin 0 vout 0 0 0 0 vin yarlo
rload vout 0 120

.control
noise v(vout) vsupply dec 20 10 100k
setplot noise2
let noise = onoise_total * 1e6
echo "vn_uvrms = $&noise"
.endc
.end
