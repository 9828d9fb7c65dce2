Gurneyband power-down current with the clock running
.include $ROOT/spice/gb_pa.spice
.include $ROOT/build/rtl/gb_ctrl_cells.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* PINS
* Reset, a 100 ns burst of en, then sleep with the clock still running.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})
ven en_src 0 pwl(0 0 35n 0 35.1n {vdd} 135n {vdd} 135.1n 0)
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
tran 100p 400n
meas tran idd_avg avg i(vdd) from=200n to=400n
meas tran ipa_avg avg i(vpa) from=200n to=400n
let ipd = -1e6*(idd_avg + ipa_avg)
echo "ipd_ua = $&ipd"
.endc
.end
