* Driver block of the compression model: balun, gb_driver and interstage, loaded by the main stage's gates

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* STATIC CONTROLS
* Held at logic levels behind a kit buffer's output resistance, as in ac_s and ac_x.
ven en_src 0 {vdd}
vfc fc_src 0 0
vhi hi_src 0 {xb*vdd}
vband band_src 0 {xb*vdd}
ren en_src bias_en 500
rfc fc_src fc 500
rhi hi_src drv_hi 500
rband band_src xband 500

* PACKAGE, INPUT, DRIVER AND INTERSTAGE
xpkg vdd vdd_pa vdd_io vss 0 vdd_chip ct_pa vdd_pa_quiet vdd_io_chip
+ src_drv src_main pad_tdrv pad_tmain pad_tct gb_pa_package
xin rfin vss drv_gp drv_gn vb_drv gb_pa_input
xdrv drv_gp drv_gn drv_dp drv_dn vc_drv src_drv vss gb_driver
xis drv_dp drv_dn vdd_chip vss main_gp main_gn vb_main gb_pa_interstage

* MAIN STAGE AS THE LOAD
* The drains and the inner-turn taps sit on the decoupled centre tap and the output pin on
* vss, where the output network holds them at DC, so the stage draws its own current but
* does not compress. With its drains still, its gates read about 1 dB higher than in the
* chain, so the model takes the interstage's transfer from the main block.
xcore main_gp main_gn ct_pa ct_pa ct_pa ct_pa vss vc_main src_main ct_pa src_drv
+ pad_tdrv pad_tmain pad_tct s1_g s1_ch s2_g s2_ch vss gb_core

* BIAS AND SWITCH DRIVERS
xbias vdd_chip vdd_pa_quiet vdd_io_chip vss bias_en fc drv_hi en_pa en_pa_b fc_pa fc_pa_b vb_drv vc_drv vb_main vc_main gb_bias
xsw vdd_chip vdd_pa_quiet vdd_io_chip vss xband bias_en fc s1_g s1_ch s2_g s2_ch en_pa en_pa_b fc_pa fc_pa_b gb_swdrv

* PORT
* The AC unit sits in series with the tone, which has no small-signal part.
btone tone 0 v = v(amp)*sin(2*pi*ftone*time)
vac src tone dc 0 ac 1
rs src rfin 50

.control
set wr_singlescale
set wr_vecnames

* SMALL-SIGNAL REFERENCE
ac lin 1 $&fin $&fin
let drain = (v(drv_dp) - v(drv_dn))/v(src)
let gate = (v(main_gp) - v(main_gn))/v(src)
wrdata driver_ac.txt drain gate

* SWEEP IN ONE TRANSIENT
* Gear damps the tuned networks, so the trapezoidal rule runs with a fixed step, at which
* the circuit sees the tone ftone as if at fin.
option method=trap
let step = 1/ftone/points
tran $&step $&stop 0 $&step
let vin = v(src)
let vdrain = v(drv_dp) - v(drv_dn)
let vgate = v(main_gp) - v(main_gn)
let vdd = v(vdd)
let idd = -i(vdd)
let vddpa = v(vdd_pa)
let iddpa = -i(vpa)
let vddio = v(vdd_io)
let iddio = -i(vio)
wrdata driver.txt vin vdrain vgate vdd idd vddpa iddpa vddio iddio
.endc
