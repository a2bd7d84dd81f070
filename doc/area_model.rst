.. ---------------------------------------------------------------------------
.. area_model.rst                Layout area estimate of the front end
.. ---------------------------------------------------------------------------

=======================================
Layout Area Estimate of the Front End
=======================================

1. Design
=========

The optimiser minimises an estimate of the layout area of the front end
(Architecture, section 2.5). ``millrace.area`` gives each device of the sizes
file a rectangular footprint, adds up the footprints of every device in a
cell's schematic and multiplies the sum by one cell factor for routing, taps
and spacing. The MOS and resistor footprints are measured on the cells that
the layout generators place, the MIM footprint is taken from the kit's DRC
rules, and the cell factor is calibrated on the drawn ``tia_stage1``. Widths
and lengths are in um and areas in um2 throughout.

The functions are listed below. The vectorised forms take numpy arrays, so
that the optimiser can evaluate a whole population in one call.

=================================================  ======================================
Function                                           Returns
=================================================  ======================================
``device_area(entry)``                             Footprint of one sizes entry
``cell_area(sizes, cell)``                         Area of one instance of a cell
``total_area(sizes)``                              Area of the front end
``mos_area(model, w, l, nf)``                      MOS footprints, arrays
``resistor_area(w, l)``                            ``res_high_po`` footprints, arrays
``capacitor_area(w, l)``                           ``cap_mim_m3_1`` footprints, arrays
``mos_box``, ``resistor_box``, ``capacitor_box``   Width and height of the same footprints
=================================================  ======================================

``device_area`` and the vectorised forms return bare footprints, without the
cell factor. An unknown model, a missing finger count, a size outside the
kit's range or a resistor width that the kit does not offer raises
``MillraceError``. ``python -m millrace.area`` prints the estimate of the
committed sizes file.

2. MOS devices
==============

A MOS footprint is the bounding box of a row as ``layout::mos_row`` draws it,
the kit's generated device between two one-finger dummies, with the gate
contacts asked for on one side. The row is

.. code-block:: text

   width  = end + 2 l + nf * pitch
   height = w + pad
   pitch  = l + 0.29                     gate contacts on one side
   pitch  = max(l + 0.29, 0.48)          l < 0.26 and nf >= 2
   pad    = pad + both                   l < 0.26 and nf >= 2

Below 0.26 um (the kit's limit for a shared contact row) a device of two or
more fingers gets its gate contacts on both sides in turn. The finger pitch
cannot then fall below 0.48 um, and a second row of gate pads is added.
Note that the area therefore drops by one pad row when the length reaches
0.26 um, as it does in the measured rows. The coefficients are listed below.

=============  ============  ============  ============
Model          end (um)      pad (um)      both (um)
=============  ============  ============  ============
``nfet_01v8``  1.99          0.57          0.31
``pfet_01v8``  2.35          0.81          0.19
=============  ============  ============  ============

The rows were measured for w of 1, 2 and 4 um, l of 0.15, 0.18, 0.25, 0.35,
0.5, 0.75 and 1.0 um and nf of 1, 2, 4, 8, 12, 16 and 24, 294 rows in all.
The closed form gives every measured width and height exactly on the
0.005 um grid, so its worst error over the measured set is zero.
``test_mos_rows_match_the_fit`` holds it to one grid step on each side.
Lengths up to 2 um and finger widths between the measured ones follow the
same linear form but were not measured.

3. Poly resistors
=================

A ``res_high_po`` footprint is the kit cell of one body without a guard ring
(heads, contacts and body) with half the kit's 0.48 um resistor spacing kept
on every side:

.. code-block:: text

   width  = w + 0.48
   length = l + 4.16 + 0.48

The kit draws the body 0.16 um shorter than l and a head of 2.16 um at each
end. The generated cell was measured at each of the five kit widths with l of
0.5, 1.0, 1.6, 5.0 and 15 um, and every measured box is w by l + 4.16 um
exactly. The spacing is derived, not measured. The resistor implant
(``rpm``) is written with the GDS and is not part of the Magic box, and its
minimum width of 1.27 um is left to the cell factor.

4. MIM capacitors
=================

A ``cap_mim_m3_1`` footprint is derived from the DRC rules of the kit's
Magic technology file. The metal 3 bottom plate surrounds the top plate, and
the next capacitor's top plate must keep clear of that metal 3, half of the
clearance being counted on each side. The rules used are listed below.

=============  =========  ===========================================
Rule           Value      Meaning
=============  =========  ===========================================
``capm.3``     0.14 um    Metal 3 surround of the MIM top plate
``capm.11``    1.34 um    Top plate to unrelated metal 3
=============  =========  ===========================================

Two neighbouring capacitors then have 1.20 um between their bottom plates
and 1.48 um between their top plates, which also meets the 0.3 um metal 3
spacing (``met3.2``) and the 0.84 um top plate spacing (``capm.2a``). Each
side of the footprint is therefore the plate side plus 1.48 um:

.. code-block:: text

   area = (w + 1.48) * (l + 1.48)

The kit's generated cell, which draws a 0.2 um bottom plate surround and a
contact strip on one side, was measured for comparison only. Its boxes are
compared with the rule-based footprints below.

=========  ===================  ===================  ===========
Side (um)  Kit cell (um)        Kit cell (um2)       Model (um2)
=========  ===================  ===================  ===========
2.2        4.06 x 2.60          10.56                13.54
5.0        6.86 x 5.40          37.04                41.99
10.0       11.86 x 10.40        123.34               131.79
13.7       15.56 x 14.10        219.40               230.43
=========  ===================  ===================  ===========

5. Cell factor
==============

The cell factor is the bounding box of the drawn ``tia_stage1``, read back
from its GDS, divided by the sum of its device footprints. The calibration
figures are listed below.

=================================  =========================  ============
Item                               Sizes                      um2
=================================  =========================  ============
pair (2 devices)                   nfet, w 2, l 0.15, nf 10   2 x 20.42
tail                               nfet, w 4, l 0.5, nf 10    49.77
load (2 devices)                   pfet, w 4, l 0.25, nf 12   2 x 46.65
sense (2 resistors)                w 0.69, l 1.6              2 x 7.30
Sum of footprints                                             198.51
Drawn cell, 17.170 x 18.635 um                                319.96
Cell factor (319.96 / 198.51)                                 1.612
=================================  =========================  ============

``test_drawn_stage_is_reproduced`` requires the model to give the drawn cell
within 0.1%. The factor must be measured again whenever the generators or
the ``tia_stage1`` sizes change, by running the study of section 7 and
updating ``CELL_FACTOR``.

6. Estimate of the present design
=================================

Every device is counted as often as it appears in its cell's schematic. The
counts are kept as a table in ``millrace.area`` and compared with the
annotation map and with the xschem netlists by the tests, so a change of
schematic that the table does not follow fails. The estimate of the
committed sizes file (``python -m millrace.area``) is listed below.

===================  =========  ===========================  ========  ==========
Cell                 Instances  Devices counted              um2 each  um2 in all
===================  =========  ===========================  ========  ==========
``tia_stage1``       1          pair 2, tail, load 2,        320.0     320.0
                                sense 2
``tia_stage2``       1          as ``tia_stage1``            320.0     320.0
``tia_stage3``       1          as ``tia_stage1``            320.0     320.0
``tia_cmfb``         3          pair 2, tail, diode          78.5      235.4
``tia_bias``         1          reference, sink 3,           407.5     407.5
                                resistor, level 2, pass,
                                compensation
``tia_core``         1          the five cells above         1602.9    1602.9
``tia_feedback``     1          resistor 2, leg 2, replica,  251.5     251.5
                                capacitor 2
``input_dummy_cap``  1          unit 4                       1485.8    1485.8
Front end                                                              3340.3
===================  =========  ===========================  ========  ==========

7. Runs
=======

The figures of sections 2 to 5 come from one run of ``studies/area/run.sh``
with Magic 8.3.629 and the sky130A kit under ``PDK_ROOT``, in about 30 s. It
builds ``tia_stage1`` with its layout generator and then runs
``studies/area/footprints.tcl`` in batch, which places and measures every
MOS row, resistor and MIM cell and reads the cell's GDS back. The run needs
the layout dictionary that ``millrace annotate --check`` writes. Its results
are committed as the test cases ``tests/cases/area/footprints.csv`` and
``tests/cases/area/tia_stage1.csv``, whose first lines name the script.
Section 6 comes from ``python -m millrace.area`` on the committed sizes file.

The measured rows and cells were not checked by DRC, and no optimiser run
has used the model yet.

8. Limitations
==============

The same cell factor is applied to every cell, although it was measured on
one gain stage. A cell made mostly of MIM capacitors is likely overestimated
by it, because the plates need little routing. ``input_dummy_cap`` is the
clearest case, with 751 um2 of top plate, 922 um2 of footprint and 1486 um2
of estimate. The factor also absorbs that a matched pair is drawn as one row
of 2 nf fingers with two dummies, while the model counts two rows with
dummies of their own.

The space between cells in ``tia_core`` and between the core, the feedback
and the dummy capacitor is not counted, and neither is ``gain_dac``, which
has no entry in the sizes file.
