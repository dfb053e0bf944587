"""Logic bench: the trim-search engine around the macro model, and the engine's reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC_SOURCES = ["tb/rw_logic_tb.sv", "rtl/rw_trim.sv", "rtl/rw_macro_model.sv"]
RESET_SOURCES = ["tb/rw_trim_reset.sv", "rtl/rw_trim.sv"]
COMPILE_SECONDS = 120
RUN_SECONDS = 120

# Typical-like timing. The strobe fires 1.55 + 0.15 * code ns after CLK in a read whose replica
# rises and 1.50 + 0.15 * code ns in one whose replica falls, so each case's two replica times
# below place its first passing code. The binding direction alternates from case to case.
BASE_PARAMS = """\
t_clk_rwlen 0.15
t_rwlen_rwl 0.30
t_rwl_rd_rise 0.80
t_rwl_rd_fall 0.70
t_clk_arr_rise 1.00
t_clk_arr_fall 0.95
t_delay_0 0.40
t_delay_1 0.55
t_delay_2 0.70
t_delay_3 0.85
t_delay_4 1.00
t_delay_5 1.15
t_delay_6 1.30
t_delay_7 1.45
t_dly_stb 0.15
t_capture 0.20
t_stb_q 0.20
e_idle 0.5
e_read_fixed 1.0
e_read_bit 0.1
e_write 1.5
"""

# name, t_clk_rdd_rise, t_clk_rdd_fall, first passing code (-1 for none), one direction only,
# and the read (code, read 1 to 4) that the bench fails on its way to the engine
CASES = [
    ("first_pass_0", 1.70, 1.65, 0, 0, None),
    ("first_pass_1", 1.85, 1.60, 1, 0, None),
    ("first_pass_2", 1.80, 1.95, 2, 0, None),
    ("first_pass_3", 2.15, 1.90, 3, 0, None),
    ("first_pass_4", 2.15, 2.25, 4, 0, None),
    ("first_pass_5", 2.45, 2.20, 5, 0, None),
    ("first_pass_6", 2.40, 2.55, 6, 0, None),
    ("first_pass_7", 2.75, 2.50, 7, 0, None),
    ("no_pass", 3.20, 3.20, -1, 0, None),
    # The falling replica arrives well after the last strobe, so only rising reads pass.
    ("fall_never_passes", 1.85, 6.20, -1, 1, None),
    # Code 3 passes on the replica, but one of its reads reaches the engine failed.
    ("code_3_read_1_failed", 2.15, 1.90, 4, 0, (3, 1)),
    ("code_3_read_2_failed", 2.15, 1.90, 4, 0, (3, 2)),
    ("code_3_read_3_failed", 2.15, 1.90, 4, 0, (3, 3)),
    ("code_3_read_4_failed", 2.15, 1.90, 4, 0, (3, 4)),
]


class BenchError(Exception):
    pass


def figure(text, name):
    """The one integer printed as 'name = N' in a run's output."""
    lines = [line.strip() for line in text.splitlines()]
    found = [line for line in lines if re.match(rf"{re.escape(name)}\s*=", line)]
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"'{name}' printed {len(found)} times")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if match is None:
        raise BenchError(f"unreadable figure line: {found[0]!r}")
    return int(match.group(1))


def run(command, label, folder, seconds):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label}: no end within {seconds} s") from None
    if result.returncode != 0:
        raise BenchError(f"{label}: exit status {result.returncode}\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout


def compile_bench(sources, output, folder, top=None):
    missing = [name for name in sources if not (ROOT / name).is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-o", str(output)]
    if top:
        command += ["-s", top]
    run(command + [str(ROOT / name) for name in sources], f"iverilog {output.name}", folder, COMPILE_SECONDS)


def logic_failures(folder):
    compile_bench(LOGIC_SOURCES, folder / "logic.vvp", folder, top="rw_logic_tb")
    total = 0
    for name, rise, fall, first_pass, one_direction, dropped in CASES:
        params = folder / f"{name}.params"
        params.write_text(BASE_PARAMS + f"t_clk_rdd_rise {rise:.2f}\nt_clk_rdd_fall {fall:.2f}\n")
        drop_code, drop_read = dropped or (-1, -1)
        output = run(["vvp", "-n", "logic.vvp", f"+params={params}", f"+expect_first_pass={first_pass}",
                      f"+one_direction={one_direction}", f"+drop_code={drop_code}", f"+drop_read={drop_read}"],
                     name, folder, RUN_SECONDS)
        (folder / f"{name}.log").write_text(output)
        count = figure(output, "failures")
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(f"logic: {name}: {line}", file=sys.stderr)
        print(f"logic: {name}: failures = {count}", file=sys.stderr)
        total += count
    return total


def unknown_outputs(folder):
    compile_bench(RESET_SOURCES, folder / "reset.vvp", folder)
    output = run(["vvp", "-n", "reset.vvp"], "reset test", folder, RUN_SECONDS)
    (folder / "reset.log").write_text(output)
    return figure(output, "unknown_outputs")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic bench failed: {tool} is not on PATH", file=sys.stderr)
            return 1

    # Each figure is printed only when every run behind it finished and printed it once.
    status = 0
    for name, measure in (("failures", logic_failures), ("unknown_outputs", unknown_outputs)):
        try:
            value = measure(folder)
        except (BenchError, OSError) as error:
            print(f"logic bench failed: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}")
        sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main())
