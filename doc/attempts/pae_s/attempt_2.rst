pae_s, attempt 2: 800 um common gate and passives retuned
=========================================================

What was tried
--------------

Common gate 800 um, with the balun, interstage and output network retuned on the
whole chain.

Figure
------

comp_s at tt (schematic): op1db 1.87 dBm, pae_pct 2.74, saturation 7.30 dBm, on 52 to
77 mW of DC power.
