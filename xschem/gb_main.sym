v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -150 -70 150 70 {fill=false}
L 4 -170 -30 -150 -30 {}
T {inp} -145 -37 0 0 0.2 0.2 {}
L 4 -170 -10 -150 -10 {}
T {inn} -145 -17 0 0 0.2 0.2 {}
L 4 150 -30 170 -30 {}
T {dp} 145 -37 0 1 0.2 0.2 {}
L 4 150 -10 170 -10 {}
T {dn} 145 -17 0 1 0.2 0.2 {}
L 4 -170 10 -150 10 {}
T {vc_main} -145 3 0 0 0.2 0.2 {}
L 4 -40 70 -40 90 {}
T {src_main} -40 52 0 0 0.2 0.2 {hcenter=true}
L 4 0 -90 0 -70 {}
T {ct_pa} 0 -66 0 0 0.2 0.2 {hcenter=true}
L 4 40 70 40 90 {}
T {vss} 40 52 0 0 0.2 0.2 {hcenter=true}
B 5 -172.5 -32.5 -167.5 -27.5 {name=inp dir=in}
B 5 -172.5 -12.5 -167.5 -7.5 {name=inn dir=in}
B 5 167.5 -32.5 172.5 -27.5 {name=dp dir=inout}
B 5 167.5 -12.5 172.5 -7.5 {name=dn dir=inout}
B 5 -172.5 7.5 -167.5 12.5 {name=vc_main dir=in}
B 5 -42.5 87.5 -37.5 92.5 {name=src_main dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=ct_pa dir=inout}
B 5 37.5 87.5 42.5 92.5 {name=vss dir=inout}
T {@symname} -150 100 0 0 0.25 0.25 {}
T {@name} -150 -124 0 0 0.25 0.25 {}
