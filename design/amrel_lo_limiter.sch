v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -540 0 0 {name=p3 lab=vb_tail}
C {ipin.sym} -1200 -300 0 0 {name=p4 lab=in_p}
C {ipin.sym} -1200 300 0 0 {name=p5 lab=in_n}
C {opin.sym} 560 -300 0 0 {name=p6 lab=lob_p}
C {opin.sym} 560 300 0 0 {name=p7 lab=lob_n}
N -1200 -300 -1140 -300 {lab=in_p}
C {lab_pin.sym} -1140 -300 0 1 {name=l1 sig_type=std_logic lab=in_p}
N -1200 300 -1140 300 {lab=in_n}
C {lab_pin.sym} -1140 300 0 1 {name=l2 sig_type=std_logic lab=in_n}
N 500 -300 560 -300 {lab=lob_p}
N 500 300 560 300 {lab=lob_n}
T {LIMITING PAIR AND TAIL} -1060 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} -940 -300 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
N -920 -330 -920 -350 {lab=lc_n}
C {lab_pin.sym} -920 -350 0 1 {name=l3 sig_type=std_logic lab=lc_n}
N -920 -270 -920 -250 {lab=le}
C {lab_pin.sym} -920 -250 0 1 {name=l4 sig_type=std_logic lab=le}
N -960 -300 -980 -300 {lab=in_p}
C {lab_pin.sym} -980 -300 0 0 {name=l5 sig_type=std_logic lab=in_p}
N -920 -300 -890 -300 {lab=vss}
C {lab_pin.sym} -890 -300 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -940 300 2 1 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
N -920 330 -920 350 {lab=lc_p}
C {lab_pin.sym} -920 350 0 1 {name=l7 sig_type=std_logic lab=lc_p}
N -920 270 -920 250 {lab=le}
C {lab_pin.sym} -920 250 0 1 {name=l8 sig_type=std_logic lab=le}
N -960 300 -980 300 {lab=in_n}
C {lab_pin.sym} -980 300 0 0 {name=l9 sig_type=std_logic lab=in_n}
N -920 300 -890 300 {lab=vss}
C {lab_pin.sym} -890 300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {2 mA tail, near peak fT
when fully on} -1100 -230 0 0 0.2 0.2 {}
T {2 mA tail, near peak fT
when fully on} -1100 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -940 -460 0 0 {name=RLN w=4u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
N -940 -490 -940 -510 {lab=lvdd}
C {lab_pin.sym} -940 -510 0 1 {name=l11 sig_type=std_logic lab=lvdd}
N -940 -430 -940 -410 {lab=lc_n}
C {lab_pin.sym} -940 -410 0 1 {name=l12 sig_type=std_logic lab=lc_n}
C {sg13g2_pr/rppd.sym} -940 460 0 0 {name=RLP w=4u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
N -940 430 -940 410 {lab=lc_p}
C {lab_pin.sym} -940 410 0 1 {name=l13 sig_type=std_logic lab=lc_p}
N -940 490 -940 510 {lab=lvdd}
C {lab_pin.sym} -940 510 0 1 {name=l14 sig_type=std_logic lab=lvdd}
T {240 ohm load} -900 -480 0 0 0.2 0.2 {}
T {240 ohm load} -900 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -480 0 0 {name=RD w=20u l=3.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N -700 -510 -700 -530 {lab=vdd}
C {lab_pin.sym} -700 -530 0 1 {name=l15 sig_type=std_logic lab=vdd}
N -700 -450 -700 -430 {lab=lvdd}
C {lab_pin.sym} -700 -430 0 1 {name=l16 sig_type=std_logic lab=lvdd}
T {45 ohm common drop keeps
the pair VCE under 1.6 V} -680 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -520 -480 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N -520 -510 -520 -530 {lab=lvdd}
C {lab_pin.sym} -520 -530 0 1 {name=l17 sig_type=std_logic lab=lvdd}
N -520 -450 -520 -430 {lab=vss}
C {lab_pin.sym} -520 -430 0 1 {name=l18 sig_type=std_logic lab=vss}
T {local supply
decoupling} -480 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -700 0 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=5}
N -680 -30 -680 -50 {lab=le}
C {lab_pin.sym} -680 -50 0 1 {name=l19 sig_type=std_logic lab=le}
N -680 30 -680 50 {lab=lte}
C {lab_pin.sym} -680 50 0 1 {name=l20 sig_type=std_logic lab=lte}
N -720 0 -740 0 {lab=vb_tail}
C {lab_pin.sym} -740 0 0 0 {name=l21 sig_type=std_logic lab=vb_tail}
N -680 0 -650 0 {lab=vss}
C {lab_pin.sym} -650 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -580 0 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=5}
N -560 -30 -560 -50 {lab=le}
C {lab_pin.sym} -560 -50 0 1 {name=l23 sig_type=std_logic lab=le}
N -560 30 -560 50 {lab=lte}
C {lab_pin.sym} -560 50 0 1 {name=l24 sig_type=std_logic lab=lte}
N -600 0 -620 0 {lab=vb_tail}
C {lab_pin.sym} -620 0 0 0 {name=l25 sig_type=std_logic lab=vb_tail}
N -560 0 -530 0 {lab=vss}
C {lab_pin.sym} -530 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -460 0 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=5}
N -440 -30 -440 -50 {lab=le}
C {lab_pin.sym} -440 -50 0 1 {name=l27 sig_type=std_logic lab=le}
N -440 30 -440 50 {lab=lte}
C {lab_pin.sym} -440 50 0 1 {name=l28 sig_type=std_logic lab=lte}
N -480 0 -500 0 {lab=vb_tail}
C {lab_pin.sym} -500 0 0 0 {name=l29 sig_type=std_logic lab=vb_tail}
N -440 0 -410 0 {lab=vss}
C {lab_pin.sym} -410 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -340 0 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=5}
N -320 -30 -320 -50 {lab=le}
C {lab_pin.sym} -320 -50 0 1 {name=l31 sig_type=std_logic lab=le}
N -320 30 -320 50 {lab=lte}
C {lab_pin.sym} -320 50 0 1 {name=l32 sig_type=std_logic lab=lte}
N -360 0 -380 0 {lab=vb_tail}
C {lab_pin.sym} -380 0 0 0 {name=l33 sig_type=std_logic lab=vb_tail}
N -320 0 -290 0 {lab=vss}
C {lab_pin.sym} -290 0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {four Nx = 5 make the 2 mA tail, 0.1 mA an emitter like
the reference diode. The kit draws one area an instance
whatever its Nx, so four draws average the tail current
and with it the limiter's delay.} -720 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 260 0 0 {name=RS1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N -700 230 -700 210 {lab=lte}
C {lab_pin.sym} -700 210 0 1 {name=l35 sig_type=std_logic lab=lte}
N -700 290 -700 310 {lab=vss}
C {lab_pin.sym} -700 310 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -580 260 0 0 {name=RS2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N -580 230 -580 210 {lab=lte}
C {lab_pin.sym} -580 210 0 1 {name=l37 sig_type=std_logic lab=lte}
N -580 290 -580 310 {lab=vss}
C {lab_pin.sym} -580 310 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -460 260 0 0 {name=RS3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N -460 230 -460 210 {lab=lte}
C {lab_pin.sym} -460 210 0 1 {name=l39 sig_type=std_logic lab=lte}
N -460 290 -460 310 {lab=vss}
C {lab_pin.sym} -460 310 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -340 260 0 0 {name=RS4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N -340 230 -340 210 {lab=lte}
C {lab_pin.sym} -340 210 0 1 {name=l41 sig_type=std_logic lab=lte}
N -340 290 -340 310 {lab=vss}
C {lab_pin.sym} -340 310 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -220 260 0 0 {name=RS5 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N -220 230 -220 210 {lab=lte}
C {lab_pin.sym} -220 210 0 1 {name=l43 sig_type=std_logic lab=lte}
N -220 290 -220 310 {lab=vss}
C {lab_pin.sym} -220 310 0 1 {name=l44 sig_type=std_logic lab=vss}
T {unit, five in parallel drop 0.15 V at 2 mA} -720 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 0 0 0 {name=RLE w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N -100 -30 -100 -50 {lab=le}
C {lab_pin.sym} -100 -50 0 1 {name=l45 sig_type=std_logic lab=le}
N -100 30 -100 50 {lab=vss}
C {lab_pin.sym} -100 50 0 1 {name=l46 sig_type=std_logic lab=vss}
T {5 kohm keeps the pair
conducting when vb_tail
is down} -80 40 0 0 0.2 0.2 {}
T {FOLLOWERS AND COUPLING TO THE QUAD BASES} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 120 -300 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
N 140 -330 140 -350 {lab=lvdd}
C {lab_pin.sym} 140 -350 0 1 {name=l47 sig_type=std_logic lab=lvdd}
N 140 -270 140 -250 {lab=fo_p}
C {lab_pin.sym} 140 -250 0 1 {name=l48 sig_type=std_logic lab=fo_p}
N 100 -300 80 -300 {lab=lc_p}
C {lab_pin.sym} 80 -300 0 0 {name=l49 sig_type=std_logic lab=lc_p}
N 140 -300 170 -300 {lab=vss}
C {lab_pin.sym} 170 -300 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 300 2 1 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
N 140 330 140 350 {lab=lvdd}
C {lab_pin.sym} 140 350 0 1 {name=l51 sig_type=std_logic lab=lvdd}
N 140 270 140 250 {lab=fo_n}
C {lab_pin.sym} 140 250 0 1 {name=l52 sig_type=std_logic lab=fo_n}
N 100 300 80 300 {lab=lc_n}
C {lab_pin.sym} 80 300 0 0 {name=l53 sig_type=std_logic lab=lc_n}
N 140 300 170 300 {lab=vss}
C {lab_pin.sym} 170 300 0 1 {name=l54 sig_type=std_logic lab=vss}
T {2.5 mA, at peak fT, which keeps the
output impedance low at 60 GHz} 20 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 -160 0 0 {name=RSF1 w=2u l=2.7u model=rppd body=vss spiceprefix=X b=0 m=1}
N 340 -190 340 -210 {lab=fo_p}
C {lab_pin.sym} 340 -210 0 1 {name=l55 sig_type=std_logic lab=fo_p}
N 340 -130 340 -110 {lab=vss}
C {lab_pin.sym} 340 -110 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 340 160 0 0 {name=RSF2 w=2u l=2.7u model=rppd body=vss spiceprefix=X b=0 m=1}
N 340 130 340 110 {lab=fo_n}
C {lab_pin.sym} 340 110 0 1 {name=l57 sig_type=std_logic lab=fo_n}
N 340 190 340 210 {lab=vss}
C {lab_pin.sym} 340 210 0 1 {name=l58 sig_type=std_logic lab=vss}
T {470 ohm pull-down, 2.5 mA; a
resistor stands off vdd
without the reference} 380 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 470 -300 3 0 {name=COP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 470 300 3 0 {name=CON model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 440 -300 400 -300 {lab=fo_p}
C {lab_pin.sym} 400 -300 0 0 {name=l59 sig_type=std_logic lab=fo_p}
N 440 300 400 300 {lab=fo_n}
C {lab_pin.sym} 400 300 0 0 {name=l60 sig_type=std_logic lab=fo_n}
T {about 300 fF, 9 ohm at 60 GHz} 400 -380 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -1200 600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -1200 700 0 0 {name=WCP model=cparasitic C=8f spiceprefix=X}
N -1200 670 -1200 650 {lab=lc_p}
C {lab_pin.sym} -1200 650 0 1 {name=l61 sig_type=std_logic lab=lc_p}
N -1200 730 -1200 750 {lab=vss}
C {lab_pin.sym} -1200 750 0 1 {name=l62 sig_type=std_logic lab=vss}
T {pair collector wiring} -1200 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1020 700 0 0 {name=WCN model=cparasitic C=8f spiceprefix=X}
N -1020 670 -1020 650 {lab=lc_n}
C {lab_pin.sym} -1020 650 0 1 {name=l63 sig_type=std_logic lab=lc_n}
N -1020 730 -1020 750 {lab=vss}
C {lab_pin.sym} -1020 750 0 1 {name=l64 sig_type=std_logic lab=vss}
T {pair collector wiring} -1020 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -840 700 0 0 {name=WFP model=cparasitic C=8f spiceprefix=X}
N -840 670 -840 650 {lab=fo_p}
C {lab_pin.sym} -840 650 0 1 {name=l65 sig_type=std_logic lab=fo_p}
N -840 730 -840 750 {lab=vss}
C {lab_pin.sym} -840 750 0 1 {name=l66 sig_type=std_logic lab=vss}
T {follower output wiring} -840 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -660 700 0 0 {name=WFN model=cparasitic C=8f spiceprefix=X}
N -660 670 -660 650 {lab=fo_n}
C {lab_pin.sym} -660 650 0 1 {name=l67 sig_type=std_logic lab=fo_n}
N -660 730 -660 750 {lab=vss}
C {lab_pin.sym} -660 750 0 1 {name=l68 sig_type=std_logic lab=vss}
T {follower output wiring} -660 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -480 700 0 0 {name=WBP model=cparasitic C=5f spiceprefix=X}
N -480 670 -480 650 {lab=in_p}
C {lab_pin.sym} -480 650 0 1 {name=l69 sig_type=std_logic lab=in_p}
N -480 730 -480 750 {lab=vss}
C {lab_pin.sym} -480 750 0 1 {name=l70 sig_type=std_logic lab=vss}
T {pair base wiring} -480 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 700 0 0 {name=WBN model=cparasitic C=5f spiceprefix=X}
N -300 670 -300 650 {lab=in_n}
C {lab_pin.sym} -300 650 0 1 {name=l71 sig_type=std_logic lab=in_n}
N -300 730 -300 750 {lab=vss}
C {lab_pin.sym} -300 750 0 1 {name=l72 sig_type=std_logic lab=vss}
T {pair base wiring} -300 760 0 0 0.2 0.2 {}
