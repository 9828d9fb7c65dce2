Gurneyband quiescent DC power, vc_main and vdd_io current in both states
.include $ROOT/spice/gb_pa.spice
.include $ROOT/build/rtl/gb_ctrl_cells.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* PINS
* Wake in S just after the clock edge at 10 ns, then a band change to X while enabled just
* after the edge at 90 ns. Each state is read over one whole clock cycle.
* The clock edges take 300 ps, because with 100 ps edges at this charge tolerance the time
* step collapsed on clk at ss with best-case passives. The clock pin also carries 100 fF
* for its pad; without it the step collapsed on clk in one mismatch sample at tt with the
* extracted core.
vclk clk_src 0 pulse(0 {vdd} 0 300p 300p 4.7n 10n)
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
ven en_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
vband band_src 0 pwl(0 0 90.2n 0 90.3n {vdd})
rclk clk_src clk 50
cclk clk 0 100f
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
* 0.1 pC halves the time and moves the figures by less than 0.01 %. 1 pC stops with a time
* step too small.
.option chgtol=1e-13

.control
tran 0.2n 170n
let pdc = v(vdd)*(-i(vdd)) + v(vdd_pa)*(-i(vpa)) + v(vdd_io)*(-i(vio))
let iio = -i(vio)
let vcmain = v(xpa.vc_main)
meas tran pdc_s avg pdc from=80n to=90n
meas tran pdc_x avg pdc from=160n to=170n
meas tran iio_s avg iio from=80n to=90n
meas tran iio_x avg iio from=160n to=170n
meas tran vcmain_s avg vcmain from=80n to=90n
meas tran vcmain_x avg vcmain from=160n to=170n
let pdc_s_mw = 1e3*pdc_s
let pdc_x_mw = 1e3*pdc_x
let iio_s_ma = 1e3*iio_s
let iio_x_ma = 1e3*iio_x
echo "pdc_mw = $&pdc_s_mw"
echo "pdc_mw = $&pdc_x_mw"
echo "pdc_s_mw = $&pdc_s_mw"
echo "pdc_x_mw = $&pdc_x_mw"
echo "iddio_s_ma = $&iio_s_ma"
echo "iddio_x_ma = $&iio_x_ma"
echo "vc_main_s_v = $&vcmain_s"
echo "vc_main_x_v = $&vcmain_x"
.endc
.end
