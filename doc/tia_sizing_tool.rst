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
``res`` and ``cap`` corner from the passive table. Of ``gain_dac`` the model
reads the output nfet of the mirror, which sinks ``idac``, and the current
that the DAC draws; the DAC's units are sized apart (section 6).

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
solved from the leg current by Newton steps.

The mean photocurrent is drawn out of ``inp`` only, so only the leg from
``outn`` to ``inp`` carries it and the leg from ``outp`` to ``inn`` sits at
zero drop. In the table's frame VSG is v(inp) - v(vctrl) and VDS is
v(inp) - v(outn). To first order the current of the loaded leg from
``outn`` into ``inp`` and that of the idle leg from ``outp`` into ``inn``
are::

   i1 = (G + gds) v(outn) - (G + gds + gm) v(inp) + gm v(vctrl)
   i2 = (G + gds0) (v(outp) - v(inn))

G is the poly conductance, gm and gds are the slopes of the table's signed
current along VSG and VDS at the loaded leg's point, and gds0 is the slope
along VDS at zero VDS and the same VSG. The current and gm are negative at
a negative VDS, and gm is zero at zero VDS. Near the committed leg's point
at tt, code 0 (VSG 0.80 V, 66 mV drop), the tt table gives an id of
-5.06 uA, a gm of -74.2 uS, a gds of 126.5 uS and a gds0 of 43.0 uS. The
same device in ngspice (``leg_pfet.sp``, run by the script named below)
carries 5.06 uA from ``outn`` into ``inp``, which rises by 74.3 uS for both
ends raised together and by 126.6 uS for ``outn`` alone, and it conducts
43.0 uS at zero drop.

The differential half circuit takes v(inp) = -v(inn) = v(in) and
v(outn) = -v(outp) = v(out), and half the difference of the two currents::

   (i1 - i2) / 2 = a v(out) - b v(in)
   a = G + (gds + gds0) / 2
   b = a + gm / 2

Without the mean photocurrent gds equals gds0 and gm is zero, so a and b
are both G + gds0. Under it b lies below a. Half the sum of the two
currents, (gds - gds0) v(out) / 2 - (gds - gds0 + gm) v(in) / 2, is a
common-mode current driven by the differential signal. The model neglects
it and its return into the differential output. It also holds ``vctrl``
still, since the replica diode drives it, and takes its noise as a source
(section 1.3). The common-mode loops take a at the output end of the legs
and b at the input end.

The thermal noise of a channel at a small drop is taken as 4kT times the
mean of its conductances at its two ends, which holds in weak inversion and
to first order in strong inversion. Those are gds and gds0 for the loaded
leg and gds0 at both ends of the idle leg, so each side of the half circuit
carries 4kT (G + (gds + 3 gds0) / 4) for its leg.

The former model took the loaded leg alone and put the mean of its two
entries, G + gds + gm/2, in both a and b. The two are compared below at
code 0 with its greatest mean photocurrent (20 uA), against the nominal
``frontend`` runs on the schematic, on the sizes and schematics of commit
980c0bb with the schematic junction shares of section 1.3. The runs and
the table are made by ``studies/tool_sizing/leg_two_port.sh``, and the
differences are model less bench, in dB and in percent.

==========  ===========  =======  ===============  ===============
Corner      Figure       Bench    Former model     Two-port
==========  ===========  =======  ===============  ===============
tt          Zt (dBOhm)   69.76    69.45, -0.32     69.67, -0.09
tt          BW (MHz)     637.7    673.7, +5.6%     659.9, +3.5%
ss_hot      Zt (dBOhm)   70.91    70.30, -0.61     70.56, -0.35
ss_hot      BW (MHz)     567.7    617.6, +8.8%     602.6, +6.2%
==========  ===========  =======  ===============  ===============

With the two-port the differences under the mean photocurrent come close
to those of code 0 without it, -0.10 dB and +3.6% at tt and -0.35 dB and
+5.0% at ss_hot. The input noise at the same points moves from 0.135 uA to
0.132 uA at tt and from 0.148 uA to 0.145 uA at ss_hot, against 0.138 uA
and 0.161 uA on the bench. The bench's noise rises by 4% to 5% under the
mean photocurrent and the model's by less than 1%.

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
``vdd``, the gain DAC's included (section 6.4).

2. Model Against the Benches
============================

The model was compared with the ``frontend``, ``loop`` and ``settle``
benches on the schematic, run nominal at all nine corners and with 20
samples at tt, ss_hot and ff_cold by ``studies/tool_sizing/benches.sh``,
and read by ``studies/tool_sizing/compare.py``. The model takes the
schematic junction shares of section 1.3 for this comparison. The tool's
sizes of the TIA step, before the gain DAC was drawn, and the hand sizes of the note
Closed-Loop Sizing of the TIA Core (kept as
``studies/tool_sizing/hand.sizes.toml``, benched on the schematics of that
step) were compared, with the benches' kit nfet mirror in place of the DAC.
Section 2.1 gives the same comparison on the committed sizes with the DAC.
The figures of the tool's sizes at the points of the plan are listed
below. Case 0 has no mean photocurrent and case 1 the
code's greatest, and the differences are model less bench, in dB for the
transimpedance, in deg for the phase margin and in percent for the rest.

==========  ====  ====  ===============  ===============  ===============  ===============  ==============
Corner      Code  Case  Zt (dBOhm)       BW (MHz)         PM (deg)         Noise (uA)       IDD (mA)
                        model, diff      model, diff      model, diff      model, diff      model, diff
==========  ====  ====  ===============  ===============  ===============  ===============  ==============
tt          0     0     69.68, -0.01     634, +3.3%       73.3, -0.9       0.155, -1.3%     1.387, +0.0%
tt          0     1     68.89, -0.25     694, +5.0%       71.7, -0.6       0.162, -2.1%
tt          7     0     70.63, +0.02     565, +3.7%       75.4, -1.0       0.151, -1.4%     1.383, +0.0%
tt          7     1     70.37, -0.11     581, +3.4%       74.9, -0.3       0.153, -0.9%
tt          15    0     72.04, +0.04     469, +4.0%       78.5, -1.2       0.145, -1.4%     1.379, -0.0%
tt          15    1     72.04, +0.02     470, +3.1%       78.5, -0.7       0.146, -1.3%
ss_hot      0     0     70.53, -0.06     581, +2.4%       72.1, -1.8       0.169, -6.5%     1.340, -1.2%
ss_hot      0     1     69.69, -0.29     641, +5.7%       70.2, -1.8       0.176, -8.9%
ss_hot      15    0     73.06, +0.01     422, -0.1%       78.1, -1.4       0.158, -6.2%     1.332, -1.2%
ss_hot      15    1     73.00, -0.01     425, -0.9%       78.0, -1.1       0.158, -6.5%
ff_cold     0     0     68.78, +0.02     716, +10.9%      74.1, +0.0       0.145, +0.1%     1.419, +1.5%
ff_cold     0     1     67.91, -0.23     794, +10.9%      72.4, +0.1       0.151, +2.7%
ff_cold     15    0     70.90, +0.05     547, +12.1%      78.6, -0.2       0.136, +0.4%     1.411, +1.5%
ff_cold     15    1     70.91, +0.03     546, +10.3%      78.7, +0.3       0.136, +1.0%
==========  ====  ====  ===============  ===============  ===============  ===============  ==============

The transimpedance comes within 0.3 dB (3.4%) and the phase margin within
1.8 deg at every point. The bandwidth lies within 6% at tt and ss_hot, and
10% to 12% high at ff_cold, above the 10% aimed at but inside the 25% of
the specification. At the same points the hand sizes come within 0.43 dB,
-2.8% to +11.2%, 2.7 deg, -12.1% to +2.0% and 1.5%. The largest noise
difference, 12% low at ss_hot with the mean photocurrent, grows with the
leg's gate noise, which the model takes from the bench's DAC stand-in and
the replica alone. No figure differs by more than 25%, so none is a listed
miss.

The margin of each stage's common-mode loop, the least of codes 0 and 15,
is listed below for the tool's sizes at every corner.

==========  ===============  ===============  ===============
Corner      Stage 1 (deg)    Stage 2 (deg)    Stage 3 (deg)
            model, bench     model, bench     model, bench
==========  ===============  ===============  ===============
tt          64.7, 65.9       62.3, 63.2       89.2, 76.3
ss_hot      65.5, 67.2       63.3, 64.5       91.8, 77.7
ff_cold     64.6, 66.9       62.1, 64.1       87.2, 76.5
ss_cold     60.6, 64.0       58.2, 60.6       83.4, 75.1
ff_hot      70.1, 68.2       67.8, 65.7       96.1, 82.9
ss_rc_low   70.8, 68.7       68.8, 66.5       99.9, 87.6
ff_rc_high  61.3, 65.6       58.6, 62.3       77.2, 66.4
sf          61.9, 65.7       59.6, 63.1       87.8, 78.6
fs          67.7, 66.6       65.3, 63.9       90.8, 75.9
==========  ===============  ===============  ===============

Stages 1 and 2 come within 4.4 deg. The model reads stage 3 8 deg to 15 deg
high, most likely because it leaves out the ``vcm`` follower's loop behind
the sensed common mode of that stage. Stage 3 is not the least of the three
on either sizing, but on an intermediate sizing of the search (not kept,
benched by the same script) it was at ff_rc_high, 51.2 deg on the bench
against 57.4 deg in the model for stage 2. The least margin of the three
can therefore read up to 6.1 deg high.

2.1 The sizes with the DAC
--------------------------

The same script ran on the committed sizes, the benches now on the whole
front end with ``gain_dac`` driven by its bits, and with a nominal ``dac``
run at every corner (section 6.3). At the points of the table above the
transimpedance comes within 0.61 dB (ss_hot, code 0, mean photocurrent,
the model low), the bandwidth within -1.6% to +10.1%, the phase margin
within 2.1 deg, the noise within -7.9% to +1.8% and the supply current
within 1.5%. Stages 1 and 2 of the common-mode loops come within 5.2 deg
(stage 1 at ss_cold, the model low), and stage 3 reads 8 deg to 15 deg
high as before. Over the nine corners the transimpedance reads up to
0.84 dB low (ss_cold), and the least gain step up to 0.023 dB high
(ss_cold). The pieces are in ``studies/tool_sizing/guard_pieces_dac.csv``
and section 3.

2.2 The committed sizes
-----------------------

The same script ran on the committed sizes of section 5.2, with the model
of section 1.2 and the ``dac`` bench's headroom figure. At the points of
the table above the transimpedance comes within 0.35 dB (ss_hot, code 0,
the model low), the bandwidth within -1.2% to +10.2% (ff_cold, code 0, the
model high), the phase margin within 2.2 deg, the noise within -10.0% to
+1.1% (ss_hot, code 0, mean photocurrent, the model low) and the supply
current within 1.6%. The model's headroom lies 14 mV to 52 mV below the
bench's knee figure at every corner. The common-mode loops of stages 1
and 2 come within 3.6 deg and stage 3 within 6.2 deg, the model high. Over
the nine corners the transimpedance reads up to 0.41 dB low (ss_cold) and
the least gain step up to 0.021 dB high (ss_cold). The pieces are in
``studies/tool_sizing/guard_pieces_raised.csv`` and section 3.

3. Guards
=========

Every limit is tightened by a guard of ``design/sizing.toml`` before the
tool holds it. For every sizing measured so far, a guard is at least the
largest difference between the model and the nominal bench over the nine
corners plus the largest spread of the row's worst figure over 20 samples
at tt, ss_hot and ff_cold. The pieces of the five sizings are in
``studies/tool_sizing/guard_pieces_hand.csv``, ``guard_pieces_tool.csv``,
``guard_pieces_dac.csv`` (section 2), ``guard_pieces_two_port.csv`` (the
first sizes of the two-port model, with the former guards) and
``guard_pieces_raised.csv`` (the committed sizes), written by
``compare.py`` from ``benches.sh`` runs. For the bandwidth the two combine
as ratios. The guards, the largest sum of the two pieces over the five
sizings and the bound held are listed below, and
``test_guards_cover_the_measured_pieces`` checks every guard against every
file.

================  ========  ==============================  ==============
Row               Guard     Largest sum (sizing)            Bound held
================  ========  ==============================  ==============
zt_min_code       1.65 dB   1.647 dB (DAC)                  67.65 dBOhm
bandwidth         43%       42.5% (two-port)                286 MHz
phase_margin      11 deg    9.6 deg (hand)                  56 deg
input_noise       0.05 uA   0.042 uA (committed)            0.25 uA
supply_current    0.25 mA   0.235 mA (two-port)             2.25 mA
gain_monotonic    0.1 dB    0.047 dB (two-port)             0.1 dB
vctrl_headroom    0.125 V   0.123 V (two-port)              0.125 V
cm_loop_margin    11 deg    6.4 deg (hand)                  56 deg
zt_max_code       1.65 dB   0.502 dB (committed)            79.65 dBOhm
================  ========  ==============================  ==============

The ``zt_max_code`` guard is held only where ``[stretch]`` of the settings
asks (section 7). Its pieces were measured on the committed sizes alone
(``benches.sh`` and ``compare.py`` run again on them for this row, with
every other row of ``guard_pieces_raised.csv`` unchanged to the last
digit): 0.054 dB of difference at ss_cold, the model low, and 0.449 dB of
spread at ff_cold. It is set equal to the ``zt_min_code`` guard, and a
design with a wider law must have the pieces of both rows measured again
at codes 0 and 15 before it is committed.

The first sizes of the two-port model, sized with a bandwidth guard of 42%
and a headroom guard of 0.12 V, measured 17.5% of bandwidth difference (sf,
the model high) and 17.6% of spread (ff_cold), 42.5% in all, and 57 mV of
headroom difference (ss_hot, the model low, against the ``dac`` bench's
knee figure of the review table, finding R1) and 66 mV of spread, 0.123 V
in all. Both guards were raised, to 43% and 0.125 V, and the committed
sizes, sized with them, measure 35.5% and 0.116 V.

The transimpedance guard was 1.2 dB until the DAC was drawn. The first
sizes with the DAC and pfet switches (I_bleed and I_unit 0.68 uA, sized
with 100 generations) measured 0.73 dB of difference at ss_cold, the model
low, and 0.88 dB of spread at ff_cold, 1.61 dB in all, since the real DAC
adds its own mismatch to the legs' current. The guard was raised to
1.65 dB, and the sizes of section 5.1, sized with it, measure 0.84 dB and
0.80 dB, 1.647 dB in all, and the committed sizes 0.41 dB and 0.93 dB,
1.34 dB in all. With 1.65 dB and 100 generations the former search found
no candidate that met every constraint (the best missed the saturation of
the first common-mode amplifier's tail at ss_hot by 4 mV), so the
generation count went to 200 (section 4).

The gain step is held at ``rules.least_step`` of the settings, 0.1 dB, or
more at every corner, which covers its pieces with no guard of its own. The common-mode guard also covers the
6.1 deg of section 2. Every saturated device keeps 50 mV of drain-source
voltage over its saturation voltage, and the operating point must settle to
2 mV within its fixed passes.

4. Search
=========

The tool varies the 27 quantities listed below, whose ranges are the
``[variables]`` table of ``design/sizing.toml``. Lengths of MOS devices are
nodes of the table grid, finger widths stay as drawn, resistor and
capacitor lengths move on the 5 nm grid and the currents in 10 nA steps,
so every candidate is already snapped.

========================================  ================================
Variable                                  Range
========================================  ================================
Pair length of each stage                 0.15, 0.18, 0.25 um
Pair, load fingers of each stage          4 to 24 (2 um, 4 um)
Tail fingers of each stage                4 to 16 (4 um, 0.5 um)
Sense resistor length of each stage       0.8 to 4.0 um (0.69 um wide)
Amplifier pair length and fingers         0.5 to 2.0 um, 1 to 8
Amplifier tail and diode fingers          1 to 8, 1 to 4
Leg and replica length                    0.18, 0.25, 0.35 um
Leg and replica fingers                   2 to 16, 2 to 24 (4 um)
Leg resistor length                       2.0 to 12.0 um (0.35 um wide)
Feedback capacitor side                   2.0 to 5.0 um
Reference resistor length (``vcm``)       8.0 to 25.0 um (0.35 um wide)
I_bleed, I_unit                           0.5 to 4.0 uA, 0.2 to 1.5 uA
========================================  ================================

The common-mode amplifier is a variable although the plan leaves it out,
because with its hand sizes the tool found no point where both its pair and
its tail stay saturated at ss_hot. The objective is the area model of the
note Layout Area Estimate of the Front End, calibrated on the drawn
``tia_stage1``.

4.1 Selection
-------------

Selection is feasibility first. A candidate that misses a constraint scores
above any area, ranked by the sum over the constraints of each one's
normalised shortfall at its worst corner and device, so a candidate that
meets every constraint
always beats one that does not, and two such candidates are compared by
area. scipy's ``differential_evolution`` runs 216 candidates (8 a
variable) with the ``currenttobest1bin`` strategy, whole populations at
once, in two parts: 200 generations at a recombination of 0.9 and then 100
at 0.2, the second going on from the population and the random stream
(seed 8) of the first. The high recombination moves most variables of a
trial and finds the region, and the low one moves a few, which closes the
last shortfalls as the polish does. A polish then steps
each variable by 1, 4 and 16 both ways and moves to the neighbour of least
area that meets every constraint, until no neighbour improves. It starts
only from a candidate of the evolution that meets every constraint, so a
search that ends short stops the tool with exit status 2. The polish has a
limit of 2000 rounds, which only an objective that changes between calls
can reach, and the tool then stops with exit status 2 rather than write a
half-polished result. The report gives the generation of the first
candidate that meets every constraint and the polish rounds.

Where the search ends short, the exit message names first every
constraint that no candidate evaluated ever met, with the best figure of
all candidates, and then the best candidate's other shortfalls, the largest
first. With the bandwidth row at 2000 MHz
(``tests/cases/size/impossible_bandwidth.toml``), a search of two
generations of 27 candidates (1 a variable) on the committed sizes names
the bandwidth first, with a best of 855.1 MHz over 110 candidates against
the 2840 MHz held, and then the best candidate's phase margin, saturation,
transimpedance and gain step, in that order.
``test_a_row_that_no_candidate_meets_is_named_first`` runs the same case.

4.2 Codes
---------

The search holds codes 0, 7, 8 and 15 for every figure of the response,
codes 0, 1, 7, 8, 14 and 15 for the gain steps and codes 0 and 15 for the
common-mode loops, each without and with the mean photocurrent (the
common-mode loops without it), as ``search.codes`` and
``search.step_codes`` of the settings say. The result and ``millrace size
--check`` read every code from 0 to 15 and the common-mode loops at both
codes of the ``cm_loop_margin`` row, and the tool stops where the result
misses at a code the search did not hold. The committed sizes meet every
constraint at every code.

A population of 135 candidates of the committed sizes took 3.11 s of CPU
with the search's codes and 8.31 s with every code, 2.7 times as long,
measured on one core of this machine with other runs going (least of three
runs each). The common-mode loops at code 15 cost 0.44 s of the 3.11 s,
against 2.67 s with the loops at code 0 alone. Every code in the search
would take the search of section 4.4 from 13 min to about 35 min on two
cores, so the search keeps its four codes and the check reads them all.

4.3 Feasibility of the evolution
--------------------------------

Until this revision the evolution ran 200 generations of 135 candidates
with the ``best1bin`` strategy and a recombination of 0.7 and never found a
candidate that met every constraint. Its best missed by a summed shortfall
of 0.0217, and the polish found one in its first round and was still
gaining area when it reached its limit of 60 rounds (4422 um2). That
search summed the shortfalls over every constraint, corner and device; the
attempts below sum each constraint's worst, as the tool now does, so the
first row's shortfall is not on their scale. They were run on the same
sizes file and settings, seed 8, the upper part with the former leg
linearisation and the lower with the two-port of section 1.2. The first
feasible generation is that of the best candidate, and the area is that
after the polish.

=======================================  ========  =============  ===========
Evolution                                Model     First          Area
                                                   feasible       (um2)
=======================================  ========  =============  ===========
best1bin, 0.7, 135, 200 generations      former    none (0.0217)  4422
SciPy constraints (Lampinen), 0.7, 135   former    none by 125    not run
                                                   (1.61)
best1bin, 0.9, 135, 200                  former    none (0.385)   not run
currenttobest1bin, 0.7, 135, 200         former    none (0.303)   not run
currenttobest1bin, 0.9, 135, 200         former    141            not run
currenttobest1bin, 0.9, 135, 200         two-port  none (0.0428)  not run
currenttobest1bin, 0.9, 135, 400         two-port  228            4456.0
currenttobest1bin, 0.9, 162, 300         two-port  none           not run
currenttobest1bin, 0.9, 216, 200         two-port  183            4432.5
currenttobest1bin, 0.9, 216, 300         two-port  183            4341.8
Falling tolerance, eight stages,         two-port  193            not run
0.9, 135, 200
=======================================  ========  =============  ===========

The guards of bandwidth and headroom were then raised (section 3), and the
attempts below ran with 0.44 and 0.13 V, a little above the 0.43 and
0.125 V finally taken, except the last, which is the committed search.
Those with a random stream drew it from a generator seeded with 8, so
their paths differ from the runs above.

=======================================  ========  =============  ===========
Evolution                                Guards    First          Area
                                                   feasible       (um2)
=======================================  ========  =============  ===========
currenttobest1bin, 0.9, 216, 300         raised    none (0.0878)  not run
Falling tolerance from the 20% point     raised    233            not run
of the first population, stages of 15,
0.9, 135, 300
The same with 216                        raised    none (0.159)   not run
currenttobest1bin, 216, 200 at 0.9       raised    207            not run
then 100 at 0.2
Last population of the falling           raised    none (0.0966,  not run
tolerance with 216, 60 more at 0.2                 0.128 at 0.9)
currenttobest1bin, 216, 200 at 0.9       final     section 4.4    section 5.2
then 100 at 0.2 (committed)
=======================================  ========  =============  ===========

SciPy's own constraint handling (Lampinen's rule, each of the nine
constraints a component) keeps a parent unless the trial misses no
constraint by more, and it closed in more slowly than the summed shortfall.
A tolerance on the summed shortfall that fell from 0.5 to zero over eight
stages of 25 generations (each stage started from the last population)
reached the first feasible candidate in generation 193, no earlier. The
greedier ``currenttobest1bin`` with a high recombination and a larger
population came closest, but with the raised guards it ended 0.0878 short
in 300 generations. Its last shortfalls were a few millivolts of saturation
and a megahertz of bandwidth, which single-variable steps close, and a
second part at a recombination of 0.2, whose trials move about a fifth of
the variables, closed them within ten generations where a high
recombination did not. The margin of any of these searches is thin: a
change of the model, the guards or the seed can leave the evolution short
again, and the tool then stops and names what it missed.

4.4 Time and determinism
------------------------

One model evaluation of one candidate at the nine corners takes about
0.2 s, and a population of 216 about 5 s on one core. Each population is
cut into one part a core, evaluated by forked workers that share the
loaded tables, and every candidate is evaluated on its own and only once,
so the result does not depend on the number of cores. ``make size`` on a
clean clone of commit ebf1c4e with an empty HOME, pinned to two cores
(``taskset -c 0,1``), took 16 min 55 s with a peak resident set of
1.35 GB (``/usr/bin/time -v``), against 12 min 09 s and 1.47 GB before
this revision. The tables took 122 s, the search 688 s for 68166
candidates, with its first feasible candidate in generation 122 and 29
polish rounds, and the DAC's 90 Monte Carlo runs 183 s. It searched once,
since the DAC unit did not change, and wrote the committed sizes file and
schematics. The run that wrote these sizes (commit c7dc9c6) took 19 min
23 s and also 1.35 GB, and runs of ebf1c4e on six cores and of 3fc0be3 on four
wrote the same sizes file. The determinism test runs the search
twice on a reduced problem with a known optimum, and another test checks
that a pool of two workers gives the serial results bit for bit.

5. Result
=========

The tool's sizes against the hand sizes are listed below, for the devices
that changed.

==============================  ===================  ===================
Device                          Hand                 Tool
==============================  ===================  ===================
Stage 1 pair, tail, load        10, 10, 12 fingers   7, 10, 19 fingers
Stage 1 sense resistor          1.6 um               1.435 um
Stage 2 pair, tail, load        10, 10, 12 fingers   5, 10, 19 fingers
Stage 2 sense resistor          1.6 um               2.565 um
Stage 3 pair, tail, load        10, 10, 12 fingers   8, 8, 16 fingers
Stage 3 sense resistor          1.6 um               2.115 um
Amplifier pair                  2 x 1 um, 1.0 um     3 x 1 um, 1.0 um
Leg and replica                 7 and 12 x 4 um      5 and 11 x 4 um
                                at 0.25 um           at 0.25 um
Leg resistor                    5.0 um               3.75 um
Feedback capacitor              2.2 um square        2.775 um square
Reference resistor              15.0 um              21.085 um
I_bleed, I_unit                 1.5 uA, 0.72 uA      1.92 uA, 0.55 uA
==============================  ===================  ===================

The estimated area rises from 3340 um2 to 3463 um2 (3.7%), and the drawn
``tia_stage1`` from 320 um2 to 461 um2. The hand sizes meet the guarded
constraints at the binding corners but miss four of them at the crossing
corners (model with the sizing junction share): bandwidth 275 MHz at ff_hot
against 284 MHz, phase margin 47.6 deg at ff_rc_high against 56 deg,
``vctrl`` margin 0.107 V at ss_cold against 0.12 V, and an operating point
that does not settle within the fixed passes at ss_cold and ff_cold. The
tool's sizes pay for the margins with longer sense resistors in stages 2
and 3, wider loads, a lower ``vcm`` and a larger feedback capacitor, and
save on the pairs, the tails and the legs.

The worst figure of every row is listed below for both sizings: the model
over the nine corners with the sizing junction share, and the benches over
20 samples at the binding corners (the ``settle`` rows nominal).

==================  ==============  ==============  ==============  ==============
Row                 Hand, model     Hand, bench     Tool, model     Tool, bench
==================  ==============  ==============  ==============  ==============
zt_min_code         67.85 dBOhm     67.74 dBOhm     67.60 dBOhm     67.63 dBOhm
bandwidth           275 MHz         375 MHz         284 MHz         377 MHz
phase_margin        47.6 deg        59.7 deg        56.0 deg        67.5 deg
input_noise         0.161 uA        0.188 uA        0.186 uA        0.204 uA
supply_current      1.51 mA         1.68 mA         1.42 mA         1.57 mA
gain_monotonic      0.178 dB        0.160 dB        0.111 dB        0.096 dB
vctrl_headroom      0.107 V         0.268 V         0.121 V         0.300 V
cm_loop_margin      61.7 deg        67.8 deg        56.1 deg        63.2 deg
startup_settling    not modelled    0.995 us        not modelled    0.993 us
kick_settling       not modelled    29.5 ns         not modelled    24.5 ns
zt_max_code         72.3 dBOhm      72.5 dBOhm      70.2 dBOhm      70.4 dBOhm
==================  ==============  ==============  ==============  ==============

The model's worst lies at a crossing corner for most rows, where the
benches ran nominal only, so the two columns of a sizing do not compare
point by point. Every binding row and own row passes on the schematic with
the tool's sizes (``signoff run`` whole, SIGNOFF OPEN with only the
extracted items open). The stretch row ``zt_max_code`` falls from 72.5 to
70.4 dBOhm, because nothing holds it and the leg resistor shrank.

5.1 Sizes with the DAC
----------------------

The committed sizes come from the search that weighs the DAC's area, with
the transimpedance guard of 1.65 dB and 200 generations (sections 3, 4 and
6). Their TIA devices against the tool's sizes above are listed below.

==============================  ===================  ===================
Device                          Tool, TIA step       Tool, with the DAC
==============================  ===================  ===================
Stage 1 pair, tail, load        7, 10, 19 fingers    11, 12, 23 fingers
Stage 1 sense resistor          1.435 um             0.975 um
Stage 2 pair, tail, load        5, 10, 19 fingers    6, 11, 21 fingers
Stage 2 sense resistor          2.565 um             1.755 um
Stage 3 pair, tail, load        8, 8, 16 fingers     10, 7, 15 fingers
Stage 3 sense resistor          2.115 um             2.53 um
Leg and replica                 5 and 11 x 4 um      4 and 21 x 4 um
Leg resistor                    3.75 um              3.63 um
Feedback capacitor              2.775 um square      2.715 um square
Reference resistor              21.085 um            20.95 um
I_bleed, I_unit                 1.92 uA, 0.55 uA     1.09 uA, 1.09 uA
==============================  ===================  ===================

The TIA's estimated area is 3594 um2 against 3479 um2 (the TIA step's sizes
counted with the fourth bias sink that now feeds the DAC), and the DAC's
828 um2, 4422 um2 in all. The worst figure of every row, the model over the
nine corners and the benches over 20 samples at the binding corners from
the ``signoff run`` on these sizes, is listed below. Every binding row and
own row passes on the schematic, with only the extracted items open.

==================  ==============  ==============
Row                 Model           Bench
==================  ==============  ==============
zt_min_code         68.12 dBOhm     67.78 dBOhm
bandwidth           284 MHz         377 MHz
phase_margin        56.0 deg        65.3 deg
input_noise         0.157 uA        0.173 uA
supply_current      1.55 mA         1.72 mA
gain_monotonic      0.104 dB        0.089 dB
dac_dnl             0.219 LSB,      -0.21 LSB to
                    3 sigma         +0.09 LSB
vctrl_headroom      0.123 V         0.313 V
cm_loop_margin      57.3 deg        62.3 deg
startup_settling    not modelled    0.993 us
kick_settling       not modelled    26.0 ns
zt_max_code         70.6 dBOhm      70.7 dBOhm
==================  ==============  ==============

5.2 Sizes of the two-port model
-------------------------------

The committed sizes now come from the model with the leg two-port of
section 1.2, the raised guards of section 3 and the search of section 4.
The devices that changed against the sizes of section 5.1 are listed below.

==============================  ===================  ===================
Device                          Section 5.1          Committed
==============================  ===================  ===================
Stage 1 pair, tail, load        11, 12, 23 fingers   6, 10, 19 fingers
Stage 1 sense resistor          0.975 um             1.27 um
Stage 2 pair, tail, load        6, 11, 21 fingers    5, 10, 19 fingers
Stage 2 sense resistor          1.755 um             2.715 um
Stage 3 pair, tail, load        10, 7, 15 fingers    7, 9, 19 fingers
Stage 3 sense resistor          2.53 um              2.825 um
Amplifier pair                  3 x 1 um, 1.0 um     2 x 1 um, 0.75 um
Leg and replica                 4 and 21 x 4 um      3 and 12 x 4 um
Leg resistor                    3.63 um              3.77 um
Feedback capacitor              2.715 um square      2.925 um square
Reference resistor              20.95 um             19.985 um
I_bleed, I_unit                 1.09 uA, 1.09 uA     0.93 uA, 0.93 uA
DAC reference                   18 fingers           22 fingers
==============================  ===================  ===================

The estimated area is 4321 um2 against 4422 um2. The DAC unit stays
0.42 um by 4 um, with a 3-sigma DNL of 0.241 LSB at ff_cold, and the
reference takes 22 fingers for a ratio of 21.5 (section 6.1). The worst
figure of every row is listed below: the model over the nine corners and
every code, and ``signoff run`` on the schematic over 20 samples at the
binding corners (``settle`` rows nominal), on the sizes of section 5.1
(before) and on these (after). The headroom figure of the bench changed
from VDS less VDSAT of the DAC's output nfet, read by a device probe, to
``idac`` above the knee of the sink's output curve, read from nets in the
``dac`` bench, so the two bench figures of that row are not alike (the
review table, finding R1).

==================  ==============  ==============  ==============
Row                 Model           Bench, before   Bench, after
==================  ==============  ==============  ==============
zt_min_code         68.41 dBOhm     67.78 dBOhm     67.63 dBOhm
bandwidth           286 MHz         377 MHz         383 MHz
phase_margin        56.0 deg        65.3 deg        66.6 deg
input_noise         0.190 uA        0.173 uA        0.212 uA
supply_current      1.50 mA         1.72 mA         1.67 mA
gain_monotonic      0.105 dB        0.089 dB        0.091 dB
dac_dnl             0.241 LSB,      -0.21 LSB to    -0.23 LSB to
                    3 sigma         +0.09 LSB       +0.10 LSB
vctrl_headroom      0.129 V         0.313 V         0.355 V
cm_loop_margin      58.6 deg        62.3 deg        63.8 deg
startup_settling    not modelled    0.993 us        0.992 us
kick_settling       not modelled    26.0 ns         23.7 ns
zt_max_code         70.8 dBOhm      70.7 dBOhm      71.0 dBOhm
==================  ==============  ==============  ==============

Every row but two is as good as before or within the spread of its worst
figure over the 20 samples at one corner, 1.52 dB for the transimpedance
and 0.20 LSB for the DNL's worst step in the same run. The input noise is
0.039 uA worse, twice its 0.019 uA spread. The first stage is smaller (6
pair fingers against 11), the model's noise rises at every corner with it,
and it stays inside the 0.3 uA row and the 0.25 uA that the tool holds, so
the least-area search spends that margin. The headroom row is read
another way, as said above.

6. Gain DAC
===========

6.1 Unit sizing
---------------

The DAC mirrors the copy of the bias current that ``tia_bias`` sends out on
``ref_dac`` (20 uA) into a pfet diode of whole unit fingers, and from it
into 15 one-finger unit pfets, bit i owning 2^i of them, and a bleed pfet
(``millrace.dac``). The reference has round(20 uA / I_unit) fingers, and
the bleed has the unit's width over length times I_bleed / I_unit: the
unit's length and a width in proportion, or the kit's least width of
0.42 um and a longer length where that width would be below it. The pfet
switches, inverters and the output mirror keep their sizes. The mirror is
the 4 um by 0.5 um, two-finger nfet that the model reads as the sink, and
the tool stops where the sizes file holds another.

A common error of the reference or of the nfet mirror scales every code
alike and leaves the endpoint DNL as it is, so only the spread of the units
matters. The tool takes it from Monte Carlo runs of the kit's mismatch
sections: one run for each candidate unit and each corner of the
``dac_dnl`` row (tt, ss_hot and ff_cold), with the reference diode at
20 uA and 300 unit instances at its gate, their drains at 0.6 V, and one
fixed seed. The relative spread of the 300 currents, the greatest over the
three corners, gives the spread of each code step by linear propagation:
the step from code k to k + 1 adds the units whose bit sets, takes away
those whose bit clears, and every unit also loses 1/15 through the
endpoint LSB. The step from 7 to 8 is the worst, with a spread of
sqrt(3360/225) = 3.86 times that of one unit. The tool picks the least DAC
area whose 3-sigma DNL at that step is within the tighter bound of the
``dac_dnl`` row less the guard ``dac_dnl`` of the settings, 0.5 LSB less
0.25 LSB, over a grid of widths 0.42 um to 1 um and lengths 2 um to 8 um.

The search adds the DAC's area at each candidate's I_bleed and I_unit,
with the unit of the sizes file, so that it trades the reference fingers
and the bleed against the TIA. The unit is then sized at the law that the
search chose, and where it differs from the one the search used, the
search runs again with it, up to three times. Once the search weighed the
DAC, it raised I_unit and lowered I_bleed, and at the higher unit current
a shorter unit met the DNL target, so each change of the settings took a
second search. The committed sizes came from a run that started from a
0.42 um by 5 um unit, chose 1.09 uA for both I_bleed and I_unit, found
0.42 um by 4 um enough at that law and searched again; ``make size`` on a
clean clone then reproduced them in one search.

The spreads of the run that wrote the committed sizes, at I_unit of
0.93 uA (its report, ``build/size/report.md``, lists every candidate), are
listed below for the 0.42 um width. Every width from 0.42 um to 1 um gave the same spread within
about 10% at each length, because a wider unit at the same current sits
deeper in weak inversion and its higher gm/ID undoes its larger gate. So
the narrowest unit wins at every length, and the length alone sets the
DNL. ff_cold spread most at every size.

========  ==============  ===============  ============
Length    Unit spread     3-sigma DNL      DAC area
========  ==============  ===============  ============
2 um      4.42%           0.513 LSB        576 um2
3 um      2.83%           0.329 LSB        719 um2
4 um      2.08%           0.241 LSB        862 um2
5 um      1.70%           0.198 LSB        1005 um2
6 um      1.45%           0.168 LSB        1147 um2
8 um      1.11%           0.129 LSB        1433 um2
========  ==============  ===============  ============

The DAC takes 862 um2 of the front end's 4321 um2, with 22 reference
fingers and a bleed equal to one unit. In the sizes of section 5.1, at
1.09 uA, it took 828 um2 of 4422 um2 with 18 fingers, and of its footprint
before the cell factor the 15 units took 53% and the reference 21%. The first DAC sizing
of this step, after a search that left the DAC's area out (0.42 um by
6 um at 1.92 uA and 0.55 uA, 36 reference fingers, nfet switches), gave
1340 um2 of 4819 um2.

The reference diode takes the count of unit fingers nearest to
I_ref / I_unit. At the kit's least finger width of 0.42 um, ngspice finds
no model bin of ``pfet_01v8`` for 5, 10, 20 or 21 fingers (``could not find
a valid modelname``) at any length from 2 um to 8 um, in op runs of 1 to 30
fingers at tt, while fingers of 0.5 um to 1 um bin at every count. A first
search with the raised guards of section 3 chose a law that needs 21
fingers and stopped in the DAC's Monte Carlo runs, and the schematic would
have failed every bench. The tool now takes the nearest count that bins,
the lower of two equally near, and
``test_refused_reference_counts_fail_in_ngspice_and_their_neighbours_run``
runs 20 and 19 fingers to keep the fact in view. The cause inside
ngspice's binning was not found.

6.2 Against the dac bench
-------------------------

The ``dac`` bench measures the DNL of the current into ``idac`` with the
replica as its load, and sign-off runs it with 20 mismatch samples at each
binding corner. In the ``signoff run`` on the committed sizes, the step
from 7 to 8 had the greatest spread at every corner, as the propagation
says: a sample standard deviation of 0.069 LSB at tt, 0.066 LSB at ss_hot
and 0.077 LSB at ff_cold, against 0.073 LSB (0.219 / 3) from the tool at
ff_cold. Twenty samples leave about 16% of uncertainty on a standard
deviation, so the two agree. The samples also have a mean of -0.05 LSB to
-0.07 LSB at that step, which the propagation leaves out, while the
nominal runs stay within -0.06 LSB to +0.04 LSB at every step and corner
(section 6.3). Its cause was not looked into. The worst DNL of all 60
samples was -0.21 LSB at ss_hot.

6.3 Switches at the crossing corners
------------------------------------

The first drawing steered each bit's units with nfet switches, gates at
``vdd`` or ``vss``. The comparison of section 2, run again on the sizes
with the DAC and now with the ``dac`` bench at all nine corners, found the
gain step from code 7 to 8 at ss_cold down to 0.017 dB against about
0.09 dB for its neighbours, and ``signoff sim ... dac --corner ss_cold``
read a DNL of -5.0 LSB in one of 20 samples, with 24 of the 300 steps
outside 0.5 LSB. The nfet that passes a bit's units into the mirror's
input has its source at that input, about 0.8 V, and its gate at 1.62 V,
so at ss and -40 C it sits near its threshold, raised by the body effect,
and cannot carry the eight units of bit 3. Their drain node rises until the
units leave saturation, and the current of codes 0 to 7 falls short. The
binding corners hide it, because ss_hot is hot and ff_cold fast.

The switches are now pfets with their bodies at ``vdd``, each with its
source at its unit node: the one into the mirror is on with its gate at
``vss`` (bit clear), the one to ``vss`` with its gate at ``vdd`` (bit
set). Its source-gate voltage is then the unit node's voltage itself,
which may rise to ``vdd`` less the unit's saturation voltage. With the
same 1 um by 0.15 um size, the nominal DNL of the sizes of that run lay
within -0.024 LSB to +0.036 LSB at all nine corners, and ss_cold with 20
samples read -0.23 LSB to +0.08 LSB. On the committed sizes the nominal
DNL lies within -0.055 LSB (ss_cold) and +0.035 LSB (ff_hot), from the
``dac`` runs of ``studies/tool_sizing/benches.sh``. Neither the tool nor
``dac_dnl`` (tt, ss_hot and ff_cold) sees the switches' headroom, so the
study's nominal ``dac`` runs at every corner stand in for it.

6.4 Supply current
------------------

The DAC draws its reference, its bleed and all 15 units from ``vdd`` at
every code, since a set bit dumps its units to ``vss`` and does not turn
them off. The model adds I_ref + I_bleed + 15 I_unit, with I_ref the
``tia_bias`` copy at its drain voltage, to the supply current of every
code: 0.037 mA with the committed 1.09 uA and 1.09 uA.
``tests/test_optimize.py::test_supply_current_holds_the_dac_against_a_hand_sum``
compares it with the hand sum. The model's supply current lies within
1.5% of the ``frontend`` bench at the points of section 2.1.

7. Gain Range
=============

The specification asks for at least 66 dBOhm at the least-gain code and,
as the stretch row ``zt_max_code``, at least 78 dBOhm at the greatest, a
gain control of about 12 dB. The committed sizes span 2.5 dB at tt (section
7.4). Over the corners their leg is 3.1 kOhm to 3.9 kOhm at code 0 and
3.9 kOhm to 5.2 kOhm at code 15. The study below holds the row and the
range in the search for three designs, each a different idea and the
second tried in two forms, and finds the highest limit that the search can
hold for each. None reaches 78 dBOhm, so
the committed sizes stay as they are and the row stays a listed miss.

7.1 What bounds the range
-------------------------

The loop crosses near A/(2 pi Rf Cin), where A is the core gain and Cin
the input capacitance. Code 15 must keep 286 MHz of bandwidth at its weakest
corner, which takes about A >= 2 pi x 286 MHz x 8 kOhm x 1.6 pF, or 23, for
the 8 kOhm leg of 78 dBOhm. Code 0 has a leg four times smaller, so at the
corner with the most core gain it crosses four times higher per unit of A,
and its phase margin falls with it. The core gain of the committed sizes
is listed below, each stage's gm over its output conductance and their
product, with the fixed 20 uA reference and with the constant-gm reference
of section 7.3 (``studies/gain_range/spread.py``, model at the committed
sizes).

===========  =====  =====  =====  ======  ==========
Corner       A1     A2     A3     A       A, cgm
===========  =====  =====  =====  ======  ==========
tt           2.20   2.96   3.20   20.8    20.9
ss_hot       2.21   3.01   3.27   21.8    21.0
ff_cold      2.21   2.94   3.18   20.6    20.3
ss_cold      2.61   3.50   3.78   34.5    20.0
ff_hot       1.84   2.51   2.66   12.3    18.2
ss_rc_low    1.75   2.39   2.59   10.8    18.5
ff_rc_high   2.73   3.59   3.88   38.0    21.4
sf           2.23   3.01   3.23   21.7    21.6
fs           2.15   2.91   3.17   19.8    19.9
===========  =====  =====  =====  ======  ==========

With the fixed reference A spreads 3.5 times, from ss_rc_low (hot, low
resistors) to ff_rc_high (cold, high resistors), since each stage's gain is
its pair's gm, which falls with temperature at a fixed current, times its
sense resistor, which moves with the resistor corner. A core with A of 23
at ss_rc_low has 80 at ff_rc_high, and code 0 there crosses near 4 GHz,
well past the core's second pole. Two ideas follow, a core gain that does
not spread over the corners and a core gain that rises with the code.

7.2 The range in the search
---------------------------

Where ``[stretch] zt_max_code`` of ``design/sizing.toml`` is true, the
search holds the code 15 transimpedance at the row's limit plus its guard
(79.65 dBOhm) and the range, code 15 less code 0 at every corner and
photocurrent case, at the ``zt_max_code`` limit less the ``zt_min_code``
limit (12 dB). Without the range a least-area search would narrow it
toward the 1.5 dB that fifteen steps of 0.1 dB allow, where the phase
margin is easiest. A search that ends without a candidate meeting every
constraint writes its best candidate's figures at every corner to
``build/size/infeasible.md`` before it stops with exit status 2.

``millrace size --reach LOW`` lowers the held limit until the search holds
it. It tries the row's limit, then LOW, and then halves the interval until
it is 0.25 dB wide, the range following the trial limit (for a limit of
70 dBOhm, code 15 at 71.65 dBOhm or more and a range of 4 dB or more).
Each trial runs the settings' search until its first candidate that meets
every constraint, with the DAC unit of the sizes file, so the area and
supply current of a trial are those of that candidate and not the least.
The search is stochastic, so a trial that is not held says that this
search with this seed found no candidate, not that none exists. The
attempts run through ``studies/gain_range/attempts.py`` with the same
bisection and their own circuit model, and ``studies/gain_range/run.sh``
runs them all. Their reports are ``studies/gain_range/reach_*.md``, with
the worst figure at each corner, the range at each corner and the gain
law of the best trial held and of the trials next above it.

7.3 Attempts
------------

Every attempt below ran the committed settings (seed 8, 216 candidates,
200 generations at a recombination of 0.9 and 100 at 0.2) from the
committed sizes, with the bisection from 66 dBOhm. The results are listed
below. A limit in the last column is the least trial limit that was not
held, with what its best candidate missed.

=====================  ==========  ==========  ===========  ===========  ==========
Attempt                Best limit  Code 15,    Area of its  Supply, its  Least limit
                       held        least       candidate    candidate    not held
                       (dBOhm)     (dBOhm)     (um2)        (mA)         (dBOhm)
=====================  ==========  ==========  ===========  ===========  ==========
Present core           68.625      70.94       4532         1.79         68.8125
Constant-gm bias       none        none        none         none         66
Half constant-gm       none        none        none         none         66
Switched core gain     70.125      72.45       4775         1.54         70.3125
=====================  ==========  ==========  ===========  ===========  ==========

The committed sizes, searched without the stretch row, have 4321 um2 and
1.50 mA at worst in the model, with code 15 at 70.83 dBOhm and a range of
2.12 dB at worst (ss_rc_low), so they would hold a limit of 68.12 dBOhm.
At 78 dBOhm every attempt's best candidate gave up the bandwidth of code
15: 89 MHz at ff_hot for the present core, 98 MHz at ss_hot for the half
constant-gm bias and 124 MHz at ff_hot for the switched core gain, against
the 286 MHz held. The constant-gm bias met no saturation margin there
either. The attempts ran at once on eight cores, with a ``make size`` run
beside them for part of the time. A trial took 5 min to 22 min, and the
attempts 76 min (present core), 26 min and 29 min (the two constant-gm
runs, two trials each) and 91 min (switched core gain).

**Present core.** The search holds every variable of section 4 as before.
It holds 68.625 dBOhm, a code 15 of 70.28 dBOhm or more with a range of
2.6 dB or more, and not 68.8125 dBOhm, where its best candidate missed
the saturation of the third amplifier's tail at ss_hot by 4 mV and the
bandwidth at ss_rc_low by 2.4 MHz. Between 69 and 72 dBOhm the saturation
of the first amplifier's pair at ss_cold, the phase margin at ss_cold and
the bandwidth at ss_rc_low stop it, as section 7.1 expects: the wider law
needs more core gain for code 15 at the hot low-resistance corners, and
code 0 then loses margin at the cold ones.

**Constant-gm bias.** Every tail and bias sink mirrors the reference branch
of a beta-multiplier cell (``studies/gain_range/constant_gm.sp``): an nfet
diode of one unit and an nfet of four units with a ``res_high_po``
resistor of 0.35 um by 3.64 um in its source, a 1:1 pfet mirror of
16 um by 1 um and a start-up branch, all kit devices. Its currents at the
nine corners come from ngspice (``constant_gm.sh``) and are listed below,
with the gm of the diode times the resistor, which the cell holds near
0.85. Each reached its operating point from a 1 us supply ramp. The model
takes the reference current as ``ibias`` at each corner, and adds the
cell's other branch and start-up and the external 20 uA reference, which
stays for the DAC, to the supply current.

===========  ===========  ============  ========  ======
Corner       Iref (uA)    Supply (uA)   R (Ohm)   gm R
===========  ===========  ============  ========  ======
tt           20.02        40.68         4585      0.846
ss_hot       19.37        39.21         5191      0.830
ff_cold      19.78        40.57         3957      0.868
ss_cold      13.53        27.55         4927      0.839
ff_hot       26.40        53.45         4168      0.813
ss_rc_low    30.92        62.54         3909      0.781
ff_rc_high   13.05        27.06         5253      0.905
sf           19.99        40.57         4585      0.846
fs           20.06        40.83         4585      0.846
===========  ===========  ============  ========  ======

On the committed sizes it brings the spread of A from 3.5 to 1.19 (section
7.1). The current spreads 2.37 times, however, and no candidate of the
search met the saturation margins even at 66 dBOhm. The best of any
candidate kept 8 mV of drain-source voltage over saturation against the
50 mV held. The best candidate of the search missed it with the stage 3
tail at ss_rc_low, where the cell gives 30.9 uA, and at ss_cold, where it
gives 13.5 uA. That candidate met every other row with room, with a phase
margin of 64.6 deg at worst against 56.0 deg for the committed sizes. A second
run took half the diode's current from the cell and half from the external
reference (16.5 uA to 25.5 uA, A spreading 1.97 times on the committed
sizes). It missed at 66 dBOhm too, by 10 mV of saturation of the second
common-mode amplifier's pair at ss_cold and by 0.0001 dB of the least gain
step at ff_cold. Since neither holds every binding row in the model, the
bias scheme is not taken into the design.

**Core gain switched by b3.** The sense resistors of stages 2 and 3 gain a
series segment (a variable each, 0.5 um to 6 um) that an nfet driven by
``b3`` shorts at codes 0 to 7, so the core gain, and with it the loop's
crossing, rises with the leg. Each half of the code range is evaluated as
its own circuit, the gain step from code 7 to 8 joins the two, and the
switch's on-resistance is left out. The area adds the segments and a
4 um by 0.5 um switch of two fingers on each side.
It holds 70.125 dBOhm, 1.5 dB more than the present core, with a code 15 of
72.45 dBOhm or more and a range of 4.3 dB at worst, and not 70.3125 dBOhm,
where the best candidate missed the bandwidth at ss_rc_low by 0.37 MHz.
Its best trial switches 0.705 um and 0.74 um of sense resistor, 36% of
the stage 2 and 26% of the stage 3 resistor, which raises the core gain by
1.28 to 1.35 times at codes 8 to 15 (model at that trial's sizes). Above
70.5 dBOhm the saturation of the common-mode amplifiers at ss_hot and
ss_cold, their loop margin at ff_rc_high and the bandwidth at ff_hot stop
it. One switch follows the leg only in one step. Within each half the leg
still grows with the core gain fixed, by 21% from code 0 to 7 and by 35%
from code 8 to 15 at tt, and the spread over the corners of section 7.1
stays whole.

7.4 Gain law in dB
------------------

The committed law, 0.93 uA of bleed and 0.93 uA a code, gives the
transimpedance below at tt without the mean photocurrent (``millrace size
--check``).

======  ==========  ===========  =========
Code    idac (uA)   Zt (dBOhm)   Step (dB)
======  ==========  ===========  =========
0       14.88       70.22
1       13.95       70.34        0.122
2       13.02       70.46        0.126
3       12.09       70.59        0.130
4       11.16       70.73        0.134
5       10.23       70.87        0.139
6       9.30        71.01        0.145
7       8.37        71.16        0.150
8       7.44        71.32        0.157
9       6.51        71.48        0.164
10      5.58        71.66        0.172
11      4.65        71.84        0.181
12      3.72        72.03        0.191
13      2.79        72.23        0.202
14      1.86        72.45        0.217
15      0.93        72.68        0.234
======  ==========  ===========  =========

The steps grow from 0.122 dB (code 0 to 1) to 0.234 dB (code 14 to 15),
since the leg's triode conductance falls in proportion to the DAC current
while the poly resistor in parallel stays. A law wide enough for 12 dB is
far less even: the best candidate of the present core at 78 dBOhm steps
from 0.388 dB (code 0 to 1) to 1.779 dB (code 14 to 15) at tt. The
specification sets no bound on the steps but their sign and the tool's
0.1 dB.

7.5 Result
----------

No attempt holds 78 dBOhm, so the committed sizes and schematics are
unchanged, and ``signoff/pending`` keeps ``millrace:miss:zt_max_code``
with the best figure on the schematic and a pointer to this section. The
DAC unit, the law, the ``shorted_dac_unit`` fault patch and the layout of
``tia_stage1`` stay as they were. The worst figure of every row on the
schematic is listed below, from ``signoff run --only spec`` in this study
on the committed sizes (20 samples at tt, ss_hot and ff_cold, ``settle``
rows nominal), beside the figures of section 5.2 on the same sizes. Every
figure repeats, so no row lost margin.

==================  ==============  ================================
Row                 Section 5.2     This study
==================  ==============  ================================
zt_min_code         67.63 dBOhm     67.631 dBOhm, ff_cold sample 18
bandwidth           383 MHz         382.73 MHz, ss_hot sample 17
phase_margin        66.6 deg        66.631 deg, ff_cold sample 18
input_noise         0.212 uA        0.2115 uA, ss_hot sample 18
supply_current      1.67 mA         1.6712 mA, ff_cold sample 18
gain_monotonic      0.091 dB        0.0907 dB, ff_cold sample 5
dac_dnl             -0.23 LSB to    -0.2282 LSB to +0.1015 LSB
                    +0.10 LSB
vctrl_headroom      0.355 V         0.3549 V, ss_hot sample 7
cm_loop_margin      63.8 deg        63.778 deg, tt
startup_settling    0.992 us        0.9923 us, ss_hot
kick_settling       23.7 ns         23.65 ns, ss_hot
zt_max_code         71.0 dBOhm      70.953 dBOhm, ff_cold sample 20
Area, estimated     4321 um2        4321 um2
==================  ==============  ================================

8. Not Run and Open Points
==========================
The points below were not run or stay open.

- The transients of the ``settle`` bench (start-up and common-mode kick)
  are not modelled. Sign-off alone holds ``startup_settling`` and
  ``kick_settling``, and the open item ``millrace:tool:sizing`` carries it.
- The model was compared with the benches on the schematic only. The
  extracted netlists, and with them the sizing junction share of one half,
  wait for the layouts of every cell but ``tia_stage1``.
- The DAC unit is not a variable of the search itself: searches and the
  unit sizing take turns until the unit repeats. A smaller copy of the bias
  current into the DAC's reference would shrink its 18 fingers, and was not
  tried.
- The DAC's pfets are longer than the 2 um that the tables hold, so the
  model reads the reference diode's source-gate voltage as the 1.1 V of
  ``model.dac_reference_vsg`` when it takes the current of the
  ``tia_bias`` copy. ``vctrl`` noise takes the DAC's nfet mirror and the
  replica, not the unit array, which may be why the model's noise under the
  mean photocurrent rises less than the bench's (section 1.2); that was not
  checked.
- The DAC's unit spread comes from the Monte Carlo runs at the three
  binding corners only, not at the six crossing corners.
- ``vcm`` is not a variable of its own. The reference resistor sets it, with
  the follower's offset.
- The 20-sample spreads were measured at the binding corners and applied at
  all nine. The crossing corners ran nominal only.
- The operating point settles slowly at the cold corners for some sizings
  (the hand sizes leave 3.3 mV after the fixed passes at ss_cold), and such
  a candidate counts as a miss.
- The area model applies the cell factor of ``tia_stage1`` to every cell,
  which overstates the capacitor cells (Layout Area Estimate of the Front
  End). It reads the redrawn ``tia_stage1`` of the tool's sizes at 367 um2
  against 461 um2 drawn, 20% low, because the generator stacks the rows
  and the widest row, now the loads, sets the cell width, which a sum of
  footprints does not see. The factor was calibrated on the hand sizes.
- One seed was run for each search of section 4.3. The least area is that
  of this search, not a proven optimum, and the evolution reaches its first
  feasible candidate late (generation 183 of 300).
- The search holds four codes of the response; the check reads every code
  (section 4.2).
- The gain range attempts of section 7 ran in the model only. Neither the
  best trials nor the constant-gm reference were drawn in a schematic or
  run on the benches, and each bisection ran one seed. The switched core
  gain leaves out its switches' on-resistance and capacitance.
- The ``zt_max_code`` guard's pieces were measured on the committed sizes
  only, where the search does not hold the row.
