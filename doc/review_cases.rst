.. ---------------------------------------------------------------------------
.. review_cases.rst              Simulations of review cases R1 and R3
.. ---------------------------------------------------------------------------

============================================
Review Cases R1 and R3 in Simulation
============================================

1. Design
=========

Each feedback leg of ``tia_feedback`` is a ``pfet_01v8`` of 6 um by 0.35 um
in parallel with a ``res_high_po`` resistor. The leg pfet has its source on
the input side (``inp``), its drain on the output side (``outn``) and its
n-well tied to ``inp``. Its gate takes ``vctrl`` from a diode-connected
replica pfet of the same size, whose source and n-well sit at ``vcm``
(1.1 V) and whose drain and gate are joined at ``vctrl`` and fed by the DAC
current ``idac`` (millrace-sizer Architecture, sections 1.7 and 1.10).

Two cases of the second plan review are checked here on single devices. Case
R1 holds that a DAC which pushes current from ``vdd`` into the replica cannot
bias it. Case R3 holds that a mean photocurrent drawn out of ``inp`` raises the
leg conductance by several percent at code 0 and lowers the transimpedance by
about 0.5 dB, while a current driven into ``inp`` moves it the other way.

Every pfet in the decks carries the diffusion of one contacted 6 um finger
(1.74 um2 and 12.58 um for each of drain and source), so that its junction
diodes are modelled at their drawn size.

2. Runs
=======

``studies/review/run.sh`` runs each deck at its corners, one ngspice process
at a time, each in its own folder ``build/studies/review/DECK_CORNER``, and
collects the printed figures in ``build/studies/review/review_summary.txt``.
A run is named below by its deck and corner, for example "replica_polarity.sp
at ss_hot".

The corners used are listed below. The ff model section carries nominal
resistors, so the poly resistor of the ff_hot run is at its nominal sheet
resistance and not at the low value of the sign-off corner.

=========  =======  =====  ===========  ==========================
Corner     Process  vdd    Temperature  Deck
=========  =======  =====  ===========  ==========================
tt         tt       1.80   27 C         both
ss_hot     ss       1.62   85 C         ``replica_polarity.sp``
ff_cold    ff       1.98   -40 C        ``replica_polarity.sp``
ff_hot     ff       1.62   85 C         ``mean_photocurrent.sp``
=========  =======  =====  ===========  ==========================

3. Case R1, DAC Polarity
========================

3.1 Circuit
-----------

``studies/review/replica_polarity.sp`` holds three replicas, each with its
source and n-well at 1.1 V. The first is fed 20 uA from an ideal current
source tied to ``vdd``, as the PMOS DAC of the millrace-sizer Architecture,
section 1.7, would feed it. The second
and third have 20 uA and 5 uA drawn out of ``vctrl`` to ``vss``, as an NMOS
sink would draw them. Each replica drives the gate of its own leg pfet, whose
source and n-well are at 1.1 V and whose drain is held at 1.09 V. The leg
resistance is the 10 mV across the leg divided by its current. The ideal
source may drive its node above ``vdd``, which a PMOS unit cannot, so its
``vctrl`` is an upper bound.

3.2 Results
-----------

The replica and leg at tt are listed below, from replica_polarity.sp at tt.
The channel current is the drain current of the replica model and the
junction current is the current of its drain to n-well diode, positive when
forward-biased. The small-signal
figure is 1/gds of the leg pfet.

===================  ==========  ===========  ========  =========  ============  ============
Feed                 ``vctrl``   Replica VSG  Channel   Junction   Leg, 10 mV    Leg, 1/gds
===================  ==========  ===========  ========  =========  ============  ============
Source of 20 uA      1.893 V     -0.793 V     88 pA     20.0 uA    9.2e11 Ohm    1.2e25 Ohm
Sink of 20 uA        -0.012 V    1.112 V      20.0 uA   -1.1 pA    5.92 kOhm     5.94 kOhm
Sink of 5 uA         0.102 V     0.998 V      5.0 uA    -1.0 pA    14.85 kOhm    15.57 kOhm
===================  ==========  ===========  ========  =========  ============  ============

With the source, the whole 20 uA flows through the forward-biased junction of
the replica drain into its n-well. The channel carries none of it, because
the gate is joined to the terminal that has become the source. ``vctrl``
settles 0.79 V above ``vcm`` and the leg pfet is off. A smaller code current
leaves the same polarity, so the leg is off at every code.

The ``vctrl`` values at every corner of replica_polarity.sp are listed below.
The headroom of the sink cases is ``vctrl`` above ``vss``, and the threshold
is that of the replica sinking 20 uA.

=========  =====  ==============  ============  ===========  ================
Corner     vdd    Source, 20 uA   Sink, 20 uA   Sink, 5 uA   Replica abs(Vth)
=========  =====  ==============  ============  ===========  ================
tt         1.80   1.893 V         -12.3 mV      101.7 mV     0.961 V
ss_hot     1.62   1.785 V         58.4 mV       187.0 mV     0.878 V
ff_cold    1.98   2.008 V         -96.5 mV      -0.5 mV      1.060 V
=========  =====  ==============  ============  ===========  ================

The leg resistances at 10 mV from the same runs are listed below.

=========  ==============  ============  ===========
Corner     Source, 20 uA   Sink, 20 uA   Sink, 5 uA
=========  ==============  ============  ===========
tt         9.2e11 Ohm      5.92 kOhm     14.85 kOhm
ss_hot     2.6e10 Ohm      6.36 kOhm     15.87 kOhm
ff_cold    1.0e12 Ohm      5.38 kOhm     13.71 kOhm
=========  ==============  ============  ===========

3.3 Verdict
-----------

Case R1 holds. A DAC that pushes current into ``idac`` forward-biases the
replica drain junction, lifts ``vctrl`` above ``vcm`` (and above ``vdd`` with
an ideal source) at all three corners, and leaves the leg at 2.6e10 Ohm or
more. Drawing the current out of ``vctrl`` biases the replica correctly.

The sink polarity does not by itself meet the ``vctrl`` headroom rule of the
millrace-sizer Architecture, section 1.7. With the 6 um by 0.35 um replica,
``vctrl`` is below ``vss`` at 20 uA at tt and ff_cold, and sits at -0.5 mV at
5 uA at ff_cold. The replica threshold at ff_cold is 1.060 V, only 40 mV
under ``vcm``, which leaves an NMOS sink very little room at that corner.

4. Case R3, Mean Photocurrent
=============================

4.1 Circuit
-----------

``studies/review/mean_photocurrent.sp`` holds one feedback leg, a
``res_high_po`` of 0.35 um by 8.08 um (substrate pin at ``vss``) in parallel
with the leg pfet, whose n-well is tied to ``inp``. A current source on
``inp`` draws the mean current through the leg, with +20 uA drawn out of
``inp`` (the photodiode direction) and -20 uA driven into it.

The leg is placed in two ways. In the first, ``outn`` is held at 1.1 V and
``inp`` moves by the whole drop. The second places the leg as in the closed
loop. There the differential loop holds ``inn`` at ``inp``, the ``inn`` leg
carries no current, so ``outp`` equals ``inp``, and the common-mode control
holds the mean of ``outp`` and ``outn`` at ``vcm``. ``outn`` then sits half
the drop above ``vcm`` and ``inp`` half below it, which a controlled source
sets in the deck.

Each run first reads the poly resistance in an operating point. It then sweeps
the gate of a further copy of the leg, with 1 mV across it centred on 1.1 V,
and picks the ``vctrl`` that gives 2.3 kOhm. That ``vctrl`` is held fixed
for every current, as the replica holds it against ``vcm``. The leg
small-signal resistance is the AC voltage across the leg for 1 A of AC
current at 1 kHz. With ``outn`` held it is read again as a two-point DC step
of 200 nA about the operating point. The transimpedance change is 20 log10 of
the resistance at the mean current over that at zero current, since the
closed-loop transimpedance follows the leg resistance.

4.2 Results
-----------

The poly resistance and the gate voltage found by the sweep are listed below,
from mean_photocurrent.sp at tt and at ff_hot.

===========================  ==========  ==========
Figure                       tt          ff_hot
===========================  ==========  ==========
``res_high_po`` resistance   9.002 kOhm  9.596 kOhm
``vctrl`` for 2.3 kOhm       -0.153 V    -0.071 V
===========================  ==========  ==========

The leg with ``outn`` held at 1.1 V is listed below, from the same runs. The
DC drop is ``v(outn)`` less ``v(inp)``, and abs(Vth) is that of the leg pfet
model.

======  ============  ========  ==========  ===========  =========  ========
Corner  Mean current  DC drop   R, AC       R, DC step   Zt change  abs(Vth)
======  ============  ========  ==========  ===========  =========  ========
tt      0             0         2299.9 Ohm  2299.7 Ohm   0          0.967 V
tt      +20 uA out    47.4 mV   2442.1 Ohm  2442.1 Ohm   +0.52 dB   0.954 V
tt      -20 uA in     -43.8 mV  2095.0 Ohm  2095.0 Ohm   -0.81 dB   0.967 V
ff_hot  0             0         2299.9 Ohm  2299.7 Ohm   0          0.846 V
ff_hot  +20 uA out    47.2 mV   2419.4 Ohm  2419.4 Ohm   +0.44 dB   0.832 V
ff_hot  -20 uA in     -44.0 mV  2114.2 Ohm  2114.2 Ohm   -0.73 dB   0.846 V
======  ============  ========  ==========  ===========  =========  ========

The leg placed as in the closed loop is listed below, from the same runs.

======  ============  ===========  ============  ==========  =========
Corner  Mean current  ``v(inp)``   ``v(outn)``   R, AC       Zt change
======  ============  ===========  ============  ==========  =========
tt      0             1.100 V      1.100 V       2299.9 Ohm  0
tt      +20 uA out    1.0776 V     1.1224 V      2185.4 Ohm  -0.44 dB
ff_hot  0             1.100 V      1.100 V       2299.9 Ohm  0
ff_hot  +20 uA out    1.0776 V     1.1224 V      2191.6 Ohm  -0.42 dB
======  ============  ===========  ============  ==========  =========

4.3 Verdict
-----------

Case R3 holds for the leg placed as in the closed loop. With 20 uA drawn out
of ``inp`` the leg resistance falls by 5.0% at tt and 4.7% at ff_hot, and the
transimpedance at code 0 falls by 0.44 dB and 0.42 dB. ``outn`` rises 22 mV
above ``vcm`` while the gate stays at the ``vctrl`` that the replica sets
against ``vcm``, so the overdrive of the leg grows.

Where ``outn`` is held at ``vcm`` the effect reverses. The ``outn`` terminal
then acts as the source with a fixed VSG, and the 47 mV across the pfet moves
it towards saturation, which lowers its small-signal conductance, so the
resistance rises by 6.2% at tt. The body effect acts in both placements
(abs(Vth) falls by 13 mV at tt) but is the smaller term.

The sign of the effect therefore depends on where the common-mode control
places the nodes, and only the closed loop can tell it. The ``frontend`` and
``loop`` benches must draw the mean current out of ``inp`` in the full
circuit, with the common-mode control in place, and hold every row both with
no mean current and with the greatest one.

The ``vctrl`` needed for a 2.3 kOhm leg at zero current is below ``vss`` at
both corners (-0.153 V at tt), in line with the sink results of section 3.2.
