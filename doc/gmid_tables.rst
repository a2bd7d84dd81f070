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
runs one ngspice deck for each device, process and temperature, 18 in all,
and 15 small decks for the passive table of section 4. Each device deck holds
every geometry of the grid on shared bias sources, sweeps VGS and VDS in one
``.dc`` and steps VSB with ``alter``, writing one binary raw file a VSB step.
The pfet decks then sweep the triode block of section 3 on the same sources.
The tables are written to ``build/gmid/`` and are not committed. ``make
tables`` opens every table and compares its format and grid, and rebuilds the
set when one is missing, damaged, of the former format or of another grid.
The present format is 2, which added the junction terms, the triode block
and the passive table.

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
Noise grid           VGS 0 to 2.0 V in 0.1 V steps, VDS 0.9 V, VSB 0,
                     1 kHz, 1 MHz and 1 GHz
===================  ==================================================

Each point stores id, gm, gds, gmb, vth, vdsat, cgg, cgs, cgd, cdd, css, cjd
and cjs as float32. The capacitances include the overlap and junction terms of
one finger with the diffusion of the kit's schematic symbol (AD = AS = 0.29 W).
cjd and cjs are the drain and source junction terms alone (``capbd`` and
``capbs``), which are already part of cdd and css. The schematic netlists pass
no diffusion areas, and a device without them keeps only its gate-edge
sidewall junction, about 0.32 of cjd for the nfet and 0.38 for the pfet at tt
(Least-Area Sizing of the TIA, section 1.3). A model scales cjd and cjs by the
share that its netlist has. The noise grid stores the gate-referred density
at 1 kHz, 1 MHz and 1 GHz from ``.noise``. ``Table.noise_terms`` splits the
first two on a 1/f slope, as before. The short devices' flicker falls more
slowly than that (f^-0.84 for a 2 um by 0.15 um nfet at tt), which makes the
two-point thermal term several times too high, so the sizing model fits a
thermal term and a flicker slope to all three (``millrace.lookup``).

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

3. Triode Block of the pfet Tables
==================================

Under the mean photocurrent a feedback leg carries up to 20 uA, so its two
ends differ by about 45 mV. With the well tied to one end, the leg pfet sees
a VDS and a VSB of either sign, which the main grid does not cover. Each pfet
table therefore holds a fine block about VDS = 0, listed below. Every axis is
source-referenced in the instance's own frame, so a negative VDS puts the
drain above the source, and a negative VSB forward-biases the source
junction.

===================  ==================================================
Axis                 Values
===================  ==================================================
L                    0.15, 0.18, 0.25, 0.35, 0.5 um
Finger width         1, 2, 4 um, one finger
VGS                  0 to 2.0 V in 25 mV steps
VDS                  -0.2 to 0.2 V in 10 mV steps
VSB                  -0.2 to 0.2 V in 0.1 V steps
===================  ==================================================

Each point stores id, gm, gds, gmb, cgg, cgs and cgd as float32. id is
signed, positive for current from source to drain, so it is negative where
VDS is negative. The caps are derived as on the main grid.

3.1 Reverse mode
----------------

Where VDS < 0, BSIM4 runs the device with source and drain exchanged and
reports the figures of that exchanged device. The conversion turns them back
as listed below, where a primed figure is the one that ngspice prints. The
conversion also compares the signed id with the drain terminal current
wherever that exceeds 10 uA, and fails beyond 1%, because below that the
junction current of the drain diode (up to 20 nA at 85 C with 0.4 V forward)
is not negligible.

==========================  ======================  =========================
Figure                      ngspice prints          Stored
==========================  ======================  =========================
id                          id' > 0                 -id'
gm = dId/dVGS               gm'                     -gm'
gds = dId/dVDS              gds'                    gm' + gds' + gmb'
gmb = dId/dVBS              gmbs'                   -gmbs'
cgs, cgd (intrinsic part)   of the exchanged pair   exchanged back
==========================  ======================  =========================

The figures were read from a 2 um by 0.35 um pfet at VDS = -0.1 V beside the
same device drawn with its source and drain exchanged. ngspice printed the
same id, gm, gds, gmbs and intrinsic caps for both, and finite differences of
the drain current (0.63 uA there) confirmed the column on the right to 0.2%.

BSIM4's gm, gds and gmb are taken between its internal source and drain
nodes, inside the diffusion resistance of the kit's model (``rsh`` times
``nrd`` and ``nrs``, with ``nrd = 0.14/W`` unless the instance sets it). They
lie above the slopes at the terminals. For a 2 um by 0.25 um finger at tt,
27 C and VGS = 1.2 V, the printed gds exceeds the terminal slope by 2.4% at
VDS = 0.9 V, by 3.0% at 0.12 V and, turned back, by 4.6% at -0.12 V. The main
grid holds the same internal figures. The block stores them for comparison,
but its lookup takes gm, gds and gmb as slopes of the interpolated id, which
hold at the terminals.

3.2 Lookup
----------

The block is read with ``Table.triode``, which takes the names ``ID``,
``GM``, ``GDS``, ``GMB``, ``CGG``, ``CGS`` and ``CGD`` and their ratios:

.. code-block:: python

   from millrace import gmid
   pfet = gmid.corner("pfet_01v8", "tt", 27)
   leg = dict(L=0.35, W=2.0, NF=3, VSB=0.0)
   pfet.triode("ID", VGS=1.21, VDS=-0.047, **leg)       # negative, drain above source
   pfet.triode("GDS", VGS=1.21, VDS=-0.047, **leg)      # dId/dVDS at the terminals

id is interpolated as id / VDS, which keeps one sign across VDS = 0, with the
four-point cubic of section 2 taken on its logarithm and against 1/L. BSIM4
is not quite symmetric in source and drain, so id / VDS bends at VDS = 0. For
a 2 um by 0.35 um finger at VGS = 1.23 V its slope changes there by 0.7% of
its value per 10 mV. The two sides
of VDS = 0 are therefore interpolated apart, each on its own nodes, and the
value at the VDS = 0 node is the mean of the cubic extrapolations of its
logarithm from either side. GM, GDS and GMB are the exact slopes of that
interpolant along VGS, VDS and -VSB. The caps are plain cubics on the same
stencils. A point outside the block on any axis is an error naming the device,
the axis and the block, and an nfet table has no block. The main-grid lookup
of section 2 is unchanged.

4. Passive Table
================

The sizing model needs the resistance of ``res_high_po`` and the capacitance
of ``cap_mim_m3_1`` exactly as the sign-off decks see them. ``millrace
tables`` writes them to ``build/gmid/passives.npz``. Each of its 15 decks
loads the kit as sign-off does: the library section of one process is written
out with whole paths, and for the high or low corner its ``res_nom``,
``cap_nom`` and ``res_typical__cap_typical`` files are replaced by those of
the corner. The kit moves res and cap together, so one deck serves one res
and cap corner, and ``option temp`` steps the three temperatures. The grid
is listed below.

===================  ==================================================
Axis                 Values
===================  ==================================================
Process              tt, ss, ff, sf, fs
Res and cap corner   typical, high, low
Temperature          -40 C, 27 C, 85 C
res_high_po W        0.35, 0.69, 1.41, 2.85, 5.73 um (the kit's widths)
res_high_po L        0.5, 1, 2, 5, 10, 20, 50, 100 um
Common voltage       0.4 to 1.8 V in 0.1 V steps, body at 0 V
cap_mim_m3_1 W x L   2 x 2, 5 x 5, 10 x 10, 20 x 20, 30 x 30, 5 x 20 um
===================  ==================================================

Each resistor carries 10 mV split evenly about the common voltage, and the
resistance is that split over the current, in float64. Each capacitor is
driven at 1 MHz, and its capacitance is printed to 12 digits. The limits
file names the corner's res and cap as high or low, and a corner that names
neither is typical.

The process enters because the fet parameter files set ``sw_polycd``, which
widens the poly body at ss and narrows it at ff. At 27 C and the typical
corner a 0.35 um by 10 um resistor measures 10.91 kOhm at tt, sf and fs,
10.56 kOhm at ss and 11.29 kOhm at ff, while a 5.73 um wide one moves by
0.2%. The kit's model of ``res_high_po`` is a head and a body resistor with a
temperature coefficient and no voltage coefficient, so the resistance is the
same at every common voltage to within 1e-11. The MIM capacitance is the same
at every process and temperature.

The table is read as below:

.. code-block:: python

   from millrace import passives
   table = passives.load()
   table.resistance(0.35, 8.08, process="ss", res="high", temp=85, v=1.4)
   table.resistance(0.35, numpy.array([5.0, 8.08]), process="tt", res=None, temp=27, v=1.2)
   table.resistor_parts(0.35, process="tt", res="typical", temp=27, v=1.2)
   table.capacitance(13.7, 13.7, process="ss", cap="high", temp=85)

``resistance`` is exact on the tabulated lengths and common voltages and
linear between them. The kit's resistance is affine in L, so the linear
interpolation is exact to rounding. ``resistor_parts`` gives the resistance
at zero length and the resistance per um of body length from a straight-line
fit over the lengths. ``capacitance`` is area times W L plus perimeter times
(W + L) plus a corner term, fitted over the six sizes. The build fails where
that fit misses a measured size by more than 1e-6, and on the built table it
misses by less than 1e-13. A width that is not a kit width, a length, common
voltage or capacitor side outside the grid, an unknown process or corner, or
an untabulated temperature is an error that names it. A missing, damaged or
stale file is an error that names the rebuild.

5. Accuracy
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

The triode block and the passive table were compared with direct ngspice
runs by ``test_triode_block_matches_ngspice_in_reverse_mode`` and
``test_built_table_matches_ngspice_off_the_nodes``, on the tables of the
format-2 build of section 6. The errors are listed below.

=================================================  ===========  =========
Case                                               Worst error  Test bound
=================================================  ===========  =========
Block, 2 x 0.25 um pfet, VGS 1.2125 V, VDS         0.001 %      0.1 %
-0.125 V, VSB -0.15 V: signed id and dId/dVDS
res_high_po 0.35 x 8.08 um, ss, high, 85 C         1e-11 %      1e-7 %
cap_mim_m3_1 13.7 x 13.7 um, ss, high, 85 C        3e-14 %      1e-7 %
=================================================  ===========  =========

The direct resistor and capacitor run loads the kit file by file as the
sign-off decks do at ss_hot, with ``.temp`` in place of ``option temp``.

5.1 Feedback leg under mean photocurrent
----------------------------------------

The block was checked against the feedback leg of the mean-photocurrent
review case at tt, 27 C, whose leg is a 0.35 um by 8.08 um ``res_high_po`` in
parallel with a 6 um by 0.35 um pfet with its well on the ``inp`` side. The
study sets the gate for 2300 Ohm at zero current and prints the leg
resistance (``rac_*``), the leg drop (``vdrop_*``) and the poly resistance
(``rpoly``). The pfet resistance is taken from the leg and the poly
resistance, and from the block as 1 / (GDS + GM), since the source and the
well move together. The run of ``studies/review/leg_block.py`` repeats the
study three times and gives the figures below: as written (study), with the
pfet's diffusion parameters removed so that the kit's own ``nrd`` and ``nrs``
apply (plain), and with the pfet drawn as three 2 um fingers (three), which
is what the block holds for ``W=2.0, NF=3``. The block drop is solved from
the block and the study's poly resistance at the same mean current.

==========  =======  ========  ========  =========  =========  =======
Current     Run      Drop mV   Block mV  pfet Ohm   Block Ohm  Error
==========  =======  ========  ========  =========  =========  =======
0           study    0.000     0.000     3089.0     2920.6     -5.45 %
0           plain    0.000     0.000     3089.0     2988.0     -3.27 %
0           three    0.000     0.000     3089.1     3089.1     -0.001 %
20 uA out   study    47.379    45.348    3351.1     3160.3     -5.69 %
20 uA out   plain    47.429    46.173    3361.1     3238.3     -3.66 %
20 uA out   three    47.399    47.399    3355.3     3355.3     0.000 %
20 uA in    study    -43.829   -42.210   2730.4     2603.0     -4.66 %
20 uA in    plain    -43.699   -42.868   2710.2     2655.3     -2.02 %
20 uA in    three    -43.837   -43.837   2731.2     2731.2     -0.002 %
==========  =======  ========  ========  =========  =========  =======

The block reproduces the leg it tabulates to 0.002%, in reverse mode (20 uA
out of ``inp``) as well as forward. The study's own 6 um finger measures 4.7
to 5.7% above the block. About 2 points of that come from its drain and source
squares (``nrd`` and ``nrs`` of 0.29/W against the kit's 0.14/W), and 2 to 3.7
points from the width, which the kit bins and corrects for narrow devices. The passive table gives the
study's poly resistance, 9002.45 Ohm, to the printed digits. The study
printed the same figures when run by its own script.

6. Build Time and Size
======================

The table build of the CI run on two cores (``.ci/run`` under ``taskset``
on two cores, on a clean clone) took 113 s, and 43 s with eight workers on
eight cores, for the format-1 tables. The format-1 and format-2 builds were
then each run once with ``millrace tables --jobs 4`` on an eight-core machine
on which another ngspice user was active (load average 1 to 3). They are
compared below.

==========================  ===========  ===========
Build, four workers         Format 1     Format 2
==========================  ===========  ===========
ngspice runs                18           33
Wall time                   88 s         101 s
CPU time                    309 s        359 s
Size of ``build/gmid/``     426 MB       563 MB
==========================  ===========  ===========

The junction terms add about 80 MB, because they are stored on the whole
grid although they vary with VDS and VSB only. The triode block adds 7 MB to
each pfet table, and ``passives.npz`` takes 0.2 MB.
