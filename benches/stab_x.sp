Gurneyband stability from 0.1 to 20 GHz, X state
.include $ROOT/spice/gb_pa.spice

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

* TERMINATIONS
rs rfin 0 50
rl rfout 0 50

* INJECTION PORTS
* Unit AC currents, one port at a time, give the open-circuit Z of every port group.
i01 0 rfin dc 0 ac 0
i02 0 rfout dc 0 ac 0
i03 0 drv_gp dc 0 ac 0
i04 0 drv_gn dc 0 ac 0
i05 0 drv_dp dc 0 ac 0
i06 0 drv_dn dc 0 ac 0
i07 0 main_gp dc 0 ac 0
i08 0 main_gn dc 0 ac 0
i09 0 main_dp dc 0 ac 0
i10 0 main_dn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach port 01 02 03 04 05 06 07 08 09 10
  foreach other 01 02 03 04 05 06 07 08 09 10
    alter i{$other} ac = 0
  end
  alter i{$port} ac = 1
  ac dec 174 1e8 2e10
  let p1 = v(rfin)
  let p2 = v(rfout)
  let p3 = v(drv_gp)
  let p4 = v(drv_gn)
  let p5 = v(drv_dp)
  let p6 = v(drv_dn)
  let p7 = v(main_gp)
  let p8 = v(main_gn)
  let p9 = v(main_dp)
  let p10 = v(main_dn)
  set out = stab_z{$port}.txt
  wrdata $out p1 p2 p3 p4 p5 p6 p7 p8 p9 p10
end
.endc
.end
