# -----------------------------------------------------------------------------
# core.py                        TIA model from table lookups
# -----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, MillraceError, dac, gmid, passives, tia
from . import sizes as sizes_file
from .lookup import Device

LIMITS_FILE = ROOT / "signoff" / "rx_frontend.limits.toml"
BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15
CODES       = sizes_file.CODES
CM_CODES    = (0, CODES - 1)              # least and greatest gain, as the settle bench

# 20 points a decade from 1 MHz up, 10 below, where only noise is read
FREQUENCY = np.concatenate((10 ** np.arange(3.0, 6.0, 0.1), 10 ** np.arange(6.0, 10.3001, 0.05)))

# fixed iteration counts of the operating point
OUTER_STEPS = 6
INNER_STEPS = 2
SETTLED     = 2e-3                         # V, output level change of the last pass

COMMON_VOLTAGE = 1.2                       # V, where the resistors are read

# Share of the tables' junction capacitance (one finger with drain and
# source areas) that a device drawn without areas still has, from its
# gate-edge sidewall. The schematics pass no areas, and these shares were
# read from ngspice at tt (note Least-Area Sizing of the TIA, section 1.3).
SCHEMATIC_JUNCTION = {"nfet_01v8": 0.32, "pfet_01v8": 0.38}


def _without(junction, device):
    """The part of the tables' junction capacitance to take out, for a share kept."""
    kept = junction[device] if isinstance(junction, dict) else junction
    return 1.0 - kept


# The output nfet of the DAC's mirror, which sinks idac out of the replica.
# The sizing keeps it fixed, and the tool stops where the sizes file's
# gain_dac.mirror differs.
SINK = {"w": 4.0, "l": 0.5, "nf": 2}


# =============================================================================
# Settings of the model
# =============================================================================

def _setting(section, key, path, table, low, high):
    value = section.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not low <= value <= high:
        raise MillraceError(f"{path}: {table}.{key} must be a number from {low:g} to {high:g}, got {value!r}")
    return float(value)


def read_model(section, path):
    """The [model] table of the sizing settings: junction share and the DAC reference's source-gate voltage."""
    unknown = sorted(set(section) - {"junction", "dac_reference_vsg"})
    if unknown:
        raise MillraceError(f"{path}: unknown key model.{unknown[0]}")
    return {"junction": _setting(section, "junction", path, "model", 0.0, 1.0),
            "dac_reference_vsg": _setting(section, "dac_reference_vsg", path, "model", 0.0, 2.0)}


def read_rules(section, path):
    """The [rules] table of the sizing settings: least gain step and the amplifiers' share window."""
    unknown = sorted(set(section) - {"least_step", "cmfb_share"})
    if unknown:
        raise MillraceError(f"{path}: unknown key rules.{unknown[0]}")
    share = section.get("cmfb_share")
    if not isinstance(share, list) or len(share) != 2 or any(
            isinstance(value, bool) or not isinstance(value, (int, float)) for value in share) \
            or not 0 <= share[0] < share[1] <= 1:
        raise MillraceError(f"{path}: rules.cmfb_share must be a rising pair of shares within 0 to 1, got {share!r}")
    least_step = _setting(section, "least_step", path, "rules", 0.0, 6.0)
    if least_step <= 0:
        raise MillraceError(f"{path}: rules.least_step must be above zero, got {least_step!r}")
    return {"least_step": least_step, "cmfb_share": (float(share[0]), float(share[1]))}


# =============================================================================
# Corners
# =============================================================================

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = {None: "typical", "high": "high", "low": "low"}


def read_limits(path=LIMITS_FILE):
    """Corners and rows of the limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MillraceError(f"{path}: limits file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise MillraceError(f"{path}: not valid TOML ({error})") from None
    return read_limits_text(data, path)


def read_limits_text(data, path, need_corners=True):
    """Corners and rows of a limits table already read from path."""
    corners = []
    for entry in data.get("corner", []):
        if not isinstance(entry, dict):
            raise MillraceError(f"{path}: a [[corner]] entry is not a table")
        name = entry.get("name")
        where = f"{path}: corner {name!r}"
        if not isinstance(name, str) or not name:
            raise MillraceError(f"{path}: a corner has no name")
        if entry.get("process") not in PROCESSES:
            raise MillraceError(f"{where}: process {entry.get('process')!r} is not one of {PROCESSES}")
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MillraceError(f"{where}: '{key}' must be a number, got {value!r}")
        for key in ("res", "cap"):
            if entry.get(key) not in PASSIVE_CORNERS:
                raise MillraceError(f"{where}: '{key}' must be 'high' or 'low' when given, got {entry.get(key)!r}")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              PASSIVE_CORNERS[entry.get("res")], PASSIVE_CORNERS[entry.get("cap")]))
    if need_corners and not corners:
        raise MillraceError(f"{path}: no [[corner]] entries")
    if len({corner.name for corner in corners}) != len(corners):
        raise MillraceError(f"{path}: a corner name is used twice")

    rows = {}
    for entry in data.get("spec", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise MillraceError(f"{path}: a [[spec]] entry has no name")
        name = entry["name"]
        if not isinstance(entry.get("figure"), str):
            raise MillraceError(f"{path}: row {name} has no figure")
        bounds = {}
        for key in ("min", "max"):
            if key in entry:
                value = entry[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise MillraceError(f"{path}: row {name}: '{key}' must be a number, got {value!r}")
                bounds[key] = float(value)
        if not bounds:
            raise MillraceError(f"{path}: row {name} has neither min nor max")
        named = entry.get("corners", [])
        if not isinstance(named, list) or not all(isinstance(corner, str) for corner in named):
            raise MillraceError(f"{path}: row {name}: 'corners' must be a list of corner names")
        rows[name] = {"figure": entry["figure"], "stretch": bool(entry.get("stretch", False)),
                      "corners": tuple(named), **bounds}
    if not rows:
        raise MillraceError(f"{path}: no [[spec]] rows")
    return corners, rows


# =============================================================================
# Tables of the corners
# =============================================================================

class Tables:
    """Device tables and passives of a list of corners, stacked for lookups."""

    def __init__(self, corners, folder=None):
        self.corners = list(corners)
        self.devices = {}
        self.index = {}
        for device in gmid.DEVICES:
            tables, index = [], []
            for corner in self.corners:
                table = gmid.corner(device, corner.process, corner.temp, folder=folder)
                if table not in tables:
                    tables.append(table)
                index.append(tables.index(table))
            self.devices[device] = Device(tables)
            self.index[device] = np.array(index)[:, None]
        self.passives = passives.load(folder)

        column = lambda values: np.array(values, float)[:, None]
        self.vdd = column([corner.vdd for corner in self.corners])
        self.temp = column([corner.temp for corner in self.corners])
        self.kt = BOLTZMANN * (self.temp + KELVIN)

    @property
    def nfet(self):
        return self.devices["nfet_01v8"]

    @property
    def pfet(self):
        return self.devices["pfet_01v8"]

    def resistance(self, w, l):
        """Resistance of res_high_po bodies at each corner, (corners, candidates).

        The kit's res_high_po has no voltage coefficient, so every resistor
        is read at one common voltage.
        """
        widths = np.unique(np.asarray(w, float))
        if widths.size != 1:
            raise MillraceError("candidates of one evaluation must share each resistor width")
        return np.stack([np.atleast_1d(self.passives.resistance(
            float(widths[0]), np.asarray(l, float), process=corner.process, res=corner.res, temp=corner.temp,
            v=COMMON_VOLTAGE)) for corner in self.corners])

    def capacitance(self, w, l):
        """Capacitance of cap_mim_m3_1 plates at each corner, (corners, candidates)."""
        return np.stack([np.atleast_1d(self.passives.capacitance(
            np.asarray(w, float), np.asarray(l, float), process=corner.process, cap=corner.cap, temp=corner.temp))
            for corner in self.corners])


# =============================================================================
# Designs
# =============================================================================

# (cell, device) the model reads, and whether it is a MOS device
DEVICES = (
    [(f"tia_stage{k}", part, part != "sense") for k in (1, 2, 3) for part in ("pair", "tail", "load", "sense")]
    + [("tia_cmfb", part, True) for part in ("pair", "tail", "diode")]
    + [("tia_bias", "reference", True), ("tia_bias", "sink", True), ("tia_bias", "resistor", False),
       ("tia_bias", "level", True), ("tia_bias", "pass", True), ("tia_bias", "compensation", False)]
    + [("tia_feedback", "resistor", False), ("tia_feedback", "leg", True), ("tia_feedback", "replica", True),
       ("tia_feedback", "capacitor", False)]
    + [("input_dummy_cap", "unit", False)]
)
LAW = ("i_bleed", "i_unit")


def design_from_sizes(sizes, law):
    """A design of one candidate, {'cell.device.key': array}, from a sizes dictionary."""
    design = {}
    for cell, part, mos in DEVICES:
        entry = sizes_file.device(sizes, cell, part)
        for key in ("w", "l", "nf") if mos else ("w", "l"):
            design[f"{cell}.{part}.{key}"] = np.array([float(entry[key])])
    for key in LAW:
        design[f"gain_code.{key}"] = np.array([float(law[key])])
    return design


def _get(design, cell, part):
    return {key: design[f"{cell}.{part}.{key}"] for key in ("w", "l", "nf") if f"{cell}.{part}.{key}" in design}


def idac(design, codes=range(CODES)):
    """DAC current of each code, (candidates, codes)."""
    codes = np.asarray(list(codes), float)
    return design["gain_code.i_bleed"][:, None] + (CODES - 1 - codes) * design["gain_code.i_unit"][:, None]


# =============================================================================
# Operating point
# =============================================================================

def _floor(current):
    """Currents of a candidate that starves a branch, kept above zero for the solves.

    Such a candidate fails its saturation margins, so the floor never
    reaches a result.
    """
    return np.maximum(current, 1e-12)


def operating_point(design, tables, conditions, reference_vsg):
    """DC operating point of the core at every corner, arrays of (corners, candidates)."""
    nfet, pfet = tables.nfet, tables.pfet
    n_index, p_index = tables.index["nfet_01v8"], tables.index["pfet_01v8"]
    vdd = tables.vdd
    count = len(next(iter(design.values())))
    shape = (len(tables.corners), count)
    full = lambda value: np.broadcast_to(np.asarray(value, float), shape).copy()
    op = {}

    # bias reference
    reference = _get(design, "tia_bias", "reference")
    ibias = conditions["ibias"]
    vgs_bias = nfet.vgs_for(full(ibias), w=reference["w"], l=reference["l"], nf=reference["nf"],
                            diode=True, table=n_index)
    op["vgs_bias"] = vgs_bias

    def mirror(entry, vds):
        return nfet.at(("ID",), w=entry["w"], l=entry["l"], nf=entry["nf"], vgs=vgs_bias,
                       vds=np.maximum(vds, 0.0), vsb=0.0, table=n_index)["ID"]

    # vref, the reference resistor from vdd with its mirror sink
    sink = _get(design, "tia_bias", "sink")
    resistor = _get(design, "tia_bias", "resistor")
    vref = vdd - ibias * tables.resistance(resistor["w"], resistor["l"])
    for _ in range(OUTER_STEPS):
        i_ref = mirror(sink, vref)
        r_ref = tables.resistance(resistor["w"], resistor["l"])
        vref = vdd - i_ref * r_ref
    op.update(vref=vref, i_vref=i_ref)

    # stages and their common-mode amplifiers
    cmfb_pair, cmfb_tail, cmfb_diode = (_get(design, "tia_cmfb", part) for part in ("pair", "tail", "diode"))
    level = _get(design, "tia_bias", "level")
    stages = [{"pair": _get(design, f"tia_stage{k}", "pair"), "tail": _get(design, f"tia_stage{k}", "tail"),
               "load": _get(design, f"tia_stage{k}", "load"), "sense": _get(design, f"tia_stage{k}", "sense")}
              for k in (1, 2, 3)]
    for stage in stages:
        stage.update(in_cm=vref.copy(), out_cm=vref.copy(), tail_v=full(0.3), vgs=None, vsg_load=None,
                     vgs1=None, vgs2=None, src=vref - 1.0)
    i_level = full(ibias)
    level_vin = vref - 0.6

    def gate(device, current, entry, vds, vsb, index, previous):
        """A full solve the first time, then Newton steps from the last value."""
        vds, vsb = np.clip(vds, 0.0, 2.0), np.clip(vsb, 0.0, 1.2)
        if previous is None:
            return device.vgs_for(_floor(current), w=entry["w"], l=entry["l"], nf=entry["nf"], vds=vds, vsb=vsb, table=index)
        return device.refine(previous, _floor(current), w=entry["w"], l=entry["l"], nf=entry["nf"], vds=vds, vsb=vsb,
                             table=index)

    for _ in range(OUTER_STEPS):
        for number, stage in enumerate(stages):
            pair, tail, load = stage["pair"], stage["tail"], stage["load"]
            for _ in range(INNER_STEPS):
                i_tail = mirror(tail, stage["tail_v"])
                stage["vgs"] = gate(nfet, i_tail / 2, pair, stage["out_cm"] - stage["tail_v"], stage["tail_v"],
                                    n_index, stage["vgs"])
                stage["tail_v"] = np.maximum(stage["in_cm"] - stage["vgs"], 0.0)
            stage["i_tail"] = i_tail

            # load current, and the level-shift current through the stage 3 sense resistors
            sense = stage["sense"]
            r_sense = tables.resistance(sense["w"], sense["l"])
            stage["r_sense"] = r_sense
            i_load = i_tail / 2 + (i_level / 2 if number == 2 else 0.0)
            stage["i_load"] = i_load
            stage["vsg_load"] = gate(pfet, i_load, load, vdd - stage["out_cm"], 0.0, p_index, stage["vsg_load"])
            vload = vdd - stage["vsg_load"]
            i_diode = pfet.at(("ID",), w=cmfb_diode["w"], l=cmfb_diode["l"], nf=cmfb_diode["nf"],
                              vgs=stage["vsg_load"], vds=stage["vsg_load"], vsb=0.0, table=p_index)["ID"]
            i_cmfb = mirror(cmfb_tail, stage["src"])
            i_other = np.maximum(i_cmfb - i_diode, 0.02 * i_cmfb)
            stage.update(vload=vload, i_diode=i_diode, i_cmfb=i_cmfb, i_other=i_other)
            for _ in range(INNER_STEPS):
                src = np.clip(stage["src"], 0.0, 1.2)
                stage["vgs2"] = gate(nfet, np.minimum(i_diode, 0.98 * i_cmfb), cmfb_pair, vload - src, src, n_index,
                                     stage["vgs2"])
                stage["src"] = vref - stage["vgs2"]
            src = np.clip(stage["src"], 0.0, 1.2)
            stage["vgs1"] = gate(nfet, i_other, cmfb_pair, vdd - src, src, n_index, stage["vgs1"])
            stage["cm"] = stage["src"] + stage["vgs1"]
            found = stage["cm"] + (i_level / 2 * r_sense if number == 2 else 0.0)

            # The load, amplifier and output level form a loop whose gain
            # approaches one at the cold corners, so plain substitution
            # converges slowly. Secant steps on found - out_cm close it.
            # A secant slope outside -5 to -0.05 comes from a step too small
            # to read, and a damped plain step replaces it.
            residual = found - stage["out_cm"]
            slope = np.full(residual.shape, -0.7)
            if "residual" in stage:
                change = residual - stage["residual"]
                usable = np.abs(change) > 1e-9
                secant = (stage["out_cm"] - stage["last"]) / np.where(usable, change, 1.0)
                slope = np.where(usable & (secant > -5.0) & (secant < -0.05), secant, slope)
            guess = stage["out_cm"] - slope * residual
            stage["last"], stage["residual"] = stage["out_cm"], residual
            stage["out_cm"] = np.clip(guess, 0.3, vdd - 0.05)
            if number < 2:
                stages[number + 1]["in_cm"] = stage["out_cm"]
        stages[0]["in_cm"] = stages[2]["out_cm"]

        # vcm follower, its level-shift sink drawing on cm3
        cm3 = stages[2]["cm"]
        i_level = mirror(sink, level_vin)
        vsg_level = pfet.vgs_for(_floor(i_level), w=level["w"], l=level["l"], nf=level["nf"], diode=True, table=p_index)
        level_vin = cm3 - vsg_level
    # copy of the bias current into the DAC's reference diode, whose drain
    # sits reference_vsg below vdd
    op["i_dac_ref"] = mirror(sink, vdd - reference_vsg)
    op["settled"] = np.max([np.abs(stage["residual"]) for stage in stages], axis=0)
    op["stages"] = stages
    op["i_level"] = i_level
    op["level_vin"] = level_vin
    return op


def follower(design, tables, op, currents):
    """vcm and the pass gate for DAC currents of shape (corners, candidates, codes)."""
    nfet, pfet = tables.nfet, tables.pfet
    n_index, p_index = tables.index["nfet_01v8"][..., None], tables.index["pfet_01v8"][..., None]
    vdd = tables.vdd[..., None]
    level, sink, pass_device = (_get(design, "tia_bias", part) for part in ("level", "sink", "pass"))
    expand = lambda entry: {key: value[:, None] for key, value in entry.items()}
    level, sink, pass_device = expand(level), expand(sink), expand(pass_device)
    cm3 = op["stages"][2]["cm"][..., None]
    vin = op["level_vin"][..., None]
    vgs_bias = op["vgs_bias"][..., None]

    vcm = np.broadcast_to(cm3, currents.shape).copy()
    x = vdd - 0.8 + 0 * vcm
    vsg_follow = vsg_pass = None
    for _ in range(OUTER_STEPS):
        i_follow = nfet.at(("ID",), w=sink["w"], l=sink["l"], nf=sink["nf"], vgs=vgs_bias,
                           vds=np.clip(x, 0.0, 2.0), vsb=0.0, table=n_index)["ID"]
        bias = dict(w=level["w"], l=level["l"], nf=level["nf"], vds=np.clip(vcm - x, 0.0, 2.0), vsb=0.0, table=p_index)
        vsg_follow = pfet.vgs_for(_floor(i_follow), **bias) if vsg_follow is None \
            else pfet.refine(vsg_follow, _floor(i_follow), **bias)
        vcm = vin + vsg_follow
        bias = dict(w=pass_device["w"], l=pass_device["l"], nf=pass_device["nf"], vds=np.clip(vdd - vcm, 0.0, 2.0),
                    vsb=0.0, table=p_index)
        vsg_pass = pfet.vgs_for(_floor(i_follow + currents), **bias) if vsg_pass is None \
            else pfet.refine(vsg_pass, _floor(i_follow + currents), **bias)
        x = vdd - vsg_pass
    return {"vcm": vcm, "x": x, "i_follow": i_follow, "i_pass": i_follow + currents}


def leg_point(design, tables, op, currents, photocurrent, junction=SCHEMATIC_JUNCTION):
    """Replica, vctrl and the leg of each code, with and without the mean photocurrent.

    currents and photocurrent are (corners, candidates, codes). The leg is
    returned as the nodal entries of the half circuit's feedback current,
    i = a v(out) - b v(in), the mean of the leg that carries the mean
    current (outn to inp) and the idle leg (outp to inn). gm and gds are
    the loaded leg's slopes and gds_idle the idle leg's.
    """
    pfet, nfet = tables.pfet, tables.nfet
    p_index = tables.index["pfet_01v8"][..., None, None]
    n_index = tables.index["nfet_01v8"][..., None]
    expand = lambda entry, extra: {key: value.reshape(value.shape + (1,) * extra) for key, value in entry.items()}
    replica = expand(_get(design, "tia_feedback", "replica"), 1)
    leg = expand(_get(design, "tia_feedback", "leg"), 2)
    resistor = _get(design, "tia_feedback", "resistor")
    out_cm = op["stages"][2]["out_cm"][..., None]

    found = follower(design, tables, op, currents)
    vsg_replica = pfet.vgs_for(currents, w=replica["w"], l=replica["l"], nf=replica["nf"], diode=True,
                               table=tables.index["pfet_01v8"][..., None], start=0.8)
    vctrl = found["vcm"] - vsg_replica
    r_poly = tables.resistance(resistor["w"], resistor["l"])[..., None]

    # the DAC's output nfet at each code
    vgs_sink = nfet.vgs_for(currents, **SINK, diode=True, table=n_index)
    vdsat = nfet.at(("VDSAT",), **SINK, vgs=vgs_sink, vds=np.clip(vctrl, 0.0, 2.0), vsb=0.0, table=n_index)["VDSAT"]

    # Leg drop under the mean photocurrent, from Newton steps on the leg
    # current. The pfet is read from the triode block with its source at the
    # input end, where its well is, so VSB is zero and VDS is the negative
    # drop. The current flows from outn into inp.
    ipd = photocurrent[..., None] * np.array([0.0, 1.0])
    vctrl2, out2 = vctrl[..., None], out_cm[..., None]
    geometry = dict(w=leg["w"], l=leg["l"], nf=leg["nf"], vsb=0.0, table=p_index)
    conductance = 1 / r_poly[..., None]
    drop = ipd / conductance * 0.5
    for _ in range(INNER_STEPS + 3):
        current, gm, gds = pfet.triode_current(vgs=np.clip(out2 - drop / 2 - vctrl2, 0.0, 2.0),
                                               vds=np.clip(-drop, -0.2, 0.0), **geometry)
        error = drop * conductance - current - ipd
        drop = np.clip(drop - error / (conductance + gm / 2 + gds), 0.0, 0.2)
    current, gm, gds = pfet.triode_current(vgs=np.clip(out2 - drop / 2 - vctrl2, 0.0, 2.0),
                                           vds=np.clip(-drop, -0.2, 0.0), **geometry)

    # idle leg, zero drop at the same VSG
    idle = pfet.triode_current(vgs=np.clip(out2 - drop / 2 - vctrl2, 0.0, 2.0), vds=0.0 * drop, **geometry)[2]

    caps = pfet.at(("CGG", "CGD", "CJD"), w=leg["w"], l=leg["l"], nf=leg["nf"],
                   vgs=np.clip(out2 - vctrl2, 0.0, 2.0), vds=0.0, vsb=0.0, table=p_index)

    # Noise of the DAC's nfet mirror (diode and output) and of
    # the replica moves vctrl. Only the leg that carries the mean current
    # has a gate transconductance, so only that leg turns it into a
    # differential noise current.
    noise_bias = dict(vds=nfet.grid.noise_vds, vsb=nfet.grid.noise_vsb)
    terms = []
    for device, geometry, index, count in ((nfet, SINK, n_index, 2.0),
                                           (pfet, {key: replica[key] for key in ("w", "l", "nf")},
                                            tables.index["pfet_01v8"][..., None], 1.0)):
        vgs_noise = device.vgs_for(currents, **geometry, **noise_bias, table=index)
        gm_noise = device.at(("GM",), vgs=vgs_noise, **geometry, **noise_bias, table=index)["GM"]
        thermal, flicker, exponent = device.noise_terms(vgs=vgs_noise, **geometry, table=index)
        terms.append((count * gm_noise ** 2 * thermal, count * gm_noise ** 2 * flicker, exponent))
    replica_diode = pfet.at(("GM", "GDS"), w=replica["w"], l=replica["l"], nf=replica["nf"], vgs=vsg_replica,
                            vds=vsg_replica, vsb=0.0, table=tables.index["pfet_01v8"][..., None])
    transfer = (gm[..., :] / (replica_diode["GM"] + replica_diode["GDS"])[..., None]) ** 2
    gate_noise = [tuple(np.broadcast_to(value[..., None], transfer.shape) * (transfer if k < 2 else 1)
                        for k, value in enumerate(term)) for term in terms]

    # Two-port of the half circuit, the mean of the two legs (note Least-Area
    # Sizing of the TIA, section 1.2). gm is negative at a negative VDS, so
    # the loaded leg's inp entry gds + gm lies below its outn entry gds.
    a = conductance + (gds + idle) / 2
    b = a + gm / 2
    return {"vcm": found["vcm"], "x": found["x"], "i_pass": found["i_pass"], "vctrl": vctrl, "vsg_replica": vsg_replica,
            "sink_margin": vctrl - vdsat, "r_poly": np.broadcast_to(r_poly[..., None], a.shape), "drop": drop,
            "a": a, "b": b, "gm": gm, "gds": gds, "gds_idle": idle,
            "g_channel": (gds + 3 * idle) / 4, "gate_noise": gate_noise,
            "c_gate_in": caps["CGG"] - caps["CGD"],
            "c_gate_out": caps["CGD"],
            "c_junction": caps["CJD"] * (1.0 - _without(junction, "pfet_01v8"))}


# =============================================================================
# Small-signal parameters
# =============================================================================

def small_signal(design, tables, op, junction=SCHEMATIC_JUNCTION):
    """Conductances, capacitances and noise of every stage, (corners, candidates)."""
    nfet, pfet = tables.nfet, tables.pfet
    n_index, p_index = tables.index["nfet_01v8"], tables.index["pfet_01v8"]
    vdd = tables.vdd
    result = []
    for stage in op["stages"]:
        pair, load = stage["pair"], stage["load"]
        vds = np.clip(stage["out_cm"] - stage["tail_v"], 0.0, 2.0)
        vsb = np.clip(stage["tail_v"], 0.0, 1.2)
        n = nfet.at(("GM", "GDS", "GMB", "CGG", "CGD", "CGS", "CDD", "CJD", "CSS", "VDSAT"), w=pair["w"],
                    l=pair["l"], nf=pair["nf"], vgs=stage["vgs"], vds=vds, vsb=vsb, table=n_index)
        vsd = np.clip(vdd - stage["out_cm"], 0.0, 2.0)
        p = pfet.at(("GM", "GDS", "CGG", "CGD", "CDD", "CJD", "VDSAT"), w=load["w"], l=load["l"], nf=load["nf"],
                    vgs=stage["vsg_load"], vds=vsd, vsb=0.0, table=p_index)

        # noise at the bias of the noise grid, at the device's own current
        i_pair = stage["i_tail"] / 2
        noise = {}
        for name, device, entry, current, index in (("pair", nfet, pair, i_pair, n_index),
                                                    ("load", pfet, load, stage["i_load"], p_index)):
            vgs = device.vgs_for(_floor(current), w=entry["w"], l=entry["l"], nf=entry["nf"],
                                 vds=tables.nfet.grid.noise_vds, vsb=tables.nfet.grid.noise_vsb,
                                 table=index, start=0.9)
            gm = device.at(("GM",), w=entry["w"], l=entry["l"], nf=entry["nf"], vgs=vgs,
                           vds=tables.nfet.grid.noise_vds, vsb=tables.nfet.grid.noise_vsb, table=index)["GM"]
            thermal, flicker, exponent = device.noise_terms(w=entry["w"], l=entry["l"], nf=entry["nf"], vgs=vgs,
                                                            table=index)
            noise[name] = (gm ** 2 * thermal, gm ** 2 * flicker, exponent)

        without_n, without_p = _without(junction, "nfet_01v8"), _without(junction, "pfet_01v8")
        result.append({
            "gm": n["GM"], "gds": n["GDS"], "gmb": n["GMB"], "cgd": n["CGD"],
            "c_gate": n["CGG"] - n["CGD"], "cgs": n["CGS"],
            "c_drain": n["CDD"] - n["CGD"] - without_n * n["CJD"],
            "gds_load": p["GDS"], "gm_load": p["GM"], "cgd_load": p["CGD"], "cgg_load": p["CGG"],
            "c_load": p["CDD"] - without_p * p["CJD"],
            "g_out": n["GDS"] + p["GDS"] + 1 / stage["r_sense"], "r_sense": stage["r_sense"],
            "noise_pair": noise["pair"], "noise_load": noise["load"],
            "sat_pair": vds - n["VDSAT"], "sat_load": vsd - p["VDSAT"]})
    return result


# =============================================================================
# Linear solves
# =============================================================================

def solve(matrix, vector):
    """Solve a small nodal system given as nested lists of arrays (None for zero).

    Gaussian elimination without pivoting, in the node order given. Every
    diagonal entry holds a conductance or capacitance to ground, so no pivot
    is zero on the frequency grid.
    """
    size = len(matrix)
    a = [list(row) for row in matrix]
    b = list(vector)
    for k in range(size):
        pivot = a[k][k]
        for i in range(k + 1, size):
            if a[i][k] is None:
                continue
            factor = a[i][k] / pivot
            for j in range(k + 1, size):
                if a[k][j] is not None:
                    a[i][j] = -factor * a[k][j] if a[i][j] is None else a[i][j] - factor * a[k][j]
            if b[k] is not None:
                b[i] = -factor * b[k] if b[i] is None else b[i] - factor * b[k]
            a[i][k] = None
    x = [None] * size
    for i in reversed(range(size)):
        total = b[i] if b[i] is not None else 0.0
        for j in range(i + 1, size):
            if a[i][j] is not None:
                total = total - a[i][j] * x[j]
        x[i] = total / a[i][i]
    return x


def transpose(matrix):
    return [list(column) for column in zip(*matrix)]


# =============================================================================
# Differential half circuit
# =============================================================================

def _network(stages, leg, capacitor, conditions, f):
    """Nodal matrix of the differential half circuit: inp, o1, o2, out.

    Stage values are (corners, candidates), leg values (corners,
    candidates, codes, cases); every entry gains the frequency axis last.
    """
    s = 2j * np.pi * f
    expand = lambda value: (tuple(expand(part) for part in value) if isinstance(value, tuple)
                            else np.asarray(value)[..., None, None, None])
    st = [{key: expand(value) for key, value in stage.items()} for stage in stages]
    lg = {key: value[..., None] for key, value in leg.items() if key != "gate_noise"}
    if "gate_noise" in leg:
        lg["gate_noise"] = [tuple(part[..., None] for part in term) for term in leg["gate_noise"]]
    cf = capacitor[..., None, None, None] + lg["c_junction"]

    c = [None,
         st[0]["c_drain"] + st[0]["c_load"] + st[1]["c_gate"],
         st[1]["c_drain"] + st[1]["c_load"] + st[2]["c_gate"],
         st[2]["c_drain"] + st[2]["c_load"] + conditions["cload"] + lg["c_gate_out"]]
    cgd = [stage["cgd"] for stage in st]
    # the input node splits into its feedback side and the first gate
    feedback_side = s * (conditions["cpd"] + lg["c_gate_in"]) + lg["b"] + s * cf
    gate_side = s * (st[0]["c_gate"] + cgd[0])
    y = [[feedback_side + gate_side, -s * cgd[0], None, -lg["a"] - s * cf],
         [st[0]["gm"] - s * cgd[0], st[0]["g_out"] + s * (c[1] + cgd[0] + cgd[1]), -s * cgd[1], None],
         [None, st[1]["gm"] - s * cgd[1], st[1]["g_out"] + s * (c[2] + cgd[1] + cgd[2]), -s * cgd[2]],
         [-lg["b"] - s * cf, None, st[2]["gm"] - s * cgd[2], st[2]["g_out"] + s * (c[3] + cgd[2]) + lg["a"] + s * cf]]
    return y, st, lg, feedback_side


def closed_loop(stages, leg, capacitor, conditions, f, kt, loop=True, noise=True):
    """Transimpedance, loop gain and output noise density of the half circuit."""
    y, st, lg, feedback_side = _network(stages, leg, capacitor, conditions, f)
    one = np.ones(np.broadcast_shapes(*(np.shape(entry) for row in y for entry in row if entry is not None)))
    h = solve(transpose(y), [None, None, None, one])
    result = {"zt": h[0]}
    if loop:
        # The loop bench breaks the input between the feedback side (x) and
        # the first gate (y) with a double-injection probe. Both injections
        # are solved with x at y plus the probe voltage, and the loop gain
        # follows as in its measure file.
        runs = []
        for probe, injected in ((1.0, 0.0), (0.0, 1.0)):
            v = solve(y, [(injected - feedback_side * probe) * one, None, None, -y[3][0] * probe * one])
            v_x = v[0] + probe
            runs.append((v_x, injected - (feedback_side * v_x + y[0][3] * v[3])))
        (v1, i1), (v2, i2) = runs
        k = 2 * (i1 * v2 - v1 * i2) + v1 + i2
        result["loop"] = k / (1 - k)
    if noise:
        kt = kt[..., None, None, None]
        power = 0.0
        for k, stage in enumerate(st):
            source = 4 * kt / stage["r_sense"]
            for thermal, flicker, exponent in (stage["noise_pair"], stage["noise_load"]):
                source = source + thermal + flicker / f ** exponent
            power = power + np.abs(h[k + 1]) ** 2 * source
        # both legs' thermal noise, and the vctrl noise of the one leg
        leg_source = 4 * kt * (1 / lg["r_poly"] + lg["g_channel"])
        for thermal, flicker, exponent in lg["gate_noise"]:
            leg_source = leg_source + (thermal + flicker / f ** exponent) / 2
        power = power + np.abs(h[0] - h[3]) ** 2 * leg_source
        result["noise_power"] = 2 * power
    return result



# =============================================================================
# Common-mode loops
# =============================================================================

def cm_loops(design, tables, op, stages, leg, capacitor, conditions, f, junction=SCHEMATIC_JUNCTION):
    """Loop gain of each stage's common-mode loop, opened at the load gates.

    Nodes: load gate line, output common mode, sensed common mode, the
    amplifier's source node and, for the last stage, the core input common
    mode behind the feedback legs. leg is taken at one code without the
    mean photocurrent, (corners, candidates).
    """
    nfet, pfet = tables.nfet, tables.pfet
    n_index, p_index = tables.index["nfet_01v8"], tables.index["pfet_01v8"]
    vdd = tables.vdd
    pair, tail, diode = (_get(design, "tia_cmfb", part) for part in ("pair", "tail", "diode"))
    level = _get(design, "tia_bias", "level")
    without_n, without_p = _without(junction, "nfet_01v8"), _without(junction, "pfet_01v8")
    s = 2j * np.pi * f
    column = lambda value: np.asarray(value)[..., None]
    loops = []
    for number, (stage, small) in enumerate(zip(op["stages"], stages)):
        src = np.clip(stage["src"], 0.0, 1.2)
        m1 = nfet.at(("GM", "GMB", "GDS", "CGG", "CGS", "CSS", "CJS"), **pair, vgs=stage["vgs1"],
                     vds=np.clip(vdd - src, 0.0, 2.0), vsb=src, table=n_index)
        m2 = nfet.at(("GM", "GMB", "GDS", "CSS", "CDD", "CJS", "CJD"), **pair, vgs=stage["vgs2"],
                     vds=np.clip(stage["vload"] - src, 0.0, 2.0), vsb=src, table=n_index)
        m3 = nfet.at(("GDS", "CDD", "CJD"), **tail, vgs=op["vgs_bias"], vds=src, vsb=0.0, table=n_index)
        m4 = pfet.at(("GM", "GDS", "CGG", "CDD", "CGD", "CJD"), **diode, vgs=stage["vsg_load"],
                     vds=stage["vsg_load"], vsb=0.0, table=p_index)
        stage_tail = stage["tail"]
        t = nfet.at(("GDS",), **stage_tail, vgs=op["vgs_bias"], vds=stage["tail_v"], vsb=0.0, table=n_index)

        g_pair = small["gds"] * t["GDS"] / (t["GDS"] + 2 * (small["gm"] + small["gmb"] + small["gds"]))
        if number < 2:
            following = stages[number + 1]
            c_next = following["c_gate"] + following["cgd"]
        else:
            c_next = conditions["cload"] + leg["c_gate_out"]
        c_a = m4["CGG"] + m4["CDD"] - 2 * m4["CGD"] - without_p * m4["CJD"] + m2["CDD"] - without_n * m2["CJD"]
        c_gates = 2 * (small["cgg_load"] - small["cgd_load"])
        c_b = 2 * (small["c_load"] - small["cgd_load"] + small["c_drain"] + small["cgd"] + c_next)
        c_c = m1["CGG"] - m1["CGS"]
        if number == 2:
            # the vcm follower's level-shift diode hangs on cm3 through its
            # own 1/gm, with the gates of vin behind it
            vsg = np.clip(stage["cm"] - op["level_vin"], 0.0, 2.0)
            diode = pfet.at(("GM", "CGG", "CDD"), **level, vgs=vsg, vds=vsg, vsb=0.0, table=p_index)
            follower_gate = pfet.at(("CGG",), **level, vgs=vsg, vds=np.clip(vsg, 0.0, 2.0), vsb=0.0,
                                    table=p_index)["CGG"]
            c_vin = diode["CGG"] + diode["CDD"] + follower_gate
            level_gm = diode["GM"]
        else:
            c_vin, level_gm = 0.0 * c_c, 1.0 + 0.0 * c_c
        c_s = (m1["CSS"] - without_n * m1["CJS"] - m1["CGS"] + m2["CSS"] - without_n * m2["CJS"]
               + m3["CDD"] - without_n * m3["CJD"])

        g_sense = 2 / small["r_sense"]
        g_leg = 2 * leg["b"] if number == 2 else 0 * leg["b"]
        g_leg_out = 2 * leg["a"] if number == 2 else 0 * leg["a"]
        c_in = 2 * (conditions["cpd"] + stages[0]["c_gate"] + leg["c_gate_in"]) if number == 2 else 1.0 + 0 * leg["b"]
        cf = 2 * capacitor if number == 2 else 0 * capacitor
        e = {key: column(value) for key, value in dict(
            gm1=m1["GM"], gmb1=m1["GMB"], gds1=m1["GDS"], gm2=m2["GM"], gmb2=m2["GMB"], gds2=m2["GDS"],
            gds3=m3["GDS"], gm4=m4["GM"], gds4=m4["GDS"], gm_load=2 * small["gm_load"],
            gds_load=2 * small["gds_load"], cgd_load=2 * small["cgd_load"], g_pair=2 * g_pair,
            c_a=c_a, c_gates=c_gates, c_b=c_b, c_vin=c_vin, level_gm=level_gm, c_c=c_c, c_s=c_s, cgs1=m1["CGS"], g_sense=g_sense, g_leg=g_leg, c_in=c_in,
            g_leg_out=g_leg_out, cf=cf).items()}
        # The settle bench breaks the load gate line with a double-injection
        # probe, the amplifier's diode and M2 drain (x) on one side and the
        # load gates (y) on the other. Both injections are solved with x
        # tied to y plus the probe voltage, and the loop gain follows from
        # them as in its measure file.
        # the legs' entries at the output and the input side
        y_leg_out = e["g_leg_out"] + s * e["cf"]
        y_leg = e["g_leg"] + s * e["cf"]
        y_level = s * e["c_vin"] * e["level_gm"] / (e["level_gm"] + s * e["c_vin"])
        x_self = e["gds2"] + e["gm4"] + e["gds4"] + s * e["c_a"]
        x_s = -(e["gm2"] + e["gmb2"] + e["gds2"])
        y_self = s * (e["c_gates"] + e["cgd_load"])
        matrix = [[x_self + y_self, -s * e["cgd_load"], None, x_s, None],
                  [e["gm_load"] - s * e["cgd_load"],
                   e["gds_load"] + e["g_pair"] + e["g_sense"] + s * (e["c_b"] + e["cgd_load"]) + y_leg_out,
                   -e["g_sense"], None, -y_leg],
                  [None, -e["g_sense"], e["g_sense"] + s * (e["c_c"] + e["cgs1"]) + y_level, -s * e["cgs1"], None],
                  [-e["gds2"], None, -e["gm1"] - s * e["cgs1"],
                   e["gm1"] + e["gmb1"] + e["gds1"] + e["gm2"] + e["gmb2"] + e["gds2"] + e["gds3"]
                   + s * (e["c_s"] + e["cgs1"]), None],
                  [None, -y_leg_out, None, None, s * e["c_in"] + y_leg + (0 if number == 2 else 1.0)]]
        one = np.ones(np.broadcast_shapes(*(np.shape(entry) for row in matrix for entry in row if entry is not None)))
        runs = []
        for probe, injected in ((1.0, 0.0), (0.0, 1.0)):
            # x = y + probe, so x's own terms at the probe voltage move to the right side
            v = solve(matrix, [(injected - x_self * probe) * one, None, None, e["gds2"] * probe * one, None])
            v_x = v[0] + probe
            current = injected - (x_self * v_x + x_s * v[3])
            runs.append((v_x, current))
        (v1, i1), (v2, i2) = runs
        k = 2 * (i1 * v2 - v1 * i2) + v1 + i2
        loops.append(k / (1 - k))
    return loops


# =============================================================================
# Evaluation
# =============================================================================

def evaluate(design, tables, conditions, settings, codes=range(CODES), step_codes=range(CODES), cm_codes=CM_CODES,
             f=FREQUENCY):
    """Every figure of the model at every corner, arrays led by (corners, candidates).

    Code figures are (corners, candidates, codes, cases), where the cases
    are no mean photocurrent and the code's greatest. settings holds the
    [model] and [rules] tables of the sizing settings. A candidate that
    starves a branch gives NaN or infinite figures, which the constraints
    count as misses, so numpy's warnings about them are silenced.
    """
    codes, step_codes, cm_codes = (tuple(int(code) for code in group) for group in (codes, step_codes, cm_codes))
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        return _evaluate(design, tables, conditions, settings, codes, step_codes, cm_codes, f)


def _evaluate(design, tables, conditions, settings, codes, step_codes, cm_codes, f):
    junction = settings["model"]["junction"]
    op = operating_point(design, tables, conditions, settings["model"]["dac_reference_vsg"])
    stages = small_signal(design, tables, op, junction)
    count = len(next(iter(design.values())))
    shape = (len(tables.corners), count)
    every_code = sorted(set(codes) | set(step_codes) | set(cm_codes) | {0, CODES - 1})
    currents = np.broadcast_to(idac(design, every_code)[None], shape + (len(every_code),))
    photocurrent = np.broadcast_to(np.asarray(conditions["ipd_max"], float)[every_code], currents.shape)
    leg = leg_point(design, tables, op, currents, photocurrent, junction)
    capacitor_entry = _get(design, "tia_feedback", "capacitor")
    capacitor = tables.capacitance(capacitor_entry["w"], capacitor_entry["l"])
    leg4 = {key: value for key, value in leg.items() if key == "gate_noise" or np.ndim(value) == 4}
    chosen = [every_code.index(code) for code in codes]
    zt_codes = sorted(set(step_codes) | {0, CODES - 1})
    stepped = [every_code.index(code) for code in zt_codes]

    # transimpedance at the reference frequency of the step codes and of
    # codes 0 and 15, which bound the gain range
    reference = np.array([conditions["f_zt"] / 1.0001, conditions["f_zt"] * 1.0001])
    at_steps = {key: _codes(value, stepped) for key, value in leg4.items()}
    every = closed_loop(stages, at_steps, capacitor, conditions, reference, tables.kt, loop=False, noise=False)
    zt_every = 20 * np.log10(np.abs(every["zt"]).mean(axis=-1))
    step_pairs = [zt_codes.index(code) for code in step_codes if code + 1 in step_codes]
    least, top = zt_every[:, :, zt_codes.index(0)], zt_every[:, :, zt_codes.index(CODES - 1)]

    # whole response at the chosen codes
    picked = {key: _codes(value, chosen) for key, value in leg4.items()}
    response = closed_loop(stages, picked, capacitor, conditions, f, tables.kt)
    zt = tia.magnitudes(f, response["zt"], conditions["f_zt"])
    noise_power = response["noise_power"] / zt[..., None] ** 2
    figures = {
        "zt_dbohm":  20 * np.log10(zt),
        "bw_mhz":    tia.bandwidths(f, response["zt"], conditions["f_zt"]) / 1e6,
        "pm_deg":    tia.phase_margins(f, response["loop"]),
        "noise_ua":  tia.noise_rms(f, noise_power, (conditions["f_low"], conditions["f_high"])) * 1e6,
        "zt_every_dbohm": zt_every,
        "gain_step_db": np.diff(zt_every, axis=2)[:, :, step_pairs],
        "zt_top_dbohm": top,
        "zt_range_db": top - least,
    }

    # Supply current, every code without the mean photocurrent. The DAC
    # draws its reference and all 15 units and the bleed at every code.
    i_dac = dac.supply_current({"i_bleed": design["gain_code.i_bleed"], "i_unit": design["gain_code.i_unit"]},
                               op["i_dac_ref"])
    idd = (conditions["ibias"] + op["i_vref"] + op["i_level"] + i_dac
           + sum(stage["i_tail"] + stage["i_cmfb"] for stage in op["stages"]))
    figures["idd_ma"] = (idd[..., None] + leg["i_pass"][:, :, chosen]) * 1e3
    figures["vctrl_margin_v"] = leg["sink_margin"][:, :, every_code.index(0)]

    # common-mode loops of each stage, (corners, candidates, codes, stages)
    cm_margins = []
    for code in cm_codes:
        at_code = {key: value[:, :, every_code.index(code), 0] for key, value in leg4.items() if key != "gate_noise"}
        loops = cm_loops(design, tables, op, stages, at_code, capacitor, conditions, f, junction)
        cm_margins.append(np.stack([tia.phase_margins(f, loop) for loop in loops], axis=-1))
    figures["cm_pm_deg"] = np.stack(cm_margins, axis=2)
    figures["codes"] = {"response": codes, "steps": step_codes, "zt": tuple(zt_codes), "cm": cm_codes}

    # saturation and the common-mode window
    figures["dc"] = dc_margins(design, tables, op, stages, leg, settings["rules"]["cmfb_share"])
    figures["op"] = op
    figures["leg"] = leg
    figures["stages"] = stages
    return figures


def _codes(value, picked):
    if isinstance(value, list):
        return [tuple(part[:, :, picked] for part in term) for term in value]
    return value[:, :, picked]


def dc_margins(design, tables, op, stages, leg, share_window):
    """Drain-source voltage less saturation voltage of every saturated device, (corners, candidates)."""
    nfet, pfet = tables.nfet, tables.pfet
    n_index, p_index = tables.index["nfet_01v8"], tables.index["pfet_01v8"]
    vdd = tables.vdd
    pair, tail = _get(design, "tia_cmfb", "pair"), _get(design, "tia_cmfb", "tail")
    margins = {}
    for number, (stage, small) in enumerate(zip(op["stages"], stages)):
        k = number + 1
        t = nfet.at(("VDSAT",), **stage["tail"], vgs=op["vgs_bias"], vds=stage["tail_v"], vsb=0.0, table=n_index)
        src = np.clip(stage["src"], 0.0, 1.2)
        m2 = nfet.at(("VDSAT",), **pair, vgs=stage["vgs2"], vds=np.clip(stage["vload"] - src, 0.0, 2.0), vsb=src,
                     table=n_index)
        m3 = nfet.at(("VDSAT",), **tail, vgs=op["vgs_bias"], vds=src, vsb=0.0, table=n_index)
        margins[f"stage{k}_tail"] = stage["tail_v"] - t["VDSAT"]
        margins[f"stage{k}_pair"] = small["sat_pair"]
        margins[f"stage{k}_load"] = small["sat_load"]
        margins[f"cmfb{k}_pair"] = stage["vload"] - stage["src"] - m2["VDSAT"]
        margins[f"cmfb{k}_tail"] = stage["src"] - m3["VDSAT"]
        # share of the amplifier's tail that the diode side takes
        share = stage["i_diode"] / stage["i_cmfb"]
        margins[f"cmfb{k}_share"] = np.minimum(share - share_window[0], share_window[1] - share)
    sink = _get(design, "tia_bias", "sink")
    for name, vds in (("vref_sink", op["vref"]), ("level_sink", op["level_vin"])):
        found = nfet.at(("VDSAT",), **sink, vgs=op["vgs_bias"], vds=np.clip(vds, 0.0, 2.0), vsb=0.0, table=n_index)
        margins[f"bias_{name}"] = vds - found["VDSAT"]
    # an operating point left unsettled after its fixed passes fails
    margins["operating_point"] = np.where(op["settled"] < SETTLED, 1.0, -1.0)
    x = leg["x"]
    found = nfet.at(("VDSAT",), **{key: value[:, None] for key, value in sink.items()},
                    vgs=op["vgs_bias"][..., None], vds=np.clip(x, 0.0, 2.0), vsb=0.0, table=n_index[..., None])
    margins["bias_follower_sink"] = (x - found["VDSAT"]).min(axis=-1)
    return margins
