# LUFBA

LUFBA is a duty-cycled biopotential band-pass amplifier for a wearable ECG and EEG patch chip in SKY130.
The electrode couples through C1 (10 pF) into the inverting input of a folded-cascode OTA, and C2 (1 pF)
closes the loop, so the midband gain is C1/C2 (20 dB). A segmented pseudo-resistor across C2 sets the DC
level and the high-pass corner. Each of its eight segments has its own gate, driven by a low-threshold
PMOS pair whose common source follows the average of the segment's two end nodes, so the resistance
holds as the signal swings. Every PMOS of the pseudo-resistor sits in a well on vdd, which keeps the
drive's thresholds and body effect cancelled and its devices saturated from the slow cold to the fast
hot corners. A 4-bit current DAC programs the corner, which goes as about (code + 1) to the power 2.2.
The amplifier powers down between acquisition windows, and a sequencer holds fast-settle switches for
16 cycles of a 32.768 kHz clock after enable. The output is on its baseline within about 0.1 ms, and
the signal path is live 18 to 19 clock periods (549 to 580 us) after enable.

```
                  C1 10p                          C2 1p
 vin ──electrode──||──┬── xn ─────────────────────||────────────┐
                      │   ┌──[lufba_pr, 8 segments]──┐          │
                      │   ├──────────[S1]────────────┴──────────┤
                      └──(−)                                    │
                          lufba_ota ────────────────────────────┴── vout ── 2 pF
                      ┌──(+)                                    [S3 to vref in power-down]
 vref ─────────||─────┴── xp   C1' 10p and C2' 1p to vref, lufba_pr and S2 from xp to vref
 ibias 1 uA ─> lufba_bias ─> OTA, pseudo-resistor tails, DAC unit ─> lufba_idac (code) ─> both pseudo-resistors
 en, clk ─> lufba_seq ─> pd, fs
```

## Results

Every figure below is from the run `make test` by `.ci/run` on a clean clone of commit 9628cbd
(`signoff run signoff/lufba.toml`), over the five corners of the specification: tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, 0 C), ss_hot (ss, 1.62 V, 70 C), ff_hot (ff, 1.98 V, 70 C) and fs_hot (fs,
1.98 V, 70 C). The drawn core (OTA, PR, PR', capacitors and switches) is simulated from its extracted
layout with capacitance, and the bias block, the DAC, the input inverters and the kit buffers of the
sequencer from their schematics with junction areas and estimated wire loads. Every bench drives ibias
from a PMOS mirror on vdd.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| Function, gain of a 5 mV 200 Hz tone after enable, 300 mV offset (dB) | 19.5 to 20.5 | 19.95 | 19.96 | 19.95 | 19.95 | 19.94 |
| Midband gain, code 0 (dB) | 19.5 to 20.5 | 20.20 | 20.19 | 20.18 | 20.21 | 20.21 |
| Midband gain, code 15 (dB) | 19.5 to 20.5 | 20.23 | 20.21 | 20.21 | 20.26 | 20.27 |
| Low-pass corner, code 0 (kHz) | 10 or more | 55.0 | 56.8 | 48.3 | 50.6 | 49.7 |
| High-pass corner, code 0 (Hz) | 2 or less | 0.28 | 0.24 | 0.25 | 0.39 | 0.52 |
| High-pass corner, code 15 (Hz) | 10 or more | 130.7 | 114.7 | 106.5 | 151.0 | 165.6 |
| THD, 30 mV peak at 10 Hz, code 0 (%) | 1 or less | 0.052 | 0.041 | 0.043 | 0.066 | 0.20 |
| Input noise, 1 Hz to 10 kHz, code 0, by .noise with the inputs' junction shot noise (uVrms) | 20 or less | 12.4 | 11.6 | 13.7 | 14.3 | 14.8 |
| Settling after enable, worst of codes 0 and 15 and offsets of +/-300 mV (ms) | 2 or less | 0 | 0.101 | 0.096 | 0 | 0.083 |
| Settling after a window that ended at a 300 mV output peak (ms) | 2 or less | 0 | 0.094 | 0.088 | 0 | 0.076 |
| Phase margin (deg) | 60 or more | 88.8 | 88.7 | 88.8 | 88.9 | 89.0 |
| Bias start-up (us) | 250 or less | 95.2 | 104.1 | 97.7 | 83.8 | 84.1 |
| Supply current, code 15 (uA) | 8 or less | 2.97 | | | | |

The rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| v(xp) - v(vref) at code 0 (mV) | 50 or less | 0.27 | 0.05 | 27.0 | 22.1 | 16.6 |
| Gross junction current on each input, code 0 (fA) | 160 or less | 0.76 | 0.14 | 73.4 | 73.5 | 73.5 |
| OTA tail headroom, code 0 (mV) | 150 or more | 678 | 436 | 559 | 934 | 997 |
| Supply rejection, lower of 50 Hz and 1 kHz and of codes 0 and 15 (dB) | 60 or more | 67.1 | 62.4 | 64.0 | 66.5 | 66.0 |
| Final level against vref 200 ms after enable, worst case (mV) | within 50 | -0.10 | -0.16 | -0.16 | -0.13 | -0.20 |
| Reference mirror current while running (uA) | 0.98 or more | 0.999 | 0.993 | 0.997 | 1.005 | 1.006 |
| Model against transistors at code 8: high-pass / low-pass corner error (%) | 15 / 10 | 2.3 / 6.1 | 1.4 / 5.3 | 1.8 / 6.2 | 3.1 / 7.8 | 3.3 / 8.7 |
| Model against transistors, mean passband gain error (dB) | within 0.2 | -0.12 | -0.11 | -0.11 | -0.16 | -0.15 |

At 85 C, 15 C above the range, the ac rows hold at the three hot corners: the gain is 20.18 to
20.27 dB, the low-pass corner 45.5 kHz or more, code 0 at 0.28, 0.48 and 0.79 Hz and code 15 at 106.0,
155.2 and 190.8 Hz at ss_hot, ff_hot and fs_hot. A fifth of the gross junction current added into xn
(row settle_leak, ss_hot) leaves the output 2.37 mV below vref 200 ms after enable and settles in
0.096 ms. The output is then still drifting, with a time constant of about 0.6 s, towards its operating
point with that current, 8.16 mV below vref (row settle_leak_steady, added after that run and measured
by `signoff sim signoff/lufba.toml settle_leak --corner ss_hot`, extracted). The DAC's largest step error is under 1e-7 LSB at every corner and 0.18 LSB over 24 mismatch
samples (rows idac_dnl and idac_dnl_mismatch, limit 0.5 LSB).

The midband gain is the largest value of the response. At code 0 it lies at 3.5 to 9 Hz, 0.2 to
0.25 dB above the 19.96 dB of 1 kHz. At code 15 the rise follows the chain's higher conductance up to
1.6 to 2.5 kHz, 0.25 to 0.45 dB above the gain at 10 kHz (ac bench, schematic and extracted core,
`signoff sim signoff/lufba.toml ac --at code=0,15`, Design notes). With 24 mismatch samples, the code
0 corner reaches 0.44 Hz at tt and 0.76 Hz at fs_hot at the mean plus three sigma (limit 2 Hz), the
code 15 corner 83.2 Hz at tt and 70.7 Hz at ss_hot at the mean minus three sigma (limit 10 Hz), and the
code 15 gain at fs_hot stays within 20.25 to 20.29 dB. A settling time of 0 means that the output never
left the 20 mV band after enable.

The drawn core alone (`signoff run signoff/lufba_core.toml`, same run) has no DRC error in the kit's
KLayout deck or in Magic's full rules, matches its schematic in LVS (781 devices and 16 ports), and
gives a midband gain of 20.18 to 20.22 dB over the five corners on its block bench with bench bias
currents, from its extraction. It covers 75812 um2. That run ends in SIGNOFF PASS. Its notes name the
OTA, PR and switches as not laid out, because they are drawn inside lufba_core and have no layout of
their own.

The sequencer's self-checking testbench around the model counts no failed check, its reset test finds
no unknown output (rows seq_bench and seq_reset, bench seq), and the sequencer routed by the stock
OpenROAD flow on sky130hd has a worst setup slack of 1.41 ns, a worst hold slack of 0.16 ns and no
routing, antenna or DRC violation at the slow and fast corners with a 5% derate (rows flow_setup,
flow_hold and flow_violations, bench flow). Four planted faults are caught: pr_bias_swapped (row
hp_code0), dac_bit3_halved (row idac_dnl of the DAC's code-table bench idac_codes), seq_hold_short
(row seq_bench) and, in the core's configuration, caps_dummy_column (LVS).

Of the stretch rows, THD for a 60 mV peak input at tt is 0.67% against a goal of 1%, and the
power-down current, with the reference's mirror branch counted, is 3.38 nA at fs_hot against a goal
of 20 nA. What is not met is listed in `signoff/pending`, which every CI run prints: four budgets of
the plan for the pseudo-resistor, each with its best figure and the attempts recorded in the design
notes. `.ci/run` took 19.7 minutes (1182 s) on that clean clone on 8 cores of its own, ending in
SIGNOFF PASS for both configurations, and 14.7 minutes (880 s) on a clean clone of commit 2ae9bcf, which
adds row settle_leak_steady, again ending in SIGNOFF PASS for both. Longer sweeps are make targets whose results are recorded in the
documents: the crossings (Corner crossings), the settle run over 24 mismatch samples, the
leakage-difference settle case at ff_hot and fs_hot, the gmin check (Design review), THD from both
starts (the record thd_start.txt), and the model's code table and distortion (the records).

## Ports

| Port | Kind | Notes |
|---|---|---|
| vin | analog input | electrode, vref plus up to 300 mV of offset |
| vref | analog input | vdd/2, from the chip's reference buffer |
| vout | analog output | drives the 2 pF sampler of the next ADC |
| ibias | current input | 1 uA into the pin, not counted in the supply current |
| pd | digital input | high is power-down |
| fs | digital input | high closes the fast-settle switches S1 and S2 |
| code0 to code3 | digital inputs | high-pass code, static |
| vdd, vss | supply | 1.62 to 1.98 V |

## Blocks

| File | Subcircuit | Contents |
|---|---|---|
| spice/lufba_ota.spice | lufba_ota | folded cascode, low-threshold PMOS input pair, self-cascode sources |
| spice/lufba_pr.spice | lufba_pr | eight segments, each one 0.42/20 um resistor device with its averaging pair, two diodes and a code-current sink |
| spice/lufba_idac.spice | lufba_idac | (code + 1) units of 10 nA on two matched outputs |
| spice/lufba_bias.spice | lufba_bias | mirrors of the 1 uA reference, all cut in power-down, the reference's own path included |
| spice/lufba_fsw.spice | lufba_fsw | S1 and S2 as low-threshold PMOS, S3 as a transmission gate |
| spice/lufba_core.spice | lufba_core | OTA and the feedback network with 44 MIM units of 0.5 pF |
| spice/lufba.spice | lufba | core, DAC, bias and the input inverters |
| rtl/lufba_seq.sv | lufba_seq | two-flop synchroniser, hold counter, pd and fs |
| model/lufba_amp.sv | lufba_amp | real-number model of the whole amplifier, parameters per corner from block simulations |

The core (lufba_core) is drawn. layout/lufba_core.tcl places and wires the cells that layout/ota.tcl,
layout/pr.tcl, layout/caps.tcl and layout/fsw.tcl draw from the kit's Magic device generators, and
writes build/layout/lufba_core.gds (`make layout`). Each block's procedure returns its size and pin
positions, and the core is placed and routed from them. The OTA's input pair is a common-centroid row
with dummies inside a guard ring, and its folding sinks share one centroid in both halves of the
self-cascode. The 44 capacitor units form one common-centroid array inside a ring of 34 dummies with
every top plate on xn or xp. PR and PR' are equal cells of eight identical segment tiles side by side,
whose resistor devices form one diffusion strip. A met5 plate on vss covers the array, the input
spines and both pseudo-resistors. The core measures 419 by 181 um (0.076 mm2).

The testbenches are plain ngspice decks under benches/. The sequencer runs in d_cosim under Icarus, and
its outputs reach the amplifier through sky130_fd_sc_hd__buf_2 cells in transistors. The measurements
of corner frequency, THD, tone gain, settling and start-up are Tcl procedures under measure/, tested by
tests/measure/run.tcl.

## Fully differential version

A multi-channel front end takes LUFBA in a fully differential form, built beside the single-ended
amplifier from the same pseudo-resistor, bias block and DAC. Each side has the single-ended network: C1
from its electrode into one OTA input, C2 and a pseudo-resistor from that input to the opposite output,
and a fast-settle switch across C2. The feedback from xn closes to voutp and that from xp to voutn, so
voutp − voutn = −(C1/C2)(vinp − vinn). The 44 MIM units are C1 and C2 of both sides.

```
                 C1 10p                                 C2 1p
 vinp ──electrode──||──┬── xn ──────────────────────────||──────────┐
                       │   ├──[lufba_pr, 8 segments]──────────────────┤
                       │   ├──────────[S1]────────────────────────────┤
                       └──(−)                                         │
                           lufba_ota_fd ── outp ──────────────────────┴── voutp ── 2 pF
                       ┌──(+)          ── outn ──────────────────────┬── voutn ── 2 pF
                       │   ├──────────[S2]────────────────────────────┤
                       │   ├──[lufba_pr, 8 segments]──────────────────┤
 vinn ──electrode──||──┴── xp ──────────────────────────||──────────┘
                 C1 10p                                 C2 1p
 voutp ──||── sense ──||── voutn   (1 pF a side, S4 to vref in power-down) ─> common-mode pair in lufba_ota_fd
 S3: voutp and voutn to vref in power-down; bias, DAC (one output to each chain), inverters and sequencer as above
```

The OTA is the single-ended folded cascode with two outputs, each with its own dominant pole on its
2 pF load, and a continuous-time common-mode loop. The outputs' common mode is sensed by two MIM units
from each output to a sense node, which neither loads the outputs nor puts a dc path on them. A
low-threshold PMOS pair compares the sense node with vref and feeds both folding nodes alike. The sense
node has no dc path while the amplifier runs: S4 sets it to vref in power-down, while S3 holds both
outputs there, so every window starts with the sense capacitors empty. The sinks' reference is copied
inside the OTA from its tail reference, so that the loop corrects only the OTA's own mirror errors, and
ib_casc biases the cascodes alone.

| Port | Kind | Notes |
|---|---|---|
| vinp, vinn | analog inputs | electrodes, vref plus up to 300 mV of differential and 300 mV of common-mode offset |
| vref | analog input | vdd/2, from the chip's reference buffer; the common-mode loop holds (voutp + voutn)/2 there |
| voutp, voutn | analog outputs | each drives 2 pF of the next ADC's sampler |
| ibias, pd, fs, code0 to code3, vdd, vss | | as for the single-ended amplifier |

| File | Subcircuit | Contents |
|---|---|---|
| spice/lufba_ota_fd.spice | lufba_ota_fd | folded cascode with two outputs, its own sink reference, and the common-mode pair with its 2 uA tail |
| spice/lufba_fsw_fd.spice | lufba_fsw_fd | S1 and S2 as low-threshold PMOS, S3 as transmission gates on both outputs, S4 on the sense node |
| spice/lufba_core_fd.spice | lufba_core_fd | the FD OTA, two lufba_pr, the switches, 44 MIM units as C1 and C2 and 4 as the sense capacitors |
| spice/lufba_fd.spice | lufba_fd | FD core, lufba_bias, lufba_idac and the input inverters |

The benches under benches/fd drive the two electrodes, each 51 kOhm parallel 47 nF, with 300 mV of
differential and 300 mV of common-mode offset, and load each output with 2 pF. They read the output
differentially with the measurements of the single-ended benches. Benches that start running from
their operating point hold the sense node with 1 Tohm from each output, which gives the operating point
the state that power-down leaves, and the others start in power-down. The CMRR and supply rejection at
50 Hz are gated as signed ratios, the common-mode or supply gain to the differential output over the
differential gain, in phase and in quadrature with the input, each at three sigma over 24 fixed seeds
within plus and minus 0.0007 (60 dB for the magnitude). The kit's models draw every MIM unit's area in
a mismatch sample, so the array's ratio error is the kit's own.

Every figure below is from `signoff run signoff/lufba_fd.toml` (kind models, schematic), run by `make test` in `.ci/run` on a clean clone of commit ba4f9f2.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| Function, gain of a 5 mV 200 Hz differential tone after enable (dB) | 19.5 to 20.5 | 19.95 | 19.95 | 19.95 | 19.94 | 19.94 |
| Midband gain, code 0 (dB) | 19.5 to 20.5 | 20.15 | 20.14 | 20.13 | 20.16 | 20.15 |
| Midband gain, code 15 (dB) | 19.5 to 20.5 | 20.17 | 20.16 | 20.16 | 20.20 | 20.20 |
| Low-pass corner, code 0 (kHz) | 10 or more | 46.1 | 46.1 | 39.3 | 43.8 | 42.7 |
| High-pass corner, code 0 (Hz) | 2 or less | 0.30 | 0.24 | 0.26 | 0.41 | 0.55 |
| High-pass corner, code 15 (Hz) | 10 or more | 135.7 | 118.6 | 110.0 | 157.4 | 172.6 |
| THD, 30 mV differential peak at 10 Hz, code 0 (%) | 1 or less | 0.020 | 0.018 | 0.016 | 0.025 | 0.041 |
| Input noise, 1 Hz to 10 kHz, code 0, with the junction shot noise and each resistor device's 4kT·gds (uVrms) | 20 or less | 15.1 | 14.2 | 16.6 | 17.3 | 17.9 |
| Settling after enable, codes 0 and 15, offsets of +/-300 mV (ms) | 2 or less | 0 | 0 | 0 | 0 | 0 |
| Differential output 200 ms after enable, worst case (mV) | within 50 | 0.15 | 0.28 | 0.00 | 0.00 | 0.00 |
| Phase margin, differential loop (deg) | 60 or more | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |
| Supply current, code 15 (uA) | 8 or less | 5.84 | | | | |
| Output common mode against vref after release, at rest (mV) | within 20 | -1.97 | -2.25 | -2.50 | -3.09 | -3.26 |
| Output common mode at 0.3 V a side, largest (mV) | within 20 | 1.96 | 2.25 | 2.50 | 3.09 | 3.26 |
| Common-mode phase margin, switches open / closed (deg) | 60 or more | 88.7 / 99.5 | 89.7 / 127.8 | 88.7 / 111.1 | 88.5 / 94.4 | 88.7 / 94.5 |

The rows of the FD version's own, from the same run:

| Row | Limit | Figure |
|---|---|---|
| Noise without the resistor devices' 4kT·gds / with a lumped 4kT·G a chain, worst corner (uVrms) | printed | 16.7 / 17.7 (fs_hot) |
| High-pass corner, code 0, mean plus three sigma of 24 seeds, fs_hot (Hz) | 2 or less | 0.74 |
| High-pass corner, code 15, mean minus three sigma of 24 seeds, ss_hot (Hz) | 10 or more | 80.4 |
| Gain at code 15, three sigma of 24 seeds, fs_hot (dB) | 19.5 to 20.5 | 20.19 to 20.21 |
| Output common mode at the operating point, three sigma of 24 seeds, fs_hot (mV) | within 20 | -7.8 to 9.3 |
| Gain / low-pass corner / code 0 / code 15 corner at 85 C, worst of ss_hot, ff_hot, fs_hot | as at 70 C | 20.20 dB / 38.1 kHz / 0.83 Hz / 109.5 Hz |
| CMRR at 50 Hz, code 0, in phase / in quadrature, three sigma of 24 seeds, tt and fs_hot | within 0.0007 each | 8.7e-4 (fs_hot) / -7.4e-4 (tt), not met |
| Supply to differential output at 50 Hz, codes 0 and 15, in phase / in quadrature, three sigma, tt and ss_cold | within 0.0007 each | 1.9e-3 / -6.5e-3 (tt, code 15), not met |
| CMRR at 50 Hz, code 15, over 24 seeds at tt and fs_hot (dB) | printed | 18.4 to 53.8 |
| Two chains' 50 Hz susceptance difference over G, sigma of 24 seeds, fs_hot | 0.28 or less, printed | 0.278 |
| THD at 60 mV differential peak, tt (%) | 1 or less, stretch | 0.059 |
| Power-down current at 70 C, reference's branch counted (nA) | under 20, stretch | 3.38 (fs_hot) |

Not met, and in `signoff/pending` with their attempts: the CMRR and supply rejection rows at code 0 (and code 15 for the supply), set by the
two chains' 50 Hz admittance mismatch and, for the supply, by the common-mode pair's well on vdd. Of
three attempts recorded in the design notes, only C1 and C2 doubled to 88 units meets them, at twice
the array and half the high-pass corners, which is a change of the plan's array that is not made.
The FD core is not drawn yet, so every FD figure is from the schematic.

`.ci/run` took 26.5 minutes (1588 s) on that clean clone on 8 cores of its own, against a budget of 60
minutes with the FD version. It ended in SIGNOFF PASS for lufba and lufba_core and in SIGNOFF OPEN for
lufba_fd, whose open rows are exactly the four in the pending list. Before the benches were fixed, one
FD settle run at ss_cold took about a minute on one core (2 minutes 8 seconds for both offset signs,
`signoff sim signoff/lufba_fd.toml settle --corner ss_cold --at code=0`).

## Use

The main job simulates the whole amplifier at the typical corner, bench by bench, and prints its figures:

    make sim

The tests build the sequencer and the core layout, run the measurement tests and run `signoff run` on
every configuration in signoff/: lufba.toml (kind models, every row of the specification, with the core
simulated from its extraction), lufba_core.toml (kind analog, DRC, LVS and extraction of the drawn
core and one row on its own block bench) and lufba_fd.toml (kind models, the fully differential
version's rows at the same five corners, schematic):

    make test

Other targets are `make layout` (the core's GDS in build/layout), `make seq` (the sequencer's reset
test and self-checking testbench in Icarus), `make flow` (the sequencer through the stock OpenROAD
flow on sky130hd, into build/flow), `make model-codes` and `make model-thd` (the model's high-pass
corner at every code at three corners and its THD against amplitude, into the records), `make plots`
(the datasheet's curves, into doc/plots), `make pr-bench` (pseudo-resistor
block bench at tt, ss_cold and ff_hot), `make settle-mismatch` (settle at code 0 over 24 mismatch
samples at tt), `make gmin` (the leakage benches at ss_hot with gmin lowered from 1e-17 to 1e-18 and
1e-19 S, and the code 0 corner at tt from 1e-15 to 1e-16 S), `make settle-leak` (the
leakage-difference settle case at ff_hot and fs_hot), `make thd-start` (the thd bench from its settled
start and from the earlier one, with and without klu), `make crossings` (each block's shortest bench and the ac bench at the seven corner
crossings, recorded in Corner crossings), `make sim-fd` (the FD benches at tt without mismatch samples)
and `make settle-fd-mismatch` (the FD settle at codes 0 and 15 over 24 mismatch samples at tt, recorded
in Design review).

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 (with d_cosim),
Icarus Verilog 13, Tcl 8.6, Magic, OpenROAD, Yosys, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`
and the sky130A PDK under `$PDK_ROOT`. `make plots` also needs gnuplot and the klayout module of
`$PYTHON_EXE`. The last line of a `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Documents

doc/datasheet.rst is the reference manual of the IP, with its pins, operating conditions, electrical
table, code table, enable timing, model, sequencer and integration notes, and the curves in doc/plots
(drawn by `make plots` from its own runs and from the model records in doc/records). doc/design_review.rst holds the review findings and the run that covers each. doc/design_notes.rst
holds the design failures met so far, with their causes and fixes. doc/pseudo_resistor.rst describes the
pseudo-resistor and its drive, and doc/crossings.rst the runs at the corner crossings.
