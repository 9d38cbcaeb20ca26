LUFBA datasheet
===============

LUFBA is a duty-cycled band-pass amplifier for biopotential electrodes (ECG and EEG) in SKY130. The
electrode couples through C1 (10 pF) into the inverting input of a folded-cascode OTA, and C2 (1 pF)
closes the loop, so the midband gain is C1/C2 (20 dB). A segmented pseudo-resistor across C2 sets the
DC level and the high-pass corner, which a 4-bit code programs from 0.28 Hz to 131 Hz at tt
(``make plots``, extracted). Each segment's gate follows the average of the segment's two end nodes, so its resistance holds
as the signal swings. The amplifier powers down between acquisition windows. After enable, a
sequencer holds the fast-settle switches for 16 cycles of a 32.768 kHz clock, and the signal path is
live 18 to 19 clock periods (549 to 580 us) after enable, with the output already on its baseline.

.. code-block:: text

                    C1 10p                          C2 1p
   vin ──electrode──||──┬── xn ─────────────────────||────────────┐
                        │   ┌──[lufba_pr, 8 segments]──┐          │
                        │   ├──────────[S1]────────────┴──────────┤
                        └──(−)                                    │
                            lufba_ota ────────────────────────────┴── vout ── 2 pF
                        ┌──(+)                                    [S3 to vref in power-down]
   vref ─────────||─────┴── xp   C1' 10p and C2' 1p to vref, lufba_pr and S2 from xp to vref
   ibias 1 uA ─> lufba_bias ─> OTA, pseudo-resistor tails, DAC unit ─> lufba_idac (code) ─> PR and PR'
   en, clk ─> lufba_seq ─> pd, fs

The IP consists of the transistor-level amplifier ``lufba`` (hand-written SPICE, with the core
``lufba_core`` drawn in Magic), the sequencer ``lufba_seq`` (synthesisable SystemVerilog) and the
real-number model ``lufba_amp`` (SystemVerilog) for chip-level simulation.

Sources of the figures
----------------------

Every figure names the run that made it and the view it was simulated on:

* **extracted**: the drawn core from its layout extraction with capacitance, and the bias block, the
  DAC, the input inverters and the sequencer's buffer cells from their schematics with junction areas
  and estimated wire loads. This is what sign-off simulates.
* **schematic**: every block from its schematic, the core included (``signoff sim --schematic``).
* **model**: the real-number model ``lufba_amp``. Its parameters come from block simulations at the
  same corner, whose own views are given with the model.
* **RTL**: the sequencer ``lufba_seq`` as written, in Icarus or in co-simulation with ngspice.
* **routed**: the sequencer after the stock OpenROAD flow, timed by the flow's finish stage.

The runs are ``make test`` (the whole sign-off run, ``signoff run signoff/lufba.toml``, on a clean
clone), ``make plots`` (``signoff sim`` of the ac, noise, settle and thd benches, with 16 codes at tt,
ss_cold and fs_hot) and the model records ``make model-codes`` and ``make model-thd``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Pin
     - Type
     - Description
   * - vin
     - analog input
     - Electrode, at vref plus up to 300 mV of DC offset
   * - vref
     - analog input
     - Reference at vdd/2 from the chip's reference buffer
   * - vout
     - analog output
     - Amplifier output, drives the 2 pF sampler of the next ADC
   * - ibias
     - current input
     - 1 uA reference current into the pin
   * - pd
     - digital input
     - Power-down, active high
   * - fs
     - digital input
     - Fast settle, active high, closes S1 across C2 and S2 from xp to vref
   * - code0 to code3
     - digital inputs
     - High-pass code, static during a window (code3 is the most significant bit)
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

The sequencer ``lufba_seq`` has the pins clk (32.768 kHz), rst_n (asynchronous, active low), en
(asynchronous, synchronised inside), and pd and fs, which drive the amplifier's pins of the same names.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.62
     - 1.98
     - V
   * - Temperature
     - 0
     - 70
     - C
   * - Electrode DC offset at vin, against vref
     - -300
     - 300
     - mV
   * - Input signal at 10 Hz, for THD under 1%
     -
     - 30
     - mV peak
   * - Load capacitance on vout
     -
     - 2
     - pF
   * - Reference current into ibias
     - 1
     - 1
     - uA
   * - Source impedance of vref, as simulated
     -
     - 1
     - kOhm

The electrode is modelled in every bench as 51 kOhm in parallel with 47 nF, in series with its offset.

Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over the five sign-off corners: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C), ss_hot (ss, 1.62 V, 70 C), ff_hot (ff, 1.98 V, 70 C) and fs_hot (fs, 1.98 V, 70 C).
All rows are from ``make test`` on a clean clone at the commit that the README names, extracted. The
supply rejection rows are the lower of codes 0 and 15 at each corner, a small signal on vdd and on the
reference's mirror referred to the input, with vref held (bench psrr).

.. list-table::
   :header-rows: 1
   :widths: 44 10 10 10 12 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Midband gain, code 0
     - 20.18
     - 20.20
     - 20.21
     - dB
     - 19.5 to 20.5
   * - Midband gain, code 15
     - 20.21
     - 20.23
     - 20.27
     - dB
     - 19.5 to 20.5
   * - Gain of a 5 mV 200 Hz tone after enable, 300 mV offset
     - 19.94
     - 19.95
     - 19.96
     - dB
     - 19.5 to 20.5
   * - Low-pass corner, code 0
     - 48.3
     - 55.0
     - 56.8
     - kHz
     - 10 or more
   * - High-pass corner, code 0
     - 0.24
     - 0.28
     - 0.52
     - Hz
     - 2 or less
   * - High-pass corner, code 15
     - 106.5
     - 130.7
     - 165.6
     - Hz
     - 10 or more
   * - THD, 30 mV peak at 10 Hz, code 0
     - 0.041
     - 0.052
     - 0.20
     - %
     - 1 or less
   * - Input noise, 1 Hz to 10 kHz, code 0 (.noise)
     - 11.6
     - 12.4
     - 14.8
     - uVrms
     - 20 or less
   * - Settling after enable, codes 0 and 15, offsets of +/-300 mV
     - 0
     - 0
     - 0.101
     - ms
     - 2 or less
   * - Settling after a window that ended at a 300 mV output peak
     - 0
     - 0
     - 0.094
     - ms
     - 2 or less
   * - Phase margin
     - 88.7
     - 88.8
     - 89.0
     - degrees
     - 60 or more
   * - Bias start-up from power-down
     - 83.8
     - 95.2
     - 104.1
     - us
     - 250 or less
   * - Supply current, code 15, ibias excluded (tt only)
     -
     - 2.97
     -
     - uA
     - 8 or less
   * - Supply rejection, input-referred, 50 Hz
     - 62.4
     - 67.1
     - 67.1
     - dB
     - 60 or more
   * - Supply rejection, input-referred, 1 kHz
     - 62.4
     - 67.1
     - 67.1
     - dB
     - 60 or more

The midband gain is the largest value of the response. The gate capacitance of the pseudo-resistor's
drive turns the chain into an RC line, which lifts the response above C1/C2 near the high-pass corner
and up to a frequency that grows with the chain's conductance. At code 0 the peak lies at 3.5 to 9 Hz,
0.2 to 0.25 dB above the gain at 1 kHz (19.96 dB). At code 15 it lies at 1.6 to 2.5 kHz, and the
response falls from there by 0.25 to 0.45 dB to 10 kHz (``signoff sim signoff/lufba.toml ac
--at code=0,15``, schematic and extracted). Row gain_code15_mismatch_fs_hot holds that peak over 24 mismatch samples. A settling time of 0 means that the output never left the 20 mV band around
its level 200 ms after enable. The noise is a .noise estimate of the running amplifier.

Mismatch, 24 fixed-seed samples (``make test``, extracted):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Corner
     - Mean and 3 sigma
     - Unit
     - Limit
   * - High-pass corner, code 0, mean plus 3 sigma
     - tt
     - 0.44
     - Hz
     - 2 or less
   * - High-pass corner, code 0, mean plus 3 sigma
     - fs_hot
     - 0.76
     - Hz
     - 2 or less
   * - High-pass corner, code 15, mean minus 3 sigma
     - tt
     - 83.2
     - Hz
     - 10 or more
   * - High-pass corner, code 15, mean minus 3 sigma
     - ss_hot
     - 70.7
     - Hz
     - 10 or more
   * - Midband gain, code 15, mean minus and plus 3 sigma
     - fs_hot
     - 20.25 to 20.29
     - dB
     - 19.5 to 20.5

The high-pass corner's sigma over the same samples is 17.2% at code 0 and 13.1% at code 15 at tt,
13.8% at code 0 at fs_hot and 12.1% at code 15 at ss_hot. The pair current of each segment is the
difference of a fixed tail and the code sink, so their mismatch is amplified at high codes.

Temperature margin
~~~~~~~~~~~~~~~~~~

The ac bench also runs at 85 C, 15 C above the operating range, at the three hot corners (rows
gain_85c, lp_corner_85c, hp_code0_85c and hp_code15_85c of ``make test``, extracted), because the
junction leakage on the amplifier's inputs grows with temperature.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 10 14

   * - Parameter at 85 C
     - ss_hot
     - ff_hot
     - fs_hot
     - Unit
     - Limit
   * - Midband gain, codes 0 and 15
     - 20.18 to 20.21
     - 20.21 to 20.27
     - 20.20 to 20.27
     - dB
     - 19.5 to 20.5
   * - Low-pass corner, codes 0 and 15
     - 45.5 to 46.8
     - 47.4 to 49.1
     - 46.7 to 48.5
     - kHz
     - 10 or more
   * - High-pass corner, code 0
     - 0.28
     - 0.48
     - 0.79
     - Hz
     - 2 or less
   * - High-pass corner, code 15
     - 106.0
     - 155.2
     - 190.8
     - Hz
     - 10 or more

Stretch figures (``make test``, extracted): THD for a 60 mV peak input at 10 Hz at tt is 0.67%
(goal 1%), and the power-down current, with the reference's mirror branch counted, is at most 3.38 nA
at fs_hot (goal 20 nA at 70 C).

High-pass code
--------------

The code sets (code + 1) units of 10 nA from the DAC into both pseudo-resistors, and the corner goes as
about (code + 1) to the power 2.2, a ratio of 460 from code 0 to code 15 at tt. The table gives the high-pass corner in Hz at each code, from
``make plots`` (``signoff sim ac``, extracted). The gain stays within 20.19 to 20.27 dB and the
low-pass corner within 48.3 to 56.8 kHz at every code and corner of the table.

.. list-table::
   :header-rows: 1

   * - Code
     - ss_cold
     - tt
     - fs_hot
   * - 0
     - 0.235
     - 0.284
     - 0.521
   * - 1
     - 1.30
     - 1.51
     - 2.39
   * - 2
     - 3.47
     - 3.95
     - 5.90
   * - 3
     - 6.80
     - 7.69
     - 11.1
   * - 4
     - 11.3
     - 12.7
     - 17.8
   * - 5
     - 16.8
     - 18.9
     - 26.1
   * - 6
     - 23.3
     - 26.3
     - 35.6
   * - 7
     - 30.7
     - 34.6
     - 46.5
   * - 8
     - 39.0
     - 43.9
     - 58.4
   * - 9
     - 48.0
     - 54.2
     - 71.3
   * - 10
     - 57.7
     - 65.2
     - 85.3
   * - 11
     - 68.0
     - 77.0
     - 99.8
   * - 12
     - 78.9
     - 89.4
     - 115
   * - 13
     - 90.4
     - 103
     - 132
   * - 14
     - 102
     - 116
     - 148
   * - 15
     - 115
     - 131
     - 166

.. figure:: plots/response.png

   Frequency response at codes 0, 8 and 15 at tt, from ``make plots`` (``signoff sim ac``), extracted.

.. figure:: plots/fhp_code.png

   High-pass corner against code at tt, ss_cold and fs_hot, from ``make plots`` (``signoff sim ac``, extracted, solid) and ``make model-codes`` (model, dashed, its record of commit 9d88ee9 on the first chain).

The corner at one code spreads by 2.2 times over the five corners at code 0 and by 1.55 times at code 15
(``make test``, extracted: 0.235 Hz at ss_cold to 0.521 Hz at fs_hot, and 106.5 Hz at ss_hot to 165.6 Hz at fs_hot).
A system that needs a given corner to better than that must trim the code per chip.

Enable timing and power-down
----------------------------

In power-down (pd high) every bias output is cut, S1 shorts C2, S2 ties the non-inverting input to
vref, S3 holds vout at vref, and every segment gate of both pseudo-resistors is pulled to vss. C1 keeps
the electrode offset as charge, so the next window does not have to charge it again.

The sequencer steps on the rising edges of its 32.768 kHz clock (period 30.5 us), and its two-flop
synchroniser puts the first step on the third edge after en changes. The times follow from the RTL
(rtl/lufba_seq.sv, HOLD = 16), and the self-checking testbench checks every edge count (bench seq,
RTL with the model).

.. list-table::
   :header-rows: 1
   :widths: 44 32 24

   * - Step
     - Time after en rises
     - Source and view
   * - en rises
     - 0
     -
   * - pd falls (state SETTLE), bias starts and S3 opens, while S1 and S2 stay closed
     - third clock edge, 2 to 3 clock periods (61 to 92 us)
     - RTL
   * - bias up, every branch within 10% of its settled current
     - at most 103.6 us after pd falls
     - row startup, ``make test``, extracted
   * - fs falls (state RUN), S1 and S2 open together, and the signal path is live
     - 16 edges after pd, 18 to 19 clock periods (549 to 580 us)
     - RTL
   * - en falls, then pd and fs rise together (state OFF), S3 holds vout at vref
     - third clock edge, 2 to 3 clock periods (61 to 92 us) after en falls
     - RTL

While pd is high S3 holds vout at vref, and during the hold S1 closes the OTA's loop at unity gain, so
vout stays near vref until fs falls, although the amplifier does not pass the electrode's signal
before then. The settle runs (en at 1 ms, fs falling 564 us later, codes 0 and 15, offsets of plus and
minus 300 mV) were repeated on the schematic with the one-device segments at the five corners
(``signoff sim signoff/lufba.toml settle --schematic --samples 0``). The output moves up to 30.4 mV
from its final level while the bias starts (ss_cold) and is back within 20 mV at most 0.099 ms after
en, where the row settle allows 2 ms. At tt it never leaves the band. In the millisecond after fs falls
it moves at most 0.19 mV (fs_hot), and it ends 0.10 to 0.21 mV below vref at 200 ms. The settling
rows of ``make test`` (settle and settle_window, extracted, with the sequencer in co-simulation) give
at most 0.101 ms. At every corner the output therefore reaches its baseline well before the signal
path is live, and a system should take samples from 19 clock periods after en.

If en falls during the hold, the sequencer returns to power-down and starts again on the next rise.

.. figure:: plots/enable.png

   Output after enable at 1 ms with a 300 mV electrode offset, code 0, tt, from ``make plots`` (``signoff sim settle``), extracted, with the sequencer in co-simulation. The dashed lines are 20 mV either side of the level at 201 ms.

Real-number model
-----------------

``lufba_amp`` (model/lufba_amp.sv) has the ports vin, vref and vout as reals, and code, pd and fs as
logic. It advances at a fixed step (parameter STEP, 1 us by default) and contains no timer, cross or
transition construct, so it runs in any SystemVerilog simulator with real ports (Icarus 13 here). In
the linear range it is H(s) = -(C1/C2) s tau_h / (1 + s tau_h) / (1 + s tau_l), discretised by the
trapezoidal rule (the bilinear transform), with tau_h = C2 / G(code) and tau_l set by the OTA's
transconductance, its output capacitance and the load through the feedback factor. The pseudo-resistor
current follows a law fitted to its block simulation at plus and minus 300 mV, and the output is
limited to the OTA's range. In power-down vout is held at vref, while fs is high the charge on C2 is
reset and C1 stores the electrode offset, as in the circuit.

Its parameters are written for each corner by the model bench (benches/model/run.tcl, bench model) from
block simulations at that corner. C1 and C2 are the MIM units and wiring of the core, gm, the OTA's node
capacitances and its output range come from the OTA with its load, and the pseudo-resistor is simulated
fed by the DAC and the bias block. A parameter file is given by the plusarg ``+lufba_params=FILE`` or by
a literal string in the parameter PARAMS (Icarus 13 cannot bind PARAMS to a parameter of the enclosing
module). The built-in values are those of tt, with the capacitances from the extracted core and the
pseudo-resistor from its own block runs.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Parameter
     - Source at each corner
     - View
   * - c1, c2
     - MIM units of the core, each size simulated once at 1 kHz, plus the wiring between the nets
     - core as simulated (extracted in sign-off)
   * - c_in
     - wiring on xn to other nets, plus the OTA's input capacitance
     - core as simulated, OTA schematic
   * - gm, c_out
     - OTA with the 2 pF load, transconductance and unity-gain frequency
     - schematic
   * - vout_min, vout_max
     - OTA output levels where its gain falls to 40 dB
     - schematic
   * - conductance0 to conductance15
     - pseudo-resistor at each code, small-signal conductance at zero volts across
     - schematic
   * - knee0 to knee15
     - pseudo-resistor at each code, the mean of its small-signal conductances at plus and minus 300 mV
       against that at zero
     - schematic

The block runs take the schematics of the OTA, the pseudo-resistor, the DAC and the bias block, since
none has a layout of its own (the OTA and both pseudo-resistors are drawn only inside the core). The
transistor amplifier against which the model is judged
is the core as simulated, with the rest of lufba around it.

Every code has its own large-signal law. Where the conductance at 300 mV exceeds that at zero, the
current is G k sinh(V/k), and where it falls below, G k tanh(V/k) with k negative, k being chosen so that
the law's slope at 300 mV matches the block run. The law is interpolated in three ways. Between zero and
300 mV across the pseudo-resistor it follows the sinh or tanh shape through the two simulated slopes,
the difference between the slopes at plus and minus 300 mV is averaged away, and beyond 300 mV it is
extrapolated. The capacitances, gm and the output range do not depend on the code.

The model bench also simulates the whole transistor amplifier as the ac bench runs it at code 8, and
compares the model's high-pass corner, low-pass corner and passband gain with it (rows model_hp,
model_lp and model_gain). The model's figures come from the amplitude of a 1 mV sine at each frequency of
the transistors' ac grid. The passband gain error is the model less the transistors in dB, averaged over
the grid from three times the high-pass to a third of the low-pass corner, and the table also gives the
largest single point of that difference. Figures from ``make test`` (bench model), with the core from its
extraction for both the transistors and the model's capacitances:

.. list-table::
   :header-rows: 1

   * - Corner
     - High-pass, model and transistors (Hz)
     - Error (%)
     - Low-pass, model and transistors (kHz)
     - Error (%)
     - Gain error, mean and largest (dB)
   * - tt
     - 42.96 and 43.95
     - 2.25
     - 57.89 and 54.55
     - 6.12
     - -0.12 and -0.23
   * - ss_cold
     - 38.43 and 38.98
     - 1.41
     - 59.47 and 56.50
     - 5.26
     - -0.11 and -0.21
   * - ss_hot
     - 34.84 and 35.48
     - 1.80
     - 50.71 and 47.76
     - 6.18
     - -0.11 and -0.21
   * - ff_hot
     - 49.56 and 51.17
     - 3.15
     - 53.92 and 50.00
     - 7.85
     - -0.16 and -0.26
   * - fs_hot
     - 56.49 and 58.44
     - 3.33
     - 53.26 and 48.99
     - 8.71
     - -0.15 and -0.26

The limits are 15% for the high-pass corner, 10% for the low-pass corner and plus or minus 0.2 dB for the
mean gain error. The model's peak gain is 19.98 to 19.99 dB against 20.19 to 20.24 dB on the transistors,
because a first-order model cannot follow the transistors' rise near the high-pass corner. The model's
low-pass corner lies 5 to 9% above the extracted transistors', against 1 to 2% on the schematic, so the
extraction's wiring lowers the transistors' corner more than the model's.

The model's high-pass corner at every code at tt, ss_cold and fs_hot is recorded by ``make model-codes``
in the record model_codes.txt (model, with its parameters from the model bench on the core as
extracted), and its THD against input amplitude (10 to 100 mV peak at 10 Hz,
code 0, tt) by ``make model-thd`` in the record model_thd.txt. Both are drawn with the transistor
figures in the curves below. Both records were made at commit 9d88ee9, on the first chain of 64 units a
side and the model's earlier law, and have not been rerun for the present chain, because the code
record takes about 1,600 sine runs of the model in Icarus at about 30 s each. Model figures stand only where the model's equations hold, because it
leaves out the OTA's own distortion, noise, switch charge injection and bias start-up.

Sequencer
---------

``lufba_seq`` (rtl/lufba_seq.sv) synchronises en with two flops and drives pd and fs straight from its
two state flops, so neither output can glitch. Reset (rst_n low) is asynchronous and puts the amplifier
in power-down.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - State
     - pd
     - fs
     - Meaning
   * - OFF
     - 1
     - 1
     - Power-down, entered on reset and on the third clock edge after en falls
   * - SETTLE
     - 0
     - 1
     - Running with the fast-settle switches closed, for exactly 16 clock edges
   * - RUN
     - 0
     - 0
     - Amplifying

pd falls on the third rising clock edge after en rises, 2 to 3 clock periods later, and fs falls
exactly 16 edges after pd. fs never falls before pd, and pd never rises while fs is low. A pulse of en
shorter than the hold, or an en drop during the hold, returns the sequencer to OFF, and the next rise
starts the hold again.

The self-checking testbench (benches/seq/lufba_seq_tb.sv, bench seq, ``make seq``) runs the sequencer
with the model under a clock that never stops, en at seven phases of the clock, pulses of 0 to 18
edges, drops inside the hold, reset inside the hold and inside a window, and a 300 mV electrode offset.
It counts 0 failed checks over 36,888 clock edges (RTL with the model). Note that the model returns to its baseline as soon
as fs falls, because it has no switch charge injection and no bias start-up, so the 2 ms settling check
there shows the order of pd, fs and the offset storage, and the transistor rows settle and
settle_window show the settling itself. The reset test (benches/seq/lufba_seq_reset_tb.sv, RTL in Icarus) finds no
unknown or floating value on pd, fs, the state, the synchroniser or the counter at 174 points after
reset, with the clock started before, during and after reset.

The sequencer goes through the kit's stock OpenROAD flow on sky130hd (flow/lufba_seq.tcl, bench flow,
``make flow``) with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries and a 5%
derate. The routed block has no routing, antenna or DRC violation.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure (``make flow``, routed)
     - Value
     - Unit
   * - Cells (fill and taps excluded)
     - 29
     -
   * - Cell area
     - 350
     - um2
   * - Die
     - 34.8 by 34.8
     - um
   * - Worst setup slack, slow corner
     - 1.41
     - ns
   * - Worst setup slack, fast corner
     - 1.82
     - ns
   * - Worst hold slack, slow corner
     - 0.65
     - ns
   * - Worst hold slack, fast corner
     - 0.16
     - ns

The clock is constrained at its real period of 30.5 us, so the setup figure is set by the 2 ns bound
placed on en and rst_n into their first flops. The slow library lies outside the supply range on the
low side (1.60 V against 1.62 V) and is pessimistic, while the fast library's 1.95 V is the kit's
highest, just under the 1.98 V supply limit.

Integration notes
-----------------

The reference vref must sit at vdd/2. Every bench drives it through 1 kOhm, and a buffer with a higher
output impedance has not been simulated. The fast-settle switch S2 and the power-down switch S3 both
return to vref, so the reference buffer sees the charge of C1' and of the load at each enable and
power-down edge.

The amplifier needs exactly 1 uA into ibias, from a reference that stays on or starts with the
amplifier. Its supply current of 2.97 uA at tt and code 15 (``make test``, extracted) excludes that
reference. Every bench drives ibias from a PMOS mirror on vdd (w = 10 um, l = 10 um, low-threshold).
The pin sits at 1.10 to 1.18 V while running, which leaves that mirror at least 436 mV across its
output (ss_cold), so it delivers 0.993 to 1.006 uA at the five corners (row reference_compliance,
``signoff sim signoff/lufba.toml supply``). In power-down the bias block opens the pin, the source's
output rises to its supply and stops, and the power-down current counts what it still delivers
(under 1 fA). A reference that keeps flowing when the pin opens, as an ideal current source does,
must be stopped upstream in power-down instead.

The load on vout is a 2 pF sampler. With it the low-pass corner is at least 49.0 kHz at every code of
the code table (``make plots``, extracted), and a larger load lowers it.

The code pins are static in every bench, and a code change during a window has not been simulated.
The sequencer's clock must run whenever en can change, because pd and fs change only on its edges.

Curves
------

.. figure:: plots/thd.png

   THD at 10 Hz against input amplitude, code 0, tt, from ``make model-thd`` (model, its record of commit 9d88ee9 on the first chain) and ``make plots`` (``signoff sim thd``, extracted). Above about 60 mV the output reaches the OTA's range.

.. figure:: plots/noise.png

   Input-referred noise density at code 0, tt, from ``make plots`` (``signoff sim noise``, .noise), extracted.

.. figure:: plots/core.png

   The drawn core (419 by 181 um), from build/layout/lufba_core.gds of ``make layout``, drawn by ``make plots``. The capacitor array is at the top left, the OTA and the switches at the right, and PR' and PR below, left to right. The hatched met5 plate on vss covers the array, the input spines and both pseudo-resistors.
