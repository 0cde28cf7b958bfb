#!/usr/bin/env python3
"""Build and run a testbench of the Humshunt real-number model in Icarus Verilog or Verilator."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent
SIMULATORS = ("icarus", "verilator")

# vvp has returned 0 after $fatal in some versions, so we also look for the message
FATAL = re.compile(r"^FATAL: |%Fatal:|^%Error", re.MULTILINE)


class SimulationError(Exception):
    pass


def sources():
    """The model's files in name order, which puts the humshunt_common package first for Icarus."""
    return [str(path) for path in sorted(MODEL.glob("*.sv"))]


def call(command):
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is not installed") from None
    return done.returncode, done.stdout + done.stderr


def build(simulator, top, workdir, defines=None):
    """Compile top into workdir and return the command that runs it. defines sets top-level parameters."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    defines = dict(defines or {})
    if simulator == "icarus":
        image = workdir / f"{top}.vvp"
        command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
        command += [f"-P{top}.{name}={value}" for name, value in defines.items()]
        run_command = ["vvp", "-n", str(image)]
    elif simulator == "verilator":
        objects = workdir / f"obj_{top}"
        command = ["verilator", "--binary", "-j", "1", "--Mdir", str(objects), "--top-module", top, "-o", top]
        command += [f"-G{name}={value}" for name, value in defines.items()]
        run_command = [str(objects / top)]
    else:
        raise SimulationError(f"unknown simulator {simulator}, use one of {', '.join(SIMULATORS)}")

    code, output = call(command + sources())
    (workdir / f"{top}.{simulator}.build.log").write_text(output)
    if code != 0:
        raise SimulationError(f"{simulator} build of {top} failed ({code}):\n{output}")
    return run_command


def execute(run_command, plusargs=()):
    """Run a built testbench with plusargs and return its output; a failure or a $fatal raises."""
    code, output = call(list(run_command) + list(plusargs))
    if code != 0 or FATAL.search(output):
        raise SimulationError(f"{' '.join(run_command)} failed ({code}):\n{output}")
    return output


def run(simulator, top, workdir, plusargs=(), defines=None):
    return execute(build(simulator, top, workdir, defines), plusargs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulator", choices=SIMULATORS, required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--define", action="append", default=[], metavar="NAME=VALUE",
                        help="top-level parameter, for example N=8")
    parser.add_argument("plusargs", nargs="*", help="after --, for example +params=fit.txt +out=points.txt")
    arguments = parser.parse_args()

    defines = {}
    for define in arguments.define:
        name, equals, value = define.partition("=")
        if not equals or not name:
            parser.error(f"--define {define} is not NAME=VALUE")
        defines[name] = value
    try:
        output = run(arguments.simulator, arguments.top, arguments.workdir, arguments.plusargs, defines)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    print(output, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
