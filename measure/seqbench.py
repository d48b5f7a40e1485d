"""The sequencer's self-checking bench in Icarus, on the RTL or on a gate netlist: compile, run and
print its figures."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCH = ["benches/seq/macro_port.sv", "benches/seq/seq_bench.sv"]
RTL = "rtl/gibkeysram_seq.sv"
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
CELL_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TOP = "seq_bench"

# The kit's cell models have zero delays, and a clock tree of zero-delay buffers lets a flop that
# is clocked a delta earlier race into the next one. Every flip-flop of a gate netlist gets a
# clock to Q of 0.1 ns through SDF, which orders them as silicon does; the run checks function,
# and the flow times the netlist.
ANNOTATE = "benches/seq/seq_bench_sdf.sv"
ANNOTATE_TOP = "seq_bench_sdf"
SDF = "flops.sdf"
CLOCK_TO_Q_NS = 0.1
FLOP_OUTPUTS = {
    "sg13g2_dfrbp_1": ("Q", "Q_N"),
    "sg13g2_dfrbp_2": ("Q", "Q_N"),
    "sg13g2_dfrbpq_1": ("Q",),
    "sg13g2_dfrbpq_2": ("Q",),
    "sg13g2_sdfbbp_1": ("Q", "Q_N"),
    "sg13g2_sdfrbp_1": ("Q", "Q_N"),
    "sg13g2_sdfrbp_2": ("Q", "Q_N"),
    "sg13g2_sdfrbpq_1": ("Q",),
    "sg13g2_sdfrbpq_2": ("Q",),
}
# latches and clock gates would need delays of their own
UNTIMED = re.compile(r"^sg13g2_(dlh|dll|lgcp|slgcp)")
INSTANCE = re.compile(r"^(\s*)(sg13g2_\w+)(\s+)(\\\S+|[A-Za-z_][\w$]*)(\s*\()", re.M)
FLOP_NAME = "seqbench_flop_{}"

COUNTS = ("checks", "failures", "unknown_outputs")
TIMES = ("first_stream_end_ns",)
LINE = re.compile(r"^(\w+) = (\S+)$")

# the bench runs about 35 us of logic in well under a second; this only stops a hung simulator
RUN_SECONDS = 600
SHOWN_FAILURES = 20


class BenchError(Exception):
    pass


def figures(text):
    """The bench's figures from its output; every one printed exactly once, counts as whole
    numbers of zero or more, or the run fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in COUNTS + TIMES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            number = int(value) if name in COUNTS else float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value}")
        if number < 0:
            raise BenchError(f"{name} is negative: {value}")
        found[name] = number
    missing = [name for name in COUNTS + TIMES if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the bench's output")
    return found


def failed_checks(text):
    return [line for line in text.splitlines() if line.startswith(("check failed:", "macro_port:"))]


def timed_netlist(text):
    """The netlist with its flip-flops renamed to plain names, and the SDF file that gives them
    their clock to Q. Icarus 13 reports a plain name that it cannot find, but skipped a wrong
    escaped name without a message."""
    cells = []

    def rename(match):
        indent, cell, space, name, opening = match.groups()
        if UNTIMED.match(cell):
            raise BenchError(f"{name} is a {cell}, which the bench gives no delay")
        if cell not in FLOP_OUTPUTS:
            return match.group(0)
        cells.append(cell)
        return f"{indent}{cell}{space}{FLOP_NAME.format(len(cells) - 1)}{opening}"

    if FLOP_NAME.format("") in text:
        raise BenchError(f"the netlist already has names beginning {FLOP_NAME.format('')}")
    renamed = INSTANCE.sub(rename, text)
    if not cells:
        raise BenchError("no flip-flop of the kit in the netlist")

    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', '  (DESIGN "gibkeysram_seq")', "  (TIMESCALE 1ns)"]
    for index, cell in enumerate(cells):
        lines.append(f'  (CELL (CELLTYPE "{cell}") (INSTANCE {FLOP_NAME.format(index)})')
        lines.append("    (DELAY (ABSOLUTE")
        for output in FLOP_OUTPUTS[cell]:
            lines.append(f"      (IOPATH (posedge CLK) {output} ({CLOCK_TO_Q_NS}) ({CLOCK_TO_Q_NS}))")
        lines.append("    )))")
    lines.append(")")
    return renamed, "\n".join(lines) + "\n"


def design_sources(netlist, out):
    """The RTL, or a gate netlist with the kit's cell models, timed as above."""
    if netlist is None:
        return [RTL]
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist {netlist}")
    renamed, sdf = timed_netlist(Path(netlist).read_text())
    timed = out / "netlist.v"
    timed.write_text(renamed)
    (out / SDF).write_text(sdf)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    models = [Path(kit) / CELL_FOLDER / name for name in CELL_MODELS]
    for model in models:
        if not model.is_file():
            raise BenchError(f"no cell model {model}")
    return [str(timed)] + [str(model) for model in models]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run(out, netlist=None):
    """Compile and run the bench in the folder out; its figures, or BenchError."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    compiled = out / "seqbench.vvp"
    compiled.unlink(missing_ok=True)

    # the netlist has no timescale of its own and takes the bench's, so it comes after the bench
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", TOP, "-o", str(compiled)]
    if netlist is None:
        command += BENCH + design_sources(netlist, out)
    else:
        command += ["-gspecify", "-s", ANNOTATE_TOP] + BENCH + [ANNOTATE] + design_sources(netlist, out)
    result = subprocess.run(command, capture_output=True, text=True)
    (out / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not compiled.is_file():
        raise BenchError(f"compilation failed (exit {result.returncode}), see {out / 'compile.log'}")

    try:
        result = subprocess.run([tool("vvp"), "-n", str(compiled.resolve())], cwd=out,
                                capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the simulation ran over {RUN_SECONDS} s")
    (out / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the simulation failed (exit {result.returncode}), see {out / 'sim.log'}")
    if "SDF ERROR" in result.stdout or "SDF WARNING" in result.stdout or "SDF file" in result.stdout:
        raise BenchError(f"the flip-flops' delays were not all annotated, see {out / 'sim.log'}")
    return figures(result.stdout), failed_checks(result.stdout)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.seqbench")
    parser.add_argument("--netlist", help="gate netlist of gibkeysram_seq, in place of the RTL")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/seqbench)")
    args = parser.parse_args(argv[1:])
    out = args.out or os.environ.get("SIGNOFF_DIR") or "build/seqbench"

    try:
        found, failed = run(out, args.netlist)
    except BenchError as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1

    for line in failed[:SHOWN_FAILURES]:
        print(line)
    if len(failed) > SHOWN_FAILURES:
        print(f"({len(failed) - SHOWN_FAILURES} more in {Path(out) / 'sim.log'})")
    for name in COUNTS:
        print(f"{name} = {found[name]}")
    for name in TIMES:
        print(f"{name} = {found[name]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
