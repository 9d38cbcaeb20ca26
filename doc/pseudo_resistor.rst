Pseudo-resistor
===============

``lufba_pr`` is a chain of eight equal segments between its ends ``a`` and ``b``. Each segment has its
own gate, set from its own two end nodes, so each sees one eighth of the voltage across the chain
(37.5 mV at a 300 mV swing). Every PMOS of the block, resistor and drive alike, sits in one n-well on
vdd.

Segment
-------

A segment contains these parts. The resistor and the lower diode use one low-threshold PMOS device
(pfet_01v8_lvt) of 0.42/20 um, the longest that the kit bins, and the pair and the upper diode a small
unit of 0.5/4 um of the same type.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Function
   * - Resistor
     - one 0.42/20 um device, gate on g
     - conducts between the end nodes
   * - Averaging pair
     - three small units on each end node, sources on a common node y, drains to vss
     - y sits one gate-source voltage above the average (a soft minimum) of the end nodes, and the
       pair's devices are the source followers of the end nodes into one shared tail
   * - Tail
     - regular PMOS stacks from vdd into y, a fixed part of about 1.25 nA and a code part of 0.1 nA
       for each code step
     - biases the pair and supplies the diodes
   * - Upper diode
     - eight small units in parallel from y down to m
     - matches the pair
   * - Lower diode
     - eight 0.42/20 um devices in parallel from m down to g
     - matches the resistor
   * - Code sink
     - regular NMOS stack from g to vss, equal to the code part of the tail
     - draws the diode current
   * - Reset
     - a small NMOS from g to vss, on in power-down
     - turns every segment fully on, so that the inner nodes follow the shorted ends

The eight resistor devices are drawn as one diffusion strip. Each inner node of the chain is one
diffusion shared by the two devices beside it, and each end of the chain is one end diffusion, so the
chain carries nine p+ diffusions in all.

Drive
-----

All wells are on vdd, so in weak inversion every device is described by the body-referenced law
I = Is exp((Vbg - Vt0) / (n UT)) exp(-Vbs / UT) with a common body. The pair and the upper diode are
the same unit, so their two relations fix m against the average of the end nodes at
Vavg - Vm = n UT ln(Id / Ip) plus a constant set by the unit counts, whatever the thresholds, the body
effect or the common level. At low codes Id is below Ip and m lies above the average. The lower diode
and the resistor are the other unit and share the gate g, so the resistor's forward current is the
diode current times exp((Vavg - Vm) / UT). The result is

    I_F = K Id (Id / Ip)^n

where K = (1/8) (3/4)^n comes from the device counts (one resistor device against eight lower diode
devices of the same size, and three pair units a side against eight upper diode units). It holds at any common level of the segment, so
the conductance does not move with the common level, and it contains no threshold. It does move with
the voltage across a segment, through sinh(v / 2 UT) and the pair's soft minimum, which is why the chain
has eight segments. The diode current Id is the code current, so the corner goes as (code + 1) to the
power n + 1 (about 2.2 in the ac runs) while the pair current Ip stays fixed.

The wells on vdd are what make the drive work at the kit's fs corner. There the low-threshold PMOS is
so fast that a device with its well on its source conducts tens of picoamperes with no gate drive, the
diodes sit at a few millivolts and leave saturation, and the gate cannot rise far enough above the
chain. With the wells on vdd the body effect adds about 0.2 V to every gate-source voltage at 1.98 V,
which keeps the diodes and the pair in weak-inversion saturation at fs_hot. Near vdd, where headroom
is short at the slow corners, the body effect fades, so the tail keeps about the headroom that the
first circuit had.

The averaging pair and the upper diode use the small unit because the pair's gate-to-well capacitance
loads the chain. With the well on vdd that capacitance goes to AC ground, and with the large unit it
gave a 0.7 dB rise of the gain between 1 and 30 Hz. The small unit keeps the rise to about 0.25 dB at
code 0. The rise sits where the chain's impedance meets that of its gate capacitance, so at code 15
it peaks at 1.6 to 2.5 kHz.

Biasing
-------

The block takes two currents, each drawn out of a pin by the bias block or the DAC. ``ifix`` (40 nA)
feeds a diode of eight unit PMOS devices (1/8 um), from which each segment's tail takes four units in
series, about 1.25 nA. ``icode`` ((code + 1) x 10 nA) feeds a diode of 25 units, from which each
segment's code tail takes four units in series, 0.1 nA a code step. Two more units copy 0.8 nA a code
step into an NMOS diode of two units, which sets the code sinks at four units in series, again 0.1 nA a
step. Every ratio is made of repeated unit devices. In power-down the tail gates are pulled to vdd, the
sink reference to vss and every g to vss.

Limits of the drive
-------------------

The segment's gate must sit below the chain by the resistor's gate-source voltage, which for code 15
at ss_cold or sf_cold is over 0.45 V, and the pair's common node must sit above the chain by the
pair's gate-source voltage, which is about 0.45 V at the same corners. With vout at vref - 300 mV
(0.51 V at 1.62 V) the code sink below g has almost no voltage left, and with vout at vref + 300 mV the
tail above y keeps less than 0.1 V. Between the fast hot and the slow cold corners each of these
gate-source voltages moves by about 0.45 V at a fixed current, while the two together may use only
0.82 V at 1.62 V, so no sizing of this family reaches 0.1 V on every source at those corners. A starved
code sink at the lower peak lowers the conductance there, and a starved tail at the upper peak raises
it. At code 0 the resistor carries a few percent of the feedback current at 10 Hz, so the effect on
THD is small.

Junction leakage
----------------

Every p+ diffusion of the chain sits in the n-well on vdd, reverse biased by about 0.9 V, and leaks
into its node. The inverting input xn and the chain's node on xp have no other DC path, so the chain's
whole leakage leaves through vout or vref and sets the drop across the chain that carries it. The
leakage scales with the diffusion's area and perimeter rather than with the device, so the chain is
drawn with as few diffusions as the resistance allows. One device a segment with shared inner
diffusions carries 75 fA gross on each input at ss_hot, ff_hot and fs_hot and holds v(xp) - v(vref)
to 27.4 mV at ss_hot (op bench, schematic, code 0, gmin 1e-17 S), against 2.6 pA and 416 mV for the
first chain of 64 units a side.

The resistor devices share their well and their drive's well on vdd. A resistor device at zero body
bias beside a drive on vdd would conduct hundreds of times the current that the drive sets, so the
well cannot be split to move the diffusions to a smaller reverse bias. A current source that cancels
the net leakage would leave the gross current and add its own shot noise, so none is used. The input
switches S1 and S2 are low-threshold PMOS alone, since the n+ drain of an NMOS half leaks several times
the p+ drain into the substrate.
