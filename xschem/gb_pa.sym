v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path gb_pa.sym]]/../spice/gb_pa.spice])"
}
V {}
S {}
E {}
B 4 -160 -130 160 130 {fill=false}
L 4 -180 -90 -160 -90 {}
T {rfin} -155 -97 0 0 0.2 0.2 {}
L 4 160 -90 180 -90 {}
T {rfout} 155 -97 0 1 0.2 0.2 {}
L 4 -80 -150 -80 -130 {}
T {vdd} -80 -126 0 0 0.2 0.2 {hcenter=true}
L 4 0 -150 0 -130 {}
T {vdd_pa} 0 -126 0 0 0.2 0.2 {hcenter=true}
L 4 80 -150 80 -130 {}
T {vdd_io} 80 -126 0 0 0.2 0.2 {hcenter=true}
L 4 -40 130 -40 150 {}
T {vss} -40 112 0 0 0.2 0.2 {hcenter=true}
L 4 40 130 40 150 {}
T {gnd} 40 112 0 0 0.2 0.2 {hcenter=true}
L 4 -180 -70 -160 -70 {}
T {bias_en} -155 -77 0 0 0.2 0.2 {}
L 4 -180 -50 -160 -50 {}
T {fc} -155 -57 0 0 0.2 0.2 {}
L 4 -180 -30 -160 -30 {}
T {drv_hi} -155 -37 0 0 0.2 0.2 {}
L 4 -180 -10 -160 -10 {}
T {xband} -155 -17 0 0 0.2 0.2 {}
L 4 160 -70 180 -70 {}
T {drv_gp} 155 -77 0 1 0.2 0.2 {}
L 4 160 -50 180 -50 {}
T {drv_gn} 155 -57 0 1 0.2 0.2 {}
L 4 160 -30 180 -30 {}
T {drv_dp} 155 -37 0 1 0.2 0.2 {}
L 4 160 -10 180 -10 {}
T {drv_dn} 155 -17 0 1 0.2 0.2 {}
L 4 160 10 180 10 {}
T {main_gp} 155 3 0 1 0.2 0.2 {}
L 4 160 30 180 30 {}
T {main_gn} 155 23 0 1 0.2 0.2 {}
L 4 160 50 180 50 {}
T {main_dp} 155 43 0 1 0.2 0.2 {}
L 4 160 70 180 70 {}
T {main_dn} 155 63 0 1 0.2 0.2 {}
B 5 -182.5 -92.5 -177.5 -87.5 {name=rfin dir=in}
B 5 177.5 -92.5 182.5 -87.5 {name=rfout dir=out}
B 5 -82.5 -152.5 -77.5 -147.5 {name=vdd dir=inout}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd_pa dir=inout}
B 5 77.5 -152.5 82.5 -147.5 {name=vdd_io dir=inout}
B 5 -42.5 147.5 -37.5 152.5 {name=vss dir=inout}
B 5 37.5 147.5 42.5 152.5 {name=gnd dir=inout}
B 5 -182.5 -72.5 -177.5 -67.5 {name=bias_en dir=in}
B 5 -182.5 -52.5 -177.5 -47.5 {name=fc dir=in}
B 5 -182.5 -32.5 -177.5 -27.5 {name=drv_hi dir=in}
B 5 -182.5 -12.5 -177.5 -7.5 {name=xband dir=in}
B 5 177.5 -72.5 182.5 -67.5 {name=drv_gp dir=out}
B 5 177.5 -52.5 182.5 -47.5 {name=drv_gn dir=out}
B 5 177.5 -32.5 182.5 -27.5 {name=drv_dp dir=out}
B 5 177.5 -12.5 182.5 -7.5 {name=drv_dn dir=out}
B 5 177.5 7.5 182.5 12.5 {name=main_gp dir=out}
B 5 177.5 27.5 182.5 32.5 {name=main_gn dir=out}
B 5 177.5 47.5 182.5 52.5 {name=main_dp dir=out}
B 5 177.5 67.5 182.5 72.5 {name=main_dn dir=out}
T {@symname} -160 160 0 0 0.25 0.25 {}
T {@name} -160 -184 0 0 0.25 0.25 {}
