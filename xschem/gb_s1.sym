v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {fill=false}
L 4 -80 -40 -60 -40 {}
T {a} -55 -47 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
T {b} 55 -47 0 1 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {g} -55 -27 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {ch} -55 -7 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vss} 0 42 0 0 0.2 0.2 {hcenter=true}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=b dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=g dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=ch dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -60 90 0 0 0.25 0.25 {}
T {@name} -60 -84 0 0 0.25 0.25 {}
