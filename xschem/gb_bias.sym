v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -160 -110 160 110 {fill=false}
L 4 -80 -130 -80 -110 {}
T {vdd} -80 -106 0 0 0.2 0.2 {hcenter=true}
L 4 0 -130 0 -110 {}
T {vdd_pa} 0 -106 0 0 0.2 0.2 {hcenter=true}
L 4 80 -130 80 -110 {}
T {vdd_io} 80 -106 0 0 0.2 0.2 {hcenter=true}
L 4 0 110 0 130 {}
T {vss} 0 92 0 0 0.2 0.2 {hcenter=true}
L 4 -180 -70 -160 -70 {}
T {bias_en} -155 -77 0 0 0.2 0.2 {}
L 4 -180 -50 -160 -50 {}
T {fc} -155 -57 0 0 0.2 0.2 {}
L 4 -180 -30 -160 -30 {}
T {drv_hi} -155 -37 0 0 0.2 0.2 {}
L 4 -180 -10 -160 -10 {}
T {en_pa} -155 -17 0 0 0.2 0.2 {}
L 4 -180 10 -160 10 {}
T {en_pa_b} -155 3 0 0 0.2 0.2 {}
L 4 -180 30 -160 30 {}
T {fc_pa} -155 23 0 0 0.2 0.2 {}
L 4 -180 50 -160 50 {}
T {fc_pa_b} -155 43 0 0 0.2 0.2 {}
L 4 160 -70 180 -70 {}
T {vb_drv} 155 -77 0 1 0.2 0.2 {}
L 4 160 -50 180 -50 {}
T {vc_drv} 155 -57 0 1 0.2 0.2 {}
L 4 160 -30 180 -30 {}
T {vb_main} 155 -37 0 1 0.2 0.2 {}
L 4 160 -10 180 -10 {}
T {vc_main} 155 -17 0 1 0.2 0.2 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=vdd dir=inout}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd_pa dir=inout}
B 5 77.5 -132.5 82.5 -127.5 {name=vdd_io dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
B 5 -182.5 -72.5 -177.5 -67.5 {name=bias_en dir=in}
B 5 -182.5 -52.5 -177.5 -47.5 {name=fc dir=in}
B 5 -182.5 -32.5 -177.5 -27.5 {name=drv_hi dir=in}
B 5 -182.5 -12.5 -177.5 -7.5 {name=en_pa dir=in}
B 5 -182.5 7.5 -177.5 12.5 {name=en_pa_b dir=in}
B 5 -182.5 27.5 -177.5 32.5 {name=fc_pa dir=in}
B 5 -182.5 47.5 -177.5 52.5 {name=fc_pa_b dir=in}
B 5 177.5 -72.5 182.5 -67.5 {name=vb_drv dir=out}
B 5 177.5 -52.5 182.5 -47.5 {name=vc_drv dir=out}
B 5 177.5 -32.5 182.5 -27.5 {name=vb_main dir=out}
B 5 177.5 -12.5 182.5 -7.5 {name=vc_main dir=out}
T {@symname} -160 140 0 0 0.25 0.25 {}
T {@name} -160 -164 0 0 0.25 0.25 {}
