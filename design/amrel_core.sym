v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
T {vdd} -8 -115 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
T {vss} -8 103 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
T {rf_p} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {rf_n} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {lob_p} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {lob_n} -75 -16 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {mix_p} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {mix_n} 75 4 0 1 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {vb_tail} -75 84 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vb_rf} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {vb_quad} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {vb_bleed} -75 64 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=rf_p dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=rf_n dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=lob_p dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=lob_n dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=mix_p dir=out}
B 5 97.5 7.5 102.5 12.5 {name=mix_n dir=out}
B 5 -102.5 87.5 -97.5 92.5 {name=vb_tail dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=vb_rf dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=vb_quad dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=vb_bleed dir=in}
T {@symname} -80 145 0 0 0.3 0.3 {}
T {@name} -80 -155 0 0 0.3 0.3 {}
