v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
T {vdd} -8 -55 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vss} -8 43 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
T {mix_p} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {mix_n} -55 -16 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {if_p} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {if_n} 55 4 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=mix_p dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=mix_n dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=if_p dir=out}
B 5 77.5 7.5 82.5 12.5 {name=if_n dir=out}
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} -60 -95 0 0 0.3 0.3 {}
