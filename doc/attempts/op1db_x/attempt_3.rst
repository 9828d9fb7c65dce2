op1db_x, attempt 3: more main current and a smaller stage
=========================================================

What was tried
--------------

Main current raised to about 19 mA a side (replica 1/60), main devices 450 um under
600 um, C1 0.25 pF, inner turn 0.5 nH, and a 400 ohm shunt across the driver gates.
Inside this attempt:

- 1.5 times the main current alone gave 19.9 dB of gain but bw_x of 1.0 GHz.
- 300 / 400 um devices gave 24.4 dB at X but broke the S state.
- An interstage search for a lower driver swing moved the X-state peak to 2.9 GHz.
- Lower driver current or drain shunts cost more gain than they saved.

Figure
------

comp_x at tt (schematic): -4.13 dBm, saturation 2.07 dBm, gain 17.3 dB. At ss_hot
it gave -9.8 dBm.
