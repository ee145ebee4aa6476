v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -280 -20 0 0 {name=p3 lab=mix_p}
C {ipin.sym} -280 20 0 0 {name=p4 lab=mix_n}
C {opin.sym} 560 -20 0 0 {name=p6 lab=if_p}
C {opin.sym} 560 20 0 0 {name=p7 lab=if_n}
T {IF FOLLOWERS} -120 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=mix_p}
N 20 -30 20 -60 {lab=ifvdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=ifvdd}
N 20 30 20 60 {lab=if_p}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=if_p}
N 20 0 90 0 {lab=vss}
C {lab_pin.sym} 90 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {0.6 mA follower, low rb} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=mix_n}
N 280 -30 280 -60 {lab=ifvdd}
C {lab_pin.sym} 280 -60 0 1 {name=l6 sig_type=std_logic lab=ifvdd}
N 280 30 280 60 {lab=if_n}
C {lab_pin.sym} 280 60 0 1 {name=l7 sig_type=std_logic lab=if_n}
N 280 0 350 0 {lab=vss}
C {lab_pin.sym} 350 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.6 mA follower, low rb} 200 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RSF1 w=1u l=7.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 230 0 200 {lab=if_p}
C {lab_pin.sym} 0 200 0 1 {name=l9 sig_type=std_logic lab=if_p}
N 0 290 0 320 {lab=vss}
C {lab_pin.sym} 0 320 0 1 {name=l10 sig_type=std_logic lab=vss}
T {2.1 kohm, 0.6 mA; a resistor load
has no VCE limit} -20 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 260 0 0 {name=RSF2 w=1u l=7.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 230 260 200 {lab=if_n}
C {lab_pin.sym} 260 200 0 1 {name=l11 sig_type=std_logic lab=if_n}
N 260 290 260 320 {lab=vss}
C {lab_pin.sym} 260 320 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2.1 kohm, 0.6 mA; a resistor load
has no VCE limit} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RCF w=8u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 520 -30 520 -60 {lab=vdd}
C {lab_pin.sym} 520 -60 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 520 30 520 60 {lab=ifvdd}
C {lab_pin.sym} 520 60 0 1 {name=l14 sig_type=std_logic lab=ifvdd}
T {125 ohm common collector drop keeps
the follower VCE down when cold on
high-resistance passives} 500 80 0 0 0.2 0.2 {}
