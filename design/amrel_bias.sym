v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 120 -90 120 90 {}
L 4 120 90 -120 90 {}
L 4 -120 90 -120 -90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -140 0 -120 0 {}
L 4 120 -50 140 -50 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
L 4 120 30 140 30 {}
L 4 120 50 140 50 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=iref dir=in}
B 5 137.5 -52.5 142.5 -47.5 {name=vb_tail dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=vb_rf dir=out}
B 5 137.5 7.5 142.5 12.5 {name=vb_quad dir=out}
B 5 137.5 27.5 142.5 32.5 {name=vb_lo dir=out}
B 5 137.5 47.5 142.5 52.5 {name=vb_bleed dir=out}
T {vdd} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 73 0 0 0.2 0.2 {hcenter=true}
T {iref} -115 -6 0 0 0.2 0.2 {}
T {vb_tail} 115 -56 0 1 0.2 0.2 {}
T {vb_rf} 115 -16 0 1 0.2 0.2 {}
T {vb_quad} 115 4 0 1 0.2 0.2 {}
T {vb_lo} 115 24 0 1 0.2 0.2 {}
T {vb_bleed} 115 44 0 1 0.2 0.2 {}
T {@name} -120 -115 0 0 0.3 0.3 {}
T {@symname} -120 95 0 0 0.3 0.3 {}
