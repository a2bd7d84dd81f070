.. ---------------------------------------------------------------------------
.. cace_datasheet.rst            CACE datasheet of the front end
.. ---------------------------------------------------------------------------

=====================================
CACE Datasheet of the Front End
=====================================

1. Design
=========

The datasheet of ``rx_frontend`` is a CACE 2.13 datasheet,
``cace/rx_frontend.yaml``, whose testbenches are xschem schematics in
``cace/templates/``. Each testbench draws the circuit of a sign-off bench or
of a characterisation bench around the DUT, and its code block runs the same
analyses with the measurement files of ``benches/measure/``, so that the
datasheet and sign-off measure the same way. Every testbench steps the 16
gain codes inside one run and writes one row a code (or a code and a
frequency or time point) into the result file that CACE reads. CACE judges
each parameter against its limit, and ``millrace datasheet write`` reads the
same result files to write ``doc/datasheet/rx_frontend.md`` and its plots.

``make datasheet`` runs the whole flow on every core it is given
(``JOBS``, default all):

#. ``millrace datasheet symbols --check`` compares the primitive symbols of
   the cells below the DUT in ``cace/templates/`` with the cells' symbols.
   CACE netlists a testbench with the kit's xschemrc and only the templates
   folder and the DUT symbol on the symbol path, so a testbench that opens a
   cell below the DUT needs a primitive symbol of it there. The subcircuits
   themselves come from the DUT's netlist.
#. ``millrace datasheet prepare`` writes the model cards of each corner of
   the specification and of ``tt_mm`` (the kit's mismatch section of tt)
   into ``build/datasheet/corners/``, with the corner's temperature and
   supply, and the cell netlists of the ``cells`` condition into
   ``build/datasheet/cells/``.
#. CACE runs every parameter on the schematic source. The ``area`` parameter
   is skipped, because ``rx_frontend`` has no layout yet.
#. ``millrace datasheet write`` reads every run. A run whose result file is
   missing or short, whose rows hold a value that is not a finite number, or
   whose ngspice log holds an error line fails it, because CACE itself reads
   only the result file. So does a parameter whose runs do not hold each
   enumerated condition once. A parameter that CACE fails must have a
   ``millrace:miss:`` row in ``signoff/pending``; today only ``zt_max_code``
   fails, and ``area`` is skipped, both listed.

A corner file holds the sections that sign-off's header loads at that
corner (the kit's ``continuous`` files, the ``corners`` files and the
``rescap`` files of the res and cap corner), not the whole
``sky130.lib.spice``. CACE's DUT netlist is the sign-off netlist:
``xschem/xschemrc`` sets ``lvs_netlist``, so that CACE's netlist carries no
junction areas, and ``tests/test_datasheet.py`` netlists the DUT with CACE's
own function and compares every device, node and size with
``build/netlist/rx_frontend.spice``.

2. Testbenches
==============

The testbenches and the parameters that use them are listed below. Every
parameter with a specification row takes that row's limit. The rows with
mismatch samples get a second parameter of 20 samples at tt (corner
``tt_mm`` with ``.option seed`` of the sample, collated by CACE).

=================  =============================================  ===========================================  ==========================================
Testbench          DUT and cells                                  Figures                                      Parameters
=================  =============================================  ===========================================  ==========================================
``frontend.sch``   ``rx_frontend``                                zt, bandwidth, noise, supply current, steps  ``frontend``, ``frontend_mc``
``loop.sch``       ``tia_core``, ``tia_feedback``,                Differential loop phase margin               ``loop``, ``loop_mc``
                   ``input_dummy_cap``, ``gain_dac``
``dac.sch``        the same four cells                            DNL of every step, sink headroom             ``dac``, ``dac_mc``
``settle.sch``     the core's cells and the four cells            Common-mode margins, start-up and kick       ``settle``
``spectra.sch``    ``rx_frontend``                                zt, input noise density and supply to        ``spectra``
                                                                  output, 1 kHz to 10 GHz
``step.sch``       ``rx_frontend``                                Response to a 1 uA step at ``inp``           ``step``
``supply.sch``     ``rx_frontend``                                Supply current at -40, 27 and 85 C and       ``supply``
                                                                  1.62, 1.8 and 1.98 V
``stage.sch``      the settle wiring, first stage on an ammeter   First stage gain at 1 MHz and 500 MHz,       ``stage1``
                                                                  its supply current
=================  =============================================  ===========================================  ==========================================

A row script in ``cace/scripts/`` selects rows where a figure is not written
once a row: the gain steps of codes 1 to 15 and the code 15 transimpedance
(``frontend_rows.py``), the DNL steps and the headroom (``dac_rows.py``),
the settling times (``settle_rows.py``), the points at 1 MHz
(``spectra_rows.py``) and the overshoot of each step (``step_rows.py``).
Only ``step_rows.py`` computes a figure, and its tests hold it against
waveforms of known overshoot in both senses. Each script first reads its
columns through ``millrace.sheet.script_columns``, which refuses a missing
or ragged column and any value that is not a finite number, because CACE
hands nan and ragged rows on to a script.

The instances of ``loop.sch``, ``dac.sch``, ``settle.sch`` and ``stage.sch``
are drawn in the order of the sign-off benches, because the netlist follows
the drawing order and ngspice's default sparse solver gave AC results that
moved with the element order. One common-mode margin of ``settle`` at
ff_cold, code 0, read 82.81 deg in a first drawing and 83.55 deg in the
bench's order, with the operating point equal to 1e-12. The margin of that
loop is far above its 45 deg limit, so the spread moves no verdict, but the
sign-off figures carry it too.

3. Netlist Sources
==================

The ``cells`` condition chooses the cell netlists that each testbench
includes ahead of the DUT's netlist. With ``schematic`` it includes nothing.
With ``extracted`` it includes the netlist that ``signoff extract`` writes
for each laid-out cell, so that a testbench that opens cells below the DUT
finds them after extraction too. ngspice keeps the first definition of a
subcircuit and warns of every later one, and ``millrace datasheet write``
fails an extracted run whose log lacks that warning for a laid-out cell. The
block's own extracted netlist will be flat, so this path, not CACE's own
extraction, is the datasheet's post-layout source. CACE's ``pex`` and
``rcx`` sources extract the GDS again with Magic and are not used.

Only ``tia_stage1`` is laid out. The ``stage1`` parameter runs its
testbench with both values of ``cells`` at tt. Its figures from CACE run
RUN_2026-12-23_06-21-54 are given below.

=====  =====================  ======================  ==============
Code   Cells                  Gain at 1 MHz (dB)      Current (uA)
=====  =====================  ======================  ==============
0      schematic              6.7071                  423.8
0      extracted              6.7071                  423.8
15     schematic              6.7071                  423.8
15     extracted              6.7071                  423.8
=====  =====================  ======================  ==============

The stage gain at 1 MHz and the stage current are the same to five digits,
because the extracted devices match the schematic ones in fingers, widths
and lengths, and the wiring capacitance does not act at 1 MHz. At 500 MHz
the extracted stage reads 6.444 dB against 6.606 dB on the schematic
(code 0). The largest wiring capacitances of the extracted netlist are those
of each output to ``vdd`` (13.8 fF on ``outp``, 13.0 fF on ``outn``), of
``vload`` to ``vdd`` (13.6 fF) and of ``outp`` to ``outn`` (3.7 fF). No
difference reaches 0.3 dB.

4. Agreement with Sign-off
==========================

``studies/datasheet/run.sh`` runs the sign-off benches at tt with
``signoff sim ... --schematic``, nominal and with 20 samples, and compares
one point of each kind of figure with the datasheet's CACE run, as written
in ``studies/datasheet/agreement.md``. A nominal point must agree within the
bench's resolution (0.05 dB, 1 MHz, 0.5 deg, 1%). The samples are compared
by their mean, within 3 standard errors of the difference, and by the ratio
of their standard deviations, within the two-sided 99% F bounds for 19 and
19 degrees of freedom.

Against CACE run RUN_2026-12-23_06-21-54 all 14 nominal points and the 7
sample figures agree. The largest nominal difference is 4.7e-4 MHz in the
code 0 bandwidth, the rounding of the six digits that a result row carries.
The draws of a sample also agree: both sides run sample k with seed k, and
the instances of the testbenches follow those of the benches, so the draws
of one seed differ by at most 0.00018 of a standard deviation.

5. Cost
=======

The CACE run of every parameter is 77 ngspice runs. ``make datasheet`` with
``JOBS=2`` on a clean clone of commit 4745a61 pinned to two cores took
2 min 15 s, of which CACE took 1 min 44 s (run RUN_2026-12-23_06-37-58 of that
clone) and the rest went to the venv, the netlists, the layout of
``tia_stage1`` and its extraction. In a working tree with its views built it
took 1 min 40 s (run RUN_2026-12-23_06-21-54, whose document is committed). CI runs the short form
``make datasheet-short``, the ``frontend`` parameter at tt alone, which
steps every code in one ngspice run. Its CACE run took 5 s.

6. Not Run
==========

The post-layout source of ``rx_frontend`` is not run, since the block is
not laid out, and neither is the ``area`` parameter. The extracted path is
run on ``tia_stage1`` only, with the ``stage1`` testbench. The
characterisation figures and the mismatch samples are taken at tt only,
while sign-off takes the samples at all three corners.
