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
L 4 0 -70 0 -50 {}
T {node} 0 -46 0 0 0.2 0.2 {hcenter=true}
L 4 0 50 0 70 {}
T {pad} 0 32 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -72.5 2.5 -67.5 {name=node dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=pad dir=inout}
T {@symname} -60 80 0 0 0.25 0.25 {}
T {@name} -60 -104 0 0 0.25 0.25 {}
