Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked each case by hand from the kit's process figures, model files and Liberty
data. A second reading of the plan later added three cases (W1 to W3). The first
chain was then read as at a design review, with studies of the main stage alone
(R12 to R19), and two reviews of the revised plan followed (P1 to P6 for a pumped
common-gate bias, V1 to V4 for the bias from vdd_io). C1 came from the chain at
the corners, C2 to C4 from the extracted core, and D1 to D12 and E1 to E5 from the review of the
drawn core and of the plan's revisions after it. The table keeps every fault that held, its severity, the fix and the
bench, row or test that covers it. Severity is *blocking* where a row of the specification fails without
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
       that 2 mm passes only a third of its current at 8.5 GHz, and the stage
       was later resized around a common gate biased from vdd_io (R12, R13).
       Both rows are still open.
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
       X gain with 4 dB held for ss_hot. The chain later showed 0.6 of the tt
       current at ss_cold and the bias mirrors out of saturation at ss, and
       held only 0.3 dB over the row there. The reference devices were
       shortened to 0.33 um, the mirrors widened and the driver widened at
       the same current, which leaves at least 2.4 dB over the row at every
       corner.
     - ac_s and ac_x at every corner (gain_s, gain_x), startup (startup)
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
       comp benches run one short transient a level. The drawn core is
       simulated from Magic's extraction with the fingers of each device
       merged into one device of M copies (with one device a finger, ac_x and
       its samples took 3.7 minutes against 0.4).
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
       the bias network in place. The main stage's common-mode two-port still
       fell below 1 near 7.2 GHz at the fast corners, until each common gate
       took vc_main through about 470 ohm with 5 pF between the two gates, and
       half of the vdd decoupling returned through 3 ohm. Least K is now 1.54
       (stab_x at ff_cold).
     - stab_s, stab_x (k_s, k_x)
   * - W3
     - With 5 ns to settle and an 8 ns bias time constant, compression and PAE
       were read before the gate bias had recovered from the drive.
     - margin
     - Each comp bench is one transient after a single wake. Level 1 is read
       100 ns after en, and every later level is held 18 ns (about two and a
       half bias time constants) before its 2 ns window, because 40 ns put
       comp_x over 10 CPU minutes. The post step fails any level whose window
       differs from the 2 ns before it by more than 0.05 dB or 1 % of the
       main current, so a level read before the bias has settled is an error,
       not a figure.
     - comp_s, comp_x (op1db_x, pae_s)
   * - R12
     - sg13_hv at 0.45 um peaks at fT 14 GHz at tt and 11 GHz at ss_hot. Over
       widths, bias and loads, with ideal drive and a tuned load, the stage
       alone reaches at most 5.5 dBm OP1dB at tt and 3.8 dBm at ss_hot at the
       50 ohm port, even with its common gate at 2.4 V.
     - blocking
     - None on this stage. op1db_x carries out_of_reach with its three recorded
       attempts and stays printed. The X state is biased class A for the best
       figure the stage allows.
     - comp_x at every corner (op1db_x, printed), attempt record for op1db_x
   * - R13
     - Under a 1.5 V gate the sg13_hv common gate needs 1.12 V of Vgs, so the
       sg13_lv drain rests at 0.37 V and falls to 0.17 V at -22 dBm input. The
       main stage compresses at its cascode node, not in the driver.
     - blocking
     - vc_main comes from vdd_io through a replica of the common gate. The main
       stage is 2 x 300 um under 2 x 600 um, class AB in S and class A in X,
       with the drain load about 125 ohm differential in S.
     - comp_s at every corner (pae_s), device peaks of comp_s and comp_x,
       quiescent (vc_main), wake_s and wake_x, pd (vdd_io asleep)
   * - R14
     - The driver drains rest at 1.16 V, so drain to bulk reached 1.58 V at
       -16 dBm input and 2.41 V at saturation in comp_x. No bench printed it,
       and each level began with spikes to 3.75 V from a non-DC state.
     - margin
     - comp_s and comp_x run one transient after a single wake and print the
       peak across every sg13_lv and sg13_hv terminal pair over each measured
       window. The peaks up to compression are goals (1.5 V and 3.6 V).
       signoff's goals check cannot read bench figures, so they stand in the
       open items and CI prints each run's peaks.
     - comp_s, comp_x at every corner (goals on the peaks)
   * - R15
     - C2 of 97 fF in series with a 2 x 1000 um stack moves the shunt
       capacitance by only 28 to 40 fF, and the off branch takes about 5 % of
       the X-band output power.
     - blocking
     - C2's switched part is at least 0.3 pF and several times the stack's off
       capacitance, the stack is sized for a branch Q above 20, and the output
       network was solved again.
     - core row s2_step on the extracted core alone (at least 0.3 pF at every
       corner), omn (efficiency in each state), comp_s (pae_s)
   * - R16
     - The main stage ran 25 % below its replica, whose finger, source
       degeneration and drain voltage all differed from the stage's.
     - margin
     - Replica fingers equal to the stage's, source degeneration scaled to the
       src_main wires, drain voltage matched.
     - quiescent (pdc_q), main-stage current printed by comp_s and comp_x
   * - R17
     - The kit's bondpad subcircuit is empty, so the RF pads added no
       capacitance. 87 fF each raised gain_x by 0.37 dB and cut bw_x from 1.56
       to 1.50 GHz.
     - margin
     - Each RF pad carries 87 fF as a kit parasitic capacitor in gb_pa.
     - ac_s, ac_x (bw_x at the fast corners), omn
   * - R18
     - The whole run took 3282 s on eight cores. startup ran the whole chain
       with the kit-cell controller for 1.6 us, and quiescent ran 280 ns with
       it for 17 runs.
     - blocking
     - startup runs the controller as RTL, quiescent is shortened and every
       bench keeps a CPU budget.
     - CI run time, bench times in the README
   * - R19
     - Smaller findings: omn varied only the trap wire; least K at tt came
       from the driver's common-mode two-port, not the main stage's; the wake
       benches raised en mid-cycle, which hid about 3 ns; S1's channel-bias
       resistors load the inner turn in S.
     - margin
     - omn varies both the trap capacitor and its wire. stab prints each
       two-port's K and \|delta\|. en rises just after a clock edge. S1's
       bias resistors are inside the network that omn solves.
     - omn, stab_s, stab_x, wake_s, wake_x
   * - P1
     - .ac and the Z matrix start from a DC operating point in which a
       clocked pump is idle, so every AC bench would see a common-source drain
       of 0.23 V at tt and 0.035 V at ss_hot, a state the chip never has.
     - blocking
     - vc_main is a DC level from vdd_io. There is no pump.
     - ac_s, ac_x, stab_s, stab_x at every corner, quiescent (vc_main)
   * - P2
     - A replica at the S-state density leaves vc_main near vdd_pa in S
       (1.47 V at tt), and the class AB peaks then starve the common source.
     - blocking
     - The replica runs near threshold on a fixed stack, so vc_main is the
       same in both bands.
     - comp_s (pae_s, peaks), quiescent (vc_main in each state)
   * - P3
     - A lift added after fc arrives 30 to 48 ns late, and a repeated fc on a
       band change would pull vc_main down again.
     - margin
     - The vdd_io feed brings vc_main to its level inside fc and the replica
       diode stops it.
     - wake_s, wake_x (wake rows, vc_main peak and value at the end of fc),
       chain
   * - P4
     - The bench table summed to 258 CPU minutes before any extraction, and a
       short transient per comp level restarts from a non-DC state.
     - blocking
     - One transient a comp bench, quiescent at tt only with its samples, pd at
       ff_hot only, about 205 CPU minutes in all.
     - CI run time, bench times in the README
   * - P5
     - A two-phase pump's ripple sits at 200 MHz, which a spur check at
       100 MHz offsets would miss.
     - margin
     - No clock reaches the RF path, because there is no pump.
     - nothing needed
   * - P6
     - A lift rectified from the drains is referred to vdd_pa and grows with
       the swing. The best case gave 19.2 % PAE at tt, 13.6 % at ss_hot and
       1.61 V across the sg13_lv drain at ff_cold.
     - blocking
     - A DC level from vdd_io that is high at ss_hot and low at ff_cold.
     - comp_s at every corner (pae_s, peaks)
   * - V1
     - A replica at the stage's density gives its highest level when hot,
       where the sg13_hv threshold is lowest, so an off common source's drain
       reached 1.40 to 1.49 V at ss_hot and ff_hot.
     - blocking
     - A replica near threshold (about 1 uA/um) on a stack of about 0.95 V
       keeps vc_main minus the threshold constant over the corners.
     - device peaks of comp_s and comp_x at every corner, quiescent (vc_main)
   * - V2
     - Charging the common-gate pair from vss to its level from 0.15 mA takes
       29 ns, and a timed pull-up sized for ss_hot drives vc_main toward
       vdd_io at ff_cold.
     - blocking
     - vc_main rests at vdd_pa while asleep, so the wake step is 0.15 to
       0.5 V, fed by a 0.4 mA sg13_hv source whose excess the replica diode
       takes. There is no timed pulse.
     - wake_s, wake_x at every corner (vc_main peak and value at the end of fc)
   * - V3
     - With vdd_io and vdd_pa up and vdd at 0, a level shifter's latch takes a
       state set by mismatch, and a released clamp lets vc_main charge with no
       level to stop it.
     - hidden
     - The switch that holds vc_main at vdd_pa is on by default and released
       only by an active enable from the vdd side, and the vdd_io feed is off
       unless enabled.
     - make crossings: io_first from each latch state and pd with vdd at 0
       (the crossing corners note), startup
   * - V4
     - The CI sum left out the planted faults and gb_core's own configuration,
       27 minutes on eight cores before the extracted core.
     - margin
     - Faults are aimed at short benches and the sum holds them (about 225 CPU
       minutes). The layout fault reruns only gb_core's LVS.
     - CI run time
   * - C1
     - With the driver widened for gain at ss, the chip's ground resonates
       on four vss wires near 6.7 GHz and K of the chain two-port in X falls
       to 0.87 at ff_cold.
     - blocking
     - Eight vss wires, which move the resonance up and damp it (K 1.36).
     - stab_x at every corner (k_x)
   * - C2
     - The kit's MOS model takes the gate resistance of an ng-finger device
       from its whole width, so the schematic's main stage carried tens of
       ohms of gate resistance that its drawn fingers do not have. On the
       extracted core K of the X chain fell to 0.69 at ff_cold near 6.8 GHz.
     - blocking
     - C9 removed and R3, R4 (48 ohm) take each common gate to the
       decoupled vc_main in both modes (K 1.24 at ff_cold). The merged
       extraction keeps M copies of one finger, which match the netlist of
       one device a finger. S-band PAE fell, and the row stays open.
     - stab_x at every corner (k_x), comp_s (pae_s)
   * - C3
     - The drawn drains, gates and switch stack added capacitance: the S-state
       drain load moved from 124 + j16 to 116 - j45 ohm at tt, gain_s fell
       from 19.7 to 16.7 dB, and S2's step at the output pin fell from 427 to
       282 fF.
     - blocking
     - C1 14.7 um, C8 6 um, S2's C2 22.8 um and its fixed C1 16.7 um (step
       329 to 433 fF over the corners).
     - ac_s, ac_x at every corner, core row s2_step
   * - C4
     - Benches probed inner nets by their schematic names, which the extracted
       netlist lacks, so comp_s and comp_x stopped.
     - hidden
     - The drawn cells label the probed nets and the core names its instances
       as the schematic does, so they extract as xmain_xp and so on, and the
       probes use those names.
     - comp_s, comp_x at every corner

   * - D1
     - The 48 ohm from each common gate to vc_main that holds K of the X chain
       at ff_cold lets the gates follow the drains at 3 GHz: comp_s at tt
       compresses softly from -16 dBm input and pae_s falls to 8.8 %.
     - blocking
     - Damping by band: a switch S3 ties the two common gates in S and is open
       in X. Not built yet, so pae_s stays open.
     - still open (signoff/pending: pae_s); comp_s at every corner, stab_x at
       ff_cold once S3 is built
   * - D2
     - In S the driver and bias draw about 18 mW at rest against the main
       stage's 14 mW, and the S gain spreads from 13.0 to 22.2 dB over the
       corners, so ff_hot has the worst PAE (6.3 %).
     - blocking
     - A PAE budget by rail, block and corner against the allowance of E2
       before any current moves, S3 for the 1-dB point, the overhead cut where
       the budget shows it. Not done yet.
     - still open (signoff/pending: pae_s); comp_s and ac_s at every corner
   * - D3
     - Compression was taken against a first level that read 0.16 dB (tt) and
       0.39 dB (ss_hot) below ac_s, because the bias had not settled after the
       wake, and the settling check could not see 0.02 dB per 2 ns.
     - margin
     - The comp benches start from the operating point with static controls,
       compare their first level with an AC line of the same deck (within
       0.05 dB, printed as first_vs_ac_db), set the tone so that the
       trapezoidal step shows the circuit f0, and fail a level that drifts by
       more than 0.01 dB or 0.25 % of its main current per 2 ns over 8 ns.
       op1db_s at tt fell from 6.03 to 5.41 dBm and pae_s from 8.78 to 7.97 %.
     - comp_s and comp_x at every corner (first_vs_ac_db, gain_drift_db),
       tests/test_post.py
   * - D4
     - The wake benches read their final gain over the last 20 ns of a 180 ns
       record under Gear, while the S envelope still rises 0.04 dB across it:
       wake_s reads about 4 ns optimistic at ss_hot.
     - margin
     - Trapezoidal rule, a record 200 ns or more past en and a final window
       that must be still. Not done yet.
     - still open (the wake benches with a settled final window, in
       signoff/pending); wake_s and wake_x at every corner
   * - D5
     - wake_s starts 0.25 ns after the reset synchroniser releases, so it never
       starts from a settled X state.
     - margin
     - en and band move five switch time constants or more after reset
       release, and the bench prints xband before the edge. Not done yet.
     - still open (signoff/pending); wake_s at every corner
   * - D6
     - A band change while asleep leaves 42.6 uA flowing at ff_hot 55 to
       105 ns after the change, because S2's channel nodes charge through
       7.8 kohm into 2 to 3 pF (16 to 23 ns).
     - hidden
     - Switch time constants of 10 ns or less, and a pd case that changes band
       while asleep with its window 100 ns after the change. Not done yet.
     - still open (signoff/pending); pd at ff_hot, both cases
   * - D7
     - With the schematic, bw_x reads 0 at every corner and k_s -3.35 at
       ff_cold, because an ng-finger instance of the kit's sg13_hv model does
       not divide its gate resistance among its fingers.
     - margin
     - The core's schematic draws its devices as the layout does (one finger
       an instance, with m). Not done yet.
     - still open (signoff/pending); ac_x, ac_s, stab_s and stab_x at tt with
       --schematic
   * - D8
     - The merged extraction instantiates each half as M copies of one finger,
       which share one mismatch draw sized for one finger, so each half's
       sigma is about 7.7 times the chip's.
     - margin
     - None in CI time. The README and the datasheet say that the mismatch
       spread is pessimistic.
     - gain_x_mismatch and pdc_q_mismatch, read as bounds
   * - D9
     - The locked out_of_reach entries were prose, and signoff reads them as
       paths of record files.
     - blocking
     - The lock names doc/attempts/op1db_x/\*.rst, and each attempt has a
       record file of its own (also for pae_s).
     - the spec check, which marks op1db_x unmet and recorded out of reach
   * - D10
     - The device-peak goals named bench figures, which the goals check never
       measures.
     - hidden
     - The peaks are the configuration's own rows lv_peak_s, hv_peak_s,
       lv_peak_x and hv_peak_x (1.5 V for sg13_lv, 3.6 V for sg13_hv). The
       driver's drain to bulk at X compression read 1.52 V at ss_cold and
       ff_cold, so the interstage centre tap is fed through 6.3 ohm in place of
       4.5 ohm (1.47 V at worst).
     - comp_s and comp_x at every corner (the four rows)
   * - D11
     - The sign-off starts runs in the order of the locked rows, so the chain's
       runs started after about ten minutes and ended the run.
     - margin
     - The locked rows stand longest bench first.
     - the CI run's time
   * - D12
     - Every crossing run predates the drawn core and its retune.
     - margin
     - make crossings again on the final design, with the extracted core. Not
       done yet.
     - still open (signoff/pending); the crossing record
   * - E1
     - AC-coupled S3 capacitors of 10 pF or more would raise vc_main's
       capacitance from about 7 to 27 pF, take the wake step at ss_cold to
       59 ns, and dump charge into vc_main at every band change.
     - blocking
     - S3 sits directly between the gates, with no coupling capacitors, its
       gate switched between 0 V and vdd_io. Not built yet.
     - still open (S3, signoff/pending); wake_s, wake_x at every corner, the
       crossing record
   * - E2
     - At the undamped stage's efficiency, 15 % allows driver, bias and vdd_io
       at most 2.1 times (Pout - Pin), and an overdrive bias loses 1 to 2.3 dB
       of main gm at ss_hot.
     - blocking
     - Constant gm stays, the budget table is written first, S3 raises the
       1-dB point, and a corner that cannot meet the allowance is recorded.
       Not done yet.
     - still open (signoff/pending: pae_s); comp_s and ac_s at every corner,
       the attempt records for pae_s
   * - E3
     - S3's on resistance needs 0.4 to 0.5 mm to hold the gates at AC ground,
       while its off capacitance cuts the X-state damping at 16 GHz from 48 to
       33 ohm at 0.5 mm.
     - margin
     - On resistance and off capacitance targets first, a large gate resistor,
       and stab_x and comp_s on a scratch extraction before drawing. Not done
       yet.
     - still open (S3, signoff/pending); stab_x at every corner, comp_s
   * - E4
     - Longer wake records, the model and the flow would take CI past its aim.
     - margin
     - The model bench stays within about 8 CPU minutes, the flow within 10,
       the second circuit fault is aimed at a short bench, and the whole run
       stays under about 180 CPU minutes.
     - the CI run's time
   * - E5
     - Wired to S1's signals, S3 would close in X and open in S, which gives
       back the undamped X core and keeps pae_s low.
     - blocking
     - S3 has drivers of its own, closed in S. Not built yet.
     - still open (S3, signoff/pending); stab_x at ff_cold, comp_s at tt

The reviewers found sound: quiescent power (58 mW in S, 77 mW in X), the PAE
arithmetic, the wake-up sum, S1's on-resistance and its off-state bias under full
swing, the sg13_hv drain peaks, the driver's intermediate node, a DC path for every
node, the leakage of the large devices and the output network with ideal switches.
