Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked each case by hand from the kit's process figures, model files and Liberty
data. A second reading of the plan later added three cases (W1 to W3). The table
keeps every fault that held, its severity, the fix and the bench, row or test that
covers it. Severity is *blocking* where a row of the specification fails without
the fix, *margin* where a row keeps passing but loses margin or a figure is
misread, and *hidden* where a fault would escape the benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sg13_hv common gate sits at vdd_pa, so the sg13_lv device keeps at
       most 1.35 V of gate drive and a 600 um cascode saturates near 8.4 dBm
       at ss_hot, short of 9 dBm.
     - blocking
     - Knee line in the budget (45 uA/um peak at ss). Common gate sized
       2 x 2 mm / 0.45 um, its drain capacitance counted in C1. Load lines
       about 50 ohm (X) and 40 ohm (S) differential. The chain then showed
       that 2 mm passes only a third of its current at 8.5 GHz, so the common
       gate is 600 um at about 19 mA a side. Both rows are still open.
     - comp_x and comp_s at every corner (op1db_x, pae_s)
   * - R2
     - With a 1.5 V gate the S2 stack is about 6 ohm. Moving C2 by 1.8 to
       3.5 pF through it takes 24 to 38 % of the S-band power (PAE about 11 %).
     - blocking
     - The inner turn does most of the retuning, as in the reference design.
       S2 switches only a few tenths of a pF, so its branch Q stays above 20.
       The network was solved with both switches in it before sizing.
     - omn (eff_s_pct, eff_x_pct), comp_s (pae_s)
   * - R3
     - With S1 closed the inner turn is a shorted turn. At k 0.5 to the
       primary the X-state efficiency falls from 71 % to 46 %.
     - blocking
     - gb_xfmr_out is three coupled windings with the inner turn at k 0.3 or
       less (the reference design keeps a 40 um gap for this).
     - omn (eff_x_pct), ac_x (gain_x), comp_x (op1db_x)
   * - R4
     - A k 0.7, Q 10 pair loses at least 1.24 dB, and an rppd reference loses
       about 2 dB of gm per stage at ss_hot, 5 dB in all against 3 dB held.
     - blocking
     - Constant-gm reference (rppd and a 1:4 pair) with a start-up circuit and
       its own row. Transformer losses budgeted at 1.3 dB each, 19 dB typical
       X gain with 4 dB held for ss_hot.
     - ac_x at ss_hot (gain_x), startup (startup)
   * - R5
     - Below 8.5 GHz a trap is a capacitor. With the centre-tap or source wire
       it resonates at 4 to 5 GHz, so ct_pa and src_main see 13 to 25 ohm at
       the second harmonic of S band, 0.6 to 1.2 V of ripple.
     - margin
     - Damped cap_cmim of about 30 pF from ct_pa to src_main in gb_main. The
       common-mode loop is held to 3 ohm or less from 2.5 to 18 GHz.
     - omn (zcm_ohm), comp_s (pae_s)
   * - R6
     - Trap inductors returning through the vss wires resonate near 6.2 GHz
       and show 12 to 15 ohm at 8.5 GHz, and couple ct_pa to src_main.
     - margin
     - Every trap has its own pad and bond-wire pair (0.25 nH) to package
       ground, C retuned to about 1.4 pF, 3 ohm or less with 10 % on C and L.
     - omn (ztrap_ohm), ac_x (gain_x)
   * - R7
     - The src_main wire beside the capacitive trap gives the pair a
       common-mode input near -355 ohm at 5 GHz. K between rfin and rfout,
       behind baluns, never sees it.
     - hidden
     - stab_s and stab_x also take the common-mode two-ports of the driver and
       the main stage from mixed-mode four-ports and print the worst K and
       \|delta\| of the three. Every common-mode node has damping.
     - stab_s, stab_x at every corner (k_s, delta_s, k_x, delta_x)
   * - R8
     - A clock gate enabled by the registered en alone closes on the edge that
       sees en fall, so the controller never leaves the awake state and the
       sleeping chip draws 58 to 77 mW. A one-cycle en leaves fc stuck high.
     - blocking
     - The gate's enable is the registered en or any state other than asleep.
       The chain bench wakes, sleeps and wakes again and prints the sleep
       current.
     - controller testbench (burst end, one-cycle en, en falling during fc),
       chain (function), pd (ipd)
   * - R9
     - Two input registers and the clock gate switching at 100 MHz in power-down
       draw 6.8 to 8.1 uA at ff_hot, which with the other shares reaches the
       20 uA limit.
     - blocking
     - Asleep, only the en register and the clock gate see the clock. band
       reaches gb_swdrv without a register. Controller budgeted at 8 uA.
     - pd at ff_hot (ipd), with the controller as kit cells
   * - R10
     - A vdd_pa-side pull-up whose gate only reaches vdd leaks about 10 uA/um
       at 85 C, and an nmos fc bypass on vc_main passes only about 0.6 V.
     - blocking
     - Every control of a vdd_pa-side device comes through a level shifter in
       gb_swdrv.
     - pd at ff_hot (ipd), wake_s and wake_x
   * - R11
     - One device a finger in the extracted core and long compression
       transients put the whole run at 200 to 360 CPU minutes.
     - blocking
     - Each bench's length, step and device count are set in the plan. The
       comp benches run one short transient a level, and the extracted core
       may be signed off with parallel fingers merged.
     - CI run time, and each bench's CPU time in the README
   * - W1
     - The sequencer may raise band and en on the same edge. S1's channel then
       discharges through its bias resistor while the chain wakes, and with a
       100 ns time constant the X gain is far from final at 100 ns.
     - blocking
     - The gate and channel time constants of S1 and S2 are held to 10 ns or
       less, and both wake benches change band together with en, starting from
       the other band settled.
     - wake_s, wake_x at every corner (wake_s, wake_x rows)
   * - W2
     - Below 8.5 GHz a trap beside a source wire is capacitive, which makes
       the common-mode gate input resistance of each pair negative. A
       common-mode two-port taken at the bare devices then cannot reach K 1.
     - blocking
     - The gate windings' centre taps return to AC ground through a damping
       resistor in series with the decoupling capacitor in gb_bias, and the
       interstage centre tap has an RC damper of its own. The common-mode
       two-ports are taken at the gate and drain nodes with the windings and
       the bias network in place. K holds at tt and the slow corners, but at
       ff_hot and ff_cold the main stage's common-mode two-port is still below
       1 near 7.2 GHz, and that stays open.
     - stab_s, stab_x (k_s, k_x)
   * - W3
     - With 5 ns to settle and an 8 ns bias time constant, compression and PAE
       were read before the gate bias had recovered from the drive.
     - margin
     - Every level that can compress is held for 40 ns (five bias time
       constants) before its 2 ns window.
     - comp_s, comp_x (op1db_x, pae_s)

The reviewers found sound: quiescent power (58 mW in S, 77 mW in X), the PAE
arithmetic, the wake-up sum, S1's on-resistance and its off-state bias under full
swing, the sg13_hv drain peaks, the driver's intermediate node, a DC path for every
node, the leakage of the large devices and the output network with ideal switches.
