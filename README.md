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
                  | src_drv    |           | src_main      ct_pa
                [trap]      [gb_bias] <-- bias_en, fc, drv_hi         [trap]  [trap]
 en, band, clk, rst_n --> [gb_ctrl] --> [gb_swdrv: level shifters] --> switch gates and channels
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, single ended, 50 ohm |
| rfout | output | RF output, single ended, 50 ohm |
| vdd | supply | 1.2 V: driver, bias, controller, level-shifter inputs |
| vdd_pa | supply | 1.5 V: main stage, switch drivers |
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

Run the whole sign-off (about CI_MINUTES minutes on eight cores), or one bench at one corner:

    signoff run signoff/gurneyband.toml
    signoff sim signoff/gurneyband.toml ac_x --corner tt

`.ci/run` does all of this from a clean clone, installs what it uses and prints the open items.
