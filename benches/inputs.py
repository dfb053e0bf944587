"""Input bench: setup and hold of RE, WE, RA0, WA0 and WD0 against CLK, on the control block's latches."""

import numpy as np

from benches import harness
from benches.harness import BITS, ROWS, SOURCE_OHMS, edge_time, report
from meas import edges

# Each input and the node that shows what its latch holds
INPUTS = {"re": "rwlen", "we": "wwlen", "ra0": "rap0", "wa0": "wap0", "wd0": "wbl0"}
# Offsets of the input's change from the rising edge
OFFSETS = np.round(np.arange(-1.0e-9, 0.7e-9 + 1e-12, 50e-12), 13)
# The input's change at these offsets is taken as the new and as the old datum beyond doubt
CAPTURED, KEPT = -3e-9, 4.5e-9
# Sampled in the high clock phase, after a late change could have upset the latch and before it reopens
SAMPLE = 4.0e-9
CYCLES = 3


def input_levels(offset, vdd):
    """0 to 1 at edge 1 plus offset, 1 to 0 at edge 2 plus offset."""
    points = [(0.0, 0.0)]
    for cycle, (old, new) in ((1, (0, 1)), (2, (1, 0))):
        change = edge_time(cycle) + offset
        points += [(change, old * vdd), (change + harness.EDGE, new * vdd)]
    return "PWL(" + " ".join(f"{time:.4e} {volts:.4g}" for time, volts in points) + ")"


def input_deck(where, offset, name):
    vdd = where.vdd
    lines = harness.deck_head(f"input latches, inputs moving {offset * 1e9:+.2f} ns from the edge", where)
    lines += harness.driven("clk", harness.clock(CYCLES, vdd))
    for pin in INPUTS:
        lines += harness.driven(pin, input_levels(offset, vdd))
    lines += [f"R{pin} {pin} 0 {SOURCE_OHMS}" for pin in ("ra1", "ra2", "ra3", "wa1", "wa2", "wa3", "dly", "rdr", "rq")]
    lines += ["XCTRL clk re we ra0 ra1 ra2 ra3 wa0 wa1 wa2 wa3 dly rdr rq rap0 rap1 rap2 rap3 wap0 wap1 wap2 wap3 rwlen wwlen len"
              " wlen tgl stb rpass vdd 0 rw_ctrl"]

    # the loads of the macro: both decoders on the enables, 16 write drivers on WLEN
    lines += ["XRDEC rap0 rap1 rap2 rap3 rwlen " + " ".join(f"rwl{row}" for row in range(ROWS)) + " "
              + " ".join(f"rwlb{row}" for row in range(ROWS)) + " rwlr rwlbr vdd 0 rw_rdec"]
    lines += ["XWDEC wap0 wap1 wap2 wap3 wwlen " + " ".join(f"wwl{row}" for row in range(ROWS)) + " vdd 0 rw_wdec"]
    lines += ["XWD0 wlen wd0 wbl0 wblb0 vdd 0 rw_wdrv"]
    lines += [f"XWD{bit} wlen 0 wbl{bit} wblb{bit} vdd 0 rw_wdrv" for bit in range(1, BITS)]
    lines += harness.next_stage("rpass")
    saves = ["v(clk)", *[f"v({node})" for node in INPUTS.values()]]
    lines += harness.transient(edge_time(CYCLES), saves, name, 50e-12)
    return "\n".join(lines) + "\n"


def held(where, offset, name):
    """What each input's latch holds in cycles 1 and 2, or None where the level is undefined."""
    raw = harness.run(input_deck(where, offset, name), name, where, minutes=5)
    found = {}
    for pin, node in INPUTS.items():
        levels = []
        for cycle in (1, 2):
            try:
                levels.append(edges.logic_at(raw.scale, raw[f"v({node})"], edge_time(cycle) + SAMPLE, where.vdd))
            except edges.MeasureError:
                levels.append(None)
        found[pin] = tuple(levels)
    return found


def main():
    where = harness.conditions()
    captured, kept = held(where, CAPTURED, "captured"), held(where, KEPT, "kept")
    for pin in INPUTS:
        if None in captured[pin] + kept[pin] or captured[pin] == kept[pin]:
            raise edges.MeasureError(f"{pin}: the reference runs do not tell the new datum from the old")
    results = {offset: held(where, offset, f"offset_{index}") for index, offset in enumerate(OFFSETS)}

    # Setup: the latest change before which every earlier offset is captured. Hold: the earliest
    # change after which every later offset keeps the old datum.
    worst_setup, worst_hold = -np.inf, -np.inf
    for pin in INPUTS:
        setup = hold = None
        for offset in OFFSETS:
            if results[offset][pin] != captured[pin]:
                break
            setup = -offset
        for offset in OFFSETS[::-1]:
            if results[offset][pin] != kept[pin]:
                break
            hold = offset
        if setup is None or hold is None:
            raise edges.MeasureError(f"{pin}: the offsets from {OFFSETS[0] * 1e9:g} to {OFFSETS[-1] * 1e9:g} ns do not reach its setup or hold")
        report(f"{pin}_setup_ns", setup * 1e9)
        report(f"{pin}_hold_ns", hold * 1e9)
        worst_setup, worst_hold = max(worst_setup, setup), max(worst_hold, hold)
    report("setup_ns", worst_setup * 1e9)
    report("hold_ns", worst_hold * 1e9)


if __name__ == "__main__":
    harness.run_bench(main, "inputs")
