# Gurneyband

Gurneyband is a dual-band power-amplifier driver for the transmit path of a short-range
FMCW radar on IHP SG13G2. One differential two-stage chain serves 3.0 GHz (S state) and
8.5 GHz (X state). The output match is a switchable transformer: a thick-oxide switch S1
adds an inner primary turn for S, and a stacked switch pair S2 removes part of the
secondary's shunt capacitance for X. Series L-C traps tuned to 8.5 GHz hold the
common-mode nodes at AC ground, so the imbalance of the output network does not skew the
differential load at X band. A constant-gm bias network with a fast-charge path wakes the
chain between chirps, and a small clocked controller sequences the wake and sets the
switches from the band pin. The technique follows J. Ko and S. Nam, "A Two-Stage S-/X-Band
CMOS Power Amplifier for High-Resolution Radar Transceivers" (Section II).

```
          vdd 1.2 V                              vdd_pa 1.5 V (centre tap ct_pa)
              |                                        |
 rfin --[balun]--[gb_driver]--[xfmr_is]--[gb_main]--[xfmr_out: outer, inner turn, secondary]-- rfout
   50 ohm       LV/LV cascode  |  vb_main  LV/HV cascode   |  S1 (gb_s1)  |  C2 + S2 (gb_s2)
                  | src_drv    |           | src_main  vc_main (about 1.8 V)
                [trap]      [gb_bias] <-- vdd_io 3.3 V           [trap]  [trap]
 en, band, clk, rst_n --> [gb_ctrl] --> [gb_swdrv: level shifters] --> switch gates and channels,
                                                                        vdd_pa- and vdd_io-side enables
```

The main stage's common gate takes its gate bias (vc_main) from the chip's 3.3 V I/O
rail. Under a 1.5 V gate the sg13_hv common gate needs about 1.1 V of Vgs, which would
leave the sg13_lv common source below it about 0.37 V and compress the stage at its
cascode node. A diode-connected sg13_hv replica of the common gate, run near its
threshold on a fixed stack and fed from vdd_io, puts vc_main about 1.8 V and makes it
follow the sg13_hv threshold over corners, so an off common source's drain stays at
1.18 to 1.37 V (DC runs of gb_main alone at each corner's vc_main, schematic). vc_main must be a DC level, because ngspice's AC analyses (and the chip's own
operating point) have no clocked pump or rectified lift to rely on. Asleep, vc_main is
held at vdd_pa by a switch that is on by default, and nothing on vdd_io conducts.

## Results

Every figure below comes from the `.ci/run` of commit 8b4dfa0 on a clean clone (`signoff
run signoff/gurneyband.toml`). The whole `.ci/run` took 824 s on eight cores and 90 CPU
minutes. The drawn core is simulated from its extraction: Magic's, capacitance
only, with the fingers of each device merged into one device of M copies. The other blocks
are schematics (transistors with junction areas computed by the models, estimated wire
loads, lumped passives). Each cell is the worst value of the row at that corner. The time
column is the wall time of one run at tt in that sign-off, with eight runs sharing eight
cores. doc/datasheet.md gives every row with its least, typical and greatest figure and the
main curves, written by `make datasheet` from the same run.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Bench | Time a run at tt |
|---|---|---|---|---|---|---|---|---|
| gain_s | at least 12 dB | 18.1 | 13.7 | 13.0 | 21.9 | 22.2 | ac_s | under 0.5 min |
| gain_x | at least 12 dB | 18.6 | 13.8 | 15.1 | 18.1 | 20.8 | ac_x | under 0.5 min |
| bw_s | at least 0.6 GHz | 0.78 | 0.89 | 0.89 | 0.71 | 0.67 | ac_s | |
| bw_x | at least 1.2 GHz | 2.61 | 2.23 | 2.00 | 6.16 | 6.19 | ac_x | |
| op1db_x (out of reach) | at least 9 dBm | **0.2** | **-2.7** | **0.4** | **-2.7** | **2.6** | comp_x | 2.6 min |
| pae_s | at least 15 % | **8.0** | **8.1** | **13.2** | **5.6** | **7.6** | comp_s | 1.3 min |
| op1db_s (stretch) | at least 14 dBm | 5.4 | 5.6 | 8.2 | 5.1 | 5.5 | comp_s | |
| pae_x (stretch) | at least 8 % | 1.1 | 0.6 | 1.6 | 0.4 | 1.6 | comp_x | |
| lv_peak_s | at most 1.5 V | 1.22 | 1.23 | 1.32 | 1.24 | 1.25 | comp_s | |
| hv_peak_s | at most 3.6 V | 2.37 | 2.28 | 2.51 | 2.56 | 2.57 | comp_s | |
| lv_peak_x | at most 1.5 V | 1.37 | 1.33 | 1.47 | 1.26 | 1.46 | comp_x | |
| hv_peak_x | at most 3.6 V | 2.34 | 2.17 | 2.31 | 2.53 | 2.54 | comp_x | |
| model_op1db_x (tt only) | at most 1 dB | 0.20 | | | | | model | 2.8 min |
| wake_s | at most 100 ns | 69.8 | 82.3 | 66.2 | 74.7 | 63.7 | wake_s | 0.7 min |
| wake_x | at most 100 ns | 37.4 | 46.4 | 40.2 | 36.4 | 32.5 | wake_x | 1.3 min |
| ipd (ff_hot only) | at most 20 uA | | | | 4.97 | | pd | 1.0 min (ff_hot) |
| pdc_q (tt only) | at most 130 mW | 95.5 | | | | | quiescent | 0.9 min |
| startup | at most 50 ns | 3.2 | 6.3 | 5.2 | 3.9 | 4.0 | startup | under 0.5 min |
| k_s | at least 1 | 2.81 | 2.72 | 2.70 | 2.45 | 2.29 | stab_s | under 0.5 min |
| delta_s | at most 1 | 0.818 | 0.813 | 0.812 | 0.827 | 0.831 | stab_s | |
| k_x | at least 1 | 1.67 | 2.13 | 2.01 | 1.52 | 1.24 | stab_x | under 0.5 min |
| delta_x | at most 1 | 0.827 | 0.813 | 0.812 | 0.839 | 0.841 | stab_x | |
| function_tt, function | at least 12 dB | 18.0 | 13.4 | 13.0 | 17.6 | 20.4 | chain | 6.2 min |
| logic_bench, logic_reset | 0 | 0, 0 | | | | | logic | under 0.1 min |
| flow_setup, flow_hold (ns) | at least 0 | 3.34, 0.12 | | | | | flow | 1.2 min |
| flow_route | 0 | 0 | | | | | flow | |
| gain_x_mismatch (16 samples at tt) | at least 12 dB | 18.10 to 18.94 | | | | | ac_x | |
| pdc_q_mismatch (16 samples at tt) | at most 130 mW | 86.0 to 100.1 | | | | | quiescent | |

bw_s and bw_x are the width of the span that contains the band centre and stays within
3 dB of the gain peak over 1 to 12 GHz. In X most of that span lies below the band
centre: at tt and at the slow corners the gain peaks below 8.5 GHz, and the span's upper
edge lies less than 0.5 GHz above 8.5 GHz (read from the ac_x curves of the `.ci/run` of
commit ee9bd20, extracted core, whose bw_x figures are the ones above).

Figures in bold miss their row and stand in signoff/pending with their reasons. At tt the
model puts the 8.5 GHz OP1dB at 0.05 dBm and the extracted chain, in the model bench's own
sweep, at 0.25 dBm (0.22 dBm in comp_x). doc/model_curves.rst gives the model against the
chain in both states at every corner, from runs made before the interstage feed changed
(below), when the model was within 0.24 dB of the chain in X at every corner. The extraction's copies of one finger share one mismatch
draw sized for one finger, so the mismatch rows read a wider spread than the drawn devices
would (gain_x sigma 0.39 dB against 0.33 dB with one device a finger, at tt).

The device-peak rows are the project's own limits (1.5 V across any pair of sg13_lv
terminals, 3.6 V for sg13_hv, over each level's window up to compression). Every sg13_lv
peak is a driver drain to bulk. It reached 1.52 V at X compression at ss_cold and ff_cold
until the interstage centre tap was fed through 6.3 ohm in place of 4.5 ohm, which cost
0.3 dB of op1db_x at tt (design notes, Drawn core). The sg13_hv peak is the drain to bulk of
the sink under the vdd_io feed's mirror diode, except at the slow corners, where it is the
main stage's common gate, gate to bulk. These rows hold at the five corners. With slow
MOS at -40 C and every rail at its high end, a case outside the five corners that the
sign-off does not run, the driver cascode's drain-to-bulk voltage exceeds 1.5 V before
the 8.5 GHz 1-dB point, and with typical MOS it reaches 1.5 V there.

The compression benches start from the operating point with static controls, compare their
first level (-40 dBm) with an AC line of the same deck within 0.05 dB, and fail a level
whose gain or current still drifts. Against the earlier reference, read while the bias still
settled after the wake, op1db_s at tt fell from 6.0 to 5.4 dBm and pae_s from 8.8 to 8.0 %
(design notes, Controller and benches).

Other figures from the same run, and from `signoff sim` of omn at each corner on the same
output network (omn has no row) and of gb_core's own configuration for S2's step:

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| vc_main, peak over the wake (V) | 1.83 | 1.92 | 2.00 | 1.71 | 1.75 | wake_s |
| vc_main at the end of fc, S (V) | 1.82 | 1.87 | 1.93 | 1.70 | 1.74 | wake_s |
| Main current at rest, both sides, S / X (mA) | 9.6 / 42.1 | 8.1 / 36.8 | 5.8 / 26.7 | 14.0 / 60.4 | 11.0 / 46.5 | comp_s, comp_x |
| First level against AC, S / X (dB) | -0.004 / -0.004 | -0.004 / -0.003 | -0.003 / -0.002 | -0.006 / -0.009 | -0.006 / -0.002 | comp_s, comp_x |
| Output network efficiency, S / X (%) | 62.7 / 36.9 | 61.2 / 30.7 | 62.6 / 33.0 | 62.4 / 40.6 | 63.2 / 42.5 | omn |
| Drain load, S (ohm) | 120 - j37 | 104 - j37 | 102 - j32 | 145 - j39 | 143 - j32 | omn |
| S2's switched capacitance at the output pin (fF) | 381 | 424 | 433 | 329 | 334 | core |
| Worst trap impedance at 8.5 GHz, 10 % on C and wire (ohm) | 2.77 | 3.85 | 3.84 | 4.28 | 4.28 | omn |
| Worst common-mode loop, 2.5 to 18 GHz (ohm) | 2.49 | 2.37 | 2.49 | 2.55 | 2.66 | omn |

At tt the quiescent power is 31.4 mW in S and 95.5 mW in X, of which vdd_io carries
0.47 mA (1.6 mW). In power-down at ff_hot vdd_io draws 0.60 uA of the 4.97 uA. The
trap exceeds its 3 ohm budget at the corners with 10 % on both its capacitor and its
wire, which the budget allows for but no row holds.

The X-band compression row is out of reach on this kit (the design review, R12), and
S-band PAE misses 15 % at every corner. The common gate's damping lets its gate follow
the drain at 3 GHz, and the driver and bias draw about 18 mW that the main stage's output
cannot carry to 15 %. The attempts are recorded in doc/attempts, one file an attempt.

### Crossings

Each block's shortest bench was also run, outside CI, at six crossings of the
specification's ranges (slow and cold at high supply, fast and hot at low supply, and
slow and fast MOS each with the other end's passives), and with vdd absent while vdd_pa
and vdd_io are up. `make crossings` runs them (about 50 CPU minutes, 25 minutes with two
simulations at once), and the crossing record in doc/ keeps every figure. On the design
as it stood before the layout, on the schematic, all 62 runs passed every row they
print. They have not been run again with the extracted core. The least margins there are gain_x
of 14.1 dB (ss_hot_bcs), bw_s of 0.608 GHz (ff_cold_wcs) and wake_s of 84.5 ns
(ss_hot_bcs). The first run failed five runs (bw_x at the fast crossings with
worst-case passives, pd and quiescent at two slow crossings, and pd with vdd absent),
and each was mended in the circuit or the bench.

## Drawn core

![gb_core as drawn](doc/gb_core_layout.png)

gb_core (the main stage, S1, the S2 stack and the three trap capacitors) is drawn by one
Magic script, layout/gb_core.tcl, with the kit's device generators. It is 262 x 609 um
(0.160 mm2). From the bottom: the ct_pa trap, the main stage with its 30 pF bypass
under the two rows and the src_main and src_drv traps beside its source pads, then S1
and the S2 stack. The common-source devices of both halves are interdigitated in one
row of 2 x 5 um units in ABBA order, the common-gate devices in a row of 2 x 10 um units
above them, and each strap swaps tracks at the centre line so that the halves are mirror
images. S1, the S2 stack, the traps and the bypass are each mirror symmetric about the
core's centre line. The transformers, trap inductors, balun and bond wires stay lumped
outside the core, and the ports where they attach are labelled on TopMetal2.

`make layout` writes the GDS and a netlist extracted by Magic (capacitance only) with the
fingers of each device merged into one device of M copies, which the chain's benches
simulate (the `extracted` key in signoff/gurneyband.toml). signoff holds that netlist to
the schematic and to its own extraction's capacitance. signoff/gb_core.toml signs the core
off alone: zero DRC errors in the kit's KLayout deck, the LVS match, S2's switched
capacitance at the output pin (at least 0.3 pF at every corner, 329 fF at ff_hot at
worst on signoff's own extraction in the `.ci/run` of commit bccaefd) and a planted
layout fault. That deck passes a gap under 0.6 um between two Metal5 plates that are
both wider than 10 um, which M5.f forbids, so the two halves of each split MIM
capacitor are drawn on one Metal5 plate with no gap. The picture is written by
scripts/layout_png.py from the GDS.

## Schematics and symbols

Each leaf cell in xschem/ has a symbol of its own, with its pins in the order of the cell's
.subckt: inputs on the left, outputs on the right, supplies on top and ground at the
bottom. xschem/gb_pa.sym places the whole IP. It is a subcircuit symbol whose netlist
includes spice/gb_pa.spice, so a deck that uses it also needs spice/gb_core.spice, the
leaf netlists that `make netlists` writes (or the core's extraction) and the kit's models.
xschem/xschemrc reads the kit's xschemrc and adds the project's cells to the search path:

    xschem --rcfile xschem/xschemrc xschem/gb_main.sch

The schematics are drawn as the circuit reads, with cascodes stacked, differential halves
mirrored and mirrors side by side. Each device carries the reason for its size, and its
earlier values are in the design notes (Device history). The pictures are written by
`make schematics` (scripts/schematic_png.sh, which needs Xvfb).

![gb_main](doc/gb_main_schematic.png)

![gb_driver](doc/gb_driver_schematic.png)

## Model

gurneyband/model.py models gain compression (AM-AM) and AM-PM over input power as a
cascade of two stages. Each stage is a Rapp curve (small-signal gain, saturated output,
smoothness) with a Saleh phase term, and the interstage's small-signal transfer links
them. The model bench fits both stages at the run's corner to two block simulations: the
driver block (balun, driver and interstage, loaded by the main stage's gates) and the main
block (interstage, extracted core and output network into 50 ohm, driven through the
driver's output impedance). It then simulates the whole chain's 8.5 GHz compression on the
extracted core and prints the two compression points and their difference (row
model_op1db_x). `make model-curves` runs the wide sweeps of both states at every corner
(about 70 CPU minutes, outside CI) and writes doc/model_curves.rst, failures included.

## Controller flow

`make flow` (scripts/flow/run.py) takes gb_ctrl through the kit's stock OpenROAD flow in
build/flow, repairing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners, then times the routed design with OpenSTA one corner at a time with a 5 % derate
and the flow's extracted parasitics. It prints the worst setup and hold slack and the
detailed router's violation count (rows flow_setup, flow_hold and flow_route). The die is
141.12 x 147.42 um around a 100.8 x 102.06 um core, and the routed controller of the
`.ci/run` of commit 8b4dfa0 holds 59 cells with fill excluded.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, single ended, 50 ohm |
| rfout | output | RF output, single ended, 50 ohm |
| vdd | supply | 1.2 V: driver, bias, controller, level-shifter inputs |
| vdd_pa | supply | 1.5 V: main stage, switch drivers |
| vdd_io | supply | 3.3 V, the chip's I/O rail: gate bias of the main stage's common gate only (about 0.4 mA awake, none asleep) |
| vss | ground | package ground through eight bond wires |
| clk | input | 100 MHz reference clock |
| rst_n | input | asynchronous reset, active low, released synchronously |
| en | input | 1 wakes the chain, synchronous to clk |
| band | input | 0 selects S (3.0 GHz), 1 selects X (8.5 GHz), synchronous to clk |
| rdy | output | 1 once the wake sequence has finished |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells gb_bias, gb_driver, gb_main, gb_s1, gb_s2, gb_trap, gb_swdrv, a symbol for each and for gb_pa, the project's xschemrc |
| layout/ | the Magic script that draws gb_core |
| spice/ | levels above the leaf cells (gb_core, gb_pa), lumped passives, the controller's d_cosim wrapper |
| rtl/, tb/ | the controller gb_ctrl and its self-checking testbench |
| benches/ | ngspice testbenches, one a figure group, and the model's block and chain decks |
| gurneyband/ | measurement code (coherent DFT, compression, PAE, settling, bandwidth, stability), the model and its bench |
| scripts/ | controller synthesis to kit cells and its SPICE view, the controller's flow, the GDS and extraction steps of the layout, the crossings runner, the model's records, the datasheet and picture generators |
| crossings/ | the crossing corners' configuration and the power-up testbench with vdd absent |
| signoff/ | the sign-off configurations of the chain and of the drawn core, the locked limits and the list of open items |
| doc/ | datasheet (generated by scripts/datasheet.py), design review table, design notes, crossing record, attempt records, model curves (generated by scripts/model_curves.py), pictures of the layout and schematics |

## Quick start

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45
with d_cosim and Icarus, xschem, Magic, Yosys with read_slang, OpenROAD with its flow
scripts in `$FLOW_HOME`, Python 3.11 with numpy, scipy, scikit-rf, pytest, matplotlib and
the klayout module, and the `signoff` command, which judges every figure against the
specification. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means every failure is on the list of open items in signoff/pending.

Set up, build and test:

    python3 -m pip install numpy scipy scikit-rf pytest matplotlib
    make all && make test && make logic

`make` stops at once with the path it looked for when `$PDK_ROOT` holds no ihp-sg13g2 kit.
While designing, run one bench at one corner with one run (`--samples 0` leaves out the
mismatch samples), and give each worker its own output folder:

    signoff sim signoff/gurneyband.toml ac_x --corner tt --samples 0
    signoff sim signoff/gurneyband.toml comp_s --corner ss_hot --out build/signoff/mine

Each call prints every figure the bench prints and whether each row is met. The output
folder (build/signoff/gurneyband unless `--out` is given) holds spec/table.md (the rows),
spec/values.csv (every figure with its corner and sample) and one folder a run,
spec/BENCH/CORNER, with the deck as run (run.sp), ngspice's log (run.log), the data files
the bench wrote (ac.txt, comp.txt, comp_curve.csv, stab_curve.csv, wake.txt and so on) and
the post step's log.

| Bench | Drives | Prints |
|---|---|---|
| ac_s, ac_x | AC of gb_pa between 50 ohm ports, static controls of one state | gain_db, bw_ghz |
| stab_s, stab_x | Z matrix by current injection, 0.1 to 20 GHz, one state | k_min, delta_max and each two-port's K and delta |
| comp_s, comp_x | one transient from the operating point, the input stepped level by level | op1db_dbm, pae_pct, psat_dbm, lv_peak_v, hv_peak_v, main current, first_vs_ac_db, drift |
| wake_s, wake_x | the controller as RTL, en and band raised together | wake_ns, vc_main at its peak and at the end of fc |
| startup | a rail ramp and a wake from power-down, controller as RTL | start_ns |
| pd | en low, clock running, controller as kit cells | ipd_ua |
| quiescent | no RF, controller as kit cells, both states | pdc_mw |
| chain | the whole IP with the controller: wake in X, sleep, wake in S, band change to X | gain_db, sleep_ua |
| omn | AC of the output network in each state | efficiency, drain loads, trap and common-mode loop |
| model | block simulations, the fitted model, the extracted chain's 8.5 GHz compression (tt) | op1db_error_db, model_op1db_dbm, chain_op1db_dbm |
| logic | the controller's self-checking testbench in Icarus (`make logic`) | failures, unknown_outputs |
| flow | the controller through the kit's stock OpenROAD flow (`make flow`) | setup_slack_ns, hold_slack_ns, route_violations |

Run the whole sign-off (about half an hour on eight cores), the drawn core's own
configuration, the datasheet from a finished run, or the crossing corners (outside CI):

    signoff run signoff/gurneyband.toml
    signoff run signoff/gb_core.toml
    make datasheet RUN="the signoff run of commit ..."
    make crossings

`.ci/run` does all of this but the crossings from a clean clone, installs what it uses
and prints the open items.
