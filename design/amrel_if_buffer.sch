v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF FOLLOWERS} -260 -300 0 0 0.4 0.4 {}
T {125 ohm common collector drop keeps
the follower VCE down when cold on
high-resistance passives} 60 -250 0 0 0.2 0.2 {}
T {0.35 mA follower, low rb} 60 -150 0 0 0.2 0.2 {}
T {3.4 kohm, 0.35 mA, enough for the
next stage at 100 MHz; a resistor
load has no VCE limit} 40 20 0 0 0.2 0.2 {}
T {0.35 mA follower, low rb} 60 150 0 0 0.2 0.2 {}
T {3.4 kohm, 0.35 mA, enough for the
next stage at 100 MHz; a resistor
load has no VCE limit} 40 320 0 0 0.2 0.2 {}
N -200 -100 -20 -100 {lab=mix_p}
N 20 -100 50 -100 {lab=vss}
N 20 -200 20 -130 {lab=ifvdd}
N 20 -70 20 -20 {lab=if_p}
N 20 -20 20 0 {lab=if_p}
N 20 -20 200 -20 {lab=if_p}
N -200 200 -20 200 {lab=mix_n}
N 20 200 50 200 {lab=vss}
N 20 130 20 170 {lab=ifvdd}
N 20 230 20 280 {lab=if_n}
N 20 280 20 300 {lab=if_n}
N 20 280 200 280 {lab=if_n}
C {iopin.sym} -260 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=mix_p}
C {ipin.sym} -200 200 0 0 {name=p4 lab=mix_n}
C {opin.sym} 200 -20 0 0 {name=p6 lab=if_p}
C {opin.sym} 200 280 0 0 {name=p7 lab=if_n}
C {sg13g2_pr/rppd.sym} 20 -230 0 0 {name=RCF w=8u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -260 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 50 -100 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=ifvdd}
C {sg13g2_pr/rppd.sym} 20 30 0 0 {name=RSF1 w=1u l=13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 50 200 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=ifvdd}
C {sg13g2_pr/rppd.sym} 20 330 0 0 {name=RSF2 w=1u l=13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 360 0 1 {name=l7 sig_type=std_logic lab=vss}
