v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Yarlo reference core} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -420 0 1 {name=p1 lab=vin}
C {iopin.sym} -400 240 0 1 {name=p2 lab=vss}
C {opin.sym} 1500 110 0 0 {name=p3 lab=vcore}
C {ipin.sym} -200 -50 0 0 {name=p4 lab=vbn}
N -400 -420 0 -420 {}
N 0 -420 800 -420 {}
N 800 -420 1200 -420 {}
N 1200 -420 1260 -420 {}
N 1260 -420 1800 -420 {}
N 1800 -420 1920 -420 {}
N -400 240 0 240 {}
N 0 240 100 240 {}
N 100 240 400 240 {}
N 400 240 800 240 {}
N 800 240 1140 240 {}
N 1140 240 1200 240 {}
N 1200 240 1800 240 {}
N 1800 240 1960 240 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -20 -300 0 0 {name=MB1 w=16u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -420 0 -330 {}
N 0 -330 0 -300 {}
N 0 -270 0 -240 {}
N -40 -300 -60 -300 {}
N -60 -300 -60 -240 {}
N -60 -240 0 -240 {}
T {bias diode near weak inversion, so its Vsg
moves about 50 mV per e-fold of I_B} 130 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 0 -210 0 1 {name=R2 w=0.5u l=125u body=vss m=1 b=0 model=rhigh spiceprefix=X}
T {rhigh of R_B's width, I·R2 = 0.2 vcore
adds 0.09 V of drive that no rhigh corner moves} 130 -262 0 0 0.2 0.2 {}
N 0 -180 0 -130 {}
N 0 -160 60 -160 {}
N 60 -160 60 -200 {}
N 60 -200 400 -200 {}
C {lab_wire.sym} 200 -200 0 0 {name=l1 lab=vg}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -100 0 0 {name=MSK w=40u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 -100 100 -100 {}
N 100 -100 100 240 {}
N 0 -70 0 -30 {}
T {sink cascode, wide so that about
0.2 V is left across MSKB} 130 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 0 0 0 {name=MSKB w=3.2u l=25.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 0 0 30 {}
N 0 30 0 240 {}
T {bias sink, 0.25 I_B,
long for low gds} 130 -20 0 0 0.2 0.2 {}

N -200 -50 -80 -50 {}
N -80 -100 -80 -50 {}
N -80 -50 -80 0 {}
N -80 -100 -40 -100 {}
N -80 0 -40 0 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 380 -100 0 0 {name=MB2 w=40u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -200 400 -130 {}
N 400 -130 400 -100 {}
N 400 -70 400 -40 {}
N 400 -40 400 0 {}
N 400 0 400 70 {}
N 360 -100 340 -100 {}
N 340 -100 340 -40 {}
N 340 -40 400 -40 {}
T {second diode at a few nA,
keeps MSK2 saturated} 500 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 380 100 0 0 {name=MSK2 w=0.3u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 100 0 0 {name=l2 lab=vbn}
N 400 100 400 130 {}
N 400 130 400 240 {}
T {second sink, 3 nA to 9 nA} 500 80 0 0 0.2 0.2 {}

N 400 0 740 0 {}
N 740 0 740 100 {}
N 740 100 760 100 {}
C {lab_wire.sym} 600 0 0 0 {name=l3 lab=vgc}
N 400 -200 720 -200 {}
N 720 -200 720 -100 {}
N 720 -100 760 -100 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 780 -300 0 0 {name=M3 w=0.5u l=135u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 -420 800 -330 {}
N 800 -330 800 -300 {}
N 800 -270 800 -240 {}
N 760 -300 740 -300 {}
N 740 -300 740 -240 {}
N 740 -240 800 -240 {}
T {narrow, long diode so that M1's
junction takes most, also at ff -20 C} 900 -330 0 0 0.2 0.2 {}

N 800 -240 800 -200 {}
N 800 -200 800 -130 {}
C {lab_wire.sym} 960 -200 0 0 {name=l4 lab=vbody}

C {sg13g2_pr/sg13_hv_pmos.sym} 780 -100 0 0 {name=M4 w=54u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 -130 800 -100 {}
N 800 -70 800 70 {}
T {sink, Vsg(MB1) + I·R2 less vin - vbody,
wide so that the drive it needs is small} 900 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 780 100 0 0 {name=M4C w=8u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 70 800 100 {}
N 800 130 800 240 {}
T {cascode, wide so that M4 keeps
0.17 V across it at every corner} 900 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -300 0 1 {name=M1 w=10.5u l=1.09u ng=1 m=1 as=60p ad=3.57p ps=32.43u pd=21.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1200 -420 1200 -330 {}
N 1240 -300 1260 -300 {}
N 1260 -300 1260 -420 {}
N 1200 -300 1110 -300 {}
N 1110 -300 1110 -200 {}
N 1110 -200 800 -200 {}
N 1200 -270 1200 -130 {}
T {bulk on vbody, source drawn 10.5 um by
5.71 um (as, ps), small so that its forward
current density is high and vbody fast} 1290 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -100 0 0 {name=MC1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -100 0 0 {name=l5 lab=vg}
N 1200 -70 1200 0 {}
N 1200 -100 1260 -100 {}
N 1260 -100 1260 -300 {}
N 1200 0 1200 30 {}
N 1200 0 1920 0 {}
C {lab_wire.sym} 1400 0 0 0 {name=l93 lab=vtop}

C {sg13g2_pr/sg13_hv_pmos.sym} 1180 60 0 0 {name=D2 w=1.4u l=1.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1200 30 1200 60 {}
N 1200 90 1200 110 {}
N 1160 60 1140 60 {}
N 1140 60 1140 110 {}
N 1140 110 1200 110 {}
N 1200 110 1200 140 {}
N 1200 110 1460 110 {}
N 1460 110 1500 110 {}
T {upper diode, small to keep vcore and vtop
fast; vtop near 0.93 V leaves M1 0.27 V and
MC1 0.50 V of Vsd at 1.8 V} 1290 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1180 170 0 0 {name=D1 w=2.8u l=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1200 140 1200 170 {}
N 1200 200 1200 240 {}
N 1160 170 1140 170 {}
N 1140 170 1140 240 {}
T {lower diode, vcore is its Vsg; 6 um long
for the PTAT share that balances the drift
at 85 C against -20 C; two 1.4 um fingers
drawn on either side of D2} 1290 140 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1800 -250 0 0 {name=CS w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
N 1800 -420 1800 -280 {}
N 1800 -220 1800 -100 {}
N 1800 -100 1880 -100 {}
N 1800 -100 1800 30 {}
N 1650 30 1800 30 {}
N 1650 30 1650 140 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1630 170 0 0 {name=MS1 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1610 170 1460 170 {}
N 1460 170 1460 110 {}
N 1650 170 1650 200 {}
N 1650 200 1650 240 {}
T {discharges ks once vcore
nears its final value, then
holds it at vss and shorts
vin's coupling through CS} 1760 120 0 0 0.2 0.2 {}
C {lab_wire.sym} 1800 -160 0 1 {name=l94 lab=ks}
T {couples the supply ramp
onto MS2's gate, 54 fF so that
a 1 ms ramp lifts vcore under 5 %} 1560 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -100 0 0 {name=MS2 w=0.6u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 -420 1920 -130 {}
N 1920 -70 1920 0 {}
N 1920 -100 1960 -100 {}
N 1960 -100 1960 240 {}
T {follower, charges the stack in the ramp,
off at Vgs = -vtop afterwards, narrow
to couple little of ks's fall into vtop} 1700 -75 0 0 0.2 0.2 {}

C {lab_pin.sym} 1200 -130 0 1 {name=l90 lab=n1}
C {lab_pin.sym} 800 70 0 1 {name=l91 lab=nd4}
C {lab_pin.sym} 0 -30 0 1 {name=l92 lab=nsk}
C {lab_pin.sym} 0 -240 0 1 {name=l93 lab=vgm}
