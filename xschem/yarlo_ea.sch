v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Yarlo error amplifier, folded cascode} -480 -520 0 0 0.4 0.4 {}
T {The load-proportional sense path was removed. Its current fed fl and fr and formed an inner
positive loop whose sign was set by mismatch, so the amplifier now runs at its fixed bias.} -480 -470 0 0 0.2 0.2 {}
C {iopin.sym} -480 -400 0 1 {name=p1 lab=vin}
C {iopin.sym} -480 330 0 1 {name=p2 lab=vss}
C {ipin.sym} -480 -300 0 0 {name=p3 lab=inp}
C {ipin.sym} -480 -260 0 0 {name=p4 lab=inn}
C {opin.sym} 960 -130 0 0 {name=p5 lab=out}
C {ipin.sym} -480 -180 0 0 {name=p6 lab=vbp}
C {ipin.sym} -480 -140 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -480 -100 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -480 -60 0 0 {name=p9 lab=vbn}
N -480 -400 0 -400 {}
N 0 -400 400 -400 {}
N 400 -400 800 -400 {}
N -480 330 0 330 {}
N 0 330 800 330 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 380 -220 0 0 {name=MT w=32u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -400 400 -250 {}
N 400 -250 400 -220 {}
N 400 -190 400 -140 {}
C {lab_pin.sym} 360 -220 0 0 {name=l1 lab=vbp}
T {tail, 4 I_B} 480 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -60 0 0 {name=M1 w=80u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -60 0 1 {name=M2 w=80u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -140 400 -140 {}
N 400 -140 520 -140 {}
N 280 -140 280 -90 {}
N 280 -90 280 -60 {}
N 520 -140 520 -90 {}
N 520 -90 520 -60 {}
C {lab_pin.sym} 240 -60 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 560 -60 0 1 {name=l3 lab=inn}
T {input pair in its own
n-well on t, 320 um2
each for offset} 300 10 0 0 0.2 0.2 {}
T {matched to M1} 610 -90 0 0 0.2 0.2 {}
N 280 -30 280 160 {}
N 280 160 0 160 {}
N 520 -30 520 160 {}
N 520 160 800 160 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 20 -320 0 1 {name=MP1 w=80u l=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -320 0 0 {name=MP2 w=80u l=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -400 0 -350 {}
N 0 -350 0 -320 {}
N 800 -400 800 -350 {}
N 800 -350 800 -320 {}
N 40 -320 140 -320 {}
N 140 -320 760 -320 {}
N 140 -320 140 -130 {}
N 0 -130 140 -130 {}
T {top mirror, wide for swing
to the pass gate} -320 -345 0 0 0.2 0.2 {}
T {matched to MP1} 880 -330 0 0 0.2 0.2 {}
N 0 -290 0 -230 {}
N 800 -290 800 -230 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -20 -200 0 0 {name=MP3 w=80u l=2u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -200 0 1 {name=MP4 w=80u l=2u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -200 0 0 {name=l4 lab=vbpc}
C {lab_pin.sym} 840 -200 0 1 {name=l5 lab=vbpc}
N 0 -200 8 -200 {}
N 8 -200 8 -250 {}
N 8 -250 60 -250 {}
C {lab_pin.sym} 60 -250 0 1 {name=l6 lab=vin}
N 800 -200 792 -200 {}
N 792 -200 792 -250 {}
N 792 -250 740 -250 {}
C {lab_pin.sym} 740 -250 0 0 {name=l7 lab=vin}
T {PMOS cascodes, wide for
swing to the pass gate} -320 -215 0 0 0.2 0.2 {}
T {matched to MP3} 900 -210 0 0 0.2 0.2 {}
N 0 -170 0 -130 {}
N 0 -130 0 -80 {}
N 800 -170 800 -130 {}
N 800 -130 800 -80 {}
N 800 -130 960 -130 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 -50 0 0 {name=MC3 w=32u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -50 0 1 {name=MC4 w=32u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -50 0 0 {name=l8 lab=vin}
C {lab_pin.sym} 840 -50 0 1 {name=l9 lab=vin}
N 0 -50 8 -50 {}
N 8 -50 8 0 {}
N 8 0 60 0 {}
C {lab_pin.sym} 60 0 0 1 {name=l10 lab=vss}
N 800 -50 792 -50 {}
N 792 -50 792 0 {}
N 792 0 740 0 {}
C {lab_pin.sym} 740 0 0 0 {name=l11 lab=vss}
T {second cascodes on vin take the drop
at 3.3 V, since impact ionization in
MC2 would cost 10 dB of gain} -320 -70 0 0 0.2 0.2 {}
T {matched to MC3} 900 -60 0 0 0.2 0.2 {}
N 0 -20 0 40 {}
N 800 -20 800 40 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 70 0 0 {name=MC1 w=32u l=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 70 0 1 {name=MC2 w=32u l=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 70 0 0 {name=l12 lab=vbnc}
C {lab_pin.sym} 840 70 0 1 {name=l13 lab=vbnc}
N 0 70 8 70 {}
N 8 70 8 120 {}
N 8 120 60 120 {}
C {lab_pin.sym} 60 120 0 1 {name=l14 lab=vss}
N 800 70 792 70 {}
N 792 70 792 120 {}
N 792 120 740 120 {}
C {lab_pin.sym} 740 120 0 0 {name=l15 lab=vss}
T {NMOS cascodes, 4 I_B} -320 60 0 0 0.2 0.2 {}
T {matched to MC1} 900 60 0 0 0.2 0.2 {}
N 0 100 0 160 {}
N 0 160 0 210 {}
N 800 100 800 160 {}
N 800 160 800 210 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 240 0 0 {name=MN1 w=48u l=16u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 240 0 1 {name=MN2 w=48u l=16u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 240 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 840 240 0 1 {name=l17 lab=vbn}
N 0 240 0 270 {}
N 0 270 0 330 {}
N 800 240 800 270 {}
N 800 270 800 330 {}
T {sinks, 6 I_B, long for offset,
wide for Vdsat under the
output swing} -320 215 0 0 0.2 0.2 {}
T {matched to MN1} 900 230 0 0 0.2 0.2 {}
