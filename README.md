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

Every figure below comes from `signoff sim signoff/gurneyband.toml BENCH --corner C
--samples 0` on the schematic (transistors with junction areas computed by the models,
estimated wire loads, lumped passives), one bench at one corner, on the design as
committed. No layout is drawn yet, so no figure is extracted, and the mismatch rows run
only in the whole sign-off (their spread comes from the `.ci/run` of this design). Each
cell is the worst value of the row at that corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Bench | CPU a run at tt |
|---|---|---|---|---|---|---|---|---|
| gain_s | at least 12 dB | 17.3 | 13.3 | 12.3 | 20.4 | 20.0 | ac_s | 0.1 min |
| gain_x | at least 12 dB | 17.8 | 13.2 | 15.5 | 15.5 | 18.7 | ac_x | 0.1 min |
| bw_s | at least 0.6 GHz | 0.71 | 0.75 | 0.75 | 0.69 | 0.68 | ac_s | |
| bw_x | at least 1.2 GHz | 1.48 | 1.46 | 1.29 | 2.16 | 1.60 | ac_x | |
| op1db_x (out of reach) | at least 9 dBm | **-1.9** | **-4.6** | **-2.7** | **-4.5** | **0.4** | comp_x | 7.1 min |
| pae_s | at least 15 % | **12.1** | **10.9** | 16.4 | **8.0** | **12.8** | comp_s | 3.7 min |
| op1db_s (stretch) | at least 14 dBm | 7.6 | 7.0 | 9.3 | 6.4 | 8.0 | comp_s | |
| pae_x (stretch) | at least 8 % | 0.7 | 0.4 | 1.0 | 0.3 | 1.1 | comp_x | |
| wake_s | at most 100 ns | 65.0 | 72.2 | 59.6 | 66.1 | 60.3 | wake_s | 1.5 min |
| wake_x | at most 100 ns | 36.2 | 43.5 | 38.8 | 38.4 | 31.3 | wake_x | 3.0 min |
| ipd (ff_hot only) | at most 20 uA | | | | 5.1 | | pd | 1.7 min |
| pdc_q (tt only) | at most 130 mW | 88.2 | | | | | quiescent | 1.7 min |
| startup | at most 50 ns | 6.3 | 5.4 | 8.3 | 3.3 | 6.2 | startup | 0.5 min |
| k_s | at least 1 | 2.74 | 2.74 | 2.81 | 2.67 | 2.74 | stab_s | 0.3 min |
| delta_s | at most 1 | 0.816 | 0.813 | 0.811 | 0.824 | 0.820 | stab_s | |
| k_x | at least 1 | 2.01 | 2.42 | 2.15 | 2.27 | 1.54 | stab_x | 0.5 min |
| delta_x | at most 1 | 0.814 | 0.812 | 0.806 | 0.824 | 0.824 | stab_x | |
| function_tt, function | at least 12 dB | 17.1 | **11.9** | 12.3 | 15.1 | 18.5 | chain | 14 min |
| logic_bench, logic_reset | 0 | 0, 0 | | | | | logic | under 0.1 min |
| gain_x_mismatch (16 samples at tt) | at least 12 dB | 17.5 to 18.1 | | | | | ac_x | |
| pdc_q_mismatch (16 samples at tt) | at most 130 mW | up to 92.1 | | | | | quiescent | |

Figures in bold miss their row and stand in signoff/pending with their reasons. The rows
model_op1db_x, flow_setup, flow_hold and flow_route have no bench yet. The CPU times were
taken with ten runs sharing eight cores, so they read about 15 % high. quiescent runs
17 times in the sign-off (tt and 16 mismatch samples), ac_x 21 times.

Device peaks up to each state's compression point, against the project's goals of 1.5 V
across any pair of sg13_lv terminals and 3.6 V for sg13_hv (comp_s and comp_x). signoff's
goals check reads only the figures of specification rows and never measures these, so the
four goals stand in signoff/pending with that reason, and `.ci/run` prints every comp run's
comp_stress.csv after the sign-off:

| Peak | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| sg13_lv, S state | 1.30 | 1.30 | 1.39 | 1.29 | 1.34 |
| sg13_lv, X state | 1.45 | 1.40 | 1.48 | 1.36 | **1.54** |
| sg13_hv, S state | 2.39 | 2.22 | 2.38 | 2.57 | 2.61 |
| sg13_hv, X state | 2.35 | 2.15 | 2.16 | 2.53 | 2.56 |

Every sg13_lv peak is a driver drain to bulk, and in X it passes 1.5 V at ff_cold, which
stands in signoff/pending. The sg13_hv peak is the drain to bulk of the sink under the
vdd_io feed's mirror diode (that drain sits about 1 V under vdd_io), except in S at the
slow corners, where it is the main stage's common gate, gate to bulk.

Other figures from the same runs:

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| vc_main, peak over the wake (V) | 1.82 | 1.93 | 1.98 | 1.70 | 1.72 | wake_s |
| vc_main at the end of fc, S (V) | 1.81 | 1.88 | 1.91 | 1.70 | 1.72 | wake_s |
| Main current at rest, both sides, S / X (mA) | 9.1 / 39.2 | 7.2 / 34.3 | 5.4 / 24.2 | 12.9 / 55.0 | 10.0 / 41.0 | comp_s, comp_x |
| Output network efficiency, S / X (%) | 64.2 / 40.3 | 63.0 / 34.6 | 64.3 / 36.5 | 63.7 / 43.9 | 64.5 / 45.4 | omn |
| Drain load, S (ohm) | 119 + j6 | 107 - j3 | 105 - j1 | 135 + j20 | 130 + j22 | omn |
| S2's switched capacitance (fF) | 427 | 479 | 481 | 374 | 375 | omn |
| Worst trap impedance at 8.5 GHz, 10 % on C and wire (ohm) | 2.88 | 3.67 | 3.67 | 4.51 | 4.51 | omn |
| Worst common-mode loop, 2.5 to 18 GHz (ohm) | 2.55 | 2.42 | 2.53 | 2.64 | 2.74 | omn |

At tt the quiescent power is 28.2 mW in S and 88.2 mW in X, of which vdd_io carries
0.42 mA (1.4 mW). In power-down at ff_hot vdd_io draws 0.75 uA of the 5.1 uA. The
trap exceeds its 3 ohm budget at the corners with 10 % on both its capacitor and its
wire, which the budget allows for but no row holds.

The X-band compression row is out of reach on this kit (the design review, R12), and
S-band PAE misses 15 % everywhere but ss_cold. The main stage compresses at its cascode
knee near 7.6 dBm, while the driver and bias draw about 15 mW that the main stage's
output cannot carry to 15 %. The attempts are recorded in doc/attempts. The chain's
transient X gain runs about 1.3 dB below its AC gain at ss_hot, which takes the function
row under 12 dB there.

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
| xschem/ | leaf cells: gb_bias, gb_driver, gb_main, gb_s1, gb_s2, gb_trap, gb_swdrv |
| spice/ | levels above the leaf cells (gb_core, gb_pa), lumped passives, the controller's d_cosim wrapper |
| rtl/, tb/ | the controller gb_ctrl and its self-checking testbench |
| benches/ | ngspice testbenches, one a figure group |
| gurneyband/ | measurement code: coherent DFT, compression, PAE, settling, bandwidth, stability |
| scripts/ | controller synthesis to kit cells and the generator of its SPICE view |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review table, design notes, attempt records |

## Running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and
Icarus, xschem, Yosys with read_slang, Python 3.11 with numpy, scipy, scikit-rf, pytest
and matplotlib, and the `signoff` command, which judges every figure against the
specification. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means every failure is on the list of open items in signoff/pending.

Set up, build and test:

    python3 -m pip install numpy scipy scikit-rf pytest matplotlib
    make all && make test

Run the whole sign-off (about half an hour on eight cores), or one bench at one corner:

    signoff run signoff/gurneyband.toml
    signoff sim signoff/gurneyband.toml ac_x --corner tt

`.ci/run` does all of this from a clean clone, installs what it uses and prints the open items.
