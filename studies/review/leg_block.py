# -----------------------------------------------------------------------------
# leg_block.py                   Feedback leg from the pfet triode block
# -----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from scipy.optimize import brentq

from millrace import ROOT, MillraceError, gmid, passives, spice

HERE    = Path(__file__).resolve().parent
OUT     = ROOT / "build" / "studies" / "review" / "leg_block"
VCM     = 1.1
IPHOTO  = 20e-6
POLY    = (0.35, 8.08)                   # um, w and l of the leg resistor
LEG     = {"L": 0.35, "W": 2.0, "NF": 3}  # the study's 6 um finger as three of 2 um

PRINTED = ("rpoly", "vctrl_set", "vdrop_zero", "rac_zero", "vdrop_out", "rac_out", "vdrop_in", "rac_in")

# The study's pfet, the same without its diffusion (so with the kit's own
# nrd and nrs), and the same width as three fingers of a tabulated width
SINGLE = "xpfet out ctrl in in sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1\n+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483\n"
VARIANTS = {"study": SINGLE,
            "plain": "xpfet out ctrl in in sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1\n",
            "three": "".join(f"xpfet{suffix} out ctrl in in sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1\n"
                             for suffix in ("", "2", "3"))}


# -----------------------------------------------------------------------------
# Study runs
# -----------------------------------------------------------------------------

def study(variant):
    text = (HERE / "mean_photocurrent.sp").read_text()
    corner = f'.lib "{spice.kit_library()}" tt\n.temp 27\n.param vsupply = 1.8\n'
    if ".include corner.spice\n" not in text or SINGLE not in text:
        raise MillraceError("the mean photocurrent deck no longer has the corner include or leg pfet read here")
    text = text.replace(".include corner.spice\n", corner).replace(SINGLE, VARIANTS[variant])
    result = spice.run(spice.Job(f"mean_photocurrent_{variant}", text), folder=OUT)

    # meas and print both report vctrl_set, so the last value of each name is taken
    values = {}
    for line in result.log.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in PRINTED:
            values[match[1]] = float(match[2])
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise MillraceError(f"{', '.join(missing)} not printed (see {spice.where(result.log)})")
    return values


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------

def channel(table, vctrl, vds):
    """Small-signal resistance of the pfet with source and well moving together."""
    bias = {"VGS": VCM + vds - vctrl, "VDS": vds, "VSB": 0.0, **LEG}
    return 1 / (table.triode("GDS", **bias) + table.triode("GM", **bias))


def drop(table, vctrl, rpoly, current):
    """outn - inp where the leg carries the current from outn into inp."""
    def balance(vds):
        return -table.triode("ID", VGS=VCM + vds - vctrl, VDS=vds, VSB=0.0, **LEG) - vds / rpoly - current
    return -brentq(balance, -0.2, 0.2, xtol=1e-12)


def main():
    table = gmid.load("pfet_01v8", "tt", 27)
    poly = passives.load().resistance(*POLY, process="tt", res="typical", temp=27, v=VCM)
    runs = {variant: study(variant) for variant in VARIANTS}

    print(f"poly resistor: study {runs['study']['rpoly']:.2f} Ohm, passive table {poly:.2f} Ohm")
    print(f"{'case':<14}{'run':<8}{'vdrop mV':>10}{'block mV':>10}{'pfet Ohm':>11}{'block Ohm':>11}{'error':>8}")
    for case, current in (("zero", 0.0), ("out", IPHOTO), ("in", -IPHOTO)):
        for variant, values in runs.items():
            rpoly, vctrl = values["rpoly"], values["vctrl_set"]
            vdrop = values[f"vdrop_{case}"]
            leg = values[f"rac_{case}"]
            pfet = 1 / (1 / leg - 1 / rpoly)
            block = channel(table, vctrl, -vdrop)
            block_drop = drop(table, vctrl, rpoly, current)
            print(f"{case:<14}{variant:<8}{round(1e3 * vdrop, 3) + 0.0:>10.3f}{1e3 * block_drop:>10.3f}{pfet:>11.1f}{block:>11.1f}"
                  f"{100 * (block / pfet - 1):>7.3f}%")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MillraceError as error:
        print(f"leg_block: {error}", file=sys.stderr)
        sys.exit(2)
