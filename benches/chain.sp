Gurneyband whole chain with its controller, woken and switched through its pins
.include $ROOT/spice/gb_pa.spice
.include $ROOT/build/rtl/gb_ctrl_rtl.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* PINS
* Wake in X at 25 ns, sleep at 135 ns, band to S while asleep at 155 ns,
* wake in S at 205 ns, band change to X while enabled at 315 ns. Each gain window starts
* 100 ns after its event, the wake limit, and the next event follows as soon as it ends.
* The clock is a sine about half supply, where the RTL's input bridge switches, so its edges
* fall where a square clock's would. The corners of a square clock are breakpoints, and each
* one leaves a glitch of about 0.1 dB in the RF envelope.
vclk clk_src 0 sin({vdd/2} {vdd/2} 100e6)
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
ven en_src 0 pwl(0 0 25n 0 25.1n {vdd} 135n {vdd} 135.1n 0 205n 0 205.1n {vdd})
vband band_src 0 pwl(0 {vdd} 155n {vdd} 155.1n 0 315n 0 315.1n {vdd})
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
* Both tones at once, each -30 dBm available. Windows of whole 2 ns hold whole periods of both.
vs1 src1 0 dc 0 sin(0 0.02 3.0e9)
vs2 src src1 dc 0 sin(0 0.02 8.5e9)
rs src rfin 50
rl rfout 0 50

.control
* XSPICE devices make ngspice cut trtol to 1, which doubles the time points. The default is
* restored, as on the benches without them.
set xtrtol=7
* Gear integration read the X gain 1.2 dB low at ss_hot. With the trapezoidal rule as on
* comp_x, 30 points an X period show the circuit 8.531 GHz for the X tone, 0.17 dB of gain at
* ss_hot, and 3.001 GHz for the S tone.
option method=trap
let step = 1/8.5e9/30
tran $&step 425n 0 $&step
let vs = v(src)
let vout = v(rfout)
let vdd = v(vdd)
let idd = -i(vdd)
let vddpa = v(vdd_pa)
let iddpa = -i(vpa)
let vddio = v(vdd_io)
let iddio = -i(vio)
set wr_singlescale
set wr_vecnames
wrdata chain.txt vs vout vdd idd vddpa iddpa vddio iddio
.endc
.end
