v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Yarlo reference output} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 1 {name=p1 lab=vin}
C {iopin.sym} -400 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=vcore}
C {opin.sym} 1550 140 0 0 {name=p4 lab=vref}
C {opin.sym} 480 40 0 0 {name=p5 lab=vbuf}
C {ipin.sym} -200 -340 0 0 {name=p6 lab=vbp}
C {ipin.sym} -200 -290 0 0 {name=p7 lab=vbn}
C {opin.sym} 6500 -200 0 0 {name=p8 lab=ready}
C {ipin.sym} 4300 -180 0 0 {name=p9 lab=fb}
N -400 -440 120 -440 {}
N 120 -440 700 -440 {}
N 700 -440 1800 -440 {}
N 1800 -440 2200 -440 {}
N 2200 -440 2600 -440 {}
N -400 300 0 300 {}
N 0 300 240 300 {}
N 240 300 1400 300 {}
N 1400 300 1800 300 {}
N 1800 300 1960 300 {}
N 1960 300 2080 300 {}
N 2080 300 2200 300 {}
N 2200 300 2600 300 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 -340 0 0 {name=BT w=1u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -440 120 -370 {}
N 120 -370 120 -340 {}
N 120 -310 120 -240 {}
N -200 -340 80 -340 {}
T {tail, 0.1 I_B from vbp, slews Cf
slowly during start-up} 230 -370 0 0 0.2 0.2 {}

N 0 -240 120 -240 {}
N 120 -240 240 -240 {}
N 0 -240 0 -210 {}
N 240 -240 240 -210 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -180 0 0 {name=BA w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -210 0 -180 {}
N -200 -180 -40 -180 {}
N 0 -150 0 40 {}
N 0 40 0 70 {}
T {input on vcore, own n-well, 16 um2.
A larger gate coupled the tail's
start into vcore} -260 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 260 -180 0 1 {name=BB w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 -210 240 -180 {}
N 280 -180 300 -180 {}
N 300 -180 300 -120 {}
N 300 -120 240 -120 {}
N 240 -150 240 -120 {}
N 240 -120 240 -20 {}
N 240 -20 240 70 {}
T {feedback side, diode-connected
as output vbuf, matched to BA} 320 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 20 100 0 1 {name=BN1 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 100 0 130 {}
N 0 130 0 300 {}
N 0 40 120 40 {}
N 120 40 120 100 {}
N 40 100 120 100 {}
N 120 100 200 100 {}
T {mirror, long for matching
at 50 nA each} -260 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 220 100 0 0 {name=BN2 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 240 100 240 130 {}
N 240 130 240 300 {}
T {matched to BN1} 350 80 0 0 0.2 0.2 {}

N 240 -20 480 -20 {}
N 480 -20 700 -20 {}
N 700 -20 900 -20 {}
N 900 -20 1200 -20 {}
N 480 -20 480 40 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 680 -340 0 0 {name=RS w=1u l=250u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -340 0 0 {name=l1 lab=vbp}
N 700 -440 700 -370 {}
N 700 -370 700 -340 {}
N 700 -310 700 -260 {}
N 700 -260 700 -200 {}
N 700 -200 700 -150 {}
T {replica current from vbp,
about I_B/500 (2 nA)} 790 -370 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 -120 0 0 {name=MR w=40u l=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 -120 640 -120 {}
N 640 -120 640 -200 {}
N 640 -200 700 -200 {}
N 700 -90 700 -20 {}
N 700 -120 780 -120 {}
C {lab_pin.sym} 780 -120 0 1 {name=l2 lab=vss}
T {Mf replica at a known current,
puts vgf one Vgs above vbuf} 830 -150 0 0 0.2 0.2 {}

N 700 -260 1300 -260 {}
N 1300 -260 1300 60 {}
N 1300 60 1240 60 {}
C {lab_wire.sym} 1000 -260 0 0 {name=l3 lab=vgf}

C {sg13g2_pr/sg13_hv_nmos.sym} 880 60 0 0 {name=SW w=0.6u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 60 0 0 {name=l4 lab=n1}
N 900 -20 900 30 {}
N 900 60 970 60 {}
C {lab_pin.sym} 970 60 0 1 {name=l5 lab=vss}
N 900 90 900 140 {}
T {bypass across Mf, small so that vref
stays within 0.1 mV of vbuf as it opens} 620 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1220 60 0 1 {name=F w=1u l=200u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 -20 1200 30 {}
N 1200 60 1130 60 {}
C {lab_pin.sym} 1130 60 0 0 {name=l6 lab=vss}
N 1200 90 1200 140 {}
T {Mf, about 1e-10 S at the replica Vgs,
filter pole near 4 Hz with Cf} 1320 20 0 0 0.2 0.2 {}

N 900 140 1200 140 {}
N 1200 140 1400 140 {}
N 1400 140 1550 140 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CF w=44.7u l=44.7u m=1 model=cap_cmim spiceprefix=X}
N 1400 140 1400 170 {}
N 1400 230 1400 300 {}
T {Cf, 3 pF, filter pole
and noise} 1510 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -340 0 0 {name=DC w=1u l=150u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -340 0 0 {name=l7 lab=vbp}
N 1800 -440 1800 -370 {}
N 1800 -370 1800 -340 {}
N 1800 -310 1800 -240 {}
N 1800 -240 1800 -180 {}
T {delay current from vbp,
about 3 nA into CD} 1890 -370 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1800 -150 0 0 {name=CD w=57.7u l=57.7u m=1 model=cap_cmim spiceprefix=X}
N 1800 -120 1800 300 {}
N 1800 -240 2080 -240 {}
N 2080 -240 2140 -240 {}
N 2080 -240 2080 60 {}
N 2080 60 2080 90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 120 0 0 {name=DR w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 120 0 0 {name=l20 lab=uu}
N 2080 120 2080 150 {}
N 2080 150 2080 300 {}
T {reset the delay while the supply
detector holds settled low (DR) or
the output is out of regulation (DR2)} 1840 190 0 0 0.2 0.2 {}
N 2080 60 1960 60 {}
N 1960 60 1960 90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 120 0 0 {name=DR2 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 120 0 0 {name=l21 lab=drop}
N 1960 120 1960 150 {}
N 1960 150 1960 300 {}
C {lab_wire.sym} 1950 -240 0 0 {name=l8 lab=vdel}
T {delay capacitor, 5 pF, bypass opens
0.4 ms (fast_hot) to 1.4 ms (slow_cold)
after the output regulates} 1840 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -300 0 0 {name=DL w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2200 -440 2200 -330 {}
N 2200 -330 2200 -300 {}
N 2200 -270 2200 -200 {}
N 2200 -200 2200 -130 {}
T {inverter pull-up, I_B/40 from vbp,
so the trip sits at DN's threshold
and does not follow vin} 2290 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -100 0 0 {name=DN w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2200 -100 2200 -70 {}
N 2200 -70 2200 300 {}
C {lab_pin.sym} 2160 -300 0 0 {name=l19 lab=vbp}
N 2140 -240 2140 -100 {}
N 2140 -100 2160 -100 {}
N 2200 -200 2290 -200 {}
C {lab_pin.sym} 2290 -200 0 1 {name=l9 lab=n1}
T {delay inverter, trips when vdel passes
0.45 V (fast_hot) to 0.63 V (slow_cold)} 2290 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -300 0 0 {name=RP w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 -300 0 0 {name=l10 lab=vbp}
N 2600 -440 2600 -330 {}
N 2600 -330 2600 -300 {}
N 2600 -270 2600 -200 {}
N 2600 -200 2600 -130 {}
N 2600 -200 2750 -200 {}
C {lab_pin.sym} 2750 -200 0 1 {name=l28 lab=settled}
T {settled pull-up, about I_B/40 once the
bias has started, long for a slow edge} 2700 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2600 -100 0 0 {name=CR w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
N 2600 -70 2600 300 {}
T {CR, 1 pF, holds settled and so the pass
clamp low through a 10 us supply ramp} 2700 -130 0 0 0.2 0.2 {}

N 2600 -440 3300 -440 {}
N 3300 -440 3600 -440 {}
N 3600 -440 4600 -440 {}
N 4600 -440 5400 -440 {}
N 5400 -440 5700 -440 {}
N 5700 -440 6350 -440 {}
N 2600 300 3300 300 {}
N 3300 300 3600 300 {}
N 3600 300 3720 300 {}
N 3720 300 3900 300 {}
N 3900 300 4500 300 {}
N 4500 300 4700 300 {}
N 4700 300 5400 300 {}
N 5400 300 5700 300 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -300 0 0 {name=UP w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3300 -440 3300 -330 {}
N 3300 -330 3300 -300 {}
N 3300 -270 3300 -240 {}
N 3260 -300 3240 -300 {}
N 3240 -300 3240 -240 {}
N 3240 -240 3300 -240 {}
N 3300 -240 3300 -180 {}
N 3300 -180 3300 -130 {}
C {lab_wire.sym} 3360 -180 0 0 {name=l13 lab=uw}
T {supply detector diode, uw sits
one Vsg below vin} 3390 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3280 -100 0 0 {name=US w=1u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -100 0 0 {name=l14 lab=vbn}
N 3300 -100 3300 -70 {}
N 3300 -70 3300 300 {}
T {sink, about I_B/8, holds uw
at vss while vin is low} 3340 -60 0 0 0.2 0.2 {}

N 3300 -180 3500 -180 {}
N 3500 -180 3500 -100 {}
N 3500 -100 3560 -100 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3580 -300 0 0 {name=UL w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 -300 0 0 {name=l15 lab=vbp}
N 3600 -440 3600 -330 {}
N 3600 -330 3600 -300 {}
N 3600 -270 3600 -200 {}
N 3600 -200 3600 -130 {}
T {pull-up, about I_B/40} 3690 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3580 -100 0 0 {name=UN w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3600 -100 3600 -70 {}
N 3600 -70 3600 300 {}
T {trips once vin passes Vsg + Vt. Once
settled is up, UHS adds UN2, three times
UN's width, so vin must fall 53 mV to
90 mV further before the detector resets and
the clamp cannot chatter on a slow ramp} 3340 140 0 0 0.2 0.2 {}

N 3720 -200 3720 10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 40 0 0 {name=UN2 w=6u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 40 0 0 {name=l25 lab=uw}
N 3720 40 3800 40 {}
C {lab_pin.sym} 3800 40 0 1 {name=l27 lab=vss}
N 3720 70 3720 140 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 170 0 0 {name=UHS w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 170 0 0 {name=l26 lab=settled}
N 3720 170 3720 200 {}
N 3720 200 3720 300 {}

N 3600 -200 3720 -200 {}
N 3720 -200 3800 -200 {}
N 3800 -200 3800 -100 {}
N 3800 -100 3860 -100 {}
C {lab_wire.sym} 3700 -200 0 0 {name=l16 lab=uu}

C {sg13g2_pr/sg13_hv_nmos.sym} 3880 -100 0 0 {name=RU w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3900 -130 3900 -200 {}
C {lab_pin.sym} 3900 -200 0 1 {name=l17 lab=settled}
N 3900 -100 3900 -70 {}
N 3900 -70 3900 300 {}
T {holds settled, and so the pass
clamp, low while vin is under
the threshold, so that the output
never follows a high vref in a
slow ramp} 3940 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4580 -340 0 0 {name=RT w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 -340 0 0 {name=l22 lab=vbp}
N 4600 -440 4600 -370 {}
N 4600 -370 4600 -340 {}
N 4600 -310 4600 -240 {}
T {regulation detector tail,
I_B/8 from vbp} 4690 -370 0 0 0.2 0.2 {}

N 4500 -240 4600 -240 {}
N 4600 -240 4700 -240 {}
N 4500 -240 4500 -210 {}
N 4700 -240 4700 -210 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 -180 0 0 {name=RA w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4500 -210 4500 -180 {}
N 4300 -180 4460 -180 {}
N 4500 -150 4500 0 {}
N 4500 0 4500 70 {}
T {fb side, pair in one
n-well on its tail} 4300 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -180 0 1 {name=RB w=6u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4740 -180 0 1 {name=l23 lab=vbuf}
N 4700 -210 4700 -180 {}
N 4700 -150 4700 40 {}
N 4700 40 4700 70 {}
T {1.5 times RA's width, so drop falls
once fb is within 17 mV (ss, -20 C) to
27 mV (ff, 85 C) of vbuf, 3.5 % to 5.6 %
of the output. Mismatch sigma 3.2 mV, so
a regulating part never reads as low} 4780 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4520 100 0 1 {name=RN2 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 100 0 0 {name=RN1 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4700 40 4600 40 {}
N 4600 40 4600 100 {}
N 4540 100 4600 100 {}
N 4600 100 4660 100 {}
N 4500 100 4500 130 {}
N 4500 130 4500 300 {}
N 4700 100 4700 130 {}
N 4700 130 4700 300 {}
T {mirror, long for matching} 4780 90 0 0 0.2 0.2 {}

N 4500 0 4350 0 {}
C {lab_pin.sym} 4350 0 0 0 {name=l24 lab=drop}
T {drop is high while the output is
low, during start-up and dropout} 4260 30 0 0 0.2 0.2 {}

C {lab_pin.sym} 5300 -200 0 0 {name=l29 lab=settled}
N 5300 -200 5340 -200 {}
N 5340 -300 5340 -200 {}
N 5340 -200 5340 -100 {}
N 5340 -300 5360 -300 {}
N 5340 -100 5360 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5380 -300 0 0 {name=NP w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5400 -440 5400 -330 {}
N 5400 -330 5400 -300 {}
N 5400 -270 5400 -200 {}
N 5400 -200 5400 -130 {}
T {weak pull-up, so that settled
lagging a fast supply rise
cannot lift unsettled} 5180 -400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 5380 -100 0 0 {name=NN w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5400 -100 5400 -70 {}
N 5400 -70 5400 300 {}
T {inverter, strong against NP, so it trips
once settled passes 0.54 V (fast_hot) to
0.83 V (slow_cold), DC sweeps} 5180 0 0 0 0.2 0.2 {}

N 5400 -200 5600 -200 {}
C {lab_wire.sym} 5520 -200 0 0 {name=l30 lab=unsettled}
N 5600 -200 5600 -100 {}
N 5600 -100 5660 -100 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 5680 -300 0 0 {name=HP w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5660 -300 0 0 {name=l31 lab=vbp}
N 5700 -440 5700 -330 {}
N 5700 -330 5700 -300 {}
N 5700 -270 5700 -200 {}
N 5700 -200 5700 -130 {}
T {ready pull-up, about I_B/40, so
the clamp lets go slowly} 5740 -400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 5680 -100 0 0 {name=HN w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5700 -100 5700 -70 {}
N 5700 -70 5700 300 {}
T {holds ready, and so the pass
clamp, at vss until settled is up,
and sinks CH's 0.33 uA in a 10 us ramp} 5740 0 0 0 0.2 0.2 {}

N 5700 -200 6350 -200 {}
C {sg13g2_pr/cap_cmim.sym} 6350 -300 0 0 {name=CH w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
N 6350 -440 6350 -330 {}
N 6350 -270 6350 -200 {}
N 6350 -200 6500 -200 {}
T {CH, 1 pF to vin, so ready follows
a supply step and the clamp stays
off once the output regulates} 6390 -160 0 0 0.2 0.2 {}
