"""Model bench: block runs give the model its parameters, then the model and the transistors read alike."""

import re
import subprocess
import sys

import numpy as np

from benches import harness
from benches.harness import BITS, CYCLE_SAMPLE, ROWS, SOURCE_OHMS, edge_time, report
from benches.readpath import READS
from meas import edges

RTL = [harness.ROOT / "rtl" / "rw_macro_model.sv", harness.ROOT / "rtl" / "rw_trim.sv", harness.ROOT / "tb" / "rw_model_read.sv"]
ICARUS_SECONDS = 120
SEARCH_SAVES = ("v(rwlen)", "v(rwlr)", "v(dly)", "v(xrep.rdd)", "i(vdd)")

# column run: each cycle reads one row; rows 0 to 3 change RD, row 4 repeats row 3's datum
COLUMN_READ_DATA = (1, 0, 1, 0, 0)
COLUMN_WRITE_ROW = 8
# The strobe comes late in the column run, 0.5 ns before the wordline closes with the clock's high
# phase, so that RD has settled at every corner.
COLUMN_STROBE_AT = harness.PERIOD / 2 - 0.5e-9
COLUMN_WORDLINE = (1.0e-9, harness.PERIOD / 2)


def median(values, what):
    if not values:
        raise edges.MeasureError(f"no {what} measured")
    return float(np.median(values))


def cycle_energy(time, current, vdd, start, stop):
    """Energy drawn from a supply source between two times (its current flows out of the + node)."""
    inside = (time >= start) & (time <= stop)
    return -vdd * float(np.trapezoid(current[inside], time[inside]))


# replica fixture: control, decoder, replica and delay

def search_parameters(search, vdd):
    raw, half = search.raw, vdd / 2
    time, end = raw.scale, raw.scale[-1]
    wordline, enable, arrival, strobe_path, width = [], [], {"rise": [], "fall": []}, [], []
    replica, idle_energy, read_energy = {"rise": [], "fall": []}, [], []
    # The first read is the one after an out-of-step power-up, and the first cycle is the power-up itself.
    first_read = search.read.index(1)
    for cycle, level in enumerate(search.read):
        start, stop = edge_time(cycle), min(edge_time(cycle + 1), end)
        if cycle == 0 or stop - start < CYCLE_SAMPLE:
            continue
        energy = cycle_energy(time, raw["i(vdd)"], vdd, start, stop)
        if not level:
            idle_energy.append(energy)
            continue
        read_energy.append(energy)
        if cycle == first_read:
            continue
        clk = edges.first_crossing(time, raw["v(clk)"], half, "rise", start - 0.5e-9, stop)
        rwlen = edges.first_crossing(time, raw["v(rwlen)"], half, "rise", clk, stop)
        enable.append(rwlen - clk)
        wordline.append(edges.first_crossing(time, raw["v(rwlr)"], half, "rise", rwlen, stop) - rwlen)
        direction = "rise" if edges.logic_at(time, raw["v(rdr)"], start + CYCLE_SAMPLE, vdd) else "fall"
        arr = edges.first_crossing(time, raw["v(arr)"], half, "rise", clk, stop)
        arrival[direction].append(arr - clk)
        replica[direction].append(edges.first_crossing(time, raw["v(xrep.rdd)"], half, "either", clk, stop) - clk)
        dly = edges.first_crossing(time, raw["v(dly)"], half, "rise", arr, stop)
        rise = edges.first_crossing(time, raw["v(stb)"], half, "rise", dly, stop)
        strobe_path.append(rise - dly)
        width.append(edges.first_crossing(time, raw["v(stb)"], half, "fall", rise, stop) - rise)
    idle = median(idle_energy, "idle cycle energy")
    return {
        "t_clk_rwlen": median(enable, "CLK to RWLEN"),
        "t_rwlen_rwl": median(wordline, "RWLEN to RWLR"),
        "t_clk_arr_rise": median(arrival["rise"], "CLK to ARR, replica rising"),
        "t_clk_arr_fall": median(arrival["fall"], "CLK to ARR, replica falling"),
        "t_dly_stb": median(strobe_path, "DLY to STB"),
        "t_stb_width": median(width, "STB width"),
        "t_clk_rdd_rise": median(replica["rise"], "CLK to RDD, replica rising"),
        "t_clk_rdd_fall": median(replica["fall"], "CLK to RDD, replica falling"),
    }, idle, median(read_energy, "read cycle energy") - idle


# delay line alone

def delay_deck(where):
    lines = harness.deck_head("rw_delay at codes 0 to 7", where)
    # ARR from a kit inverter, as the replica's detector drives it
    # ARR falls half a period after it rises, as in a read cycle
    fall = 0.5e-9 + harness.PERIOD / 2
    lines.append(f"Vsrc src 0 PWL(0 {where.vdd:g} 0.5n {where.vdd:g} 0.6n 0 {fall:.4e} 0 {fall + 0.1e-9:.4e} {where.vdd:g})")
    saves = []
    for code in range(8):
        for bit in range(3):
            lines.append(f"Rt{code}{bit} t{code}{bit} {'vdd' if code >> bit & 1 else '0'} {SOURCE_OHMS}")
        lines += [f"Rs{code} src a{code} {SOURCE_OHMS}",
                  f"XPD{code} in{code} a{code} vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1",
                  f"XND{code} in{code} a{code} 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86",
                  f"XDUT{code} in{code} t{code}0 t{code}1 t{code}2 out{code} vdd 0 rw_delay"]
        lines += harness.next_stage(f"out{code}")
        saves += [f"v(in{code})", f"v(out{code})"]
    lines += harness.transient(harness.PERIOD - 1e-9, saves, "delay", 20e-12)
    return "\n".join(lines) + "\n"


def delay_parameters(where):
    raw, half = harness.run(delay_deck(where), "delay", where), where.vdd / 2
    found = {}
    for code in range(8):
        start = edges.first_crossing(raw.scale, raw[f"v(in{code})"], half, "rise")
        found[f"t_delay_{code}"] = edges.first_crossing(raw.scale, raw[f"v(out{code})"], half, "rise", start) - start
    return found


# output latches alone: how late after STB a datum may still arrive

CAPTURE_STROBE_AT = 2.0e-9
CAPTURE_OFFSETS = np.round(np.arange(-0.1e-9, 0.8e-9 + 1e-12, 30e-12), 13)


def capture_deck(where, width):
    vdd = where.vdd
    lines = harness.deck_head("rw_latch against late data", where)
    lines += [f"Vstbn stbn_src 0 {pulses([0], CAPTURE_STROBE_AT, CAPTURE_STROBE_AT + width, vdd)}",
              f"Rstbn stbn_src stbn {SOURCE_OHMS}",
              "XPS stb stbn vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98",
              "XNS stb stbn 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78"]
    saves = ["v(stb)"]
    for index, offset in enumerate(CAPTURE_OFFSETS):
        for new in (0, 1):
            name = f"{'r' if new else 'f'}{index}"
            # D from a kit inverter, as the receiver drives it; the source is the inverse of D
            start = CAPTURE_STROBE_AT + offset
            lines += [f"Vd{name} a{name}_src 0 PWL(0 {new * vdd:g} {start:.4e} {new * vdd:g} {start + 0.05e-9:.4e} {(1 - new) * vdd:g})",
                      f"Rd{name} a{name}_src a{name} {SOURCE_OHMS}",
                      f"XPD{name} d{name} a{name} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                      f"XND{name} d{name} a{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                      f"XL{name} d{name} stb q{name} vdd 0 rw_latch",
                      f".ic v(xl{name}.s)={(1 - new) * vdd:g} v(xl{name}.sb)={new * vdd:g}"]
            lines += harness.next_stage(f"q{name}")
            saves += [f"v(d{name})", f"v(q{name})"]
    lines += harness.transient(CAPTURE_STROBE_AT + 3e-9, saves, "capture", 10e-12)
    return "\n".join(lines) + "\n"


def capture_window(where, width):
    """The latest D arrival after STB rises, both at half supply, that the latch still takes in both directions."""
    raw, vdd = harness.run(capture_deck(where, width), "capture", where), where.vdd
    time, half = raw.scale, vdd / 2
    strobe = edges.first_crossing(time, raw["v(stb)"], half, "rise")
    latest = []
    for new, prefix in ((1, "r"), (0, "f")):
        taken, missed = None, False
        for index in range(len(CAPTURE_OFFSETS)):
            arrival = edges.first_crossing(time, raw[f"v(d{prefix}{index})"], half, "rise" if new else "fall")
            if edges.logic_at(time, raw[f"v(q{prefix}{index})"], time[-1], vdd) != new:
                missed = True
                break
            taken = arrival - strobe
        direction = "rising" if new else "falling"
        if taken is None:
            raise edges.MeasureError(f"no latch took a {direction} datum, even ahead of STB")
        # A latch that takes even the latest datum gives no window, only a bound, so it is no figure.
        if not missed:
            raise edges.MeasureError(f"every latch took a {direction} datum, up to {CAPTURE_OFFSETS[-1] * 1e9:g} ns after STB")
        latest.append(taken)
    return min(latest)


# one data column alone, with a row driver, a strobe driver and a write driver

def row_driver(name, gate, rwl, rwlb):
    return [f"XP{name}W {rwl} {gate} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"XN{name}W {rwl} {gate} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"XP{name}X {name}x {gate} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            f"XN{name}X {name}x {gate} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"XP{name}B {rwlb} {name}x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"XN{name}B {rwlb} {name}x 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            # the other 15 columns: their read gates, and their wire from the extracted column
            f"XL{name}N 0 {rwl} 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18",
            f"XL{name}P vdd {rwlb} vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58",
            f"C{name}W {rwl} 0 25f", f"C{name}B {rwlb} 0 24f"]


def pulses(cycles, open_at, close_at, vdd, active_low=True):
    """PWL of a pulse in each listed cycle, from open_at to close_at after the cycle's start."""
    rest, active = (vdd, 0) if active_low else (0, vdd)
    points = [(0.0, rest)]
    for cycle in cycles:
        start = cycle * harness.PERIOD
        points += [(start + open_at, rest), (start + open_at + 0.1e-9, active), (start + close_at, active),
                   (start + close_at + 0.1e-9, rest)]
    return "PWL(" + " ".join(f"{time:.4e} {volts:.4g}" for time, volts in points) + ")"


def column_deck(where):
    vdd = where.vdd
    reads = len(COLUMN_READ_DATA)
    cycles = reads + 2
    lines = harness.deck_head("one data column: reads, then a write", where)
    lines.append(f"Vcol vcol 0 {vdd:g}")
    lines.append(f"Vwr vwr 0 {vdd:g}")

    # the column on its own supply
    lines += harness.wrap_instance("XCOL", ["wbl", "wblb", *[f"wwl{row}" for row in range(ROWS)], *[f"rwl{row}" for row in range(ROWS)],
                                            *[f"rwlb{row}" for row in range(ROWS)], "stb", "rd", "q", "vcol", "0"], "rw_column")
    lines += harness.next_stage("q")

    # read rows: row N in cycle N, the others held off
    for row in range(ROWS):
        if row < reads:
            lines += [f"Vnb{row} nb{row}_src 0 {pulses([row], *COLUMN_WORDLINE, vdd)}", f"Rnb{row} nb{row}_src nb{row} {SOURCE_OHMS}"]
            lines += row_driver(f"r{row}", f"nb{row}", f"rwl{row}", f"rwlb{row}")
        else:
            lines += [f"Rrwl{row} rwl{row} 0 {SOURCE_OHMS}", f"Rrwlb{row} rwlb{row} vdd {SOURCE_OHMS}"]

    # strobe driver with the other latches' share
    lines += [f"Vstbn stbn_src 0 {pulses(range(reads), COLUMN_STROBE_AT, COLUMN_STROBE_AT + 0.5e-9, vdd)}",
              f"Rstbn stbn_src stbn {SOURCE_OHMS}",
              "XPS stb stbn vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98",
              "XNS stb stbn 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78",
              "XLS 0 stb 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02",
              "Cstb stb 0 23f"]  # the other columns' extracted STB wire and the undrawn 2 fF

    # write: bitline drivers on their own supply, a one into the cell that holds a zero
    write = reads
    lines += [f"Vwd wd_src 0 PWL(0 {vdd:g} {write * harness.PERIOD - 1e-9:.4e} {vdd:g} {write * harness.PERIOD - 0.9e-9:.4e} 0)",
              f"Rwd wd_src wdn {SOURCE_OHMS}",
              "XPW1 wbl wdn vwr vwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XNW1 wbl wdn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              "XPW2 wdp wdn vwr vwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
              "XNW2 wdp wdn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
              "XPW3 wblb wdp vwr vwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XNW3 wblb wdp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              f"Vwwl wwln_src 0 {pulses([write], *COLUMN_WORDLINE, vdd)}", f"Rwwl wwln_src wwln {SOURCE_OHMS}",
              f"XPWW wwl{COLUMN_WRITE_ROW} wwln vwr vwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              f"XNWW wwl{COLUMN_WRITE_ROW} wwln 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"]
    lines += [f"Rwwl{row} wwl{row} 0 {SOURCE_OHMS}" for row in range(ROWS) if row != COLUMN_WRITE_ROW]

    # contents, and RD and Q as after a read of 0
    for row in range(ROWS):
        value = COLUMN_READ_DATA[row] if row < reads else 0
        lines.append(harness.cell_preset(where, "xcol", row, value))
    lines.append(f".ic v(xcol.rbl)={vdd:g} v(rd)=0 v({harness.column_net(where, 'xcol', 'xlat.s')})=0"
                 f" v({harness.column_net(where, 'xcol', 'xlat.sb')})={vdd:g}")

    saves = ["v(stb)", "v(rd)", "v(q)", "i(vcol)", "i(vwr)", *[f"v(rwl{row})" for row in range(reads)]]
    lines += harness.transient(cycles * harness.PERIOD, saves, "column", 20e-12)
    return "\n".join(lines) + "\n"


def column_parameters(where):
    raw, vdd = harness.run(column_deck(where), "column", where), where.vdd
    time, half = raw.scale, vdd / 2
    access, strobe_to_q, changed, unchanged = {"rise": [], "fall": []}, [], [], None
    last = 0
    for row, value in enumerate(COLUMN_READ_DATA):
        start, stop = row * harness.PERIOD, (row + 1) * harness.PERIOD
        energy = cycle_energy(time, raw["i(vcol)"], vdd, start, stop)
        if value == last:
            unchanged = energy
            continue
        direction = "rise" if value else "fall"
        rwl = edges.first_crossing(time, raw[f"v(rwl{row})"], half, "rise", start, stop)
        access[direction].append(edges.first_crossing(time, raw["v(rd)"], half, direction, rwl, stop) - rwl)
        stb = edges.first_crossing(time, raw["v(stb)"], half, "rise", start, stop)
        strobe_to_q.append(edges.first_crossing(time, raw["v(q)"], half, direction, stb, stop) - stb)
        changed.append(energy)
        last = value
    write = len(COLUMN_READ_DATA)
    wrote = cycle_energy(time, raw["i(vwr)"], vdd, (write - 1) * harness.PERIOD, (write + 1) * harness.PERIOD)
    if unchanged is None:
        raise edges.MeasureError("the column run has no read that keeps its datum")
    return {
        "t_rwl_rd_rise": median(access["rise"], "RWL to RD, rising"),
        "t_rwl_rd_fall": median(access["fall"], "RWL to RD, falling"),
        "t_stb_q": median(strobe_to_q, "STB to Q"),
    }, unchanged, median(changed, "energy of a changing read") - unchanged, wrote


# transistor reference: the read-path fixture with two data columns at the searched code
REFERENCE_COLUMNS = 2

def reference_clk_to_q(where, code):
    text = harness.fixture_deck(where, READS, [code] * len(READS), "reads", columns=REFERENCE_COLUMNS)
    raw, half = harness.run(text, "reads", where), where.vdd / 2
    time, worst = raw.scale, []
    reads = [cycle for cycle, level in enumerate(READS) if level]
    # As in the model's read bench, the first read only sets the columns' last datum.
    for cycle in reads[1:]:
        start, stop = edge_time(cycle), edge_time(cycle + 1)
        clk = edges.first_crossing(time, raw["v(clk)"], half, "rise", start - 0.5e-9, stop)
        worst.append(max(edges.first_crossing(time, raw[f"v(q{column})"], half, "either", clk, stop) - clk
                         for column in range(REFERENCE_COLUMNS)))
    return max(worst)


# the model in Icarus

def run_model(where, parameters, code):
    params = where.folder / "model_params.txt"
    params.write_text("".join(f"{name} {value:.6g}\n" for name, value in parameters.items()))
    build = where.folder / "model.vvp"
    steps = [["iverilog", "-g2012", "-o", str(build), *map(str, RTL)],
             ["vvp", "-n", str(build), f"+params={params}", f"+code={code}", f"+period_ns={harness.PERIOD * 1e9:g}"]]
    for step in steps:
        try:
            done = subprocess.run(step, cwd=where.folder, capture_output=True, text=True, timeout=ICARUS_SECONDS)
        except subprocess.TimeoutExpired:
            raise harness.SimulationError(f"{step[0]} had not finished after {ICARUS_SECONDS} s") from None
        (where.folder / f"{step[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise harness.SimulationError(f"{step[0]} failed (exit {done.returncode}); log in {where.folder / (step[0] + '.log')}")
    return figures(done.stdout, ("clk_to_q_ns", "q_errors", "model_code", "model_first_pass"))


def figures(text, names):
    """Each named figure from the model run's output, exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise harness.SimulationError(f"the model run printed {name} {len(values)} times")
        found[name] = float(values[0])
    return found


def main():
    where = harness.conditions()
    vdd = where.vdd

    # block runs
    search = harness.run_search(where, heavy=1, early=0, stop=True, extra_saves=SEARCH_SAVES)
    found = search.result
    print(f"search: {found.reason}", file=sys.stderr)
    replica, idle, read_fixed = search_parameters(search, vdd)
    replica["t_capture"] = capture_window(where, replica.pop("t_stb_width"))
    delay = delay_parameters(where)
    column, unchanged, per_bit, write = column_parameters(where)

    # Times in ns and energies in pJ. The fixture's read energy has the control, decoder, replica,
    # delay and strobe; each of the 16 columns adds its share of a read that keeps its datum.
    parameters = {name: value * 1e9 for name, value in {**replica, **delay, **column}.items()}
    parameters.update(e_idle=idle * 1e12, e_read_fixed=(read_fixed + BITS * unchanged) * 1e12,
                      e_read_bit=per_bit * 1e12, e_write=BITS * write * 1e12)
    for name, value in parameters.items():
        report(name, value)
    steps = np.diff([parameters[f"t_delay_{code}"] for code in range(8)])
    report("step_min_ns", float(steps.min()))
    report("step_max_ns", float(steps.max()))

    # the model against the transistors, at the searched code
    reference = reference_clk_to_q(where, found.code) * 1e9
    model = run_model(where, parameters, found.code)
    report("trim_code", found.code)
    report("first_pass_code", -1 if found.first_pass is None else found.first_pass)
    report("reference_clk_to_q_ns", reference)
    report("model_clk_to_q_ns", model["clk_to_q_ns"])
    report("model_q_errors", int(model["q_errors"]))
    report("model_code", int(model["model_code"]))
    report("model_first_pass", int(model["model_first_pass"]))
    report("access_error_pct", 100 * abs(model["clk_to_q_ns"] - reference) / reference)


if __name__ == "__main__":
    harness.run_bench(main, "model")
