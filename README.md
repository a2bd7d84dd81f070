# millrace-sizer

millrace-sizer is the analog front end of an integrated optical receiver on the SKY130 1.8 V devices, together with the Python tool that sizes it. The front end, `rx_frontend`, is a differential shunt-feedback transimpedance amplifier with a three-stage core, two pfet-triode and poly feedback legs, an on-chip dummy input capacitor and a 4-bit gain DAC. The tool builds gm/ID tables from ngspice, encodes the shunt-feedback equations of the thesis "Equalizer for an Integrated Optical Receiver in 65nm CMOS" (section 2.2.1), and sizes the block for least area against the locked specification. Each cell has an xschem schematic, `tia_stage1` has a Magic Tcl layout generator so far, and the block is signed off with the machine's `signoff` command.

## 1. Status

The front end is drawn on the schematic whole: the top cell `rx_frontend` joins the three-stage core `tia_core` (cells `tia_stage1` to `tia_stage3`, `tia_cmfb` and `tia_bias`), the feedback legs `tia_feedback`, the dummy input capacitor `input_dummy_cap` and the 4-bit gain DAC `gain_dac`. `millrace size` sizes the front end for least estimated area from a model built on the gm/ID tables, holding every TIA row and the project's own common-mode and headroom rows at all nine corners of the specification with guard margins. Its search weighs the DAC's area at each gain law; the DAC's unit pfet is then sized at the law it chose, from Monte Carlo runs of the kit's mismatch sections, for a 3-sigma DNL within the `dac_dnl` limit less its guard, and the search runs again where the unit changed. Both are written into `design/rx_frontend.sizes.toml`. Where its settings ask, the search also holds the stretch row `zt_max_code` with a gain range of 12 dB; a study of that range found 78 dBOhm out of reach in the model for three designs, so the committed sizes do not hold it. The benches `frontend`, `loop`, `settle` and `dac` hold every binding row and own row on the schematic at tt, ss_hot and ff_cold, with 20 mismatch samples where the row asks for them, with the real DAC driven by its code bits. Only `tia_stage1` is laid out, and it passes DRC, LVS and extraction in sign-off. The CACE datasheet of `rx_frontend`, `doc/datasheet/rx_frontend.md`, holds every row over the three corners and the codes, the samples at tt and the characterisation beyond the rows, simulated on the schematic by xschem testbenches that measure as the sign-off benches do (note CACE Datasheet of the Front End). The open items of the specification and the parts not yet built are listed in `signoff/pending`, which CI prints after every run. The tool, its model against the benches, the sizing results and the DAC's unit sizing are in the note Least-Area Sizing of the TIA.

## 2. Tools

The project needs the tools below on the PATH and the SkyWater sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages of any that are missing and stops with a message naming each tool that it still cannot find.

| Tool | Used for |
|---|---|
| `signoff` | Sign-off: DRC, LVS, extraction, specification rows, faults and the lock |
| ngspice | gm/ID tables and benches |
| xschem | Schematics and their netlists |
| Magic | Layout generators |
| Netgen, KLayout | Run by `signoff` for LVS and DRC |
| CACE 2.13.0 | The datasheet, installed into the venv as the package's `datasheet` extra |
| Python 3.11 | The `millrace` package, in a venv under `build/venv` |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/rx_frontend.toml` means that the block is signed off. `SIGNOFF OPEN` means that every failure is an item of `signoff/pending`.

## 3. Commands

The main job sets up the venv, builds the gm/ID tables where they are missing, sizes the front end for the committed specification, sizes the DAC unit from 90 Monte Carlo runs (30 unit sizes at three corners), prints the predicted figures at every corner and writes the sizes into the schematics. It prints a line for every table run, every generation, every polish round and every Monte Carlo run. The search evaluates each population on every core, and a run searches again where the DAC unit changed. On a clean clone of commit ebf1c4e pinned to two cores it took 16 min 55 s and at most 1.35 GB, of which the tables took 122 s, the search 688 s and the DAC's runs 183 s (note Least-Area Sizing of the TIA, section 4.4). The same inputs give the same sizes on any number of cores. The report `build/size/report.md` states the codes that the search held, the generation of its first candidate that meets every constraint and the polish rounds, the transimpedance of codes 0 and 15 at every corner, and the gain law at tt with its least and largest step.

```
make size
```

The test command sets up the venv, builds the gm/ID tables, checks the committed sizes against the model at every corner and code (`millrace size --check`), builds the views, runs the tests, runs the short form of the datasheet (`make datasheet-short`, the `frontend` parameter at tt through CACE and the same reading of its run), runs `signoff run` whole and prints the open items. It fails when a check, a test or sign-off fails.

```
make check
```

The datasheet command runs CACE on every parameter of `cace/rx_frontend.yaml` on the schematic source, on every core (`JOBS=N` sets the number), and writes `doc/datasheet/rx_frontend.md` with nine plots. Its run folders are under `build/datasheet/`. It fails when CACE fails to run a parameter, when a run leaves an ngspice error or an incomplete result file, and when a parameter misses its limit without a `millrace:miss:` row in `signoff/pending`. On a clean clone of commit 4745a61 pinned to two cores (`JOBS=2`) it took 2 min 15 s, of which CACE took 1 min 44 s for the 77 ngspice runs of its 11 parameters and the rest went to the venv, the netlists, the layout of `tia_stage1` and its extraction.

```
make datasheet
```

The other targets are `make views` (every netlist and layout), `make netlists`, `make layouts`, `make extracted` (`signoff extract` of every laid-out cell, for the datasheet), `make bench`, `make tables`, `make size-check`, `make annotate` (writes the sizes of `design/rx_frontend.sizes.toml` into the schematics) and `make clean`. `millrace size` reads `signoff/rx_frontend.toml` and the limits file it includes, `design/conditions.toml` and its settings in `design/sizing.toml` (guard margins, model, design rules, stretch rows held, search and its variables, DAC unit sizing), and writes its report to `build/size/report.md`. A bad input stops it with exit status 2 and leaves the sizes file as it was, and so does a search that ends without a candidate meeting every constraint. Its message names first the rows that no candidate met, with the best figure of any, and the best candidate's figures at every corner are written to `build/size/infeasible.md`.

Where `[stretch] zt_max_code` is true, the search also holds the code 15 transimpedance at the `zt_max_code` limit plus its guard, and the gain range from code 0 to code 15 at the difference of the `zt_max_code` and `zt_min_code` limits, at every corner. `millrace size --reach LOW` finds the highest `zt_max_code` limit from LOW dBOhm up that the search can hold with that range. It bisects to 0.25 dB, each trial searching only until its first candidate that meets every constraint, and writes `build/size/reach.md` and the sizes of the best trial to `build/size/reach.sizes.toml`, leaving the sizes file as it was.

The views include three parameter files for the benches, which `millrace annotate` writes from `design/conditions.toml` and the gain code law of the sizes file. They are listed below.

| File | Contents |
|---|---|
| `build/bench/params.spice` | `.param` lines of `cpd`, `cload`, `ibias`, `idac_K` and `ipd_K` for each code K from 0 to 15, `f_low`, `f_high` and `f_zt`, for `.include` in a deck |
| `build/bench/codes.inc` | ngspice control lines that compose the vectors `idac_code`, `ipd_code` and `bit0_code` to `bit3_code`, code 0 first, for `.include` inside `.control` |
| `build/bench/frequencies.inc` | ngspice control lines that set the vectors `f_low`, `f_high` and `f_zt`, for `.include` inside `.control` before the first analysis, where the measure files read them |

The DAC current of code K is i_bleed + (15 - K) i_unit, and `ipd_K` is the greatest mean photocurrent of the code.

The sign-off benches are plain ngspice decks in `benches/`. Each steps all 16 codes in one run by altering the four bit sources of `gain_dac`, with no mean photocurrent and with the code's greatest, so that one run is one mismatch sample. They are listed below.

| Bench | Cells | Prints |
|---|---|---|
| `frontend` | `rx_frontend` | `zt_dbohm` at `f_zt`, `bw_mhz`, `noise_ua` over `f_low` to `f_high`, `idd_ma` and `out_cm_v` at every code, `gain_step_db` for every step, `zt_top_dbohm` at code 15 |
| `loop` | `tia_core`, `tia_feedback`, `input_dummy_cap` and `gain_dac`, opened at the core gates by a probe | `pm_deg` at every code, `cm_loop_peak_db` at codes 0 and 15 |
| `settle` | the core's cells wired as in `tia_core` with the DAC, and the front end's four cells | `cm_pm_deg` of each stage's common-mode loop, `startup_settle_us` and `kick_settle_ns` |
| `dac` | the front end's four cells, the DAC's output through a 0 V source into the replica | `dnl_lsb` of every code step, with the endpoint LSB (I15 - I0)/15, and `vctrl_margin_v`, `idac` above the knee of the DAC's output curve at code 0 |

A bench runs alone with `signoff sim signoff/rx_frontend.toml BENCH --corner CORNER --schematic`.

The benches probe no device, so every figure can be read on extracted netlists. Besides the ports of `rx_frontend`, they read or join the nets below, which are ports of the cells they instantiate and inner nets of the block. The layouts of `rx_frontend` and `tia_core` must label them.

| Net | Joins | Bench use |
|---|---|---|
| `idac` | `gain_dac` and `tia_feedback` (the replica's `vctrl`) | `dac` reads it and sweeps it through `vidac`, and `loop` and `settle` join it |
| `vcm`, `ref_dac` | `tia_core` with `tia_feedback` and `gain_dac` | `loop`, `settle` and `dac` join them |
| `vl1` to `vl3` | `tia_cmfb` and the stage loads in `tia_core` | `settle` breaks each with a probe and reads the amplifier's side |
| `o1p`, `o1n`, `o2p`, `o2n`, `cm1` to `cm3`, `vref` | the cells of `tia_core` | `settle` joins them |

## 4. Layout of the repository

The folders below hold one view each.

| Folder | Contents |
|---|---|
| `design/` | Sizes, bench conditions and the sizing settings |
| `xschem/` | Schematics and symbols |
| `layout/` | Magic Tcl layout generators |
| `millrace/` | The sizing tool |
| `signoff/` | Sign-off configuration, locked limits and open items |
| `cace/` | CACE datasheet, its xschem testbenches and primitive cell symbols (`templates/`) and its row scripts (`scripts/`) |
| `doc/` | Design notes, the gm/ID tables, the design review table and the datasheet (`datasheet/`, written by `make datasheet`) |
| `benches/` | Sign-off testbenches, and in `measure/` their shared measurement files |
| `studies/` | ngspice decks of the hand sizing, the closed-loop comparison, the review cases, the area model, the tool's comparison with the benches, the gain range study and the datasheet's agreement with sign-off, each with its run script |
| `tests/` | Tests, their inputs (`cases/`) and planted faults (`faults/`) |
