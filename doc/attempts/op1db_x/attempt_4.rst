op1db_x, attempt 4: common gate biased from vdd_io
==================================================

What was tried
--------------

The common gate is biased from vdd_io (vc_main 1.82 V at tt), the main stage is
2 x 300 um under 2 x 600 um at about 20 mA a side in class A, and the output network
is solved for about 60 ohm at the drains in X. Feeding the interstage centre tap
through 4.5 ohm lowered the driver drains by 85 mV, which holds them within 1.5 V to
bulk up to compression (1.45 V).

Figure
------

comp_x at tt (schematic) gave -1.65 dBm, -1.60 dBm once the balun was moved toward S,
and -1.88 dBm with the centre-tap feed. The stage study's limit for this stage at the
50 ohm port is 5.5 dBm at tt, so the chain still loses about 7 dB to the driver and
interstage, and to an output network whose X efficiency fell to 40 % once the inner
turn was coupled at k 0.3 for the S load.

On the drawn core
-----------------

The drawn fingers carry far less gate resistance than the schematic's many-finger
devices did in the kit's model, and the retune after extraction (design notes, Drawn
core) raised the X compression point by about 1.5 dB at tt. This was not an attempt
at the row. The chain's figures on the extracted core stand in the README and in
signoff/pending.

Next
----

The row needs an interstage that steps voltage up at X (secondary tuned high, k near
0.8) with the S state retuned around it, and a common-gate node that passes its
current at 8.5 GHz. Both change the plan's budgets and get the same review as the
plan before they are built.

Compression reference
---------------------

This was not an attempt at the row. With the compression benches started from the
operating point and the tone set for the trapezoidal step (design notes, Controller and
benches), comp_x at tt read 0.53 dBm against 0.55 dBm before, -2.40 against -2.25 dBm at
ss_hot and 2.85 against 2.86 dBm at ff_cold (signoff sim, extracted core). The interstage
centre tap was then fed through 6.3 ohm to hold the driver's drains within 1.5 V to bulk
at X compression, which cost 0.3 dB at tt (0.22 dBm) and 0.25 dB at ff_cold.
