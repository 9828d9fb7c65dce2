Gurneyband power-up with vdd_pa and vdd_io ahead of vdd, then start-up and a wake
.include $ROOT/spice/gb_pa.spice
.include $ROOT/build/rtl/gb_ctrl_rtl.spice

* SUPPLIES
* vdd_pa and vdd_io are up from the start. vdd stays at 0 until 150 ns and ramps over 200 ns.
vdd vdd 0 pwl(0 0 150n 0 350n {vdd})
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* LEVEL-SHIFTER STATE WHILE vdd IS ABSENT
* With vdd at 0 both pull-downs of each latch in gb_swdrv are off, so the latch keeps
* whichever state it reached, including both nodes high. The parameters shift and shift_b
* (0 or 1) set the two nodes of every latch at the operating point, and the bench is run
* with each state.
.ic v(xpa.xsw.bias_en_shift)={shift*vdd_pa} v(xpa.xsw.bias_en_shift_b)={shift_b*vdd_pa}
.ic v(xpa.xsw.fc_shift)={shift*vdd_pa} v(xpa.xsw.fc_shift_b)={shift_b*vdd_pa}
.ic v(xpa.xsw.xband_shift)={shift*vdd_pa} v(xpa.xsw.xband_shift_b)={shift_b*vdd_pa}

* PINS
* The pins come from the vdd domain, so they stay at 0 while vdd is absent. Reset is released
* at half rail with en already high, as in the startup testbench, then a sleep from 450 ns and
* a wake at 500 ns, just after a clock edge.
vclk clk_src 0 pulse(0 {vdd} 250n 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 250n 0 250.1n {0.5*vdd} 350n {vdd})
ven en_src 0 pwl(0 0 250n 0 250.1n {0.5*vdd} 350n {vdd} 450.2n {vdd} 450.3n 0 500.2n 0 500.3n {vdd})
vband band_src 0 0
rclk clk_src clk 50
rrst rst_src rst_n 50
ren en_src en 50
rband band_src band 50

* CONTROLLER
* The RTL holds its outputs at 0 through 3.6 kohm while reset is low, where unpowered kit
* cells would leave them within a junction drop of 0.
xctrl clk rst_n en band bias_en fc drv_hi xband rdy vdd vss gb_ctrl_rtl

* DUT
xpa rfin rfout vdd vdd_pa vdd_io vss 0 bias_en fc drv_hi xband
+ drv_gp drv_gn drv_dp drv_dn main_gp main_gn main_dp main_dn gb_pa

* PORTS
rs rfin 0 50
rl rfout 0 50

.control
set xtrtol=7
tran 0.2n 600n

* vdd ABSENT
meas tran idd_off avg i(vdd) from=50n to=150n
meas tran ipa_off avg i(vpa) from=50n to=150n
meas tran iio_off avg i(vio) from=50n to=150n
meas tran vc_main_off avg v(xpa.vc_main) from=50n to=150n
meas tran hold_g_off avg v(xpa.xbias.hold_g) from=50n to=150n
meas tran en_pa_off avg v(xpa.en_pa) from=50n to=150n
meas tran en_pa_b_off avg v(xpa.en_pa_b) from=50n to=150n
meas tran vb_main_off avg v(xpa.vb_main) from=50n to=150n
meas tran cs_drain_off max v(xpa.xcore.xmain_xp) from=50n to=150n
meas tran vc_main_peak max v(xpa.vc_main) from=0 to=600n
meas tran vc_main_peak_at max_at v(xpa.vc_main) from=0 to=600n
meas tran cs_drain_peak max v(xpa.xcore.xmain_xp) from=0 to=600n
let idd_off_ua = -1e6*idd_off
let ipa_off_ua = -1e6*ipa_off
let iio_off_ua = -1e6*iio_off
echo "idd_off_ua = $&idd_off_ua"
echo "ipa_off_ua = $&ipa_off_ua"
echo "iio_off_ua = $&iio_off_ua"
echo "vc_main_off_v = $&vc_main_off"
echo "hold_g_off_v = $&hold_g_off"
echo "en_pa_off_v = $&en_pa_off"
echo "en_pa_b_off_v = $&en_pa_b_off"
echo "vb_main_off_v = $&vb_main_off"
echo "cs_drain_off_v = $&cs_drain_off"
let vc_main_peak_ns = 1e9*vc_main_peak_at
echo "vc_main_peak_v = $&vc_main_peak"
echo "vc_main_peak_ns = $&vc_main_peak_ns"
echo "cs_drain_peak_v = $&cs_drain_peak"

* AWAKE AFTER THE WAKE
meas tran vc_main_on avg v(xpa.vc_main) from=570n to=600n
echo "vc_main_on_v = $&vc_main_on"

let vref = v(xpa.xbias.rref_top) - v(xpa.xbias.rref_bot)
let ven = v(bias_en)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vref ven
.endc
.end
