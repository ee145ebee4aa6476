v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 -140 40 -120 40 {}
L 4 0 80 0 100 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=lo_p dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=lo_n dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=lq_ip dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=lq_in dir=out}
B 5 137.5 17.5 142.5 22.5 {name=lq_qp dir=out}
B 5 137.5 37.5 142.5 42.5 {name=lq_qn dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=vb_lo dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {lo_p} -115 -26 0 0 0.2 0.2 {}
T {lo_n} -115 -6 0 0 0.2 0.2 {}
T {lq_ip} 115 -46 0 1 0.2 0.2 {}
T {lq_in} 115 -26 0 1 0.2 0.2 {}
T {lq_qp} 115 14 0 1 0.2 0.2 {}
T {lq_qn} 115 34 0 1 0.2 0.2 {}
T {vb_lo} -115 34 0 0 0.2 0.2 {}
T {vss} 0 63 0 0 0.2 0.2 {hcenter=true}
T {@name} -120 -105 0 0 0.3 0.3 {}
T {@symname} -120 85 0 0 0.3 0.3 {}
