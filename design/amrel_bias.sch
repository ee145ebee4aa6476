v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -150 60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -150 100 0 0 {name=p2 lab=vss}
C {ipin.sym} -150 140 0 0 {name=p3 lab=iref}
C {opin.sym} 2220 60 0 0 {name=p4 lab=vb_tail}
C {opin.sym} 2220 100 0 0 {name=p5 lab=vb_sink}
C {opin.sym} 2220 140 0 0 {name=p6 lab=vb_rf}
C {opin.sym} 2220 180 0 0 {name=p7 lab=vb_quad}
C {opin.sym} 2220 220 0 0 {name=p8 lab=vb_lo}
C {opin.sym} 2220 260 0 0 {name=p9 lab=vb_bleed}
T {TAIL REFERENCE} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 30 110 0 0 {name=RC w=0.5u l=9.3u model=rppd body=vss spiceprefix=X b=0 m=1}
N 30 80 30 50 {lab=iref}
C {lab_pin.sym} 30 50 0 1 {name=l1 sig_type=std_logic lab=iref}
N 30 140 30 170 {lab=rc}
C {lab_pin.sym} 30 170 0 1 {name=l2 sig_type=std_logic lab=rc}
T {5 kohm keeps the reference VCE
under 1.6 V when cold} 10 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 290 110 0 0 {name=MH l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 310 80 310 50 {lab=vdd}
C {lab_pin.sym} 310 50 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 110 0 0 {name=l4 sig_type=std_logic lab=iref}
N 310 140 310 170 {lab=vb_tail}
C {lab_pin.sym} 310 170 0 1 {name=l5 sig_type=std_logic lab=vb_tail}
N 310 110 380 110 {lab=vss}
C {lab_pin.sym} 380 110 0 1 {name=l6 sig_type=std_logic lab=vss}
T {base-current helper; a MOS has
no 1.6 V VCE limit} 270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 90 340 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
N 110 310 110 280 {lab=rc}
C {lab_pin.sym} 110 280 0 1 {name=l7 sig_type=std_logic lab=rc}
C {lab_pin.sym} 70 340 0 0 {name=l8 sig_type=std_logic lab=vb_tail}
N 110 370 110 400 {lab=re1}
C {lab_pin.sym} 110 400 0 1 {name=l9 sig_type=std_logic lab=re1}
N 110 340 180 340 {lab=vss}
C {lab_pin.sym} 180 340 0 1 {name=l10 sig_type=std_logic lab=vss}
T {0.1 mA reference diode, sets
the emitter density of every
tail} 70 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 340 0 0 {name=RH w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 310 300 280 {lab=vb_tail}
C {lab_pin.sym} 300 280 0 1 {name=l11 sig_type=std_logic lab=vb_tail}
N 300 370 300 400 {lab=vss}
C {lab_pin.sym} 300 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {31 kohm helper load, about
30 uA} 280 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 30 590 0 0 {name=RR1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 30 560 30 530 {lab=re1}
C {lab_pin.sym} 30 530 0 1 {name=l13 sig_type=std_logic lab=re1}
N 30 620 30 650 {lab=re2}
C {lab_pin.sym} 30 650 0 1 {name=l14 sig_type=std_logic lab=re2}
T {sense unit, four in series
drop 0.15 V at 0.1 mA} 10 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 590 0 0 {name=RR2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 220 560 220 530 {lab=re2}
C {lab_pin.sym} 220 530 0 1 {name=l15 sig_type=std_logic lab=re2}
N 220 620 220 650 {lab=re3}
C {lab_pin.sym} 220 650 0 1 {name=l16 sig_type=std_logic lab=re3}
T {unit} 200 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 390 590 0 0 {name=RR3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 390 560 390 530 {lab=re3}
C {lab_pin.sym} 390 530 0 1 {name=l17 sig_type=std_logic lab=re3}
N 390 620 390 650 {lab=re4}
C {lab_pin.sym} 390 650 0 1 {name=l18 sig_type=std_logic lab=re4}
T {unit} 370 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 590 0 0 {name=RR4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 560 560 560 530 {lab=re4}
C {lab_pin.sym} 560 530 0 1 {name=l19 sig_type=std_logic lab=re4}
N 560 620 560 650 {lab=vss}
C {lab_pin.sym} 560 650 0 1 {name=l20 sig_type=std_logic lab=vss}
T {unit} 540 670 0 0 0.2 0.2 {}
T {PMOS REFERENCE LINE} 810 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 910 110 0 0 {name=MP1 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 930 140 930 170 {lab=vb_pref}
C {lab_pin.sym} 930 170 0 1 {name=l21 sig_type=std_logic lab=vb_pref}
C {lab_pin.sym} 890 110 0 0 {name=l22 sig_type=std_logic lab=vb_pref}
N 930 80 930 50 {lab=vdd}
C {lab_pin.sym} 930 50 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 930 110 930 80 {lab=vdd}
T {0.1 mA diode, 5 um fingers as
every copy} 890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 340 0 0 {name=RMC w=0.5u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 840 310 840 280 {lab=vb_pref}
C {lab_pin.sym} 840 280 0 1 {name=l24 sig_type=std_logic lab=vb_pref}
N 840 370 840 400 {lab=mc}
C {lab_pin.sym} 840 400 0 1 {name=l25 sig_type=std_logic lab=mc}
T {4 kohm keeps this VCE under
1.6 V at 2.8 V} 820 420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 570 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
N 920 540 920 510 {lab=mc}
C {lab_pin.sym} 920 510 0 1 {name=l26 sig_type=std_logic lab=mc}
C {lab_pin.sym} 880 570 0 0 {name=l27 sig_type=std_logic lab=vb_tail}
N 920 600 920 630 {lab=me1}
C {lab_pin.sym} 920 630 0 1 {name=l28 sig_type=std_logic lab=me1}
N 920 570 990 570 {lab=vss}
C {lab_pin.sym} 990 570 0 1 {name=l29 sig_type=std_logic lab=vss}
T {0.1 mA copy of the reference} 880 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 790 0 0 {name=RM1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 840 760 840 730 {lab=me1}
C {lab_pin.sym} 840 730 0 1 {name=l30 sig_type=std_logic lab=me1}
N 840 820 840 850 {lab=me2}
C {lab_pin.sym} 840 850 0 1 {name=l31 sig_type=std_logic lab=me2}
T {unit} 820 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1010 790 0 0 {name=RM2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1010 760 1010 730 {lab=me2}
C {lab_pin.sym} 1010 730 0 1 {name=l32 sig_type=std_logic lab=me2}
N 1010 820 1010 850 {lab=me3}
C {lab_pin.sym} 1010 850 0 1 {name=l33 sig_type=std_logic lab=me3}
T {unit} 990 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 790 0 0 {name=RM3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1180 760 1180 730 {lab=me3}
C {lab_pin.sym} 1180 730 0 1 {name=l34 sig_type=std_logic lab=me3}
N 1180 820 1180 850 {lab=me4}
C {lab_pin.sym} 1180 850 0 1 {name=l35 sig_type=std_logic lab=me4}
T {unit} 1160 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 790 0 0 {name=RM4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1350 760 1350 730 {lab=me4}
C {lab_pin.sym} 1350 730 0 1 {name=l36 sig_type=std_logic lab=me4}
N 1350 820 1350 850 {lab=vss}
C {lab_pin.sym} 1350 850 0 1 {name=l37 sig_type=std_logic lab=vss}
T {unit} 1330 870 0 0 0.2 0.2 {}
T {SINK LINE} 1600 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 110 0 0 {name=MP2 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1720 140 1720 170 {lab=vb_sink}
C {lab_pin.sym} 1720 170 0 1 {name=l38 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} 1680 110 0 0 {name=l39 sig_type=std_logic lab=vb_pref}
N 1720 80 1720 50 {lab=vdd}
C {lab_pin.sym} 1720 50 0 1 {name=l40 sig_type=std_logic lab=vdd}
N 1720 110 1720 80 {lab=vdd}
T {0.3 mA, keeps the base current
of the sinks small} 1680 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 340 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=3}
N 1720 310 1720 280 {lab=vb_sink}
C {lab_pin.sym} 1720 280 0 1 {name=l41 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} 1680 340 0 0 {name=l42 sig_type=std_logic lab=vb_sink}
N 1720 370 1720 400 {lab=se}
C {lab_pin.sym} 1720 400 0 1 {name=l43 sig_type=std_logic lab=se}
N 1720 340 1790 340 {lab=vss}
C {lab_pin.sym} 1790 340 0 1 {name=l44 sig_type=std_logic lab=vss}
T {sink line diode, three
emitters for 0.1 mA each} 1680 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1630 570 0 0 {name=RS1 w=1u l=17.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1630 540 1630 510 {lab=se}
C {lab_pin.sym} 1630 510 0 1 {name=l45 sig_type=std_logic lab=se}
N 1630 600 1630 630 {lab=vss}
C {lab_pin.sym} 1630 630 0 1 {name=l46 sig_type=std_logic lab=vss}
T {4.6 kohm, the bleed reference
has the same, 0.46 V drop} 1610 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1850 570 0 0 {name=RS2 w=1u l=17.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1850 540 1850 510 {lab=se}
C {lab_pin.sym} 1850 510 0 1 {name=l47 sig_type=std_logic lab=se}
N 1850 600 1850 630 {lab=vss}
C {lab_pin.sym} 1850 630 0 1 {name=l48 sig_type=std_logic lab=vss}
T {4.6 kohm} 1830 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2030 570 0 0 {name=RS3 w=1u l=17.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2030 540 2030 510 {lab=se}
C {lab_pin.sym} 2030 510 0 1 {name=l49 sig_type=std_logic lab=se}
N 2030 600 2030 630 {lab=vss}
C {lab_pin.sym} 2030 630 0 1 {name=l50 sig_type=std_logic lab=vss}
T {4.6 kohm} 2010 650 0 0 0.2 0.2 {}
T {BLEED REFERENCE} 0 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 110 1170 0 0 {name=MB l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 130 1200 130 1230 {lab=vb_bleed}
C {lab_pin.sym} 130 1230 0 1 {name=l51 sig_type=std_logic lab=vb_bleed}
C {lab_pin.sym} 90 1170 0 0 {name=l52 sig_type=std_logic lab=vb_bleed}
N 130 1140 130 1110 {lab=vdd}
C {lab_pin.sym} 130 1110 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 130 1170 130 1140 {lab=vdd}
T {bleed diode, the core sources
are five of it} 90 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1400 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
N 120 1370 120 1340 {lab=vb_bleed}
C {lab_pin.sym} 120 1340 0 1 {name=l54 sig_type=std_logic lab=vb_bleed}
C {lab_pin.sym} 80 1400 0 0 {name=l55 sig_type=std_logic lab=vb_sink}
N 120 1430 120 1460 {lab=be}
C {lab_pin.sym} 120 1460 0 1 {name=l56 sig_type=std_logic lab=be}
N 120 1400 190 1400 {lab=vss}
C {lab_pin.sym} 190 1400 0 1 {name=l57 sig_type=std_logic lab=vss}
T {one third of the sink line
diode} 80 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 30 1630 0 0 {name=RB w=1u l=16.9u model=rppd body=vss spiceprefix=X b=0 m=1}
N 30 1600 30 1570 {lab=be}
C {lab_pin.sym} 30 1570 0 1 {name=l58 sig_type=std_logic lab=be}
N 30 1660 30 1690 {lab=vss}
C {lab_pin.sym} 30 1690 0 1 {name=l59 sig_type=std_logic lab=vss}
T {4% shorter than the sink line
segment, centres the bleed over
temperature and corners} 10 1710 0 0 0.2 0.2 {}
T {GM BASE BIAS} 400 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1170 0 0 {name=MP3 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 1200 520 1230 {lab=vb_rf}
C {lab_pin.sym} 520 1230 0 1 {name=l60 sig_type=std_logic lab=vb_rf}
C {lab_pin.sym} 480 1170 0 0 {name=l61 sig_type=std_logic lab=vb_pref}
N 520 1140 520 1110 {lab=vdd}
C {lab_pin.sym} 520 1110 0 1 {name=l62 sig_type=std_logic lab=vdd}
N 520 1170 520 1140 {lab=vdd}
T {0.1 mA} 480 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 430 1390 0 0 {name=RRA w=0.5u l=11.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 430 1360 430 1330 {lab=vb_rf}
C {lab_pin.sym} 430 1330 0 1 {name=l63 sig_type=std_logic lab=vb_rf}
N 430 1420 430 1450 {lab=rb}
C {lab_pin.sym} 430 1450 0 1 {name=l64 sig_type=std_logic lab=rb}
T {6.2 kohm, sets the gm emitters
near 0.5 V} 410 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 450 1620 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
N 470 1590 470 1560 {lab=rb}
C {lab_pin.sym} 470 1560 0 1 {name=l65 sig_type=std_logic lab=rb}
C {lab_pin.sym} 430 1620 0 0 {name=l66 sig_type=std_logic lab=rb}
N 470 1650 470 1680 {lab=vss}
C {lab_pin.sym} 470 1680 0 1 {name=l67 sig_type=std_logic lab=vss}
N 470 1620 540 1620 {lab=vss}
C {lab_pin.sym} 540 1620 0 1 {name=l68 sig_type=std_logic lab=vss}
T {tracks the gm base-emitter
voltage} 430 1700 0 0 0.2 0.2 {}
T {QUAD AND LO PAIR BASE BIAS} 730 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 760 1170 0 0 {name=RQ w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 760 1140 760 1110 {lab=vdd}
C {lab_pin.sym} 760 1110 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 760 1200 760 1230 {lab=vb_quad}
C {lab_pin.sym} 760 1230 0 1 {name=l70 sig_type=std_logic lab=vb_quad}
T {3 kohm, quad bases 0.3 V below
vdd like the loads} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 1170 0 0 {name=CQ model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 1020 1140 1020 1110 {lab=vdd}
C {lab_pin.sym} 1020 1110 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 1020 1200 1020 1230 {lab=vb_quad}
C {lab_pin.sym} 1020 1230 0 1 {name=l72 sig_type=std_logic lab=vb_quad}
T {decouples the quad base line} 1000 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 1400 0 0 {name=RLA w=0.5u l=9.3u model=rppd body=vss spiceprefix=X b=0 m=1}
N 760 1370 760 1340 {lab=vb_quad}
C {lab_pin.sym} 760 1340 0 1 {name=l73 sig_type=std_logic lab=vb_quad}
N 760 1430 760 1460 {lab=vb_lo}
C {lab_pin.sym} 760 1460 0 1 {name=l74 sig_type=std_logic lab=vb_lo}
T {5 kohm, LO pair bases a
further 0.5 V down} 740 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 1400 0 0 {name=RQC w=0.5u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
N 950 1370 950 1340 {lab=vb_lo}
C {lab_pin.sym} 950 1340 0 1 {name=l75 sig_type=std_logic lab=vb_lo}
N 950 1430 950 1460 {lab=qc}
C {lab_pin.sym} 950 1460 0 1 {name=l76 sig_type=std_logic lab=qc}
T {5.8 kohm keeps this VCE under
1.6 V at 2.8 V} 930 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 820 1630 0 0 {name=QQ model=npn13G2 spiceprefix=X Nx=1}
N 840 1600 840 1570 {lab=qc}
C {lab_pin.sym} 840 1570 0 1 {name=l77 sig_type=std_logic lab=qc}
C {lab_pin.sym} 800 1630 0 0 {name=l78 sig_type=std_logic lab=vb_tail}
N 840 1660 840 1690 {lab=qe1}
C {lab_pin.sym} 840 1690 0 1 {name=l79 sig_type=std_logic lab=qe1}
N 840 1630 910 1630 {lab=vss}
C {lab_pin.sym} 910 1630 0 1 {name=l80 sig_type=std_logic lab=vss}
T {0.1 mA copy of the reference} 800 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 1850 0 0 {name=RQ1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 760 1820 760 1790 {lab=qe1}
C {lab_pin.sym} 760 1790 0 1 {name=l81 sig_type=std_logic lab=qe1}
N 760 1880 760 1910 {lab=qe2}
C {lab_pin.sym} 760 1910 0 1 {name=l82 sig_type=std_logic lab=qe2}
T {unit} 740 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 930 1850 0 0 {name=RQ2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 930 1820 930 1790 {lab=qe2}
C {lab_pin.sym} 930 1790 0 1 {name=l83 sig_type=std_logic lab=qe2}
N 930 1880 930 1910 {lab=qe3}
C {lab_pin.sym} 930 1910 0 1 {name=l84 sig_type=std_logic lab=qe3}
T {unit} 910 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1850 0 0 {name=RQ3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 1820 1100 1790 {lab=qe3}
C {lab_pin.sym} 1100 1790 0 1 {name=l85 sig_type=std_logic lab=qe3}
N 1100 1880 1100 1910 {lab=qe4}
C {lab_pin.sym} 1100 1910 0 1 {name=l86 sig_type=std_logic lab=qe4}
T {unit} 1080 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1270 1850 0 0 {name=RQ4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1270 1820 1270 1790 {lab=qe4}
C {lab_pin.sym} 1270 1790 0 1 {name=l87 sig_type=std_logic lab=qe4}
N 1270 1880 1270 1910 {lab=vss}
C {lab_pin.sym} 1270 1910 0 1 {name=l88 sig_type=std_logic lab=vss}
T {unit} 1250 1930 0 0 0.2 0.2 {}
