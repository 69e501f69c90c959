v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vcore}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=0.5u w=200u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lM3_20_-30 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 30 0 1 {name=lM3_20_30 sig_type=std_logic lab=vbody}
C {lab_pin.sym} -20 0 0 0 {name=lM3_-20_0 sig_type=std_logic lab=vbody}
C {lab_pin.sym} 20 0 0 1 {name=lM3_20_0 sig_type=std_logic lab=vin}
T {left diode} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M4C l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=lM4C_20_-30 sig_type=std_logic lab=vbody}
C {lab_pin.sym} 20 330 0 1 {name=lM4C_20_30 sig_type=std_logic lab=vleft}
C {lab_pin.sym} -20 300 0 0 {name=lM4C_-20_0 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 20 300 0 1 {name=lM4C_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M4 l=10u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lM4_20_-30 sig_type=std_logic lab=vleft}
C {lab_pin.sym} 20 430 0 1 {name=lM4_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=lM4_-20_0 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 400 0 1 {name=lM4_20_0 sig_type=std_logic lab=vss}
T {left-branch sink} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M5 l=5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=lM5_20_-30 sig_type=std_logic lab=vin}
C {lab_pin.sym} 220 30 0 1 {name=lM5_20_30 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 180 0 0 0 {name=lM5_-20_0 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 220 0 0 1 {name=lM5_20_0 sig_type=std_logic lab=vbody}
T {gate diode of M1, bulk on vbody} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=lM9_20_-30 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 220 130 0 1 {name=lM9_20_30 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 180 100 0 0 {name=lM9_-20_0 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 220 100 0 1 {name=lM9_20_0 sig_type=std_logic lab=vgate}
T {cascode bias} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M8C l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=lM8C_20_-30 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 220 330 0 1 {name=lM8C_20_30 sig_type=std_logic lab=vgfoot}
C {lab_pin.sym} 180 300 0 0 {name=lM8C_-20_0 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 220 300 0 1 {name=lM8C_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M8 l=10u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=lM8_20_-30 sig_type=std_logic lab=vgfoot}
C {lab_pin.sym} 220 430 0 1 {name=lM8_20_30 sig_type=std_logic lab=vdegen}
C {lab_pin.sym} 180 400 0 0 {name=lM8_-20_0 sig_type=std_logic lab=vn}
C {lab_pin.sym} 220 400 0 1 {name=lM8_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=lR1_t sig_type=std_logic lab=vdegen}
C {lab_pin.sym} 200 530 0 0 {name=lR1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1 l=5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=lM1_20_-30 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 30 0 1 {name=lM1_20_30 sig_type=std_logic lab=vdrain}
C {lab_pin.sym} 380 0 0 0 {name=lM1_-20_0 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 420 0 0 1 {name=lM1_20_0 sig_type=std_logic lab=vbody}
T {current-setting device, bulk on vbody} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M1C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=lM1C_20_-30 sig_type=std_logic lab=vdrain}
C {lab_pin.sym} 420 130 0 1 {name=lM1C_20_30 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 380 100 0 0 {name=lM1C_-20_0 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 420 100 0 1 {name=lM1C_20_0 sig_type=std_logic lab=vdrain}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M21 l=0.5u w=150u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=lM21_20_-30 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 420 330 0 1 {name=lM21_20_30 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 380 300 0 0 {name=lM21_-20_0 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 420 300 0 1 {name=lM21_20_0 sig_type=std_logic lab=vcore}
T {diode stack} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M22 l=0.5u w=150u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=lM22_20_-30 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 420 430 0 1 {name=lM22_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=lM22_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=lM22_20_0 sig_type=std_logic lab=vmid}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lM6_20_-30 sig_type=std_logic lab=vin}
C {lab_pin.sym} 620 30 0 1 {name=lM6_20_30 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 580 0 0 0 {name=lM6_-20_0 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 620 0 0 1 {name=lM6_20_0 sig_type=std_logic lab=vin}
T {loop sense} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M6C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=lM6C_20_-30 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 620 130 0 1 {name=lM6C_20_30 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 580 100 0 0 {name=lM6C_-20_0 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 620 100 0 1 {name=lM6C_20_0 sig_type=std_logic lab=vsense}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M7C l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=lM7C_20_-30 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 620 330 0 1 {name=lM7C_20_30 sig_type=std_logic lab=vn}
C {lab_pin.sym} 580 300 0 0 {name=lM7C_-20_0 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 620 300 0 1 {name=lM7C_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M7 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=lM7_20_-30 sig_type=std_logic lab=vn}
C {lab_pin.sym} 620 430 0 1 {name=lM7_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=lM7_-20_0 sig_type=std_logic lab=vn}
C {lab_pin.sym} 620 400 0 1 {name=lM7_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CB1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=lCB1_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 1200 30 0 0 {name=lCB1_b sig_type=std_logic lab=vbody}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CB2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=lCB2_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 1400 30 0 0 {name=lCB2_b sig_type=std_logic lab=vgate}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CB3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=lCB3_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 1600 30 0 0 {name=lCB3_b sig_type=std_logic lab=vcasp}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CST model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=lCST_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 800 30 0 0 {name=lCST_b sig_type=std_logic lab=vstart}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MST1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=lMST1_20_-30 sig_type=std_logic lab=vstart}
C {lab_pin.sym} 820 330 0 1 {name=lMST1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=lMST1_-20_0 sig_type=std_logic lab=vn}
C {lab_pin.sym} 820 300 0 1 {name=lMST1_20_0 sig_type=std_logic lab=vss}
T {start-up} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MST2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=lMST2_20_-30 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1020 330 0 1 {name=lMST2_20_30 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 980 300 0 0 {name=lMST2_-20_0 sig_type=std_logic lab=vstart}
C {lab_pin.sym} 1020 300 0 1 {name=lMST2_20_0 sig_type=std_logic lab=vss}
