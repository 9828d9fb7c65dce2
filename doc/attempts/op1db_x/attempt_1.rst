op1db_x, attempt 1: first cut with a 2 mm common gate
=====================================================

The row asks for at least 9 dBm of output at 1 dB of compression at 8.5 GHz, at every
corner. It carries out_of_reach in the locked limits and stays printed as unmet.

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

The stage alone bounds the row. Studies of the sg13_lv under sg13_hv stage at 1.5 V
with ideal drive and an ideal tuned load, over widths, bias and loads and with the
common gate's gate lifted to 2.4 V, reached at most 5.5 dBm at tt and 3.8 dBm at
ss_hot at the 50 ohm port after 2.1 dB of output network, and saturated at 8.5 dBm
at ss_hot. sg13_hv at 0.45 um peaks at fT 14 GHz at tt and 11 GHz at ss_hot, so no
bias or load of this stage reaches 9 dBm at ss_hot (design review, R12).

What was tried
--------------

2 x 2 mm / 0.45 um common gate under 2 x 600 um, X-matched balun, double-tuned
interstage.

Figure
------

A scratch transient with ideal bias gave about -5 dBm at tt, saturating near -3 dBm
(schematic).
