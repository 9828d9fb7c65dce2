Gurneyband output network, passive efficiency, drain loads and common-mode impedances
.include $ROOT/spice/gb_xfmr_out.spice
.include $ROOT/spice/gb_xfmr_is.spice
.include $ROOT/spice/gb_bondwire.spice

* The outer primary is read back in the control section to form the drain terminal
* currents, so it is set here and passed to every gb_xfmr_out.
.param lo_out=1.62n
.csparam rpar={722.6e9*lo_out/2}

* ONE STATE: PACKAGE, GATE FEED, CORE AND OUTPUT NETWORK
* The core is driven at its own pins. The switch controls and vc_main come through 500 ohm
* and 100 ohm, the outputs of gb_swdrv and gb_bias, and vb_main sets about 3.5 mA (S) or
* 20 mA (X) a side, so the drains carry their true capacitance without the whole chain.
.subckt omn_state dp dn ct_pa src_main src_drv pad_tdrv pad_tmain pad_tct xb=0 vbm=0.52
vpa_pkg vpa_pkg 0 {vdd_pa}
vdd vdd 0 {vdd}
xbw_vpa vpa_pkg ct_pa gb_bondwire l=0.5n
xcd_vpa ct_pa vss cap_cmim w=100e-6 l=100e-6 m=2
xbw_vss1 vss 0 gb_bondwire l=1n
xbw_vss2 vss 0 gb_bondwire l=1n
xbw_vss3 vss 0 gb_bondwire l=1n
xbw_vss4 vss 0 gb_bondwire l=1n
xbw_sd1 src_drv 0 gb_bondwire l=0.8n
xbw_sd2 src_drv 0 gb_bondwire l=0.8n
xbw_sm1 src_main 0 gb_bondwire l=0.8n
xbw_sm2 src_main 0 gb_bondwire l=0.8n
xbw_tdrv pad_tdrv 0 gb_bondwire l=0.25n
xbw_tmain pad_tmain 0 gb_bondwire l=0.25n
xbw_tct pad_tct 0 gb_bondwire l=0.25n

vs1g s1g_src 0 {xb*vdd_pa}
vs1ch s1ch_src 0 {(1-xb)*vdd_pa}
vs2g s2g_src 0 {(1-xb)*vdd_pa}
vs2ch s2ch_src 0 {xb*vdd_pa}
rs1g s1g_src s1_g 500
rs1ch s1ch_src s1_ch 500
rs2g s2g_src s2_g 500
rs2ch s2ch_src s2_ch 500
vcm vcm_src 0 1.82
rcm vcm_src vc_main 100
vbm vb_main 0 {vbm}

rdp drv_p vdd 300
rdn drv_n vdd 300
xis drv_p drv_n vdd gp gn sct_main gb_xfmr_is lp=2.45n ls=5.2n k=0.7
xr_sct sct_main vb_main vss rppd w=10e-6 l=0.65e-6 m=1 b=0
xc_sct sct_main sct_damp cap_cmim w=40e-6 l=40e-6 m=1
xr_sct_damp sct_damp vss vss rppd w=40e-6 l=0.65e-6 m=1 b=0

xcore gp gn dp dn ia ib out vc_main src_main ct_pa src_drv pad_tdrv pad_tmain pad_tct
+ s1_g s1_ch s2_g s2_ch vss gb_core
xomn dp dn ct_pa ia ib out vss gb_xfmr_out lo={lo_out}
xcpad out vss cparasitic C=87f
xbw_out out rfout gb_bondwire l=0.6n
rload rfout 0 50
.ends omn_state

* DIFFERENTIAL DRIVE AT THE DRAINS
xx x_dp x_dn x_ct x_sm x_sd x_td x_tm x_tc omn_state xb=1 vbm=0.72
ixp 0 x_dp dc 0 ac 0.5
ixn 0 x_dn dc 0 ac 0.5 180
xs s_dp s_dn s_ct s_sm s_sd s_td s_tm s_tc omn_state xb=0 vbm=0.52
isp 0 s_dp dc 0 ac 0.5
isn 0 s_dn dc 0 ac 0.5 180

* COMMON-MODE DRIVE, ct_pa AGAINST src_main, AND INTO src_drv
xcx cx_dp cx_dn cx_ct cx_sm cx_sd cx_td cx_tm cx_tc omn_state xb=1 vbm=0.72
icx cx_sm cx_ct dc 0 ac 1
icxd 0 cx_sd dc 0 ac 1
xcs cs_dp cs_dn cs_ct cs_sm cs_sd cs_td cs_tm cs_tc omn_state xb=0 vbm=0.52
ics cs_sm cs_ct dc 0 ac 1
icsd 0 cs_sd dc 0 ac 1

.control
set wr_vecnames

* figures start at a sentinel, so a failed expression is caught below
let eff_x_pct = 9e99
let zload_x_re = 9e99
let zload_x_im = 9e99
let zdrain_x_re = 9e99
let zdrain_x_im = 9e99
let eff_s_pct = 9e99
let zload_s_re = 9e99
let zload_s_im = 9e99
let zdrain_s_re = 9e99
let zdrain_s_im = 9e99
let ztrap_ohm = 9e99
let zcm_ohm = 9e99

op

* LOADS AND EFFICIENCY, X STATE AT 8.5 GHz
* zload is the network alone at the drain terminals, zdrain the whole drain node with the stage.
ac lin 1 8.5e9 8.5e9
unlet ip in zd pin pload
let ip = l.xx.xomn.l1#branch + (v(x_dp) - v(xx.ia))/$&rpar
let in = -(l.xx.xomn.l2#branch + (v(xx.ib) - v(x_dn))/$&rpar)
let zd = (v(x_dp) - v(x_dn))/((ip - in)/2)
let pin = 0.5*real(v(x_dp)*conj(ip) + v(x_dn)*conj(in))
let pload = 0.5*mag(v(xx.rfout))^2/50
let eff_x_pct = 100*pload/pin
let zload_x_re = real(zd)
let zload_x_im = imag(zd)
let zdrain_x_re = real((v(x_dp) - v(x_dn))/0.5)
let zdrain_x_im = imag((v(x_dp) - v(x_dn))/0.5)

* TRAPS AT 8.5 GHz, CAPACITOR AND BOND-WIRE PAIR EACH 10 % EITHER SIDE
* The branch is split into its capacitor and its wire, and each part is scaled, because
* the capacitor is a kit device that the bench cannot alter.
let ztrap_ohm = 0
foreach cp cx cs
  let itrap = l.x{$cp}.xbw_tdrv.l1#branch
  let zcap_d = (v({$cp}_sd) - v({$cp}_td))/itrap
  let zwire_d = v({$cp}_td)/itrap
  let itrap = l.x{$cp}.xbw_tmain.l1#branch
  let zcap_m = (v({$cp}_sm) - v({$cp}_tm))/itrap
  let zwire_m = v({$cp}_tm)/itrap
  let itrap = l.x{$cp}.xbw_tct.l1#branch
  let zcap_c = (v({$cp}_ct) - v({$cp}_tc))/itrap
  let zwire_c = v({$cp}_tc)/itrap
  foreach trap d m c
    foreach cscale 0.9 1 1.1
      foreach wscale 0.9 1 1.1
        let zt = mag(zwire_{$trap}*$wscale + zcap_{$trap}/$cscale)
        if zt > ztrap_ohm
          let ztrap_ohm = zt
        end
      end
    end
  end
end

* LOADS AND EFFICIENCY, S STATE AT 3.0 GHz
ac lin 1 3.0e9 3.0e9
unlet ip in zd pin pload
let ip = l.xs.xomn.l1#branch + (v(s_dp) - v(xs.ia))/$&rpar
let in = -(l.xs.xomn.l2#branch + (v(xs.ib) - v(s_dn))/$&rpar)
let zd = (v(s_dp) - v(s_dn))/((ip - in)/2)
let pin = 0.5*real(v(s_dp)*conj(ip) + v(s_dn)*conj(in))
let pload = 0.5*mag(v(xs.rfout))^2/50
let eff_s_pct = 100*pload/pin
let zload_s_re = real(zd)
let zload_s_im = imag(zd)
let zdrain_s_re = real((v(s_dp) - v(s_dn))/0.5)
let zdrain_s_im = imag((v(s_dp) - v(s_dn))/0.5)

* COMMON-MODE LOOP, 2.5 TO 18 GHz
ac lin 400 2.5e9 18e9
let zcm_x = 9e99
let zcm_s = 9e99
let zcm_x = vecmax(mag(v(cx_ct) - v(cx_sm)))
let zcm_s = vecmax(mag(v(cs_ct) - v(cs_sm)))
let zcm_ohm = zcm_x
if zcm_s > zcm_x
  let zcm_ohm = zcm_s
end

* REPORT
foreach fig eff_x_pct eff_s_pct zload_x_re zload_x_im zload_s_re zload_s_im zdrain_x_re zdrain_x_im zdrain_s_re zdrain_s_im ztrap_ohm zcm_ohm
  if abs($fig) > 1e90
    echo "measurement $fig failed"
    quit 1
  end
end
echo "eff_x_pct = $&eff_x_pct"
echo "eff_s_pct = $&eff_s_pct"
echo "zload_x_re = $&zload_x_re"
echo "zload_x_im = $&zload_x_im"
echo "zload_s_re = $&zload_s_re"
echo "zload_s_im = $&zload_s_im"
echo "zdrain_x_re = $&zdrain_x_re"
echo "zdrain_x_im = $&zdrain_x_im"
echo "zdrain_s_re = $&zdrain_s_re"
echo "zdrain_s_im = $&zdrain_s_im"
echo "ztrap_ohm = $&ztrap_ohm"
echo "zcm_ohm = $&zcm_ohm"
quit 0
.endc
.end
