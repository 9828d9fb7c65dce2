Crossing corners
================

The locked corners pair slow MOS with low supply and worst-case passives, and fast
MOS with high supply and best-case passives. The specification's ranges (-40 to
85 C, each rail within 5 %, tt, ss and ff for MOS, bcs or wcs for resistors,
capacitors and HBTs) also allow the other pairings. We ran each block's shortest
testbench once at six of those crossings, outside CI, with ``make crossings``.

Every figure here comes from the schematic (transistors with junction areas
computed by the models, estimated wire loads, lumped passives). They were made by
``make crossings`` on the schematic at commit 3c2a300, which runs ``signoff sim
crossings/gurneyband.toml BENCH --corner C --samples 0`` for every pair and keeps
each log and build/crossings/summary.txt. signoff judged every row. A missed row
is in bold.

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
     - 0.4 to 0.5 min
   * - gb_driver, gb_main, S1, S2, traps, gb_swdrv
     - ac_s, ac_x, stab_s, stab_x
     - 0.05 to 0.25 min
   * - power states
     - quiescent, pd
     - 1.1 to 2.8 min
   * - gb_bias, wake with fast charge
     - wake_s, wake_x
     - 1.1 to 2.9 min

The controller's logic has no analog corner and was not run. The whole target
took 54.6 CPU minutes and 28.6 minutes of wall time with two simulations at once.

Results
-------

Small signal, S state (ac_s):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
   * - gain_db
     - 14.72
     - 17.28
     - 13.24
     - 14.58
     - 18.47
     - 17.31
   * - bw_ghz
     - 0.710
     - 0.758
     - 0.857
     - 0.803
     - 0.633
     - 0.637

Small signal, X state (ac_x):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
   * - gain_db
     - 17.73
     - 13.18
     - **10.48**
     - 14.18
     - 16.74
     - 19.30
   * - bw_ghz
     - 1.23
     - 2.20
     - 1.95
     - 1.58
     - 1.46
     - 1.24

Stability, 0.1 to 20 GHz, S state (stab_s). Each K and delta is printed for the
chain and for the common-mode two-ports of the driver and the main stage, and
k_min_ghz is where the least K falls:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
   * - k_min
     - 2.81
     - 2.70
     - 2.70
     - 2.75
     - 2.74
     - 2.73
   * - delta_max
     - 0.810
     - 0.826
     - 0.827
     - 0.822
     - 0.811
     - 0.809
   * - k_chain
     - 2.82
     - 4.17
     - 4.42
     - 3.96
     - 2.96
     - 2.73
   * - k_cm_driver
     - 4.05
     - 3.00
     - 3.36
     - 3.41
     - 3.43
     - 3.72
   * - k_cm_main
     - 2.81
     - 2.70
     - 2.70
     - 2.75
     - 2.74
     - 2.82
   * - delta_chain
     - 0.785
     - 0.812
     - 0.805
     - 0.811
     - 0.788
     - 0.793
   * - delta_cm_driver
     - 0.548
     - 0.587
     - 0.588
     - 0.580
     - 0.552
     - 0.547
   * - delta_cm_main
     - 0.810
     - 0.826
     - 0.827
     - 0.822
     - 0.811
     - 0.809
   * - k_min_ghz
     - 20
     - 20
     - 20
     - 20
     - 20
     - 20

Stability, 0.1 to 20 GHz, X state (stab_x):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
   * - k_min
     - 2.01
     - 2.25
     - 2.33
     - 2.03
     - 1.83
     - 1.48
   * - delta_max
     - 0.806
     - 0.826
     - 0.826
     - 0.820
     - 0.810
     - 0.805
   * - k_chain
     - 2.04
     - 3.27
     - 3.75
     - 2.98
     - 1.83
     - 1.48
   * - k_cm_driver
     - 3.18
     - 2.25
     - 2.65
     - 2.66
     - 2.50
     - 2.77
   * - k_cm_main
     - 2.01
     - 2.30
     - 2.33
     - 2.03
     - 2.38
     - 1.85
   * - delta_chain
     - 0.796
     - 0.823
     - 0.818
     - 0.820
     - 0.801
     - 0.801
   * - delta_cm_driver
     - 0.547
     - 0.592
     - 0.592
     - 0.580
     - 0.554
     - 0.546
   * - delta_cm_main
     - 0.806
     - 0.826
     - 0.826
     - 0.816
     - 0.810
     - 0.805
   * - k_min_ghz
     - 3.72
     - 20
     - 20
     - 4.13
     - 6.07
     - 6.07

Start-up of the reference from a rail ramp and from power-down (startup, ns):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
   * - start_ramp_ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - start_wake_ns
     - 7.78
     - 5.36
     - 8.27
     - 7.05
     - 5.55
     - 7.00
   * - start_ns
     - 7.78
     - 5.36
     - 8.27
     - 7.05
     - 5.55
     - 7.00

Quiescent power (quiescent). The run at ss_hot_bcs stopped (see Misses). The
deck's measure lines also print each figure in watts, amperes and volts, which the
table leaves out:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
   * - pdc_s_mw
     - 20.95
     - 32.42
     - **stopped**
     - 20.45
     - 36.40
     - 25.68
   * - pdc_x_mw
     - 65.77
     - 103.0
     - **stopped**
     - 63.58
     - 113.1
     - 78.47
   * - iddio_s_ma
     - 0.288
     - 0.599
     - **stopped**
     - 0.327
     - 0.508
     - 0.341
   * - iddio_x_ma
     - 0.287
     - 0.595
     - **stopped**
     - 0.325
     - 0.506
     - 0.340
   * - vc_main_s_v
     - 2.00
     - 1.66
     - **stopped**
     - 2.02
     - 1.61
     - 1.66
   * - vc_main_x_v
     - 2.00
     - 1.67
     - **stopped**
     - 2.03
     - 1.61
     - 1.66

Power-down current with the clock running (pd, uA). The deck prints the total
(ipd_ua) and the vdd_io share. Its measure lines print each source's mean current
in amperes, given here as the current drawn from each rail, so a negative entry is
current that flows back into the rail:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
   * - ipd_ua
     - **-19.02**
     - 4.13
     - 1.87
     - 1.38
     - 5.08
     - 2.43
   * - ipd_io_ua
     - 1.42
     - 0.78
     - 0.93
     - 0.93
     - 0.96
     - 1.03
   * - from vdd
     - 2.66
     - 3.33
     - 2.49
     - 2.43
     - 3.69
     - 2.87
   * - from vdd_pa
     - -23.10
     - 0.01
     - -1.54
     - -1.98
     - 0.43
     - -1.47

signoff printed ipd as met at ss_cold_high, but a negative total is no power-down
current, so the entry stands in bold and is described under Misses.

Wake-up from power-down (wake_s and wake_x). vc_main is given at its peak over the
wake and at the end of fc:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
   * - wake_s wake_ns
     - 61.88
     - 71.56
     - 69.20
     - 60.82
     - 60.41
     - 58.56
   * - wake_s vc_main_peak_v
     - 2.01
     - 1.67
     - 2.01
     - 2.03
     - 1.61
     - 1.66
   * - wake_s vc_main_fc_v
     - 1.98
     - 1.67
     - 1.99
     - 2.01
     - 1.61
     - 1.66
   * - wake_x wake_ns
     - 35.44
     - 38.73
     - 39.72
     - 36.47
     - 40.68
     - 32.47
   * - wake_x vc_main_peak_v
     - 2.01
     - 1.67
     - 2.01
     - 2.03
     - 1.61
     - 1.66
   * - wake_x vc_main_fc_v
     - 1.98
     - 1.66
     - 1.99
     - 2.01
     - 1.61
     - 1.66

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

.. list-table::
   :header-rows: 1

   * - Run
     - From vdd (uA)
     - From vdd_pa (uA)
     - From vdd_io (uA)
     - vc_main (V)
     - Common-source drain (V)
     - start_ns after vdd
     - vc_main awake (V)
   * - pd, ff_hot, vdd 0
     - -0.0006
     - 8.10
     - 0.816
     - not printed
     - not printed
     - not run
     - not run
   * - io_first, ff_hot, en_pa high
     - -0.0004
     - 8.04
     - 0.816
     - 1.575
     - 1.077
     - 3.34
     - 1.700
   * - io_first, ff_hot, en_pa_b high
     - -0.0001
     - 1.57
     - 0.002
     - 1.575
     - 1.078
     - 3.34
     - 1.700
   * - io_first, ff_hot, both high
     - -0.0004
     - 8.04
     - 0.816
     - 1.575
     - 1.077
     - 3.34
     - 1.700
   * - pd, ss_cold, vdd 0
     - 0.000
     - 0.0007
     - 0.00007
     - not printed
     - not printed
     - not run
     - not run
   * - io_first, ss_cold, en_pa high
     - 0.000
     - 0.0005
     - 0.00007
     - 1.425
     - 0.941
     - 8.34
     - 1.976
   * - io_first, ss_cold, en_pa_b high
     - 0.000
     - 0.00005
     - 0.0000
     - 1.425
     - 0.941
     - 8.34
     - 1.976
   * - io_first, ss_cold, both high
     - 0.000
     - 0.0005
     - 0.00007
     - 1.425
     - 0.941
     - 8.33
     - 1.976

In every state vc_main stayed at vdd_pa, hold_g at vdd_io and vb_main within
1.3 mV of 0 while vdd was absent. The common-source drain (the sg13_lv drain under
the common gate) sat at 1.08 V at ff_hot and 0.94 V at ss_cold. The reference then
started within 3.3 ns (ff_hot) and 8.3 ns (ss_cold) of its wake, as in the startup
testbench, and vc_main settled at its awake level. pd printed ipd_ua of 8.91 uA at
ff_hot with vdd at 0. At ss_cold it printed 0.00077 uA, which signoff did not
accept as a figure in uA, so that run ends with exit 1.

Note that vc_main peaks after the sleep in every io_first run (1.846 V at ff_hot,
30 ns after the sleep, and 2.048 V at ss_cold, 45 ns after), against 1.70 V and
1.98 V awake. The common-source drain then reaches 1.27 V and 1.25 V. A scratch
copy of the startup testbench that only adds these measures gives the same 1.846 V
and 1.27 V at ff_hot 30 ns after its own sleep, so the peak belongs to the sleep
sequence and not to the missing rail.

Misses
------

- ac_x at ss_hot_bcs gives 10.48 dB against the 12 dB of gain_x. We probed the
  stage nodes at 8.5 GHz in a scratch copy of ac_x run at ss_hot and ss_hot_bcs.
  Against ss_hot the driver loses 3.8 dB and the main stage 1.1 dB, while the
  output network gains 1.7 dB and the X peak moves from about 8.3 to 8.9 GHz with
  the smaller capacitors. The driver's common source (XM1 and XM2 in gb_driver)
  leaves saturation. With best-case rppd the constant-gm reference raises its
  current (each side 11.2 mA against 9.8 mA), vb_drv rises from 0.841 to 0.879 V,
  and the cascode's gate stays at vc_drv (1.12 V, fixed by the low rail), so the
  common source keeps 0.259 V of Vds against a Vdsat of 0.317 V. Its gds rises
  from 9.3 to 13.9 mS and the gain from the driver gate to its cascode node falls
  by 2.2 dB. At ss_hot the same device is at 0.286 V against 0.300 V, so the
  locked corner is at the edge too, and at ff_hot it keeps 0.391 V against
  0.368 V.
- quiescent at ss_hot_bcs stops with "Timestep too small" on node clk at 110.9 ns,
  just after a clock edge of the kit-cell controller, so pdc_q has no figure there.
  The deck sets chgtol to 0.1 pC. A scratch copy without that option ran at
  ss_hot_bcs and gave 26.1 mW in S and 83.3 mW in X, with vc_main at 2.00 V, so
  the stop is numerical and the circuit works at this crossing.
- pd at ss_cold_high gives -19.0 uA, because vdd_pa takes back 23.1 uA on average
  between 130 and 180 ns. A scratch copy of pd that runs to 400 ns shows vc_main
  at 1.746 V at 130 ns and 1.575 V at 180 ns. The charge on vc_main, which sat at
  2.0 V awake, is still running back into vdd_pa through the hold switch (an
  sg13_hv nmos of 10 um) during the averaging window. Between 350 and 400 ns the
  same run gives 2.70 uA from vdd, 0.10 uA from vdd_io and -0.05 uA from vdd_pa,
  about 2.75 uA in all. The smaller negative vdd_pa currents at ss_hot_bcs,
  ss_cold_bcs and ff_cold_wcs are the same tail, so pd's window does not read a
  settled current at the slow and cold crossings.
- pd at ss_cold with vdd at 0 ends with exit 1 only because signoff reads
  0.00077 uA as a figure printed without its prefix. Its figures are in the table
  above.

What was not run
----------------

- comp_s, comp_x, chain and omn, which are not the shortest testbench of any block,
  and the controller's logic testbench.
- The remaining combinations of the ranges, such as ss at high supply and 85 C,
  ff at low supply and -40 C, and tt at either temperature.
- Mismatch samples. Every run here is the nominal sample.
- An extracted netlist, because no layout is drawn yet.
