* Yarlo regulator macro

* Macro with both feedback loops broken out, for loop-gain benches
.subckt yarlo_open vin vss vout trim0 trim1 trim2 trim3 trim4 fb_divider fb_amplifier og og_sense
xrefcore vin vss vcore vbn yarlo_refcore
xrefout vin vss vcore vref vbuf vbp vbn ready fb_divider yarlo_refout
xbias vin vss vbuf vbp vbpc vbnc vbn og og_sense yarlo_bias
xea vin vss fb_amplifier vref gate vbp vbpc vbnc vbn yarlo_ea
xpass vin gate vout ready yarlo_pass
xdivider vin vss vout trim0 trim1 trim2 trim3 trim4 fb_divider yarlo_divider

* Output capacitor, 100 pF at 1.5 fF/um2
xcout vout vss cap_cmim w=258.2u l=258.2u

* Estimated wire loads, from the floorplan distances between the leaves. Nets with a port on
* yarlo_refcore or yarlo_ea carry those blocks' extracted capacitance instead.
cwire_vbuf vbuf vss 20f
cwire_fb_divider fb_divider vss 25f
cwire_og og vss 10f
.ends yarlo_open

* Macro
.subckt yarlo vin vss vout trim0 trim1 trim2 trim3 trim4
xmacro vin vss vout trim0 trim1 trim2 trim3 trim4 fb fb og og yarlo_open
.ends yarlo
