pae_s, attempt 1: first cut with a 2 mm common gate
===================================================

The row asks for at least 15 % PAE, on the DC power of all three rails, at 1 dB of
compression at 3.0 GHz, at every corner.

Analysis
--------

At 3.0 GHz the first chains compressed near 1 dBm output while they drew 52 to 62 mW,
so PAE at compression stayed in single figures whatever the efficiency of the output
network (62 to 65 % in the omn bench). The early compression has the causes listed
for op1db_x: the common gate passes only part of its current, its knee limits the
peak, and the S-state drain load (about 20 + j45 ohm at the transformer terminals)
was far from the 40 ohm resistive load of the budget. The input balun is matched for
X, so the S band also needs more input power for the same output.

What was tried
--------------

2 mm common gate, ideal bias, scratch transient.

Figure
------

About 1 % at tt (schematic).
