v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -40 -100 0 0 {name=p3 lab=iref}
C {opin.sym} 3700 -100 0 0 {name=p4 lab=vb_tail}
C {opin.sym} 3700 -60 0 0 {name=p5 lab=vb_rf}
C {opin.sym} 3700 -20 0 0 {name=p6 lab=vb_quad}
C {opin.sym} 3700 20 0 0 {name=p7 lab=vb_lo}
C {opin.sym} 3700 60 0 0 {name=p8 lab=vb_bleed}
T {TAIL REFERENCE} -40 -240 0 0 0.4 0.4 {}
N -40 -100 100 -100 {lab=iref}
N 100 -100 100 -70 {lab=iref}
C {sg13g2_pr/rppd.sym} 100 -40 0 0 {name=RC w=0.5u l=9.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 kohm keeps the reference VCE
under 1.6 V when cold} 140 -60 0 0 0.2 0.2 {}
N 100 -10 100 0 {lab=rc}
N 100 0 100 10 {lab=rc}
C {lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=rc}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 40 0 0 {name=MCR l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 40 130 40 {lab=vss}
C {lab_pin.sym} 130 40 0 1 {name=l2 sig_type=std_logic lab=vss}
T {cascode holds QR under 1.6 V
while the reference node slews
at its arrival} 170 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 40 0 0 {name=l3 sig_type=std_logic lab=vb_lo}
N 100 -100 450 -100 {lab=iref}
N 450 -100 780 -100 {lab=iref}
N 780 -100 780 -40 {lab=iref}
N 780 -40 800 -40 {lab=iref}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -40 0 0 {name=MH l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 840 -40 870 -40 {lab=vss}
C {lab_pin.sym} 870 -40 0 1 {name=l4 sig_type=std_logic lab=vss}
N 840 -70 840 -110 {lab=vdd}
C {lab_pin.sym} 840 -110 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {base-current helper; a MOS has
no 1.6 V VCE limit} 910 -80 0 0 0.2 0.2 {}
N 840 -10 840 5 {lab=vb_tail}
N 840 5 840 20 {lab=vb_tail}
C {lab_pin.sym} 840 5 0 0 {name=l6 sig_type=std_logic lab=vb_tail}
N 840 20 840 40 {lab=vb_tail}
C {sg13g2_pr/cap_cmim.sym} 450 -40 0 0 {name=CREF model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 450 -70 450 -100 {lab=iref}
N 450 -10 450 10 {lab=vss}
C {lab_pin.sym} 450 10 0 1 {name=l7 sig_type=std_logic lab=vss}
T {1 pF, dominant pole of the
helper loop} 490 -60 0 0 0.2 0.2 {}
N 100 70 100 85 {lab=qrc}
N 100 85 100 100 {lab=qrc}
C {lab_pin.sym} 100 85 0 0 {name=l8 sig_type=std_logic lab=qrc}
C {sg13g2_pr/npn13G2.sym} 80 130 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
N 100 130 130 130 {lab=vss}
C {lab_pin.sym} 130 130 0 1 {name=l9 sig_type=std_logic lab=vss}
T {0.1 mA reference diode, sets
the emitter density of every
tail} 170 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 130 0 0 {name=l10 sig_type=std_logic lab=vb_tail}
C {sg13g2_pr/rppd.sym} 840 70 0 0 {name=RH w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
T {31 kohm helper load, about
30 uA} 880 50 0 0 0.2 0.2 {}
N 840 100 840 120 {lab=vss}
C {lab_pin.sym} 840 120 0 1 {name=l11 sig_type=std_logic lab=vss}
N 100 160 100 175 {lab=re1}
N 100 175 100 190 {lab=re1}
C {lab_pin.sym} 100 175 0 0 {name=l12 sig_type=std_logic lab=re1}
C {sg13g2_pr/rppd.sym} 100 220 0 0 {name=RR1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit, four in series
drop 0.15 V at 0.1 mA} 140 200 0 0 0.2 0.2 {}
N 100 250 100 265 {lab=re2}
N 100 265 100 280 {lab=re2}
C {lab_pin.sym} 100 265 0 0 {name=l13 sig_type=std_logic lab=re2}
C {sg13g2_pr/rppd.sym} 100 310 0 0 {name=RR2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 140 290 0 0 0.2 0.2 {}
N 100 340 100 355 {lab=re3}
N 100 355 100 370 {lab=re3}
C {lab_pin.sym} 100 355 0 0 {name=l14 sig_type=std_logic lab=re3}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=RR3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 140 380 0 0 0.2 0.2 {}
N 100 430 100 445 {lab=re4}
N 100 445 100 460 {lab=re4}
C {lab_pin.sym} 100 445 0 0 {name=l15 sig_type=std_logic lab=re4}
C {sg13g2_pr/rppd.sym} 100 490 0 0 {name=RR4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 140 470 0 0 0.2 0.2 {}
N 100 520 100 550 {lab=vss}
C {lab_pin.sym} 100 550 0 1 {name=l16 sig_type=std_logic lab=vss}
T {BLEED REFERENCE} 1150 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -40 0 0 {name=MB l=1u w=\{bleed_diode_w\} ng=\{bleed_diode_ng\} m=1 model=sg13_hv_pmos spiceprefix=X}
N 1300 -70 1300 -110 {lab=vdd}
C {lab_pin.sym} 1300 -110 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1300 -40 1330 -40 {lab=vdd}
C {lab_pin.sym} 1330 -40 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 1260 -40 1240 -40 {lab=vb_bleed}
N 1240 -40 1240 10 {lab=vb_bleed}
N 1240 10 1300 10 {lab=vb_bleed}
N 1300 -10 1300 10 {lab=vb_bleed}
N 1300 10 1300 40 {lab=vb_bleed}
N 1300 10 1420 10 {lab=vb_bleed}
C {lab_pin.sym} 1420 10 0 1 {name=l19 sig_type=std_logic lab=vb_bleed}
T {0.1 mA diode, the core sources
are five times wider at b = 0.25;
the top level sizes it 5u/b wide,
so the sources carry b of the tail} 1370 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 70 0 0 {name=MC l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 70 1330 70 {lab=vss}
C {lab_pin.sym} 1330 70 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cascode holds QM1 under 1.6 V
while the reference is absent} 1370 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 70 0 0 {name=l21 sig_type=std_logic lab=vb_lo}
N 1300 100 1300 115 {lab=mc}
N 1300 115 1300 130 {lab=mc}
C {lab_pin.sym} 1300 115 0 0 {name=l22 sig_type=std_logic lab=mc}
N 840 20 1000 20 {lab=vb_tail}
N 1000 20 1000 160 {lab=vb_tail}
N 1000 160 1260 160 {lab=vb_tail}
C {sg13g2_pr/npn13G2.sym} 1280 160 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
N 1300 160 1330 160 {lab=vss}
C {lab_pin.sym} 1330 160 0 1 {name=l23 sig_type=std_logic lab=vss}
T {0.1 mA, one fortieth of the
core tail on the same line} 1370 140 0 0 0.2 0.2 {}
N 1300 190 1300 205 {lab=me1}
N 1300 205 1300 220 {lab=me1}
C {lab_pin.sym} 1300 205 0 0 {name=l24 sig_type=std_logic lab=me1}
C {sg13g2_pr/rppd.sym} 1300 250 0 0 {name=RM1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit, as the tail sense} 1340 230 0 0 0.2 0.2 {}
N 1300 280 1300 295 {lab=me2}
N 1300 295 1300 310 {lab=me2}
C {lab_pin.sym} 1300 295 0 0 {name=l25 sig_type=std_logic lab=me2}
C {sg13g2_pr/rppd.sym} 1300 340 0 0 {name=RM2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 1340 320 0 0 0.2 0.2 {}
N 1300 370 1300 385 {lab=me3}
N 1300 385 1300 400 {lab=me3}
C {lab_pin.sym} 1300 385 0 0 {name=l26 sig_type=std_logic lab=me3}
C {sg13g2_pr/rppd.sym} 1300 430 0 0 {name=RM3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 1340 410 0 0 0.2 0.2 {}
N 1300 460 1300 475 {lab=me4}
N 1300 475 1300 490 {lab=me4}
C {lab_pin.sym} 1300 475 0 0 {name=l27 sig_type=std_logic lab=me4}
C {sg13g2_pr/rppd.sym} 1300 520 0 0 {name=RM4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 1340 500 0 0 0.2 0.2 {}
N 1300 550 1300 570 {lab=vss}
C {lab_pin.sym} 1300 570 0 1 {name=l28 sig_type=std_logic lab=vss}
T {GM BASE BIAS} 1750 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1850 -40 0 0 {name=RFT w=0.5u l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
T {11 kohm feed from vdd, so the
Gm bases hold without the
reference} 1890 -60 0 0 0.2 0.2 {}
N 1850 -70 1850 -110 {lab=vdd}
C {lab_pin.sym} 1850 -110 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 1850 -10 1850 10 {lab=vb_rf}
N 1850 10 1850 40 {lab=vb_rf}
N 1850 10 1790 10 {lab=vb_rf}
C {lab_pin.sym} 1790 10 0 0 {name=l30 sig_type=std_logic lab=vb_rf}
C {sg13g2_pr/rppd.sym} 1850 70 0 0 {name=RRA w=0.5u l=11.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6 kohm, sets the Gm emitters
and the tail VCE} 1890 50 0 0 0.2 0.2 {}
N 1850 100 1850 115 {lab=rb}
N 1850 115 1850 130 {lab=rb}
N 1850 115 1790 115 {lab=rb}
N 1790 115 1790 160 {lab=rb}
C {lab_pin.sym} 1790 115 0 0 {name=l31 sig_type=std_logic lab=rb}
N 1790 160 1810 160 {lab=rb}
C {sg13g2_pr/npn13G2.sym} 1830 160 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
N 1850 160 1880 160 {lab=vss}
C {lab_pin.sym} 1880 160 0 1 {name=l32 sig_type=std_logic lab=vss}
T {tracks the Gm base-emitter
voltage} 1920 140 0 0 0.2 0.2 {}
N 1850 190 1850 220 {lab=vss}
C {lab_pin.sym} 1850 220 0 1 {name=l33 sig_type=std_logic lab=vss}
T {QUAD BASE BIAS} 2200 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2300 -40 0 0 {name=RQB w=0.5u l=5.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.9 kohm, the mirrored 0.1 mA puts
the quad bases 0.29 V under vdd and
tracks the load drop} 2340 -60 0 0 0.2 0.2 {}
N 2300 -70 2300 -110 {lab=vdd}
C {lab_pin.sym} 2300 -110 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 2300 -10 2300 10 {lab=vb_quad}
N 2300 10 2300 40 {lab=vb_quad}
N 2300 10 2650 10 {lab=vb_quad}
C {sg13g2_pr/cap_cmim.sym} 2650 40 0 0 {name=CQ model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 2650 70 2650 100 {lab=vss}
C {lab_pin.sym} 2650 100 0 1 {name=l35 sig_type=std_logic lab=vss}
N 2650 10 2760 10 {lab=vb_quad}
C {lab_pin.sym} 2760 10 0 1 {name=l36 sig_type=std_logic lab=vb_quad}
T {decouples the quad base line to vss,
so that it lags a fast supply ramp
as the Gm base line does} 2690 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 70 0 0 {name=MQC l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2300 70 2330 70 {lab=vss}
C {lab_pin.sym} 2330 70 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 70 0 0 {name=l40 sig_type=std_logic lab=vb_lo}
T {cascode holds QMQ under 1.6 V
while the reference is absent,
when the quad line rises to vdd} 2370 50 0 0 0.2 0.2 {}
N 2300 100 2300 115 {lab=qc}
N 2300 115 2300 130 {lab=qc}
C {lab_pin.sym} 2300 115 0 0 {name=l41 sig_type=std_logic lab=qc}
C {sg13g2_pr/npn13G2.sym} 2280 160 0 0 {name=QMQ model=npn13G2 spiceprefix=X Nx=1}
N 2300 160 2330 160 {lab=vss}
C {lab_pin.sym} 2330 160 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 160 0 0 {name=l44 sig_type=std_logic lab=vb_tail}
T {0.1 mA, a copy of the reference
diode as QM1 is} 2370 140 0 0 0.2 0.2 {}
N 2300 190 2300 205 {lab=mq1}
N 2300 205 2300 220 {lab=mq1}
C {lab_pin.sym} 2300 205 0 0 {name=l45 sig_type=std_logic lab=mq1}
C {sg13g2_pr/rppd.sym} 2300 250 0 0 {name=RQ1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit, as the tail sense} 2340 230 0 0 0.2 0.2 {}
N 2300 280 2300 295 {lab=mq2}
N 2300 295 2300 310 {lab=mq2}
C {lab_pin.sym} 2300 295 0 0 {name=l46 sig_type=std_logic lab=mq2}
C {sg13g2_pr/rppd.sym} 2300 340 0 0 {name=RQ2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 2340 320 0 0 0.2 0.2 {}
N 2300 370 2300 385 {lab=mq3}
N 2300 385 2300 400 {lab=mq3}
C {lab_pin.sym} 2300 385 0 0 {name=l47 sig_type=std_logic lab=mq3}
C {sg13g2_pr/rppd.sym} 2300 430 0 0 {name=RQ3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 2340 410 0 0 0.2 0.2 {}
N 2300 460 2300 475 {lab=mq4}
N 2300 475 2300 490 {lab=mq4}
C {lab_pin.sym} 2300 475 0 0 {name=l48 sig_type=std_logic lab=mq4}
C {sg13g2_pr/rppd.sym} 2300 520 0 0 {name=RQ4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 2340 500 0 0 0.2 0.2 {}
N 2300 550 2300 570 {lab=vss}
C {lab_pin.sym} 2300 570 0 1 {name=l49 sig_type=std_logic lab=vss}
T {LO PAIR BASE BIAS} 3100 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 3200 -40 0 0 {name=RL1 w=0.5u l=14.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {8 kohm, LO pair bases at
0.68 vdd} 3240 -60 0 0 0.2 0.2 {}
N 3200 -70 3200 -110 {lab=vdd}
C {lab_pin.sym} 3200 -110 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 3200 -10 3200 10 {lab=vb_lo}
N 3200 10 3200 40 {lab=vb_lo}
N 3200 10 3420 10 {lab=vb_lo}
C {lab_pin.sym} 3420 10 0 1 {name=l37 sig_type=std_logic lab=vb_lo}
C {sg13g2_pr/rppd.sym} 3200 70 0 0 {name=RL2 w=0.5u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
T {17 kohm; the divider keeps the
LO stack and both cascodes split
without the reference} 3240 50 0 0 0.2 0.2 {}
N 3200 100 3200 130 {lab=vss}
C {lab_pin.sym} 3200 130 0 1 {name=l38 sig_type=std_logic lab=vss}
