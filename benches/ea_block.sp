* Yarlo error amplifier, open-loop DC gain

.param vref_v=0.457 gate_drop_v=0.94

vsupply vin 0 {vdd}

* Bias fixture, the output branches of yarlo_bias with ideal mirrors
* yarlo_bias has no layout yet, and a row that simulates an undrawn cell is not judged on the
* extracted netlist, so its output branches are copied here: I_B is vref across an rhigh R_B,
* as the bias OTA forces it, and each branch's diode and resistor keep the generator's sizes.
vreference reference 0 {vref_v}
vbias_sense reference rb_top 0
xrb rb_top 0 0 rhigh w=0.5u l=154u m=1 b=0
xmb vbp vbp vin vin sg13_hv_pmos w=8u l=4u ng=1 m=1
fbp vbp 0 vbias_sense 1
xmnn vbn vbn 0 0 sg13_hv_nmos w=8u l=16u ng=1 m=1
fbn vin vbn vbias_sense 1
xmnc vbnc vbnc nc_source 0 sg13_hv_nmos w=8u l=8u ng=1 m=1
xrnc nc_source 0 0 rhigh w=0.5u l=84.5u m=1 b=0
fbnc vin vbnc vbias_sense 1
xrpc vin pc_source 0 rhigh w=0.5u l=71u m=1 b=0
xmpc vbpc vbpc pc_source vin sg13_hv_pmos w=20u l=2u ng=2 m=1
fbpc vbpc 0 vbias_sense 1

* Amplifier with the AC drive on its non-inverting input
vdrive inp 0 dc {vref_v} ac 1
xdut vin 0 inp inn out vbp vbpc vbnc vbn yarlo_ea

* Servo from out to inn
* The divider to a level below ground holds out near vdd - gate_drop_v, its level at 5 mA in the
* macro, and the 1 F capacitor holds inn still above a few nanohertz.
rservo_top out inn 1G
rservo_bottom inn servo_low 1G
vservo_low servo_low 0 {2 * vref_v - vdd + gate_drop_v}
cservo inn 0 1

* Pass device gate as the load, with Cc to AC ground
xpass pass_drain out vin vin sg13_hv_pmos w=1500u l=0.5u ng=150 m=1
rpass pass_drain 0 240
cmiller out 0 3.5p

.nodeset v(vbn)=0.763 v(vbnc)=1.021 v(inn)={vref_v}
.nodeset v(vbp)={vdd - 0.824} v(vbpc)={vdd - 1.0} v(out)={vdd - gate_drop_v}

.control
op
let out_v = v(out)
let supply_v = v(vin)
echo out_v = $&out_v
if out_v > 0.3 & out_v < supply_v - 0.3
  ac dec 10 0.01 1k
  meas ac gain_db find vdb(out) at=0.1
else
  echo out at $&out_v V is outside 0.3 V to vdd - 0.3 V, no gain is given
end
.endc

.end
