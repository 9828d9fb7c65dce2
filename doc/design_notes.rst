Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was
kept. Figures name the simulation that gave them.

Bias network
------------

- A plain diode-connected replica set the main-stage current about 8 % off. At
  0.13 um the replica's drain sits at its own Vgs while the real device sees about
  0.42 V, and channel-length modulation and DIBL separate the two. The replicas now
  carry a copy of the cascode, with a level-shift resistor that keeps it saturated.
- Replica fingers of 3 um against 5 um in the stage gave a 12 % current error from
  the sg13_lv narrow-width effect. Replica and stage fingers must have the same
  width.
- A series sg13_hv pmos switch in the fast-charge source dropped 0.5 V and left the
  target 8 % low, and an nmos pass gate at 0.55 V barely conducted. The fast source
  now has a diode of its own and is gated through its cascode.
- The sg13_hv mirror gate took 20 ns to settle because a 50 uA diode drove a large
  pmos gate area. The mirrors use 5 um / 0.4 um fingers and 100 uA diodes.
- Switching the fast-charge sinks kicked the shared sink diode by 40 mV and left a
  2 % undershoot after fc. The fast sinks have a diode of their own (nsink_fast).
- If the fast sinks stop before the link to the pin opens, the fast source dumps
  charge into the pin. The link is driven locally from fc, and the fast currents
  from fc_pa, which lags through the level shifter by at least 0.5 ns.
- The fast and slow targets differed by 4 % because their sink switches were gated
  at 1.5 V and 1.2 V. Both are gated at the vdd_pa level.
- A 10 um sg13_hv sink switch left its sg13_lv sink at 0.27 V (current 9 % low).
  The switch was widened and the sinks lengthened to 1 um.
- A stack of one sg13_lv diode and an rppd resistor under the vc_main replica
  moved from 0.85 V at ss_cold to 1.23 V at ff_hot (DC runs of gb_bias with
  gb_main at each corner), because the reference current it carries grows 2.6 times
  from ss_cold to ff_hot and the resistor turns that into volts. The stack is now
  two sg13_lv diodes, whose drop under that current barely moves with temperature.
  It sits at 0.92 to 1.04 V, and the rest of the spread follows the sg13_lv
  threshold (high at ss, low at ff).
- The vdd_io mirror at 1:8 from a 50 uA sink gave 0.49 mA instead of 0.4 mA,
  because its output stands about 0.5 V further from its source than the diode.
  The output has 13 fingers.
- With the main current set by band, a fast-charge copy at twice the replica
  brought vb_main to only 0.60 V of its 0.75 V at the end of fc in X, and wake_x
  took 89.1 ns at tt (signoff sim wake_x). The charge current runs through the
  level-shift resistor, whose value the S state had raised. With four times the
  replica and a quarter of the resistor, vb_main came within 12 mV of its level
  when fc ended (scratch copy of wake_x at tt) and wake_x took 45.6 ns, but wake_s
  still took 75.6 ns, because the larger S shift left the fast source about 0.1 mA
  of charge current. The fast level-shift current is now eight times the replica's
  through an eighth of the resistor, and wake_s takes 56.2 ns at tt.
- With vdd held at 0 and vdd_pa and vdd_io up, every level shifter in gb_swdrv
  settled with both latch nodes high, so en_pa and en_pa_b were both at vdd_pa
  and the vdd_pa-side mirrors were left unclamped. Their leakage lifted vb_main to
  0.18 V, and the main stage drew 96 uA from vdd_pa at ff_hot (scratch copy of pd
  with vdd at 0). hold_g, which is high unless bias_en is driven from vdd, now
  also clamps vb_main and vb_drv to vss, and the same run gives 5.7 uA from vdd_pa
  and 0.8 uA from vdd_io, with vc_main at vdd_pa.
- At ss_hot and ss_cold, wake_s had not settled when the bench ended at 180 ns
  (signoff sim wake_s at both corners). vb_main ended fc in S at 0.48 V and 0.42 V
  against levels of 0.53 V and 0.57 V (scratch copies of wake_s without the tone).
  The sink diodes nsink and nsink_fast each charged about 2 pF of sink gates from
  50 uA, so the fast current started about 13 ns into fc, and the S fast copy then
  had only four times the replica current (about 0.15 mA at ss_cold) for about
  7 pF on vb_main. The slow loop cannot finish the charge after fc, because its
  charge current drops across RLSM (about 9 kohm) and MHSM has only about 0.2 V
  left at ss_hot, which gives a time constant near 60 ns. The sink
  diodes now carry 100 uA and 200 uA at the same 12.5 uA a finger, and the fast
  copy is eight times the replica with sixteen times the level-shift current
  through a sixteenth of the resistor. vb_main now ends fc within 1 % of its level
  in both states at every corner (scratch copies of wake_s and wake_x without the
  tone), and the wake figures are in the table below.
- Two other fixes for the same case were tried and dropped. A fast source from
  vdd_io brought vb_main to 0.571 V at the end of fc at ss_hot, 34 mV above the
  slow loop's level, because the fast pmos then stands about 1.9 V from its source
  against its diode's 0.8 V, and at 0.4 um that adds about 20 % current. The slow
  loop took 80 ns to pull it back. A level-shift resistor 22 % shorter in both
  paths helped at ss_hot but left the replica cascode with 50 mV across it at
  ss_cold (same scratch copies).
- vc_main runs about 55 mV above the plan at the slow corners (table below),
  because the two sg13_lv diodes in the stack follow the sg13_lv threshold. An off
  common source's drain still stays under the 1.5 V limit: 1.18 V at ff_hot and
  1.37 V at ss_cold, or 1.40 V with the drains held at 3.0 V (DC runs of gb_main
  alone with its inputs at 0 and vc_main at each corner's level). The stack was
  kept.
- The vdd_io current follows the constant-gm reference, from 0.25 mA at ss_cold
  to 0.66 mA at ff_hot. An rppd sink in place of MNKI, which sets the current by
  vdd_io instead, still gave a ratio of 1.9 between those corners (scratch copies
  of wake_s at ss_cold and ff_hot), so the mirror still takes its current from
  nsink.

With the fast copy at eight times the replica, the wake benches give the figures
below (signoff sim wake_s and wake_x, one run a corner). The fc-end columns are
vc_main when fc ends, the level is vc_main at the end of the wake_s run, and the
vdd_io column is the awake current from the scratch copies. The printed peak of
vc_main sits up to 3 mV above its level, which is the tone's ripple on the node.
Averaged over 1 ns, vc_main comes within 1 mV of its level and never passes it.

=======  ===========  ===========  =============  =============  =========  ===========
Corner   wake_s (ns)  wake_x (ns)  fc end, S (V)  fc end, X (V)  Level (V)  vdd_io (mA)
=======  ===========  ===========  =============  =============  =========  ===========
tt       51.8         36.2         1.811          1.810          1.818      0.42
ss_hot   48.6         43.5         1.883          1.873          1.925      0.40
ss_cold  54.1         38.7         1.912          1.907          1.978      0.25
ff_hot   37.3         38.4         1.699          1.698          1.700      0.66
ff_cold  52.9         31.3         1.716          1.716          1.716      0.43
=======  ===========  ===========  =============  =============  =========  ===========

pd gives 5.1 uA at ff_hot (signoff sim pd), and the startup bench 6.3 ns at tt
(signoff sim startup). With vdd held at 0 and vdd_pa and vdd_io up, the scratch
copy of pd at ff_hot gives vc_main at vdd_pa, 0.82 uA from vdd_io and 8.1 uA from
vdd_pa, against 5.7 uA from vdd_pa before the fast copy was doubled.

- At the crossing of ss MOS, -40 C and high supply, pd read -21.4 uA (make crossings),
  because vc_main, at 2.0 V awake, was still running back into vdd_pa during the
  averaging window. The hold switch's gate rose through about 270 kohm of rhigh. The
  pull-up is now about 68 kohm (50 uA from vdd_io while awake) with a release switch of
  4 um, and the same run gives 2.75 uA. vc_main still peaks at 1.84 V (ff_hot) and
  2.06 V (ss_cold) just after the sleep, because the vdd_io feed's mirror turns off
  more slowly than the stack under vc_main, and the common-source drain then reaches
  1.22 V (io_first in make crossings).

RF chain
--------

- The 2 x 2 mm / 0.45 um sg13_hv common gate passes only 0.33 of the common-source
  current at 8.5 GHz and 0.79 at 3 GHz at 15 mA (an AC run of the cascode pair at
  tt), because its source capacitance is large against its gm at that current
  density. This is the main reason the first cut misses the compression and PAE
  rows.
- A k 0.7, Q 10 input balun cannot match both bands. The best common return loss
  was 3.8 dB, so the first cut matches X, as the reference design does (J. Ko and
  S. Nam, "A Two-Stage S-/X-Band CMOS Power Amplifier for High-Resolution Radar
  Transceivers", Section II-B), and S loses about 7 dB of gain.
- A single interstage resonance left one band far off, and tuning it for X power
  made the S gain negative. A capacitor across the driver outputs double-tunes the
  interstage primary, with modes near 3.2 and 8.5 GHz.
- The main stage's input conductance is negative near 3 GHz (-3.8 mS a side), which
  gave a 30 dB peak at 3.1 GHz in the X state. A 200 ohm rppd across the gates
  damps it at some cost in gain.
- With the inner turn held to k 0.3 or less, it cannot raise the S-state load
  resistance much. A small inner turn also resonated with S1's DC blocks, which cost
  X-band efficiency.
- ngspice does not define pi in subcircuit parameter expressions, so the passive
  models use numeric constants.
- The X-state response peaked near 3.2 GHz at about 21 dB, 9 dB above the 8.5 GHz
  gain, because the X-state output network presented a higher drain load at 3 GHz
  than at 8.5 GHz, and bw_x came out as zero. The balun, interstage and output
  network were retuned together on the whole chain with each band centre held near
  its own state's peak, and the common gate was narrowed to 800 um.
- Once the stage's fingers matched the replica's (5 um sg13_lv), the driver current
  in S fell and the S gain sagged. The S-state sink of the driver replica was raised.
- The main stage's gate common mode was lightly damped through the bias output
  alone, and its common-mode two-port had K of 0.84 near 6.7 GHz (stab_x at tt).
  Raising the damping resistor of the 30 pF bypass to 8 ohm reached K 1.09 but cost
  the 3 ohm common-mode loop budget. An RC damper at the interstage secondary centre
  tap (20 ohm feed, 2.4 pF with 10 ohm to vss) gave K 1.36 and was kept.
- The first chain compressed at -5.4 dBm output at X (comp_x at tt). A transient at
  -6 dBm showed the driver drains swinging from 0.09 V to 2.46 V into the interstage
  primary, far past the 1.5 V allowed across sg13_lv terminals, while the main drains
  swung only 0.3 V a side.
- At 8.5 GHz the capacitance of the common-gate node takes most of the signal
  current: a probe of the common-gate currents showed 800 um passing 37 % to the
  drain and 400 um about 65 %. A 400 um common gate has a knee of about 20 mA at tt,
  which sat at the quiescent current and compressed the S band first, so 600 um was
  kept with the main current raised to about 19 mA a side.
- The driver gate network is high-Q, and at +6 dBm the driver gates passed 2 V. A
  400 ohm rppd across the gates holds them to 1.42 V at some cost in gain.
- The driver drains still exceed 1.5 V in X at the top comp level (2.45 V drain to
  bulk), because the interstage shows the driver about 317 ohm and passes only 0.2
  of its drain voltage to the main gates. An interstage search that stepped the
  voltage up at X moved the X-state peak to 2.9 GHz and was not kept.
- Widening the common gate back to 600 um brought stab_s to K 0.90 through the main
  stage's gate common mode at 6.8 GHz. The damper at the interstage centre tap went
  from 10 ohm to 5 ohm (K 1.60).
- The main stage was resized to 2 x 300 um / 0.13 um under 2 x 600 um / 0.45 um for
  class AB in S. Figures marked scratch below come from copies of the signoff decks
  with vc_main and vb_main driven from DC sources (1.82 V at tt, 1.77 V at ff_cold,
  1.87 V at ss_hot, and about 3.5 mA or 20 mA a side), because gb_bias still holds
  vc_main at vdd_pa and sets one current.
- The old S2 (0.1 pF in series with 2 x 1000 um) moved C2 by 27 fF at 3 GHz (an AC
  run of gb_s1 and gb_s2 alone at tt). The switched part is now a 0.63 pF cap_cmim
  under 2 x 1600 um, which steps the shunt capacitance by 427 fF (omn at tt) with a
  branch Q of 22 at 3 GHz. The off stack keeps about 0.22 pF and loses about 2 mS at
  8.5 GHz in its junctions whatever its gate and channel resistors are (2 to 100
  kohm gave the same figure), so Q above 20 and a cap several times the off stack
  cannot both be had with a 1.5 V gate. We kept Q.
- A network solved for 125 ohm in S with the inner turn at k 0.3 gives up X-state
  efficiency: 40 % against 61 % for the old network (omn at tt), which costs about
  2 dB of X gain. The X drain load came down to about 80 ohm, which also suits the
  class A current there.
- S1's channel-bias resistors (300 ohm from each terminal) sit across the open inner
  turn in S and cost about 4 points of network efficiency in a lumped model of the
  network. They were raised to 600 ohm (about 2 points, 6 ns with the DC blocks).
- At 3.5 mA a side the S gain was 7.0 dB (scratch ac_s at tt). The 200 ohm across
  the main gates loaded the interstage, and with the smaller common source the
  interstage's S mode had moved to 3.7 GHz. 580 ohm across the gates, 0.15 pF beside
  them and a 6.0 nH interstage secondary bring it to 14.1 dB with the X state's own
  S-band response 5.4 dB under its 8.5 GHz gain (scratch ac_s and ac_x at tt).
- The main stage's common-mode two-port had K of 0.08 at 7.2 GHz (scratch stab_x at
  ff_cold). A common-mode probe showed the cascode node and vc_main resonating,
  and neither a larger, a smaller nor a damped vc_main decoupling fixed it. Each
  common gate now takes vc_main through about 470 ohm, with 5 pF between the two
  gates for the differential mode, which gives K 1.79. The centre-tap damper of the
  interstage went from 2.4 pF to 1.2 pF on the way.
- The driver's common-mode two-port then had K of 0.99 at 8.45 GHz (scratch stab_x at
  ff_cold). Half of the vdd decoupling, which carries the interstage centre tap,
  now returns through about 3 ohm (K 1.45).
- The omn bench carried four copies of gb_bias and gb_swdrv. Once vdd_io reached them
  its operating point failed in gmin and source stepping, and the transient operating
  point had not finished after 40 minutes at tt. omn now drives the core's switch and
  bias pins through 500 ohm and 100 ohm, and runs in seconds.
- S-band PAE at 1 dB compression reached 12.7 % at 8.0 dBm (scratch comp_s at tt,
  finer input steps near compression, all three rails, 0.4 mA of vdd_io added for
  the vc_main feed). At the compression level the common-source drain fell to
  0.21 V with 0.28 V left across the common gate at the current peak, so the stack
  sets the knee rather than the load. A network for 150 ohm gave 12.0 % and
  vc_main at 1.92 V gave 13.4 % (both scratch comp_s at tt).
- In X the driver drains reach 1.58 V at the compression point (scratch comp_x at
  tt, -1.2 dBm OP1dB), because the interstage passes the main gates 11 dB less than
  the driver's drain voltage at 8.5 GHz. Interstage coupling of 0.8 halved that loss
  but took the X gain to 10.9 dB, so it was not kept.
- The S gain was 11.1 dB at ss_hot (ac_s, signoff sim at ss_hot), under the 12 dB
  row. At 3.75 mA a side the class AB main stage has little gm, and the balun matched
  for X left a return loss of 2.1 dB at 3 GHz, about 4 dB of mismatch loss. The S
  main current went to 11 sink units (4.5 mA a side, the X current unchanged) and the
  balun secondary from 4.8 nH to 6.0 nH, which moves the input match toward 3 GHz.
  The S gain is now 13.3 dB and the X gain 13.4 dB at ss_hot (ac_s and ac_x, signoff
  sim at ss_hot).
- A 0.15 pF cap_cmim at the input pad added 0.5 to 0.7 dB of S gain for almost no X
  gain, but it took K of the chain two-port in X to 0.17 at tt and -0.04 at ff_cold
  near 6.5 GHz (stab_x, signoff sim), so it was not kept. Without it K stays at 1.99
  and 1.52.
- The S-state PAE tries below are comp_s runs at tt (all three rails). The first row
  is the chain before these changes (signoff sim), the second and the last are signoff
  sim runs, and the rest are scratch copies of the signoff deck. "Input" means the
  0.15 pF pad capacitor with the 6.0 nH balun secondary. The pad capacitor was later
  dropped for stability, so those rows read about 0.5 dB high on S gain. The S gain
  column is ac_s at ss_hot on the same chain, left blank where it was not run.

  ====================================================  ==========  =========  =====
  Change                                                 S gain at   OP1dB      PAE
                                                         ss_hot      (dBm)      (%)
  ====================================================  ==========  =========  =====
  main stage as on main (10 units, driver 10 units)      11.1 dB     8.0        12.8
  main 12 units                                          13.2 dB     7.4        11.8
  main 10 units, input                                   12.7 dB     8.0        13.0
  main 10 units, driver 8 units, input                   11.3 dB     8.0        13.5
  main 10 units, input, 800 um common gate                           8.1        12.5
  main 11 units, input, about 93 ohm drain load          13.0 dB     7.6        11.5
  main 12 units, driver 8 units, input                               7.3        12.3
  main 11 units, driver 9 units, input                   13.3 dB     7.6        12.5
  committed: main 11 units, 6.0 nH balun secondary       13.3 dB     7.6        12.2
  ====================================================  ==========  =========  =====

  Every unit of S main current adds about 1.2 dB of gain at ss_hot and costs about half
  a point of PAE, because the class AB stage then expands less before it compresses.
  Two driver units are worth about half a point. The lower drain load (inner turn
  0.95 nH, switched C2 0.73 pF, 93 + j18 ohm in omn) and the wider common gate both
  compressed earlier and lost PAE, and the wider common gate cost 1.9 dB of X gain at
  ss_hot (12.3 dB with 12 main units, scratch ac_x). With the 12 dB row at ss_hot
  held with margin for the transient gain, which runs about 0.9 dB below the AC gain,
  PAE stays near 12 % at tt.
- comp_s at ss_hot gave no figure: its post step stopped at the first level, which
  still moved 0.13 dB and 0.09 mA between its window and the one before, 100 ns after
  the wake (signoff sim at ss_hot). A scratch copy with the S currents and balun as
  they were before these changes stopped the same way (0.11 dB, 0.07 mA), so the S
  bias is still settling at ss_hot when the first window opens, whatever the S main
  current. At ff_cold the chain gives 12.8 % at 8.0 dBm (signoff sim).
- With 11 S units the main fast charge, still sized for 10, leaves vb_main short of
  its level when fc ends, and wake_s took 65.9 ns at tt (signoff sim) against 56.2 ns
  before. The fast sinks must follow the S unit count.
- In X the driver's drain to bulk reached 1.564 V up to compression at tt (comp_x,
  signoff sim), because the drains sit at vdd on the interstage centre tap. The
  centre tap is now fed through about 4.5 ohm with its own 7 pF, which lowers the
  drains by about 85 mV in X and 40 mV in S. comp_x at tt now gives 1.450 V up to
  compression (signoff sim), OP1dB -1.88 dBm (-1.60 before) and 16.9 dB of
  small-signal gain, and ac_x at ss_hot fell from 13.44 to 13.24 dB (signoff sim).
- The slow corners held the gain only 0.3 to 1.3 dB above the 12 dB rows (ac_s 13.3 and
  12.3 dB, ac_x 13.2 and 15.5 dB at ss_hot and ss_cold, signoff sim). Scratch copies of
  ac_s and ac_x with a DC operating point and per-stage gains showed three causes:

  - The hv pmos mirrors on vdd_pa had about 0.2 V across them at ss (the main replica's
    top at 1.19 V under 1.42 V), so they left saturation and the main current in X fell
    to 35 mA against 41 mA at tt.
  - The constant-gm reference with 1 um devices gave 0.6 of its tt current at ss_cold
    (the wcs rppd and the higher mobility at -40 C), while the 0.13 um RF devices gain
    much less gm per current from the cold.
  - In X at the hot corners the 120 um driver ran near velocity saturation, and its
    gain fell about 2 dB from tt whatever its current. More driver current at ss_hot
    only took its input device further toward triode (0.30 V at its drain).

  The mirrors were widened three times, the reference devices shortened to 0.33 um,
  and the driver widened to 180 um with its sinks cut so that its X current stays at
  about 12 mA a side (8 units in S, 2 more in X, 6.2 mA a side in S at tt). The balun
  secondary went from 6.0 to 4.6 nH for the larger gate capacitance. The gains are
  now 14.9 dB (S, ss_cold) and 14.5 dB (X, ss_hot) at worst (ac_s and ac_x, signoff
  sim at every corner).
- The wider driver took K of the chain two-port in X to 0.87 at 6.66 GHz at ff_cold
  (stab_x, signoff sim). A scratch AC run with a current injected at rfout showed the
  whole chip's ground moving together, 10.8 V/A at 6.7 GHz, on its four vss wires.
  A damper at the driver's source node and separate ground wires for the balun made
  no difference. Eight vss wires give K 1.36 at ff_cold, the least over the corners
  (stab_x, signoff sim).
- At the crossings of fast MOS with worst-case passives, the X-state peak moved down to
  8.03 GHz (ff_cold_wcs) and 7.92 GHz (ff_hot_wcs), 8.5 GHz fell more than 3 dB under
  it, and bw_x read zero (make crossings). The peak sat at 8.31 GHz at tt, under the
  band centre, with a steep upper skirt. The driver's drain capacitor went from 0.23 to
  0.22 pF and the fixed secondary capacitor from 0.53 to 0.46 pF, which puts the peak at
  8.47 GHz at tt and 8.20 GHz at ff_cold_wcs, with bw_x at least 1.57 GHz at every
  locked corner (scratch copies of ac_x, then ac_x by signoff sim).

Drawn core
----------

gb_core is drawn by layout/gb_core.tcl with the kit's Magic generators. From the
bottom: the ct_pa trap, the main stage (the 30 pF bypass under the two interdigitated
rows, C2 and C1 above them), with the src_main and src_drv traps beside its source
pads, then S1 and the S2 stack. Metal3 vss rails and buses join the cells' ties. The
figures below are from signoff sim, one bench at one corner, on the extracted core.

- The kit limits one MIM device to 5625 um2 (MIM.g), so S1's two coupling capacitors
  and S2's C3 are each drawn as two halves. TopMetal2 wider than 30 um fails Slt.c, so
  the bypass plates are joined on TopMetal1.
- S1's coupling capacitors and S2's C3 had their two halves 0.4 um apart with the
  Metal5 plates joined at one end, which left a notch 0.4 um wide and 81 to 82 um long
  beside plates over 10 um wide, under the 0.6 um of M5.f (three places in gb_core).
  The kit's KLayout deck passed it: its metaln table, run deep and flat on that GDS,
  reported nothing, and the deck's Mn.f construction (Metal5 against its own parts
  wider than 10 um), run on two such plates 0.4 um apart, reports nothing whether or
  not they are joined. The gaps are now filled on Metal5, so each pair of halves
  sits on one plate. Magic's extraction (make layout, before and after) moved by at
  most 1.4 fF a net pair (S1's top plates to its x and y trunks, S2's y to vss), and
  S2's step at ff_hot reads 328.9 fF (signoff run of gb_core's configuration).
- Magic's via cuts broke the deck's endcap rules (V1.c1 to V4.c1, TV1.d) when a via
  layer was painted over a whole box. Cuts are painted inside a margin (0.06 um, and
  0.45 and 0.55 um for the top vias).
- Magic writes rppd without EXTBlock, so LVS found no resistor. The layer is added over
  every rppd body after the GDS is written (scripts/gds_extblock.py).
- Magic's findlabel does not reopen a finished cell, so the core reads each cell's pin
  boxes right after drawing it.
- Merged fingers written as one device of ng fingers read far from the extraction with
  one device a finger: S2's step 358 against 282 fF, gain_x at tt 18.8 against
  21.7 dB. Alone, an sg13_hv device of 160 fingers with its gate through 5.7 kohm
  showed 281 fF off and 622 fF on at 3 GHz, while 160 copies of one finger showed 453
  and 902 fF. The kit's model takes an ng-finger device's gate resistance from its
  whole width. The merged netlist therefore keeps M copies of one finger, which
  matches the per-finger netlist (gain_x 21.68 against 21.67 dB, S2's step 284
  against 282 fF). Copies share one mismatch draw sized for one finger, so the
  mismatch rows read a wider spread (gain_x sigma 0.39 against 0.33 dB at tt).
- The same effect means the schematic's main stage carried tens of ohms of model gate
  resistance that the drawn fingers do not have. The first extracted core met
  pae_s at tt (15.3 %, op1db_s 9.7 dBm), but K of the X chain fell to 0.69 at ff_cold
  near 6.8 GHz. Gate damping was studied on scratch copies of the extraction: 4 to
  64 ohm in series with each common gate gave K 0.70 to 1.37 at ff_cold. With C1 and C8
  retuned (below) and no damping, K was 0.41, and twelve vss wires raised it only to
  0.64. Cutting the drain to cascode-node coupling from 84 to 20 fF gave 0.73, and a
  lower input resistor R2 cost 3 to 7 dB of S gain at ss_cold. With C9 removed, R3 and
  R4 of about 25 ohm let the common mode reach K 0.55 near 16 GHz. C9 is removed and R3,
  R4 (rppd 5 / 0.65 um, 48 ohm at tt) take each common gate to the decoupled vc_main in
  both modes: K 1.24 at ff_cold. The gate then follows the drain through its
  overlap capacitance, and pae_s at tt fell to 8.4 % (op1db_s 5.7 dBm).
- The drawn drains moved the S-state drain load from 124 + j16 to 116 - j45 ohm at tt
  (omn), and the interstage's S mode moved with the drawn gate fingers: gain_s fell
  from 19.7 to 16.7 dB at tt. C1 went from 16.1 to 14.7 um and C8 from 10 to 6 um:
  gain_s 18.1 dB at tt, 13.0 dB at ss_cold.
- S2's drawn stack keeps more capacitance when off (wiring of x, mid and y to each
  other, about 130 fF each), so its step at the output pin fell to 282 fF at tt
  against 427 fF on the schematic. C2 went from 20.5 to 22.8 um and the fixed C1 from
  17.5 to 16.7 um to hold the X tuning: the step is 329 fF at ff_hot, the least over
  the corners (core bench, gb_core's configuration).
- At the X compression point of the extracted core the driver's drain to bulk reached
  1.52 V at ff_cold and ss_cold, over the 1.5 V that the lv_peak_x row allows for
  sg13_lv (comp_x in the CI run of commit bccaefd). The retuned interstage lets the
  driver swing further before the main stage compresses. The interstage centre tap is
  now fed through 6.25 ohm (rppd 36 / 0.65 um) in place of 4.5 ohm, which sets the
  driver drains about 40 mV lower in X. On a scratch copy (signoff sim of comp_x,
  extracted core) the peak fell from 1.517 to 1.459 V at ff_cold, 1.43 to 1.37 V at tt
  and to 1.473 V at ss_cold. It costs 0.06 dB of gain_x and 0.3 dB of op1db_x at tt
  (0.53 to 0.22 dBm) and 0.25 dB at ff_cold, a row that is out of reach, while gain_s
  at ss_cold stays at 13.02 dB.
- The probed inner nets now carry labels in the drawn cells and the core names its
  instances as the schematic does, so the extraction calls them xmain_xp, xs1_gate and
  so on, and comp_probes.inc uses those names.

Controller and benches
----------------------

- The transient benches read the X gain well below ac_x at ss_hot: 11.25 dB in
  comp_x and 11.89 dB in chain against 13.24 dB (signoff sim before the change, on the
  chain before the driver was widened). The
  cause is Gear integration. A -30 dBm tone on a scratch copy of ac_x at ss_hot, with
  its static controls, reads 11.97, 12.98 and 13.16 dB at 30, 60 and 120 points a
  period under Gear, and 13.03 and 13.16 dB at 30 and 60 points under the trapezoidal
  rule. maxord=3 gave exactly the Gear figure, because ngspice raises the order only
  from 1 to 2.
- Gear's difference formula adds loss to every reactance and moves it up in frequency
  by a fraction (2 pi f h)^2/3. At 30 points the shift alone accounts for 0.8 of the
  1.2 dB, read off ac_x. The trapezoidal rule adds no loss and shows the circuit a
  tone f as if at tan(pi f h)/(pi h). At ss_hot 8.5 GHz lies on the upper skirt of
  the X response (about -7 dB/GHz), so this shift costs 0.17 dB at 30 points and
  0.09 dB at 40, as ac_x read at the shifted frequency predicts. At tt the response
  peaks near 8.55 GHz and the shift hardly matters.
- The operating point is not the cause in X. At 110 ns in a scratch copy of comp_x at
  ss_hot, vc_main, vc_drv and vb_drv lie within 0.1 mV of the DC operating point of
  ac_x, vb_main is 1.6 mV high and the main current 34.4 mA against 34.0 mA, and the
  gain reads 0.015 dB above the static tone under the same integration. The first
  comp level is small enough: -40 dBm reads 0.03 dB above -30 dBm (Gear at 60
  points).
- The comp and chain benches now cap the step and use the trapezoidal rule. The
  number of points a period was held to the CPU each bench had: comp_x takes 28 points
  of 8.5 GHz (25 before), chain 30 points of 8.5 GHz as before, and comp_s 25 points of
  3 GHz as before. The figures below are signoff sim runs on the schematic, except the
  before runs at tt of comp_x and chain, which are copies of the signoff deck run by
  hand. The comp_s before figures come from the earlier signoff runs, whose CPU time
  we did not take again. CPU times are user time on eight shared cores and move by
  about 20 % with the load.

  ========  ======  ===========  ==========  =======  ==========  =========
  Bench     Corner  Before (dB)  After (dB)  AC (dB)  CPU before  CPU after
  ========  ======  ===========  ==========  =======  ==========  =========
  comp_x    tt      16.85        17.76       17.80    5.7 min     5.8 min
  comp_x    ss_hot  11.25        13.02       13.24    5.5 min     7.0 min
  comp_s    tt      16.60        17.17       17.32                2.3 min
  comp_s    ss_hot  12.38        12.95       13.34                2.5 min
  chain, X  tt      17.14        17.62       17.80    9.8 min     10.5 min
  chain, X  ss_hot  11.89        12.95       13.24    12.1 min    10.3 min
  ========  ======  ===========  ==========  =======  ==========  =========

- The shift that remains is about 0.4 %. Read off ac_x at 28 points, it takes the X
  gain 0.20 dB low at ss_hot and 0.19 dB low at ss_cold, and 0.03, 0.07 and 0.12 dB
  high at tt, ff_hot and ff_cold, where 8.5 GHz lies below the peak. At 30 points each
  figure is about 0.02 dB smaller. The transient benches were run at tt and ss_hot
  only. In S the shift is worth 0.03 dB at ss_hot.
- Holding the X error within 0.1 dB at every corner takes 40 points a period. comp_x
  then gave 13.12 dB at ss_hot (scratch copy) and took 9.2 min at tt, and chain gave
  13.05 and 13.03 dB at ss_hot and took 15.4 min at tt (signoff sim), about 1.6 times
  the CPU of the Gear runs. A tone set to arctan(pi f0 h)/(pi h), which the
  trapezoidal rule shows the circuit as f0, removed the error at no cost in the
  scratch copy of ac_x (13.20 dB at 25 and 30 points), but the post steps would then
  have to measure at that frequency.
- The chain's X windows read 0.15 dB below comp_x at tt because of the S tone. The
  same scratch copy of ac_x at tt with both tones at -30 dBm reads 17.61 dB at 8.5 GHz
  against 17.76 dB with the X tone alone (40 trapezoidal points).
- In S the first comp_s level still reads 0.16 dB below ac_s at tt and 0.39 dB at
  ss_hot, because the main bias has not settled 100 ns after the wake. At 110 ns
  vb_main stands 1.8 mV under its DC level at tt and 4.6 mV under it at ss_hot, the
  main current is 7.2 mA against 7.6 mA with a static tone at ss_hot, and the gain
  still rises by about 0.02 dB every 2 ns (signoff sim comp_s, and scratch copies of
  ac_s with a static tone at 50 points).
- Compression was therefore taken against a gain that had not settled, and the check
  that compared each window with the 2 ns before it could not see 0.02 dB per 2 ns.
  The comp benches now hold the awake state with static controls, as ac_s and ac_x do,
  and start their transient from the operating point that an AC line of the same deck
  linearises. The wake is left to wake_s, wake_x and chain. The post step fits the
  gain and the main current over the 8 ns before each window's end in four pieces and
  fails a level that drifts by more than 0.01 dB or 0.25 % of its current per 2 ns.
  It prints the first level's gain against the AC line and fails beyond 0.05 dB.
- The first X level then read 0.15 dB below AC at tt, the frequency shift of the
  trapezoidal step again. The tone is now set to f0 (pi/N)/tan(pi/N) for N steps a
  period, which that step shows the circuit as f0. At tt, comp_x still read 0.043 dB
  low at -30 dBm, because the X state is already compressed there (ip1db at
  -16.9 dBm), so the first level is -40 dBm in both benches. The step is fixed at h
  on all but 86 of 37971 points of comp_x at tt.

  The table gives the first level against AC, the largest drift of any level, and the
  compression point and PAE before (the .ci/run of commit bccaefd) and after
  (signoff sim, one bench at one corner, extracted core).

  =======  =======  ============  ============  ==============  ==============  =========
  Bench    Corner   First vs AC   Gain drift    OP1dB before    OP1dB after     CPU after
                    (dB)          (dB / 2 ns)   / PAE (dBm, %)  / PAE (dBm, %)
  =======  =======  ============  ============  ==============  ==============  =========
  comp_s   tt       -0.004        0.0027        6.03 / 8.78     5.41 / 7.97     2.5 min
  comp_s   ss_hot   +0.0004 [1]_  0.0027        6.40 / 9.14     5.55 / 8.10
  comp_x   tt       -0.0035       0.0004        0.55 / 1.17     0.53 / 1.15     2.9 min
  comp_x   ss_hot   -0.0026       0.0006        -2.25 / 0.70    -2.40 / 0.68
  comp_x   ff_cold  -0.0014       0.0002        2.86 / 1.71     2.85 / 1.71
  =======  =======  ============  ============  ==============  ==============  =========

  .. [1] first level at -30 dBm, where S is compressed by about 0.015 dB.

- In power-down, band passes to xband without a register. During reset that path set
  xband whenever band was high, so it is gated by the synchronised reset.
- The kit-cell controller simulates slowly: with the time step capped at 10 ps,
  600 ns took about 50 minutes. The power benches cap the step at 50 ps.
- A data file cut inside its last number still parsed. ngspice ends every line with
  a newline, so the reader rejects a file without a final newline.
- The first end-to-end deck gave negative supply power. Supply currents are written
  as the negative of the source current, and the compression code rejects a record
  with no DC power.
- An `if $state eq x` comparison in the first output-network bench was always
  false, so the X figures were taken at 3 GHz. Each state is now written out.

Model
-----

The model bench fits a driver stage and a main stage, each a Rapp curve with a Saleh
phase term, to two block simulations at the run's corner and links them by the
interstage's small-signal transfer. The figures below are from the model bench at tt on
the extracted core, before the interstage feed moved to 6.3 ohm.

- The driver block holds the main stage's drains at DC, and its gates then read 1.1 dB
  higher than in the chain: the interstage read -8.75 dB there against -10.08 dB in the
  chain. The link is taken from the main block, which has the real output network
  (-10.11 dB).
- Fitting the main stage against its measured gate voltage gave a 1.27 dB error at tt,
  because the gate loading grows with drive. It is fitted against the driver's drain
  voltage times the link, which gave 0.14 dB.
- The main block is driven at the interstage primary through 423 ohm a side with
  0.57 pF across the primary, the driver's output impedance at 8.5 GHz at tt from AC.
- Three parameters cannot follow a block deep into saturation, and a fit over the whole
  wide sweep moved the tt error from 0.14 to 0.65 dB. Each block is fitted over the
  levels within 4.5 dB of its own compression.
- Without the tone set for the trapezoidal step, the chain's first level read 0.11 dB
  under AC at tt.
- In S, past the drain swing the chain reaches at 0 dBm, the main block's output
  wandered by about 0.5 deg from one window to the next, so its wide sweep stops at
  7 dBm with S levels held 20 ns. The S wide sweeps have no row and are off by 0.15 to
  1.18 dB (ff_cold worst).
- ngspice's "singular matrix" warning, which gmin stepping then mends, was first taken
  for an error at ss_cold. Only errors, aborts, failed stepping and a fallback to a
  transient operating point now fail a block.

Controller flow
---------------

gb_ctrl goes through the kit's stock OpenROAD flow with `make flow` (scripts/flow/run.py)
in build/flow. Yosys reads the RTL through slang, and the clock gate (sg13g2_lgcp_1)
stays as instantiated and is timed. The die is 141.12 x 147.42 um around a core of
100.8 x 102.06 um, so the power ring fits in the 20 um margin. The flow repairs both
corners at once with the kit's slow Liberty (1.08 V, 125 C) and its fast one (1.32 V,
-40 C), with 0.1 ns of setup and hold margin.

- The SDC clocks clk at 10 ns with a 5 % derate. en and band have input delays of
  3.0 ns (max) and 0.5 ns (min). rst_n has no clock, because the synchroniser retimes
  its release, so it gets a 5 ns bound and no hold check. Every output drives a level
  shifter, taken as 50 fF, with a 2 ns output delay.
- A clean route leaves an empty DRC report, so the violation count is also read from
  the router's log, and the two must agree.
- Fill cells without decap are placed before detailed routing, so the router's final
  check covers them.

Device history
--------------

The schematics keep a short reason beside each device. What a device was before, and
what moved it, is kept here.

- The common gates of gb_main (M3, M4) were 800 um, and passed only 37 % of the signal
  current to the drain at 8.5 GHz, because the capacitance of the common-gate node
  takes much of it. 400 um passed about 65 %, but its knee of about 20 mA at tt sat
  near the quiescent current and compressed the S band early, so we settled on 600 um.
- R2 across the gb_main gates damps the negative input conductance near 3 GHz. At
  200 ohm it held the S gain under 9 dB at the class AB current, and it is now 580 ohm.
- The 48 ohm from each gb_main common gate to vc_main (R3, R4) came with the drawn
  core. The drawn fingers in parallel carry little gate resistance, and without these
  resistors the K of the X chain fell to 0.69 at ff_cold near 6.8 GHz.
- C1 and C8 of gb_main and the switched capacitor C2 of gb_s2 were retuned for the drawn
  parasitics. C2 is 0.80 pF, so that the off capacitance of the drawn stack still
  leaves a step above 0.3 pF at the output pin at every corner.
- R1 across the gb_driver gates (400 ohm) was added when the highest compression level
  drove the gates past 1.5 V at 8.5 GHz.
- The channel-bias resistors of gb_s1 (R2, R3) were 300 ohm, which cost about 4 points
  of network efficiency across the open inner turn in S. At 600 ohm the pair costs
  about 2.
- The gb_s2 stack (M1, M2) stays at 1600 um a device, because the off stack already
  loses about 2 mS at 8.5 GHz in its junctions.
- Each 2 um unit of the main S sink in gb_bias (MNKM) adds about 1.2 dB of S gain and
  costs about half a point of S PAE, which set the count at 11 units.
