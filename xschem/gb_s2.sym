v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {fill=false}
L 4 60 -30 80 -30 {}
T {out} 55 -37 0 1 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
T {g} -55 -37 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {ch} -55 -17 0 0 0.2 0.2 {}
L 4 0 50 0 70 {}
T {vss} 0 32 0 0 0.2 0.2 {hcenter=true}
B 5 77.5 -32.5 82.5 -27.5 {name=out dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=g dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ch dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -60 80 0 0 0.25 0.25 {}
T {@name} -60 -74 0 0 0.25 0.25 {}
