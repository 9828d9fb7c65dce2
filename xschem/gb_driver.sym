v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -150 -60 150 60 {fill=false}
L 4 -170 -40 -150 -40 {}
T {inp} -145 -47 0 0 0.2 0.2 {}
L 4 -170 -20 -150 -20 {}
T {inn} -145 -27 0 0 0.2 0.2 {}
L 4 150 -40 170 -40 {}
T {outp} 145 -47 0 1 0.2 0.2 {}
L 4 150 -20 170 -20 {}
T {outn} 145 -27 0 1 0.2 0.2 {}
L 4 -170 0 -150 0 {}
T {vc_drv} -145 -7 0 0 0.2 0.2 {}
L 4 -40 60 -40 80 {}
T {src_drv} -40 42 0 0 0.2 0.2 {hcenter=true}
L 4 40 60 40 80 {}
T {vss} 40 42 0 0 0.2 0.2 {hcenter=true}
B 5 -172.5 -42.5 -167.5 -37.5 {name=inp dir=in}
B 5 -172.5 -22.5 -167.5 -17.5 {name=inn dir=in}
B 5 167.5 -42.5 172.5 -37.5 {name=outp dir=inout}
B 5 167.5 -22.5 172.5 -17.5 {name=outn dir=inout}
B 5 -172.5 -2.5 -167.5 2.5 {name=vc_drv dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=src_drv dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {@symname} -150 90 0 0 0.25 0.25 {}
T {@name} -150 -84 0 0 0.25 0.25 {}
