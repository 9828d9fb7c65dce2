pae_s, attempt 3: more main current and a smaller stage
=======================================================

What was tried
--------------

Main current about 19 mA a side, 450 um under 600 um, inner turn 0.5 nH, gate shunt
400 ohm. A 400 um common gate compressed the S band earlier still, because its knee
sat at the quiescent current.

Figure
------

comp_s at tt (schematic): op1db 0.84 dBm and pae_pct 1.93, saturation 7.21 dBm.
