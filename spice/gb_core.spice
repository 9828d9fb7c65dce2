.subckt gb_core inp inn dp dn ia ib out vc_main src_main ct_pa src_drv pad_tdrv pad_tmain pad_tct
+ s1_g s1_ch s2_g s2_ch vss
Xmain inp inn dp dn vc_main src_main ct_pa vss gb_main
Xs1 ia ib s1_g s1_ch vss gb_s1
Xs2 out s2_g s2_ch vss gb_s2

* COMMON-MODE TRAPS
Xtrap_drv src_drv pad_tdrv gb_trap
Xtrap_main src_main pad_tmain gb_trap
Xtrap_ct ct_pa pad_tct gb_trap
.ends gb_core
