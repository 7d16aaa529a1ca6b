#!/usr/bin/env python3
"""Gulf trim FSM bench in Icarus"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/gulf_trim.sv"
WALL_SECONDS = 300

# A testbench file goes ahead of the RTL so that its timescale covers the RTL too
RUNS = [
    ("failures", "gulf_trim_tb", ["tb/gulf_macro_model.sv", RTL, "tb/gulf_trim_tb.sv"]),
    ("reset_unknowns", "gulf_trim_reset_tb", ["tb/gulf_trim_reset_tb.sv", RTL]),
]


class BenchError(Exception):
    pass


def figure(output, name):
    """The count printed as 'NAME = N' on exactly one line of a testbench's output."""
    lines = [line for line in output.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no '{name}' line in the output")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines in the output")
    found = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if not found:
        raise BenchError(f"unreadable line: {lines[0].strip()}")
    return int(found.group(1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def run(command, what):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=WALL_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} still running after {WALL_SECONDS} s")
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}:\n{output.strip()}")
    return output


def main():
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    for name, top, sources in RUNS:
        # compile, refusing what Icarus says it cannot model
        image = folder / f"{top}.vvp"
        print(f"trim_bench: compiling {top}", flush=True)
        log = run([iverilog, "-g2012", "-s", top, "-o", str(image), *sources], f"iverilog for {top}")
        if re.search(r"\bsorry:", log):
            raise BenchError(f"iverilog cannot model part of {top}:\n{log.strip()}")
        for line in log.splitlines():
            print(f"  {line}")

        # run, echoing all but the figure line
        print(f"trim_bench: running {top}", flush=True)
        output = run([vvp, "-n", str(image)], f"vvp for {top}")
        (folder / f"{top}.log").write_text(output)
        for line in output.splitlines():
            if not re.match(rf"\s*{name}\b", line):
                print(f"  {line}")
        print(f"{name} = {figure(output, name)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        sys.exit(1)
