v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Yarlo pass device and compensation} -460 -260 0 0 0.4 0.4 {}
T {The 1:1000 sense copy was removed. Its current closed an inner positive loop
through the amplifier folding nodes, whose sign was set by mismatch.} -460 -240 0 0 0.2 0.2 {}
C {iopin.sym} -240 -160 0 1 {name=p1 lab=vin}
C {ipin.sym} -240 -80 0 0 {name=p2 lab=gate}
C {iopin.sym} 220 20 0 0 {name=p3 lab=vout}
N -240 -160 -180 -160 {}
N -180 -160 20 -160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MP w=1500u l=0.5u ng=150 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -160 20 -110 {}
N 20 -110 20 -80 {}
N -240 -80 -180 -80 {}
N -180 -80 -120 -80 {}
N -120 -80 -20 -80 {}
N 20 -50 20 20 {}
N 20 20 20 130 {}
N 20 20 220 20 {}
T {pass device, 10 mA at 1.8 V,
ss, -20 C with the gate
at 0.63 V} 120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 -20 0 0 {name=CC w=48.3u l=48.3u m=1 model=cap_cmim spiceprefix=X}
N -120 -80 -120 -50 {}
T {Miller capacitor 3.5 pF sets
0.36 MHz unity gain at tt} -440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -120 70 0 1 {name=RZ w=1u l=170u body=vout m=1 b=0 model=rppd spiceprefix=X}
N -120 10 -120 40 {}
N -120 100 -120 130 {}
N -120 130 20 130 {}
T {Rz 44 kOhm puts the zero near the light-load
output pole, substrate terminal on vout since
the cell has no vss pin} 40 50 0 0 0.2 0.2 {}
C {ipin.sym} -340 -130 0 0 {name=p4 lab=ready}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -130 0 0 {name=MST w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -340 -130 -220 -130 {}
N -180 -160 -180 -130 {}
N -180 -100 -180 -80 {}
T {start-up clamp, holds the pass
device off until the bias is up} -420 -190 0 0 0.2 0.2 {}
