Design notes
============

Each entry is a failure met while the first transistor circuit was built, with its cause and its fix.
Figures name the bench and corner that gave them.

Pseudo-resistor conductance a thousand times too high
-----------------------------------------------------

The first sizing of ``lufba_pr`` gave 1.3 nS across the chain at tt, where about 2 pS was wanted
(block bench ``pr_block``, scratch copy). The translinear loop sets the current density of the
resistor devices to the square of the diode density over the pair density, and the diodes had been
given nanoamperes per square where a few hundred picoamperes were needed. The diodes were made wider,
the pair longer, and each half of a segment became two series devices of 0.42/20 um.

Mirror ratios wrong with ``nf`` and ``mult``
--------------------------------------------

A PMOS diode of w=8 nf=8 l=8 mirrored into one w=1 l=8 device gave 1:4.7 instead of 1:8, and
``mult=8`` on a kit device was ignored and gave 1:1 (scratch deck at tt). The kit bins its model
parameters on the device's total width, and the narrow-width shift of the threshold is large in weak
inversion. Every ratioed mirror now repeats one unit instance on both sides.

Averaging pair lost the threshold cancellation at ff_hot
--------------------------------------------------------

With the averaging pair at l=2 um, code 0 came out at 2.85 Hz at ff_hot against 0.71 Hz at tt
(``pr_block``). The pair runs with about 1 V across it while the diodes and the resistor devices
have almost none, so drain-induced barrier lowering moved the pair's gate-source voltage and not the
others'. The pair was lengthened to 8 um, and code 0 fell to 1.15 Hz at ff_hot.

Separate followers do not fit at ss_cold
----------------------------------------

A PMOS source follower in front of each input of the averaging pair stacks two gate-source voltages
on top of the segment's end node. At ss_cold with vout at vref + 300 mV that is 1.11 V plus two
low-threshold gate-source voltages of about 0.3 V each (0.33 V for 1 nA in a 4/2 um device at ss and
0 C), plus 0.1 V for the tail, which is more than 1.62 V. The two devices of the averaging pair
therefore act as the source followers of the two end nodes into one shared tail, and the gate is
taken two low-threshold diodes below their common source. That leaves exactly one PMOS threshold in
the drive, which cancels against the resistor devices' own.

Regular-threshold resistor devices need a gate below ground
-----------------------------------------------------------

A regular pfet_01v8 resistor device at a fraction of a picoampere needs about 0.55 V of gate drive at
ss_cold, which puts its gate below vss when vout sits at vref - 300 mV (0.51 V). The resistor
devices, the averaging pair and the diodes are all pfet_01v8_lvt, so that the cancelled threshold is
one device type.

Sequencer not found by d_cosim
------------------------------

d_cosim opens its ``sim_args`` file from ngspice's working folder, not from the deck's, and ngspice
lower-cases the whole ``.model`` line, so an absolute path with capitals fails. The sign-off tool
runs each deck in its own folder. Each sequencer bench copies ``build/rtl/lufba_seq.vvp`` into its run
folder with a ``shell`` command before the transient starts.

Settle run of 17 minutes
------------------------

With a free-running 32.768 kHz clock of 20 ns edges, the function bench needed 49,502 time points
for 31 ms, about 48 for each clock period, because every source breakpoint restarts the solver's step.
A 200 ms settle run would have taken about 17 minutes on one thread. The clock reaches nothing but
the sequencer, which holds its state while the clock stops, so the benches run it in bursts of 100
or 120 periods around each enable edge. The settle run at tt now takes about 45 s.

Ammeter currents ringing in the startup bench
---------------------------------------------

The first startup run reported 490 us at tt. The bias-net currents through the bench's zero-volt
ammeters alternated in sign from one time point to the next, which is trapezoidal ringing on nodes
held by capacitance alone. The startup bench uses Gear integration and gives 94.7 us.

Second harmonic from the averaging pairs' gate capacitance
----------------------------------------------------------

With 8/8 um averaging pairs, THD at 30 mV was 0.92% at tt and 1.03% at ff_hot, almost all second
harmonic, and it grew in proportion to the amplitude (thd). The conductance asymmetry of the chain
accounts for about 0.2% only. The pairs put about 1 pF of voltage-dependent gate capacitance on every
inner node of the chain, and that nonlinear capacitance sits in parallel with C2. Pairs of 2/8 um with
a quarter of the tail current halved the second harmonic (0.46% in a scratch run at tt), and THD is now
0.44 to 0.54% over the four corners.

Code-current mismatch steered into the pair
-------------------------------------------

With the small pairs, the code 15 corner had a mean minus three sigma of -28.8 Hz over 24 samples (ac
at tt). The diode current enters each segment from a PMOS mirror at the pair's common source and leaves
through an NMOS sink below the diodes, so any mismatch between the two flows into the pair, and at code
15 it was as large as the pair's own 1.25 nA. The code current of a segment was cut to about 0.3 nA a
step, with narrower diodes that keep its density, and the three-sigma figure is now 36.0 Hz.

OTA transconductance below the plan
-----------------------------------

The input pair gives 13.2 uS at tt instead of about 16 uS (ota_ac block bench). The low-threshold PMOS
of the kit reaches only 21 to 22 uS per uA in deep weak inversion, and more current would break the
OTA's 2.5 uA budget. The noise row is met anyway, at 14.2 uVrms at the worst corner.

Power-down current of 127 nA at ff_hot
--------------------------------------

The power-down current at code 15 was 126.8 nA at ff_hot against the stretch goal of 20 nA (supply).
A scratch copy of that run with an ammeter in each block's supply showed 12 pA in the bias, 1 pA in
the DAC and 2.1 nA in the core, so almost all of it was the off-state leakage of the minimum-length
input inverters of lufba. Their devices are now 0.5 um long, and the figure is 2.1 nA at ff_hot.

Pseudo-resistor drive collapses at fs_hot
-----------------------------------------

At fs_hot (fs, 1.98 V, 70 C) the code 0 corner was 5.98 Hz against 2 Hz, and the input noise 21.3 uVrms
against 20 (ac and noise). In the kit's fs corner a low-threshold PMOS with its well on its source
conducts 45 pA in a 0.42/20 um device with no gate drive at all (scratch operating point). The pair's
common node sat 46 mV above the chain and each diode had 12 mV, so the diodes were far out of
saturation and the gate could not rise more than 22 mV above the chain, where about 70 mV was needed.
No sizing with the wells on the sources fixes it, because the pair's gate-source voltage moves by about
0.45 V between fs_hot and sf_cold at a fixed current, and the tail at sf_cold leaves no room to raise it.
Every PMOS of the block now has its well on vdd. The body-referenced weak-inversion law keeps the
drive exact with a common body, and the body effect adds about 0.2 V to each gate-source voltage at
fs_hot, where there is room, and little near vdd at the slow corners, where there is none. Code 0 is
now 0.61 Hz at fs_hot (``make test``, extracted core).

Threshold bins differ between the resistor and the drive
--------------------------------------------------------

With the wells on vdd and the first sizes (0.42/20 um resistor, 2/8 um pair, 1/3 um diodes), widening
the diodes by two moved their voltage by 14 mV where 27 mV was expected, and the corner spread over
corners stayed at three times (pr_block, scratch copies). The kit bins its models on width and length,
and the narrow 0.42 um devices sit in another bin from the 1 and 2 um devices, with a threshold that
moves differently between corners. The resistor, the lower diode and the pair were redrawn from one
1/8 um unit, and code 0 then lay within 1.2 times over thirteen corners and crossings.

Gain rise from the pair's gate-to-well capacitance
--------------------------------------------------

With the pair of three 1/8 um units a side and its well on vdd, the ac bench reported 20.68 dB at tt
against 19.96 dB at 1 kHz, a rise of 0.7 dB between 1 and 30 Hz. In weak inversion most of a gate's
capacitance is to the well, which is now AC ground, so every inner node of the chain carries about
0.1 pF to ground and the chain acts as a distributed RC line near the high-pass corner. Removing the
resistor's junction areas in a scratch copy changed nothing, and one pair unit a side lowered the rise
to 0.3 dB. The pair and the upper diode, which must match each other, now use a 0.5/4 um unit of the
same aspect ratio, while the lower diode and the resistor keep the 1/8 um unit. The rise is now about
0.25 dB (gain row, 20.22 to 20.39 dB in ``make test``).

The documents placed the peak between 3 and 60 Hz at every code. That holds at code 0 only. At code 15
the chain is about four hundred times more conductive, the peak lies in the kilohertz range, and the
gain row at code 15 reads it. The table gives the peak's frequency and height, and the fall from it to
10 kHz (``signoff sim signoff/lufba.toml ac --corner CORNER --at temp=TEMP --at code=0,15 --samples 0``,
with ``--schematic`` for the schematic, 20 points a decade).

.. list-table:: Peak of the response at code 15
   :header-rows: 1

   * - Corner
     - Schematic (kHz, dB, fall dB)
     - Extracted core (kHz, dB, fall dB)
   * - tt
     - 2.0, 20.18, 0.26
     - 1.78, 20.23, 0.39
   * - ss_cold
     - 2.0, 20.16, 0.25
     - 1.58, 20.21, 0.37
   * - ss_hot
     - 1.78, 20.16, 0.31
     - 1.58, 20.21, 0.44
   * - ff_hot
     - 2.24, 20.20, 0.29
     - 2.0, 20.26, 0.45
   * - fs_hot
     - 2.51, 20.20, 0.28
     - 2.24, 20.27, 0.45

At code 0 the peak lies at 4.5 to 8.9 Hz on the schematic and at 3.5 to 7.1 Hz on the extracted core.
Over 24 mismatch samples at fs_hot, code 15, the gain's mean plus three sigma is 20.218 dB on the
schematic (sigma 0.005 dB) and 20.286 dB on the extracted core (sigma 0.006 dB), against 20.5 dB (row
gain_code15_mismatch_fs_hot, ``signoff sim signoff/lufba.toml ac --corner fs_hot --at code=15
--at temp=70 --samples 24``, with ``--schematic`` for the schematic). The core drawn before with 64
units a side peaked at 1.26 to 2.0 kHz and reached 20.39 dB at fs_hot, 20.495 dB at the mean plus
three sigma.

Operating point of thd and startup only by the transient fallback
-----------------------------------------------------------------

At ss_cold both benches started in power-down, where the pseudo-resistors' tail and diode nodes are
held only by femtoampere leakage, and ngspice's gmin and source stepping failed at gmin 1e-15 S
(run logs). More iterations and steps did not help. Both benches now start running, where the
operating point converges, and the startup bench powers down for 290 us before the enable that it
measures, by which time every bias branch is below 0.1 nA (startup at ss_cold). The figures moved from
104.21 to 103.67 us (startup, ss_cold) and from 0.067 to 0.069% (thd, ss_cold).

Sequencer co-simulation stopped by a time reversal
--------------------------------------------------

Once the benches simulated the extracted core, the settle run at ss_hot, code 0, offset -300 mV stopped
at 1.01 us with "time reversal in Icarus Shim VPI" (settle, two repeated runs, the same both times).
The sequencer's reset edge fell at 1.01 us, while the analog solver was still taking its first steps
after the operating point, and the solver rejected a step after d_cosim had already advanced, which
d_cosim cannot undo. The reset pulse of the sequencer harness now falls at 20 us and rises at 40 us,
in a quiet stretch well before any enable, and the run gives 0.096 ms.

Headroom of the drive at the slow cold corners
----------------------------------------------

The plan asks for 0.1 V on every bias source of the drive at ss_cold and sf_cold with vout at vref plus
and minus 300 mV. These attempts were made, each measured with ``pr_block`` at ss_cold (tail at code 0
and code sink at codes 0 and 15, with the chain end at the swinging extreme).

.. list-table::
   :header-rows: 1

   * - Drive
     - Tail (V)
     - Code sink, code 0 / 15 (V)
   * - Wells on the sources, first circuit (``make pr-bench``)
     - 0.086
     - 0.24 / 0.047
   * - Wells on vdd, one 1/8 um pair unit a side, four diode units (scratch)
     - 0.044
     - 0.050 / 0.008
   * - Wells on vdd, three 1/8 um pair units a side, eight diode units (scratch)
     - 0.074
     - 0.047 / 0.008
   * - Wells on vdd, three 0.5/4 um pair units a side, as built (``make pr-bench``)
     - 0.094
     - 0.042 / 0.008
   * - Wells on vdd, four 0.5/4 um pair units a side (scratch)
     - 0.104
     - about the same

The tail gains only from a lower pair density, which raises the corner, and the code sink does not gain
at all. The gate must sit below the chain by the resistor's gate-source voltage, which at code 15 and
0 C is about 0.5 V, so with the chain end at 0.51 V nothing is left for the sink whatever the drive.
Each gate-source voltage of the drive moves by about 0.45 V between fs_hot and sf_cold at a fixed
current, and at 1.62 V the tail and the sink together have 0.82 V, so no sizing of this family reaches
0.1 V on both at the slow cold corners. Four pair units a side would meet the tail budget at ss_cold
(not at sf_cold, 0.063 V) and were not drawn. A starved sink at the lower peak lowers the conductance
there, which matters little at code 0, where the resistor carries a few percent of the feedback current
at 10 Hz. THD at 30 mV is 0.070% at sf_cold (thd, crossings configuration).

Loop bench kept the core's blocks on their schematics
-----------------------------------------------------

After the core got its layout key, the run's note still named lufba_ota, lufba_pr and lufba_fsw as
simulated from their schematics (``make test``). The loop bench opened the loop between the OTA and
the feedback network, so it placed those blocks one by one and never the drawn core. The OTA output
now leaves the core as its own port amp, which lufba joins to vout, and the loop bench opens the loop
between amp and vout on the extracted core. The phase margin is 88.6 to 88.9 degrees.

Leakage read as nonlinearity in the pseudo-resistor bench
---------------------------------------------------------

With the wells on vdd, ``pr_block`` reported large-signal ratios of -0.13 and 2.26 at code 0 for the
same chain (scratch run at ss_hot). The reverse-biased junctions of the resistor units put about a
picoampere into the chain at zero volts, which at code 0 is as large as the current at 300 mV. The bench
now takes the current at zero volts out of both ratios.

Stock power grid too large for the sequencer at 45% utilisation
---------------------------------------------------------------

The first flow runs of ``lufba_seq`` at 45% and 60% core utilisation stopped in the power grid with
PDN-0185, because the stock sky130hd grid needs about 28.8 um of core each way for its met4 and met5
strap pairs, and the 29 cells fill far less. The flow script sets 30% utilisation, which gives a 30 um
core and a die of 34.8 by 34.8 um (``make flow``). A smaller netlist would meet the same stop, and the
margin is about 1 um.

Reset test blind to a flop without its reset branch
---------------------------------------------------

A reset test that watched only pd and fs passed a scratch copy of ``lufba_seq`` whose synchroniser had
lost its reset branch (``make seq`` on the copy). The falling rst_n still wakes the process and acts as
a clock edge, and ``if (sync[1])`` with sync unknown takes the else branch, so the state becomes OFF
and pd and fs read known while sync stays unknown. The reset test now checks the state, sync and count
too, and counts 12 unknowns on that copy. It drives rst_n from unknown to 0, so that the asynchronous
reset sees an edge, because a reset held low from time 0 leaves the flops unknown until the first
clock edge in Icarus, which is a fault of the testbench and not of the design.

Output range sweep of the model bench past the supply
-----------------------------------------------------

At ss_cold and ss_hot (1.62 V) the model bench's OTA range sweep ran to 2 V. Once the output sat at
the supply, the servo's input stopped moving, and the gain, a ratio of derivatives, divided by zero,
so the bench exited with an error at both corners (``signoff sim`` of bench model). The sweep now ends
50 mV below the supply.

Operating points of the pseudo-resistor deck only by gmin stepping
------------------------------------------------------------------

Every operating point of the deck with bias, DAC and pseudo-resistor fell back to dynamic gmin stepping,
about 1000 iterations or 3 to 5 s at tt, even from the previous point of a sweep and with looser
tolerances, KLU, or raised iteration limits. A 61-point DC sweep took 4.2 minutes for one code
(scratch decks). The model bench therefore takes each code's conductance from a one-point ac analysis,
one operating point a code, and the slope at plus and minus 300 mV only at codes 0 and 15, with the
codes between interpolated. Its pseudo-resistor deck takes about 95 s.

With one device a segment, the same deck reaches each operating point without gmin stepping, and all 48
points (16 codes at 0 and plus and minus 300 mV) take 30 s at tt (bench model, schematic). Every code now
has its own large-signal law. The interpolation had been far off, because the slope ratio at 300 mV is
not linear in the code: at ss_cold it is 1.41 at code 0, 0.66 at code 8 and 0.66 at code 15, where the
line between the end codes gives 1.01 at code 8, and at tt the law turns from sinh to tanh between codes
9 and 10.

Model bench on a core extraction without named inner nets
----------------------------------------------------------

With the one-device segments in the schematic and the old pseudo-resistor tiles still drawn, the core's
layout no longer matches its schematic, so the extraction carries no schematic net names and the model
bench finds no C1 or C2 on xn (``signoff sim signoff/lufba.toml model --corner tt``). The model's rows
were run on the schematic (``--schematic``) until the core is redrawn. The bench also reads the
schematic core now, whose array sits one level down in lufba_network, so it expands the project's own
subcircuits before it looks for the MIM units.

Model step cost in Icarus
-------------------------

The first model solved the charge on C2 by Newton iterations at every step and took about 45 us of
vvp time a step. One linearised trapezoidal step brought that to about 19 us, and a time step chosen
for each test frequency (at least 100 a period) brought the model's runs at 16 codes to about 25 s
(bench model). Icarus 13 also cannot bind a parameter of an enclosing module to the model's string
parameter PARAMS ("Unable to bind variable"), so the benches give the parameter file with the plusarg
``+lufba_params``.

Large-signal conductance of the pseudo-resistor
-----------------------------------------------

The plan allows 1.3 for the large-signal over the small-signal conductance at 300 mV. These attempts
were scratch runs on the schematic with a five-point copy of ``pr_block`` (operating points at 0,
plus and minus 10 mV and plus and minus 300 mV), which gives the same ratios as ``pr_block`` at
ss_cold in a thirtieth of the time, because every point of ``pr_block``'s sweep goes through gmin
stepping (14 minutes a corner on the schematic). Gain and corners are from ``ac`` at the five corners.

.. list-table::
   :header-rows: 1

   * - Chain
     - Ratio at +300 mV, code 0, ss_cold / sf_cold / fs_low_hot
     - Gain, highest (dB)
     - Devices
   * - Eight segments of eight units, eight lower diode units, as built
     - 1.31 / 1.35 / 1.34
     - 20.34
     - 371
   * - Sixteen segments of four units
     - 1.12 / 1.15 / 1.36
     - not run
     - 651
   * - Twelve segments of six units
     - 1.17 / 1.20 / 1.31
     - not run
     - 519
   * - Sixteen segments of eight units, four lower diode units
     - 1.11 / 1.14 / 1.22
     - 20.62
     - 651
   * - Twelve segments of eight units, six lower diode units
     - 1.16 / 1.19 / 1.24
     - 20.47
     - 519

At the cold corners the ratio is each segment's sinh(v / 2 UT) times the pair's soft minimum, which
falls with the voltage across a segment. At fs_low_hot it does not fall with more segments, because
the end segment at +300 mV sits near vdd where the body effect is smallest, and the lower diode at
about 30 pA a unit leaves saturation there. A denser lower diode cures that. More segments put more
pair gate capacitance along the chain, which raises the gain near the corner, so sixteen segments
break the gain row and twelve leave 0.03 dB on the schematic. Code 15 stays at 1.38 at sf_cold,
where the code sink is starved. Twelve segments with six lower diode units meet the budget at code 0
on the schematic, at 148 more devices a pseudo-resistor and about 42 nA more at code 15. They were
not drawn, and the extracted core, whose wiring adds capacitance along the chain, was not run with
them.

Code 0 corner raised by junction leakage at 70 C
------------------------------------------------

The code 0 corner spans 3.47 times over the five corners on the schematic (``ac``, 0.229 Hz at
ss_cold to 0.796 Hz at fs_hot), against 1.52 times at code 15. A scratch operating point of the ac
bench shows 31 mV across the pseudo-resistor at ss_cold and 0.33 to 0.42 V at the hot corners. The
p+ diffusions of the resistor units leak into the well on vdd, and the inverting input has no other
DC path, so the chain's whole leakage leaves through the vout end and biases the chain where its
conductance is higher. Code 15 is four hundred times more conductive and does not move.

.. list-table::
   :header-rows: 1

   * - Change (scratch, schematic)
     - Code 0, lowest to highest (Hz)
     - Spread
   * - As built
     - 0.229 to 0.796
     - 3.47
   * - Lower diode at twice the density, sixteen segments
     - 0.249 to 0.814
     - 3.26
   * - Pair and upper diode at 0.5/8 um
     - 0.155 to 0.689
     - 4.45
   * - Inner diffusions of the resistor units halved
     - 0.229 to 0.503
     - 2.20
   * - Inner diffusions at 0.11 um2, segment ends shared
     - 0.229 to 0.445
     - 1.95

The drawn core already shares one diffusion in each pair of units, which is why the extracted spread
is 2.75. Drawing each segment's resistor as one unbroken stack would bring the spread near 2. The last
two rows only edit the schematic's junction estimates, so only an extraction of a redrawn core can
confirm them, and leakage doubles about every 10 C, so the margin would be thin.

Shared sink reference and the corner mismatch
---------------------------------------------

Over 24 samples at tt on the schematic (``ac``), sigma is 15.3% at code 0 and 16.7% at code 15.
Every segment's diode current is set by one sink reference of two units, and its error also enters
the pair current as the difference of the code tail and the sink, so it does not average over the
segments.

.. list-table::
   :header-rows: 1

   * - Change (scratch, schematic)
     - Sigma, code 0 / code 15
   * - As built
     - 15.3% / 16.7%
   * - Sink reference as eight branches of four series units, same current
     - 10.5% / 7.3%
   * - Segment code tail and sink as two branches of eight series units
     - not run / 15.7%
   * - DAC unit at four times the gate area
     - 14.4% / not run

The larger reference also matches the stacked sinks better, which raises the corner by 54% at code 0
and 16% at code 15 (code 0 reaches 0.92 Hz at fs_hot on the schematic, inside the plan's 1.2 Hz but
with less margin), so the tail needs a retune, not yet measured, before the change can be kept. With 24 samples a sigma carries
about 15% of relative uncertainty, so 10.5% at code 0 cannot be told from 10%.

Inputs pulled off the reference by junction leakage
---------------------------------------------------

At 70 C the operating point of the inputs was set by junction leakage, which no corner or mismatch
sample bounds. Every p+ diffusion of the resistor chain sits in the n-well on vdd and is reverse biased
by about 0.9 V, so each leaks into its node. The inverting input xn and the chain on xp have no other
DC path, so the chain's whole leakage leaves through vout or vref and biases the chain by the drop that
it needs to carry it. The signed-off chain of 64 units of 1/8 um a side, each with its own pair of
diffusions, carried 2.6 pA gross at ss_hot and stood 416 mV off vref, which left the OTA's tail 184 mV.

The leakage scales with the diffusion's area and perimeter, not with the device's size, so the fix
is fewer diffusions. Each segment now has one resistor device of 0.42/20 um, the longest that the kit
bins for pfet_01v8_lvt, and the eight devices form one strip with a shared diffusion at each inner node.
The lower diode uses the same device, so the weak-inversion law still cancels. The input switches S1
and S2 were transmission gates. The n+ drain of the NMOS half leaks about six times the p+ drain of the
PMOS half at 70 C, into the substrate and of the opposite sign. It nearly cancels the chain's net
current at ss_hot but adds to the gross current, whose shot noise is what the noise budget sees. Both
switches only ever pass vref, where a low-threshold PMOS conducts at every corner, so they are now
PMOS alone, at minimum width.

.. list-table:: Operating point at ss_hot, code 0, gmin 1e-17 S (op bench, schematic)
   :header-rows: 1

   * - Chain and switches
     - v(xp) - v(vref) (mV)
     - Gross current on xn (fA)
     - Tail headroom (mV)
   * - 64 units a side, transmission gates (signed-off)
     - 415.6
     - 2565
     - 184
   * - One 0.42/20 um device a segment, transmission gates
     - 17.8
     - 199.9
     - not recorded
   * - One 0.42/20 um device a segment, PMOS switches
     - 27.4
     - 75.1
     - 559

The remaining gross current on each input is 75 fA at every hot corner (ff_hot 75.2 fA, fs_hot
75.2 fA) and 0.78 fA at tt, with v(xp) - v(vref) of 22.6 mV at ff_hot and 16.9 mV at fs_hot. At 85 C it
is 309 fA and 103.8 mV at ss_hot, with 517 mV on the tail, so the 85 C ac rows keep their limits.
A fifth of the gross current added into xn alone (the settle_leak bench) leaves the output 2.5 mV off
vref 200 ms after enable at ss_hot, offset +0.3 V, and does not lengthen the settling. ``make
settle-leak`` runs the same case on the extracted core at ff_hot and fs_hot. It added 14.69 fA at both,
and left the output -2.73 mV and -2.62 mV off vref with settling times of 0.086 ms and 0.085 ms, alike at
offsets of +0.3 V and -0.3 V, since C1 holds the offset.

BSIM4 puts gmin across every junction, in the direction of the leakage. At the configuration's
1e-15 S the 64-unit chain's 128 junctions added 0.1 to 0.15 pA, the size of the whole budget, so the
op and settle_leak benches run at 1e-17 S. At ss_hot, 1e-18 S and 1e-19 S move the op figures by
-0.13% and -0.14% (27.32 mV and 27.317 mV against 27.355 mV). ``make gmin`` repeats this for every
figure of both benches into the record gmin.txt.

Long transients with KLU
------------------------

The 200 ms settle runs were the longest of CI. KLU in place of the default sparse solver ran the settle
bench at tt, code 0, offset +0.3 V, in 105 s against 153 s, with a settle time of 0 ms in both, a
final level of -0.1024 mV against -0.1027 mV, and at most 0.3 uV between the two waveforms. The
transient benches (settle, settle_window, supply, function, thd) run with ``klu``. The startup bench
does not. With klu and gear it ran for over 16 minutes at ss_cold, ss_hot, ff_hot and fs_hot on the
extracted core without finishing, and at ss_cold it had reached only about 4 us after two minutes, while the
default solver ran the same deck at ss_cold in 31 s and gave 104.1 us, the schematic's figure. For thd,
``make thd-start`` gives the same THD within 0.0001 percentage points with either solver. The noise bench
does not, since KLU does not serve .noise.

Core placement from the blocks' pins
------------------------------------

Every block's procedure returns its size and pin positions, and the core is placed and routed from
them, so that a changed device size carries the blocks and wires that depend on it. As a check, the
upper halves of the OTA's folding sinks (the l = 4 um row, 17 units with the dummy) were lengthened to
5 um in the layout and the schematic together, and the change was then reverted, because the sinks'
aspect ratio is a design choice. The OTA grew 17 um wider, its bias pins moved with its trunks, and
both pseudo-resistors followed the pins, while the OTA and the switches stayed in place. ``make
layout`` prints the origins.

.. list-table:: Block origins in the core (um)
   :header-rows: 1

   * - Block
     - Sinks at l = 4 um (as drawn)
     - Sinks at l = 5 um
   * - xota
     - 264.000, -29.300
     - 264.000, -29.300
   * - xsw
     - 265.400, 45.200
     - 265.400, 45.200
   * - xprref
     - 167.820, -85.750
     - 184.820, -85.750
   * - xpr
     - 356.430, -85.750
     - 373.430, -85.750

DRC and LVS of the changed core passed (``signoff run signoff/lufba_core.toml --only drc,lvs``), and
the area grew from 75812 to 78885 um2. With the layout changed alone, LVS failed and named
xsinkref_high1, xsinkm_high1 and xsinko_high1 as L=4 in the schematic and L=5 in the layout.

Redrawn core, extracted
-----------------------

The redrawn core passes DRC, LVS and its own block row (``signoff run signoff/lufba_core.toml``, 20.215
dB on core_ac). Its extraction with wiring capacitance was simulated inside lufba, with the bias block
and the DAC from their schematics, and compared with the schematic of the same amplifier. The inputs'
operating point at code 0 and gmin 1e-17 S is from ``signoff sim signoff/lufba.toml op --corner ss_hot
-j 2``, with ``--schematic`` for the schematic, and from ``--corner tt,ff_hot,fs_hot`` for the other
corners.

.. list-table:: Operating point of the inputs at code 0 (op bench)
   :header-rows: 1

   * - Corner and view
     - v(xp) - v(vref) (mV)
     - v(xn) - v(vref) (mV)
     - Gross current on each input (fA)
     - Tail headroom (mV)
   * - ss_hot, schematic
     - 27.43
     - 27.30
     - 75.12
     - 559.3
   * - ss_hot, extracted
     - 26.99
     - 26.86
     - 73.42
     - 558.5
   * - ff_hot, extracted
     - 22.10
     - 21.99
     - 73.45
     - 933.9
   * - fs_hot, extracted
     - 16.56
     - 16.36
     - 73.45
     - 997.2
   * - tt, extracted
     - 0.27
     - 0.18
     - 0.76
     - 678.2
   * - ss_hot at 85 C, schematic
     - 103.94
     - 103.81
     - 308.9
     - 517.0
   * - ss_hot at 85 C, extracted
     - 102.53
     - 102.40
     - 301.9
     - 517.2

The 85 C lines are from the same commands with ``--at temp=85``. They lie outside the input
common-mode row, which is judged at the locked corners up to 70 C, and the 85 C ac rows cover that
temperature.

The small-signal rows at tt are from ``signoff sim signoff/lufba.toml ac --corner tt -j 2``, with
``--schematic`` for the schematic. The mismatch figures are the mean plus or minus three sigma of 24
samples. The wiring capacitance lowers the low-pass corner by 13%, and every row keeps its limit.

.. list-table:: ac bench at tt
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - Gain, code 0 / code 15 (dB)
     - 20.152 / 20.175
     - 20.202 / 20.233
   * - High-pass corner, code 0 (Hz)
     - 0.296
     - 0.284
   * - High-pass corner, code 15 (Hz)
     - 135.8
     - 130.7
   * - Low-pass corner, code 0 / code 15 (kHz)
     - 63.5 / 62.6
     - 55.0 / 54.0
   * - High-pass corner, code 0, mean plus three sigma (Hz)
     - 0.487
     - 0.445
   * - High-pass corner, code 15, mean minus three sigma (Hz)
     - 74.6
     - 83.2
   * - At 85 C: high-pass corner code 0, code 15 (Hz), low-pass corner code 15 (kHz)
     - 0.364, 130.5, 54.0
     - 0.348, 125.4, 46.6

Reference sunk in power-down
----------------------------

The benches drove ibias from an ideal 1 uA source, and the bias block's reference switch was a
low-threshold transmission gate into the stacked reference diodes. In power-down the gate opened, but
the ideal source then pushed ibias to 1.915 V on a 1.62 V supply and went on flowing, and the
powerdown figure read vdd alone. With the mirror below in place of the ideal source, the gate's
low-threshold halves still passed 45.3 nA of the reference into the pulled-down cascode line at
ff_hot, for a power-down current of 47.4 nA against 20 nA (supply bench).

The switch is now one regular PMOS of 8/1 um with its gate on pd. It passes ibias at every corner
because the cascode line sits near 1 V, and it leaks under 1 fA when off. Every bench drives ibias
from a PMOS mirror on vdd, the form that a chip's reference takes, whose output rises to its supply
and stops when the pin opens. The mirror's output branch has its own supply and is added to the
powerdown figure. At code 15 the power-down current is 3.38 nA at fs_hot, 2.13 nA at ff_hot and
0.134 nA at ss_hot, and the reference branch is 0.90 fA of it at fs_hot (``signoff sim
signoff/lufba.toml supply --corner ss_hot,ff_hot,fs_hot``, extracted core, bias on its schematic). Running, the mirror delivers 0.993 uA at ss_cold with 436 mV of drain
headroom, and 0.999 uA at tt (row reference_compliance).

THD measured while the inputs still drifted
-------------------------------------------

The thd bench held the fast-settle switches closed until 1 ms and measured harmonics 2 to 9 over the
cycles from 0.6 to 1 s. With the chain of 64 units a side the inputs settle with a time constant of 0.3
to 0.4 s at 70 C, so the output's mean still moved during the measured cycles, and the second harmonic
of a drifting mean was read low. The bench now runs with the switches open from the operating point,
which is the settled state of the inputs, measures the last 4 of 20 cycles, and fails a run whose mean
moves by more than a quarter percent of the tone over them. ``make thd-start`` runs both starts, and the
new one with klu as well, at tt and ss_hot, and writes the record thd_start.txt.

.. list-table:: THD of a 30 mV peak at 10 Hz, code 0 (``make thd-start``)
   :header-rows: 1

   * - View and corner
     - Settled start (%)
     - Earlier start (%)
     - Drift of the earlier start (mV)
   * - Extracted, tt
     - 0.0521
     - 0.0780
     - -1.53
   * - Extracted, ss_hot
     - 0.0427
     - 0.0581
     - -1.35
   * - Schematic, tt
     - 0.0602
     - 0.0805
     - -1.41
   * - Schematic, ss_hot
     - 0.0498
     - 0.0600
     - -1.23

Before the core was redrawn, its chain of 64 units a side gave 0.184% from the earlier start against
0.360% from the settled start at ss_hot, with 3.58 mV of drift (``make thd-start``, extracted). The
chain of one device a segment keeps the inputs within 30 mV of vref, and both starts now read under
0.1%, the earlier one higher by a fifth to a half, from the mean still moving.

With klu the settled start gives the same THD within 0.0001 percentage points in both views and at both
corners. On the schematic at tt the two solvers start from operating points 1.4 mV apart at the output,
and the difference decays to 20 uV by the measured cycles. Elsewhere the two outputs agree within
1.4 uV.

Shot noise of the inputs' junction current
------------------------------------------

ngspice's BSIM4 junctions make no shot noise, so .noise left out the leakage's 2qI. The noise bench now
adds at each input a noise-only current source of 2qI for the gross junction current on that input's
network, lumped at the input as a bound, with I from the operating point of the same run. It prints the
input noise from 1 Hz to 10 kHz without the sources (vn_device_uvrms) and with them (vn_uvrms), which the
noise row judges.

.. list-table:: Input noise from 1 Hz to 10 kHz, code 0 (``signoff sim signoff/lufba.toml noise --corner tt,ss_hot``, with ``--schematic`` for the schematic)
   :header-rows: 1

   * - View and corner
     - Gross current on xn and xp (fA)
     - Without 2qI (uVrms)
     - With 2qI (uVrms)
   * - Extracted, tt
     - 0.76
     - 12.352
     - 12.357
   * - Extracted, ss_hot
     - 73.4
     - 13.342
     - 13.667
   * - Schematic, tt
     - 0.78
     - 11.522
     - 11.527
   * - Schematic, ss_hot
     - 75.1
     - 12.530
     - 12.912

The sources add in quadrature about 3 uVrms at ss_hot, as 2qI of 75 fA at each input predicts, and
nothing that shows at tt.

Sequencer bench voided by the model's refusal
---------------------------------------------

The case that shows the model refusing a 3 us step echoed the simulator's output, whose fatal line
sign-off takes for a failed run, so rows seq_bench and seq_reset had no value although the bench
counted no failure (``signoff sim signoff/lufba.toml seq``). The bench now echoes that output only when
the refusal is missing.

Plot sweeps stopped by their own rows
-------------------------------------

``make plots`` stopped after its first ac sweep. The sweep sets every code from 0 to 15, and the rows
of the ac bench judge each of them against the limits of codes 0 and 15 (and the 85 C rows add a run
at each code), so ``signoff sim`` ended with a missed row although every run had finished. The sweeps'
status no longer stops the target, and scripts/plots.tcl fails on any run output that is missing.

Leakage-difference settle case still drifting at 200 ms
-------------------------------------------------------

The settle_leak waveform at ss_hot was plotted over the whole run. After the enable transients it
drifts from 809.8 mV to 807.6 mV between 5 and 200 ms, still at a nearly constant slope, because the
added 14.7 fA charges C2 through the chain with a time constant of about 0.6 s at code 0 (1 / (2 pi x
0.254 Hz)). The level at 200 ms (-2.37 mV against vref) is therefore not the level that the output
reaches. The bench now also solves the operating point with the same added current and prints it as
steady_mv, judged by row settle_leak_steady: -8.16 mV against -0.13 mV without the current (extracted
core, ss_hot, ``signoff sim signoff/lufba.toml settle_leak --corner ss_hot``). The ff_hot and fs_hot
figures of ``make settle-leak`` in the section on junction leakage were made before this figure existed.

gmin record read the 85 C line
------------------------------

The first ``make gmin`` after the 85 C rows recorded the code 0 corner at tt as 0.3633 Hz, the figure
of the ac bench's 85 C run at that corner, because the record took the last line of the run that named
the bench and the corner. It now leaves out lines with a temperature of their own, and records
0.29596 Hz, the figure of the ac row at tt.

FD operating point set by the sense node's leakage
--------------------------------------------------

The first lufba_ota_fd sensed the output common mode through capacitors alone, with a minimum reset
switch in a well on vdd. At the operating point of the FD ac bench at tt the sense node sat at 1.48 V
and both outputs at 0.12 V, and the midband gain was 2.5 V/V. A node with no dc path takes its level
from whatever leaks into it, here the reset switch's junction and gmin, so the operating point is the
state after an unbounded time, not the one that power-down leaves. The reset switch's well is now on
vref, which leaves no biased junction on the sense node, and every bench that starts running from its
operating point holds the sense node with 1 Tohm from each output, which gives it the state of empty
sense capacitors and averages the outputs as the capacitors do. The benches that start in power-down
need no hold.

Diode-connected pairs as the sense node's dc path
-------------------------------------------------

A back-to-back pair of diode-connected PMOS from each output to the sense node, well on the pair's
midpoint, was tried as the sense node's dc path. With pfet_01v8_lvt of 0.42/4 um the FD ac bench did
not converge at ss_cold (gmin and source stepping failed) and, with a nodeset, left the outputs 13 mV
below vref. At 1/1 um it converged at every corner, but its zero-bias conductance, 7e-13 S at ss_cold,
is 5.7e-8 S at fs_hot (one device, scratch deck), which loaded the outputs and took the code 0 gain to
19.67 dB there. Regular-threshold pairs of 0.42/1 um (3e-14 to 1.9e-12 S) stopped the operating point
converging at tt and ss_cold. The sense has no dc path now (previous note).

FD output common mode 72 mV low at fs_hot
------------------------------------------

With its sinks mirrored from ib_casc and its sources and tail from ib_tail, the FD OTA put both outputs
72 mV under vref at fs_hot, while tt was within 3 mV (operating point of the FD ac bench). The bias
block's sourced lines read about 6% high at fs_hot, the sinks took that much more, and a common-mode
pair of 0.5 uA could not take it up within its linear range. The sink reference is now copied from the
tail line inside the OTA, so that sinks and sources share one reference, and ib_casc only biases the
cascodes.

FD output common mode spread by the sink reference's mismatch
-------------------------------------------------------------

Over 24 mismatch samples at tt the output common mode at rest spread 8.6 mV rms, with a two-unit sink
reference and a common-mode pair of 1 uA with 8 um2 devices (operating-point bench on a scratch copy,
``signoff sim ... --samples 24``). The reference's error lands on every sink at once and the pair must
take it up. Eight units in the reference's copy and in its diode gave 4.7 mV rms, and pair devices of
32 um2 4.1 mV rms at tt, but 5.0 mV rms at fs_hot with a mean of 6.3 mV, 21.2 mV at three sigma. A
common-mode pair of 2 uA, with the sinks raised by its share, gives 4.4 mV rms and 16.8 mV at three
sigma at fs_hot.

FD output common mode 33 to 49 mV low after every release
---------------------------------------------------------

The cm bench, which starts in power-down and releases through the sequencer, put the output common mode
33 to 49 mV below vref at every corner, while the operating point with the sense hold gave 2 to 4 mV
(``signoff sim signoff/lufba_fd.toml cm``, schematic). The common-mode pair's tail rises about 0.6 V
when power-down ends, after the sense node has been released, and with the pair's well on its tail the
gates coupled that step onto the floating sense node. The pair had grown from 8 to 32 um2 a device, and
with it the step. Holding the outputs and the sense node at vref through the fast settle as well cured
the step, but it held the OTA's inputs at vref while its outputs were clamped, so the offset was no
longer stored on C2 and would have come out as a step of about 11 times the offset at the end of the
fast settle (review finding Z1). The pair's well is now on vdd, which leaves only the gates' own
coupling, and the outputs and the sense node are held in power-down alone, as planned: the common mode
after release is -2.0 mV at tt, -2.2 mV at ss_cold and -3.3 mV at fs_hot (cm bench, scratch copy).

FD common-mode loop not crossed by the loop bench's opening
------------------------------------------------------------

With the sense capacitors inside lufba_ota_fd, on its outputs, the cm_loop bench's opening between the
OTA outputs and voutp and voutn lay outside the common-mode loop, and Tian's method read a loop gain of
-81 dB, the input pair's rejection. The sense capacitors are now part of the core's network, from voutp
and voutn to the sense node, which is a port of the OTA, so both loops pass through the opening.

FD supply rejection of 43 dB at ss_cold
---------------------------------------

Over 24 mismatch samples at ss_cold, code 15, the supply rejection fell to 43.1 dB, and the supply
reached the output common mode at -18 dB (psrr bench). The common-mode pair's devices of 8/4 um ran in
moderate inversion at 0.5 uA, so their tail sat at 1.472 V on a 1.62 V supply and the upper half of the
tail source was in triode, passing the supply's signal. Devices of 16/2 um, the same area, lowered the
tail to 1.394 V (supply bench, ss_cold), and the rejection's least sample rose to 65.8 dB with the supply
at -45 dB on the common mode (scratch copy, with the pair's well still on its tail, which the notes on the
release step and on the supply through the well move).

FD supply on the sense node through the common-mode pair's well
----------------------------------------------------------------

With the common-mode pair's well moved from its tail to vdd (the release step above), the supply reached
the output common mode at -26 dB at tt and -35 dB at ss_cold, against -65 dB before, because the gates'
capacitance to the well couples vdd onto the floating sense node. Over 24 mismatch samples the signed
supply-to-differential gain at code 15 spread 2.1e-3 rms in quadrature at tt, where the chains convert
common mode most (``signoff run signoff/lufba_fd.toml``, rows psrr_inphase and psrr_quadrature). Two
further forms were tried on scratch copies and not kept. A well fed from vdd through a minimum PMOS held
off, which filters the supply below a hertz, gave -68 dB from the supply to the common mode and
61.8 dB at least over 24 samples at tt and code 15, but the well then follows the tail's start-up step
and relaxes afterwards, so the common mode drifted by -7.6 mV over 30 ms at ss_cold (cm bench). An NMOS
pair on the substrate, taking its correction from the midpoints of the output sources' self-cascodes,
left the common mode 13 to 17 mV above vref after release at tt, ss_cold and fs_hot (cm bench). The
pair stays on a well on vdd, and the supply rejection rows are in the pending list.

FD common-mode and supply rejection over the mismatch samples
-------------------------------------------------------------

The signed common-mode-to-differential gain at 50 Hz, code 0, reached 8.7e-4 in phase at fs_hot and
-7.4e-4 in quadrature at tt at three sigma over 24 seeds, and the supply-to-differential gain 1.15e-3
in phase at tt, against 7e-4 for each part (``signoff run signoff/lufba_fd.toml``, schematic). The two
chains' 50 Hz admittance differs by 0.28 of G in susceptance at fs_hot and 0.48 at tt (sigma over the
seeds, pr_admittance), and that difference turns the inputs' common mode, and the supply that reaches
the chains' inner nodes through their wells, into a differential signal. Three attempts were run on
scratch copies at code 0, each over the same 24 seeds, and none is kept:

.. list-table::
   :header-rows: 1

   * - Attempt
     - CMRR in phase / quadrature, three sigma
     - PSRR in phase / quadrature, three sigma
     - Why it is not kept
   * - Common-mode pair of 32/4 um devices, four times the area
     - 8.9e-4 at fs_hot / -7.4e-4 at tt
     - 1.22e-3 / 9.5e-4 at tt
     - Every sample moves by about 3e-5, so the pair is not the source.
   * - Each chain's code sink reference and its copy as eight branches of four series units
     - 8.7e-4 at tt / 6.2e-4 at tt
     - 1.14e-3 / 6.9e-4 at tt
     - The in-phase parts still miss, and code 0 rises by 46% at tt.
   * - C1 and C2 doubled, 40 and 4 units a side
     - 4.5e-4 at fs_hot / -3.9e-4 at tt
     - 5.6e-4 / 4.6e-4 at tt
     - Every part is met, halved sample by sample, but the array doubles to 88 units and both
       corners halve (code 15 at 54.5 Hz at ss_hot), a change of the plan's array that is not made here.

The rows stay open in the pending list with these figures.
