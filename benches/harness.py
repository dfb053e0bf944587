"""Stimulus, decks and ngspice runs shared by the macro and power benches."""

import functools
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from meas import edges, trim
from meas.raw import RawError, read_raw

ROOT = Path(__file__).resolve().parent.parent


def corner_parameter(name):
    """A parameter of the corner as signoff hands it to a command bench, or None."""
    return next((value for key, value in os.environ.items() if key.upper() == f"SIGNOFF_{name.upper()}"), None)


def clock_period():
    """The clock period of the corner: its period_ns parameter, else the specification's 10 ns (100 MHz)."""
    given = corner_parameter("period_ns")
    if given is None:
        return 10e-9
    period = float(given) * 1e-9
    if not 5e-9 <= period <= 100e-9:
        raise ValueError(f"period_ns {given} is outside 5 to 100 ns")
    return period


def high_phase(period):
    """The clock's high time: the corner's high_ns parameter, else half the period."""
    given = corner_parameter("high_ns")
    if given is None:
        return period / 2
    high = float(given) * 1e-9
    # compared in picoseconds, so that 9 ns of a 10 ns period is not refused by rounding
    if not 1000 <= round(high * 1e12) <= round(period * 1e12) - 1000:
        raise ValueError(f"high_ns {given} leaves less than 1 ns of either clock phase")
    return high


PERIOD = clock_period()
HIGH = high_phase(PERIOD)
FIRST_EDGE = 4e-9
EDGE = 0.1e-9
# Inputs change 1 ns after each rising edge, so they are stable a period less 1 ns ahead of the next one.
INPUT_DELAY = 1e-9
SOURCE_OHMS = 200
BITS = 16
ROWS = 16
SEARCH_WARMUP = 3
# Outputs are sampled 0.5 ns before the next rising edge.
CYCLE_SAMPLE = PERIOD - 0.5e-9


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
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + HIGH, vdd), (rise + HIGH + EDGE, 0.0)]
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


# Kit model bins

# The kit gives sizes in microns (.option scale=1u) and bin limits in metres.
KIT_SCALE = 1e-6
BIN_SLACK = 1e-5
FET_MODELS = "models_fet.spice"


def cards(text):
    """Lines, each joined with its continuation lines."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += "\n" + line
        else:
            joined.append(line)
    return joined


def size_of(given):
    try:
        return float(given["w"]), float(given["l"]), float(given.get("nf", 1))
    except (KeyError, ValueError):
        return None


def kit_sizes(texts):
    """(w, l, nf) of the kit instances in netlist texts, by kit subcircuit; None for one sized by an expression."""
    sizes = {}
    for text in texts:
        for card in cards(text):
            words = re.sub(r"\s*=\s*", "=", card.replace("\n+", " ")).split()
            if not words or words[0][0] not in "xX":
                continue
            cell = next(word for word in reversed(words) if "=" not in word).lower()
            if cell.startswith("sky130_fd_pr__"):
                given = dict(word.lower().split("=", 1) for word in words if "=" in word)
                sizes.setdefault(cell, set()).add(size_of(given))
    return {cell: None if None in found else found for cell, found in sizes.items()}


def holds(card, sizes):
    """Whether a bin card takes one of the sizes; a size on an edge takes the bins on both sides, as ngspice may."""
    limits = dict(re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([-+.\de]+)", card.lower()))
    if len(limits) < 4:
        return True
    lmin, lmax, wmin, wmax = (float(limits[key]) for key in ("lmin", "lmax", "wmin", "wmax"))
    low, high = 1 - BIN_SLACK, 1 + BIN_SLACK
    return any(lmin * low <= l * KIT_SCALE <= lmax * high and wmin * low <= w * KIT_SCALE / nf <= wmax * high
               for w, l, nf in sizes)


def slim_models(text, sizes):
    """A kit model file with only the bins that a size falls in, in each subcircuit that sizes gives."""
    kept, cell, dropping = [], None, False
    for card in cards(text):
        words = card.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1].lower()
        elif head == ".ends":
            cell = None
        # Comments and blank lines after a dropped bin go with it, as may continuation lines behind them.
        if head == ".model":
            dropping = bool(sizes.get(cell)) and not holds(card, sizes[cell])
        elif head and not head.startswith("*"):
            dropping = False
        if not dropping:
            kept.append(card)
    return "\n".join(kept)


def slim_header(deck_text, name, where):
    """The deck, reading a copy of the corner's header whose FET models keep only the bins that it uses.

    Drop the unused bins: ngspice copies a kit subcircuit with all 48 bins, and three commented-out
    copies of each, into every instance, which is 0.8 MB a transistor and 3.2 GB for the macro.
    """
    # sizes of this deck
    header = str(where.header)
    included = [Path(path) for path in re.findall(r'(?im)^\.include\s+"?([^"\n]+?)"?\s*$', deck_text) if path != header]
    sizes = kit_sizes([deck_text] + [path.read_text() for path in included])

    # header with the slim FET models
    lines = where.header.read_text().split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].strip("\"'").endswith("/" + FET_MODELS):
            models = where.folder / f"{name}.{FET_MODELS}"
            models.write_text(slim_models(Path(words[1].strip("\"'")).read_text(), sizes))
            lines[number] = f'.include "{models}"'
            break
    else:
        return deck_text
    slim = where.folder / f"{name}.header.spice"
    slim.write_text("\n".join(lines))
    return deck_text.replace(f'.include "{header}"', f'.include "{slim}"')


def run(deck_text, name, where, minutes=30):
    """Run one deck in the bench's folder and return its raw file."""
    deck = where.folder / f"{name}.sp"
    log = where.folder / f"{name}.log"
    raw = where.folder / f"{name}.raw"
    deck.write_text(slim_header(deck_text, name, where))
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
    trouble = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|simulation\(s\) aborted|singular matrix|ic on non-existent node).*$", text)
    if done.returncode or trouble:
        raise SimulationError(f"ngspice failed on {deck.name} (exit {done.returncode}): "
                              f"{trouble[0].strip() if trouble else 'see the log'}; log in {log}")
    return read_raw(raw)


# Integration of every transient here (README, Time steps). ngspice's own truncation tolerance
# (trtol 7) and 0.1 ns steps moved the search's code and the strobe by up to 150 ps, so races run
# at trtol 0.5; the step may grow to 1 ns where nothing moves, and bypass skips devices whose
# terminals stand still. The whole-macro pattern needs trtol 0.25 at ss, where its slowest read
# still moved 17 ps from 0.5 to 0.25 (and 13 ps from 0.35 to 0.25), and under 2 ps from 0.25 to
# 0.125. The energy sweeps decide no race and keep ngspice's tolerance.
#
# Every transient's operating point starts with gmin stepping (noopiter): the decks' operating
# points, the pattern's at four corners of five among them, did not converge by plain Newton
# iteration and went on to gmin stepping after ngspice's 100 iterations, and starting there took a
# read deck's from 33 to 8 s with the same waveforms within 0.1 mV (README, Time steps).
RACE = {"trtol": 0.5, "max_step": 1e-9, "bypass": True}
PATTERN = {"trtol": 0.25, "max_step": 1e-9, "bypass": True}
ENERGY = {"trtol": None, "max_step": None, "bypass": True}
# The pattern's tolerance at the corners where a looser one moved no time figure of the pattern by
# more than 10 ps against trtol 0.25 (README, Time steps: at most 8 ps at ff from 0.5, and 3, 4 and
# 7 ps at tt, sf and fs from 0.35). Any other corner, the 1.5 V mode's and the sweeps' among them,
# takes PATTERN's. A change to the read path or the self-timing asks for the study again.
PATTERN_TRTOL = {"ff_1v89_85C": 0.5, "tt_1v80_27C": 0.35, "sf_1v71_m20C": 0.35, "fs_1v71_m20C": 0.35}
# What the corner parameters of the study (sweeps/timestep.toml) may set instead; pattern_trtol sets
# the pattern's tolerance alone, so that the search and its code stay as in CI.
STUDY_PARAMETERS = {"trtol": float, "max_step_ps": float, "bypass": float, "gear": float, "reltol": float, "chgtol": float,
                    "pattern_trtol": float}


def pattern_setting(corner):
    """The whole-macro pattern's integration at a corner: PATTERN, at the tolerance found for that corner."""
    given = corner_parameter("pattern_trtol")
    trtol = float(given) if given is not None else PATTERN_TRTOL.get(corner, PATTERN["trtol"])
    return dict(PATTERN, trtol=trtol)


def integration(setting=RACE):
    """The largest step (s, or None) and the .options words of a transient, the study's parameters first."""
    given = {name: kind(value) for name, kind in STUDY_PARAMETERS.items() if (value := corner_parameter(name)) is not None}
    trtol = given.get("trtol", setting["trtol"])
    max_step = given["max_step_ps"] * 1e-12 if "max_step_ps" in given else setting["max_step"]
    bypass = bool(given.get("bypass", setting["bypass"]))
    options = ["klu"]
    options += [f"trtol={trtol:g}"] if trtol else []
    options += [f"reltol={given['reltol']:g}"] if given.get("reltol") else []
    options += [f"chgtol={given['chgtol']:g}"] if given.get("chgtol") else []
    options += ["method=gear"] if given.get("gear") else []
    options += ["bypass=1"] if bypass else []
    options += ["noopiter"]
    return max_step, options


def transient(stop, saves, name, max_step=None, run_lines=("run",), setting=RACE):
    """Analysis and control lines; a deck's own max_step bounds the step further."""
    largest, options = integration(setting)
    steps = [step for step in (max_step, largest) if step]
    step = f" 0 {min(steps):.4e}" if steps else ""
    return [f".options {' '.join(options)}", f".tran 0.1n {stop:.4e}{step}", ".control", "set num_threads=1",
            f"save {' '.join(saves)}", *run_lines, "rusage all", f"write {name}.raw", ".endc", ".end"]


def run_to_first_pass(times, vdd, holds=None):
    """ngspice control lines that run the search and end it after the first code whose reads all pass.

    times are the sampling times of the replica reads, four a code in order. The transient halts at
    each; RPASS at the halt counts as that read's result. Once a code has four passes the rest of the
    search cannot change its result, so the run ends there; with no such code it runs to its end. The
    bench decides again from the raw file, so this only saves time. With holds, the sampling times of
    each code's idle cycle, the run goes on to the idle cycle of the code after the first pass, so
    that RPASS is seen to hold a pass with RE low as well as a fail.
    """
    lines = ["compose checks values " + " ".join(f"{time:.6e}" for time in times),
             f"let count = {len(times)}", "let k = 0", "let reads = 0", "let passes = 0", "let done = 0",
             f"stop when time > {times[0]:.6e}", "run",
             "while k < count",
             "  delete all",
             "  let last = length(time) - 1",
             f"  if v(rpass)[last] > {vdd / 2:.4f}",
             "    let passes = passes + 1",
             "  end",
             "  let reads = reads + 1",
             "  let k = k + 1",
             f"  if reads = {trim.READS_PER_CODE}",
             f"    if passes = {trim.READS_PER_CODE}",
             "      let done = 1",
             "      break",
             "    end",
             "    let reads = 0",
             "    let passes = 0",
             "  end",
             "  if k < count",
             "    let next = checks[k]",
             "    stop when time > $&next",
             "    resume",
             "  end",
             "end",
             "if done = 0",
             "  resume",
             "end"]
    if holds:
        after = [f"{time:.6e}" for time in holds[1:]]
        lines += [f"compose holds values {' '.join(after)}",
                  "if done = 1",
                  f"  let code = k / {trim.READS_PER_CODE} - 1",
                  f"  if code < {len(after)}",
                  "    let next = holds[code]",
                  "    stop when time > $&next",
                  "    resume",
                  "  end",
                  "end"]
    return lines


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


def replica_preset(prefix, rdr, vdd, heavy=1, early=1):
    """Power-up levels of the heavy and the early replica bitlines (1 high, 0 low).

    The two lines are separate keeper latches, so every pairing is a state that the macro must leave
    on its own; the benches start from pairings other than both high.
    """
    return [f".ic v({prefix}.rblr)={heavy * vdd:g} v({rdr})={(1 - heavy) * vdd:g}"
            f" v({prefix}.rble)={early * vdd:g} v({prefix}.rde)={(1 - early) * vdd:g}"
            f" v({prefix}.xlat.s)=0 v({prefix}.xlat.sb)={vdd:g}"]


@functools.cache
def flat_column(netlist):
    return re.search(r"(?is)\.subckt\s+rw_column\b.*?\bxc0_q\b.*?\.ends", Path(netlist).read_text()) is not None


def column_net(where, column, path):
    """A net inside a column instance, as the schematic or the flat extracted column names it."""
    flat = flat_column(str(where.netlist))
    return f"{column}.{path.replace('.', '_')}" if flat else f"{column}.{path}"


def cell_preset(where, column, row, value):
    """A cell's stored value at power-up, given on Q alone.

    The cell's own inverters set QB from Q in the operating point. Every .ic node adds to the time of
    each operating-point iteration (ngspice scans the node list for each one), and a read deck with
    both nodes of its 256 cells preset spent 33 s there against 18 s with Q alone (README, Time steps).
    """
    return f".ic v({column_net(where, column, f'xc{row}.q')})={value * where.vdd:g}"


def power_up(where, contents=None, heavy=1, early=1):
    """A deliberate power-up state for every bistable node of the macro.

    Without it the operating point starts from latches balanced at mid-supply and needs minutes of
    gmin stepping. The contents default to zero in every cell; benches that read only what they have
    written do not depend on them.
    """
    contents = contents or {}
    vdd = where.vdd
    lines = []
    for row in range(ROWS):
        for bit, value in enumerate(bits(contents.get(row, 0), BITS)):
            column = f"xm.xcol{bit}"
            lines.append(cell_preset(where, column, row, value))
    for bit in range(BITS):
        column = f"xm.xcol{bit}"
        lines.append(f".ic v({column}.rbl)={vdd:g} v(xm.rd{bit})=0 v({column_net(where, column, 'xlat.s')})=0"
                     f" v({column_net(where, column, 'xlat.sb')})={vdd:g}")
    return lines + replica_preset("xm.xrep", "xm.rdr", vdd, heavy, early)


def macro_deck(where, title, name, code, contents, cycles, metered=False, stop=None):
    """The whole macro through the given cycles at one code, from the given contents, metering its supply.

    With metered, the macro is the bench-only copy of rw_macro whose block groups each take VDD through
    their own 0 V source (metered_macro), and each group's current is saved as well. The run ends at
    stop, or one cycle after the last.
    """
    lines = deck_head(title, where)
    sources, count = stimulus(cycles, [code] * len(cycles), where.vdd)
    lines += sources
    saves = ["v(clk)", "i(vdd)"] + [f"v(q{bit})" for bit in range(BITS)]
    if metered:
        lines += metered_macro().split("\n")
        saves += [group_current(group) for group in SUPPLY_GROUPS]
    lines += wrap_instance("XM", macro_pins(), METERED if metered else "rw_macro")
    for bit in range(BITS):
        lines += next_stage(f"q{bit}")
    lines += next_stage("rpass")
    lines += power_up(where, contents)
    lines += transient(stop or edge_time(count), saves, name, setting=ENERGY)
    return "\n".join(lines) + "\n"


# Supply of each block group, for the energy breakdown

# Instances of rw_macro by block group, matched on the instance name.
SUPPLY_GROUPS = {
    "rep": r"XREP",
    "ctrl": r"XCTRL",
    "rdec": r"XRDEC",
    "dly": r"XDLY",
    "wdrv": r"XWD\d+",
    "wdec": r"XWDEC",
    "col": r"XCOL\d+",
}
METERED = "rw_macro_metered"


def group_current(group):
    """The saved current of a group's meter, positive from VDD into the group."""
    return f"i(v.xm.vi_{group})"


def metered_macro():
    """rw_macro as the generator wrote it, with each block group fed from VDD through its own 0 V source.

    This is a bench-only top level, derived from spice/rw_macro.spice line by line at run time, so that
    the breakdown reads the netlist that the other benches use. The 0 V sources are ammeters of the
    bench; the product netlist has one VDD pin and no source. Every instance must fall in one group and
    take VDD on exactly one pin, and no other element may touch VDD, or the split fails.
    """
    text = (ROOT / "spice" / "rw_macro.spice").read_text()
    cards_in = cards(re.search(r"(?ims)^\.subckt\s+rw_macro\b.*?^\.ends\b[^\n]*", text).group(0))
    body = []
    for card in cards_in:
        words = card.replace("\n+", " ").split()
        if not words or words[0].startswith("*"):
            body.append(card)
            continue
        head = words[0].lower()
        if head == ".subckt":
            body.append(re.sub(r"(?i)^\.subckt\s+rw_macro\b", f".subckt {METERED}", card))
            continue
        if head == ".ends":
            body += [f"Vi_{group} VDD VDD_{group} 0 $ bench ammeter of the {group} group" for group in SUPPLY_GROUPS]
            body.append(f".ends {METERED}")
            continue
        group = next((g for g, pattern in SUPPLY_GROUPS.items() if re.fullmatch(pattern, words[0], re.I)), None)
        if group is None or words.count("VDD") != 1:
            raise SimulationError(f"rw_macro line {words[0]} has no supply group or not one VDD pin")
        body.append(re.sub(r"(?<=\s)VDD(?=\s)", f"VDD_{group}", card))
    return "\n".join(body)


# Trim search on the replica fixture

def search_schedule(probes_first=False):
    """RE and TRIM for each cycle: warm-up reads, then an idle cycle and four reads at each code.

    Two more reads at code 0 follow, each followed by an idle cycle. Reads alternate in direction, so
    one of them fails whatever the power-up state, and RPASS must then hold its fail through the idle
    cycle. With probes_first they come straight after the warm-up, for a search that ends at its first
    passing code as the engine's does.
    """
    read, codes, checks = [0] + [1] * (SEARCH_WARMUP - 1), [0] * SEARCH_WARMUP, []

    def probes():
        for _ in range(2):
            for kind, level in (("probe", 1), ("idle", 0)):
                read.append(level)
                codes.append(trim.CODES[0])
                checks.append((kind, trim.CODES[0], len(read) - 1))

    if probes_first:
        probes()
    for code in trim.CODES:
        read.append(0)
        codes.append(code)
        checks.append(("idle", code, len(read) - 1))
        for _ in range(trim.READS_PER_CODE):
            read.append(1)
            codes.append(code)
            checks.append(("read", code, len(read) - 1))
    if not probes_first:
        # The first idle cycle is where TRIM returns to code 0.
        read.append(0)
        codes.append(trim.CODES[0])
        checks.append(("idle", trim.CODES[0], len(read) - 1))
        probes()
    return read, codes, checks


def code_idles(checks):
    """The idle check just before each code's first read, in code order."""
    return [next(checks[index - 1] for index, (kind, code, _) in enumerate(checks) if kind == "read" and code == wanted)
            for wanted in trim.CODES]


# Cells of the read-path columns that the search fixture reads in turn, and what they hold. Columns
# alternate between two opposite phases, so each direction of a data column meets each direction of
# the replica: a rising bitline and a fast replica read in the same cycle is the tight pairing.
COLUMN_ROWS = (0, 1, 2, 3)
COLUMN_PHASES = ((1, 0, 1, 0), (0, 1, 0, 1))


def column_data(count):
    """What each of count data columns holds in COLUMN_ROWS, even columns in one phase, odd in the other."""
    return tuple(COLUMN_PHASES[index % 2] for index in range(count))


@dataclass
class Search:
    result: trim.TrimResult
    idle_flips: int
    after_fail: int
    raw: object
    read: list
    codes: list
    checks: list


def read_rows(read):
    """The column row read in each cycle: the four cells in turn, so every read changes the datum."""
    rows, count = [], 0
    for level in read:
        rows.append(COLUMN_ROWS[count % len(COLUMN_ROWS)] if level else 0)
        count += level
    return rows


def load_data(read):
    """D of the strobe's load latches: flips on every read, as a column whose datum changes."""
    levels, value = [], 0
    for level in read:
        value ^= level
        levels.append(value)
    return levels


def fixture_deck(where, read, codes, name, heavy=1, early=1, columns=0, temp=None, max_step=None, run_lines=("run",),
                 extra_saves=(), stop=None):
    """The replica fixture through the given reads and codes, started with the replica lines as given.

    With columns, that many data columns hang on the read decoder and are read on every read cycle, and
    latches take the other columns' share of the strobe. Each column is its own instance, so each draws
    its own mismatch. The run ends at stop, or one cycle after the last read.
    """
    cycles = len(read) + 1
    vdd = where.vdd
    lines = deck_head(f"{name} on the replica fixture", where)
    # The last .temp of a deck is the one that ngspice takes.
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += driven("clk", clock(cycles, vdd)) + driven("re", pwl(read + [0], vdd))
    for bit, levels in enumerate(code_levels(trim_schedule(codes))):
        lines += driven(f"trim{bit}", pwl(levels, vdd))
    rows = read_rows(read)
    for bit in range(4):
        lines += driven(f"ra{bit}", pwl([(row >> bit) & 1 for row in rows] + [0], vdd)) if columns else [f"Vra{bit} ra{bit} 0 0"]
    lines += ["Vwe we 0 0", *[f"Vwa{bit} wa{bit} 0 0" for bit in range(4)]]
    lines += ["XCTRL clk re we ra0 ra1 ra2 ra3 wa0 wa1 wa2 wa3 dly rdr rq rap0 rap1 rap2 rap3 wap0 wap1 wap2 wap3 rwlen wwlen len"
              " wlen tgl stb rpass vdd 0 rw_ctrl"]
    lines += ["XRDEC rap0 rap1 rap2 rap3 rwlen " + " ".join(f"rwl{row}" for row in range(ROWS)) + " "
              + " ".join(f"rwlb{row}" for row in range(ROWS)) + " rwlr rwlbr vdd 0 rw_rdec"]
    lines += ["XREP rwlr rwlbr tgl len stb arr rdr rq vdd 0 rw_replica", "XDLY arr trim0 trim1 trim2 dly vdd 0 rw_delay"]
    lines += replica_preset("xrep", "rdr", vdd, heavy, early)

    # strobe load: latches whose data flips on every read, as in the macro
    loads = BITS - columns
    lines += driven("ld", pwl(load_data(read) + [0], vdd))
    lines += [f"XSL{bit} ld stb sq{bit} vdd 0 rw_latch" for bit in range(loads)]
    lines += [f".ic v(xsl{bit}.s)=0 v(xsl{bit}.sb)={vdd:g}" for bit in range(loads)]
    # No write drivers: with WE low the control holds WLEN low, so their latch enables never switch.
    lines += next_stage("rpass")
    saves = ["v(clk)", "v(rpass)", "v(stb)", "v(arr)", "v(rdr)", "v(rq)", "v(tgl)", "v(xrep.rdd)", *extra_saves]

    if columns:
        # write port idle, holding a one
        lines += ["Rwwl wwl 0 200", f"Rwbl wbl vdd {SOURCE_OHMS}", f"Rwblb wblb 0 {SOURCE_OHMS}"]
        for index, data in enumerate(column_data(columns)):
            instance, first = f"xcol{index}", data[0]
            lines += wrap_instance(instance.upper(), ["wbl", "wblb", *["wwl"] * ROWS, *[f"rwl{row}" for row in range(ROWS)],
                                                  *[f"rwlb{row}" for row in range(ROWS)], "stb", f"rd{index}", f"q{index}",
                                                  "vdd", "0"], "rw_column")
            lines += next_stage(f"q{index}")
            for row in range(ROWS):
                value = data[COLUMN_ROWS.index(row)] if row in COLUMN_ROWS else 0
                lines.append(cell_preset(where, instance, row, value))
            # RD and Q start at the opposite of the first datum read, so that read moves them too
            lines.append(f".ic v({instance}.rbl)={first * vdd:g} v(rd{index})={(1 - first) * vdd:g}"
                         f" v({column_net(where, instance, 'xlat.s')})={(1 - first) * vdd:g}"
                         f" v({column_net(where, instance, 'xlat.sb')})={first * vdd:g}")
            saves += [f"v(rd{index})", f"v(q{index})"]
    lines += transient(stop or edge_time(cycles), saves, name, max_step, run_lines)
    return "\n".join(lines) + "\n"


def search_deck(where, heavy=1, early=1, stop=False, extra_saves=(), hold=False):
    """The replica fixture through a whole search, or with stop until its first passing code.

    With hold as well, the run ends one idle cycle after the first passing code instead.
    """
    read, codes, checks = search_schedule(probes_first=hold)
    # A corner may ask for the search at another temperature than the rest of the bench.
    given = corner_parameter("search_temp")
    temp = None if given is None else float(given)
    if temp is not None:
        print(f"search: at {temp:g} C", file=sys.stderr)
    run_lines = ("run",)
    if stop:
        reads = [edge_time(cycle) + CYCLE_SAMPLE for kind, code, cycle in checks if kind == "read"]
        idles = [edge_time(cycle) + CYCLE_SAMPLE for kind, code, cycle in code_idles(checks)]
        run_lines = run_to_first_pass(reads, where.vdd, idles if hold else None)
    text = fixture_deck(where, read, codes, "search", heavy, early, temp=temp, run_lines=run_lines, extra_saves=extra_saves)
    return text, (read, codes, checks)


def run_search(where, heavy=1, early=1, stop=False, extra_saves=(), hold=False):
    """The trim search from RPASS after each read, and RPASS's changes in idle cycles.

    Besides the search result it counts the idle cycles in which RPASS changed, and the idle cycles
    that followed a failed read, which is what exercises the hold. With stop the run ends after the
    first code whose four reads pass (with hold, one idle cycle later), and only the cycles that it
    reached are counted.
    """
    text, (read, codes, checks) = search_deck(where, heavy, early, stop, extra_saves, hold)
    raw = run(text, "search", where)
    time, flag = raw.scale, raw["v(rpass)"]
    if stop:
        checks = [check for check in checks if edge_time(check[2]) + CYCLE_SAMPLE <= time[-1]]
        read = [level for cycle, level in enumerate(read) if edge_time(cycle) + CYCLE_SAMPLE <= time[-1]]
    passes, idle_flips, after_fail, last = {code: [] for code in trim.CODES}, 0, 0, None
    for kind, code, cycle in checks:
        value = edges.logic_at(time, flag, edge_time(cycle) + CYCLE_SAMPLE, where.vdd)
        if kind == "read":
            passes[code].append(value)
        if kind == "idle" and last is not None:
            idle_flips += value != last
            after_fail += last == 0
        last = value
    if stop:
        passes = {code: reads for code, reads in passes.items() if reads}
    return Search(trim.search(passes, stopped=stop), idle_flips, after_fail, raw, read, codes, checks)


def report_search(search, vdd):
    """The search's RPASS readings and reason on stderr, and its code, first pass and missed strobes as figures."""
    found = search.result
    slacks = replica_slack(search, vdd)
    for code, reads in found.passes.items():
        shown = " ".join("none" if value is None else f"{value * 1e12:.0f}" for value in slacks.get(code, []))
        print(f"search: code {code} RPASS {' '.join(str(int(value)) for value in reads)} slack ps {shown}", file=sys.stderr)
    print(f"search: {found.reason}", file=sys.stderr)
    report("trim_code", found.code)
    report("first_pass_code", -1 if found.first_pass is None else found.first_pass)
    # The replica's slack at the codes on either side of the decision, so that a code that moves
    # between integration settings can be told from a race inside the tolerance.
    if found.first_pass is not None:
        for figure, code in (("slack_first_pass_ns", found.first_pass), ("slack_below_first_pass_ns", found.first_pass - 1)):
            timed = [value for value in slacks.get(code, []) if value is not None]
            if timed:
                report(figure, min(timed) * 1e9)
    report("unstrobed_reads", unstrobed_reads(search, vdd))
    report("replica_read_ns", replica_read(search, vdd) * 1e9)
    return found


def replica_read(search, vdd):
    """Mean time from the clock edge to RDR at half supply over the search's reads that moved RDR.

    A count such as the code can be equal in every mismatch sample; this time is the analog figure
    that shows each sample's draw.
    """
    time, clk, rdr = search.raw.scale, search.raw["v(clk)"], search.raw["v(rdr)"]
    times = []
    for cycle, level in enumerate(search.read):
        start, end = edge_time(cycle), edge_time(cycle + 1)
        if not level or end > time[-1]:
            continue
        edge = edges.first_crossing(time, clk, vdd / 2, "rise", start - 0.5e-9, end)
        moved = edges.crossings(time, rdr, vdd / 2, "either", edge, end)
        if moved.size:
            times.append(float(moved[0]) - edge)
    if not times:
        raise edges.MeasureError("RDR moved in no read of the search")
    return sum(times) / len(times)


def replica_slack(search, vdd):
    """Each searched code's reads as the end of the strobe pulse less the arrival of the replica latch's input.

    Both are taken at half supply: STB falling, and RDD in either direction. The latch takes its datum
    while the pulse is high, so a read passes once this slack exceeds the little that the latch needs
    to flip. A read in which STB or RDD does not cross has no slack (None).
    """
    time, strobe, data, clk = search.raw.scale, search.raw["v(stb)"], search.raw["v(xrep.rdd)"], search.raw["v(clk)"]
    slacks = {}
    for kind, code, cycle in search.checks:
        if kind != "read":
            continue
        start, end = edge_time(cycle), edge_time(cycle + 1)
        edge = edges.crossings(time, clk, vdd / 2, "rise", start - 0.5e-9, end)
        if edge.size == 0:
            slacks.setdefault(code, []).append(None)
            continue
        fired = edges.crossings(time, strobe, vdd / 2, "fall", edge[0], end)
        moved = edges.crossings(time, data, vdd / 2, "either", edge[0], end)
        slacks.setdefault(code, []).append(float(fired[0] - moved[0]) if fired.size and moved.size else None)
    return slacks


def unstrobed_reads(search, vdd):
    """Read cycles of the search in which STB never reached half supply."""
    time, strobe = search.raw.scale, search.raw["v(stb)"]
    missed = 0
    for cycle, level in enumerate(search.read):
        if level:
            missed += edges.crossings(time, strobe, vdd / 2, "rise", edge_time(cycle), edge_time(cycle + 1)).size == 0
    return missed


def window(raw, start, stop):
    """The samples of raw from start to stop; a run that ended before stop fails, so no energy is taken from part of it."""
    time = raw.scale
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise edges.MeasureError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not the window {start:.4g} to {stop:.4g} s")
    return (time >= start) & (time <= stop)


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
