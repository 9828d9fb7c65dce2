Gurneyband output compression and PAE, X state
.include $ROOT/spice/gb_pa.spice
.param fin=8.5e9

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* STATIC CONTROLS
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
vs src 0 dc 0 sin(0 0.02 {fin})
rs src rfin 50
rl rfout 0 50

.control
* Available power in dBm plus 40, and the hold before each 2 ns window.
* Drive shifts the mean gate voltages, so every level that can compress is held
* for more than five bias time constants (about 7 ns at the main gates) before it is read.
compose levels values 10 18 24 28 31 34 37 40 43 46
compose holds values 8e-9 8e-9 40e-9 40e-9 40e-9 40e-9 40e-9 40e-9 40e-9 40e-9
let period = 1/8.5e9
let step = period/30
set wr_singlescale
set wr_vecnames
let k = 0
while k < length(levels)
  let amp = sqrt(8*50*10^((levels[k]-70)/10))
  let stop = holds[k] + 2e-9
  alter @vs[sin] = [ 0 $&amp 8.5e9 ]
  tran $&step $&stop 0 $&step
  let vs = v(src)
  let vout = v(rfout)
  let vdd = v(vdd)
  let idd = -i(vdd)
  let vddpa = v(vdd_pa)
  let iddpa = -i(vpa)
  let index = k + 1
  if index < 10
    set out = comp_0{$&index}.txt
  else
    set out = comp_{$&index}.txt
  end
  wrdata $out vs vout vdd idd vddpa iddpa
  let k = k + 1
end
.endc
.end
