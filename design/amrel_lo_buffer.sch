v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT COUPLING AND TERMINATION} -1260 -360 0 0 0.4 0.4 {}
T {about 400 fF input coupling} -1160 -275 0 0 0.2 0.2 {}
T {25 ohm, four make the 100 ohm
termination} -1010 -275 0 0 0.2 0.2 {}
T {25 ohm, the pair base taps the
middle for half the swing} -880 -220 0 0 0.2 0.2 {}
T {about 400 fF input coupling} -1160 325 0 0 0.2 0.2 {}
T {25 ohm, four make the 100 ohm
termination} -1010 325 0 0 0.2 0.2 {}
T {25 ohm, the pair base taps the
middle for half the swing} -880 190 0 0 0.2 0.2 {}
T {860 fF to vdd holds the centre tap
at LO ground and lifts vb_lo with a
30 ns supply ramp, which keeps the
pair under 1.6 V without the reference} -800 -10 0 0 0.2 0.2 {}
T {LIMITING PAIR AND TAIL} -720 -560 0 0 0.4 0.4 {}
T {2 mA tail, near peak fT when
fully on} -680 -60 0 0 0.2 0.2 {}
T {2 mA tail, near peak fT when
fully on} -680 160 0 0 0.2 0.2 {}
T {240 ohm load; the larger LO swing
when hot outweighs the lower pole} -740 -330 0 0 0.2 0.2 {}
T {240 ohm load; the larger LO swing
when hot outweighs the lower pole} -740 320 0 0 0.2 0.2 {}
T {45 ohm common drop keeps the
pair VCE under 1.6 V at 2.8 V} -410 -420 0 0 0.2 0.2 {}
T {local supply decoupling} -310 -320 0 0 0.2 0.2 {}
T {1 mA, 0.1 mA an emitter like
the reference diode} -460 -40 0 0 0.2 0.2 {}
T {unit, five in parallel drop
0.15 V at 2 mA} -470 215 0 0 0.2 0.2 {}
T {5 kohm keeps the pair conducting
and the tail VCE low when vb_tail
is down} -180 20 0 0 0.2 0.2 {}
T {FOLLOWERS AND COUPLING TO THE QUAD BASES} -40 -560 0 0 0.4 0.4 {}
T {2.5 mA, high fT keeps the output
impedance low at 60 GHz} 160 -250 0 0 0.2 0.2 {}
T {about 300 fF, 9 ohm at 60 GHz} 190 -165 0 0 0.2 0.2 {}
T {470 ohm pull-down, 2.5 mA, most of
the quad-base charge current at
60 GHz; a resistor stands off vdd
without the reference} 170 -90 0 0 0.2 0.2 {}
T {2.5 mA, high fT keeps the output
impedance low at 60 GHz} 160 220 0 0 0.2 0.2 {}
T {about 300 fF, 9 ohm at 60 GHz} 190 145 0 0 0.2 0.2 {}
T {470 ohm pull-down, 2.5 mA, most of
the quad-base charge current at
60 GHz; a resistor stands off vdd
without the reference} 170 30 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -1260 460 0 0 0.4 0.4 {}
T {pair collector wiring} -1260 600 0 0 0.2 0.2 {}
T {pair collector wiring} -1080 600 0 0 0.2 0.2 {}
T {follower output wiring} -900 600 0 0 0.2 0.2 {}
T {follower output wiring} -720 600 0 0 0.2 0.2 {}
T {pair base wiring} -540 600 0 0 0.2 0.2 {}
T {pair base wiring} -360 600 0 0 0.2 0.2 {}
N -1240 -300 -1150 -300 {lab=lo_p}
N -1090 -300 -1010 -300 {lab=lt_p}
N -950 -300 -900 -300 {lab=lb_p}
N -900 -300 -700 -300 {lab=lb_p}
N -900 -300 -900 -270 {lab=lb_p}
N -1240 300 -1150 300 {lab=lo_n}
N -1090 300 -1010 300 {lab=lt_n}
N -950 300 -900 300 {lab=lb_n}
N -900 300 -700 300 {lab=lb_n}
N -900 270 -900 300 {lab=lb_n}
N -900 -210 -900 -60 {lab=vb_lo}
N -900 -60 -900 210 {lab=vb_lo}
N -900 -60 -820 -60 {lab=vb_lo}
N -700 -300 -700 -120 {lab=lb_p}
N -700 -120 -620 -120 {lab=lb_p}
N -700 120 -700 300 {lab=lb_n}
N -700 120 -620 120 {lab=lb_n}
N -580 -120 -550 -120 {lab=vss}
N -580 120 -550 120 {lab=vss}
N -580 -260 -580 -150 {lab=lc_n}
N -580 -360 -580 -320 {lab=lvdd}
N -580 150 -580 260 {lab=lc_p}
N -580 320 -580 360 {lab=lvdd}
N -580 -360 -450 -360 {lab=lvdd}
N -450 -360 -330 -360 {lab=lvdd}
N -330 -360 120 -360 {lab=lvdd}
N -580 360 120 360 {lab=lvdd}
N -580 0 -420 0 {lab=le}
N -420 0 -300 0 {lab=le}
N -300 0 -200 0 {lab=le}
N -580 -90 -580 0 {lab=le}
N -580 0 -580 90 {lab=le}
N -420 0 -420 20 {lab=le}
N -420 50 -390 50 {lab=vss}
N -420 80 -420 110 {lab=lte}
N -300 0 -300 20 {lab=le}
N -300 50 -270 50 {lab=vss}
N -300 80 -300 110 {lab=lte}
N -460 110 -420 110 {lab=lte}
N -420 110 -400 110 {lab=lte}
N -400 110 -340 110 {lab=lte}
N -340 110 -300 110 {lab=lte}
N -300 110 -280 110 {lab=lte}
N -280 110 -220 110 {lab=lte}
N -460 110 -460 140 {lab=lte}
N -400 110 -400 140 {lab=lte}
N -340 110 -340 140 {lab=lte}
N -280 110 -280 140 {lab=lte}
N -220 110 -220 140 {lab=lte}
N -460 200 -400 200 {lab=vss}
N -400 200 -340 200 {lab=vss}
N -340 200 -280 200 {lab=vss}
N -280 200 -220 200 {lab=vss}
N -580 -260 0 -260 {lab=lc_n}
N 0 -260 0 -200 {lab=lc_n}
N 0 -200 80 -200 {lab=lc_n}
N 120 -360 120 -230 {lab=lvdd}
N 120 -200 150 -200 {lab=vss}
N 120 -170 120 -120 {lab=fo_n}
N 120 -120 120 -90 {lab=fo_n}
N 120 -120 190 -120 {lab=fo_n}
N 250 -120 320 -120 {lab=lob_n}
N -580 260 0 260 {lab=lc_p}
N 0 200 0 260 {lab=lc_p}
N 0 200 80 200 {lab=lc_p}
N 120 230 120 360 {lab=lvdd}
N 120 200 150 200 {lab=vss}
N 120 90 120 120 {lab=fo_p}
N 120 120 120 170 {lab=fo_p}
N 120 120 190 120 {lab=fo_p}
N 250 120 320 120 {lab=lob_p}
C {iopin.sym} -1260 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1260 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -1240 -300 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -1240 300 0 0 {name=p4 lab=lo_n}
C {opin.sym} 320 120 0 0 {name=p5 lab=lob_p}
C {opin.sym} 320 -120 0 0 {name=p6 lab=lob_n}
C {ipin.sym} -1260 -440 0 0 {name=p7 lab=vb_tail}
C {ipin.sym} -1260 -400 0 0 {name=p9 lab=vb_lo}
C {sg13g2_pr/cap_cmim.sym} -1120 -300 3 0 {name=CIP model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -980 -300 3 0 {name=RTP1 w=10u l=0.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1050 -300 0 1 {name=l1 sig_type=std_logic lab=lt_p}
C {lab_pin.sym} -800 -300 0 1 {name=l2 sig_type=std_logic lab=lb_p}
C {sg13g2_pr/rppd.sym} -900 -240 0 0 {name=RTP2 w=10u l=0.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1120 300 3 0 {name=CIN model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -980 300 3 0 {name=RTN1 w=10u l=0.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1050 300 0 1 {name=l3 sig_type=std_logic lab=lt_n}
C {lab_pin.sym} -800 300 0 1 {name=l4 sig_type=std_logic lab=lb_n}
C {sg13g2_pr/rppd.sym} -900 240 2 0 {name=RTN2 w=10u l=0.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 60 0 0 {name=l5 sig_type=std_logic lab=vb_lo}
C {sg13g2_pr/cap_cmim.sym} -820 -30 0 0 {name=CDL model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} -820 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} -600 -120 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -600 120 2 1 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -550 -120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -550 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -580 -290 0 0 {name=RLN w=4u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -260 0 1 {name=l9 sig_type=std_logic lab=lc_n}
C {sg13g2_pr/rppd.sym} -580 290 2 0 {name=RLP w=4u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 260 0 1 {name=l10 sig_type=std_logic lab=lc_p}
C {sg13g2_pr/rppd.sym} -450 -390 0 0 {name=RD w=20u l=3.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 -420 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -330 -330 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -330 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 360 0 1 {name=l13 sig_type=std_logic lab=lvdd}
C {lab_pin.sym} -200 -360 0 1 {name=l14 sig_type=std_logic lab=lvdd}
C {lab_pin.sym} -500 0 0 1 {name=l15 sig_type=std_logic lab=le}
C {sg13g2_pr/npn13G2.sym} -440 50 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -460 50 0 0 {name=l16 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} -390 50 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -320 50 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -340 50 0 0 {name=l18 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} -270 50 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 110 0 1 {name=l20 sig_type=std_logic lab=lte}
C {sg13g2_pr/rppd.sym} -460 170 0 0 {name=RS1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -400 170 0 0 {name=RS2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -340 170 0 0 {name=RS3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -280 170 0 0 {name=RS4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -220 170 0 0 {name=RS5 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 30 0 0 {name=RLE w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 60 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 150 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 -120 3 0 {name=CON model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -120 0 1 {name=l24 sig_type=std_logic lab=fo_n}
C {sg13g2_pr/rppd.sym} 120 -60 0 0 {name=RSF2 w=2u l=2.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 200 2 1 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 150 200 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 120 3 0 {name=COP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 160 120 0 1 {name=l27 sig_type=std_logic lab=fo_p}
C {sg13g2_pr/rppd.sym} 120 60 2 0 {name=RSF1 w=2u l=2.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 30 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1240 560 0 0 {name=WCP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -1240 530 0 1 {name=l29 sig_type=std_logic lab=lc_p}
C {lab_pin.sym} -1240 590 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1060 560 0 0 {name=WCN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -1060 530 0 1 {name=l31 sig_type=std_logic lab=lc_n}
C {lab_pin.sym} -1060 590 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -880 560 0 0 {name=WFP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -880 530 0 1 {name=l33 sig_type=std_logic lab=fo_p}
C {lab_pin.sym} -880 590 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -700 560 0 0 {name=WFN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -700 530 0 1 {name=l35 sig_type=std_logic lab=fo_n}
C {lab_pin.sym} -700 590 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -520 560 0 0 {name=WBP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -520 530 0 1 {name=l37 sig_type=std_logic lab=lb_p}
C {lab_pin.sym} -520 590 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -340 560 0 0 {name=WBN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -340 530 0 1 {name=l39 sig_type=std_logic lab=lb_n}
C {lab_pin.sym} -340 590 0 1 {name=l40 sig_type=std_logic lab=vss}
