v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -150 60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -150 100 0 0 {name=p2 lab=vss}
C {ipin.sym} -150 140 0 0 {name=p3 lab=iref}
C {opin.sym} 1900 60 0 0 {name=p4 lab=vb_tail}
C {opin.sym} 1900 100 0 0 {name=p5 lab=vb_rf}
C {opin.sym} 1900 140 0 0 {name=p6 lab=vb_quad}
C {opin.sym} 1900 180 0 0 {name=p7 lab=vb_lo}
C {opin.sym} 1900 220 0 0 {name=p8 lab=vb_bleed}
T {TAIL REFERENCE} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 30 110 0 0 {name=RC w=0.5u l=9.3u model=rppd body=vss spiceprefix=X b=0 m=1}
N 30 80 30 50 {lab=iref}
C {lab_pin.sym} 30 50 0 1 {name=l1 sig_type=std_logic lab=iref}
N 30 140 30 170 {lab=rc}
C {lab_pin.sym} 30 170 0 1 {name=l2 sig_type=std_logic lab=rc}
T {5 kohm keeps the reference VCE
under 1.6 V when cold} 10 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 340 0 0 {name=MCR l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 310 580 280 {lab=rc}
C {lab_pin.sym} 580 280 0 1 {name=l3 sig_type=std_logic lab=rc}
C {lab_pin.sym} 540 340 0 0 {name=l4 sig_type=std_logic lab=vb_lo}
N 580 370 580 400 {lab=qrc}
C {lab_pin.sym} 580 400 0 1 {name=l5 sig_type=std_logic lab=qrc}
N 580 340 650 340 {lab=vss}
C {lab_pin.sym} 650 340 0 1 {name=l6 sig_type=std_logic lab=vss}
T {cascode holds QR under 1.6 V
while the reference node slews
at its arrival} 540 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 290 110 0 0 {name=MH l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 310 80 310 50 {lab=vdd}
C {lab_pin.sym} 310 50 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 110 0 0 {name=l8 sig_type=std_logic lab=iref}
N 310 140 310 170 {lab=vb_tail}
C {lab_pin.sym} 310 170 0 1 {name=l9 sig_type=std_logic lab=vb_tail}
N 310 110 380 110 {lab=vss}
C {lab_pin.sym} 380 110 0 1 {name=l10 sig_type=std_logic lab=vss}
T {base-current helper; a MOS has
no 1.6 V VCE limit} 270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 110 0 0 {name=CREF model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 560 80 560 50 {lab=iref}
C {lab_pin.sym} 560 50 0 1 {name=l11 sig_type=std_logic lab=iref}
N 560 140 560 170 {lab=vss}
C {lab_pin.sym} 560 170 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 pF, dominant pole of the
helper loop} 540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 90 340 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
N 110 310 110 280 {lab=qrc}
C {lab_pin.sym} 110 280 0 1 {name=l13 sig_type=std_logic lab=qrc}
C {lab_pin.sym} 70 340 0 0 {name=l14 sig_type=std_logic lab=vb_tail}
N 110 370 110 400 {lab=re1}
C {lab_pin.sym} 110 400 0 1 {name=l15 sig_type=std_logic lab=re1}
N 110 340 180 340 {lab=vss}
C {lab_pin.sym} 180 340 0 1 {name=l16 sig_type=std_logic lab=vss}
T {0.1 mA reference diode, sets
the emitter density of every
tail} 70 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 340 0 0 {name=RH w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 310 300 280 {lab=vb_tail}
C {lab_pin.sym} 300 280 0 1 {name=l17 sig_type=std_logic lab=vb_tail}
N 300 370 300 400 {lab=vss}
C {lab_pin.sym} 300 400 0 1 {name=l18 sig_type=std_logic lab=vss}
T {31 kohm helper load, about
30 uA} 280 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 30 590 0 0 {name=RR1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 30 560 30 530 {lab=re1}
C {lab_pin.sym} 30 530 0 1 {name=l19 sig_type=std_logic lab=re1}
N 30 620 30 650 {lab=re2}
C {lab_pin.sym} 30 650 0 1 {name=l20 sig_type=std_logic lab=re2}
T {sense unit, four in series
drop 0.15 V at 0.1 mA} 10 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 590 0 0 {name=RR2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 560 200 530 {lab=re2}
C {lab_pin.sym} 200 530 0 1 {name=l21 sig_type=std_logic lab=re2}
N 200 620 200 650 {lab=re3}
C {lab_pin.sym} 200 650 0 1 {name=l22 sig_type=std_logic lab=re3}
T {unit} 180 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 370 590 0 0 {name=RR3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 370 560 370 530 {lab=re3}
C {lab_pin.sym} 370 530 0 1 {name=l23 sig_type=std_logic lab=re3}
N 370 620 370 650 {lab=re4}
C {lab_pin.sym} 370 650 0 1 {name=l24 sig_type=std_logic lab=re4}
T {unit} 350 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 590 0 0 {name=RR4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 540 560 540 530 {lab=re4}
C {lab_pin.sym} 540 530 0 1 {name=l25 sig_type=std_logic lab=re4}
N 540 620 540 650 {lab=vss}
C {lab_pin.sym} 540 650 0 1 {name=l26 sig_type=std_logic lab=vss}
T {unit} 520 670 0 0 0.2 0.2 {}
T {BLEED REFERENCE} 810 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 910 110 0 0 {name=MB l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 930 140 930 170 {lab=vb_bleed}
C {lab_pin.sym} 930 170 0 1 {name=l27 sig_type=std_logic lab=vb_bleed}
C {lab_pin.sym} 890 110 0 0 {name=l28 sig_type=std_logic lab=vb_bleed}
N 930 80 930 50 {lab=vdd}
C {lab_pin.sym} 930 50 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 930 110 930 80 {lab=vdd}
T {0.1 mA diode, the core sources
are five times wider} 890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 110 0 0 {name=MC l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 80 1180 50 {lab=vb_bleed}
C {lab_pin.sym} 1180 50 0 1 {name=l30 sig_type=std_logic lab=vb_bleed}
C {lab_pin.sym} 1140 110 0 0 {name=l31 sig_type=std_logic lab=vb_lo}
N 1180 140 1180 170 {lab=mc}
C {lab_pin.sym} 1180 170 0 1 {name=l32 sig_type=std_logic lab=mc}
N 1180 110 1250 110 {lab=vss}
C {lab_pin.sym} 1250 110 0 1 {name=l33 sig_type=std_logic lab=vss}
T {cascode holds QM1 under 1.6 V
while the reference is absent} 1140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 340 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
N 920 310 920 280 {lab=mc}
C {lab_pin.sym} 920 280 0 1 {name=l34 sig_type=std_logic lab=mc}
C {lab_pin.sym} 880 340 0 0 {name=l35 sig_type=std_logic lab=vb_tail}
N 920 370 920 400 {lab=me1}
C {lab_pin.sym} 920 400 0 1 {name=l36 sig_type=std_logic lab=me1}
N 920 340 990 340 {lab=vss}
C {lab_pin.sym} 990 340 0 1 {name=l37 sig_type=std_logic lab=vss}
T {0.1 mA, one fortieth of the
core tail on the same line} 880 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 590 0 0 {name=RM1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 840 560 840 530 {lab=me1}
C {lab_pin.sym} 840 530 0 1 {name=l38 sig_type=std_logic lab=me1}
N 840 620 840 650 {lab=me2}
C {lab_pin.sym} 840 650 0 1 {name=l39 sig_type=std_logic lab=me2}
T {unit, as the tail sense} 820 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1010 590 0 0 {name=RM2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1010 560 1010 530 {lab=me2}
C {lab_pin.sym} 1010 530 0 1 {name=l40 sig_type=std_logic lab=me2}
N 1010 620 1010 650 {lab=me3}
C {lab_pin.sym} 1010 650 0 1 {name=l41 sig_type=std_logic lab=me3}
T {unit} 990 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 590 0 0 {name=RM3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1180 560 1180 530 {lab=me3}
C {lab_pin.sym} 1180 530 0 1 {name=l42 sig_type=std_logic lab=me3}
N 1180 620 1180 650 {lab=me4}
C {lab_pin.sym} 1180 650 0 1 {name=l43 sig_type=std_logic lab=me4}
T {unit} 1160 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 590 0 0 {name=RM4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1350 560 1350 530 {lab=me4}
C {lab_pin.sym} 1350 530 0 1 {name=l44 sig_type=std_logic lab=me4}
N 1350 620 1350 650 {lab=vss}
C {lab_pin.sym} 1350 650 0 1 {name=l45 sig_type=std_logic lab=vss}
T {unit} 1330 670 0 0 0.2 0.2 {}
T {GM BASE BIAS} 0 860 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 30 970 0 0 {name=RFT w=0.5u l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
N 30 940 30 910 {lab=vdd}
C {lab_pin.sym} 30 910 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 30 1000 30 1030 {lab=vb_rf}
C {lab_pin.sym} 30 1030 0 1 {name=l47 sig_type=std_logic lab=vb_rf}
T {11 kohm feed from vdd, so the
Gm bases hold without the
reference} 10 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 30 1200 0 0 {name=RRA w=0.5u l=11.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 30 1170 30 1140 {lab=vb_rf}
C {lab_pin.sym} 30 1140 0 1 {name=l48 sig_type=std_logic lab=vb_rf}
N 30 1230 30 1260 {lab=rb}
C {lab_pin.sym} 30 1260 0 1 {name=l49 sig_type=std_logic lab=rb}
T {6 kohm, sets the Gm emitters
and the tail VCE} 10 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 230 1200 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
N 250 1170 250 1140 {lab=rb}
C {lab_pin.sym} 250 1140 0 1 {name=l50 sig_type=std_logic lab=rb}
C {lab_pin.sym} 210 1200 0 0 {name=l51 sig_type=std_logic lab=rb}
N 250 1230 250 1260 {lab=vss}
C {lab_pin.sym} 250 1260 0 1 {name=l52 sig_type=std_logic lab=vss}
N 250 1200 320 1200 {lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l53 sig_type=std_logic lab=vss}
T {tracks the Gm base-emitter
voltage} 210 1280 0 0 0.2 0.2 {}
T {QUAD AND LO PAIR BASE BIAS} 810 860 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 840 970 0 0 {name=RD1 w=0.5u l=2.75u model=rppd body=vss spiceprefix=X b=0 m=1}
N 840 940 840 910 {lab=vdd}
C {lab_pin.sym} 840 910 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 840 1000 840 1030 {lab=vb_quad}
C {lab_pin.sym} 840 1030 0 1 {name=l55 sig_type=std_logic lab=vb_quad}
T {1.5 kohm, quad bases at 0.87 vdd;
the line settles in under 1 ns} 820 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 970 0 0 {name=CQ model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 1100 940 1100 910 {lab=vdd}
C {lab_pin.sym} 1100 910 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 1100 1000 1100 1030 {lab=vb_quad}
C {lab_pin.sym} 1100 1030 0 1 {name=l57 sig_type=std_logic lab=vb_quad}
T {decouples the quad base line} 1080 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1200 0 0 {name=RD2 w=0.5u l=4.65u model=rppd body=vss spiceprefix=X b=0 m=1}
N 840 1170 840 1140 {lab=vb_quad}
C {lab_pin.sym} 840 1140 0 1 {name=l58 sig_type=std_logic lab=vb_quad}
N 840 1230 840 1260 {lab=vb_lo}
C {lab_pin.sym} 840 1260 0 1 {name=l59 sig_type=std_logic lab=vb_lo}
T {2.5 kohm, LO pair bases at
0.67 vdd} 820 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1430 0 0 {name=RD3 w=0.5u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
N 840 1400 840 1370 {lab=vb_lo}
C {lab_pin.sym} 840 1370 0 1 {name=l60 sig_type=std_logic lab=vb_lo}
N 840 1460 840 1490 {lab=vss}
C {lab_pin.sym} 840 1490 0 1 {name=l61 sig_type=std_logic lab=vss}
T {8.5 kohm; a divider keeps the
stack split without the
reference} 820 1510 0 0 0.2 0.2 {}
