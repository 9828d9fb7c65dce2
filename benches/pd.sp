Gurneyband power-down current with the clock running
.include $ROOT/spice/gb_pa.spice
.include $ROOT/build/rtl/gb_ctrl_cells.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* PINS
* Reset, a 60 ns burst of en (long enough to finish the wake), then sleep with the clock
* still running.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
ven en_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 70.2n {vdd} 70.3n 0)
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

* OPTIONS
* The controller's clock edges ring on the ground bond wires, and at the default charge
* tolerance that ringing takes most of the time points, each of which loads every kit cell.
* 0.1 pC halves the time and moves the current by about 1 % (0.05 uA at ff_hot). 1 pC stops the
* quiescent bench with a time step too small.
.option chgtol=1e-13

.control
* Five clock cycles from 130 ns, when the bias has decayed, average the clock's own current.
tran 0.2n 180n
meas tran idd_avg avg i(vdd) from=130n to=180n
meas tran ipa_avg avg i(vpa) from=130n to=180n
meas tran iio_avg avg i(vio) from=130n to=180n
let ipd = -1e6*(idd_avg + ipa_avg + iio_avg)
let iio_ua = -1e6*iio_avg
echo "ipd_ua = $&ipd"
echo "ipd_io_ua = $&iio_ua"
.endc
.end
