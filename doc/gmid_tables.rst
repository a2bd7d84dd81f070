.. ---------------------------------------------------------------------------
.. gmid_tables.rst               gm/ID tables of the 1.8 V devices
.. ---------------------------------------------------------------------------

=======================================
gm/ID Tables of the 1.8 V Devices
=======================================

1. Design
=========

The sizing tool reads every device figure from gm/ID tables swept in ngspice
from the kit's combined model library. ``millrace tables`` (``make tables``)
runs one ngspice deck for each device, process and temperature, so the
library is loaded 18 times in all. Each deck holds every geometry of the grid
on shared bias sources, sweeps VGS and VDS in one ``.dc`` and steps VSB with
``alter``, writing one binary raw file a VSB step. The tables are written to
``build/gmid/`` and are not committed. ``make tables`` opens every table and
compares its grid, and rebuilds the set when one is missing, damaged or of
another grid.

The grid is listed below. pfet tables hold magnitudes (source-referenced
VGS, VDS and VSB, positive currents).

===================  ==================================================
Axis                 Values
===================  ==================================================
Device               ``nfet_01v8``, ``pfet_01v8``
Process              tt, ss, ff (sf and fs take ss and ff crosswise)
Temperature          -40 C, 27 C, 85 C
L                    0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0 um
Finger width         1, 2, 4 um, one finger
VGS                  0 to 2.0 V in 25 mV steps
VDS                  0 to 2.0 V in 50 mV steps
VSB                  0 to 1.2 V in 0.2 V steps
Noise grid           VGS 0 to 2.0 V in 0.1 V steps, VDS 0.9 V, VSB 0
===================  ==================================================

Each point stores id, gm, gds, gmb, vth, vdsat, cgg, cgs, cgd, cdd, css, cjd
and cjs as float32. The capacitances include the overlap and junction terms of
one finger with the diffusion of the kit's schematic symbol (AD = AS = 0.29 W).
cjd and cjs are the drain and source junction terms alone (``capbd`` and
``capbs``), which are already part of cdd and css. The schematic netlists pass
no diffusion areas, so the schematic benches see no junction capacitance. A
model of a schematic takes cdd - cjd and css - cjs, and a layout estimate adds
the junctions back scaled to the drawn diffusion. The noise grid
stores the gate-referred density at 1 kHz and 1 MHz from ``.noise``, from
which the flicker and thermal terms are split on a 1/f slope.

The crossed corners take the ss and ff tables crosswise. The kit's library
header describes sf as a slow nfet with a fast pfet, but its sf section
simulates a fast nfet (115.5 uA against 111.3 uA at ff for a 2 um by 0.15 um
diode at 0.9 V) with a slow pfet (10.1 uA against 10.9 uA at ss), and fs the
reverse. sf therefore takes the ff nfet and the ss pfet tables, which
``test_crossed_corners_follow_the_kit_simulation`` checks against ngspice.

2. Lookup
=========

A table is read as in Murmann's starter kit and ``pygmid``:

.. code-block:: python

   from millrace import gmid
   nfet = gmid.corner("nfet_01v8", "ss", 85)
   nfet.lookup("GM_ID", L=0.15, VGS=0.8, VDS=0.9, VSB=0.3)
   nfet.lookup("ID_W", L=0.15, GM_ID=12, VDS=0.9, VSB=0.3)
   nfet.lookup_vgs(GM_ID=12, L=0.15, VDS=0.9, VSB=0.3)

The junction terms are looked up as ``CJD`` and ``CJS``. Ratios such as
``ID_W``, ``GM_CGG`` and ``GM_GDS`` are formed from the
stored quantities. ``W`` selects the finger width and ``NF`` multiplies the
extensive quantities, which counts shared diffusion as separate fingers and
so overstates the junction capacitance of a multi-finger device. A point
outside the grid on any axis is an error naming the device and the axis.

Every axis is interpolated with a four-point cubic. Currents, conductances
and noise are interpolated as logarithms, and every quantity but the
capacitances against 1/L, because they are exponential in VGS and VSB below
threshold and roll off steeply with length.

3. Accuracy
===========

The lookup was compared with direct ngspice operating points and ``.noise``
runs at tt and 27 C, at points between grid nodes, by the second-method tests
of ``tests/test_gmid.py``. The errors below were read from one run of those
decks on the committed tables.

=================================================  ===========  =========
Case                                               Worst error  Test bound
=================================================  ===========  =========
L on a node, VGS, VDS and VSB between nodes        0.034 %      1 %
L = 0.3 um, between the 0.25 and 0.35 um nodes     4.5 %        8 %
Noise density at VGS between 0.1 V nodes           2.1 %        5 %
=================================================  ===========  =========

The quantities compared are ID/W, gm/ID, gm/gds, gm/Cgg and VTH. Between
length nodes the kit's model bins bend the threshold and the current
steeply, so lengths are best taken from the grid.

4. Build Time and Size
======================

The table build of the CI run on two cores (``.ci/run`` under ``taskset``
on two cores, on a clean clone) took 113 s, and 43 s with eight workers on
eight cores. The 18 tables take 426 MB in ``build/gmid/``, uncompressed.
