* Main block of the compression model: interstage, gb_core and the output network into 50 ohm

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

* PACKAGE, INTERSTAGE, MAIN STAGE AND OUTPUT NETWORK
xpkg vdd vdd_pa vdd_io vss 0 vdd_chip ct_pa vdd_pa_quiet vdd_io_chip
+ src_drv src_main pad_tdrv pad_tmain pad_tct gb_pa_package
xis drv_dp drv_dn vdd_chip vss main_gp main_gn vb_main gb_pa_interstage
xcore main_gp main_gn main_dp main_dn ia ib sec vc_main src_main ct_pa src_drv
+ pad_tdrv pad_tmain pad_tct s1_g s1_ch s2_g s2_ch vss gb_core
xout main_dp main_dn ct_pa ia ib sec rfout vss gb_pa_output
rl rfout 0 50

* BIAS AND SWITCH DRIVERS
xbias vdd_chip vdd_pa_quiet vdd_io_chip vss bias_en fc drv_hi en_pa en_pa_b fc_pa fc_pa_b vb_drv vc_drv vb_main vc_main gb_bias
xsw vdd_chip vdd_pa_quiet vdd_io_chip vss xband bias_en fc s1_g s1_ch s2_g s2_ch en_pa en_pa_b fc_pa fc_pa_b gb_swdrv

* DRIVE AT THE INTERSTAGE PRIMARY
* The source has the driver's output impedance at 8.5 GHz at tt, 846 ohm in parallel with
* 0.57 pF differential, because the interstage is tuned against the driver's capacitance.
* A DC block a side leaves the centre-tap feed as the primary's only DC path.
btone_p tone_p 0 v = v(amp)*sin(2*pi*ftone*time)
btone_n tone_n 0 v = -v(amp)*sin(2*pi*ftone*time)
vac_p src_p tone_p dc 0 ac 0.5
vac_n src_n tone_n dc 0 ac 0.5 180
rdrive_p src_p block_p 423
rdrive_n src_n block_n 423
xblock_p block_p drv_dp cap_cmim w=70e-6 l=70e-6 m=1
xblock_n block_n drv_dn cap_cmim w=70e-6 l=70e-6 m=1
xdrive_c drv_dp drv_dn cap_cmim w=19.4e-6 l=19.4e-6 m=1

.control
set wr_singlescale
set wr_vecnames

* SMALL-SIGNAL REFERENCE
ac lin 1 $&fin $&fin
let gain = v(rfout)/(v(drv_dp) - v(drv_dn))
let link = (v(main_gp) - v(main_gn))/(v(drv_dp) - v(drv_dn))
wrdata main_ac.txt gain link

* SWEEP IN ONE TRANSIENT
* Gear damps the tuned networks, so the trapezoidal rule runs with a fixed step, at which
* the circuit sees the tone ftone as if at fin.
option method=trap
let step = 1/ftone/points
tran $&step $&stop 0 $&step
let vin = v(src_p) - v(src_n)
let vdrain = v(drv_dp) - v(drv_dn)
let vgate = v(main_gp) - v(main_gn)
let vout = v(rfout)
let vdd = v(vdd)
let idd = -i(vdd)
let vddpa = v(vdd_pa)
let iddpa = -i(vpa)
let vddio = v(vdd_io)
let iddio = -i(vio)
wrdata main.txt vin vdrain vgate vout vdd idd vddpa iddpa vddio iddio
.endc
