Gurneyband small-signal gain and bandwidth, X state
.include $ROOT/spice/gb_pa.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* STATIC CONTROLS
* Held at logic levels behind a kit buffer's output resistance, X state.
ven en_src 0 {vdd}
vfc fc_src 0 0
vhi hi_src 0 {vdd}
vband band_src 0 {vdd}
ren en_src bias_en 500
rfc fc_src fc 500
rhi hi_src drv_hi 500
rband band_src xband 500

* DUT
xpa rfin rfout vdd vdd_pa vdd_io vss 0 bias_en fc drv_hi xband
+ drv_gp drv_gn drv_dp drv_dn main_gp main_gn main_dp main_dn gb_pa

* PORTS
vs src 0 dc 0 ac 1
rs src rfin 50
rl rfout 0 50

.control
ac lin 400 1e9 12e9
let gain = 2*v(rfout)/v(src)
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain
.endc
.end
