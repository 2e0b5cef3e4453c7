# ------------------------------------------------------------------------------
# doc/figures/fig4.py      Analytic Fig. 4 and the R_S factor at -6 dB
# ------------------------------------------------------------------------------

import argparse
import math
import subprocess
from pathlib import Path

import matplotlib
import numpy as np

from drosh.analysis import sizing
from drosh.analysis.equations import db, efficiency, efficiency_ideal, rs_at, tau_of
from drosh.kit import Kit

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT   = Path(__file__).resolve().parents[2]
RESULT = ROOT / "doc" / "sizing.toml"
SWEEP  = np.logspace(4, 8, 161)

# The small-C_a block reaches -6 dB near 2 GOhm, so its sweep runs to 10 GOhm.
WIDE   = np.logspace(4, 10, 241)

# Section III-A of the reference: C_T of 50 pF without the bootstrap, 36 pF of
# it on the substrate, A_1 = 0.98, R_a of several 100 MOhm. It gives no chopping
# period or t_on for Fig. 4, so the 128 Hz of its later experiments and the
# block's t_on / T are taken.
REFERENCE = {
    "ct_fixed": 50e-12,
    "ct_substrate": 36e-12,
    "gain": 0.98,
    "r_total": 300e6,
    "period": 1 / 128,
    "t_on": 2.34e-6 / 100e-6 / 128,
}

# Block at C_a well below its junction capacitance
SMALL_CA = 1e-15


def curve(sweep, c_total, period, t_on, r_total=math.inf):
    reference = efficiency_ideal(period, t_on)
    return np.array([db(efficiency(tau_of(c_total, rs, r_total), period, t_on, rs, r_total)
                        / reference) for rs in sweep])


def case(title, boot, fixed, period, t_on, r_total=math.inf, sweep=SWEEP):
    rs_boot = rs_at(-6, boot, period, t_on, r_total)
    rs_fixed = rs_at(-6, fixed, period, t_on, r_total)
    return {
        "title": title, "boot": boot, "fixed": fixed, "period": period, "t_on": t_on,
        "r_total": r_total, "rs_boot": rs_boot, "rs_fixed": rs_fixed,
        "factor": rs_boot / rs_fixed, "sweep": sweep,
    }


def plot(item, path, run):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    for key, style, label in (("boot", "-", "bootstrapped"), ("fixed", "--", "fixed wells")):
        axes.semilogx(item["sweep"], curve(item["sweep"], item[key], item["period"],
                                           item["t_on"], item["r_total"]),
                      style, color="black", label=f"{label}, C_T = {item[key] * 1e12:.4g} pF")
    axes.axhline(-6, color="gray", linewidth=0.6)
    axes.set_xlim(item["sweep"][0], item["sweep"][-1])
    axes.set_ylim(-30, 1)
    axes.set_xlabel("R_S (Ohm)")
    axes.set_ylabel("efficiency against tau = 0 (dB)")
    axes.set_title(f"{item['title']}: factor {item['factor']:.2f} at -6 dB", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, which="major", linewidth=0.3)
    figure.text(0.99, 0.01, run, fontsize=5, ha="right", va="bottom", color="gray")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures"))
    args = parser.parse_args()

    # The run is named before any output is written, so that rewriting the
    # committed outputs does not mark the tree dirty.

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    run = f"python3 doc/figures/fig4.py at {commit}"

    # Block C_T from eq. (2) at the typical corner, Q1 closed
    kit = Kit.find("sky130A")
    series, shunt, cc = sizing.read_result(RESULT)
    typical = next(corner for corner in sizing.corners() if corner.name == "tt")
    block = sizing.c_t(kit, series, shunt, cc, typical)
    small = sizing.c_t(kit, series, shunt, cc, typical, ca=SMALL_CA)

    ref = REFERENCE
    ct_boot = ref["ct_fixed"] - ref["ct_substrate"] * ref["gain"]
    cases = [
        ("fig4_reference", case("Reference, R_T = 300 MOhm", ct_boot, ref["ct_fixed"],
                                ref["period"], ref["t_on"], ref["r_total"])),
        ("fig4_block", case("Block, C_a = 1 pF", block["boot"].total, block["fixed"].total,
                            sizing.PERIOD, sizing.T_ON)),
        ("fig4_block_small_ca", case(f"Block, C_a = {SMALL_CA * 1e15:g} fF",
                                     small["boot"].total, small["fixed"].total,
                                     sizing.PERIOD, sizing.T_ON, sweep=WIDE)),
    ]
    unbounded = case("Reference, R_T open", ct_boot, ref["ct_fixed"], ref["period"], ref["t_on"])

    for name, item in cases:
        plot(item, Path(args.out) / f"{name}.png", run)

    lines = [f"run: {run}", "block C_T less C_a by kind at tt, fF, with the (1 - A) weight"]
    for position in ("fixed", "boot"):
        kinds = block[position].by_kind()
        lines.append(f"  {position:5s} " + "  ".join(f"{kind} {value * 1e15:.3f}"
                                                   for kind, value in sorted(kinds.items())))
    lines.append(f"{'case':34s} {'C_T boot':>10s} {'C_T fixed':>10s} {'R_S boot':>10s} "
                 f"{'R_S fixed':>10s} {'factor':>7s}")
    for _, item in cases + [("", unbounded)]:
        lines.append(f"{item['title']:34s} {item['boot'] * 1e12:8.4g}pF "
                     f"{item['fixed'] * 1e12:8.4g}pF {item['rs_boot'] / 1e6:8.4g}M "
                     f"{item['rs_fixed'] / 1e6:8.4g}M {item['factor']:7.3f}")
    text = "\n".join(lines) + "\n"
    (Path(args.out) / "fig4.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
