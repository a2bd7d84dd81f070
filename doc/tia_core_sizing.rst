.. ---------------------------------------------------------------------------
.. tia_core_sizing.rst           Closed-loop sizing of the TIA core
.. ---------------------------------------------------------------------------

=====================================
Closed-Loop Sizing of the TIA Core
=====================================

1. Design
=========

The TIA of ``rx_frontend`` is built from three cells. ``tia_core`` holds the
three gain stages, their common-mode control and the bias, ``tia_feedback``
holds the two feedback legs and the replica that sets their gate voltage,
and ``input_dummy_cap`` loads the reference input with about the
capacitance of the photodiode. ``gain_dac`` is not drawn yet. Every bench
therefore sinks the DAC current out of ``idac`` through a kit nfet mirror of
8 um by 0.5 um, fed with the current of the code law from its own supply.

1.1 Signal path
---------------

The stages ``tia_stage1`` to ``tia_stage3`` share one circuit. An NMOS pair
(XM1, XM2) steers the current of an NMOS tail sink (XM3) into two PMOS
current-source loads (XM4, XM5). Two ``res_high_po`` resistors (XR1, XR2)
join the outputs to ``cm``. They load the outputs for differential signals
only and set the stage gain, and their midpoint is the sensed common mode.
Each stage drives the next from its positive output to its positive input. A
stage inverts from its positive input to its negative output, and the core
inverts once from ``inp`` to ``outn``. The legs run from ``outn`` to ``inp``
and from ``outp`` to ``inn`` and close a negative loop. A current into
``inp`` lowers ``outn``, and the transimpedance is ``v(outp) - v(outn)`` per
ampere into ``inp``.

1.2 Common-mode control
-----------------------

Each stage has its own common-mode amplifier, ``tia_cmfb``. Its NMOS pair
(XM1, XM2) compares ``cm`` with ``vref``. XM1 on the ``cm`` side drains into
``vdd``, and XM2 on the ``vref`` side drains into the diode-connected PMOS
XM4, whose gate ``vload`` drives both loads of the stage at 12 times its
width. When ``cm`` rises, the tail current moves from the diode to XM1,
``vload`` rises and the loads give less current, which pulls ``cm`` back.
The amplifiers leave ``cm1`` and ``cm2`` 46 mV to 79 mV below ``vref`` at
the binding corners. ``cm3`` also carries the level-shift current of the
``vcm`` follower and sits 65 mV to 93 mV below ``vref`` (open_loop.sp at tt,
ss_hot and ff_cold).

1.3 Bias, reference and vcm
---------------------------

``tia_bias`` holds the diode XM1 that takes the 20 uA of ``ibias``. The
stage tails mirror it 20 to 1 and the amplifier tails 2 to 1. ``vref`` is
``vdd`` less the drop of a 20 uA sink (XM7) across a 0.35 um by 15 um
``res_high_po`` (XR1). It sits 0.334 V below ``vdd`` at tt, 0.373 V at
ss_hot and 0.293 V at ff_cold (open_loop.sp at each corner). The resistor
was shortened from 18 um to raise the common mode, and with it ``vctrl``, at
ss_cold (section 9.4).

``vcm`` is a copy of ``cm3``, the sensed common mode of stage 3. The
diode-connected level pfet XM2, sunk by XM3, shifts ``cm3`` down to ``vin``,
and the flipped voltage follower of XM4, XM5 and XM6 shifts it back up. Both
level pfets carry about 20 uA, so ``vcm`` follows ``cm3`` within the
difference of their VSG. They are 12 fingers of 2 um at 0.18 um, which keeps
their VSG low enough for XM3 to stay in saturation at the slow corners
(section 7.3). The pass pfet XM6 sources the follower current and the DAC
current from ``vdd``. The 10 um by 10 um MIM capacitor XC1 from the
follower's inner node ``x`` to ``vdd`` compensates the follower loop.

The level-shift current flows from the outputs through the stage 3 sense
resistors and puts ``cm3`` 12.5 mV below the output common mode at tt.
``vcm`` lies 9.5 mV above ``cm3`` and so ends 3.0 mV below the input common
mode (open_loop.sp at tt). Over the nine corners ``vcm`` stays within 5.3 mV
of the input common mode.

1.4 Feedback legs and replica
-----------------------------

Each leg of ``tia_feedback`` is a ``res_high_po`` of 0.35 um by 5 um (XR1,
XR2) in parallel with a pfet in triode (XM1, XM2) and a ``cap_mim_m3_1`` of
2.2 um by 2.2 um (XC1, XC2). The leg pfets have 7 fingers of 4 um at
0.25 um, and the n-well of each is tied to the input end of its leg. XC1
runs from ``inp`` (top plate) to ``outn`` and XC2 from ``inn`` to ``outp``.
The replica XM3, 12 fingers of 4 um at 0.25 um, has its source and well at
``vcm`` and its gate and drain at ``idac``, which is the gate voltage
``vctrl`` of both legs. The DAC sinks idac(k) out of that node.

The feedback capacitor measures 11.0 fF with typical capacitors, 9.05 fF at
the low and 13.3 fF at the high capacitor corners (open_loop.sp at each
corner). With the leg resistance Rf it puts a zero into the loop at
1/(2 pi Rf Cf), at 4.37 GHz for code 0 and 2.73 GHz for code 15 at tt
(sizing.txt). The zero adds phase at the loop crossover and raises the code 0
phase margin. It also damps the closed loop, which costs some code 15
bandwidth (section 9.3).

Because ``vcm`` follows the stage 3 common mode, and with it the input
common mode, the replica and the legs see nearly the same source voltage
whatever error the common-mode amplifiers leave against ``vref``. With ``vcm``
buffered from ``vref`` instead, the standard deviation of the code 0
transimpedance over 20 samples was 1.07 dB at tt and 0.94 dB at ff_cold.
Those figures were taken on the sizes that preceded the first sizing of this
note and were not rerun. Section 6.2 gives the present spread.

1.5 Ports
---------

The ports of the three cells are listed below.

==================  ================  =========  ==============================================
Port                Cells             Direction  Description
==================  ================  =========  ==============================================
``inp``             core, feedback    in         Signal input, stage 1 XM1 gate, ``inp`` leg end
``inn``             core, feedback,   in         Reference input, stage 1 XM2 gate, ``inn`` leg
                    dummy                        end, dummy capacitor
``outp``, ``outn``  core, feedback    out        Differential output, stage 3 drains, leg ends
``vcm``             core, feedback    out, in    Follower output, source and well of the replica
``ibias``           core              in         Reference current, 20 uA sunk by XM1 of
                                                 ``tia_bias``
``idac``            feedback          in         Replica gate and drain (``vctrl``), DAC sink
``vdd``             core              supply     Supply
``vss``             all               supply     Ground, NMOS and resistor bodies
==================  ================  =========  ==============================================

The internal nets of ``tia_core`` are listed below.

========================  =====================================================
Net                       Description
========================  =====================================================
``o1p``, ``o1n``          Stage 1 outputs, stage 2 inputs
``o2p``, ``o2n``          Stage 2 outputs, stage 3 inputs
``cm1`` to ``cm3``        Sensed common mode of each stage
``vl1`` to ``vl3``        Load gates, driven by the common-mode amplifier of each stage
``vref``                  Common-mode target of the three amplifiers
========================  =====================================================

2. Sizes
========

The sizes below are the hand sizes of this step, which were
``design/rx_frontend.sizes.toml`` until ``millrace size`` wrote that file
(Least-Area Sizing of the TIA) and are kept as
``studies/tool_sizing/hand.sizes.toml``. Every figure of this note is of
these sizes. ``w`` is the width of one finger and the total width is ``w``
times ``nf``. The three stages carry the same sizes.

===================  ============  =============  ============  ======  ======  ==  ======
Cell                 Device        Instances      Model         w (um)  l (um)  nf  W (um)
===================  ============  =============  ============  ======  ======  ==  ======
``tia_stage1`` to 3  pair          XM1, XM2       nfet_01v8     2.0     0.15    10  20
``tia_stage1`` to 3  tail          XM3            nfet_01v8     4.0     0.5     10  40
``tia_stage1`` to 3  load          XM4, XM5       pfet_01v8     4.0     0.25    12  48
``tia_stage1`` to 3  sense         XR1, XR2       res_high_po   0.69    1.6
``tia_cmfb``         pair          XM1, XM2       nfet_01v8     1.0     1.0     2   2
``tia_cmfb``         tail          XM3            nfet_01v8     2.0     0.5     2   4
``tia_cmfb``         diode         XM4            pfet_01v8     4.0     0.25    1   4
``tia_bias``         reference     XM1            nfet_01v8     2.0     0.5     1   2
``tia_bias``         sink          XM3, XM5, XM7  nfet_01v8     2.0     0.5     1   2
``tia_bias``         resistor      XR1            res_high_po   0.35    15.0
``tia_bias``         level         XM2, XM4       pfet_01v8     2.0     0.18    12  24
``tia_bias``         pass          XM6            pfet_01v8     2.0     0.25    4   8
``tia_bias``         compensation  XC1            cap_mim_m3_1  10.0    10.0
``tia_feedback``     resistor      XR1, XR2       res_high_po   0.35    5.0
``tia_feedback``     leg           XM1, XM2       pfet_01v8     4.0     0.25    7   28
``tia_feedback``     replica       XM3            pfet_01v8     4.0     0.25    12  48
``tia_feedback``     capacitor     XC1, XC2       cap_mim_m3_1  2.2     2.2
``input_dummy_cap``  unit          XC1 to XC4     cap_mim_m3_1  13.7    13.7
===================  ============  =============  ============  ======  ======  ==  ======

The code law of the sizes file is idac(k) = I_bleed + (15 - k) I_unit with
I_bleed = 1.5 uA and I_unit = 0.72 uA, which gives 12.3 uA at code 0 and
1.5 uA at code 15.

3. Branch Currents
==================

The designed branch currents are listed below with the currents of the
operating point at tt (open_loop.sp at tt, code 0, no mean photocurrent).
The supply current counts every branch, the reference current of ``ibias``
and the DAC current, which the replica draws from ``vdd`` through XM6. It
leaves out the reference current of the bench's DAC stand-in.

===============================  ====================  ================  ==============
Branch                           Devices               Designed (uA)     tt, code 0 (uA)
===============================  ====================  ================  ==============
Reference                        ``tia_bias`` XM1      20                20.0
``vref``                         XR1, XM7              20                21.0
Level shift                      XM2, XM3              20                19.5
Follower and replica             XM6 (XM4, XM5, XM3    20 + 12.3         32.0
                                 of ``tia_feedback``)
Stage tails                      3 x XM3               3 x 400           1270.3
Amplifier tails                  3 x ``tia_cmfb`` XM3  3 x 40            114.8
Sum at code 0                                          1412.3            1477.7
Sum at code 15                                         1401.5            1467.2
===============================  ====================  ================  ==============

The hand sum of the designed currents is 1.412 mA at code 0 and 1.402 mA at
code 15. The ``frontend`` bench reads 1.478 mA and 1.467 mA (``idd_ma``,
frontend at tt, nominal), 4.6% above the hand sum. The stage tails carry
70 uA more than designed and the amplifier tails 5 uA less. The tails' 4 um
fingers carry 8.9% more current per micron than the 2 um reference diode at
the same bias, and their drain at 0.56 V takes 2.8% back, so each tail
carries 423 uA (``sizing.py``, gm/ID tables at tt), as the deck finds. The
bench's DAC stand-in sinks 12.09 uA at code 0 where the law asks 12.3 uA,
because its output sits at ``vctrl`` and its diode at its own gate voltage
(open_loop.sp at tt). The mean photocurrent of code 0 adds 18 uA (1.495 mA,
frontend at tt, nominal).

Against the budget of the millrace-sizer Architecture, section 1.9, the
three stages take 1.27 mA (budget 1.2 mA), the common-mode control with the
``vcm`` follower 0.15 mA (0.15 mA) and the reference with ``vref`` 41 uA
(0.15 mA).

4. Runs
=======

Every figure of this note comes from one of the runs below, except the
figures marked as taken on an earlier design. The ``signoff sim`` runs take
``signoff/rx_frontend.toml`` and ``--schematic``.

=================================================  ==============================================
Run                                                Gives
=================================================  ==============================================
``signoff sim ... BENCH --corner C``               ``frontend`` and ``loop`` with 20 mismatch
                                                   samples at C, ``settle`` without samples
``signoff sim ... BENCH --corner C --samples 0``   The nominal run of a bench at C
``studies/closed_loop/run.sh``                     ``open_loop.sp`` at the nine corners,
                                                   ``crossed.sp``, the nominal ``frontend`` and
                                                   ``loop`` at tt, the comparison of section 8
                                                   and the sizing figures of section 5
``studies/closed_loop/benches.sh``                 Every ``signoff sim`` run of sections 3 to 8,
                                                   copied into
                                                   ``build/studies/closed_loop/signoff/``
=================================================  ==============================================

A run is named below by its bench or deck, its corner and its sample count,
for example "frontend at ss_hot, 20 samples", "loop at ff_rc_high, nominal"
or "open_loop.sp at tt". ``benches.sh`` collects the worst figures in
``build/studies/closed_loop/signoff/bench_summary.txt`` and the run times in
``times.txt`` beside it. ``run.sh`` writes ``comparison.txt`` and
``sizing.txt`` in ``build/studies/closed_loop/``.

``open_loop.sp`` holds the cells of ``build/netlist/`` wired as in the
benches, with the loop opened at the core gates. A 1 GH choke joins each
gate to the feedback side of its input (leg, photodiode or dummy), so the
DC operating point is that of the closed loop. A 1 F capacitor feeds a
differential AC drive into the gates. The legs keep their capacitances,
the feedback capacitors among them, and the 50 fF loads stay on the outputs.
The feedback side keeps the 1.5 pF photodiode on ``inp`` and the dummy on
``inn``, and an ideal capacitor on each side stands in for the core gate
hidden behind the choke, set to the gate capacitance measured at 1 MHz
before the main AC pass. One AC pass gives the core gain A(f) = (v(outp) -
v(outn)) / (v(inp) - v(inn)), the gate current and the dummy current. A
second pass holds the feedback side at AC ground through 1 F and gives the
leg impedance Zf(f) from the leg current. Zin(f) is the photodiode or the
dummy in parallel with half the differential gate impedance, averaged over
the two sides. The deck runs codes 0 and 15 with no mean photocurrent, one
ngspice process on one thread a corner, and prints the value of the
feedback capacitor at the corner. tt takes the kit's tt section as
``studies/corner.sh`` writes it, and a corner with high or low passives
takes the includes of its process section with the resistor and capacitor
files of that corner, as signoff does.

The three benches took the wall times below at tt on the 8-core host
(``times.txt``). ``frontend`` and ``loop`` ran 20 samples and ``settle``
none. ``run.sh`` took 41 s.

==========  =========
Bench       Wall
==========  =========
frontend    5.1 s
loop        4.8 s
settle      5.9 s
==========  =========

5. Sizing
=========

5.1 Core gain for the bandwidth
-------------------------------

Equation 2.20 of "Equalizer for an Integrated Optical Receiver in 65nm
CMOS", section 2.2.1, gives the bandwidth as A/(2 pi Rf Cin). Code 15 has
the highest leg resistance and the least bandwidth. With A and Rf of
open_loop.sp at each corner, the slowest corner by this equation is ff_hot,
where the low sheet resistance and the heat lower the sense resistance and
the pair gm together. The code 15 leg there measures 4.861 kOhm at 1 MHz,
and ``millrace.tia.core_gain_for_bandwidth`` gives A = 9.16 for 200 MHz with
Cin of 1.5 pF, which is 2.093 a stage. The core has 11.97 at ff_hot, for
which equation 2.20 gives 261 MHz. The ``frontend`` bench measures 244 MHz
there (frontend at ff_hot, nominal) and 207.0 MHz at the worst of 20
samples (frontend at ff_hot, 20 samples). ss_rc_low is next, at 277 MHz by
the equation, 261 MHz on the bench and 223.7 MHz with samples. The binding
corners have more room, the least being ss_hot at 422 MHz by the equation,
432 MHz on the bench and 375.3 MHz with samples.

5.2 Stage gain
--------------

The stage gain is gm/(gds_pair + gds_load + 1/Rs), with Rs the sense
resistance a side. ``sizing.py`` takes gm and gds of the pair and gds of the
load from the gm/ID tables at the stage current and the drain voltages of
open_loop.sp. Rs is the stage 3 sense resistance at the corner's
temperature, measured from the drop that the level-shift current makes
across it. The results are listed below, together with the core gain of
open_loop.sp at 1 MHz.

==========  ========  ======  =======  ========  ==========  =========  ==========
Corner      ID (uA)   gm/ID   gm (mS)  Rs (Ohm)  Stage gain  A, tables  A, deck
==========  ========  ======  =======  ========  ==========  =========  ==========
tt          211.7     13.70   2.900    1279      2.835       22.8       22.1
ss_hot      208.2     12.13   2.525    1462      2.891       24.2       23.5
ff_cold     212.9     16.20   3.450    1095      2.823       22.5       21.7
ss_cold     210.5     15.01   3.160    1402      3.372       38.3       37.2
ff_hot      202.1     12.83   2.594    1142      2.310       12.3       12.0
ss_rc_low   211.1     12.10   2.554    1108      2.306       12.3       11.9
ff_rc_high  211.4     16.20   3.426    1444      3.462       41.5       40.2
sf          203.4     14.33   2.914    1279      2.812       22.2       20.6
fs          219.7     13.08   2.874    1279      2.847       23.1       23.8
==========  ========  ======  =======  ========  ==========  =========  ==========

The tables come within 3.5% of the deck at every corner but sf, where they
read 7.9% high. The kit has no tables of its own for the crossed sections.
ngspice simulates the kit's sf section with a fast nfet and a slow pfet,
which is the reverse of the kit's own header. At 0.9 V of gate and drain
voltage the nfet carries 115.5 uA at sf against 81.8 uA at tt, and the pfet
0.615 uA against 1.776 uA (crossed.sp at tt and sf). ``millrace.gmid``
therefore maps sf to the ff nfet and ss pfet tables, and fs to the reverse,
which ``sizing.py`` takes through ``gmid.corner``. The stand-in is close but
not exact, and the pair gm of the deck at sf lies 3.2% below the ff table.

The sense resistors hold the stage gain near 2.8 where the passives are
typical, while the pair alone would give about 8 (the millrace-sizer
Architecture, section 1.6, measured 8.1 at tt for the first stage without
them). The gain follows the sheet resistance, and the core gain spreads from
11.9 at the low-resistance hot corners to 40.2 at ff_rc_high. The 2.093 a
stage needed at ff_hot sets the floor, and 1.6 um of sense length leaves
about 9% of stage gain over it there (open_loop.sp at ff_hot). A longer
sense resistor buys bandwidth at ff_hot with phase margin at ff_rc_high,
and section 9.3 gives the trade.

5.3 Stage poles and loop margin
-------------------------------

Code 0 has the lowest leg resistance, the highest crossover and the least
margin. At the crossover fc the feedback factor Zin/(Zin + Zf) takes -69 deg
to -79 deg, and the core may take the rest of the 135 deg that leave 45 deg
of margin. Three equal stage poles p put -3 atan(fc/p) into the core, which
sets the least p for 45 deg. The crossover and both phases come from the
loop gain of ``millrace.tia.loop_gain`` on the A(f), Zin(f) and Zf(f) of
open_loop.sp. The effective pole is the p that gives the deck's core phase
at fc, and the table pole is the output conductance over the node
capacitance of the gm/ID tables (drain capacitance of the pair and the load,
the next gate with its Miller part). The figures at code 0 are listed below.

==========  ========  ==========  =========  ==========  ==========  ==========  ========
Corner      fc (MHz)  Feedback    Core       Least pole  Effective   Table pole  Margin
                      factor      phase      (GHz)       pole (GHz)  (GHz)       (deg)
                      (deg)       (deg)
==========  ========  ==========  =========  ==========  ==========  ==========  ========
tt          496       -75.6       -35.5      1.38        2.37        2.11        68.9
ss_hot      448       -75.8       -36.1      1.25        2.10        1.74        68.1
ff_cold     575       -78.3       -33.5      1.68        2.91        2.61        68.2
ss_cold     675       -73.1       -50.7      1.79        2.22        1.83        56.2
ff_hot      314       -78.6       -20.5      0.92        2.62        2.42        80.9
ss_rc_low   321       -78.6       -21.5      0.94        2.56        2.26        79.9
ff_rc_high  728       -69.4       -52.8      1.81        2.30        2.04        57.9
sf          459       -74.2       -34.5      1.24        2.26        2.12        71.3
fs          532       -73.9       -38.9      1.43        2.31        2.11        67.2
==========  ========  ==========  =========  ==========  ==========  ==========  ========

The zero of the feedback capacitors lifts the phase of the feedback factor.
At the first sizing, without them, it took -81 deg to -85 deg (open_loop.sp
at each corner, on that design, not rerun). The lead is largest at ff_rc_high, where
the capacitor is at its high corner and the crossover highest.

The fastest binding corner, ff_cold, has its effective poles 1.73 times
above the least pole. The crossing corners ff_rc_high and ss_cold combine a
high core gain (40.2 and 37.2) with a code 0 leg near 3.6 kOhm, which puts
the crossover at 728 MHz and 675 MHz, where the poles stand only 1.27 and
1.24 times above the least pole. The table poles lie 6% to 18% below the
effective ones, in part because the tables count every finger with its own
drain diffusion (gm/ID Tables of the 1.8 V Devices, section 2). A loop built
from the tables alone (stages, input capacitance, and the leg from the
replica's table VSG with the feedback capacitor of the deck) reads 54.7 deg
at tt, 36.7 deg at ff_rc_high and 33.9 deg at ss_cold (``sizing.py``). That
is 7 deg to 22 deg below the deck's loop at every corner, and furthest below
where the crossover is highest. The table leg comes within 3.4% of the
deck's leg at every corner but ss_cold, where it reads 6% low.

5.4 Input pair and noise
------------------------

The first-stage pair keeps the size of the hand sizing, 10 fingers of 2 um
at 0.15 um, which is 3.0 um2 of gate a device. That is the 20 um by
0.15 um pair of the millrace-sizer Architecture, section 1.9, which
measured about 530 nV/rtHz at 1 kHz and 29 nV/rtHz at 1 MHz and integrates
to about 0.13 uA rms with two 2.3 kOhm legs, while a 2 um pair reaches the
0.3 uA limit. At the stage bias of tt the noise table gives 428 nV/rtHz a
device at 1 kHz and 23.6 nV/rtHz at 1 MHz, or 605 nV/rtHz and 33.4 nV/rtHz
for the pair (``sizing.py``, noise grid at 0.9 V of VDS and no VSB, where
the pair sits at 0.56 V of VSB).

The ``frontend`` bench reads 0.120 uA to 0.149 uA over the codes at tt,
highest at code 0 with the mean photocurrent (frontend at tt, nominal). The
worst of 20 samples at the binding corners is 0.188 uA at ss_hot (frontend
at ss_hot, 20 samples), 37% below the limit. The legs of 3.3 kOhm at code 0
add less thermal noise than the 2.3 kOhm legs of the architecture estimate.
A smaller pair was not tried.

5.5 Replica, vcm and the DAC sink
---------------------------------

The DAC sink needs ``vctrl`` above its saturation voltage at code 0, where
the replica carries the most current. ``vctrl`` is ``vcm`` less the
replica's VSG. The replica of 12 fingers of 4 um at 0.25 um carries
12.3 uA at code 0, 0.26 uA a micron. The table VSG of the diode-connected
replica, the VSG of open_loop.sp and the bench's ``vctrl_margin_v`` at code
0 are listed below. The bench figure is the least of the runs without and
with the mean photocurrent.

==========  ==========  ==========  ========  ================
Corner      VSG, table  VSG, deck   ``vcm``   Margin, bench
            (V)         (V)         (V)       nominal (V)
==========  ==========  ==========  ========  ================
tt          0.841       0.840       1.405     0.470
ss_hot      0.747       0.743       1.192     0.333
ff_cold     0.956       0.957       1.605     0.574
ss_cold     1.014       1.006       1.183     0.100
ff_hot      0.685       0.686       1.259     0.462
ss_rc_low   0.747       0.744       1.261     0.402
ff_rc_high  0.956       0.956       1.542     0.512
sf          0.870       0.898       1.398     0.404
fs          0.810       0.781       1.400     0.523
==========  ==========  ==========  ========  ================

The table VSG comes within 8 mV of the deck where the tables are those of
the corner, and within 29 mV at sf and fs. The least margin is 0.100 V at
ss_cold, where the replica needs the most VSG and ``vcm`` is lowest, as the
millrace-sizer Architecture, section 1.7, expects. With 20 samples the
least is 0.268 V at the binding corners (frontend at ss_hot, 20 samples)
and 0.050 V at ss_cold (frontend at ss_cold, 20 samples, sample 7, code 0
with the mean photocurrent).

5.6 Code law
------------

The DAC current falls by 0.72 uA a code from 12.3 uA at code 0 to 1.5 uA at
code 15. The 1.5 uA at code 15 keeps the replica conducting, and the code 15
leg reads 5.275 kOhm against 5.938 kOhm for the poly resistor alone
(open_loop.sp at tt). At tt the transimpedance rises from 69.86 dBOhm at
code 0 to 73.99 dBOhm at code 15 in steps of 0.194 dB (code 0 to 1) to
0.412 dB (code 14 to 15), and with the mean photocurrent in steps of
0.277 dB to 0.397 dB (frontend at tt, nominal). The least step of 20
samples at the binding corners is 0.160 dB (frontend at ff_cold, 20
samples, code 0 to 1), and at the crossing corners 0.159 dB (frontend at
ss_rc_low, 20 samples, code 0 to 1). Every corner thus keeps above the
0.1 dB that the millrace-sizer Architecture, section 1.7, asks of the sizing
tool.

5.7 Values set by trial
-----------------------

The equations of sections 5.1 to 5.5 check the sizes but did not choose
them all. The sense length of 1.6 um, the feedback capacitor, the leg and
replica finger counts, the level pfets, the ``vref`` resistor, the code law
currents and the common-mode amplifier pair were set by trial over runs of
``signoff sim``, and section 9 records the trials after the first sizing.
The amplifier pair was made smaller, to 2 fingers of 1 um at 1 um, to raise
the common-mode loop margin of stages 1 and 2 from about 40 deg to above
60 deg. The first-stage pair area comes from the noise reference of section
5.4 and was not varied.

6. Results at the Binding Corners
=================================

6.1 Rows
--------

The worst figure of each row is listed below, from frontend and loop at tt,
ss_hot and ff_cold with 20 samples each, and from settle at the same
corners without samples. A code followed by "mean" carries the code's
greatest mean photocurrent. Every binding row and every own row is met on
the schematic. The stretch row ``zt_max_code`` misses.

=========================  ==========  ========  ==============================================
Row (figure)               Limit       Worst     Where
=========================  ==========  ========  ==============================================
``zt_min_code``            >= 66       67.74     ff_cold, sample 18, code 0 mean
(``zt_dbohm``)             dBOhm
``bandwidth``              >= 200      375.3     ss_hot, sample 17, code 15
(``bw_mhz``)               MHz
``phase_margin``           >= 45 deg   59.73     ff_cold, sample 18, code 0 mean
(``pm_deg``)
``input_noise``            <= 0.3 uA   0.1876    ss_hot, sample 18, code 0 mean
(``noise_ua``)
``supply_current``         <= 2.5 mA   1.676     ff_cold, sample 18, code 0 mean
(``idd_ma``)
``gain_monotonic``         >= 0 dB     0.1596    ff_cold, sample 13, code 0 to 1
(``gain_step_db``)
``vctrl_headroom``         >= 0 V      0.2679    ss_hot, sample 7, code 0 mean
(``vctrl_margin_v``)
``cm_loop_margin``         >= 45 deg   67.75     ss_hot, code 15, stage 2
(``cm_pm_deg``)
``startup_settling``       <= 2 us     0.9946    ss_hot
(``startup_settle_us``)
``kick_settling``          <= 100 ns   29.51     ss_hot
(``kick_settle_ns``)
``zt_max_code``, stretch   >= 78       72.51     ff_cold, sample 6, code 15
(``zt_top_dbohm``)         dBOhm
=========================  ==========  ========  ==============================================

The start-up time counts from the start of the 1 us supply ramp, so the
output common mode settles as the ramp ends. The common-mode loop of the
signal path peaks at -37.5 dB to -42.8 dB over the nine corners (loop at
each corner, nominal), well below unity. The supply current spreads widely
over the samples, with a standard deviation of 0.066 mA at code 0 at tt
(frontend at tt, 20 samples), most likely from the one small reference
diode that every tail mirrors.

6.2 Code 0 spread
-----------------

The code 0 transimpedance over the 20 samples is listed below (frontend at
each corner, 20 samples).

=========  ===========  ==================  ==================  ==================
Corner     Mean         Standard deviation  Range (dBOhm)       Standard deviation
           (dBOhm)      (dB)                                    with mean (dB)
=========  ===========  ==================  ==================  ==================
tt         69.96        0.330               69.38 to 70.73      0.354
ss_hot     70.76        0.305               70.25 to 71.47      0.325
ff_cold    69.28        0.372               68.65 to 70.17      0.384
=========  ===========  ==================  ==================  ==================

The mean at ss_hot lies 1.96 dB below that of the first sizing (72.72 dBOhm,
frontend at ss_hot, 20 samples, on that design), mostly because ``vcm`` no
longer sits above the input common mode there (section 9.2).

7. Crossing Corners
===================

7.1 Nominal runs
----------------

``frontend``, ``loop`` and ``settle`` were run once without samples at each
crossing corner. Their worst figures over every code are listed below
(BENCH at each corner, nominal). No binding row and no own row missed.

=====================  =======  =======  =========  ==========  =======  =======
Figure                 ss_cold  ff_hot   ss_rc_low  ff_rc_high  sf       fs
=====================  =======  =======  =========  ==========  =======  =======
``zt_dbohm``           69.39    68.61    68.26      69.41       69.20    68.98
``bw_mhz``             732.0    243.9    261.0      722.5       416.0    492.0
``pm_deg``             52.57    78.98    78.18      52.64       68.39    64.24
``noise_ua``           0.1484   0.1498   0.1546     0.1511      0.1463   0.1491
``idd_ma``             1.476    1.435    1.489      1.494       1.444    1.545
``gain_step_db``       0.192    0.184    0.173      0.210       0.192    0.194
``vctrl_margin_v``     0.100    0.462    0.402      0.512       0.404    0.523
``cm_pm_deg``          65.35    72.19    74.16      64.41       68.70    66.72
``startup_settle_us``  0.9948   0.9936   0.9942     0.9930      0.9941   0.9933
``kick_settle_ns``     27.19    27.05    27.67      23.96       26.26    25.76
``out_cm_v``, least    1.167    1.248    1.248      1.526       1.385    1.388
``out_cm_v``, most     1.182    1.264    1.267      1.539       1.400    1.403
=====================  =======  =======  =========  ==========  =======  =======

The least bandwidth is at code 15, the least margin at code 0 with the mean
photocurrent and the least gain step from code 0 to 1 at every corner. The
figures closest to their limits are the ``vctrl`` margin of 0.100 V at
ss_cold (section 5.5), the margins of 52.6 deg at ss_cold and ff_rc_high
(section 5.3) and the bandwidth of 244 MHz at ff_hot (section 5.1).

7.2 Mismatch at the crossing corners
------------------------------------

The plan runs the crossing corners without samples. To see how close the
figures of section 7.1 sit, ``frontend`` and ``loop`` were also run with 20
samples at each crossing corner (BENCH at each corner, 20 samples). Their
worst figures are listed below, and no row misses.

=====================  =======  =======  =========  ==========  =======  =======
Figure                 ss_cold  ff_hot   ss_rc_low  ff_rc_high  sf       fs
=====================  =======  =======  =========  ==========  =======  =======
``zt_dbohm``           69.00    68.22    67.88      68.96       68.71    68.48
``bw_mhz``             623.3    207.0    223.7      617.5       347.8    422.0
``pm_deg``             46.96    75.22    74.36      46.79       63.06    58.78
``noise_ua``           0.1581   0.1554   0.1604     0.1622      0.1530   0.1556
``idd_ma``             1.612    1.555    1.604      1.660       1.580    1.684
``gain_step_db``       0.164    0.170    0.159      0.185       0.174    0.178
``vctrl_margin_v``     0.050    0.412    0.351      0.450       0.355    0.466
``zt_top_dbohm``       74.49    72.51    71.98      75.00       73.66    73.64
=====================  =======  =======  =========  ==========  =======  =======

The four figures closest to their limits are listed below.

==================  ==========  ===========  ============================
Row                 Corner      Worst        Where
==================  ==========  ===========  ============================
``bandwidth``       ff_hot      207.0 MHz    sample 17, code 15
``phase_margin``    ff_rc_high  46.79 deg    sample 18, code 0 mean
``phase_margin``    ss_cold     46.96 deg    sample 18, code 0 mean
``vctrl_headroom``  ss_cold     0.0498 V     sample 7, code 0 mean
==================  ==========  ===========  ============================

These runs judge no sign-off row. They are recorded for the sizing tool,
which holds every row at all nine corners, and for the crossing study of
release step 9.

7.3 The vcm follower at every corner
------------------------------------

The follower at code 0 is listed below (open_loop.sp at each corner). The
level sink XM3 stays in saturation at every corner, with the least margin,
62 mV, at ss_cold, and ``vcm`` lies within 5.3 mV of the input common mode.

==========  ========  ============  =======  =========  ===========  ===========
Corner      ``vcm``   ``vcm`` less  XM3 VDS  XM3 vdsat  XM3 current  Code 0 leg
            (V)       inputs (mV)   (V)      (V)        (uA)         (kOhm)
==========  ========  ============  =======  =========  ===========  ===========
tt          1.405     -3.0          0.604    0.172      19.5         3.296
ss_hot      1.192     -4.4          0.464    0.206      19.2         3.605
ff_cold     1.605     0.7           0.720    0.134      19.8         3.045
ss_cold     1.183     1.4           0.200    0.138      17.6         3.586
ff_hot      1.259     -5.2          0.637    0.199      19.7         3.155
ss_rc_low   1.261     -5.3          0.537    0.206      19.4         3.040
ff_rc_high  1.542     3.2           0.652    0.134      19.6         3.660
sf          1.398     -2.1          0.531    0.172      19.4         3.351
fs          1.400     -2.9          0.663    0.172      19.6         3.264
==========  ========  ============  =======  =========  ===========  ===========

The code 0 leg spreads from -8% to +11% around its tt value, where the
millrace-sizer Architecture, section 1.7, found -8% to +7% with an ideal
``vcm``. The high end is ff_rc_high, whose legs carry the high sheet
resistance of its passives.

8. Equations Against the Benches
================================

The transimpedance and bandwidth of equations 2.21 and 2.20 and the phase
margin of ``millrace.tia.loop_gain`` on the core's simulated response are
compared below with the benches at tt, codes 0 and 15, no mean
photocurrent. A is the core gain at 1 MHz and Rf the leg impedance at
1 MHz, both from open_loop.sp at tt. The benches are frontend and loop at
tt, nominal. Equation 2.20 takes Cin as the photodiode's 1.5 pF, as the
thesis does in its section 3.3, and the row below it takes the input
capacitance that open_loop.sp measures at 1 MHz (1.554 pF, the photodiode
or dummy with 37.5 fF of core gate).

=======================================================  ==========  ==========
Figure                                                   Code 0      Code 15
=======================================================  ==========  ==========
Core gain A at 1 MHz                                     22.10       22.09
Leg resistance Rf at 1 MHz (kOhm)                        3.296       5.275
Transimpedance, eq 2.21, Rf (dBOhm)                      70.36       74.44
Transimpedance, Rf A/(1 + A) (dBOhm)                     69.98       74.06
Transimpedance, ``frontend`` (dBOhm)                     69.86       73.99
Bandwidth, eq 2.20 with 1.5 pF (MHz)                     711         444
Bandwidth, eq 2.20 with 1.554 pF (MHz)                   686         429
Bandwidth, ``closed_loop_transimpedance`` (MHz)          792         452
Bandwidth, ``frontend`` (MHz)                            810         455
Loop crossover (MHz)                                     496         353
Phase margin, ``loop_gain`` on A, Zin, Zf (deg)          68.9        79.8
Phase margin, loop return across the choke (deg)         69.1        79.9
Phase margin, ``loop`` (deg)                             68.8        79.9
=======================================================  ==========  ==========

Equation 2.21 reads 0.50 dB high at code 0 and 0.46 dB at code 15, because
it takes an infinite core gain. Rf A/(1 + A), the second method of the
millrace-sizer Architecture, section 4.1, comes within 0.12 dB of the bench.
Equation 2.20 reads 12% low at code 0 and 2% low at code 15. It gives about
the loop crossover of a core with flat gain, while the bench bandwidth lies
above the crossover because the core's phase lag keeps the closed loop
within 3 dB past it. The tool's closed-loop transimpedance on the same A(f),
Zin(f) and Zf(f) comes within 2.2% of the bench bandwidth at code 0 and
0.7% at code 15, and its loop gain within 0.1 deg of the loop margin. The
loop return read across the choke is the LC loop break of the
millrace-sizer Architecture, section 4.1, and agrees as well.

The same deck at the other corners gives the code 15 bandwidth and the
code 0 margin below, against the benches at each corner, nominal.

==========  =====  ==========  ==========  =========  =========  ==========  =========  =========
Corner      A      Rf code 15  BW eq 2.20  BW tool    BW bench   Rf code 0   PM tool    PM bench
                   (kOhm)      (MHz)       (MHz)      (MHz)      (kOhm)      (deg)      (deg)
==========  =====  ==========  ==========  =========  =========  ==========  =========  =========
tt          22.10  5.275       444         452        455        3.296       68.9       68.8
ss_hot      23.53  5.918       422         391        432        3.605       68.1       68.3
ff_cold     21.71  4.640       496         565        504        3.045       68.2       68.5
ss_cold     37.15  5.697       692         679        732        3.586       56.2       56.5
ff_hot      11.97  4.861       261         277        244        3.155       80.9       81.1
ss_rc_low   11.94  4.577       277         295        261        3.040       79.9       80.1
ff_rc_high  40.19  6.028       707         663        722        3.660       57.9       57.3
sf          20.56  5.304       411         414        416        3.351       71.3       71.2
fs          23.75  5.255       479         494        492        3.264       67.2       67.2
==========  =====  ==========  ==========  =========  =========  ==========  =========  =========

The loop margin of the tool agrees within 0.6 deg at every corner. The
tool's bandwidth departs from the bench by up to 14% away from tt, in both
directions. It reads 12% to 14% high at ff_cold, ff_hot and ss_rc_low and
7% to 10% low at ss_hot, ss_cold and ff_rc_high. Its closed loop takes the
core as an ideal source behind A(f) and drops the leg's shunt capacitances,
which this comparison does not separate. Note that the tool reads high at
ff_hot, the corner that sets the bandwidth.

9. Iterations on the Crossing Corners
=====================================

The first sizing of this note met every binding row and every own row at
the binding corners and at the crossing corners without samples. The runs
with 20 samples at the crossing corners, which go beyond the plan, then
missed rows, and the design was changed in the steps below. Each step was
checked with frontend and loop at the crossing corners with 20 samples. The
figures of the earlier steps come from the runs of each step on the design
of that step and were not rerun. The last row is the present design. The
worst figures of the three rows that bound the
changes are listed below (frontend at ff_hot and at ss_cold, loop at
ff_rc_high, 20 samples each). A dash marks a figure that was not recorded.

=======  =========================================  ========  ==========  ==========
Section  Design                                     ff_hot    ff_rc_high  ss_cold
                                                    BW (MHz)  PM (deg)    vctrl (mV)
=======  =========================================  ========  ==========  ==========
9.1      First sizing                               193.5     40.06       149
9.3      Feedback capacitors, sense 1.5 um          186.5     50.5        -
9.3      Feedback capacitors, sense 1.7 um          224.9     44.1        -
9.3      Feedback capacitors, sense 1.6 um          205.2     47.6        -
9.4      ``vref`` resistor 16.5 um                  -         -           30
9.4      ``vref`` resistor 15 um                    199.85    -           50
9.5      Code law 1.5 uA + 0.72 uA, present design  207.0     46.79       49.8
=======  =========================================  ========  ==========  ==========

9.1 First sizing
----------------

The first sizing had 1.5 um sense resistors, no feedback capacitors, level
pfets of 4 fingers of 2 um at 0.5 um, an 18 um ``vref`` resistor, a replica
of 8 fingers, legs of 5 fingers and the code law 1.0 uA + 0.75 uA. With
samples it missed two rows. The phase margin read 40.06 deg at ff_rc_high
(sample 18, code 0 with the mean photocurrent), and 14 of 640 values fell
below 45 deg. The bandwidth read 193.5 MHz at ff_hot (sample 17, code 15),
and 2 of 640 values fell below 200 MHz.

The ``vcm`` follower had also lost its level shift at the slow corners. The
level pfet needed so much VSG that the sink XM3 left saturation and carried
3.5 uA at ss_cold and 13.0 uA at ss_hot, and ``vcm`` sat up to 117 mV above
the input common mode (open_loop.sp at ss_cold). The legs were left with
less VSG than the replica, the code 0 leg at ss_cold read 5.80 kOhm against
3.48 kOhm at tt, and the least gain step at ss_cold fell to 0.012 dB with
samples. The ``vctrl`` margin of 0.149 V at ss_cold rested on that high
``vcm``.

9.2 Level shift
---------------

The level pfets XM2 and XM4 of ``tia_bias`` went from 4 fingers of 2 um at
0.5 um to 12 fingers of 2 um at 0.18 um, which lowers both their threshold
and their current density. On that design the level current at ss_cold rose
to 16.9 uA, and ``vcm`` lay within 9 mV of the input common mode at all nine
corners (open_loop.sp at each corner). On the present design the figures are
17.6 uA and 5.3 mV (section 7.3).

9.3 Feedback capacitors
-----------------------

``tia_feedback`` gained the capacitors XC1 and XC2 of section 1.4. With the
sense length left at 1.5 um they raised the ff_rc_high margin to 50.5 deg
but took the ff_hot bandwidth down to 186.5 MHz. A longer sense resistor
gives more core gain, and so more bandwidth at ff_hot and less margin at
ff_rc_high. At 1.7 um the bandwidth rose to 224.9 MHz and the margin fell to
44.1 deg. At 1.6 um they were 205.2 MHz and 47.6 deg, and 1.6 um was kept.

9.4 vctrl headroom
------------------

With the level shift restored, ``vcm`` at ss_cold no longer sat high, and
before this step the ss_cold runs read a ``vctrl_margin_v`` of -5.2 mV (code
0 with the mean photocurrent, 2 of 40 values below zero). The ``vref``
resistor went from 18 um to 15 um, which raises ``vref`` to about 0.3 V
below ``vdd`` and the common modes and ``vcm`` with it. The replica went
from 8 to 12 fingers to lower its VSG, and the legs from 5 to 7 fingers
because the wider replica gives them less gate drive. The ss_cold margin
rose to 30 mV with a 16.5 um resistor and to 50 mV with 15 um, but the
ff_hot bandwidth fell to 199.85 MHz.

9.5 Code law
------------

The bleed current went from 1.0 uA to 1.5 uA and the unit current from
0.75 uA to 0.72 uA, which gives 12.3 uA at code 0 and 1.5 uA at code 15. The
larger code 15 current lowers the code 15 leg resistance a little and gives
back bandwidth at ff_hot. This is the present design, and its runs are those
of sections 5 to 8. With samples the ff_hot bandwidth reads 207.0 MHz, the
ff_rc_high margin 46.79 deg and the ss_cold ``vctrl`` margin 49.8 mV
(section 7.2). The ss_cold margin, 57.78 deg with samples at the first
sizing, now reads 46.96 deg, mostly because the restored level shift took
its code 0 leg from 5.80 kOhm to 3.59 kOhm and raised the crossover.

9.6 Tables of the crossed corners
---------------------------------

``millrace.gmid`` mapped sf to the ss nfet and ff pfet tables, after the
kit's header. ngspice simulates the reverse (section 5.2), and the mapping
now follows the simulation, checked against ngspice by
``test_crossed_corners_follow_the_kit_simulation``. ``sizing.py`` had read
the tables with its own mapping to the same effect and now takes them
through ``gmid.corner``, so no figure of section 5 changed. The bench runs
do not use the tables.

9.7 Second mismatch draw
------------------------

``signoff run signoff/rx_frontend.toml --only spec --seed 7`` was run on the
present sizes. Every schematic item held, with the worst figures below.

==================  ============  ==============================
Row                 Worst         Where
==================  ============  ==============================
zt_min_code         67.47 dBOhm   ff_cold
bandwidth           382.0 MHz     ss_hot
phase_margin        60.63 deg     ff_cold
input_noise         0.1875 uA     ss_hot
supply_current      1.655 mA      ff_cold
gain_monotonic      0.1652 dB     ff_cold
vctrl_headroom      0.2921 V      ss_hot
cm_loop_margin      66.70 deg     ss_hot
==================  ============  ==============================

The layout of ``tia_stage1`` with the 1.6 um sense resistors passes DRC,
LVS and extraction in ``signoff run --only drc,lvs,pex`` and in CI.

10. Not Run
===========

The following were not run and remain open:

* extraction and layout of ``tia_stage2``, ``tia_stage3``, ``tia_cmfb``,
  ``tia_bias``, ``tia_core``, ``tia_feedback`` with its new capacitors and
  ``input_dummy_cap``, so every figure here is of the schematic
* the gain DAC, whose place the bench's nfet mirror takes, and DNL
* the sizing tool's optimiser and ``millrace size --check``, so no size here
  was chosen by area minimisation
* the supply current with the DAC, whose reference current the bench feeds
  from its own supply
* ``settle`` with mismatch samples, and the mean photocurrent in the
  ``settle`` and common-mode loop runs
* open_loop.sp with the mean photocurrent, and at codes other than 0 and 15
