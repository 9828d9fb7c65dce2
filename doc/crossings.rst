Crossing corners
================

The locked corners pair slow MOS with low supply and worst-case passives, and fast
MOS with high supply and best-case passives. The specification's ranges (-40 to
85 C, each rail within 5 %, tt, ss and ff for MOS, bcs or wcs for resistors,
capacitors and HBTs) also allow the other pairings. We ran each block's shortest
testbench once at six of those crossings, outside CI, with ``make crossings``.

Every figure here comes from the schematic (transistors with junction areas
computed by the models, estimated wire loads, lumped passives). They were made by
``make crossings`` on the schematic at commit a3f9926, which runs ``signoff sim
crossings/gurneyband.toml BENCH --corner C --samples 0`` for every pair and keeps
each log and build/crossings/summary.txt. signoff judged every row, and every
row was met. They were not run again after gb_core was drawn: the chain is now
simulated with the extracted core and the retuned main stage and S2, and ``make
crossings`` would run it that way, but no figure here comes from that design.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - vdd / vdd_pa / vdd_io
     - Passives (res, cap, hbt)
   * - ss_cold_high
     - ss
     - -40 C
     - 1.26 / 1.575 / 3.465 V
     - wcs
   * - ff_hot_low
     - ff
     - 85 C
     - 1.14 / 1.425 / 3.135 V
     - bcs
   * - ss_hot_bcs
     - ss
     - 85 C
     - 1.14 / 1.425 / 3.135 V
     - bcs
   * - ss_cold_bcs
     - ss
     - -40 C
     - 1.14 / 1.425 / 3.135 V
     - bcs
   * - ff_hot_wcs
     - ff
     - 85 C
     - 1.26 / 1.575 / 3.465 V
     - wcs
   * - ff_cold_wcs
     - ff
     - -40 C
     - 1.26 / 1.575 / 3.465 V
     - wcs

The first two move the supply to the other end. The last four keep the supply end
of the locked corners of that MOS process and swap the passives.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Block
     - Testbenches
     - CPU a run at the crossings
   * - gb_bias, start-up of the constant-gm reference
     - startup
     - 0.3 to 0.4 min
   * - gb_driver, gb_main, S1, S2, traps, gb_swdrv
     - ac_s, ac_x, stab_s, stab_x
     - 0.06 to 0.37 min
   * - power states
     - quiescent, pd
     - 0.5 to 2.3 min
   * - gb_bias, wake with fast charge
     - wake_s, wake_x
     - 0.9 to 2.9 min
   * - power-up with vdd absent
     - io_first, pd with vdd at 0
     - 0.4 to 1.0 min

The controller's logic has no analog corner and was not run. The whole target
took 48.5 CPU minutes and 25.1 minutes of wall time with two simulations at once.

Results
-------

Small signal and stability:

========================  ============  ============  ============  ============  ============  ============
Figure                    ss_cold_high  ff_hot_low    ss_hot_bcs    ss_cold_bcs   ff_hot_wcs    ff_cold_wcs 
========================  ============  ============  ============  ============  ============  ============
gain_s (dB)               17.61         20.45         17.11         17.54         20.61         20.26       
bw_s (GHz)                0.684         0.723         0.807         0.778         0.616         0.608       
gain_x (dB)               19.48         15.97         14.11         16.82         17.61         20.62       
bw_x (GHz)                1.52          6.31          6.38          3.37          2.23          1.77        
k_s                       2.97          2.65          2.81          2.88          2.90          2.98        
delta_s                   0.813         0.826         0.826         0.824         0.813         0.812       
k_x                       1.99          2.24          2.42          2.28          1.92          1.48        
delta_x                   0.808         0.830         0.827         0.827         0.811         0.810       
========================  ============  ============  ============  ============  ============  ============

Bias, power and wake-up:

========================  ============  ============  ============  ============  ============  ============
Figure                    ss_cold_high  ff_hot_low    ss_hot_bcs    ss_cold_bcs   ff_hot_wcs    ff_cold_wcs 
========================  ============  ============  ============  ============  ============  ============
startup (ns)              5.25          5.16          7.19          3.89          2.74          4.76        
pdc S (mW)                24.5          36.9          30.7          24.0          39.9          30.2        
pdc X (mW)                74.8          112.2         94.0          72.4          120.3         89.9        
vdd_io awake (mA)         0.34          0.64          0.55          0.39          0.55          0.40        
vc_main (V)               2.027         1.665         1.995         2.051         1.619         1.688       
ipd (uA)                  2.75          4.44          2.47          2.47          5.27          2.95        
ipd on vdd_io (uA)        0.46          0.59          0.60          0.43          0.60          0.43        
wake_s (ns)               64.0          84.3          84.5          63.4          66.1          62.7        
wake_x (ns)               36.9          38.5          41.0          37.6          40.9          34.1        
vc_main peak (V)          2.030         1.670         2.000         2.054         1.622         1.690       
========================  ============  ============  ============  ============  ============  ============

gain_s is at least 17.1 dB and gain_x at least 14.1 dB (ss_hot_bcs), bw_s at least
0.608 GHz (ff_cold_wcs, 8 MHz over its row) and K at least 1.48 (ff_cold_wcs, X).
wake_s takes 84.5 ns at ss_hot_bcs and 84.3 ns at ff_hot_low, the longest wake of
any corner. Quiescent power in X reaches 120.3 mW at ff_hot_wcs against the 130 mW
that the specification sets at tt.

Power-up with vdd absent
------------------------

With vdd_pa and vdd_io up and vdd at 0, each level shifter in gb_swdrv has both
pull-downs off and keeps whatever state it reached. vc_main must then stay at
vdd_pa, held by the switch whose gate (hold_g) rises to vdd_io unless bias_en pulls
it down, and the vdd_io feed must stay off.

We ran pd at ff_hot and ss_cold with ``--at vdd=0``, so every control that the
testbench drives from vdd sits at 0. We also ran the testbench
crossings/io_first.sp at both corners. It holds vdd at 0 for 150 ns with the other
rails up, ramps vdd over 200 ns, releases reset at half rail with en high, then
sleeps and wakes as the startup testbench does. Its parameters set the two nodes
of every level-shifter latch at the operating point, so each run starts from one
latch state: en_pa high, en_pa_b high, or both high (the state in which the
operating point of pd settles). The controller runs as RTL in this testbench and
holds its outputs at 0 through 3.6 kohm while reset is low, where unpowered kit
cells would leave them near 0.

================================  ==========  ===========  ===========  ========  ===========  ========
Run                               vdd (uA)    vdd_pa (uA)  vdd_io (uA)  vc_main   Common-      start_ns
                                                                        (V)       source       after vdd
                                                                                  drain (V)
================================  ==========  ===========  ===========  ========  ===========  ========
pd, ff_hot, vdd 0                 -0.0006     7.56         0.816        not       not          not run
                                                                        printed   printed
io_first, ff_hot, en_pa high      -0.0004     7.50         0.816        1.575     1.077        3.81
io_first, ff_hot, en_pa_b high    -0.0001     1.58         0.002        1.575     1.078        3.81
io_first, ff_hot, both high       -0.0004     7.50         0.816        1.575     1.077        3.81
pd, ss_cold, vdd 0                0.000       0.042        0.00007      not       not          not run
                                                                        printed   printed
io_first, ss_cold, en_pa high     0.000       0.0005       0.00007      1.425     0.941        5.18
io_first, ss_cold, en_pa_b high   0.000       0.00005      0.0000       1.425     0.941        5.18
io_first, ss_cold, both high      0.000       0.0005       0.00007      1.425     0.941        5.18
================================  ==========  ===========  ===========  ========  ===========  ========

In every state vc_main stayed at vdd_pa, hold_g at vdd_io and vb_main within
1.3 mV of 0 while vdd was absent. The reference then started as in the startup
testbench, and vc_main settled at its awake level (1.706 V at ff_hot, 1.996 V at
ss_cold). pd gave 8.37 uA at ff_hot with vdd at 0.

vc_main peaks after the sleep in every io_first run (1.836 V at ff_hot and 2.062 V
at ss_cold), against 1.706 V and 1.996 V awake, and the common-source drain then
reaches 1.21 V and 1.22 V, within the 1.5 V held across sg13_lv terminals. A copy
of the startup testbench with the same measures showed the same peak, so it belongs
to the sleep sequence (the vdd_io feed's mirror turns off more slowly than the
stack under vc_main), not to the missing rail.

Misses of the first run and what was mended
-------------------------------------------

The first run of the target (commit b2bd32a) failed five of its 62 runs. Each was
mended, and the run above passes every one.

- ac_x at ff_hot_wcs and ff_cold_wcs gave a bw_x of zero. With worst-case
  capacitors the X-state peak moved down to 7.9 and 8.0 GHz and 8.5 GHz fell more
  than 3 dB under it. The driver's drain capacitor and the fixed secondary
  capacitor were made smaller, which puts the peak at 8.47 GHz at tt (the design
  notes, RF chain).
- pd at ss_cold_high gave -21.4 uA. vc_main, 2.0 V awake, was still running back
  into vdd_pa during the averaging window, because the gate of the hold switch rose
  through about 270 kohm. Its pull-up is now about 68 kohm with a wider release
  switch, and the same run gives 2.75 uA.
- quiescent at ss_cold_bcs stopped with "Timestep too small" on node clk just after
  a clock edge of the kit-cell controller. Its clock edges now take 300 ps instead
  of 100 ps, and it runs at every crossing.
- pd at ss_cold with vdd at 0 ended with exit 1 only because signoff took 0.0007 uA
  for a figure printed without its prefix. The pd testbench now tells signoff that
  ipd_ua is printed as it is.

An earlier run on the chain before its driver was widened (commit 3c2a300) also
missed gain_x at ss_hot_bcs with 10.48 dB, with the driver's common source out of
saturation (0.259 V of Vds against a Vdsat of 0.317 V). The wider driver at the same
current gives 14.11 dB there.

What was not run
----------------

- comp_s, comp_x, chain and omn, which are not the shortest testbench of any block,
  and the controller's logic testbench.
- The remaining combinations of the ranges, such as ss at high supply and 85 C,
  ff at low supply and -40 C, and tt at either temperature.
- Mismatch samples. Every run here is the nominal sample.
- An extracted netlist, because no layout is drawn yet.
