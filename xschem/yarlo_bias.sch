v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Yarlo bias generator} -500 -520 0 0 0.4 0.4 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=vin}
C {ipin.sym} -500 200 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -150 0 0 {name=p3 lab=vref}
C {opin.sym} 420 -160 0 0 {name=p4 lab=vbp}
C {opin.sym} 2000 -80 0 0 {name=p5 lab=vbpc}
C {opin.sym} 1150 -150 0 0 {name=p6 lab=vbnc}
C {opin.sym} 800 -100 0 0 {name=p7 lab=vbn}
C {lab_pin.sym} 420 70 0 1 {name=l90 lab=rb}
C {lab_pin.sym} 100 -150 0 1 {name=l91 lab=rb}
N -500 -400 -100 -400 {}
N -100 -400 320 -400 {}
N 320 -400 700 -400 {}
N 700 -400 1050 -400 {}
N 1050 -400 1450 -400 {}
N 1450 -400 1900 -400 {}
N -500 200 -200 200 {}
N -200 200 0 200 {}
N 0 200 320 200 {}
N 320 200 700 200 {}
N 700 200 1050 200 {}
N 1050 200 1340 200 {}
N 1340 200 1450 200 {}
N 1450 200 1720 200 {}
N 1720 200 1900 200 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -120 -300 0 0 {name=MOT w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -100 -400 -100 -330 {}
N -100 -330 -100 -300 {}
N -100 -270 -100 -220 {}
C {lab_pin.sym} -140 -300 0 0 {name=l1 lab=vbp}
T {OTA tail, 1 I_B} -20 -310 0 0 0.2 0.2 {}
N -200 -220 -100 -220 {}
N -100 -220 0 -220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -150 0 0 {name=MA w=1.5u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -150 0 1 {name=MFB w=1.5u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -220 -200 -180 {}
N -200 -180 -200 -150 {}
N 0 -220 0 -180 {}
N 0 -180 0 -150 {}
N -500 -150 -240 -150 {}
N 40 -150 100 -150 {}
T {small gate, in its own n-well on ot so that
vin cannot couple into vref through the bulk,
vref comes from the low-impedance output
of the reference buffer} -480 -250 0 0 0.2 0.2 {}
T {OTA feedback input from rb,
in the n-well of MA} 50 -130 0 0 0.2 0.2 {}
T {og and og_sense are tied in the top level.
The loop-gain bench opens the bias loop there,
since the core's vbn loop passes through MF too} 60 -90 0 0 0.2 0.2 {}
N -200 -120 -200 40 {}
N -200 40 -200 100 {}
N -200 40 -140 40 {}
N -140 40 -140 130 {}
N 0 -120 0 -20 {}
N 0 -20 0 100 {}
N 0 -20 80 -20 {}
N 240 -20 280 -20 {}
C {opin.sym} 80 -20 0 0 {name=p8 lab=og}
C {ipin.sym} 240 -20 0 0 {name=p9 lab=og_sense}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 130 0 1 {name=MND w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 130 0 0 {name=MNA w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -160 130 -140 130 {}
N -140 130 -40 130 {}
N -200 130 -200 160 {}
N -200 160 -200 200 {}
N 0 130 0 160 {}
N 0 160 0 200 {}
T {OTA load mirror} -440 120 0 0 0.2 0.2 {}
T {mirror of MND} 60 118 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MB w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -400 320 -330 {}
N 320 -330 320 -300 {}
N 320 -270 320 -240 {}
N 320 -240 260 -240 {}
N 260 -240 260 -300 {}
N 260 -300 280 -300 {}
N 320 -240 320 -160 {}
N 320 -160 320 -50 {}
N 320 -160 420 -160 {}
T {unit PMOS at 1 I_B, every
vbp device is a multiple
of 8u/4u} 400 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -20 0 0 {name=MF w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 -20 328 -20 {}
N 328 -20 328 25 {}
N 328 25 380 25 {}
C {lab_pin.sym} 380 25 0 1 {name=l2 lab=vss}
T {follower in weak
inversion keeps og low
enough for the OTA
at 1.8 V} 420 -70 0 0 0.2 0.2 {}
N 320 10 320 70 {}
N 320 70 320 140 {}
N 320 70 420 70 {}
C {sg13g2_pr/rhigh.sym} 320 170 0 1 {name=RB w=0.5u l=154u body=vss m=1 b=0 model=rhigh spiceprefix=X}
T {R_B, vref/R_B = 1 uA at tt} 340 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 680 -300 0 0 {name=MPN w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 700 -400 700 -330 {}
N 700 -330 700 -300 {}
C {lab_pin.sym} 660 -300 0 0 {name=l3 lab=vbp}
T {vbn branch, 1 I_B} 790 -310 0 0 0.2 0.2 {}
N 700 -270 700 -100 {}
N 700 -100 700 40 {}
N 700 40 700 100 {}
N 700 -100 800 -100 {}
N 700 40 640 40 {}
N 640 40 640 130 {}
N 640 130 660 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 130 0 0 {name=MNN w=8u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 130 700 160 {}
N 700 160 700 200 {}
T {vbn diode at the sink density,
1 uA per 8u/16u} 790 120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1030 -300 0 0 {name=MPNC w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1050 -400 1050 -330 {}
N 1050 -330 1050 -300 {}
C {lab_pin.sym} 1010 -300 0 0 {name=l4 lab=vbp}
T {vbnc branch, 1 I_B} 1140 -310 0 0 0.2 0.2 {}
N 1050 -270 1050 -150 {}
N 1050 -150 1050 -80 {}
N 1050 -80 1050 -30 {}
N 1050 -150 1150 -150 {}
N 1050 -80 990 -80 {}
N 990 -80 990 0 {}
N 990 0 1010 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1030 0 0 0 {name=MNC w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1050 0 1058 0 {}
N 1058 0 1058 45 {}
N 1058 45 1110 45 {}
C {lab_pin.sym} 1110 45 0 1 {name=l5 lab=vss}
T {vbnc diode at the NMOS
cascode density} 1150 -20 0 0 0.2 0.2 {}
N 1050 30 1050 140 {}
C {sg13g2_pr/rhigh.sym} 1050 170 0 0 {name=RNC w=0.5u l=84.5u body=vss m=1 b=0 model=rhigh spiceprefix=X}
T {sink Vds = I_B*RNC = 0.25 V
at every corner} 1150 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1430 -300 0 0 {name=MS1 w=0.5u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1450 -400 1450 -330 {}
N 1450 -330 1450 -300 {}
N 1410 -300 1340 -300 {}
T {weak pull-up chain, well
under I_B at every corner} 1560 -320 0 0 0.2 0.2 {}
N 1450 -270 1450 -230 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 -200 0 0 {name=MS2 w=0.5u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1410 -200 1340 -200 {}
N 1450 -200 1458 -200 {}
N 1458 -200 1458 -250 {}
N 1458 -250 1510 -250 {}
C {lab_pin.sym} 1510 -250 0 1 {name=l6 lab=vin}
T {as MS1} 1560 -210 0 0 0.2 0.2 {}
N 1450 -170 1450 -130 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 -100 0 0 {name=MS3 w=0.5u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1410 -100 1340 -100 {}
N 1450 -100 1458 -100 {}
N 1458 -100 1458 -150 {}
N 1458 -150 1510 -150 {}
C {lab_pin.sym} 1510 -150 0 1 {name=l7 lab=vin}
T {as MS1} 1560 -110 0 0 0.2 0.2 {}
N 1450 -70 1450 -30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 0 0 0 {name=MS6 w=0.5u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1410 0 1340 0 {}
N 1450 0 1458 0 {}
N 1458 0 1458 -50 {}
N 1458 -50 1510 -50 {}
C {lab_pin.sym} 1510 -50 0 1 {name=l8 lab=vin}
T {as MS1} 1560 -10 0 0 0.2 0.2 {}
N 1340 -300 1340 -200 {}
N 1340 -200 1340 -100 {}
N 1340 -100 1340 0 {}
N 1340 0 1340 200 {}
N 1450 30 1450 70 {}
N 1450 70 1450 100 {}
N 1450 70 1640 70 {}
N 1640 70 1640 130 {}
N 1640 130 1680 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1470 130 0 1 {name=MS4 w=8u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1450 130 1450 160 {}
N 1450 160 1450 200 {}
C {lab_pin.sym} 1490 130 0 1 {name=l9 lab=vbn}
T {unit sink, releases
the start-up near
a fifth of I_B} 1505 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 130 0 0 {name=MS5 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 130 1720 160 {}
N 1720 160 1720 200 {}
N 1720 100 1720 40 {}
C {lab_pin.sym} 1720 40 0 0 {name=l10 lab=vbp}
T {pulls vbp down from
the zero state} 1750 50 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 1900 -340 0 0 {name=RPC w=0.5u l=71u body=vss m=1 b=0 model=rhigh spiceprefix=X}
N 1900 -400 1900 -370 {}
N 1900 -310 1900 -250 {}
T {top mirror Vsd = I_B*RPC = 0.21 V,
most amplifier gain at fast_hot
and light load} 2100 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -220 0 0 {name=MPC w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1900 -220 1908 -220 {}
N 1908 -220 1908 -270 {}
N 1908 -270 1960 -270 {}
C {lab_pin.sym} 1960 -270 0 1 {name=l11 lab=vin}
T {vbpc diode at the PMOS cascode
density, bulk on vin as in
the amplifier} 2010 -240 0 0 0.2 0.2 {}
N 1900 -190 1900 -150 {}
N 1900 -150 1840 -150 {}
N 1840 -150 1840 -220 {}
N 1840 -220 1860 -220 {}
N 1900 -150 1900 -80 {}
N 1900 -80 1900 100 {}
N 1900 -80 2000 -80 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 130 0 0 {name=MNPC w=8u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 130 0 0 {name=l12 lab=vbn}
N 1900 130 1900 160 {}
N 1900 160 1900 200 {}
T {vbpc branch sink, 1 I_B} 2000 120 0 0 0.2 0.2 {}
