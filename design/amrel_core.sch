v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -480 0 0 0 {name=p3 lab=vb_bleed}
C {ipin.sym} -480 320 0 0 {name=p4 lab=lob_p}
C {ipin.sym} -480 360 0 0 {name=p5 lab=lob_n}
C {ipin.sym} -480 400 0 0 {name=p6 lab=vb_quad}
C {ipin.sym} -480 680 0 0 {name=p7 lab=rf_p}
C {ipin.sym} -480 720 0 0 {name=p8 lab=rf_n}
C {ipin.sym} -480 760 0 0 {name=p9 lab=vb_rf}
C {ipin.sym} -480 1080 0 0 {name=p10 lab=vb_tail}
T {BLEED SOURCES AND SENSE SEGMENTS} -120 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MBP l=1u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vb_bleed}
N 20 0 20 -30 {lab=vdd}
N 20 -30 20 -60 {lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=bleed_p}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=bleed_p}
T {five times the bias diode, 0.5 mA} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MBN l=1u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l4 sig_type=std_logic lab=vb_bleed}
N 280 0 280 -30 {lab=vdd}
N 280 -30 280 -60 {lab=vdd}
C {lab_pin.sym} 280 -60 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 280 30 280 60 {lab=bleed_n}
C {lab_pin.sym} 280 60 0 1 {name=l6 sig_type=std_logic lab=bleed_n}
T {five times the bias diode, 0.5 mA} 200 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RBP w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=bleed_p}
N 520 30 520 60 {lab=qe_p}
C {lab_pin.sym} 520 60 0 0 {name=l8 sig_type=std_logic lab=qe_p}
T {sense unit, also hides the drain
from the quad emitters} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RBN w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l9 sig_type=std_logic lab=bleed_n}
N 780 30 780 60 {lab=qe_n}
C {lab_pin.sym} 780 60 0 0 {name=l10 sig_type=std_logic lab=qe_n}
T {sense unit, also hides the drain
from the quad emitters} 720 80 0 0 0.2 0.2 {}
T {LOADS AND IF FILTER} 1440 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RLP w=6u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 1560 30 1560 60 {lab=mix_p}
C {lab_pin.sym} 1560 60 0 0 {name=l12 sig_type=std_logic lab=mix_p}
T {310 ohm load, gain margin when hot} 1500 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RLN w=6u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 1820 30 1820 60 {lab=mix_n}
C {lab_pin.sym} 1820 60 0 0 {name=l14 sig_type=std_logic lab=mix_n}
T {310 ohm load, gain margin when hot} 1760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CFP model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l15 sig_type=std_logic lab=mix_p}
N 2080 30 2080 60 {lab=vss}
C {lab_pin.sym} 2080 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {1.3 pF, IF pole near 440 MHz a side} 2020 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 0 0 0 {name=CFN model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 0 {name=l17 sig_type=std_logic lab=mix_n}
N 2340 30 2340 60 {lab=vss}
C {lab_pin.sym} 2340 60 0 0 {name=l18 sig_type=std_logic lab=vss}
T {1.3 pF, IF pole near 440 MHz a side} 2280 80 0 0 0.2 0.2 {}
C {opin.sym} 2540 -40 0 0 {name=p11 lab=mix_p}
C {opin.sym} 2540 0 0 0 {name=p12 lab=mix_n}
T {SWITCHING QUAD} -120 210 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RQP w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 0 {name=l19 sig_type=std_logic lab=lob_p}
N 0 390 0 420 {lab=vb_quad}
C {lab_pin.sym} 0 420 0 0 {name=l20 sig_type=std_logic lab=vb_quad}
T {2 kohm base feed, light
against the LO line} -60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 360 0 0 {name=RQN w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 330 0 0 {name=l21 sig_type=std_logic lab=lob_n}
N 260 390 260 420 {lab=vb_quad}
C {lab_pin.sym} 260 420 0 0 {name=l22 sig_type=std_logic lab=vb_quad}
T {2 kohm base feed, light
against the LO line} 200 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 360 0 0 {name=QQ1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 360 0 0 {name=l23 sig_type=std_logic lab=lob_p}
N 540 330 540 300 {lab=mix_p}
C {lab_pin.sym} 540 300 0 1 {name=l24 sig_type=std_logic lab=mix_p}
N 540 390 540 420 {lab=qe_p}
C {lab_pin.sym} 540 420 0 1 {name=l25 sig_type=std_logic lab=qe_p}
N 540 360 610 360 {lab=vss}
C {lab_pin.sym} 610 360 0 1 {name=l26 sig_type=std_logic lab=vss}
T {0.75 mA mean, small base
load for the LO buffer} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 360 0 0 {name=QQ2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 360 0 0 {name=l27 sig_type=std_logic lab=lob_n}
N 800 330 800 300 {lab=mix_n}
C {lab_pin.sym} 800 300 0 1 {name=l28 sig_type=std_logic lab=mix_n}
N 800 390 800 420 {lab=qe_p}
C {lab_pin.sym} 800 420 0 1 {name=l29 sig_type=std_logic lab=qe_p}
N 800 360 870 360 {lab=vss}
C {lab_pin.sym} 870 360 0 1 {name=l30 sig_type=std_logic lab=vss}
T {0.75 mA mean, small base
load for the LO buffer} 720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 360 0 0 {name=QQ3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 360 0 0 {name=l31 sig_type=std_logic lab=lob_n}
N 1060 330 1060 300 {lab=mix_p}
C {lab_pin.sym} 1060 300 0 1 {name=l32 sig_type=std_logic lab=mix_p}
N 1060 390 1060 420 {lab=qe_n}
C {lab_pin.sym} 1060 420 0 1 {name=l33 sig_type=std_logic lab=qe_n}
N 1060 360 1130 360 {lab=vss}
C {lab_pin.sym} 1130 360 0 1 {name=l34 sig_type=std_logic lab=vss}
T {0.75 mA mean, small base
load for the LO buffer} 980 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 360 0 0 {name=QQ4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 360 0 0 {name=l35 sig_type=std_logic lab=lob_p}
N 1320 330 1320 300 {lab=mix_n}
C {lab_pin.sym} 1320 300 0 1 {name=l36 sig_type=std_logic lab=mix_n}
N 1320 390 1320 420 {lab=qe_n}
C {lab_pin.sym} 1320 420 0 1 {name=l37 sig_type=std_logic lab=qe_n}
N 1320 360 1390 360 {lab=vss}
C {lab_pin.sym} 1390 360 0 1 {name=l38 sig_type=std_logic lab=vss}
T {0.75 mA mean, small base
load for the LO buffer} 1240 440 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 1480 210 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1600 360 0 0 {name=WQP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 330 0 0 {name=l39 sig_type=std_logic lab=qe_p}
N 1600 390 1600 420 {lab=vss}
C {lab_pin.sym} 1600 420 0 0 {name=l40 sig_type=std_logic lab=vss}
T {quad emitter wiring} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1860 360 0 0 {name=WQN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1860 330 0 0 {name=l41 sig_type=std_logic lab=qe_n}
N 1860 390 1860 420 {lab=vss}
C {lab_pin.sym} 1860 420 0 0 {name=l42 sig_type=std_logic lab=vss}
T {quad emitter wiring} 1800 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2120 360 0 0 {name=WBP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l43 sig_type=std_logic lab=lob_p}
N 2120 390 2120 420 {lab=vss}
C {lab_pin.sym} 2120 420 0 0 {name=l44 sig_type=std_logic lab=vss}
T {quad base wiring} 2060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2380 360 0 0 {name=WBN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2380 330 0 0 {name=l45 sig_type=std_logic lab=lob_n}
N 2380 390 2380 420 {lab=vss}
C {lab_pin.sym} 2380 420 0 0 {name=l46 sig_type=std_logic lab=vss}
T {quad base wiring} 2320 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2640 360 0 0 {name=WGP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2640 330 0 0 {name=lw1 sig_type=std_logic lab=gp}
N 2640 390 2640 420 {lab=vss}
C {lab_pin.sym} 2640 420 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {gm base wiring} 2590 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 360 0 0 {name=WGN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2900 330 0 0 {name=lw3 sig_type=std_logic lab=gn}
N 2900 390 2900 420 {lab=vss}
C {lab_pin.sym} 2900 420 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {gm base wiring} 2850 440 0 0 0.2 0.2 {}
T {RF COUPLING AND TERMINATION} -120 570 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CRP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l47 sig_type=std_logic lab=rf_p}
N 0 750 0 780 {lab=gp}
C {lab_pin.sym} 0 780 0 0 {name=l48 sig_type=std_logic lab=gp}
T {about 600 fF, 4 ohm at 60 GHz
against the 23 ohm leg} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 720 0 0 {name=CRN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 260 690 0 0 {name=l49 sig_type=std_logic lab=rf_n}
N 260 750 260 780 {lab=gn}
C {lab_pin.sym} 260 780 0 0 {name=l50 sig_type=std_logic lab=gn}
T {about 600 fF, 4 ohm at 60 GHz
against the 23 ohm leg} 200 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 720 0 0 {name=RTP w=10u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 690 0 0 {name=l51 sig_type=std_logic lab=gp}
N 520 750 520 780 {lab=vb_rf}
C {lab_pin.sym} 520 780 0 0 {name=l52 sig_type=std_logic lab=vb_rf}
T {23 ohm, with its twin a 46 ohm
differential termination} 460 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 720 0 0 {name=RTN w=10u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 690 0 0 {name=l53 sig_type=std_logic lab=gn}
N 780 750 780 780 {lab=vb_rf}
C {lab_pin.sym} 780 780 0 0 {name=l54 sig_type=std_logic lab=vb_rf}
T {23 ohm, with its twin a 46 ohm
differential termination} 720 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 720 0 0 {name=CDRF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l55 sig_type=std_logic lab=vb_rf}
N 1040 750 1040 780 {lab=vss}
C {lab_pin.sym} 1040 780 0 0 {name=l56 sig_type=std_logic lab=vss}
T {holds the termination
centre tap at RF ground} 980 800 0 0 0.2 0.2 {}
T {GM PAIR} 1240 570 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1360 720 0 0 {name=QG1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1340 720 0 0 {name=l57 sig_type=std_logic lab=gp}
N 1380 690 1380 660 {lab=qe_p}
C {lab_pin.sym} 1380 660 0 1 {name=l58 sig_type=std_logic lab=qe_p}
N 1380 750 1380 780 {lab=ge1}
C {lab_pin.sym} 1380 780 0 1 {name=l59 sig_type=std_logic lab=ge1}
N 1380 720 1450 720 {lab=vss}
C {lab_pin.sym} 1450 720 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1 mA, two a side halve re} 1300 800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1620 720 0 0 {name=QG2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1600 720 0 0 {name=l61 sig_type=std_logic lab=gp}
N 1640 690 1640 660 {lab=qe_p}
C {lab_pin.sym} 1640 660 0 1 {name=l62 sig_type=std_logic lab=qe_p}
N 1640 750 1640 780 {lab=ge2}
C {lab_pin.sym} 1640 780 0 1 {name=l63 sig_type=std_logic lab=ge2}
N 1640 720 1710 720 {lab=vss}
C {lab_pin.sym} 1710 720 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1 mA, two a side halve re} 1560 800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 720 0 0 {name=QG3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1860 720 0 0 {name=l65 sig_type=std_logic lab=gn}
N 1900 690 1900 660 {lab=qe_n}
C {lab_pin.sym} 1900 660 0 1 {name=l66 sig_type=std_logic lab=qe_n}
N 1900 750 1900 780 {lab=ge3}
C {lab_pin.sym} 1900 780 0 1 {name=l67 sig_type=std_logic lab=ge3}
N 1900 720 1970 720 {lab=vss}
C {lab_pin.sym} 1970 720 0 1 {name=l68 sig_type=std_logic lab=vss}
T {1 mA, two a side halve re} 1820 800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2140 720 0 0 {name=QG4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2120 720 0 0 {name=l69 sig_type=std_logic lab=gn}
N 2160 690 2160 660 {lab=qe_n}
C {lab_pin.sym} 2160 660 0 1 {name=l70 sig_type=std_logic lab=qe_n}
N 2160 750 2160 780 {lab=ge4}
C {lab_pin.sym} 2160 780 0 1 {name=l71 sig_type=std_logic lab=ge4}
N 2160 720 2230 720 {lab=vss}
C {lab_pin.sym} 2230 720 0 1 {name=l72 sig_type=std_logic lab=vss}
T {1 mA, two a side halve re} 2080 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2400 720 0 0 {name=RD1 w=2u l=7.9u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 690 0 0 {name=l73 sig_type=std_logic lab=ge1}
N 2400 750 2400 780 {lab=tail}
C {lab_pin.sym} 2400 780 0 0 {name=l74 sig_type=std_logic lab=tail}
T {32 ohm, 16 ohm a side, sets
gain and compression} 2340 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2660 720 0 0 {name=RD2 w=2u l=7.9u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2660 690 0 0 {name=l75 sig_type=std_logic lab=ge2}
N 2660 750 2660 780 {lab=tail}
C {lab_pin.sym} 2660 780 0 0 {name=l76 sig_type=std_logic lab=tail}
T {32 ohm, 16 ohm a side, sets
gain and compression} 2600 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2920 720 0 0 {name=RD3 w=2u l=7.9u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 690 0 0 {name=l77 sig_type=std_logic lab=ge3}
N 2920 750 2920 780 {lab=tail}
C {lab_pin.sym} 2920 780 0 0 {name=l78 sig_type=std_logic lab=tail}
T {32 ohm, 16 ohm a side, sets
gain and compression} 2860 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3180 720 0 0 {name=RD4 w=2u l=7.9u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3180 690 0 0 {name=l79 sig_type=std_logic lab=ge4}
N 3180 750 3180 780 {lab=tail}
C {lab_pin.sym} 3180 780 0 0 {name=l80 sig_type=std_logic lab=tail}
T {32 ohm, 16 ohm a side, sets
gain and compression} 3120 800 0 0 0.2 0.2 {}
T {TAIL AND SENSE SEGMENTS} -120 930 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1080 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -20 1080 0 0 {name=l81 sig_type=std_logic lab=vb_tail}
N 20 1050 20 1020 {lab=tail}
C {lab_pin.sym} 20 1020 0 1 {name=l82 sig_type=std_logic lab=tail}
N 20 1110 20 1140 {lab=sense_tail}
C {lab_pin.sym} 20 1140 0 1 {name=l83 sig_type=std_logic lab=sense_tail}
N 20 1080 90 1080 {lab=vss}
C {lab_pin.sym} 90 1080 0 1 {name=l84 sig_type=std_logic lab=vss}
T {1 mA, 0.1 mA an emitter like
the reference diode} -60 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 1080 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 240 1080 0 0 {name=l85 sig_type=std_logic lab=vb_tail}
N 280 1050 280 1020 {lab=tail}
C {lab_pin.sym} 280 1020 0 1 {name=l86 sig_type=std_logic lab=tail}
N 280 1110 280 1140 {lab=sense_tail}
C {lab_pin.sym} 280 1140 0 1 {name=l87 sig_type=std_logic lab=sense_tail}
N 280 1080 350 1080 {lab=vss}
C {lab_pin.sym} 350 1080 0 1 {name=l88 sig_type=std_logic lab=vss}
T {1 mA, 0.1 mA an emitter like
the reference diode} 200 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 1080 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 500 1080 0 0 {name=l89 sig_type=std_logic lab=vb_tail}
N 540 1050 540 1020 {lab=tail}
C {lab_pin.sym} 540 1020 0 1 {name=l90 sig_type=std_logic lab=tail}
N 540 1110 540 1140 {lab=sense_tail}
C {lab_pin.sym} 540 1140 0 1 {name=l91 sig_type=std_logic lab=sense_tail}
N 540 1080 610 1080 {lab=vss}
C {lab_pin.sym} 610 1080 0 1 {name=l92 sig_type=std_logic lab=vss}
T {1 mA, 0.1 mA an emitter like
the reference diode} 460 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 1080 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 760 1080 0 0 {name=l93 sig_type=std_logic lab=vb_tail}
N 800 1050 800 1020 {lab=tail}
C {lab_pin.sym} 800 1020 0 1 {name=l94 sig_type=std_logic lab=tail}
N 800 1110 800 1140 {lab=sense_tail}
C {lab_pin.sym} 800 1140 0 1 {name=l95 sig_type=std_logic lab=sense_tail}
N 800 1080 870 1080 {lab=vss}
C {lab_pin.sym} 870 1080 0 1 {name=l96 sig_type=std_logic lab=vss}
T {1 mA, 0.1 mA an emitter like
the reference diode} 720 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1080 0 0 {name=RS1 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1050 0 0 {name=l97 sig_type=std_logic lab=sense_tail}
N 1080 1110 1080 1140 {lab=vss}
C {lab_pin.sym} 1080 1140 0 0 {name=l98 sig_type=std_logic lab=vss}
T {sense unit, 371 ohm, ten in
parallel drop 0.15 V at 4 mA} 1020 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1310 1080 0 0 {name=RS2 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1310 1050 0 0 {name=l99 sig_type=std_logic lab=sense_tail}
N 1310 1110 1310 1140 {lab=vss}
C {lab_pin.sym} 1310 1140 0 0 {name=l100 sig_type=std_logic lab=vss}
T {sense unit} 1250 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 1080 0 0 {name=RS3 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 1050 0 0 {name=l101 sig_type=std_logic lab=sense_tail}
N 1540 1110 1540 1140 {lab=vss}
C {lab_pin.sym} 1540 1140 0 0 {name=l102 sig_type=std_logic lab=vss}
T {sense unit} 1480 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1770 1080 0 0 {name=RS4 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1770 1050 0 0 {name=l103 sig_type=std_logic lab=sense_tail}
N 1770 1110 1770 1140 {lab=vss}
C {lab_pin.sym} 1770 1140 0 0 {name=l104 sig_type=std_logic lab=vss}
T {sense unit} 1710 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1080 0 0 {name=RS5 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1050 0 0 {name=l105 sig_type=std_logic lab=sense_tail}
N 2000 1110 2000 1140 {lab=vss}
C {lab_pin.sym} 2000 1140 0 0 {name=l106 sig_type=std_logic lab=vss}
T {sense unit} 1940 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2230 1080 0 0 {name=RS6 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2230 1050 0 0 {name=l107 sig_type=std_logic lab=sense_tail}
N 2230 1110 2230 1140 {lab=vss}
C {lab_pin.sym} 2230 1140 0 0 {name=l108 sig_type=std_logic lab=vss}
T {sense unit} 2170 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2460 1080 0 0 {name=RS7 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 1050 0 0 {name=l109 sig_type=std_logic lab=sense_tail}
N 2460 1110 2460 1140 {lab=vss}
C {lab_pin.sym} 2460 1140 0 0 {name=l110 sig_type=std_logic lab=vss}
T {sense unit} 2400 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2690 1080 0 0 {name=RS8 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2690 1050 0 0 {name=l111 sig_type=std_logic lab=sense_tail}
N 2690 1110 2690 1140 {lab=vss}
C {lab_pin.sym} 2690 1140 0 0 {name=l112 sig_type=std_logic lab=vss}
T {sense unit} 2630 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2920 1080 0 0 {name=RS9 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 1050 0 0 {name=l113 sig_type=std_logic lab=sense_tail}
N 2920 1110 2920 1140 {lab=vss}
C {lab_pin.sym} 2920 1140 0 0 {name=l114 sig_type=std_logic lab=vss}
T {sense unit} 2860 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3150 1080 0 0 {name=RS10 w=2u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3150 1050 0 0 {name=l115 sig_type=std_logic lab=sense_tail}
N 3150 1110 3150 1140 {lab=vss}
C {lab_pin.sym} 3150 1140 0 0 {name=l116 sig_type=std_logic lab=vss}
T {sense unit} 3090 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=RTB w=0.5u l=37u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2000 1470 2000 1440 {lab=tail}
C {lab_pin.sym} 2000 1440 0 1 {name=l117 sig_type=std_logic lab=tail}
N 2000 1530 2000 1560 {lab=vss}
C {lab_pin.sym} 2000 1560 0 1 {name=l118 sig_type=std_logic lab=vss}
T {20 kohm drains the quad emitters
through the Gm pair when the tail
is off, so they never float to vdd} 1980 1580 0 0 0.2 0.2 {}
