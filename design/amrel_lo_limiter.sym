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
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
L 4 -140 40 -120 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=in_p dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=in_n dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=lob_p dir=out}
B 5 137.5 7.5 142.5 12.5 {name=lob_n dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=vb_tail dir=in}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 63 0 0 0.2 0.2 {hcenter=true}
T {in_p} -115 -26 0 0 0.2 0.2 {}
T {in_n} -115 -6 0 0 0.2 0.2 {}
T {lob_p} 115 -16 0 1 0.2 0.2 {}
T {lob_n} 115 4 0 1 0.2 0.2 {}
T {vb_tail} -115 34 0 0 0.2 0.2 {}
T {@name} -120 -105 0 0 0.3 0.3 {}
T {@symname} -120 85 0 0 0.3 0.3 {}
