Gurneyband quiescent DC power in both states
.include $ROOT/spice/gb_pa.spice
.include $ROOT/build/rtl/gb_ctrl_cells.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* PINS
* Wake in S, then a band change to X while enabled.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
ven en_src 0 pwl(0 0 25n 0 25.1n {vdd})
vband band_src 0 pwl(0 0 145n 0 145.1n {vdd})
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
tran 100p 280n
let pdc = v(vdd)*(-i(vdd)) + v(vdd_pa)*(-i(vpa))
meas tran pdc_s avg pdc from=100n to=140n
meas tran pdc_x avg pdc from=240n to=280n
let pdc_s_mw = 1e3*pdc_s
let pdc_x_mw = 1e3*pdc_x
echo "pdc_mw = $&pdc_s_mw"
echo "pdc_mw = $&pdc_x_mw"
.endc
.end
