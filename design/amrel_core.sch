v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -1100 -280 0 0 {name=p3 lab=rf_p}
C {ipin.sym} -1100 -240 0 0 {name=p4 lab=rf_n}
C {ipin.sym} -1100 -200 0 0 {name=p5 lab=lob_p}
C {ipin.sym} -1100 -160 0 0 {name=p6 lab=lob_n}
C {opin.sym} -1100 -120 0 0 {name=p7 lab=mix_p}
C {opin.sym} -1100 -80 0 0 {name=p8 lab=mix_n}
C {ipin.sym} -1100 -40 0 0 {name=p9 lab=vb_tail}
C {ipin.sym} -1100 0 0 0 {name=p10 lab=vb_rf}
C {ipin.sym} -1100 40 0 0 {name=p11 lab=vb_quad}
C {ipin.sym} -1100 80 0 0 {name=p12 lab=vb_bleed}
T {LOADS AND IF FILTER} -480 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -420 -330 0 0 {name=CFP model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
T {1.3 pF, IF pole near 440 MHz a side} -480 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 -360 0 0 {name=l1 sig_type=std_logic lab=mix_p}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 -330 0 0 {name=RLP w=6u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {310 ohm load, gain margin when hot} -260 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -360 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -300 0 0 {name=l4 sig_type=std_logic lab=mix_p}
C {sg13g2_pr/rppd.sym} 200 -330 0 0 {name=RLN w=6u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {310 ohm load, gain margin when hot} 140 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -360 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -300 0 0 {name=l6 sig_type=std_logic lab=mix_n}
C {sg13g2_pr/cap_cmim.sym} 420 -330 0 0 {name=CFN model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
T {1.3 pF, IF pole near 440 MHz a side} 360 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -360 0 0 {name=l7 sig_type=std_logic lab=mix_n}
C {lab_pin.sym} 420 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {SWITCHING QUAD} -340 -230 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} -300 -80 0 0 {name=QQ1 model=npn13G2 spiceprefix=X Nx=1}
T {0.75 mA mean, small base
load for the LO buffer} -360 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 -80 0 0 {name=l9 sig_type=std_logic lab=lob_p}
N -280 -80 -250 -80 {lab=vss}
C {lab_pin.sym} -250 -80 0 1 {name=l10 sig_type=std_logic lab=vss}
N -280 -50 -280 20 {lab=qe_p}
N -280 -110 -280 -170 {lab=mix_p}
C {sg13g2_pr/npn13G2.sym} -140 -80 0 0 {name=QQ2 model=npn13G2 spiceprefix=X Nx=1}
T {0.75 mA mean, small base
load for the LO buffer} -200 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 -80 0 0 {name=l11 sig_type=std_logic lab=lob_n}
N -120 -80 -90 -80 {lab=vss}
C {lab_pin.sym} -90 -80 0 1 {name=l12 sig_type=std_logic lab=vss}
N -120 -50 -120 20 {lab=qe_p}
N -120 -110 -120 -140 {lab=mix_n}
C {sg13g2_pr/npn13G2.sym} 140 -80 0 0 {name=QQ4 model=npn13G2 spiceprefix=X Nx=1}
T {0.75 mA mean, small base
load for the LO buffer} 80 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -80 0 0 {name=l13 sig_type=std_logic lab=lob_p}
N 160 -80 190 -80 {lab=vss}
C {lab_pin.sym} 190 -80 0 1 {name=l14 sig_type=std_logic lab=vss}
N 160 -50 160 20 {lab=qe_n}
N 160 -110 160 -140 {lab=mix_n}
C {sg13g2_pr/npn13G2.sym} 300 -80 0 0 {name=QQ3 model=npn13G2 spiceprefix=X Nx=1}
T {0.75 mA mean, small base
load for the LO buffer} 240 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -80 0 0 {name=l15 sig_type=std_logic lab=lob_n}
N 320 -80 350 -80 {lab=vss}
C {lab_pin.sym} 350 -80 0 1 {name=l16 sig_type=std_logic lab=vss}
N 320 -50 320 20 {lab=qe_n}
N 320 -110 320 -170 {lab=mix_p}
N -280 -170 320 -170 {lab=mix_p}
C {lab_pin.sym} -280 -170 0 0 {name=l17 sig_type=std_logic lab=mix_p}
N -120 -140 160 -140 {lab=mix_n}
C {lab_pin.sym} 160 -140 0 1 {name=l18 sig_type=std_logic lab=mix_n}
C {sg13g2_pr/rppd.sym} -500 -200 0 0 {name=RQP w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 kohm base feed, light
against the LO line} -560 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -500 -230 0 0 {name=l19 sig_type=std_logic lab=lob_p}
C {lab_pin.sym} -500 -170 0 0 {name=l20 sig_type=std_logic lab=vb_quad}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=RQN w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 kohm base feed, light
against the LO line} 440 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -230 0 0 {name=l21 sig_type=std_logic lab=lob_n}
C {lab_pin.sym} 500 -170 0 0 {name=l22 sig_type=std_logic lab=vb_quad}
T {BLEED SOURCES AND SENSE SEGMENTS} -760 -230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -100 0 0 {name=MBP l=1u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {five times the bias diode, 0.5 mA} -800 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} -640 -100 0 0 {name=l23 sig_type=std_logic lab=vb_bleed}
N -600 -100 -600 -130 {lab=vdd}
N -600 -130 -600 -160 {lab=vdd}
C {lab_pin.sym} -600 -160 0 1 {name=l24 sig_type=std_logic lab=vdd}
N -600 -70 -600 -40 {lab=bleed_p}
C {sg13g2_pr/rppd.sym} -600 -10 0 0 {name=RBP w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit, also hides the drain
from the quad emitters} -570 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 -40 0 1 {name=l25 sig_type=std_logic lab=bleed_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -100 0 0 {name=MBN l=1u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {five times the bias diode, 0.5 mA} 400 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -100 0 0 {name=l26 sig_type=std_logic lab=vb_bleed}
N 600 -100 600 -130 {lab=vdd}
N 600 -130 600 -160 {lab=vdd}
C {lab_pin.sym} 600 -160 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 600 -70 600 -40 {lab=bleed_n}
C {sg13g2_pr/rppd.sym} 600 -10 0 0 {name=RBN w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit, also hides the drain
from the quad emitters} 630 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -40 0 1 {name=l28 sig_type=std_logic lab=bleed_n}
N -600 20 -80 20 {lab=qe_p}
C {lab_pin.sym} -80 20 0 1 {name=l29 sig_type=std_logic lab=qe_p}
N 120 20 600 20 {lab=qe_n}
C {lab_pin.sym} 120 20 0 0 {name=l30 sig_type=std_logic lab=qe_n}
T {GM PAIR} -340 70 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} -260 140 0 0 {name=QG1 model=npn13G2 spiceprefix=X Nx=4}
T {1 mA, two a side halve re} -320 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 140 0 0 {name=l31 sig_type=std_logic lab=gp}
N -240 140 -210 140 {lab=vss}
C {lab_pin.sym} -210 140 0 1 {name=l32 sig_type=std_logic lab=vss}
N -240 110 -240 20 {lab=qe_p}
N -240 170 -240 220 {lab=ge1}
C {sg13g2_pr/npn13G2.sym} -100 140 0 0 {name=QG2 model=npn13G2 spiceprefix=X Nx=4}
T {1 mA, two a side halve re} -160 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 140 0 0 {name=l33 sig_type=std_logic lab=gp}
N -80 140 -50 140 {lab=vss}
C {lab_pin.sym} -50 140 0 1 {name=l34 sig_type=std_logic lab=vss}
N -80 110 -80 20 {lab=qe_p}
N -80 170 -80 220 {lab=ge2}
C {sg13g2_pr/npn13G2.sym} 100 140 0 0 {name=QG3 model=npn13G2 spiceprefix=X Nx=4}
T {1 mA, two a side halve re} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 140 0 0 {name=l35 sig_type=std_logic lab=gn}
N 120 140 150 140 {lab=vss}
C {lab_pin.sym} 150 140 0 1 {name=l36 sig_type=std_logic lab=vss}
N 120 110 120 20 {lab=qe_n}
N 120 170 120 220 {lab=ge3}
C {sg13g2_pr/npn13G2.sym} 260 140 0 0 {name=QG4 model=npn13G2 spiceprefix=X Nx=4}
T {1 mA, two a side halve re} 200 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 140 0 0 {name=l37 sig_type=std_logic lab=gn}
N 280 140 310 140 {lab=vss}
C {lab_pin.sym} 310 140 0 1 {name=l38 sig_type=std_logic lab=vss}
N 280 110 280 20 {lab=qe_n}
N 280 170 280 220 {lab=ge4}
C {sg13g2_pr/rsil.sym} -240 250 0 0 {name=RD1 w=2u l=7.9u model=rsil body=vss spiceprefix=X b=0 m=1}
T {32 ohm, 16 ohm a side, sets
gain and compression} -210 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -240 220 0 1 {name=l39 sig_type=std_logic lab=ge1}
N -240 280 -240 320 {lab=tail}
C {sg13g2_pr/rsil.sym} -80 250 0 0 {name=RD2 w=2u l=7.9u model=rsil body=vss spiceprefix=X b=0 m=1}
T {32 ohm, 16 ohm a side, sets
gain and compression} -50 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 220 0 1 {name=l40 sig_type=std_logic lab=ge2}
N -80 280 -80 320 {lab=tail}
C {sg13g2_pr/rsil.sym} 120 250 0 0 {name=RD3 w=2u l=7.9u model=rsil body=vss spiceprefix=X b=0 m=1}
T {32 ohm, 16 ohm a side, sets
gain and compression} 150 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 220 0 1 {name=l41 sig_type=std_logic lab=ge3}
N 120 280 120 320 {lab=tail}
C {sg13g2_pr/rsil.sym} 280 250 0 0 {name=RD4 w=2u l=7.9u model=rsil body=vss spiceprefix=X b=0 m=1}
T {32 ohm, 16 ohm a side, sets
gain and compression} 310 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 220 0 1 {name=l42 sig_type=std_logic lab=ge4}
N 280 280 280 320 {lab=tail}
N -240 320 280 320 {lab=tail}
C {lab_pin.sym} 280 320 0 1 {name=l43 sig_type=std_logic lab=tail}
T {RF COUPLING AND TERMINATION} -820 70 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -640 140 0 0 {name=CRP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {about 600 fF, 4 ohm at 60 GHz
against the 23 ohm leg} -700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -480 140 0 0 {name=RTP w=10u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
T {23 ohm, with its twin a 46 ohm
differential termination} -540 190 0 0 0.2 0.2 {}
N -640 110 -480 110 {lab=gp}
C {lab_pin.sym} -480 110 0 0 {name=l44 sig_type=std_logic lab=gp}
C {lab_pin.sym} -640 170 0 0 {name=l45 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} -480 170 0 0 {name=l46 sig_type=std_logic lab=vb_rf}
C {sg13g2_pr/cap_cmim.sym} 640 140 0 0 {name=CRN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {about 600 fF, 4 ohm at 60 GHz
against the 23 ohm leg} 580 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 140 0 0 {name=RTN w=10u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
T {23 ohm, with its twin a 46 ohm
differential termination} 420 190 0 0 0.2 0.2 {}
N 640 110 480 110 {lab=gn}
C {lab_pin.sym} 480 110 0 1 {name=l47 sig_type=std_logic lab=gn}
C {lab_pin.sym} 640 170 0 0 {name=l48 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 480 170 0 0 {name=l49 sig_type=std_logic lab=vb_rf}
C {sg13g2_pr/cap_cmim.sym} -480 300 0 0 {name=CDRF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {holds the termination
centre tap at RF ground} -540 350 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 270 0 0 {name=l50 sig_type=std_logic lab=vb_rf}
C {lab_pin.sym} -480 330 0 0 {name=l51 sig_type=std_logic lab=vss}
T {TAIL AND SENSE SEGMENTS} -420 370 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} -260 420 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=10}
T {1 mA, 0.1 mA an emitter like
the reference diode} -320 470 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 420 0 0 {name=l52 sig_type=std_logic lab=vb_tail}
N -240 420 -210 420 {lab=vss}
C {lab_pin.sym} -210 420 0 1 {name=l53 sig_type=std_logic lab=vss}
N -240 390 -240 320 {lab=tail}
N -240 450 -240 500 {lab=sense_tail}
C {sg13g2_pr/npn13G2.sym} -100 420 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=10}
T {1 mA, 0.1 mA an emitter like
the reference diode} -160 470 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 420 0 0 {name=l54 sig_type=std_logic lab=vb_tail}
N -80 420 -50 420 {lab=vss}
C {lab_pin.sym} -50 420 0 1 {name=l55 sig_type=std_logic lab=vss}
N -80 390 -80 320 {lab=tail}
N -80 450 -80 500 {lab=sense_tail}
C {sg13g2_pr/npn13G2.sym} 100 420 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=10}
T {1 mA, 0.1 mA an emitter like
the reference diode} 40 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 420 0 0 {name=l56 sig_type=std_logic lab=vb_tail}
N 120 420 150 420 {lab=vss}
C {lab_pin.sym} 150 420 0 1 {name=l57 sig_type=std_logic lab=vss}
N 120 390 120 320 {lab=tail}
N 120 450 120 500 {lab=sense_tail}
C {sg13g2_pr/npn13G2.sym} 260 420 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=10}
T {1 mA, 0.1 mA an emitter like
the reference diode} 200 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 420 0 0 {name=l58 sig_type=std_logic lab=vb_tail}
N 280 420 310 420 {lab=vss}
C {lab_pin.sym} 310 420 0 1 {name=l59 sig_type=std_logic lab=vss}
N 280 390 280 320 {lab=tail}
N 280 450 280 500 {lab=sense_tail}
N -360 500 360 500 {lab=sense_tail}
C {lab_pin.sym} 360 500 0 1 {name=l60 sig_type=std_logic lab=sense_tail}
C {sg13g2_pr/rppd.sym} -360 580 0 0 {name=RS1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit, 371 ohm, ten in
parallel drop 0.15 V at 4 mA} -400 670 0 0 0.2 0.2 {}
N -360 550 -360 500 {lab=sense_tail}
N -360 610 -360 650 {lab=vss}
C {sg13g2_pr/rppd.sym} -280 580 0 0 {name=RS2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit} -320 700 0 0 0.2 0.2 {}
N -280 550 -280 500 {lab=sense_tail}
N -280 610 -280 650 {lab=vss}
C {sg13g2_pr/rppd.sym} -200 580 0 0 {name=RS3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit} -240 670 0 0 0.2 0.2 {}
N -200 550 -200 500 {lab=sense_tail}
N -200 610 -200 650 {lab=vss}
C {sg13g2_pr/rppd.sym} -120 580 0 0 {name=RS4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit} -160 700 0 0 0.2 0.2 {}
N -120 550 -120 500 {lab=sense_tail}
N -120 610 -120 650 {lab=vss}
C {sg13g2_pr/rppd.sym} -40 580 0 0 {name=RS5 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit} -80 670 0 0 0.2 0.2 {}
N -40 550 -40 500 {lab=sense_tail}
N -40 610 -40 650 {lab=vss}
C {sg13g2_pr/rppd.sym} 40 580 0 0 {name=RS6 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit} 0 700 0 0 0.2 0.2 {}
N 40 550 40 500 {lab=sense_tail}
N 40 610 40 650 {lab=vss}
C {sg13g2_pr/rppd.sym} 120 580 0 0 {name=RS7 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit} 80 670 0 0 0.2 0.2 {}
N 120 550 120 500 {lab=sense_tail}
N 120 610 120 650 {lab=vss}
C {sg13g2_pr/rppd.sym} 200 580 0 0 {name=RS8 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit} 160 700 0 0 0.2 0.2 {}
N 200 550 200 500 {lab=sense_tail}
N 200 610 200 650 {lab=vss}
C {sg13g2_pr/rppd.sym} 280 580 0 0 {name=RS9 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit} 240 670 0 0 0.2 0.2 {}
N 280 550 280 500 {lab=sense_tail}
N 280 610 280 650 {lab=vss}
C {sg13g2_pr/rppd.sym} 360 580 0 0 {name=RS10 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense unit} 320 700 0 0 0.2 0.2 {}
N 360 550 360 500 {lab=sense_tail}
N 360 610 360 650 {lab=vss}
N -360 650 360 650 {lab=vss}
C {lab_pin.sym} 360 650 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 380 0 0 {name=RTB w=0.5u l=18u model=rppd body=vss spiceprefix=X b=0 m=1}
N 280 320 480 320 {lab=tail}
N 480 320 480 350 {lab=tail}
N 480 410 480 450 {lab=vss}
C {lab_pin.sym} 480 450 0 1 {name=l200 sig_type=std_logic lab=vss}
T {10 kohm drains the quad emitters
through the Gm pair when the tail
is off, so they never float to vdd} 500 360 0 0 0.2 0.2 {}
