# -----------------------------------------------------------------------------
# sizing.py                      Core sizing steps from the tables and equations
# -----------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from millrace import ROOT, gmid, tia
from millrace.bench import load_conditions

from compare import CODES, CPD, figures, resistors, scalars, study

BANDWIDTH  = 200e6
MARGIN     = 45.0
CLOAD      = load_conditions()["cload"]

# corner: process, temperature
CORNERS = {
    "tt":         ("tt", 27),
    "ss_hot":     ("ss", 85),
    "ff_cold":    ("ff", -40),
    "ss_cold":    ("ss", -40),
    "ff_hot":     ("ff", 85),
    "ss_rc_low":  ("ss", 85),
    "ff_rc_high": ("ff", -40),
    "sf":         ("sf", 27),
    "fs":         ("fs", 27),
}


# =============================================================================
# Table helpers
# =============================================================================

def table(name, corner):
    process, temp = CORNERS[corner]
    return gmid.corner(name, process, temp)


def device(sizes, cell, part):
    entry = sizes[cell][part]
    return {"L": entry["l"], "W": entry["w"], "NF": entry["nf"]}


def vgs_for(device_table, current, *, diode=False, VDS=None, **geometry):
    """Gate voltage at which the device carries a current, at VDS or diode-connected."""
    def error(vgs):
        return device_table.lookup("ID", VGS=vgs, VDS=vgs if diode else VDS, **geometry) - current
    return brentq(error, 0.2, 1.95, xtol=1e-6)


def at_bias(device_table, names, *, VGS, VDS, VSB, **geometry):
    return {name: device_table.lookup(name, VGS=VGS, VDS=VDS, VSB=VSB, **geometry) for name in names}


# =============================================================================
# Stages
# =============================================================================

def stage_model(sizes, corner, folder, code=0):
    """Gain, output conductance and capacitance of each stage from the tables at the study's bias."""
    nfet = table("nfet_01v8", corner)
    pfet = table("pfet_01v8", corner)
    pair = device(sizes, "tia_stage1", "pair")
    load = device(sizes, "tia_stage1", "load")

    sense = resistors(folder, code)["sense"]
    stages = []
    for index in (1, 2, 3):
        op = scalars(folder / f"stage{index}_{code}.txt")
        current = op["pair_id"]
        vsb = op["stage_tail"]
        vds_pair = op["pair_vds"]
        vds_load = abs(op["load_vds"])

        vgs_pair = vgs_for(nfet, current, VDS=vds_pair, VSB=vsb, **pair)
        n = at_bias(nfet, ("GM", "GDS", "CDD", "CGG", "CGD"), VGS=vgs_pair, VDS=vds_pair, VSB=vsb, **pair)
        vgs_load = vgs_for(pfet, current, VDS=vds_load, VSB=0, **load)
        p = at_bias(pfet, ("GDS", "CDD"), VGS=vgs_load, VDS=vds_load, VSB=0, **load)

        conductance = n["GDS"] + p["GDS"] + 1 / sense
        stages.append({"current": current, "vgs": vgs_pair, "gm": n["GM"], "gm_id": n["GM"] / current,
                       "gds_pair": n["GDS"], "gds_load": p["GDS"], "sense_r": sense,
                       "conductance": conductance, "gain": n["GM"] / conductance,
                       "cdd": n["CDD"] + p["CDD"], "cgg": n["CGG"], "cgd": n["CGD"],
                       "sim_gm": op["pair_gm"]})

    # each output carries the next gate with its Miller part, the last the load
    for index, stage in enumerate(stages[:-1]):
        following = stages[index + 1]
        stage["c_out"] = stage["cdd"] + following["cgg"] + following["gain"] * following["cgd"]
    stages[-1]["c_out"] = stages[-1]["cdd"] + CLOAD
    return stages


def leg_model(sizes, corner, folder, code):
    """Leg resistance from the replica's table VSG and the leg pfet's triode conductance, with the feedback capacitor."""
    pfet = table("pfet_01v8", corner)
    law = sizes["gain_code"]
    current = law["i_bleed"] + (15 - code) * law["i_unit"]
    replica = device(sizes, "tia_feedback", "replica")
    leg = device(sizes, "tia_feedback", "leg")

    vsg = vgs_for(pfet, current, diode=True, VSB=0, **replica)
    channel = pfet.lookup("GDS", VGS=vsg, VDS=0, VSB=0, **leg)
    cdd = pfet.lookup("CDD", VGS=vsg, VDS=0, VSB=0, **leg)
    poly = resistors(folder, code)["leg"]
    capacitor = scalars(folder / f"bias_{code}.txt")["leg_cap"]
    return {"current": current, "vsg": vsg, "channel": channel, "poly": poly,
            "rf": 1 / (channel + 1 / poly), "cf": capacitor, "cdd": cdd}


def core_gain(stages, f, z_leg, z_in, leg_cdd=0.0):
    """Core gain on the grid, the last stage loaded by the leg in series with the input node."""
    s = 2j * np.pi * f
    gain = np.ones_like(s)
    for index, stage in enumerate(stages):
        admittance = stage["conductance"] + s * stage["c_out"]
        if index == len(stages) - 1:
            admittance = admittance + s * leg_cdd + 1 / (z_leg + z_in)
        gain = gain * stage["gm"] / admittance
    return gain


def table_loop(stages, leg, cin, f):
    s = 2j * np.pi * f
    z_in = 1 / (s * cin)
    z_leg = 1 / (1 / leg["rf"] + s * leg["cf"])
    gain = core_gain(stages, f, z_leg, z_in, leg["cdd"])
    return tia.loop_gain(f, gain, z_in, z_leg), gain


# =============================================================================
# Report
# =============================================================================

def main(out):
    out = Path(out)
    sizes = tomllib.loads((ROOT / "design" / "rx_frontend.sizes.toml").read_text())
    lines = []

    # crossed corners
    lines += ["Drain current at 0.9 V of gate and drain voltage (crossed.sp, 27 C)",
              f"{'section':8} {'nfet uA':>8} {'pfet uA':>8}"]
    for process in ("tt", "ss", "ff", "sf", "fs"):
        currents = scalars(out / f"crossed_{process}" / "currents.txt")
        lines.append(f"{process:8} {currents['nfet_ua']:8.2f} {currents['pfet_ua']:8.3f}")
    lines.append("")

    # tail mirror
    nfet = table("nfet_01v8", "tt")
    tail = device(sizes, "tia_stage1", "tail")
    reference = device(sizes, "tia_bias", "reference")
    tail_vds = scalars(out / "open_loop_tt" / "stage1_0.txt")["stage_tail"]
    vgs = vgs_for(nfet, 20e-6, diode=True, VSB=0, **reference)
    ratio = tail["W"] * tail["NF"] / (reference["W"] * reference["NF"])
    at_gate = nfet.lookup("ID", VGS=vgs, VDS=vgs, VSB=0, **tail)
    at_drain = nfet.lookup("ID", VGS=vgs, VDS=tail_vds, VSB=0, **tail)
    lines += ["Stage tail against the 20 uA reference diode at tt (tables)",
              f"  width ratio                        {ratio:g}",
              f"  tail at the diode's VDS            {at_gate * 1e6:.1f} uA",
              f"  tail at its own VDS                {at_drain * 1e6:.1f} uA ({tail_vds:.3f} V)", ""]

    # core gain for 200 MHz at code 15
    found = {}
    for corner in CORNERS:
        folder = out / f"open_loop_{corner}"
        found[corner] = {code: figures(study(folder, code)) for code in CODES}
    slowest = min(CORNERS, key=lambda corner: found[corner][15]["bw_220_cpd"])
    top = found[slowest][15]
    needed = tia.core_gain_for_bandwidth(BANDWIDTH, top["rf"], CPD)
    needed_cin = tia.core_gain_for_bandwidth(BANDWIDTH, top["rf"], top["cin"])
    lines += ["Core gain for 200 MHz at code 15 (eq 2.20, study Rf and A at 1 MHz)",
              f"  slowest corner by eq 2.20          {slowest}",
              f"  leg resistance at code 15          {top['rf'] / 1e3:.3f} kOhm",
              f"  A needed with 1.5 pF               {needed:.2f} (stage gain {needed ** (1 / 3):.3f})",
              f"  A needed with Cin {top['cin'] * 1e12:.3f} pF         {needed_cin:.2f}",
              f"  A of the study                     {top['gain']:.2f}",
              f"  eq 2.20 with that A                {top['bw_220_cpd'] / 1e6:.0f} MHz",
              f"  tool closed loop                   {top['bw_closed'] / 1e6:.0f} MHz", ""]
    lines.append("  eq 2.20 at code 15, every corner (MHz): " + ", ".join(
        f"{corner} {found[corner][15]['bw_220_cpd'] / 1e6:.0f}" for corner in CORNERS))

    # stage gain
    lines += ["", "Stage gain from the tables at the study's bias, code 0",
              f"{'corner':10} {'ID uA':>6} {'gm/ID':>6} {'gm mS':>6} {'gm sim':>6} {'gds n':>6} {'gds p':>6} "
              f"{'Rs':>6} {'stage':>6} {'A tab':>6} {'A sim':>6} {'p1 GHz':>7} {'p2 GHz':>7} {'p3 GHz':>7}"]
    models = {}
    for corner in CORNERS:
        folder = out / f"open_loop_{corner}"
        stages = stage_model(sizes, corner, folder)
        models[corner] = stages
        first = stages[0]
        poles = [stage["conductance"] / (2 * np.pi * stage["c_out"]) / 1e9 for stage in stages]
        lines.append(
            f"{corner:10} {first['current'] * 1e6:6.1f} {first['gm_id']:6.2f} {first['gm'] * 1e3:6.3f} "
            f"{first['sim_gm'] * 1e3:6.3f} {first['gds_pair'] * 1e3:6.3f} {first['gds_load'] * 1e3:6.3f} "
            f"{first['sense_r']:6.0f} {first['gain']:6.3f} {np.prod([s['gain'] for s in stages]):6.2f} "
            f"{found[corner][0]['gain']:6.2f} " + " ".join(f"{pole:7.2f}" for pole in poles))
    lines.append("  p3 leaves out the leg's resistive load, which the loop model below includes")

    # poles against the loop margin at code 0
    # Three equal poles p put -3 atan(fc/p) of phase into the core at the
    # crossover fc, which sets the lowest p that leaves 45 deg there.
    lines += ["", "Stage poles against 45 deg at code 0 (crossover and phases from the study's loop)",
              f"{'corner':10} {'xover':>6} {'ph beta':>8} {'ph A':>6} {'A room':>7} {'p least':>8} "
              f"{'p sim':>6} {'p tab':>6} {'PM tab':>7} {'PM sim':>7} {'Rf tab':>7} {'Rf sim':>7}"]
    for corner in CORNERS:
        folder = out / f"open_loop_{corner}"
        run = study(folder, 0)
        f = run["f"]
        loop = tia.loop_gain(f, run["gain"], run["z_in"], run["z_leg"])
        crossover = min(tia.unity_crossings(f, loop), key=lambda item: item[1])[0]

        def phase(values):
            unwrapped = np.degrees(np.unwrap(np.angle(values)))
            return float(np.interp(np.log10(crossover), np.log10(f), unwrapped))
        phase_beta = phase(run["z_in"] / (run["z_in"] + run["z_leg"]))
        phase_gain = phase(run["gain"])
        room = -(180 - MARGIN) - phase_beta
        least = crossover / np.tan(np.radians(-room / 3))
        effective = crossover / np.tan(np.radians(-phase_gain / 3))

        stages = models[corner]
        leg = leg_model(sizes, corner, folder, 0)
        first = stages[0]
        cin = CPD + first["cgg"] + first["gain"] * first["cgd"]
        table_margin = tia.phase_margin(f, table_loop(stages, leg, cin, f)[0])
        table_pole = first["conductance"] / (2 * np.pi * first["c_out"])
        lines.append(f"{corner:10} {crossover / 1e6:6.0f} {phase_beta:8.1f} {phase_gain:6.1f} {room:7.1f} "
                     f"{least / 1e9:8.2f} {effective / 1e9:6.2f} {table_pole / 1e9:6.2f} {table_margin:7.1f} "
                     f"{found[corner][0]['pm']:7.1f} {leg['rf'] / 1e3:7.3f} {found[corner][0]['rf'] / 1e3:7.3f}")
    lines += ["  xover in MHz, phases in deg, poles in GHz; A room is the core phase that leaves 45 deg",
              "  p sim fits three equal poles to the study's core phase at the crossover",
              "  PM tab and Rf tab come from the table model alone (stages, leg from the replica VSG",
              "  with the feedback capacitor of the study)"]

    # feedback capacitor zero
    lines += ["", "Feedback capacitor and the leg zero 1/(2 pi Rf Cf) (study Cf, Rf at 1 MHz)",
              f"{'corner':10} {'Cf fF':>6} {'Rf 0':>7} {'zero 0':>7} {'Rf 15':>7} {'zero 15':>7}"]
    for corner in CORNERS:
        folder = out / f"open_loop_{corner}"
        capacitor = scalars(folder / "bias_0.txt")["leg_cap"]
        cells = []
        for code in CODES:
            rf = found[corner][code]["rf"]
            cells += [f"{rf / 1e3:7.3f}", f"{1 / (2 * np.pi * rf * capacitor) / 1e9:7.2f}"]
        lines.append(f"{corner:10} {capacitor * 1e15:6.2f} " + " ".join(cells))
    lines.append("  Rf in kOhm, zeros in GHz")

    # first-stage pair noise
    nfet = table("nfet_01v8", "tt")
    pair = device(sizes, "tia_stage1", "pair")
    first = models["tt"][0]
    vgs = first["vgs"]
    low, high = nfet.noise(L=pair["L"], VGS=vgs, W=pair["W"], NF=pair["NF"])[:2]
    lines += ["", "First-stage pair noise from the table at tt (noise grid at VDS 0.9 V, VSB 0)",
              f"  pair VGS at the stage current      {vgs:.3f} V",
              f"  one device at 1 kHz, 1 MHz         {np.sqrt(low) * 1e9:.0f}, {np.sqrt(high) * 1e9:.1f} nV/rtHz",
              f"  pair (two devices) at 1 kHz, 1 MHz {np.sqrt(2 * low) * 1e9:.0f}, {np.sqrt(2 * high) * 1e9:.1f} nV/rtHz",
              f"  gate area a device                 {pair['L'] * pair['W'] * pair['NF']:.2f} um2"]

    # replica and sink headroom at code 0
    lines += ["", "Replica at code 0, table VSG against the study",
              f"{'corner':10} {'idac uA':>8} {'VSG tab':>8} {'VSG sim':>8} {'vcm':>7} {'vctrl tab':>9} "
              f"{'sink vdsat':>10} {'margin tab':>10} {'margin sim':>10}"]
    for corner in CORNERS:
        folder = out / f"open_loop_{corner}"
        nfet = table("nfet_01v8", corner)
        leg = leg_model(sizes, corner, folder, 0)
        op = scalars(folder / "op_0.txt")
        bias = scalars(folder / "bias_0.txt")

        # the kit sink is one 8 um finger, read here as two 4 um fingers
        sink = {"L": 0.5, "W": 4.0, "NF": 2}
        vgs_sink = vgs_for(nfet, leg["current"], diode=True, VSB=0, **sink)
        vctrl = op["vcm_level"] - leg["vsg"]
        vdsat = nfet.lookup("VDSAT", VGS=vgs_sink, VDS=max(vctrl, 0.05), VSB=0, **sink)
        lines.append(f"{corner:10} {leg['current'] * 1e6:8.2f} {leg['vsg']:8.3f} {bias['replica_vsg']:8.3f} "
                     f"{op['vcm_level']:7.3f} {vctrl:9.3f} {vdsat:10.3f} {vctrl - vdsat:10.3f} "
                     f"{op['vctrl'] - op['sink_vdsat']:10.3f}")

    # code law
    law = sizes["gain_code"]
    currents = [law["i_bleed"] + (15 - code) * law["i_unit"] for code in range(16)]
    lines += ["", "Code law",
              f"  idac(k) = {law['i_bleed'] * 1e6:g} uA + (15 - k) {law['i_unit'] * 1e6:g} uA, "
              f"code 0 {currents[0] * 1e6:.2f} uA, code 15 {currents[15] * 1e6:.2f} uA"]

    text = "\n".join(lines) + "\n"
    (out / "sizing.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1])
