Gurneyband drawn core alone, S2's switched capacitance at the output pin
* Two cores, one with S2 on (S state) and one with S2 off (X state). The switch controls
* come through 500 ohm as from gb_swdrv. Every other pin is held through 1 kohm, so the
* main stage is unbiased and its drains only load the core's own wiring.

* ONE CORE IN ONE S2 STATE
.subckt core_state out xb=0
vs2g s2g_src 0 {(1-xb)*vdd_pa}
vs2ch s2ch_src 0 {xb*vdd_pa}
rs2g s2g_src s2_g 500
rs2ch s2ch_src s2_ch 500
vs1g s1g_src 0 {xb*vdd_pa}
vs1ch s1ch_src 0 {(1-xb)*vdd_pa}
rs1g s1g_src s1_g 500
rs1ch s1ch_src s1_ch 500
vpa vpa 0 {vdd_pa}
rct vpa ct_pa 1k
rdp vpa dp 1k
rdn vpa dn 1k
ria vpa ia 1k
rib vpa ib 1k
rcm vpa vc_main 1k
rgp gp 0 1k
rgn gn 0 1k
rsm src_main 0 1k
rsd src_drv 0 1k
rtd pad_tdrv 0 1k
rtm pad_tmain 0 1k
rtc pad_tct 0 1k
xcore gp gn dp dn ia ib out vc_main src_main ct_pa src_drv pad_tdrv pad_tmain pad_tct
+ s1_g s1_ch s2_g s2_ch 0 gb_core
.ends core_state

* PROBES
xon s2on core_state xb=0
ion 0 s2on dc 0 ac 1
roff_dc s2on 0 1meg
xoff s2off core_state xb=1
ioff 0 s2off dc 0 ac 1
ron_dc s2off 0 1meg

.control
let s2_step_ff = 9e99
ac lin 1 3.0e9 3.0e9
let s2_step_ff = 1e15*(imag(1/v(s2on)) - imag(1/v(s2off)))/(2*3.14159265*3.0e9)
if abs(s2_step_ff) > 1e90
  echo "measurement s2_step_ff failed"
  quit 1
end
echo "s2_step_ff = $&s2_step_ff"
quit 0
.endc
.end
