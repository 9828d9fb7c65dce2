v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -160 -120 160 120 {fill=false}
L 4 -80 -140 -80 -120 {}
T {vdd} -80 -116 0 0 0.2 0.2 {hcenter=true}
L 4 0 -140 0 -120 {}
T {vdd_pa} 0 -116 0 0 0.2 0.2 {hcenter=true}
L 4 80 -140 80 -120 {}
T {vdd_io} 80 -116 0 0 0.2 0.2 {hcenter=true}
L 4 0 120 0 140 {}
T {vss} 0 102 0 0 0.2 0.2 {hcenter=true}
L 4 -180 -80 -160 -80 {}
T {xband} -155 -87 0 0 0.2 0.2 {}
L 4 -180 -60 -160 -60 {}
T {bias_en} -155 -67 0 0 0.2 0.2 {}
L 4 -180 -40 -160 -40 {}
T {fc} -155 -47 0 0 0.2 0.2 {}
L 4 160 -80 180 -80 {}
T {s1_g} 155 -87 0 1 0.2 0.2 {}
L 4 160 -60 180 -60 {}
T {s1_ch} 155 -67 0 1 0.2 0.2 {}
L 4 160 -40 180 -40 {}
T {s2_g} 155 -47 0 1 0.2 0.2 {}
L 4 160 -20 180 -20 {}
T {s2_ch} 155 -27 0 1 0.2 0.2 {}
L 4 160 0 180 0 {}
T {en_pa} 155 -7 0 1 0.2 0.2 {}
L 4 160 20 180 20 {}
T {en_pa_b} 155 13 0 1 0.2 0.2 {}
L 4 160 40 180 40 {}
T {fc_pa} 155 33 0 1 0.2 0.2 {}
L 4 160 60 180 60 {}
T {fc_pa_b} 155 53 0 1 0.2 0.2 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd_pa dir=inout}
B 5 77.5 -142.5 82.5 -137.5 {name=vdd_io dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -182.5 -82.5 -177.5 -77.5 {name=xband dir=in}
B 5 -182.5 -62.5 -177.5 -57.5 {name=bias_en dir=in}
B 5 -182.5 -42.5 -177.5 -37.5 {name=fc dir=in}
B 5 177.5 -82.5 182.5 -77.5 {name=s1_g dir=out}
B 5 177.5 -62.5 182.5 -57.5 {name=s1_ch dir=out}
B 5 177.5 -42.5 182.5 -37.5 {name=s2_g dir=out}
B 5 177.5 -22.5 182.5 -17.5 {name=s2_ch dir=out}
B 5 177.5 -2.5 182.5 2.5 {name=en_pa dir=out}
B 5 177.5 17.5 182.5 22.5 {name=en_pa_b dir=out}
B 5 177.5 37.5 182.5 42.5 {name=fc_pa dir=out}
B 5 177.5 57.5 182.5 62.5 {name=fc_pa_b dir=out}
T {@symname} -160 150 0 0 0.25 0.25 {}
T {@name} -160 -174 0 0 0.25 0.25 {}
