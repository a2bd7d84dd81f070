# -----------------------------------------------------------------------------
# spread.py                      Core gain over the corners, two biases
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from millrace import bench, core, optimize, sizes

sys.path.insert(0, str(Path(__file__).resolve().parent))
import attempts                                                         # noqa: E402


def core_gain(figures):
    """Low-frequency gain of each stage, gm over the output conductance, and their product."""
    gains = np.stack([stage["gm"][:, 0] / stage["g_out"][:, 0] for stage in figures["stages"]], axis=1)
    return gains, gains.prod(axis=1)


def main(sizes_path=sizes.SIZES_FILE):
    corners, _ = optimize.read_spec()
    tables = core.Tables(corners)
    settings = optimize.read_settings()
    conditions = bench.load_conditions()
    design = core.design_from_sizes(sizes.load(sizes_path), sizes.gain_code(sizes_path))
    fixed = core.evaluate(design, tables, conditions, settings)
    biased = core.evaluate(design, tables, attempts.constant_gm_setup(conditions, corners), settings)
    print(f"Core gain of {sizes_path} at each corner, fixed 20 uA reference and constant-gm reference")
    print(f"{'corner':11}{'A1':>7}{'A2':>7}{'A3':>7}{'A':>8}{'A, cgm':>9}{'code 0 PM':>11}{'code 15 BW':>12}")
    stage_gains, fixed_gain = core_gain(fixed)
    _, biased_gain = core_gain(biased)
    for index, corner in enumerate(corners):
        pm = float(np.min(fixed["pm_deg"][index, 0, 0]))
        bandwidth = float(np.min(fixed["bw_mhz"][index, 0, -1]))
        print(f"{corner.name:11}" + "".join(f"{gain:7.2f}" for gain in stage_gains[index])
              + f"{fixed_gain[index]:8.1f}{biased_gain[index]:9.1f}{pm:11.1f}{bandwidth:12.0f}")
    for name, gain in (("fixed", fixed_gain), ("constant-gm", biased_gain)):
        print(f"spread of A, {name}: {gain.max() / gain.min():.2f} "
              f"({corners[int(gain.argmax())].name} over {corners[int(gain.argmin())].name})")


if __name__ == "__main__":
    main(*sys.argv[1:])
