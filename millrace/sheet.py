# -----------------------------------------------------------------------------
# sheet.py                       Datasheet document from a CACE run
# -----------------------------------------------------------------------------

import importlib.util
import math
import re
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import numpy as np

from . import ROOT, MillraceError
from . import spice

DATASHEET_FILE = ROOT / "cace" / "rx_frontend.yaml"
PENDING_FILE = ROOT / "signoff" / "pending"
RUNS = ROOT / "build" / "datasheet" / "runs"

# ngspice lines that do not void a run although the failure pattern matches
BENIGN = re.compile(r"^Warning: redefinition of \.subckt", re.IGNORECASE)

STATUSES = ("Pass", "Fail", "Skip", "Error", "Unknown", "Canceled")


# =============================================================================
# Datasheet
# =============================================================================

def load_datasheet(path=DATASHEET_FILE):
    import yaml
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise MillraceError(f"{spice.where(path)}: datasheet is missing") from None
    except yaml.YAMLError as error:
        raise MillraceError(f"{spice.where(path)}: not valid YAML ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict) or not data["parameters"]:
        raise MillraceError(f"{spice.where(path)}: datasheet has no parameters")
    for name, parameter in data["parameters"].items():
        if not isinstance(parameter, dict) or not isinstance(parameter.get("spec"), dict) or not parameter["spec"]:
            raise MillraceError(f"{spice.where(path)}: parameter {name} has no spec")
    return data


def simulator(parameter):
    """The ngspice block of a parameter's tool, or None for another tool."""
    tool = parameter.get("tool")
    if isinstance(tool, dict) and isinstance(tool.get("ngspice"), dict):
        return tool["ngspice"]
    return None


def condition_sets(parameter, defaults):
    """Every combination of the enumerated conditions that a parameter's runs must hold."""
    conditions = {**{name: entry for name, entry in defaults.items()}, **parameter.get("conditions", {})}
    names, values = [], []
    for name, entry in conditions.items():
        if "enumerate" in entry:
            choices = entry["enumerate"]
        elif "typical" in entry:
            choices = [entry["typical"]]
        else:
            raise MillraceError(f"condition {name} has neither enumerate nor typical")
        if not isinstance(choices, list) or not choices:
            raise MillraceError(f"condition {name} enumerates nothing")
        names.append(name)
        values.append([str(choice) for choice in choices])
    return names, [dict(zip(names, combination)) for combination in product(*values)]


# =============================================================================
# Runs
# =============================================================================

@dataclass
class Run:
    conditions: dict
    columns:    dict
    folder:     Path
    derived:    dict = field(default_factory=dict)


def number_rows(lines, width, source):
    """A table of the (line number, words) pairs given, each row exactly width finite numbers."""
    rows = []
    for number, words in lines:
        if len(words) != width:
            raise MillraceError(f"{source}:{number}: {len(words)} values for {width} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MillraceError(f"{source}:{number}: not a row of numbers: {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MillraceError(f"{source}:{number}: a value is not finite: {' '.join(words)!r}")
        rows.append(values)
    return np.array(rows, float).reshape(len(rows), width)


def read_rows(path, variables):
    """Columns of a result file, one number for each variable in every row."""
    path = Path(path)
    if not path.is_file():
        raise MillraceError(f"{spice.where(path)} is missing, so its run wrote no rows")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.split()]
    table = number_rows(lines, len(variables), spice.where(path))
    if not len(table):
        raise MillraceError(f"{spice.where(path)} holds no rows")
    return {name: table[:, index] for index, name in enumerate(variables) if name is not None}


def script_columns(results, names, what):
    """The rows of the named columns that CACE hands a row script, each value a finite number.

    CACE reads a result file word by word and lets nan and ragged rows
    through, so each script in cace/scripts checks its columns here before
    it selects.
    """
    missing = [name for name in names if name not in results]
    if missing:
        raise ValueError(f"{what}: no column {', '.join(missing)}")
    lengths = {len(results[name]) for name in names}
    if len(lengths) != 1:
        raise ValueError(f"{what}: columns differ in length ({sorted(lengths)})")
    if lengths == {0}:
        raise ValueError(f"{what}: the run wrote no rows")
    rows = []
    for index, row in enumerate(zip(*(results[name] for name in names))):
        for name, value in zip(names, row):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{what}: row {index} holds {value!r} as {name}")
        rows.append(tuple(float(value) for value in row))
    return rows


def check_logs(folder):
    """Fail on any ngspice error line of a run, since CACE reads only the result file."""
    logs = [Path(folder) / name for name in ("ngspice_stdout.out", "ngspice_stderr.out")]
    if not any(log.is_file() for log in logs):
        raise MillraceError(f"{spice.where(folder)} holds no ngspice log, so ngspice did not run there")
    for log in logs:
        if log.is_file():
            lines = log.read_text(errors="replace").splitlines()
            spice.check_log("\n".join(line for line in lines if not BENIGN.search(line)), log)


def check_extracted(folder, cells):
    """Fail unless ngspice ignored the schematic definition of every laid-out cell in a run.

    The cell netlists of the 'extracted' condition come first, so each
    schematic subcircuit of the DUT's netlist that follows is a
    redefinition; without that warning the run simulated the schematic.
    """
    text = "\n".join(log.read_text(errors="replace") for log in
                     (Path(folder) / name for name in ("ngspice_stdout.out", "ngspice_stderr.out")) if log.is_file())
    for cell in cells:
        if not re.search(rf"redefinition of \.subckt {re.escape(cell)}\b", text, re.IGNORECASE):
            raise MillraceError(f"{spice.where(folder)}: the run with extracted cells kept the schematic {cell}, "
                                f"as ngspice reported no redefinition of it")


def load_script(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise MillraceError(f"{spice.where(path)}: row script is missing")
    spec = importlib.util.spec_from_file_location(f"cace_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_parameter(folder, parameter, defaults, scripts, laid_out=()):
    """Every run of one parameter, each with its columns and the figures its row script selects."""
    block = simulator(parameter)
    variables = block.get("variables") or []
    stem = Path(block["template"]).stem
    suffix = block.get("suffix", ".data")
    collate = block.get("collate")
    script = load_script(scripts, block["script"]) if block.get("script") else None
    selected = [name for name in block.get("script_variables") or [] if name is not None]

    names, wanted = condition_sets(parameter, defaults)
    runs = []
    for run in sorted(Path(folder).glob("run_*")):
        index = int(run.name.split("_")[1])
        samples = sorted(run.glob("run_*")) if collate else [run]
        if collate and not samples:
            raise MillraceError(f"{spice.where(run)} holds no sample runs")
        for sample in samples:
            conditions = _conditions(sample)
            check_logs(sample)
            if conditions.get("cells") == "extracted":
                check_extracted(sample, laid_out)
            columns = read_rows(sample / f"{stem}_{index}{suffix}", variables)
            derived = {}
            if script is not None:
                try:
                    derived = script.postprocess({name: list(values) for name, values in columns.items()},
                                                 conditions)
                except ValueError as error:
                    raise MillraceError(f"row script {block['script']} refused {spice.where(sample)}: "
                                        f"{error}") from None
                missing = [name for name in selected if name not in derived]
                if missing:
                    raise MillraceError(f"row script {block['script']} gave no {missing[0]} for {spice.where(sample)}")
                derived = {name: np.array(derived[name], float) for name in selected}
            runs.append(Run(conditions, columns, sample, derived))

    # a default condition that the template does not use is not written
    own = set(parameter.get("conditions", {}))
    names = [name for name in names if name in own or any(name in run.conditions for run in runs)]
    found = sorted(tuple(str(run.conditions.get(name)) for name in names) for run in runs)
    expected = sorted(set(tuple(combination[name] for name in names) for combination in wanted))
    if found != expected:
        raise MillraceError(f"{spice.where(folder)}: the runs hold the conditions {found[:3]}..., "
                            f"not each of the {len(expected)} that the datasheet enumerates once")
    return runs


def _conditions(folder):
    import yaml
    path = Path(folder) / "conditions.yaml"
    if not path.is_file():
        raise MillraceError(f"{spice.where(path)} is missing")
    data = yaml.safe_load(path.read_text())
    if not isinstance(data, dict):
        raise MillraceError(f"{spice.where(path)} is not a table of conditions")
    return {name: str(value) for name, value in data.items()}


def values(runs, name, **where):
    """Every value of a column or selected figure over the runs whose conditions match."""
    chosen = [run for run in runs if all(run.conditions.get(key) == str(value) for key, value in where.items())]
    if not chosen:
        raise MillraceError(f"no run holds {where}")
    parts = []
    for run in chosen:
        source = run.derived if name in run.derived else run.columns
        if name not in source:
            raise MillraceError(f"the runs of {spice.where(run.folder.parent)} hold no {name}")
        parts.append(source[name])
    return np.concatenate(parts)


# =============================================================================
# Verdicts
# =============================================================================

@dataclass(frozen=True)
class Verdict:
    parameter: str
    result:    str
    display:   str
    status:    str
    line:      str


def read_summary(path, datasheet, queued):
    """CACE's verdict of every named result, matched in order against the datasheet's parameters."""
    path = Path(path)
    if not path.is_file():
        raise MillraceError(f"{spice.where(path)}: CACE summary is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or "Parameter" not in lines[0] or "Status" not in lines[0]:
        raise MillraceError(f"{spice.where(path)}: no summary table")
    rows = lines[2:]
    expected = [(name, result, entry.get("display") or datasheet["parameters"][name].get("display", name))
                for name, parameter in datasheet["parameters"].items() for result, entry in parameter["spec"].items()]
    if len(rows) != len(expected):
        raise MillraceError(f"{spice.where(path)}: {len(rows)} summary rows for the datasheet's {len(expected)} results")
    verdicts = []
    for line, (name, result, display) in zip(rows, expected):
        cells = [cell.strip().replace("\u200b", "") for cell in line.strip().strip("|").split("|")]
        if len(cells) != 10 or cells[2] != result or cells[0] != display:
            raise MillraceError(f"{spice.where(path)}: summary row {line.strip()!r} is not {name} {result}")
        status = cells[9].split()[0] if cells[9] else ""
        if status not in STATUSES:
            raise MillraceError(f"{spice.where(path)}: unknown status {cells[9]!r} of {name} {result}")
        if (status == "Skip") == (name in queued):
            raise MillraceError(f"{spice.where(path)}: {name} {result} is '{status}', but it was "
                                f"{'queued' if name in queued else 'not queued'}")
        verdicts.append(Verdict(name, result, display, status, line.strip()))
    return verdicts


def listed_misses(path=PENDING_FILE):
    """Row names of the millrace:miss: rows of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise MillraceError(f"{spice.where(path)}: pending list is missing")
    misses = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("millrace:miss:"):
            misses[words[0].removeprefix("millrace:miss:")] = words[1].strip() if len(words) > 1 else ""
    return misses


def judge(verdicts, misses, short=False):
    """Unlisted failures, each as a line; a listed miss or a skipped parameter with a miss row passes.

    The short form runs a few parameters on purpose, so there a skipped one is
    no failure.
    """
    problems = []
    for verdict in verdicts:
        if verdict.status == "Pass" or (short and verdict.status == "Skip"):
            continue
        if verdict.status in ("Fail", "Skip") and verdict.result in misses:
            continue
        problems.append(f"{verdict.parameter} {verdict.result}: CACE says {verdict.status}, "
                        f"and no millrace:miss:{verdict.result} row lists it")
    return problems


# =============================================================================
# Figures of the rows
# =============================================================================

# display unit of each row's SI value
SCALE = {"MHz": 1e-6, "uA": 1e6, "mA": 1e3, "us": 1e6, "ns": 1e9}

# the parameter of each row at the corners, and of its mismatch samples
ROW_PARAMETERS = {
    "zt_min_code":      ("frontend", "frontend_mc"),
    "bandwidth":        ("frontend", "frontend_mc"),
    "phase_margin":     ("loop", "loop_mc"),
    "input_noise":      ("frontend", "frontend_mc"),
    "supply_current":   ("frontend", "frontend_mc"),
    "gain_monotonic":   ("frontend", "frontend_mc"),
    "dac_dnl":          ("dac", "dac_mc"),
    "cm_loop_margin":   ("settle", None),
    "startup_settling": ("settle", None),
    "kick_settling":    ("settle", None),
    "vctrl_headroom":   ("dac", "dac_mc"),
    "zt_max_code":      ("frontend", "frontend_mc"),
    "area":             ("area", None),
}


def worst(numbers, bounds):
    """The value of a row that lies nearest its failure: the least for a lower bound, the greatest for an
    upper one, and for both bounds whichever end lies nearer its own bound."""
    numbers = np.asarray(numbers, float)
    if not numbers.size or not np.all(np.isfinite(numbers)):
        raise MillraceError("a row has no values or a value that is not finite")
    low, high = bounds.get("min"), bounds.get("max")
    if low is None and high is None:
        raise MillraceError("a row has neither a lower nor an upper bound")
    least, greatest = float(numbers.min()), float(numbers.max())
    if high is None:
        return least
    if low is None:
        return greatest
    return least if least - low < high - greatest else greatest


def unit_scale(unit):
    return SCALE.get(unit, 1.0)


def spec_bounds(entry):
    """Lower and upper limits of a datasheet spec entry, in its display unit."""
    bounds = {}
    for key, name in (("minimum", "min"), ("maximum", "max")):
        if key in entry:
            value = entry[key].get("value") if isinstance(entry[key], dict) else None
            if value == "any":
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise MillraceError(f"spec limit {key} is not a number: {value!r}")
            bounds[name] = float(value)
    return bounds


# =============================================================================
# Plots
# =============================================================================

@dataclass(frozen=True)
class Provenance:
    run:     str
    source:  str
    cells:   str
    version: str

    def line(self, parameter):
        return (f"make datasheet: CACE {self.version}, parameter {parameter}, netlist source {self.source}, "
                f"cells {self.cells}, {self.run}")


def _figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
    figure = Figure(figsize=(6.4, 3.6), dpi=80)
    return figure, figure.add_subplot(111)


def _save(figure, axes, path, provenance, parameter, title):
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.set_title(title, fontsize=10)
    figure.text(0.01, 0.01, provenance.line(parameter), fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, metadata={"Software": "make datasheet (millrace datasheet write)",
                                   "Description": provenance.line(parameter)})


def plot_against_code(path, runs, name, corners, scale, label, provenance, title, limit=None, mean=0):
    figure, axes = _figure()
    for corner in corners:
        codes = values(runs, "code", corner=corner)
        chosen = values(runs, "mean", corner=corner) == mean
        numbers = values(runs, name, corner=corner)[chosen] * scale
        order = np.argsort(codes[chosen])
        axes.plot(codes[chosen][order], numbers[order], marker="o", markersize=3, label=corner)
    if limit is not None:
        axes.axhline(limit, color="black", linestyle=":", linewidth=1, label="limit")
    axes.set_xlabel("Gain code")
    axes.set_ylabel(label)
    axes.set_xticks(range(16))
    axes.legend(fontsize=7)
    _save(figure, axes, path, provenance, "frontend", title)


def plot_spectra(path, runs, name, codes, scale, label, provenance, title, kind="semilogx"):
    figure, axes = _figure()
    code_column = values(runs, "code")
    frequency = values(runs, "frequency")
    numbers = values(runs, name) * scale
    for code in codes:
        chosen = code_column == code
        if not chosen.any():
            raise MillraceError(f"the spectra hold no code {code}")
        getattr(axes, kind)(frequency[chosen], numbers[chosen], linewidth=1, label=f"code {code}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(label)
    axes.legend(fontsize=6, ncol=2 if len(codes) > 4 else 1)
    _save(figure, axes, path, provenance, "spectra", title)


def plot_bode(path, runs, provenance):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
    figure = Figure(figsize=(6.4, 5.0), dpi=80)
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    code_column = values(runs, "code")
    frequency = values(runs, "frequency")
    for code in range(16):
        chosen = code_column == code
        if not chosen.any():
            raise MillraceError(f"the spectra hold no code {code}")
        magnitude.semilogx(frequency[chosen], values(runs, "zt_db")[chosen], linewidth=1, label=f"code {code}")
        phase.semilogx(frequency[chosen], values(runs, "zt_deg")[chosen], linewidth=1)
    magnitude.set_ylabel("|zt| (dBOhm)")
    magnitude.legend(fontsize=6, ncol=2)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.grid(True, which="both", linewidth=0.4, alpha=0.5)
    _save(figure, magnitude, path, provenance, "spectra", "Transimpedance of v(outp) - v(outn) against frequency, tt")


def plot_step(path, runs, provenance):
    figure, axes = _figure()
    code_column = values(runs, "code")
    time = values(runs, "time")
    output = values(runs, "vout_v")
    for code in sorted(set(code_column.astype(int))):
        chosen = code_column == code
        axes.plot(time[chosen] * 1e9, output[chosen] * 1e3, linewidth=1, label=f"code {code}")
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("v(outp) - v(outn) (mV)")
    axes.legend(fontsize=7)
    _save(figure, axes, path, provenance, "step", "Response to a 1 uA photocurrent step at inp, tt")


def plot_supply(path, runs, name, provenance):
    figure, axes = _figure()
    code_column = values(runs, "code")
    temperature = values(runs, "temperature")
    supply = values(runs, "vdd_v")
    current = values(runs, name) * 1e3
    for code, style in ((0, "-"), (15, "--")):
        for level in sorted(set(supply)):
            chosen = (code_column == code) & (supply == level)
            if not chosen.any():
                raise MillraceError(f"the supply runs hold no code {code} at {level:g} V")
            order = np.argsort(temperature[chosen])
            axes.plot(temperature[chosen][order], current[chosen][order], style, marker="o", markersize=3,
                      label=f"code {code}, {level:g} V")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Supply current (mA)")
    axes.legend(fontsize=6)
    _save(figure, axes, path, provenance, "supply", "Supply current with the bias reference, typical process")


def plot_histogram(path, numbers, label, provenance, parameter, title, limits=()):
    figure, axes = _figure()
    axes.hist(numbers, bins=min(10, max(3, len(numbers) // 2)), edgecolor="black", linewidth=0.5)
    for limit in limits:
        axes.axvline(limit, color="black", linestyle=":", linewidth=1)
    axes.set_xlabel(label)
    axes.set_ylabel("Count")
    _save(figure, axes, path, provenance, parameter, title)


# =============================================================================
# Document
# =============================================================================

def _number(value, digits=4):
    return f"{value:.{digits}g}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(["---"] * len(header)) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _limit_text(bounds, unit):
    parts = []
    if "min" in bounds:
        parts.append(f"at least {bounds['min']:g}")
    if "max" in bounds:
        parts.append(f"at most {bounds['max']:g}")
    return " and ".join(parts) + f" {unit}"


def row_table(datasheet, runs, verdicts, misses, corners):
    """One line a row: its limit, the worst value at each corner over the codes, and the samples at tt."""
    verdict_of = {(verdict.parameter, verdict.result): verdict for verdict in verdicts}
    lines = []
    for row, (nominal, samples) in ROW_PARAMETERS.items():
        entry = datasheet["parameters"][nominal]["spec"][row]
        unit = entry.get("unit", "")
        bounds = spec_bounds(entry)
        scale = unit_scale(unit)
        cells = [row, _limit_text(bounds, unit)]
        if nominal not in runs:
            cells += ["not measured"] * len(corners) + ["", verdict_of[(nominal, row)].status]
            lines.append(cells)
            continue
        for corner in corners:
            cells.append(_number(worst(values(runs[nominal], row, corner=corner), bounds) * scale))
        if samples:
            sample_worst = [worst(values([run], row), bounds) * scale for run in runs[samples]]
            cells.append(f"{_number(worst(sample_worst, bounds))} ({_number(np.mean(sample_worst))}, "
                         f"{_number(np.std(sample_worst, ddof=1), 2)})")
        else:
            cells.append("no samples")
        status = verdict_of[(nominal, row)].status
        if samples:
            status += " / " + verdict_of[(samples, row)].status
        if row in misses and status != "Pass" and status != "Pass / Pass":
            status += " (listed miss)"
        cells.append(status)
        lines.append(cells)
    header = ["Row", "Limit", *corners, "tt, 20 samples: worst (mean, sigma of each sample's worst)", "CACE"]
    return _table(header, lines)


def gain_law(runs, corners):
    rows = []
    for code in range(16):
        cells = [str(code)]
        for corner in corners:
            chosen = (values(runs, "code", corner=corner) == code) & (values(runs, "mean", corner=corner) == 0)
            if chosen.sum() != 1:
                raise MillraceError(f"frontend at {corner} holds code {code} {chosen.sum()} times without the mean")
            cells.append(_number(values(runs, "zt_min_code", corner=corner)[chosen][0], 5))
            cells.append(_number(values(runs, "bandwidth", corner=corner)[chosen][0] * 1e-6, 4))
        rows.append(cells)
    header = ["Code"] + [part for corner in corners for part in (f"zt {corner} (dBOhm)", f"bw {corner} (MHz)")]
    return _table(header, rows)


def write(out, datasheet, runs, verdicts, misses, corners, summary, provenance):
    """The datasheet markdown and its plots in out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    names = [str(corner) for corner in datasheet["parameters"]["frontend"]["conditions"]["corner"]["enumerate"]]
    figure = iter(range(1, 100))

    def caption(name, parameter, text):
        return [f"![{text}]({name})", "", f"*Figure {next(figure)}. {text}. {provenance.line(parameter)}.*", ""]

    lines = [f"<!-- generated by make datasheet (millrace datasheet write) from CACE {provenance.run}; "
             f"do not edit -->", "", f"# {datasheet['name']} datasheet", "",
             f"{datasheet['description']}. Every figure below was simulated by CACE {provenance.version} on "
             f"the {provenance.source} netlist source with the {provenance.cells} cell netlists "
             f"({provenance.run}), with the testbenches of cace/templates and the measurement files of the "
             f"sign-off benches.", ""]

    # pins
    lines += ["## 1. Pins", "", "The block has the following pins.", ""]
    lines += _table(["Pin", "Direction", "Description"],
                    [[pin, entry.get("direction", ""), entry.get("description", "")]
                     for pin, entry in datasheet["pins"].items()])

    # corners
    lines += ["", "## 2. Corners", "", "The rows hold at the three corners of the specification below; "
              "the mismatch samples are taken at tt.", ""]
    lines += _table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
                    [[corner.name, corner.process, _number(corner.vdd), _number(corner.temp), corner.res,
                      corner.cap] for corner in corners if corner.name in names])

    # rows
    lines += ["", "## 3. Specification", "",
              "Each row is given with its limit, its worst value over the codes at each corner, and the worst, "
              "mean and standard deviation over 20 mismatch samples at tt. The verdict is CACE's, at the "
              "corners and then for the samples.", ""]
    lines += row_table(datasheet, runs, verdicts, misses, names)
    for row, reason in misses.items():
        if any(verdict.result == row and verdict.status != "Pass" for verdict in verdicts):
            lines += ["", f"- `{row}` is a listed miss: {reason}."]

    # gain law
    lines += ["", "## 4. Gain Law", "", "The transimpedance at 1 MHz and the -3 dB bandwidth of each code are "
              "given below without the mean photocurrent.", ""]
    lines += gain_law(runs["frontend"], names)
    lines.append("")
    plot_against_code(out / "zt_code.png", runs["frontend"], "zt_min_code", names, 1.0, "Transimpedance (dBOhm)",
                      provenance, "Transimpedance at 1 MHz against code", limit=66)
    lines += caption("zt_code.png", "frontend", "Transimpedance at 1 MHz against code at three corners")
    plot_against_code(out / "bw_code.png", runs["frontend"], "bandwidth", names, 1e-6, "Bandwidth (MHz)",
                      provenance, "-3 dB bandwidth against code", limit=200)
    lines += caption("bw_code.png", "frontend", "-3 dB bandwidth against code at three corners")

    # frequency response and noise
    spectra = runs["spectra"]
    plot_bode(out / "bode.png", spectra, provenance)
    plot_spectra(out / "noise_density.png", spectra, "noise_density", (0, 15), 1e12,
                 "Input noise density (pA/sqrt(Hz))", provenance, "Input-referred noise current density, tt",
                 kind="loglog")
    plot_spectra(out / "supply_rejection.png", spectra, "supply_gain_db", (0, 15), 1.0,
                 "Differential output per supply volt (dB)", provenance, "Supply to differential output, tt")
    lines += ["## 5. Frequency Response", "", "The transimpedance of every code at tt is plotted below in "
              "magnitude and phase. The phase starts at 180 deg, because the differential output falls for a "
              "current drawn out of inp.", ""]
    lines += caption("bode.png", "spectra", "Transimpedance against frequency for the 16 codes at tt")
    lines += ["## 6. Noise", "", "The input-referred noise current density at codes 0 and 15 is plotted "
              "below; the row integrates it from 1 kHz to 200 MHz.", ""]
    lines += caption("noise_density.png", "spectra", "Input noise current density at codes 0 and 15, tt")

    # step response
    step = runs["step"]
    plot_step(out / "step.png", step, provenance)
    lines += ["## 7. Step Response", "", "The overshoot of the differential output at tt, "
              "after a 1 uA photocurrent step at inp with a 10 ps edge, is taken against the mean output 8 to "
              "10 ns after the step. The output is still settling then, so its overshoot against the settled "
              "output is larger. The table gives it at codes 0 and 15.", ""]
    lines += _table(["Code", "Overshoot (%)"],
                    [[str(int(code)), _number(value, 3)] for code, value in
                     zip(values(step, "step_code"), values(step, "overshoot_pct"))])
    lines.append("")
    lines += caption("step.png", "step", "Differential output after a 1 uA photocurrent step at inp, tt")

    # supply
    lines += ["## 8. Supply", "", "The differential output per volt of supply ripple at codes 0 and 15 is "
              "plotted first, and the supply rejection is its negative. The supply current against temperature "
              "and supply follows.", ""]
    lines += caption("supply_rejection.png", "spectra", "Differential output per supply volt at codes 0 and 15, tt")
    supply = runs["supply"]
    current = "supply_current" if "supply_current" in supply[0].columns else "idd_a"
    plot_supply(out / "supply_current.png", supply, current, provenance)
    lines += caption("supply_current.png", "supply", "Supply current against temperature at three supplies, "
                     "typical process")

    # mismatch
    zt_samples = [values([run], "zt_min_code")[(values([run], "code") == 0) & (values([run], "mean") == 0)][0]
                  for run in runs["frontend_mc"]]
    dnl_samples = np.concatenate([values([run], "dac_dnl") for run in runs["dac_mc"]])
    plot_histogram(out / "mc_zt.png", zt_samples, "Transimpedance at code 0 (dBOhm)", provenance, "frontend_mc",
                   "Code 0 transimpedance over 20 samples, tt")
    plot_histogram(out / "mc_dnl.png", dnl_samples, "DNL (LSB)", provenance, "dac_mc",
                   "DNL of every code step over 20 samples, tt", limits=(-0.5, 0.5))
    lines += ["## 9. Mismatch", "", "The code 0 transimpedance and the DNL over the 20 mismatch samples at tt "
              "are given below.", ""]
    lines += _table(["Figure", "Mean", "Sigma", "Least", "Greatest"],
                    [["zt at code 0 (dBOhm)", *[f"{value:.3f}" for value in (
                        np.mean(zt_samples), np.std(zt_samples, ddof=1), np.min(zt_samples), np.max(zt_samples))]],
                     ["DNL of every step (LSB)", *[f"{value:.4f}" for value in (
                         np.mean(dnl_samples), np.std(dnl_samples, ddof=1), np.min(dnl_samples),
                         np.max(dnl_samples))]]])
    lines.append("")
    lines += caption("mc_zt.png", "frontend_mc", "Histogram of the code 0 transimpedance over 20 samples at tt")
    lines += caption("mc_dnl.png", "dac_mc", "Histogram of the DNL of every code step over 20 samples at tt")

    # extracted first stage
    stage = runs["stage1"]
    rows = []
    for code in (0, 15):
        cells = [str(code)]
        for kind in ("schematic", "extracted"):
            chosen = values(stage, "code", cells=kind) == code
            cells.append(_number(values(stage, "stage_gain_db", cells=kind)[chosen][0], 5))
            cells.append(_number(values(stage, "stage_gain_band_db", cells=kind)[chosen][0], 5))
            cells.append(_number(values(stage, "stage_current", cells=kind)[chosen][0] * 1e6, 4))
        rows.append(cells)
    lines += ["## 10. First Stage, Extracted", "", "The first stage's gain at 1 MHz and at 500 MHz and its "
              "supply current at tt are given with its schematic netlist and with its netlist extracted by "
              "signoff extract, in the settle wiring of the core.", ""]
    lines += _table(["Code", "Schematic: gain at 1 MHz (dB)", "at 500 MHz (dB)", "current (uA)",
                     "Extracted: gain at 1 MHz (dB)", "at 500 MHz (dB)", "current (uA)"], rows)

    # CACE's own table
    lines += ["", "## 11. CACE Summary", "", "CACE's own summary of the run follows as it wrote it. Its typical "
              "value is the median over every condition.", "", *summary, ""]
    (out / f"{datasheet['name']}.md").write_text("\n".join(lines) + "\n")


# =============================================================================
# Command
# =============================================================================

def find_run(folder=RUNS):
    """The one CACE run in folder, which make datasheet empties before each run."""
    found = sorted(Path(folder).glob("RUN_*"))
    if len(found) != 1:
        raise MillraceError(f"{spice.where(folder)} holds {len(found)} CACE runs, not one")
    return found[0]


def read_run(run, datasheet, scripts, laid_out=None):
    queued = [name for name in datasheet["parameters"] if (run / "parameters" / name).is_dir()]
    if not queued:
        raise MillraceError(f"{spice.where(run)} ran no parameter")
    defaults = datasheet.get("default_conditions", {})
    if laid_out is None:
        from .datasheet import laid_out_cells
        laid_out = laid_out_cells()
    runs = {}
    for name in queued:
        parameter = datasheet["parameters"][name]
        if simulator(parameter) is not None:
            runs[name] = read_parameter(run / "parameters" / name, parameter, defaults, scripts, laid_out)
    return queued, runs


def netlist_source(summary_path):
    match = re.search(r"\*\*netlist source\*\*:\s*(\w+)", Path(summary_path).read_text())
    if not match:
        raise MillraceError(f"{spice.where(summary_path)} names no netlist source")
    return match.group(1)


def run_command(short=False, datasheet_path=DATASHEET_FILE, runs_folder=RUNS, out=None,
                pending=PENDING_FILE, limits=None):
    """Read the CACE run, judge it against the listed misses and write the document or the short report."""
    from importlib.metadata import version
    from . import core
    datasheet_path = Path(datasheet_path)
    datasheet = load_datasheet(datasheet_path)
    root = (datasheet_path.parent / datasheet["paths"]["root"]).resolve()
    run = find_run(runs_folder)
    queued, runs = read_run(run, datasheet, root / datasheet["paths"]["scripts"])
    summary_path = run / "summary.md"
    verdicts = read_summary(summary_path, datasheet, queued)
    misses = listed_misses(pending)
    problems = judge(verdicts, misses, short)
    counted = sum(len(parameter_runs) for parameter_runs in runs.values())
    provenance = Provenance(run.name, netlist_source(summary_path), "schematic", version("cace"))

    if short:
        lines = [f"CACE short form, {provenance.run}: {counted} ngspice runs of {', '.join(queued)}"]
        lines += [f"  {verdict.parameter} {verdict.result}: {verdict.status}"
                  + (f" (listed as millrace:miss:{verdict.result})" if verdict.status != "Pass"
                     and verdict.result in misses else "")
                  for verdict in verdicts if verdict.parameter in queued]
        print("\n".join(lines))
    else:
        missing = [name for name, parameter in datasheet["parameters"].items()
                   if simulator(parameter) is not None and name not in runs]
        if missing:
            raise MillraceError(f"{spice.where(run)} did not run {', '.join(missing)}; the datasheet needs every "
                                f"simulated parameter")
        corners, _ = core.read_limits(limits or core.LIMITS_FILE)
        summary = [line for line in summary_path.read_text().splitlines() if line.startswith("|")]
        write(out or ROOT / "doc" / "datasheet", datasheet, runs, verdicts, misses, corners, summary, provenance)
        print(f"datasheet: {counted} ngspice runs of {len(runs)} parameters read from {provenance.run}; "
              f"wrote {spice.where(out or ROOT / 'doc' / 'datasheet')}")
    if problems:
        raise MillraceError("the datasheet misses rows that no millrace:miss: row lists:\n  " + "\n  ".join(problems))
