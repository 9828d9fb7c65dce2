Gurneyband output compression, PAE and device stress, S state
.include $ROOT/spice/gb_pa.spice
.include $ROOT/build/rtl/gb_ctrl_rtl.spice
.param fin=3.0e9

* SWEEP
* Available input power of each level in dBm. Level 1 is read at 110 ns, after the wake, and
* every later level is held 18 ns before its own 2 ns window. The post step fails a level whose
* window does not read the same as the 2 ns before it, so a slower bias shows up as an error.
.param p1=-30 p2=-20 p3=-16 p4=-13 p5=-10 p6=-8 p7=-6 p8=-4 p9=-2 p10=0 p11=3
.param first=110n spacing=20n ramp=0.1n

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* PINS
* Asleep from reset, then en rises just after the clock edge at 10 ns, which costs a whole
* cycle before the controller sees it.
* The clock is a sine about half supply, where the RTL's input bridge switches, so its edges
* fall where a square clock's would. The corners of a square clock are breakpoints, and each
* one leaves a glitch of about 0.1 dB in the RF envelope.
vclk clk_src 0 sin({vdd/2} {vdd/2} 100e6)
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
ven en_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
vband band_src 0 0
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
* The tone's amplitude steps right after each window, behind the 50 ohm source resistance.
vamp amp 0 pwl(0 {sqrt(8*50*pow(10,(p1-30)/10))}
+ {first+0*spacing} {sqrt(8*50*pow(10,(p1-30)/10))} {first+0*spacing+ramp} {sqrt(8*50*pow(10,(p2-30)/10))}
+ {first+1*spacing} {sqrt(8*50*pow(10,(p2-30)/10))} {first+1*spacing+ramp} {sqrt(8*50*pow(10,(p3-30)/10))}
+ {first+2*spacing} {sqrt(8*50*pow(10,(p3-30)/10))} {first+2*spacing+ramp} {sqrt(8*50*pow(10,(p4-30)/10))}
+ {first+3*spacing} {sqrt(8*50*pow(10,(p4-30)/10))} {first+3*spacing+ramp} {sqrt(8*50*pow(10,(p5-30)/10))}
+ {first+4*spacing} {sqrt(8*50*pow(10,(p5-30)/10))} {first+4*spacing+ramp} {sqrt(8*50*pow(10,(p6-30)/10))}
+ {first+5*spacing} {sqrt(8*50*pow(10,(p6-30)/10))} {first+5*spacing+ramp} {sqrt(8*50*pow(10,(p7-30)/10))}
+ {first+6*spacing} {sqrt(8*50*pow(10,(p7-30)/10))} {first+6*spacing+ramp} {sqrt(8*50*pow(10,(p8-30)/10))}
+ {first+7*spacing} {sqrt(8*50*pow(10,(p8-30)/10))} {first+7*spacing+ramp} {sqrt(8*50*pow(10,(p9-30)/10))}
+ {first+8*spacing} {sqrt(8*50*pow(10,(p9-30)/10))} {first+8*spacing+ramp} {sqrt(8*50*pow(10,(p10-30)/10))}
+ {first+9*spacing} {sqrt(8*50*pow(10,(p10-30)/10))} {first+9*spacing+ramp} {sqrt(8*50*pow(10,(p11-30)/10))})
bsrc src 0 v = v(amp)*sin(6.283185307179586*fin*time)
rs src rfin 50
rl rfout 0 50

.control
* XSPICE devices make ngspice cut trtol to 1, which doubles the time points. The default is
* restored, as on the benches without them.
set xtrtol=7
* Gear integration read the S gain about 0.6 dB low at ss_hot. With the trapezoidal rule as on
* comp_x, 25 points a period show the circuit 3.016 GHz, 0.03 dB of gain at ss_hot.
option method=trap
let step = 1/3.0e9/25
let stop = 110e-9 + 10*20e-9
tran $&step $&stop 0 $&step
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
wrdata comp.txt vs vout vdd idd vddpa iddpa vddio iddio
.endc
.include $ROOT/benches/comp_probes.inc
.end
