Gurneyband output network, passive efficiency, drain loads and common-mode impedances
.include $ROOT/spice/gb_balun.spice
.include $ROOT/spice/gb_xfmr_out.spice
.include $ROOT/spice/gb_xfmr_is.spice
.include $ROOT/spice/gb_bondwire.spice

* The outer primary value is read back in the control section to form the drain
* terminal currents, so it is set here and passed to every gb_xfmr_out.
.param lo_out=2.27n
.param ltrap=0.25n
.csparam rpar={722.6e9*lo_out/2}

* ONE STATE: SUPPLIES, PACKAGE, BIAS, SWITCH DRIVERS, CORE AND OUTPUT NETWORK
.subckt omn_state drv_hi xband vdd_pkg vpa_pkg dp dn ct_pa src_main src_drv
xbw_vdd vdd_pkg vdd gb_bondwire l=0.5n
xbw_vpa vpa_pkg ct_pa gb_bondwire l=0.5n
xcd_vdd vdd vss cap_cmim w=100e-6 l=100e-6 m=2
xcd_vpa ct_pa vss cap_cmim w=100e-6 l=100e-6 m=2
xbw_vpa2 vpa_pkg vdd_pa gb_bondwire l=1n
xcd_vpa2 vdd_pa vss cap_cmim w=100e-6 l=100e-6 m=1
xbw_io vio_pkg vdd_io gb_bondwire l=1n
xbw_vss1 vss 0 gb_bondwire l=1n
xbw_vss2 vss 0 gb_bondwire l=1n
xbw_vss3 vss 0 gb_bondwire l=1n
xbw_vss4 vss 0 gb_bondwire l=1n
xbw_sd1 src_drv 0 gb_bondwire l=0.8n
xbw_sd2 src_drv 0 gb_bondwire l=0.8n
xbw_sm1 src_main 0 gb_bondwire l=0.8n
xbw_sm2 src_main 0 gb_bondwire l=0.8n
xbw_tdrv pad_tdrv 0 gb_bondwire l={ltrap}
xbw_tmain pad_tmain 0 gb_bondwire l={ltrap}
xbw_tct pad_tct 0 gb_bondwire l={ltrap}

ren en_src bias_en 500
ven en_src 0 {vdd}
rfc fc_src fc 500
vfc fc_src 0 0
xbias vdd vdd_pa vdd_io vss bias_en fc drv_hi en_pa en_pa_b fc_pa fc_pa_b vb_drv vc_drv vb_main vc_main gb_bias
xswdrv vdd vdd_pa vdd_io vss xband bias_en fc s1_g s1_ch s2_g s2_ch en_pa en_pa_b fc_pa fc_pa_b gb_swdrv

* DRIVER, INPUT TERMINATED IN 50 OHM
rsrc rfin 0 50
xbw_in rfin pin gb_bondwire l=0.4n
xpad_in pin bondpad size=80u shape=0 padtype=0
xbal pin vss bp bn vb_drv gb_balun
xdrv bp bn drv_p drv_n vc_drv src_drv vss gb_driver
xis drv_p drv_n vdd gp gn sct_main gb_xfmr_is
xr_sct sct_main vb_main vss rppd w=10e-6 l=0.65e-6 m=1 b=0
xc_sct sct_main sct_damp cap_cmim w=40e-6 l=40e-6 m=1
xr_sct_damp sct_damp vss vss rppd w=40e-6 l=0.65e-6 m=1 b=0
xcore gp gn dp dn ia ib out vc_main src_main ct_pa src_drv pad_tdrv pad_tmain pad_tct
+ s1_g s1_ch s2_g s2_ch vss gb_core
xomn dp dn ct_pa ia ib out vss gb_xfmr_out lo={lo_out}
xpad out bondpad size=80u shape=0 padtype=0
xbw_out out rfout gb_bondwire l=0.6n
rload rfout 0 50
.ends omn_state

* SUPPLIES AND STATIC CONTROLS
vdd vdd_pkg 0 {vdd}
vpa vpa_pkg 0 {vdd_pa}
vio vio_pkg 0 {vdd_io}
vhi hi_src 0 {vdd}
vlo lo_src 0 0
rhi hi_src hi 500
rlo lo_src lo 500

* DIFFERENTIAL DRIVE AT THE DRAINS
xx hi hi vdd_pkg vpa_pkg x_dp x_dn x_ct x_sm x_sd omn_state
ixp 0 x_dp dc 0 ac 0.5
ixn 0 x_dn dc 0 ac 0.5 180
xs lo lo vdd_pkg vpa_pkg s_dp s_dn s_ct s_sm s_sd omn_state
isp 0 s_dp dc 0 ac 0.5
isn 0 s_dn dc 0 ac 0.5 180

* COMMON-MODE DRIVE, ct_pa AGAINST src_main, AND INTO src_drv
xcx hi hi vdd_pkg vpa_pkg cx_dp cx_dn cx_ct cx_sm cx_sd omn_state
icx cx_sm cx_ct dc 0 ac 1
icxd 0 cx_sd dc 0 ac 1
xcs lo lo vdd_pkg vpa_pkg cs_dp cs_dn cs_ct cs_sm cs_sd omn_state
ics cs_sm cs_ct dc 0 ac 1
icsd 0 cs_sd dc 0 ac 1

.control
set wr_vecnames

* figures start at a sentinel, so a failed expression is caught below
let eff_x_pct = 9e99
let zload_x_re = 9e99
let zload_x_im = 9e99
let eff_s_pct = 9e99
let zload_s_re = 9e99
let zload_s_im = 9e99
let ztrap_ohm = 9e99
let zcm_ohm = 9e99

op

* LOADS AND EFFICIENCY, X STATE AT 8.5 GHz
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

* TRAPS AT 8.5 GHz, BOND-WIRE PAIR AT NOMINAL AND 10 % EITHER SIDE
let ztrap_ohm = 0
foreach lt 0.225n 0.25n 0.275n
  alterparam ltrap = $lt
  reset
  ac lin 1 8.5e9 8.5e9
  foreach cp cx cs
    let zt1 = 9e99
    let zt2 = 9e99
    let zt3 = 9e99
    let zt1 = mag(v({$cp}_sd)/l.x{$cp}.xbw_tdrv.l1#branch)
    let zt2 = mag(v({$cp}_sm)/l.x{$cp}.xbw_tmain.l1#branch)
    let zt3 = mag(v({$cp}_ct)/l.x{$cp}.xbw_tct.l1#branch)
    foreach zt zt1 zt2 zt3
      if $zt > ztrap_ohm
        let ztrap_ohm = $zt
      end
    end
  end
end
alterparam ltrap = 0.25n
reset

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
foreach fig eff_x_pct eff_s_pct zload_x_re zload_x_im zload_s_re zload_s_im ztrap_ohm zcm_ohm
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
echo "ztrap_ohm = $&ztrap_ohm"
echo "zcm_ohm = $&zcm_ohm"
quit 0
.endc
.end
