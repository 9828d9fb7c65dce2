* Gurneyband analog IP: the chain, its bias and switch drivers, passives and package
.include gb_bondwire.spice
.include gb_balun.spice
.include gb_xfmr_is.spice
.include gb_xfmr_out.spice

* The passives sit in four subcircuits, so that the model's block testbenches place the
* same package, input, interstage and output network as gb_pa.

* PACKAGE AND ON-CHIP DECOUPLING
.subckt gb_pa_package vdd vdd_pa vdd_io vss gnd vdd_chip ct_pa vdd_pa_quiet vdd_io_chip
+ src_drv src_main pad_tdrv pad_tmain pad_tct

* SUPPLIES AND GROUND
* Eight vss wires, because with four the chip's ground resonated on them near 6.7 GHz and
* took the X-state K under 1 at ff_cold once the driver was widened.
* vdd_pa reaches the output centre tap on a wire of its own, and the bias and switch
* drivers on another, so the even-harmonic current of ct_pa stays off their rail.
xw_vdd vdd vdd_chip gb_bondwire l=0.5n
xw_pa vdd_pa ct_pa gb_bondwire l=0.5n
xw_pa_quiet vdd_pa vdd_pa_quiet gb_bondwire l=1n
xw_io vdd_io vdd_io_chip gb_bondwire l=1n
xw_vss1 vss gnd gb_bondwire l=1n
xw_vss2 vss gnd gb_bondwire l=1n
xw_vss3 vss gnd gb_bondwire l=1n
xw_vss4 vss gnd gb_bondwire l=1n
xw_vss5 vss gnd gb_bondwire l=1n
xw_vss6 vss gnd gb_bondwire l=1n
xw_vss7 vss gnd gb_bondwire l=1n
xw_vss8 vss gnd gb_bondwire l=1n

* DECOUPLING
xdec_vdd vdd_chip vss cap_cmim w=100e-6 l=100e-6 m=1
* Half of the vdd decoupling returns through 3 ohm, because the interstage centre tap sits
* on vdd_chip and the undamped decoupling left the driver's common mode with K below 1 at 8.5 GHz.
xdec_vdd_damp vdd_chip vdd_damp cap_cmim w=100e-6 l=100e-6 m=1
xr_vdd_damp vdd_damp vss vss rppd w=80e-6 l=0.65e-6 m=1 b=0
xdec_pa ct_pa vss cap_cmim w=100e-6 l=100e-6 m=2
xdec_pa_quiet vdd_pa_quiet vss cap_cmim w=100e-6 l=100e-6 m=1
xdec_io vdd_io_chip vss cap_cmim w=50e-6 l=50e-6 m=1

* COMMON-MODE NODES
* Each source node has a wire pair to package ground, and each trap pad a pair of its own
* (0.25 nH for the pair), so no trap returns through the vss wires.
xw_sd1 src_drv gnd gb_bondwire l=0.8n
xw_sd2 src_drv gnd gb_bondwire l=0.8n
xw_sm1 src_main gnd gb_bondwire l=0.8n
xw_sm2 src_main gnd gb_bondwire l=0.8n
xw_tdrv pad_tdrv gnd gb_bondwire l=0.25n
xw_tmain pad_tmain gnd gb_bondwire l=0.25n
xw_tct pad_tct gnd gb_bondwire l=0.25n
.ends gb_pa_package

* RF INPUT AND BALUN
.subckt gb_pa_input rfin vss drv_gp drv_gn vb_drv
xw_in rfin pad_in gb_bondwire l=0.4n
xpad_in pad_in bondpad size=80u shape=0 padtype=0
* The kit's pad is an empty placeholder. 87 fF is Magic's figure for 80 um of TopMetal2
* down to Metal3.
xcpad_in pad_in vss cparasitic C=87f
* The balun, the interstage and the output network were tuned together on the whole chain,
* so the 3.0 GHz and 8.5 GHz responses each stay within 3 dB of the peak in their own state.
* The 4.6 nH secondary splits the input match of the 180 um driver between the two bands.
xbalun pad_in vss drv_gp drv_gn vb_drv gb_balun lp=2.1n ls=4.6n k=0.7
.ends gb_pa_input

* INTERSTAGE AND MAIN GATE FEED
.subckt gb_pa_interstage drv_dp drv_dn vdd_chip vss main_gp main_gn vb_main
* The interstage centre tap is fed through about 6.3 ohm, which sets the driver drains about
* 120 mV under vdd in X and keeps their swing to bulk within 1.5 V up to compression.
xr_ct_drv vdd_chip ct_drv vss rppd w=36e-6 l=0.65e-6 m=1 b=0
xc_ct_drv ct_drv vss cap_cmim w=70e-6 l=70e-6 m=1
xis drv_dp drv_dn ct_drv main_gp main_gn sct_main gb_xfmr_is lp=2.45n ls=6.0n k=0.7

* MAIN GATE COMMON-MODE DAMPING
* The secondary centre tap is fed through 20 ohm and loaded by 1.2 pF in series with
* 5 ohm, because the undamped gate common mode of the main stage has K below 1 near 7 GHz.
xr_sct sct_main vb_main vss rppd w=10e-6 l=0.65e-6 m=1 b=0
xc_sct sct_main sct_damp cap_cmim w=28e-6 l=28e-6 m=1
xr_sct_damp sct_damp vss vss rppd w=40e-6 l=0.65e-6 m=1 b=0
.ends gb_pa_interstage

* OUTPUT NETWORK AND RF OUTPUT
.subckt gb_pa_output main_dp main_dn ct_pa ia ib sec rfout vss
* Solved with both switches in place for about 125 ohm differential, resistive, at the
* drains in S and about 80 ohm in X. The inner turn sits at the 0.3 coupling limit.
xout main_dp main_dn ct_pa ia ib sec vss gb_xfmr_out lo=1.62n li=1.20n l2=2.30n ko=0.7 ki=0.3 limb=30p
xpad_out sec bondpad size=80u shape=0 padtype=0
xcpad_out sec vss cparasitic C=87f
xw_out sec rfout gb_bondwire l=0.6n
.ends gb_pa_output

.subckt gb_pa rfin rfout vdd vdd_pa vdd_io vss gnd bias_en fc drv_hi xband
+ drv_gp drv_gn drv_dp drv_dn main_gp main_gn main_dp main_dn

* PACKAGE
xpkg vdd vdd_pa vdd_io vss gnd vdd_chip ct_pa vdd_pa_quiet vdd_io_chip
+ src_drv src_main pad_tdrv pad_tmain pad_tct gb_pa_package

* INPUT, DRIVER AND INTERSTAGE
xin rfin vss drv_gp drv_gn vb_drv gb_pa_input
xdrv drv_gp drv_gn drv_dp drv_dn vc_drv src_drv vss gb_driver
xis drv_dp drv_dn vdd_chip vss main_gp main_gn vb_main gb_pa_interstage

* MAIN STAGE, SWITCHES AND TRAPS
xcore main_gp main_gn main_dp main_dn ia ib sec vc_main src_main ct_pa src_drv
+ pad_tdrv pad_tmain pad_tct s1_g s1_ch s2_g s2_ch vss gb_core

* OUTPUT NETWORK AND RF OUTPUT
xout main_dp main_dn ct_pa ia ib sec rfout vss gb_pa_output

* BIAS AND SWITCH DRIVERS
xbias vdd_chip vdd_pa_quiet vdd_io_chip vss bias_en fc drv_hi en_pa en_pa_b fc_pa fc_pa_b vb_drv vc_drv vb_main vc_main gb_bias
xsw vdd_chip vdd_pa_quiet vdd_io_chip vss xband bias_en fc s1_g s1_ch s2_g s2_ch en_pa en_pa_b fc_pa fc_pa_b gb_swdrv
.ends gb_pa
