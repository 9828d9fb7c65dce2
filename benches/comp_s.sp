Gurneyband output compression, PAE and device stress, S state
.include $ROOT/spice/gb_pa.spice
.param fin=3.0e9 points=25

* TONE
* With a fixed step h the trapezoidal rule shows the circuit a tone f as if at
* tan(pi f h)/(pi h), 0.4 to 0.5 % high at these step counts, which read the gain up to
* 0.2 dB off ac on a skirt of the response. The tone is set below fin by that factor, so the
* circuit sees fin itself, and the post step reads it at the same frequency.
.param warp={3.141592653589793/points}
.param ftone={fin*warp/tan(warp)}
.csparam fin={fin}
.csparam ftone={ftone}
.csparam points={points}

* SWEEP
* Available input power of each level in dBm. The transient starts from the operating point
* that the AC line of the same deck linearises, so level 1 reads the settled small-signal gain
* by its first window at 20 ns. Every later level is held 18 ns before its own 2 ns window, and
* the post step fails a level whose gain or main current still drifts over the 8 ns before
* the end of its window.
.param p1=-40 p2=-20 p3=-16 p4=-13 p5=-10 p6=-8 p7=-6 p8=-4 p9=-2 p10=0 p11=3
.param first=20n spacing=20n ramp=0.1n

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vio vdd_io 0 {vdd_io}

* STATIC CONTROLS
* The levels of the awake S state as ac_s holds them, behind a kit buffer's output
* resistance. Waking through the controller left the bias still settling at the first
* level, 0.16 to 0.39 dB below ac_s, so the wake is left to wake_s, wake_x and chain.
ven en_src 0 {vdd}
vfc fc_src 0 0
vhi hi_src 0 0
vband band_src 0 0
ren en_src bias_en 500
rfc fc_src fc 500
rhi hi_src drv_hi 500
rband band_src xband 500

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
* The AC unit sits in series with the tone, which has no small-signal part.
bsrc tone 0 v = v(amp)*sin(6.283185307179586*ftone*time)
vac src tone dc 0 ac 1
rs src rfin 50
rl rfout 0 50

.control
* SMALL-SIGNAL REFERENCE
ac lin 1 $&fin $&fin
let gain = 2*v(rfout)/v(src)
set wr_singlescale
set wr_vecnames
wrdata comp_ac.txt gain

* SWEEP IN ONE TRANSIENT
* Gear integration read the S gain about 0.6 dB low at ss_hot, so the trapezoidal rule is
* used with 25 points a period.
option method=trap
let step = 1/ftone/points
let stop = 20e-9 + 10*20e-9
tran $&step $&stop 0 $&step
let vs = v(src)
let vout = v(rfout)
let vdd = v(vdd)
let idd = -i(vdd)
let vddpa = v(vdd_pa)
let iddpa = -i(vpa)
let vddio = v(vdd_io)
let iddio = -i(vio)
wrdata comp.txt vs vout vdd idd vddpa iddpa vddio iddio
.endc
.include $ROOT/benches/comp_probes.inc
.end
