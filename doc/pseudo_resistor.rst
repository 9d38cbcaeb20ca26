Pseudo-resistor
===============

``lufba_pr`` replaces the follower-and-pair drive of the first plan. It is a chain of eight equal
segments between its ends ``a`` and ``b``. Each segment has its own gate, set from its own two end
nodes, so each sees one eighth of the voltage across the chain (37.5 mV at a 300 mV swing).

Segment
-------

A segment contains these parts, all PMOS of the kit's low-threshold type (pfet_01v8_lvt) unless named
otherwise.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Function
   * - Resistor
     - two halves in series, each two 0.42/20 um devices in series, wells on the halves' common node
     - conducts between the end nodes
   * - Averaging pair
     - two 2/8 um devices, gates on the two end nodes, sources and wells on a common node y, drains to
       vss
     - y sits one gate-source voltage above the average (a soft minimum) of the end nodes; the two
       devices are the source followers of the end nodes into one shared tail
   * - Tail
     - regular PMOS sources from vdd into y, a fixed part of about 1.6 nA and a code part of about
       0.3 nA for each code step
     - biases the pair and supplies the diodes
   * - Diodes
     - two 1/3 um diode-connected devices in series from y down to the gate node g, each with its well
       on its own source
     - take the gate two gate-source voltages below y
   * - Code sink
     - regular NMOS from g to vss, equal to the code part of the tail
     - draws the diode current
   * - Reset
     - a small NMOS from g to vss, on in power-down
     - turns every segment fully on, so that the inner nodes follow the shorted ends

The resistor's drive is therefore the sum of two diode gate-source voltages less one pair gate-source
voltage. It contains exactly one low-threshold PMOS threshold, which cancels against the resistor
devices' own, and the segment current at small signal goes as the square of the diode current over the
pair current, times a ratio of sizes. The diode current is the code current, so the conductance goes
as (code + 1) squared while the pair current stays fixed.

Separate PMOS followers in front of the pair were not used, because at ss_cold (1.62 V, 0 C) with an end
node at vref + 300 mV (1.11 V) two stacked low-threshold gate-source voltages of about 0.3 V and 0.1 V for
the tail source do not fit. NMOS followers would bring an NMOS threshold and a body effect that does
not cancel.

Biasing
-------

The block takes two currents, each drawn out of a pin by the bias block or the DAC. ``ifix`` (40 nA)
feeds a diode of eight unit PMOS devices, from which each segment's tail takes four units in series.
``icode`` ((code + 1) x 10 nA) feeds a diode of ten units, from which each segment's code tail takes four
units in series, and two units feed an NMOS diode that sets the code sinks. Every ratio is made of
repeated unit devices. In power-down the tail gates are pulled to vdd, the sink reference to vss and
every g to vss.

Measured figures
----------------

The block bench ``pr_block`` (``make pr-bench``) and the whole amplifier (``make test``) give these
figures on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - High-pass corner of the amplifier, code 0 (Hz), ac
     - 0.30
     - 0.15
     - 0.22
     - 1.41
   * - High-pass corner of the amplifier, code 15 (Hz), ac
     - 61.6
     - 41.5
     - 43.3
     - 97.7
   * - Large-signal over small-signal conductance at +300 mV, code 0, pr_block
     - 1.14
     - 1.18
     -
     - 1.10
   * - Least tail headroom, code 0 (V), pr_block
     - 0.32
     - 0.086
     -
     - 0.59
   * - Least code-sink headroom, code 15 (V), pr_block
     - 0.23
     - 0.047
     -
     - 0.49
