* DEVICE TERMINALS
* One vector a terminal, named kind_device_terminal (kind lv or hv, terminal d, g, s or b).
* The comp post step takes its device list from these names and fails on a device that
* lacks any of its four terminals, so a net renamed in the circuit must be renamed here.
* Bulk is the device's own bulk net (the chip's vss), not the bench ground.
.control
let lv_drv_m1_d = v(xpa.xdrv.xp)
let lv_drv_m1_g = v(drv_gp)
let lv_drv_m1_s = v(xpa.src_drv)
let lv_drv_m1_b = v(vss)
let lv_drv_m2_d = v(xpa.xdrv.xn)
let lv_drv_m2_g = v(drv_gn)
let lv_drv_m2_s = v(xpa.src_drv)
let lv_drv_m2_b = v(vss)
let lv_drv_m3_d = v(drv_dp)
let lv_drv_m3_g = v(xpa.vc_drv)
let lv_drv_m3_s = v(xpa.xdrv.xp)
let lv_drv_m3_b = v(vss)
let lv_drv_m4_d = v(drv_dn)
let lv_drv_m4_g = v(xpa.vc_drv)
let lv_drv_m4_s = v(xpa.xdrv.xn)
let lv_drv_m4_b = v(vss)

let lv_main_m1_d = v(xpa.xcore.xmain.xp)
let lv_main_m1_g = v(main_gp)
let lv_main_m1_s = v(xpa.src_main)
let lv_main_m1_b = v(vss)
let lv_main_m2_d = v(xpa.xcore.xmain.xn)
let lv_main_m2_g = v(main_gn)
let lv_main_m2_s = v(xpa.src_main)
let lv_main_m2_b = v(vss)
let hv_main_m3_d = v(main_dp)
let hv_main_m3_g = v(xpa.vc_main)
let hv_main_m3_s = v(xpa.xcore.xmain.xp)
let hv_main_m3_b = v(vss)
let hv_main_m4_d = v(main_dn)
let hv_main_m4_g = v(xpa.vc_main)
let hv_main_m4_s = v(xpa.xcore.xmain.xn)
let hv_main_m4_b = v(vss)

let hv_s1_m1_d = v(xpa.xcore.xs1.x)
let hv_s1_m1_g = v(xpa.xcore.xs1.gate)
let hv_s1_m1_s = v(xpa.xcore.xs1.y)
let hv_s1_m1_b = v(vss)

let hv_s2_m1_d = v(xpa.xcore.xs2.x)
let hv_s2_m1_g = v(xpa.xcore.xs2.gate1)
let hv_s2_m1_s = v(xpa.xcore.xs2.mid)
let hv_s2_m1_b = v(vss)
let hv_s2_m2_d = v(xpa.xcore.xs2.mid)
let hv_s2_m2_g = v(xpa.xcore.xs2.gate2)
let hv_s2_m2_s = v(xpa.xcore.xs2.y)
let hv_s2_m2_b = v(vss)

* MAIN-STAGE CURRENT
* The centre-tap wire carries the drain current of the main stage and nothing else at DC.
let imain = i(l.xpa.xw_pa.l1)

set wr_singlescale
set wr_vecnames
wrdata comp_terminals.txt imain
+ lv_drv_m1_d lv_drv_m1_g lv_drv_m1_s lv_drv_m1_b lv_drv_m2_d lv_drv_m2_g lv_drv_m2_s lv_drv_m2_b
+ lv_drv_m3_d lv_drv_m3_g lv_drv_m3_s lv_drv_m3_b lv_drv_m4_d lv_drv_m4_g lv_drv_m4_s lv_drv_m4_b
+ lv_main_m1_d lv_main_m1_g lv_main_m1_s lv_main_m1_b lv_main_m2_d lv_main_m2_g lv_main_m2_s lv_main_m2_b
+ hv_main_m3_d hv_main_m3_g hv_main_m3_s hv_main_m3_b hv_main_m4_d hv_main_m4_g hv_main_m4_s hv_main_m4_b
+ hv_s1_m1_d hv_s1_m1_g hv_s1_m1_s hv_s1_m1_b
+ hv_s2_m1_d hv_s2_m1_g hv_s2_m1_s hv_s2_m1_b hv_s2_m2_d hv_s2_m2_g hv_s2_m2_s hv_s2_m2_b
.endc
