Gurneyband constant-gm reference start-up from a rail ramp and from power-down
.include $ROOT/spice/gb_pa.spice
.include $ROOT/build/rtl/gb_ctrl_rtl.spice

* SUPPLIES
* The three rails ramp from zero over 200 ns.
vdd vdd 0 pwl(0 0 200n {vdd})
vpa vdd_pa 0 pwl(0 0 200n {vdd_pa})
vio vdd_io 0 pwl(0 0 200n {vdd_io})

* PINS
* Power-on reset released at half rail with en already high, so the reference starts on
* a moving rail. Then a sleep from 300 ns and a wake at 350 ns, just after a clock edge.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 100n 0 100.1n {0.5*vdd} 200n {vdd})
ven en_src 0 pwl(0 0 100n 0 100.1n {0.5*vdd} 200n {vdd} 300.2n {vdd} 300.3n 0 350.2n 0 350.3n {vdd})
vband band_src 0 0
rclk clk_src clk 50
rrst rst_src rst_n 50
ren en_src en 50
rband band_src band 50

* CONTROLLER
* The RTL's outputs swing to the full vdd even while the rail ramps, so bias_en leads the
* rail here where kit cells would follow it.
xctrl clk rst_n en band bias_en fc drv_hi xband rdy vdd vss gb_ctrl_rtl

* DUT
xpa rfin rfout vdd vdd_pa vdd_io vss 0 bias_en fc drv_hi xband
+ drv_gp drv_gn drv_dp drv_dn main_gp main_gn main_dp main_dn gb_pa

* PORTS
rs rfin 0 50
rl rfout 0 50

.control
* XSPICE devices make ngspice cut trtol to 1, which doubles the time points. The default is
* restored, as on the benches without them.
set xtrtol=7
tran 0.2n 450n
let vref = v(xpa.xbias.rref_top) - v(xpa.xbias.rref_bot)
let ven = v(bias_en)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vref ven
.endc
.end
