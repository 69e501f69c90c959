v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vcore}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mf l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMf_20_-30 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 20 30 0 1 {name=lMf_20_30 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 0 0 0 {name=lMf_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=lMf_20_0 sig_type=std_logic lab=vcore}
T {filter device} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cf model=cap_cmim w=31.7e-6 l=31.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=lCf_t sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 230 0 0 {name=lCf_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CS model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=lCS_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 200 30 0 0 {name=lCS_b sig_type=std_logic lab=vkick}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=lMS1_20_-30 sig_type=std_logic lab=vkick}
C {lab_pin.sym} 220 230 0 1 {name=lMS1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=lMS1_-20_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 200 0 1 {name=lMS1_20_0 sig_type=std_logic lab=vss}
T {kick reset} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMS2_20_-30 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 30 0 1 {name=lMS2_20_30 sig_type=std_logic lab=vref}
C {lab_pin.sym} 380 0 0 0 {name=lMS2_-20_0 sig_type=std_logic lab=vkick}
C {lab_pin.sym} 420 0 0 1 {name=lMS2_20_0 sig_type=std_logic lab=vss}
T {charge injection} 440 -60 0 0 0.2 0.2 {}
