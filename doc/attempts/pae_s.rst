pae_s: S-band PAE at 1-dB compression
=====================================

The row asks for at least 15 % at every corner, on the DC power of both rails.
The best figure so far is 2.74 % at tt (comp_s, signoff sim at tt, schematic, the
second attempt below). The design as it stands gives 1.93 %.

Analysis
--------

At 3.0 GHz the chain compresses near 1 dBm output while it draws 52 to 62 mW, so
PAE at compression stays in single figures whatever the efficiency of the output
network (62 to 65 % in the omn bench). The early compression has the causes listed
for op1db_x: the common gate passes only part of its current, its knee limits the
peak, and the S-state drain load (about 20 + j45 ohm at the transformer terminals)
is far from the 40 ohm resistive load of the budget. The input balun is matched for
X, so the S band also needs more input power for the same output.

Attempts
--------

1. First cut (2 mm common gate, ideal bias, scratch transient): about 1 %.
2. Common gate 800 um, passives retuned on the whole chain: comp_s at tt gave
   op1db 1.87 dBm, pae_pct 2.74, saturation 7.30 dBm, on 52 to 77 mW of DC power.
3. Main current about 19 mA a side, 450 um under 600 um, inner turn 0.5 nH, gate
   shunt 400 ohm: comp_s at tt gave op1db 0.84 dBm and pae_pct 1.93, saturation
   7.21 dBm. A 400 um common gate compressed the S band earlier still, because its
   knee sat at the quiescent current.

Next
----

The S state needs a drain load near 40 ohm resistive and a main stage that reaches
its knee before the driver clips. The same interstage and common-gate changes as
for op1db_x apply, with the S-state tuning of the output network (inner turn and
S2 step) solved again around them.
