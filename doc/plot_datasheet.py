#!/usr/bin/env python3
"""Datasheet plots from the benches' run folders: python3 doc/plot_datasheet.py SPEC ACTIVITY_SPEC."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import snm  # noqa: E402

DOC = Path(__file__).resolve().parent
CORNERS = ["ff_1v89_85C", "tt_1v80_27C", "fs_1v71_m20C", "sf_1v71_m20C", "ss_1v71_m20C"]
SHARES = (0, 25, 50, 100)


def figure(text, name):
    """The one value printed as 'name = value' in a bench's output."""
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise SystemExit(f"plot: {name} printed {len(values)} times")
    return float(values[0])


def log(folder, bench, corner):
    """The output of one nominal run: a command bench's log or a deck's."""
    for name in ("command.log", "run.log"):
        path = Path(folder) / bench / corner / name
        if path.exists():
            return path.read_text(errors="replace")
    raise SystemExit(f"plot: no output of {bench} at {corner} under {folder}")


def save(fig, name):
    fig.tight_layout()
    fig.savefig(DOC / name, dpi=110)
    plt.close(fig)
    print(f"plot: wrote doc/{name}")


def clock_to_q(spec):
    values = [figure(log(spec, "macro", corner), "clk_to_q_ns") for corner in CORNERS]
    fig, axis = plt.subplots(figsize=(6, 3))
    axis.bar(range(len(CORNERS)), values, color="#4c72b0")
    axis.axhline(5.0, color="#c44e52", linestyle="--", label="limit 5.0 ns")
    axis.set_xticks(range(len(CORNERS)), [corner.replace("_", "\n", 1) for corner in CORNERS], fontsize=8)
    axis.set_ylabel("clock to Q (ns)")
    axis.set_title("Clock to latched output, searched code (schematic, extracted column)", fontsize=9)
    axis.legend(fontsize=8)
    save(fig, "clock_to_q.png")


def delay_codes(spec):
    fig, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        text = log(spec, "delay", corner)
        axis.plot(range(8), [figure(text, f"d{code}_ns") for code in range(8)], marker="o", label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("ARR to DLY (ns)")
    axis.set_title("Strobe delay against trim code (schematic)", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, "delay_codes.png")


def read_energy(activity):
    text = log(activity, "activity", "tt_1v80_27C")
    energy = [figure(text, f"read_pj_{share}pct") for share in SHARES]
    fixed, per_bit = figure(text, "read_fixed_pj"), figure(text, "read_per_bit_fj")
    fig, axis = plt.subplots(figsize=(6, 3))
    axis.plot(SHARES, energy, marker="o", label="measured, per read cycle")
    line = np.array([0, 100])
    axis.plot(line, fixed + per_bit * 1e-3 * 16 * line / 100, linestyle="--",
              label=f"{fixed:.2f} pJ + {per_bit:.0f} fJ a changed bit")
    axis.set_xlabel("bits that change from the last read (%)")
    axis.set_ylabel("energy (pJ)")
    axis.set_ylim(bottom=0)
    axis.set_title("Macro read energy against bit activity, tt_1v80_27C (schematic, extracted column)", fontsize=9)
    axis.legend(fontsize=8)
    save(fig, "read_energy.png")


def butterfly(spec):
    # the mismatch sample with the least hold SNM, at the hold row's own conditions
    folders = sorted(path.parent for path in Path(spec, "cell").glob("*temp_85*/" + snm.FORCE_Q))
    if not folders:
        raise SystemExit(f"plot: no butterfly curves at 85 C under {spec}/cell")
    folder = min(folders, key=lambda path: min(snm.hold_snm(path)))
    q_forced, qb_free = snm.read_curve(folder / snm.FORCE_Q, snm.Q, snm.QB)
    qb_forced, q_free = snm.read_curve(folder / snm.FORCE_QB, snm.QB, snm.Q)
    fig, axis = plt.subplots(figsize=(3.6, 3.6))
    axis.plot(q_forced, qb_free, label="qb against q")
    axis.plot(q_free, qb_forced, label="q against qb")
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_aspect("equal")
    axis.set_title(f"Hold butterfly, least SNM of {len(folders)} runs at 85 C:\n{folder.name} (schematic)", fontsize=8)
    axis.legend(fontsize=7)
    save(fig, "butterfly.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_datasheet.py SPEC_FOLDER ACTIVITY_SPEC_FOLDER")
    spec, activity = sys.argv[1:]
    clock_to_q(spec)
    delay_codes(spec)
    read_energy(activity)
    butterfly(spec)


if __name__ == "__main__":
    main()
