op1db_x: output 1-dB compression at 8.5 GHz
=============================================

The row asks for at least 9 dBm at every corner. With the drawn core the chain gives
0.6 dBm at tt, 2.9 dBm at ff_cold and -2.2 dBm at ss_hot (the CI's signoff run,
extracted core), about 8 dB short at tt. Before the layout the best was -1.6 dBm at
tt (comp_x, signoff sim at tt, schematic, the fourth attempt below). The row carries out_of_reach in the locked limits, and stays
printed.

Analysis
--------

Three things limit the X-band output of this chain, and they compound:

- The sg13_hv common gate (L 0.45 um) has a large source capacitance against its gm
  at the quiescent current. An AC run of the cascode pair at tt showed 2 mm passing
  0.33 of the common-source current to the drain at 8.5 GHz, 800 um 0.37 to 0.47 and
  400 um about 0.65. The lost current never reaches the load, and the common-source
  drain swings into its knee while it is lost.
- A narrower common gate passes more current but its knee falls with it (72 uA/um at
  tt, 40 uA/um at ss_hot with 0.15 V at its source). At 400 um the knee sat near the
  quiescent current and compressed the S band first.
- The interstage presents the driver about 317 ohm at 8.5 GHz and passes only 0.2 of
  the driver's drain voltage to the main gates, so the driver voltage-clips first,
  and its drains exceed the 1.5 V allowed across sg13_lv terminals.

Attempts
--------

1. First cut: 2 x 2 mm / 0.45 um common gate under 2 x 600 um, X-matched balun,
   double-tuned interstage. A scratch transient with ideal bias gave about -5 dBm
   (saturating near -3 dBm).
2. Common gate narrowed to 800 um (10 um fingers), balun, interstage and output
   network retuned on the whole chain so each band centre stays at its own state's
   peak. comp_x at tt: -5.36 dBm, saturation -0.48 dBm, small-signal gain 16.8 dB.
   A transient at -6 dBm showed the driver drains swinging from 0.09 V to 2.46 V
   while the main drains swung 0.3 V a side.
3. Main current raised to about 19 mA a side (replica 1/60), main devices 450 um
   under 600 um, C1 0.25 pF, inner turn 0.5 nH, a 400 ohm shunt across the driver
   gates. Inside this attempt, 1.5 times the main current alone gave 19.9 dB but bw_x
   1.0 GHz, 300/400 um devices gave 24.4 dB at X but broke the S state, an
   interstage search for a lower driver swing moved the X-state peak to 2.9 GHz, and
   lower driver current or drain shunts cost more gain than they saved. comp_x at
   tt: -4.13 dBm, saturation 2.07 dBm, gain 17.3 dB.

4. Common gate biased from vdd_io (vc_main 1.82 V at tt), main stage 2 x 300 um
   under 2 x 600 um at about 20 mA a side in class A, output network solved for
   about 60 ohm at the drains in X. comp_x at tt gave -1.65 dBm, and -1.60 dBm once
   the balun was moved toward S. Feeding the interstage centre tap through 4.5 ohm
   lowered the driver drains by 85 mV, which holds them within 1.5 V to bulk up to
   compression (1.45 V), and left -1.88 dBm. The stage study's limit for this stage
   at the 50 ohm port is 5.5 dBm at tt, so the chain still loses about 7 dB to the
   driver and interstage, and to an output network whose X efficiency fell to 40 %
   once the inner turn was coupled at k 0.3 for the S load.

On the drawn core
-----------------

The drawn fingers carry far less gate resistance than the schematic's many-finger
devices did in the kit's model, and the retune after extraction (design notes, Drawn
core) raised the X compression point by about 1.5 dB at tt. This was not an attempt
at the row.

Next
----

The row needs an interstage that steps voltage up at X (secondary tuned high, k
near 0.8) with the S state retuned around it, and a common-gate node that passes
its current at 8.5 GHz. Both change the plan's budgets and get the same review as
the plan before they are built.
