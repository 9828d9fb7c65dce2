op1db_x, attempt 2: 800 um common gate and passives retuned
===========================================================

What was tried
--------------

The common gate was narrowed to 800 um (10 um fingers), and the balun, interstage and
output network were retuned on the whole chain so that each band centre stays at its
own state's peak.

Figure
------

comp_x at tt (schematic): -5.36 dBm, saturation -0.48 dBm, small-signal gain 16.8 dB.
A transient at -6 dBm showed the driver drains swinging from 0.09 V to 2.46 V while
the main drains swung 0.3 V a side, so the driver and interstage, not the main stage,
set the limit here.
