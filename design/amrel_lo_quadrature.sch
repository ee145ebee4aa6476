v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -760 -200 0 0 {name=p1 lab=lo_p}
C {ipin.sym} -760 200 0 0 {name=p2 lab=lo_n}
C {opin.sym} -60 -200 0 0 {name=p3 lab=lq_ip}
C {opin.sym} -60 200 0 0 {name=p4 lab=lq_in}
C {opin.sym} -60 -80 0 0 {name=p5 lab=lq_qp}
C {opin.sym} -60 80 0 0 {name=p6 lab=lq_qn}
C {ipin.sym} -760 -440 0 0 {name=p7 lab=vb_lo}
C {iopin.sym} -760 -400 0 0 {name=p8 lab=vss}
T {INPUT COUPLING} -780 -320 0 0 0.4 0.4 {}
T {RC-CR SPLITTER} -470 -320 0 0 0.4 0.4 {}
T {LIMITER BIAS} -180 -320 0 0 0.4 0.4 {}
N -760 -200 -690 -200 {lab=lo_p}
C {sg13g2_pr/cap_cmim.sym} -660 -200 3 0 {name=CIP model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N -630 -200 -600 -200 {lab=sp}
N -600 -200 -560 -200 {lab=sp}
N -560 -200 -520 -200 {lab=sp}
C {sg13g2_pr/rppd.sym} -490 -200 3 0 {name=RIP w=20u l=3.1u model=rppd body=vss spiceprefix=X b=0 m=1}
N -460 -200 -340 -200 {lab=lq_ip}
N -340 -200 -180 -200 {lab=lq_ip}
N -180 -200 -60 -200 {lab=lq_ip}
C {sg13g2_pr/cap_cmim.sym} -340 -230 2 0 {name=CSP model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} -340 -260 0 1 {name=l1 sig_type=std_logic lab=vss}
N -560 -200 -560 -80 {lab=sp}
N -560 -80 -520 -80 {lab=sp}
C {sg13g2_pr/cap_cmim.sym} -490 -80 3 0 {name=CQP model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N -460 -80 -340 -80 {lab=lq_qp}
N -340 -80 -120 -80 {lab=lq_qp}
N -120 -80 -60 -80 {lab=lq_qp}
C {sg13g2_pr/rppd.sym} -340 -50 0 0 {name=RQP w=20u l=3.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 -20 0 1 {name=l2 sig_type=std_logic lab=vb_lo}
C {sg13g2_pr/rppd.sym} -180 -230 2 0 {name=RBIP w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -260 0 1 {name=l3 sig_type=std_logic lab=vb_lo}
C {sg13g2_pr/rppd.sym} -120 -50 0 0 {name=RBQP w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -20 0 1 {name=l4 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} -600 -200 0 1 {name=l5 sig_type=std_logic lab=sp}
N -760 200 -690 200 {lab=lo_n}
C {sg13g2_pr/cap_cmim.sym} -660 200 3 0 {name=CIN model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N -630 200 -600 200 {lab=sn}
N -600 200 -560 200 {lab=sn}
N -560 200 -520 200 {lab=sn}
C {sg13g2_pr/rppd.sym} -490 200 3 0 {name=RIN w=20u l=3.1u model=rppd body=vss spiceprefix=X b=0 m=1}
N -460 200 -340 200 {lab=lq_in}
N -340 200 -180 200 {lab=lq_in}
N -180 200 -60 200 {lab=lq_in}
C {sg13g2_pr/cap_cmim.sym} -340 230 0 0 {name=CSN model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} -340 260 0 1 {name=l6 sig_type=std_logic lab=vss}
N -560 200 -560 80 {lab=sn}
N -560 80 -520 80 {lab=sn}
C {sg13g2_pr/cap_cmim.sym} -490 80 3 0 {name=CQN model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N -460 80 -340 80 {lab=lq_qn}
N -340 80 -120 80 {lab=lq_qn}
N -120 80 -60 80 {lab=lq_qn}
C {sg13g2_pr/rppd.sym} -340 50 2 0 {name=RQN w=20u l=3.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 20 0 1 {name=l7 sig_type=std_logic lab=vb_lo}
C {sg13g2_pr/rppd.sym} -180 230 0 0 {name=RBIN w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 260 0 1 {name=l8 sig_type=std_logic lab=vb_lo}
C {sg13g2_pr/rppd.sym} -120 50 2 0 {name=RBQN w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 20 0 1 {name=l9 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} -600 200 0 1 {name=l10 sig_type=std_logic lab=sn}
T {about 400 fF, 7 ohm at 60 GHz,
which the source's match absorbs} -700 -290 0 0 0.2 0.2 {}
T {44 ohm, 20 um wide
to match within 0.3%} -530 -270 0 0 0.2 0.2 {}
T {59 fF, equal to the high-pass
series C so that both outputs
share one pole} -320 -310 0 0 0.2 0.2 {}
T {44 ohm to the
bias line} -320 -40 0 0 0.2 0.2 {}
T {2 kohm bias feed on all four
outputs alike, so that their
loads stay equal} -200 -400 0 0 0.2 0.2 {}
T {The corner, 1/(2 pi R C), is 62 GHz at typical. The slow corner's
passives take it down to about 50 GHz, where the limiters' AM-to-PM
is largest, so it sits above the band centre.} -780 -520 0 0 0.2 0.2 {}
T {LO GROUND OF THE BIAS LINE} -780 300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -680 420 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -680 390 0 1 {name=l11 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} -680 450 0 1 {name=l12 sig_type=std_logic lab=vss}
T {about 150 fF to vss. The I and Q return currents
cancel on vb_lo, and the cell has no vdd, so the
cap is kept small enough for vb_lo to follow a
supply ramp.} -640 380 0 0 0.2 0.2 {}
