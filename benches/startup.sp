Gurneyband constant-gm reference start-up from a rail ramp and from power-down
.include $ROOT/spice/gb_pa.spice
.include $ROOT/build/rtl/gb_ctrl_cells.spice

* SUPPLIES
* Both rails ramp from zero over 1 us.
vdd vdd 0 pwl(0 0 1u {vdd})
vpa vdd_pa 0 pwl(0 0 1u {vdd_pa})
vio vdd_io 0 pwl(0 0 1u {vdd_io})

* PINS
* Power-on reset released at half rail with en already high, so the reference starts on
* a moving rail. Then a sleep from 1.2 us and a wake at 1.3 us.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 500n 0 500.1n {0.5*vdd} 1u {vdd})
ven en_src 0 pwl(0 0 500n 0 500.1n {0.5*vdd} 1u {vdd} 1.2u {vdd} 1.2001u 0 1.3u 0 1.3001u {vdd})
vband band_src 0 0
rclk clk_src clk 50
rrst rst_src rst_n 50
ren en_src en 50
rband band_src band 50

* CONTROLLER
xctrl clk rst_n en band bias_en fc drv_hi xband rdy vdd vss gb_ctrl_cells

* DUT
xpa rfin rfout vdd vdd_pa vdd_io vss 0 bias_en fc drv_hi xband
+ drv_gp drv_gn drv_dp drv_dn main_gp main_gn main_dp main_dn gb_pa

* PORTS
rs rfin 0 50
rl rfout 0 50

.control
tran 0.2n 1.6u
let vref = v(xpa.xbias.rref_top) - v(xpa.xbias.rref_bot)
let ven = v(bias_en)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vref ven
.endc
.end
