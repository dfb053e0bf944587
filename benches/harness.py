"""Stimulus, decks and ngspice runs shared by the macro and power benches."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from meas import edges, trim
from meas.raw import RawError, read_raw

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
FIRST_EDGE = 4e-9
EDGE = 0.1e-9
# Inputs change 1 ns after each rising edge, so they are stable 9 ns ahead of the next one.
INPUT_DELAY = 1e-9
SOURCE_OHMS = 200
BITS = 16
ROWS = 16
SEARCH_WARMUP = 3
CYCLE_SAMPLE = 9.5e-9


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset skywaterpdk\n"


class SimulationError(Exception):
    pass


@dataclass
class Conditions:
    corner: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def conditions():
    """The corner that signoff hands to a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return Conditions(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def pwl(levels, vdd):
    """A PWL source text for one input that takes levels[n] from 1 ns after edge n-1."""
    points = [(0.0, levels[0] * vdd)]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = edge_time(cycle - 1) + INPUT_DELAY
            points += [(start, levels[cycle - 1] * vdd), (start + EDGE, levels[cycle] * vdd)]
    return "PWL(" + " ".join(f"{time:.4e} {volts:.4g}" for time, volts in points) + ")"


def clock(cycles, vdd):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = edge_time(cycle)
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    return "PWL(" + " ".join(f"{time:.4e} {volts:.4g}" for time, volts in points) + ")"


def driven(pin, source):
    """A pin fed through the source impedance of a real driver."""
    return [f"V{pin} {pin}_src 0 {source}", f"R{pin} {pin}_src {pin} {SOURCE_OHMS}"]


def next_stage(pin):
    """A kit inverter on its own supply loads each output, as the next stage would."""
    return [f"XLP{pin} {pin}_nx {pin} vload vload sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1",
            f"XLN{pin} {pin}_nx {pin} 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86",
            f"C{pin}_nx {pin}_nx 0 2f"]


def bits(word, count):
    return [(word >> bit) & 1 for bit in range(count)]


def trim_schedule(codes):
    """PWL levels that give cycle n its code from 1 ns after its own edge.

    TRIM is not latched, so a new code must arrive inside the idle cycle that it belongs to, never in
    the read before it.
    """
    return [codes[0]] + list(codes)


def code_levels(codes):
    return [[(code >> bit) & 1 for code in codes] for bit in range(3)]


def deck_head(title, where):
    return [f"* {title}", f'.include "{where.header}"', f'.include "{where.netlist}"',
            f'.include "{ROOT / "spice" / "rw_macro.spice"}"', "Vdd vdd 0 {vdd}", "Vload vload 0 {vdd}"]


def run(deck_text, name, where, minutes=30):
    """Run one deck in the bench's folder and return its raw file."""
    deck = where.folder / f"{name}.sp"
    log = where.folder / f"{name}.log"
    raw = where.folder / f"{name}.raw"
    deck.write_text(deck_text)
    raw.unlink(missing_ok=True)
    # ngspice's default netlist expansion takes minutes on 4,000 kit devices (271 s against 12 s
    # for the macro), so the runs here use the kit's compatibility mode, read from the run folder.
    (where.folder / ".spiceinit").write_text(SPICEINIT)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=where.folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck.name} had not finished after {minutes} minutes") from None
    text = log.read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|simulation\(s\) aborted|singular matrix).*$", text)
    if done.returncode or trouble:
        raise SimulationError(f"ngspice failed on {deck.name} (exit {done.returncode}): "
                              f"{trouble[0].strip() if trouble else 'see the log'}; log in {log}")
    return read_raw(raw)


def transient(stop, saves, name):
    return [".options klu", f".tran 0.1n {stop:.4e}", ".control", "set num_threads=1", f"save {' '.join(saves)}", "run", "rusage all",
            f"write {name}.raw", ".endc", ".end"]


# Whole macro

def macro_pins():
    return (["vdd", "0", "clk", "re", "ra0", "ra1", "ra2", "ra3", "we", "wa0", "wa1", "wa2", "wa3"]
            + [f"wd{bit}" for bit in range(BITS)] + ["trim0", "trim1", "trim2"]
            + [f"q{bit}" for bit in range(BITS)] + ["rpass"])


def stimulus(cycles, codes, vdd):
    """Sources for every macro input, cycle n's values set up during cycle n-1."""
    count = len(cycles) + 1
    idle = [0]
    read = [int(c.read) for c in cycles] + idle
    write = [int(c.write) for c in cycles] + idle
    lines = driven("clk", clock(count, vdd))
    lines += driven("re", pwl(read, vdd)) + driven("we", pwl(write, vdd))
    for bit in range(4):
        lines += driven(f"ra{bit}", pwl([(c.read_row >> bit) & 1 for c in cycles] + [0], vdd))
        lines += driven(f"wa{bit}", pwl([(c.write_row >> bit) & 1 for c in cycles] + [0], vdd))
    words = [bits(c.write_word, BITS) for c in cycles]
    for bit in range(BITS):
        lines += driven(f"wd{bit}", pwl([word[bit] for word in words] + [0], vdd))
    for bit, levels in enumerate(code_levels(trim_schedule(codes))):
        lines += driven(f"trim{bit}", pwl(levels, vdd))
    return lines, count


def power_up(vdd, contents=None):
    """A deliberate power-up state for every bistable node of the macro.

    Without it the operating point starts from latches balanced at mid-supply and needs minutes of
    gmin stepping. The contents default to zero in every cell; benches that read only what they have
    written do not depend on them.
    """
    contents = contents or {}
    lines = []
    for row in range(ROWS):
        for bit, value in enumerate(bits(contents.get(row, 0), BITS)):
            cell = f"xm.xcol{bit}.xc{row}"
            lines.append(f".ic v({cell}.q)={value * vdd:g} v({cell}.qb)={(1 - value) * vdd:g}")
    for bit in range(BITS):
        lines.append(f".ic v(xm.xcol{bit}.rbl)={vdd:g} v(xm.rd{bit})=0 v(xm.xcol{bit}.xlat.s)=0 v(xm.xcol{bit}.xlat.sb)={vdd:g}")
    lines.append(f".ic v(xm.xrep.rblr)={vdd:g} v(xm.rdr)=0 v(xm.xrep.rble)={vdd:g} v(xm.xrep.rde)=0 v(xm.xrep.xlat.s)=0 v(xm.xrep.xlat.sb)={vdd:g}")
    return lines


# Trim search on the replica fixture

def search_schedule():
    """RE and TRIM for each cycle: warm-up reads, then an idle cycle and four reads at each code."""
    read, codes, checks = [0] + [1] * (SEARCH_WARMUP - 1), [0] * SEARCH_WARMUP, []
    for code in trim.CODES:
        read.append(0)
        codes.append(code)
        checks.append(("idle", code, len(read) - 1))
        for _ in range(trim.READS_PER_CODE):
            read.append(1)
            codes.append(code)
            checks.append(("read", code, len(read) - 1))

    # Two more reads at code 0, each followed by an idle cycle. Reads alternate in direction, so one
    # of them fails whatever the power-up state, and RPASS must then hold its fail through the idle cycle.
    # The first idle cycle is where TRIM returns to code 0.
    read.append(0)
    codes.append(trim.CODES[0])
    checks.append(("idle", trim.CODES[0], len(read) - 1))
    for _ in range(2):
        for kind, level in (("probe", 1), ("idle", 0)):
            read.append(level)
            codes.append(trim.CODES[0])
            checks.append((kind, trim.CODES[0], len(read) - 1))
    return read, codes, checks


def search_deck(where):
    read, codes, checks = search_schedule()
    cycles = len(read) + 1
    lines = deck_head("trim search on the replica fixture", where)
    lines += driven("clk", clock(cycles, where.vdd)) + driven("re", pwl(read + [0], where.vdd))
    for bit, levels in enumerate(code_levels(trim_schedule(codes))):
        lines += driven(f"trim{bit}", pwl(levels, where.vdd))
    lines += ["Vwe we 0 0", *[f"Vra{bit} ra{bit} 0 0" for bit in range(4)], *[f"Vwa{bit} wa{bit} 0 0" for bit in range(4)]]
    lines += ["XCTRL clk re we ra0 ra1 ra2 ra3 wa0 wa1 wa2 wa3 dly rdr rq rap0 rap1 rap2 rap3 wap0 wap1 wap2 wap3 rwlen wwlen len"
              " tgl stb rpass vdd 0 rw_ctrl"]
    lines += ["XRDEC rap0 rap1 rap2 rap3 rwlen " + " ".join(f"rwl{row}" for row in range(ROWS)) + " "
              + " ".join(f"rwlb{row}" for row in range(ROWS)) + " rwlr rwlbr vdd 0 rw_rdec"]
    lines += ["XREP rwlr rwlbr tgl stb arr rdr rq vdd 0 rw_replica", "XDLY arr trim0 trim1 trim2 dly vdd 0 rw_delay"]
    # The data columns' latches load STB, and the write drivers' latches load LEN, as in the macro.
    lines += [f"XSL{bit} vdd stb sq{bit} vdd 0 rw_latch" for bit in range(BITS)]
    lines += [f"XEL{bit} 0 len eq{bit} eqb{bit} vdd 0 rw_dlat" for bit in range(BITS)]
    lines += next_stage("rpass")
    lines += transient(edge_time(cycles), ["v(clk)", "v(rpass)", "v(stb)", "v(arr)", "v(rdr)", "v(rq)", "v(tgl)"], "search")
    return "\n".join(lines) + "\n", checks


def run_search(where):
    """The trim search from RPASS after each read, and RPASS's changes in idle cycles.

    Returns the search result, the count of idle cycles in which RPASS changed, and the count of
    idle cycles that followed a failed read, which is what exercises the hold.
    """
    text, checks = search_deck(where)
    raw = run(text, "search", where)
    time, flag = raw.scale, raw["v(rpass)"]
    passes, idle_flips, after_fail, last = {code: [] for code in trim.CODES}, 0, 0, None
    for kind, code, cycle in checks:
        value = edges.logic_at(time, flag, edge_time(cycle) + CYCLE_SAMPLE, where.vdd)
        if kind == "read":
            passes[code].append(value)
        if kind == "idle" and last is not None:
            idle_flips += value != last
            after_fail += last == 0
        last = value
    return trim.search(passes), idle_flips, after_fail


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def wrap_instance(name, nodes, cell):
    """An instance line split into continuation lines of a readable width."""
    words, lines, line = [name, *nodes, cell], [], ""
    for word in words:
        if line and len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += (" " if line else "") + word
    return lines + [line]


def run_bench(main, name):
    """Run a command bench, exiting non-zero with one line on any failed simulation or measurement."""
    try:
        main()
    except (SimulationError, RawError, edges.MeasureError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
