v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -150 60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -150 100 0 0 {name=p2 lab=vss}
C {ipin.sym} -150 140 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -150 180 0 0 {name=p4 lab=lo_n}
C {opin.sym} 2860 60 0 0 {name=p5 lab=lob_p}
C {opin.sym} 2860 100 0 0 {name=p6 lab=lob_n}
C {ipin.sym} -150 220 0 0 {name=p7 lab=vb_tail}
C {ipin.sym} -150 300 0 0 {name=p9 lab=vb_lo}
T {INPUT COUPLING AND TAPPED TERMINATION} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 60 110 0 0 {name=CIP model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N 60 80 60 50 {lab=lo_p}
C {lab_pin.sym} 60 50 0 1 {name=l1 sig_type=std_logic lab=lo_p}
N 60 140 60 170 {lab=lt_p}
C {lab_pin.sym} 60 170 0 1 {name=l2 sig_type=std_logic lab=lt_p}
T {about 400 fF input coupling} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 110 0 0 {name=RTP1 w=10u l=0.83u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 80 260 50 {lab=lt_p}
C {lab_pin.sym} 260 50 0 1 {name=l3 sig_type=std_logic lab=lt_p}
N 260 140 260 170 {lab=lb_p}
C {lab_pin.sym} 260 170 0 1 {name=l4 sig_type=std_logic lab=lb_p}
T {25 ohm, four make the 100 ohm
termination} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 490 110 0 0 {name=RTP2 w=10u l=0.83u model=rppd body=vss spiceprefix=X b=0 m=1}
N 490 80 490 50 {lab=lb_p}
C {lab_pin.sym} 490 50 0 1 {name=l5 sig_type=std_logic lab=lb_p}
N 490 140 490 170 {lab=vb_lo}
C {lab_pin.sym} 490 170 0 1 {name=l6 sig_type=std_logic lab=vb_lo}
T {25 ohm, the pair base taps the
middle for half the swing} 470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 340 0 0 {name=CIN model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N 60 310 60 280 {lab=lo_n}
C {lab_pin.sym} 60 280 0 1 {name=l7 sig_type=std_logic lab=lo_n}
N 60 370 60 400 {lab=lt_n}
C {lab_pin.sym} 60 400 0 1 {name=l8 sig_type=std_logic lab=lt_n}
T {about 400 fF input coupling} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 340 0 0 {name=RTN1 w=10u l=0.83u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 310 260 280 {lab=lt_n}
C {lab_pin.sym} 260 280 0 1 {name=l9 sig_type=std_logic lab=lt_n}
N 260 370 260 400 {lab=lb_n}
C {lab_pin.sym} 260 400 0 1 {name=l10 sig_type=std_logic lab=lb_n}
T {25 ohm, four make the 100 ohm
termination} 240 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 490 340 0 0 {name=RTN2 w=10u l=0.83u model=rppd body=vss spiceprefix=X b=0 m=1}
N 490 310 490 280 {lab=lb_n}
C {lab_pin.sym} 490 280 0 1 {name=l11 sig_type=std_logic lab=lb_n}
N 490 370 490 400 {lab=vb_lo}
C {lab_pin.sym} 490 400 0 1 {name=l12 sig_type=std_logic lab=vb_lo}
T {25 ohm, the pair base taps the
middle for half the swing} 470 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 570 0 0 {name=CDL model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 60 540 60 510 {lab=vb_lo}
C {lab_pin.sym} 60 510 0 1 {name=l13 sig_type=std_logic lab=vb_lo}
N 60 600 60 630 {lab=vss}
C {lab_pin.sym} 60 630 0 1 {name=l14 sig_type=std_logic lab=vss}
T {holds the termination centre
tap at LO ground} 40 650 0 0 0.2 0.2 {}
T {LIMITING PAIR} 790 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 820 110 0 0 {name=RD w=20u l=3.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 820 80 820 50 {lab=vdd}
C {lab_pin.sym} 820 50 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 820 140 820 170 {lab=lvdd}
C {lab_pin.sym} 820 170 0 1 {name=l16 sig_type=std_logic lab=lvdd}
T {45 ohm common drop keeps the
pair VCE under 1.6 V at 2.8 V} 800 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 110 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 1080 80 1080 50 {lab=lvdd}
C {lab_pin.sym} 1080 50 0 1 {name=l17 sig_type=std_logic lab=lvdd}
N 1080 140 1080 170 {lab=vss}
C {lab_pin.sym} 1080 170 0 1 {name=l18 sig_type=std_logic lab=vss}
T {local supply decoupling} 1060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 110 0 0 {name=RLP w=4u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1260 80 1260 50 {lab=lvdd}
C {lab_pin.sym} 1260 50 0 1 {name=l19 sig_type=std_logic lab=lvdd}
N 1260 140 1260 170 {lab=lc_p}
C {lab_pin.sym} 1260 170 0 1 {name=l20 sig_type=std_logic lab=lc_p}
T {240 ohm load; the larger LO swing
when hot outweighs the lower pole} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1490 110 0 0 {name=RLN w=4u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1490 80 1490 50 {lab=lvdd}
C {lab_pin.sym} 1490 50 0 1 {name=l21 sig_type=std_logic lab=lvdd}
N 1490 140 1490 170 {lab=lc_n}
C {lab_pin.sym} 1490 170 0 1 {name=l22 sig_type=std_logic lab=lc_n}
T {240 ohm load; the larger LO swing
when hot outweighs the lower pole} 1470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 860 340 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
N 880 310 880 280 {lab=lc_n}
C {lab_pin.sym} 880 280 0 1 {name=l23 sig_type=std_logic lab=lc_n}
C {lab_pin.sym} 840 340 0 0 {name=l24 sig_type=std_logic lab=lb_p}
N 880 370 880 400 {lab=le}
C {lab_pin.sym} 880 400 0 1 {name=l25 sig_type=std_logic lab=le}
N 880 340 950 340 {lab=vss}
C {lab_pin.sym} 950 340 0 1 {name=l26 sig_type=std_logic lab=vss}
T {2 mA tail, near peak fT when
fully on} 840 420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1110 340 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
N 1130 310 1130 280 {lab=lc_p}
C {lab_pin.sym} 1130 280 0 1 {name=l27 sig_type=std_logic lab=lc_p}
C {lab_pin.sym} 1090 340 0 0 {name=l28 sig_type=std_logic lab=lb_n}
N 1130 370 1130 400 {lab=le}
C {lab_pin.sym} 1130 400 0 1 {name=l29 sig_type=std_logic lab=le}
N 1130 340 1200 340 {lab=vss}
C {lab_pin.sym} 1200 340 0 1 {name=l30 sig_type=std_logic lab=vss}
T {2 mA tail, near peak fT when
fully on} 1090 420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 880 570 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=10}
N 900 540 900 510 {lab=le}
C {lab_pin.sym} 900 510 0 1 {name=l31 sig_type=std_logic lab=le}
C {lab_pin.sym} 860 570 0 0 {name=l32 sig_type=std_logic lab=vb_tail}
N 900 600 900 630 {lab=lte}
C {lab_pin.sym} 900 630 0 1 {name=l33 sig_type=std_logic lab=lte}
N 900 570 970 570 {lab=vss}
C {lab_pin.sym} 970 570 0 1 {name=l34 sig_type=std_logic lab=vss}
T {1 mA, 0.1 mA an emitter like
the reference diode} 860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1150 570 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=10}
N 1170 540 1170 510 {lab=le}
C {lab_pin.sym} 1170 510 0 1 {name=l35 sig_type=std_logic lab=le}
C {lab_pin.sym} 1130 570 0 0 {name=l36 sig_type=std_logic lab=vb_tail}
N 1170 600 1170 630 {lab=lte}
C {lab_pin.sym} 1170 630 0 1 {name=l37 sig_type=std_logic lab=lte}
N 1170 570 1240 570 {lab=vss}
C {lab_pin.sym} 1240 570 0 1 {name=l38 sig_type=std_logic lab=vss}
T {1 mA, 0.1 mA an emitter like
the reference diode} 1130 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 800 0 0 {name=RS1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 820 770 820 740 {lab=lte}
C {lab_pin.sym} 820 740 0 1 {name=l39 sig_type=std_logic lab=lte}
N 820 830 820 860 {lab=vss}
C {lab_pin.sym} 820 860 0 1 {name=l40 sig_type=std_logic lab=vss}
T {unit, five in parallel drop
0.15 V at 2 mA} 800 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1010 800 0 0 {name=RS2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1010 770 1010 740 {lab=lte}
C {lab_pin.sym} 1010 740 0 1 {name=l41 sig_type=std_logic lab=lte}
N 1010 830 1010 860 {lab=vss}
C {lab_pin.sym} 1010 860 0 1 {name=l42 sig_type=std_logic lab=vss}
T {unit} 990 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 800 0 0 {name=RS3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1180 770 1180 740 {lab=lte}
C {lab_pin.sym} 1180 740 0 1 {name=l43 sig_type=std_logic lab=lte}
N 1180 830 1180 860 {lab=vss}
C {lab_pin.sym} 1180 860 0 1 {name=l44 sig_type=std_logic lab=vss}
T {unit} 1160 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 800 0 0 {name=RS4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1350 770 1350 740 {lab=lte}
C {lab_pin.sym} 1350 740 0 1 {name=l45 sig_type=std_logic lab=lte}
N 1350 830 1350 860 {lab=vss}
C {lab_pin.sym} 1350 860 0 1 {name=l46 sig_type=std_logic lab=vss}
T {unit} 1330 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 800 0 0 {name=RS5 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1520 770 1520 740 {lab=lte}
C {lab_pin.sym} 1520 740 0 1 {name=l47 sig_type=std_logic lab=lte}
N 1520 830 1520 860 {lab=vss}
C {lab_pin.sym} 1520 860 0 1 {name=l48 sig_type=std_logic lab=vss}
T {unit} 1500 880 0 0 0.2 0.2 {}
T {FOLLOWERS AND COUPLING TO THE QUAD BASES} 1790 0 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1860 110 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
N 1880 80 1880 50 {lab=lvdd}
C {lab_pin.sym} 1880 50 0 1 {name=l49 sig_type=std_logic lab=lvdd}
C {lab_pin.sym} 1840 110 0 0 {name=l50 sig_type=std_logic lab=lc_p}
N 1880 140 1880 170 {lab=fo_p}
C {lab_pin.sym} 1880 170 0 1 {name=l51 sig_type=std_logic lab=fo_p}
N 1880 110 1950 110 {lab=vss}
C {lab_pin.sym} 1950 110 0 1 {name=l52 sig_type=std_logic lab=vss}
T {2 mA, high fT keeps the output
impedance low at 60 GHz} 1840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2120 110 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
N 2140 80 2140 50 {lab=lvdd}
C {lab_pin.sym} 2140 50 0 1 {name=l53 sig_type=std_logic lab=lvdd}
C {lab_pin.sym} 2100 110 0 0 {name=l54 sig_type=std_logic lab=lc_n}
N 2140 140 2140 170 {lab=fo_n}
C {lab_pin.sym} 2140 170 0 1 {name=l55 sig_type=std_logic lab=fo_n}
N 2140 110 2210 110 {lab=vss}
C {lab_pin.sym} 2210 110 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2 mA, high fT keeps the output
impedance low at 60 GHz} 2100 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2370 110 0 0 {name=COP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 2370 80 2370 50 {lab=fo_p}
C {lab_pin.sym} 2370 50 0 1 {name=l57 sig_type=std_logic lab=fo_p}
N 2370 140 2370 170 {lab=lob_p}
C {lab_pin.sym} 2370 170 0 1 {name=l58 sig_type=std_logic lab=lob_p}
T {about 300 fF, 9 ohm at 60 GHz} 2350 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2620 110 0 0 {name=CON model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 2620 80 2620 50 {lab=fo_n}
C {lab_pin.sym} 2620 50 0 1 {name=l59 sig_type=std_logic lab=fo_n}
N 2620 140 2620 170 {lab=lob_n}
C {lab_pin.sym} 2620 170 0 1 {name=l60 sig_type=std_logic lab=lob_n}
T {about 300 fF, 9 ohm at 60 GHz} 2600 190 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 1790 780 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1820 890 0 0 {name=WCP model=cparasitic C=8f spiceprefix=X}
N 1820 860 1820 830 {lab=lc_p}
C {lab_pin.sym} 1820 830 0 1 {name=l61 sig_type=std_logic lab=lc_p}
N 1820 920 1820 950 {lab=vss}
C {lab_pin.sym} 1820 950 0 1 {name=l62 sig_type=std_logic lab=vss}
T {pair collector wiring} 1800 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 890 0 0 {name=WCN model=cparasitic C=8f spiceprefix=X}
N 1980 860 1980 830 {lab=lc_n}
C {lab_pin.sym} 1980 830 0 1 {name=l63 sig_type=std_logic lab=lc_n}
N 1980 920 1980 950 {lab=vss}
C {lab_pin.sym} 1980 950 0 1 {name=l64 sig_type=std_logic lab=vss}
T {pair collector wiring} 1960 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 890 0 0 {name=WFP model=cparasitic C=8f spiceprefix=X}
N 2140 860 2140 830 {lab=fo_p}
C {lab_pin.sym} 2140 830 0 1 {name=l65 sig_type=std_logic lab=fo_p}
N 2140 920 2140 950 {lab=vss}
C {lab_pin.sym} 2140 950 0 1 {name=l66 sig_type=std_logic lab=vss}
T {follower output wiring} 2120 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2310 890 0 0 {name=WFN model=cparasitic C=8f spiceprefix=X}
N 2310 860 2310 830 {lab=fo_n}
C {lab_pin.sym} 2310 830 0 1 {name=l67 sig_type=std_logic lab=fo_n}
N 2310 920 2310 950 {lab=vss}
C {lab_pin.sym} 2310 950 0 1 {name=l68 sig_type=std_logic lab=vss}
T {follower output wiring} 2290 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2480 890 0 0 {name=WBP model=cparasitic C=5f spiceprefix=X}
N 2480 860 2480 830 {lab=lb_p}
C {lab_pin.sym} 2480 830 0 1 {name=lw1 sig_type=std_logic lab=lb_p}
N 2480 920 2480 950 {lab=vss}
C {lab_pin.sym} 2480 950 0 1 {name=lw2 sig_type=std_logic lab=vss}
T {pair base wiring} 2460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2650 890 0 0 {name=WBN model=cparasitic C=5f spiceprefix=X}
N 2650 860 2650 830 {lab=lb_n}
C {lab_pin.sym} 2650 830 0 1 {name=lw3 sig_type=std_logic lab=lb_n}
N 2650 920 2650 950 {lab=vss}
C {lab_pin.sym} 2650 950 0 1 {name=lw4 sig_type=std_logic lab=vss}
T {pair base wiring} 2630 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1890 340 0 0 {name=RSF1 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1890 310 1890 280 {lab=fo_p}
C {lab_pin.sym} 1890 280 0 1 {name=l69 sig_type=std_logic lab=fo_p}
N 1890 370 1890 400 {lab=vss}
C {lab_pin.sym} 1890 400 0 1 {name=l70 sig_type=std_logic lab=vss}
T {600 ohm follower load, 2 mA; no
sink device to stand off vdd without
the reference} 1870 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 340 0 0 {name=RSF2 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2120 310 2120 280 {lab=fo_n}
C {lab_pin.sym} 2120 280 0 1 {name=l71 sig_type=std_logic lab=fo_n}
N 2120 370 2120 400 {lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {600 ohm follower load, 2 mA; no
sink device to stand off vdd without
the reference} 2100 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 570 0 0 {name=RLE w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1520 540 1520 510 {lab=le}
C {lab_pin.sym} 1520 510 0 1 {name=l73 sig_type=std_logic lab=le}
N 1520 600 1520 630 {lab=vss}
C {lab_pin.sym} 1520 630 0 1 {name=l74 sig_type=std_logic lab=vss}
T {5 kohm keeps the pair conducting
and the tail VCE low when vb_tail
is down} 1500 650 0 0 0.2 0.2 {}
