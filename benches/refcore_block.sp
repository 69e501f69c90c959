* Yarlo reference core block bench

Vsup vin 0 {vdd}
Xcore vin 0 vcore vbn yarlo_refcore
Cload vcore 0 30f

* Sink I_B = vcore/R_B through the bias generator's vbn diode, as yarlo_bias does with its
* reference tied to vcore. Its OTA and 1:1 mirror are ideal here, and R_B and the diode are its own.
Ebuffer rb 0 vcore 0 1
Vsense rb rb_top 0
XRB rb_top 0 0 rhigh w=0.5u l=154u m=1 b=0
Fmirror 0 vbn Vsense 1
XMNN vbn vbn 0 0 sg13_hv_nmos w=8u l=16u ng=1 m=1

* Start from the powered state, because the core and its bias hold each other up
.nodeset v(vcore)=0.46 v(vbn)=0.78 v(xcore.vbody)={vdd - 0.45} v(xcore.vg)={vdd - 0.87} v(xcore.vgc)={vdd - 1.2}

.control
op
let vcore_v = v(vcore)
let vsb_m1_v = v(vin) - v(xcore.vbody)
let ib_ua = i(vsense) * 1e6
print vcore_v vsb_m1_v ib_ua

* List the junction currents of every MOS, from which the post script takes M1's
show all : isb idb
.endc
.end
