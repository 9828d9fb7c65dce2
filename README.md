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
follow the sg13_hv threshold over corners, so an off common source's drain stays near
1.15 V. vc_main must be a DC level, because ngspice's AC analyses (and the chip's own
operating point) have no clocked pump or rectified lift to rely on. Asleep, vc_main is
held at vdd_pa by a switch that is on by default, and nothing on vdd_io conducts.

## Results

Every figure below comes from the whole `signoff run signoff/gurneyband.toml` of `.ci/run`
on a clean clone of this design, which ended SIGNOFF OPEN in 56 minutes on eight cores. The
netlists are the schematic (transistors with junction areas computed by the models,
estimated wire loads, lumped passives). No layout is drawn yet, so no figure is extracted.
Each cell is the worst value of the row at that corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Bench | Bench time at tt |
|---|---|---|---|---|---|---|---|---|
| gain_s | at least 12 dB | 16.9 | 12.8 | 13.4 | 18.7 | 18.7 | ac_s | 0.1 min |
| gain_x | at least 12 dB | 18.0 | 12.8 | 15.1 | 17.2 | 19.5 | ac_x | 0.1 min |
| bw_s | at least 0.6 GHz | 1.32 | 1.53 | 1.42 | 1.30 | 1.23 | ac_s | |
| bw_x | at least 1.2 GHz | 1.57 | 2.06 | 1.95 | **0** | **0** | ac_x | |
| op1db_x | at least 9 dBm | **-4.1** | **-9.8** | **-6.2** | **-4.0** | **0.2** | comp_x | 11.7 min |
| pae_s | at least 15 % | **1.9** | **0.8** | **2.1** | **1.5** | **4.0** | comp_s | 5.3 min |
| op1db_s (stretch) | at least 14 dBm | 0.8 | -3.7 | -0.9 | 1.4 | 4.5 | comp_s | |
| pae_x (stretch) | at least 8 % | 0.6 | 0.2 | 0.6 | 0.4 | 1.4 | comp_x | |
| wake_s | at most 100 ns | 47.1 | 68.2 | 71.2 | 37.9 | 49.9 | wake_s | 2.0 min |
| wake_x | at most 100 ns | 42.1 | 67.0 | 68.4 | 36.4 | 34.2 | wake_x | 7.1 min |
| ipd (ff_hot only) | at most 20 uA | | | | 3.8 | | pd | 5.5 min |
| pdc_q (tt only) | at most 130 mW | 75.3 | | | | | quiescent | 4.0 min |
| startup | at most 50 ns | 5.3 | 5.4 | 7.0 | 3.1 | 5.1 | startup | about 20 min |
| k_s | at least 1 | 1.60 | 2.47 | 1.82 | **0.78** | **0.18** | stab_s | 0.2 min |
| delta_s | at most 1 | 0.891 | 0.890 | 0.892 | 0.888 | 0.890 | stab_s | |
| k_x | at least 1 | 1.48 | 2.42 | 1.78 | **0.90** | **0.29** | stab_x | 0.2 min |
| delta_x | at most 1 | 0.889 | 0.892 | 0.892 | 0.884 | 0.884 | stab_x | |
| function_tt, function | at least 12 dB | 16.8 | **11.9** | 13.3 | 16.9 | 18.7 | chain | 14.0 min |
| gain_x_mismatch (16 samples at tt) | at least 12 dB | 17.5 | | | | | ac_x | |
| pdc_q_mismatch (16 samples at tt) | at most 130 mW | 79.6 | | | | | quiescent | |
| logic_bench, logic_reset | 0 | 0, 0 | | | | | logic | under 0.1 min |

Figures in bold miss their row and stand in signoff/pending with their reasons. The rows
model_op1db_x, flow_setup, flow_hold and flow_route have no bench yet. Bench times are the
wall time of one single-threaded `signoff sim` run at tt with other runs sharing the machine.
In one corner of comp_x the operating point converged only through ngspice's transient
fallback, which signoff notes.

Other figures at tt, from `signoff sim` runs of the same design (omn is the project's own bench and has no row):

| Figure | S state | X state | Bench |
|---|---|---|---|
| Output network efficiency | 62.3 % | 61.4 % | omn |
| Differential load at the drain terminals | 19.8 + j45.1 ohm | 27.7 + j49.1 ohm | omn |
| Worst trap impedance at 8.5 GHz, 10 % on C and L | 1.43 ohm | | omn |
| Worst common-mode loop, ct_pa to src_main, 2.5 to 18 GHz | 2.37 ohm | | omn |
| Saturated output power | 7.2 dBm | 2.1 dBm | comp_s, comp_x |
| Quiescent current, vdd and vdd_pa | 10.5 mA, 33.0 mA | 21.4 mA, 33.1 mA | comp (first level) |
| Power-down current, tt (first cut) and ff_hot | 2.8 uA, 3.8 uA | | pd |

The chain bench prints the supply current 25 to 45 ns after the chain goes to sleep
(42 uA at tt). It still holds the recharge of the switch channels after a band change, so
the power-down figure is the pd bench's.

The X OP1dB and S PAE rows are far from their limits. The sg13_hv common gate passes only
part of its current at 8.5 GHz, and the driver clips into the interstage first; its drains
pass the 1.5 V allowed across sg13_lv terminals at the top compression level in X. The
attempts so far are recorded in doc/attempts. At the fast corners the main stage's
common-mode two-port loses unconditional stability near 7.2 GHz, and the X state's S-band
response rises above its 8.5 GHz gain.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, single ended, 50 ohm |
| rfout | output | RF output, single ended, 50 ohm |
| vdd | supply | 1.2 V: driver, bias, controller, level-shifter inputs |
| vdd_pa | supply | 1.5 V: main stage, switch drivers |
| vdd_io | supply | 3.3 V, the chip's I/O rail: gate bias of the main stage's common gate only (about 0.4 mA awake, none asleep) |
| vss | ground | package ground through four bond wires |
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

Run the whole sign-off (about an hour on eight cores), or one bench at one corner:

    signoff run signoff/gurneyband.toml
    signoff sim signoff/gurneyband.toml ac_x --corner tt

`.ci/run` does all of this from a clean clone, installs what it uses and prints the open items.
