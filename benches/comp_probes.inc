* DEVICE TERMINALS
* One vector a terminal, named kind_device_terminal (kind lv or hv, terminal d, g, s or b).
* The comp post step takes its device list from these names and fails on a device that
* lacks any of its four terminals, so a net renamed in the circuit must be renamed here.
* Bulk is the device's own bulk net (the chip's vss), not the bench ground.
* The core is simulated from its extraction, whose inner nets are flat (xmain_xp).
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

let lv_main_m1_d = v(xpa.xcore.xmain_xp)
let lv_main_m1_g = v(main_gp)
let lv_main_m1_s = v(xpa.src_main)
let lv_main_m1_b = v(vss)
let lv_main_m2_d = v(xpa.xcore.xmain_xn)
let lv_main_m2_g = v(main_gn)
let lv_main_m2_s = v(xpa.src_main)
let lv_main_m2_b = v(vss)
let hv_main_m3_d = v(main_dp)
let hv_main_m3_g = v(xpa.xcore.xmain_cgp)
let hv_main_m3_s = v(xpa.xcore.xmain_xp)
let hv_main_m3_b = v(vss)
let hv_main_m4_d = v(main_dn)
let hv_main_m4_g = v(xpa.xcore.xmain_cgn)
let hv_main_m4_s = v(xpa.xcore.xmain_xn)
let hv_main_m4_b = v(vss)

let hv_s1_m1_d = v(xpa.xcore.xs1_x)
let hv_s1_m1_g = v(xpa.xcore.xs1_gate)
let hv_s1_m1_s = v(xpa.xcore.xs1_y)
let hv_s1_m1_b = v(vss)

let hv_s2_m1_d = v(xpa.xcore.xs2_x)
let hv_s2_m1_g = v(xpa.xcore.xs2_gate1)
let hv_s2_m1_s = v(xpa.xcore.xs2_mid)
let hv_s2_m1_b = v(vss)
let hv_s2_m2_d = v(xpa.xcore.xs2_mid)
let hv_s2_m2_g = v(xpa.xcore.xs2_gate2)
let hv_s2_m2_s = v(xpa.xcore.xs2_y)
let hv_s2_m2_b = v(vss)

* BIAS ON VDD_IO AND VC_MAIN
let hv_bias_mhpi_d = v(xpa.xbias.pgate_io)
let hv_bias_mhpi_g = v(xpa.xbias.pgate_io)
let hv_bias_mhpi_s = v(xpa.vdd_io_chip)
let hv_bias_mhpi_b = v(xpa.vdd_io_chip)
let hv_bias_mhsi_d = v(xpa.vc_main)
let hv_bias_mhsi_g = v(xpa.xbias.pgate_io)
let hv_bias_mhsi_s = v(xpa.vdd_io_chip)
let hv_bias_mhsi_b = v(xpa.vdd_io_chip)
let hv_bias_mhki_d = v(xpa.xbias.pgate_io)
let hv_bias_mhki_g = v(xpa.en_pa)
let hv_bias_mhki_s = v(xpa.xbias.sink_io)
let hv_bias_mhki_b = v(vss)
let lv_bias_mnki_d = v(xpa.xbias.sink_io)
let lv_bias_mnki_g = v(xpa.xbias.nsink)
let lv_bias_mnki_s = v(vss)
let lv_bias_mnki_b = v(vss)
let hv_bias_mhrc_d = v(xpa.vc_main)
let hv_bias_mhrc_g = v(xpa.vc_main)
let hv_bias_mhrc_s = v(xpa.xbias.stack_top)
let hv_bias_mhrc_b = v(vss)
let lv_bias_mnstk1_d = v(xpa.xbias.stack_top)
let lv_bias_mnstk1_g = v(xpa.xbias.stack_top)
let lv_bias_mnstk1_s = v(xpa.xbias.stack_mid)
let lv_bias_mnstk1_b = v(vss)
let lv_bias_mnstk2_d = v(xpa.xbias.stack_mid)
let lv_bias_mnstk2_g = v(xpa.xbias.stack_mid)
let lv_bias_mnstk2_s = v(xpa.xbias.stack_bot)
let lv_bias_mnstk2_b = v(vss)
let lv_bias_mnste_d = v(xpa.xbias.stack_bot)
let lv_bias_mnste_g = v(xpa.xbias.bias_en_buf)
let lv_bias_mnste_s = v(vss)
let lv_bias_mnste_b = v(vss)
let hv_bias_mhhs_d = v(xpa.vc_main)
let hv_bias_mhhs_g = v(xpa.xbias.hold_g)
let hv_bias_mhhs_s = v(xpa.vdd_pa_quiet)
let hv_bias_mhhs_b = v(vss)
let hv_bias_mhhr_d = v(xpa.xbias.hold_g)
let hv_bias_mhhr_g = v(xpa.xbias.bias_en_buf)
let hv_bias_mhhr_s = v(vss)
let hv_bias_mhhr_b = v(vss)
let hv_bias_mhcm_d = v(xpa.vb_main)
let hv_bias_mhcm_g = v(xpa.xbias.hold_g)
let hv_bias_mhcm_s = v(vss)
let hv_bias_mhcm_b = v(vss)
let hv_bias_mhcd_d = v(xpa.vb_drv)
let hv_bias_mhcd_g = v(xpa.xbias.hold_g)
let hv_bias_mhcd_s = v(vss)
let hv_bias_mhcd_b = v(vss)

* MAIN-STAGE CURRENT
* The centre-tap wire carries the drain current of the main stage and nothing else at DC.
let imain = i(l.xpa.xpkg.xw_pa.l1)

set wr_singlescale
set wr_vecnames
wrdata comp_terminals.txt imain
+ lv_drv_m1_d lv_drv_m1_g lv_drv_m1_s lv_drv_m1_b lv_drv_m2_d lv_drv_m2_g lv_drv_m2_s lv_drv_m2_b
+ lv_drv_m3_d lv_drv_m3_g lv_drv_m3_s lv_drv_m3_b lv_drv_m4_d lv_drv_m4_g lv_drv_m4_s lv_drv_m4_b
+ lv_main_m1_d lv_main_m1_g lv_main_m1_s lv_main_m1_b lv_main_m2_d lv_main_m2_g lv_main_m2_s lv_main_m2_b
+ hv_main_m3_d hv_main_m3_g hv_main_m3_s hv_main_m3_b hv_main_m4_d hv_main_m4_g hv_main_m4_s hv_main_m4_b
+ hv_s1_m1_d hv_s1_m1_g hv_s1_m1_s hv_s1_m1_b
+ hv_s2_m1_d hv_s2_m1_g hv_s2_m1_s hv_s2_m1_b hv_s2_m2_d hv_s2_m2_g hv_s2_m2_s hv_s2_m2_b
+ hv_bias_mhpi_d hv_bias_mhpi_g hv_bias_mhpi_s hv_bias_mhpi_b hv_bias_mhsi_d hv_bias_mhsi_g hv_bias_mhsi_s hv_bias_mhsi_b
+ hv_bias_mhki_d hv_bias_mhki_g hv_bias_mhki_s hv_bias_mhki_b lv_bias_mnki_d lv_bias_mnki_g lv_bias_mnki_s lv_bias_mnki_b
+ hv_bias_mhrc_d hv_bias_mhrc_g hv_bias_mhrc_s hv_bias_mhrc_b lv_bias_mnstk1_d lv_bias_mnstk1_g lv_bias_mnstk1_s lv_bias_mnstk1_b
+ lv_bias_mnstk2_d lv_bias_mnstk2_g lv_bias_mnstk2_s lv_bias_mnstk2_b lv_bias_mnste_d lv_bias_mnste_g lv_bias_mnste_s lv_bias_mnste_b
+ hv_bias_mhhs_d hv_bias_mhhs_g hv_bias_mhhs_s hv_bias_mhhs_b hv_bias_mhhr_d hv_bias_mhhr_g hv_bias_mhhr_s hv_bias_mhhr_b
+ hv_bias_mhcm_d hv_bias_mhcm_g hv_bias_mhcm_s hv_bias_mhcm_b hv_bias_mhcd_d hv_bias_mhcd_g hv_bias_mhcd_s hv_bias_mhcd_b
.endc
