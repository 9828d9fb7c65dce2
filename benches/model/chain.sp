* Whole chain for the compression model: gb_pa between 50 ohm ports with static controls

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

* DUT
xpa rfin rfout vdd vdd_pa vdd_io vss 0 bias_en fc drv_hi xband
+ drv_gp drv_gn drv_dp drv_dn main_gp main_gn main_dp main_dn gb_pa

* PORTS
* The AC unit sits in series with the tone, which has no small-signal part.
btone tone 0 v = v(amp)*sin(2*pi*ftone*time)
vac src tone dc 0 ac 1
rs src rfin 50
rl rfout 0 50

.control
set wr_singlescale
set wr_vecnames

* SMALL-SIGNAL REFERENCE
ac lin 1 $&fin $&fin
let gain = 2*v(rfout)/v(src)
let drain = (v(drv_dp) - v(drv_dn))/v(src)
let gate = (v(main_gp) - v(main_gn))/v(src)
wrdata chain_ac.txt gain drain gate

* SWEEP IN ONE TRANSIENT
* Gear damps the tuned networks, so the trapezoidal rule runs with a fixed step, at which
* the circuit sees the tone ftone as if at fin.
option method=trap
let step = 1/ftone/points
tran $&step $&stop 0 $&step
let vin = v(src)
let vdrain = v(drv_dp) - v(drv_dn)
let vgate = v(main_gp) - v(main_gn)
let vout = v(rfout)
let vdd = v(vdd)
let idd = -i(vdd)
let vddpa = v(vdd_pa)
let iddpa = -i(vpa)
let vddio = v(vdd_io)
let iddio = -i(vio)
wrdata chain.txt vin vdrain vgate vout vdd idd vddpa iddpa vddio iddio
.endc
