.. ---------------------------------------------------------------------------
.. tia_sizing_tool.rst           Least-area sizing of the TIA by the tool
.. ---------------------------------------------------------------------------

==============================
Least-Area Sizing of the TIA
==============================

1. Model
========

``millrace size`` sizes the TIA from a model built on the gm/ID tables
(gm/ID Tables of the 1.8 V Devices). The model holds every device of
``tia_core``, ``tia_feedback`` and ``input_dummy_cap`` as drawn in the
schematics, and is evaluated at the nine corners of the specification, for
a whole population of candidates at once (``millrace.core``, with the
population lookups of ``millrace.lookup``). Each corner takes the tables of
its process and temperature, with sf and fs taking the ss and ff tables
crosswise, and the ``res_high_po`` and ``cap_mim_m3_1`` values of its
``res`` and ``cap`` corner from the passive table.

1.1 Operating point
-------------------

The bias diode of ``tia_bias`` sets the gate voltage of every tail and
sink. ``vref`` is ``vdd`` less the reference resistor's drop. Each stage is
solved for its tail current, pair gate voltage and tail node, then for the
load's source-gate voltage at the stage current, the current that the
common-mode amplifier's diode takes at that gate voltage, and the source
node and offset of the amplifier pair. The output common mode follows from
the amplifier. A secant step on it closes the loop of load, amplifier and
output level, whose gain nears one at the cold corners. The stage 3 sense
resistors carry half the level-shift current each, and the first stage's
input is the last stage's output level. ``vcm`` is the follower's copy of
the stage 3 sensed common mode, with the pass device carrying the follower
and DAC currents. Every solve runs a fixed number of steps (five outer
passes, two inner), which leaves less than 1 mV at every corner against
forty passes.

1.2 Feedback leg
----------------

``vctrl`` is ``vcm`` less the replica's source-gate voltage at the code's
DAC current. The leg pfet is read from the triode block of the pfet tables
with its source at the input end, where its well is, so that VSB is zero
and VDS is minus the leg drop. Under the mean photocurrent the drop is
solved from the leg current by Newton steps. The signal of the photodiode
crosses only the leg that carries the mean current. That leg conducts
gds from ``outn`` and gm + gds from ``inp``, and ``inp`` follows ``outp``,
so its two ends swing equally and oppositely and the leg acts as the poly
resistor in parallel with gds + gm/2. A first model that took gm + gds
from ``outn`` alone read 1.5 dB below the bench at code 0 with the mean
photocurrent, against 0.4 dB now.

1.3 Small signal and noise
--------------------------

The differential half circuit has four nodes: the input, the two stage
outputs and the output. Each stage adds its pair transconductance, the
output conductance of the pair and load and one sense resistor, the drain
capacitance of both devices, the next gate and the gate-drain capacitance
between its nodes. The input holds the photodiode capacitance, the first
pair's gate and the leg's gate capacitance, and the output holds the load
capacitance. The leg and the feedback capacitor join input and output.

The tables hold the junction capacitance of one finger with the drain and
source areas of the kit's symbol. The schematics pass no areas, and a
device drawn without them keeps only its gate-edge sidewall junction, 0.31
to 0.33 of the tables' value for the nfet and 0.37 to 0.40 for the pfet
(ngspice at tt, one finger and 9 and 21 fingers, at two drain voltages).
The model takes 0.32 and 0.38 for the comparison with the benches. For
sizing it keeps half of the tables' junction on every device
(``[model] junction`` in ``design/sizing.toml``), which a drawn device with
shared diffusions is expected to reach. A first model that took every
junction out read the phase margin 4 deg to 6 deg high.

The transimpedance and every noise transfer come from one solve of the
transposed nodal matrix, and the loop gain is the return ratio of the first
pair. Bandwidth, phase margin and noise are read on a grid of 10 points a
decade from 1 kHz to 1 MHz and 20 above, to 20 GHz, as ``millrace.tia``
reads them. Noise counts the pair, load and sense resistor of every stage
and both legs, and for the leg that carries the mean photocurrent the noise
of ``vctrl``, which the DAC sink and the replica set and which only that leg
turns into a differential current. The tables hold the gate-referred noise
at 1 kHz, 1 MHz and 1 GHz, and the model fits a thermal term and a flicker
term of free slope to the three. The short pair's flicker falls as
f^-0.84, and the former two-point split with a 1/f slope read its thermal
noise seven times too high, which put the input noise at 0.50 uA against
0.13 uA on the bench.

1.4 Common-mode loops
---------------------

Each stage's common-mode loop is opened at its load gate line as the
``settle`` bench opens it, and its loop gain follows from the same two
injections as ``tian.inc``. The nodes are the amplifier side of the probe,
the load gates, the output common mode, the sensed common mode, the
amplifier's source node and, for the last stage, the input common mode
behind the legs. The next stage's gate capacitance is counted whole, since
a first model that took its gate-source part as bootstrapped read the
margin 10 deg to 16 deg above the bench.

1.5 Constraints
---------------

The model gives, at every corner, code and photocurrent case, the figures
of the binding rows and of the own rows ``cm_loop_margin`` and
``vctrl_headroom``. The DC constraints are the drain-source voltage over
the saturation voltage of every tail, pair, load, common-mode amplifier
device and bias sink, and the share of the amplifier's tail that its diode
side takes (10% to 90%). The supply current counts every branch from
``vdd`` and leaves the DAC out, as the benches do now.
