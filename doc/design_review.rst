.. ---------------------------------------------------------------------------
.. design_review.rst             Findings of the plan reviews and their cover
.. ---------------------------------------------------------------------------

==========================
Design Review of the Plan
==========================

1. Scope
========

The Design Review of the Architecture records four reviews of the
millrace-sizer Architecture, and section 3 below holds the cases of one more,
the second. The first review, in sections 1 and 2 of that document, merged
its faults into eight findings, and the plan was fixed for each. The second
review raised three cases from reading the plan and the specification, with
no simulation. The third, recorded in section 4 of the same document, read
the plan before the closed-loop, sizing and DAC steps and added findings 9
to 16. The fourth, in its section 5, came before the repair, datasheet and
first layout steps and added findings 17 to 21, and the fifth, in its
section 6, of the gain-range step, added findings 22 to 26. The tables
below name, for each finding and case, the test, row or run that covers it.
Where that cover does not exist yet, the row names the step of the release
plan (millrace-sizer Architecture, section 5) or the tool command that
brings it. Until every row names a cover that exists, the item
``millrace:review:design_review_table`` stays in ``signoff/pending``.

2. First Review
===============

The eight findings of the first review are listed below with the cover that
exists now and the cover still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - high
     - Self-biased loads put the common mode at ``vdd`` less VSG of the load
       (0.94 V at tt, 0.79 V at ss_hot), so the tails leave saturation.
     - PMOS current-source loads on a ``vload`` port, driven by common-mode
       control to ``vcm`` inside the window. The window, saturation and
       ``vcm`` are tool constraints.
     - Every stage of ``tia_core`` has current-source loads driven by its
       own common-mode amplifier. The ``frontend`` bench prints the output
       common mode (``out_cm_v``) at every code and corner, and the
       ``settle`` bench gives the margin of each stage's common-mode loop,
       gated by the own row ``cm_loop_margin`` at tt, ss_hot and ff_cold.
       Both benches were also run at the six crossing corners (Closed-Loop
       Sizing of the TIA Core). The tool holds the saturation of every tail,
       pair, load, amplifier device and bias sink at all nine corners, and
       ``tests/test_optimize.py::test_window_constraint_catches_a_tail_out_of_saturation``
       checks the constraint on a stage whose pair takes the tail's
       headroom.
   * - 2
     - high
     - With its body at ``vdd`` and a fixed ``vctrl`` the feedback pfet's
       code 0 resistance spreads about nine times between corners, down to
       64.3 dBOhm at ff, 85 C and 1.62 V.
     - Leg pfets in their own n-wells tied to the input side, ``vctrl``
       from a replica pfet at ``vcm`` fed by the DAC current. DNL is taken
       on the DAC current.
     - The legs and the replica are built this way in ``tia_feedback``, and
       ``zt_min_code/schematic`` holds at tt, ss_hot and ff_cold with 20
       samples. ``frontend`` was run at ff_hot and ss_cold among the six
       crossing corners (Closed-Loop Sizing of the TIA Core).
       ``millrace size --check`` evaluates the committed sizes at all nine
       corners in CI, every code with and without the mean photocurrent
       (Least-Area Sizing of the TIA). Not yet: ``zt_min_code`` after
       extraction (steps 6 and 7).
   * - 3
     - high
     - A table grid ending at 0.6 V of VSB and 1.8 V of VGS and VDS stops
       every sizing run at ff_cold, and 144 runs overrun the table budget.
     - VSB to 1.2 V, VGS and VDS to 2.0 V, one ngspice run a device,
       process and temperature. An off-grid lookup is an error naming the
       device and axis.
     - ``tests/test_gmid.py``: ``test_points_just_inside_each_axis_end``
       and ``test_points_just_past_each_axis_end_fail`` on every axis,
       ``test_every_built_table_matches_the_grid`` on the full grid, and
       ``test_deck_sweeps_every_geometry_in_one_run``. ``millrace tables``
       prints the build time in CI.
   * - 4
     - medium
     - A thermal-only noise model with one leg reads at most 0.23 uA for a
       2 um pair that integrates to 0.304 uA, so least area passes a design
       that fails sign-off.
     - A noise grid of the gate-referred density at 1 kHz and 1 MHz,
       flicker noise in the model, both legs counted.
     - ``tests/test_gmid.py``: ``test_noise_between_vgs_nodes_matches_ngspice``
       (the stored density against a direct ``.noise`` run),
       ``test_noise_grid_edges`` and ``test_noise_terms_and_finger_count``
       (flicker and thermal terms). The integration itself is tested by
       ``tests/test_tia.py::test_noise_of_lone_resistor`` (4kT/R) and
       ``test_noise_of_flicker_spectrum``. The ``frontend`` bench integrates
       the output noise of the whole TIA, flicker noise and both legs
       included, through ``benches/measure/noise.inc``, which
       ``tests/test_measure.py`` checks against 4kT/R of a lone resistor,
       and ``input_noise/schematic`` is gated. The noise grid now also holds
       1 GHz, and
       ``tests/test_core.py::test_noise_fit_between_its_frequencies_matches_ngspice``
       checks the tool's fitted device noise against ``.noise`` at 10 kHz
       and 100 MHz. The tool's input noise of the whole TIA lies within 13%
       of ``frontend`` (Least-Area Sizing of the TIA, section 2). Not yet:
       ``input_noise`` after extraction (steps 6 and 7).
   * - 5
     - high
     - ss_hot and ff_cold pair passives the benign way for phase margin and
       bandwidth, and ``res_xhigh_po`` has no temperature coefficient in
       ngspice.
     - ``res_high_po`` for every resistor. Crossing corners in the locked
       limits, and the tool holds every row at all nine corners.
     - The nine corners are in ``signoff/rx_frontend.limits.toml``, and
       every resistor of the cells is ``res_high_po``. ``frontend``,
       ``loop`` and ``settle`` were run on the schematic at the six crossing
       corners with ``signoff sim`` (Closed-Loop Sizing of the TIA Core).
       ``millrace size --check`` holds every row at all nine corners in CI.
       Not yet: the crossing study after extraction (step 9).
   * - 6
     - medium
     - A phase read within +-180 deg turns a -10 deg margin into 350 deg,
       and a common-mode loop that never reaches unity voids a
       crossing-based measure.
     - Unwrapped phase, least margin over every crossing, no margin for a
       loop that never crosses, the common-mode loop printed as its peak
       gain.
     - ``tests/test_tia.py``: ``test_phase_margin_of_minus_ten_degrees``,
       ``test_phase_margin_without_unity_crossing``,
       ``test_phase_margin_after_wrap``,
       ``test_phase_margin_takes_least_of_two_crossings`` and
       ``test_phase_margin_two_pole_analytic``. The ``loop`` and ``settle``
       benches read their margins through ``benches/measure/phase_margin.inc``,
       which keeps the same rules and is tested in ``tests/test_measure.py``
       on a -10 deg loop, a loop that never reaches unity, a phase that wraps
       before the crossing and two crossings in both orders. ``loop`` prints
       the common-mode loop of the signal path as its peak gain
       (``cm_loop_peak_db``, through ``loop_peak.inc``).
   * - 7
     - medium
     - With the feedback pfet off at every code the gain steps are about
       1e-8 dB, so ``gain_monotonic`` passes or fails at random.
     - The replica keeps the pfet on at every code, the tool requires a
       step of at least 0.1 dB, and the benches run at ``reltol=1e-5``.
     - The replica keeps the legs conducting at every code, and the
       sign-off configuration runs every bench at ``reltol=1e-5``. The
       ``gain_dac`` bleed pfet keeps ``idac`` above zero at code 15, so
       the replica conducts with the real DAC too. ``gain_monotonic/schematic``
       is gated and now steps the four code bits of ``gain_dac`` inside
       ``rx_frontend`` in the ``frontend`` bench, 20 samples at tt, ss_hot
       and ff_cold. The tool holds a step of at least 0.1 dB between
       neighbouring codes at all nine corners, which
       ``tests/test_optimize.py::test_step_constraint_catches_steps_below_a_tenth_of_a_db``
       checks. Not yet: ``gain_monotonic`` after extraction (step 7).
   * - 8
     - medium
     - A full differential evolution in CI takes 10 to 28 minutes and
       pushes CI past 60 minutes.
     - CI checks the committed sizes with ``millrace size --check``. The
       full optimisation is the main job.
     - CI runs ``millrace size --check`` (``make size-check``) and no
       optimiser. ``tests/test_optimize.py::test_search_finds_the_known_optimum_twice_alike``
       runs the search twice on a reduced problem with a known optimum.
       The closing note of each step gives the CI step times.

3. Second Review
================

The three cases of the second review are listed below. Each held for the
plan. R1 and R3 were run on single devices in ``studies/review/run.sh``,
whose figures are in the note Review Cases R1 and R3 in Simulation, and R2
is a loop-measure test. Each rule is carried by the drawn cells, the benches
and the tool as listed, and the items after extraction stay open in
``signoff/pending`` until the layouts exist.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - No.
     - Case
     - Rule
     - Covering test or run
   * - R1
     - A DAC that sources current into ``idac`` pushes current into the
       replica pfet, whose source sits at ``vcm``. ``vctrl`` rises above
       ``vcm`` and the leg pfets are off at every code (replica_polarity.sp
       puts ``vctrl`` at 1.89 V at tt, with the 20 uA flowing through the
       forward-biased drain junction). The ``dac`` bench alone does not
       show it, and an ideal source in the early decks hides it.
     - ``gain_dac`` sinks ``idac`` out of the replica (NMOS steering or an
       NMOS output mirror), and ``vctrl`` keeps that sink saturated at
       code 0 at every corner. The same run shows that a 6 um by 0.35 um
       replica sinking 20 uA puts ``vctrl`` below ``vss`` at tt and
       ff_cold, so the replica and the code 0 current must be sized for
       that headroom.
     - ``gain_dac`` steers pfet units into an nfet output mirror that sinks
       ``idac`` out of the replica. At code 0 the ``dac`` bench sweeps
       ``idac`` through ``vidac`` and prints how far ``vctrl`` lies above
       the knee of that mirror's output curve, where d ln I / d ln V
       reaches 0.5, from nets and source currents alone (own row
       ``vctrl_headroom``, gated on the schematic with 20 samples at tt,
       ss_hot and ff_cold). The knee lies below the kit's VDSAT, at which
       the slope is still about 0.3, so in nominal runs on the schematic
       the bench reads 0.534 V at tt and 0.418 V at ss_hot against 0.509 V
       and 0.388 V from the former VDS - VDSAT probe of ``frontend``, both
       on the sizes of commit 980c0bb. The tool's model keeps VDS - VDSAT,
       which reads 14 mV to 57 mV below the bench's nominal runs at all
       nine corners on the later sizings. With the spread of 20 samples
       that came to 0.123 V on the first sizes of the two-port model, so
       the guard went from 0.12 V to 0.125 V, and the committed sizes
       measure 0.116 V (note Least-Area Sizing of the TIA, section 3).
       The tool holds the same margin at all nine corners with the mirror's
       own size, and ``millrace size`` stops where the sizes file's mirror
       is not the one the model reads
       (``tests/test_dac.py::test_a_mirror_other_than_the_models_sink_fails``).
       Not yet: ``vctrl_headroom`` after extraction.
   * - R2
     - A common-mode loop with a DC gain of 100 and poles at 100 MHz,
       100 MHz and 1 GHz crosses unity near 864 MHz with -27.6 deg of
       margin and oscillates, while the operating point, AC and noise runs
       all look normal.
     - A phase margin row for each common-mode loop on extracted cells at
       every corner, and a transient of extracted ``rx_frontend`` with a
       supply ramp and a common-mode kick that must settle.
     - ``tests/test_tia.py::test_oscillating_common_mode_loop_reads_negative``
       shows that the margin measure reads this loop as -27.6 deg. The
       ``settle`` bench measures each stage's common-mode loop with a probe
       in its load gate line (own row ``cm_loop_margin``) and runs a supply
       ramp and a common-mode kick on the whole front end (own rows
       ``startup_settling`` and ``kick_settling``), at tt, ss_hot and
       ff_cold. The first run of that transient found the ``vcm`` follower
       oscillating while the operating point and AC runs looked normal, and
       the compensation capacitor of ``tia_bias`` came from it. The
       extracted items wait for the layouts (step 6).
   * - R3
     - No bench applies the mean photocurrent. Drawn out of ``inp`` (the
       cathode is there) it lowers the code 0 transimpedance by 0.44 dB at
       tt and 0.42 dB at ff_hot once the leg sits as in the closed loop
       (mean_photocurrent.sp). With ``outn`` held at ``vcm`` instead, the
       change reverses to +0.52 dB, so the sign depends on the common-mode
       placement and only the full circuit can show it.
     - The mean photocurrent is drawn out of ``inp`` in the full circuit,
       with a greatest value for every code in ``design/conditions.toml``
       (20 uA at code 0, falling by 1 uA a code to 5 uA at code 15). Every
       row holds at no mean current and at that greatest value, in the
       benches and in the tool's constraints.
     - ``frontend`` and ``loop`` step every code twice, with no mean
       photocurrent and with the code's greatest drawn out of ``inp``, so
       every TIA row holds in both cases. The tool evaluates codes 0, 7, 8
       and 15 (every code in ``--check``) in both cases at all nine corners.

4. Third Review
===============

The findings of the review before the closed-loop, sizing and DAC steps are
listed below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 9
     - high
     - ``pfet_01v8`` has too high a threshold for a replica under ``vcm``
       at 1.1 V, and an ideal sink hides it by pulling ``vctrl`` below
       ``vss``.
     - ``vcm`` about 0.35 V below ``vdd``, short legs and replica at a low
       current density, a kit nfet mirror as the sink.
     - Own row ``vctrl_headroom`` (``dac`` prints ``vctrl`` above the knee
       of the sink's output curve at code 0, finding R1) at tt, ss_hot and
       ff_cold with 20 samples. The sink is a kit nfet mirror in every
       bench. The tool holds the margin at all nine corners, and
       ``tests/test_optimize.py::test_headroom_constraint_catches_a_starved_replica``
       checks it on a replica too small for the code 0 current.
   * - 10
     - high
     - The leg under mean photocurrent sees VDS and VSB of either sign, off
       the table grid.
     - A fine triode block in the pfet tables.
     - The pfet tables carry the block (gm/ID Tables of the 1.8 V Devices,
       section 5), checked against ngspice in reverse mode by
       ``tests/test_gmid.py`` and against the leg resistance of the
       mean-photocurrent study at tt in that note's section 5.1. The tool
       reads the leg from it.
   * - 11
     - high
     - Own rows could not be listed, so the common-mode loops had no gated
       margin.
     - Own rows under ``rx_frontend:spec:*``, and tool constraints.
     - Own rows ``cm_loop_margin``, ``startup_settling`` and
       ``kick_settling`` of the ``settle`` bench, gated on the schematic.
       The tool holds each stage's common-mode margin at all nine corners.
       It does not model the two transients, which sign-off alone holds
       (open item ``millrace:tool:sizing``).
   * - 12
     - high
     - Sixteen free DAC currents let the optimiser choose a code map that
       no binary-weighted DAC makes.
     - idac(k) = I_bleed + (15 - k) I_unit, with both in the sizes file.
     - ``millrace annotate`` writes the code currents of the law from the
       ``[gain_code]`` table of the sizes file. ``millrace size`` sizes
       I_bleed and I_unit with the TIA, weighing the DAC's area at each law,
       then sizes the DAC unit at that law from Monte Carlo runs of the
       kit's mismatch sections, and searches again where the unit changed.
       It writes the reference, unit and bleed pfets of ``gain_dac`` into
       the same sizes file (``millrace.dac``, tested in
       ``tests/test_dac.py``). ``millrace size --check`` in CI fails where
       the committed DAC differs from its law or its unit misses the DNL it
       is sized for (``test_a_bleed_off_its_law_is_found``,
       ``test_a_unit_over_the_target_is_found``). ``make size`` on a clean
       clone reproduced the committed sizes with the DAC.
       ``dac_dnl/schematic`` is gated with 20 samples at tt, ss_hot and
       ff_cold. Not yet: ``dac_dnl`` after extraction.
   * - 13
     - medium
     - Two photocurrent cases and two probe injections per code push a
       sample towards 17 s.
     - About 10 s a sample for ``frontend`` and ``loop``, the transient in
       its own ``settle`` bench without samples.
     - ``settle`` runs without samples. The closing note of each step gives
       the time of every check in CI and of one run of each bench.
   * - 14
     - low
     - A fault naming ``spec:dac_dnl`` cannot be caught before the DAC is
       laid out.
     - ``fails = "spec:dac_dnl/schematic"`` until then.
     - The ``shorted_dac_unit`` fault names ``spec:dac_dnl/schematic``. Its
       patch joins the bit 3 unit node to ``vdd``, the netlist of a
       drain-source short in one unit, and the sign-off faults check runs
       it in CI, where it is caught. It moves to ``spec:dac_dnl`` and to
       the layout generator when the DAC is laid out (step 7).
   * - 15
     - low
     - An ideal ``idac`` sink in a transient with a supply ramp drives
       ``vctrl`` below ``vss``.
     - A kit nfet mirror sinks ``idac`` in every bench.
     - ``frontend``, ``loop`` and ``settle`` sink ``idac`` through a kit
       nfet mirror, and in ``settle`` its reference ramps with the supply.
   * - 16
     - low
     - A guard margin below the model error plus the Monte Carlo spread
       lets least-area sizes miss rows.
     - The guard is at least that sum, measured.
     - The model-against-bench tables and the measured guard pieces of the
       hand sizes, the TIA step's sizes and the sizes with the DAC are in
       Least-Area Sizing of the TIA, sections 2 and 3, and
       ``tests/test_optimize.py::test_guards_cover_the_measured_pieces``
       checks every guard of ``design/sizing.toml`` against them.

5. Fourth Review
================

The review before the repair, datasheet and first layout steps raised the
findings below. Findings 18 and 19 are covered by the datasheet, and
finding 20 by the layout steps still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 17
     - high
     - A bench that reads a device's operating point through ``@m...``
       voids every run once sign-off renumbers the extracted devices.
     - Benches read nets and source currents only, and the headroom comes
       from the sink's current against its drain voltage.
     - No bench reads ``@m``. The ``dac`` bench takes ``vctrl_margin_v``
       from ``benches/measure/headroom.inc``, whose cases are in
       ``tests/test_measure.py`` (``test_headroom_*``). The ``frontend``
       bench on the extracted block comes with the layout of
       ``rx_frontend``.
   * - 18
     - high
     - CACE's post-layout source gets the flat netlist of ``rx_frontend``,
       so a testbench that opens cells below the DUT finds them undefined.
     - The extracted netlist of each laid-out cell is included ahead of the
       schematic ones, chosen by one datasheet condition.
     - The ``stage1`` parameter of the datasheet runs the settle wiring with
       the extracted ``tia_stage1`` (CACE Datasheet of the Front End,
       section 3), and ``millrace datasheet write`` fails an extracted run
       in which ngspice kept the schematic cell
       (``tests/test_datasheet.py::test_an_extracted_run_must_have_used_the_extracted_cells``).
   * - 19
     - medium
     - A mismatch sample's draws follow the instance order, so the
       datasheet and sign-off need not agree sample by sample.
     - Nominal points are compared, and the samples by mean and standard
       deviation.
     - ``studies/datasheet/agreement.md``, written by
       ``studies/datasheet/run.sh``. The testbenches follow the benches'
       instance order, so the draws agree sample by sample too.
   * - 20
     - high
     - With cells laid out, the gated schematic items of ``loop``,
       ``settle`` and ``dac`` run on the extracted cells, and the benches
       slow down.
     - A miss there is mended within its layout step, which also measures
       the bench times and estimates the CI time.
     - To come with the layout steps of the core, the feedback and the DAC.
   * - 21
     - medium
     - One shared measurement cannot both raise and return NaN where no
       crossing exists.
     - The population function returns NaN and a scalar entry on top of it
       raises.
     - ``tests/test_tia.py``: ``test_bandwidth_beyond_the_grid_is_not_a_number``,
       ``test_phase_margin_is_not_a_number_where_it_cannot_be_read`` and
       ``test_population_measures_refuse_a_bad_input`` on the population
       functions, the raising cases on the scalar entries.

6. Fifth Review
===============

The review of the gain-range step raised the findings below, each covered
by the gain range study.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 22
     - high
     - Nothing held the range, so a search holding ``zt_max_code`` alone
       narrows the law.
     - The tool holds a range of at least 12 dB with ``zt_max_code``.
     - ``tests/test_gain_range.py`` (the range and the top code just either
       side of their bounds, the worst corner in either order), and the
       gain law at tt in the size report.
   * - 23
     - high
     - The core gain spreads about 3.4 times over the corners, so the
       stretch row looks out of reach with the present core.
     - A study of three attempts, one shrinking the spread.
     - Least-Area Sizing of the TIA, section 7.3: the present core, a
       constant-gm bias, half of each, and a core gain switched by b3.
       None holds 78 dBOhm, so the committed design is unchanged.
   * - 24
     - high
     - Guards measured on the present sizes describe neither end of a new
       law.
     - The guard pieces are measured at codes 0 and 15 on the new design.
     - No new design was taken, so the guards stay those of the committed
       sizes. The ``zt_max_code`` guard of 1.65 dB covers that row's pieces
       in ``studies/tool_sizing/guard_pieces_raised.csv``
       (``tests/test_optimize.py::test_guards_cover_the_measured_pieces``).
   * - 25
     - medium
     - A rule that no row may end worse than its limit plus guard fails any
       design on a guarded bound.
     - The benches meet each limit, and the model each limit plus guard.
     - The table of every row before and after in Least-Area Sizing of the
       TIA, section 7.5.
   * - 26
     - medium
     - A search without a feasible candidate wrote nothing and gave no best
       figure.
     - The best candidate's figures go to a report file, and the reachable
       limit is found by bisection.
     - ``tests/test_gain_range.py``: ``test_infeasible_search_writes_its_best_candidate``
       and the ``test_bisection_*`` cases.
