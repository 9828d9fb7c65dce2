Gurneyband wake-up from power-down, X state
.include $ROOT/spice/gb_pa.spice
.include $ROOT/build/rtl/gb_ctrl_rtl.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* PINS
* 100 MHz clock, rising edges on every 10 ns. en and band change together just after the
* edge at 20 ns, so the controller sees them a whole cycle late (the worst case), with the
* chain asleep in the other band until then.
* The clock is a sine about half supply, where the RTL's input bridge switches, so its edges
* fall where a square clock's would. The corners of a square clock are breakpoints, and each
* one leaves a glitch of about 0.1 dB in the RF envelope.
vclk clk_src 0 sin({vdd/2} {vdd/2} 100e6)
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
ven en_src 0 pwl(0 0 20.2n 0 20.3n {vdd})
vband band_src 0 pwl(0 0 20.2n 0 20.3n {vdd})
rclk clk_src clk 50
rrst rst_src rst_n 50
ren en_src en 50
rband band_src band 50

* CONTROLLER
xctrl clk rst_n en band bias_en fc drv_hi xband rdy vdd vss gb_ctrl_rtl

* DUT
xpa rfin rfout vdd vdd_pa vdd_io vss 0 bias_en fc drv_hi xband
+ drv_gp drv_gn drv_dp drv_dn main_gp main_gn main_dp main_dn gb_pa

* PORTS
* Small tone, -30 dBm available.
vs src 0 dc 0 sin(0 0.02 8.5e9)
rs src rfin 50
rl rfout 0 50

.control
* XSPICE devices make ngspice cut trtol to 1, which doubles the time points. The default is
* restored, as on the benches without them.
set xtrtol=7
let step = 1/8.5e9/20
* The record ends 30 ns after the wake limit, so a wake at the limit still leaves the post
* step its whole final window, and that window opens after rdy rises near 121 ns. rdy's
* edge is a breakpoint, which leaves a glitch of 0.1 dB in the envelope.
tran $&step 150n 0 $&step
let vout = v(rfout)
let ven = v(en)
let vcmain = v(xpa.vc_main)
let vfc = v(fc)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vout ven vcmain vfc
.endc
.end
