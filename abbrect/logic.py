import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["tests/logic/tune_search_tb.sv", "rtl/tune_search.sv"]
TOP = "tune_search_tb"
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]
COMPILE_SECONDS = 120
RUN_SECONDS = 120
FIGURES = ["failures", "unknown_outputs"]


class LogicError(Exception):
    pass


def read_figures(text):
    """Each figure from its one "name = N" line of the bench's output."""
    figures = {}
    for name in FIGURES:
        lines = [line for line in text.splitlines() if line.startswith(f"{name} =")]
        if len(lines) != 1:
            raise LogicError(f"{len(lines)} lines of {name} in the bench's output, expected one")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
        if match is None:
            raise LogicError(f"can't read {lines[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def run(command, log, seconds):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log.write_text(output)
        raise LogicError(f"{command[0]} still running after {seconds} s, see {log}") from error
    except FileNotFoundError as error:
        raise LogicError(f"{command[0]} not found") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)

    try:
        run(["iverilog", *IVERILOG_FLAGS, "-s", TOP, "-o", str(image), *SOURCES],
            folder / "iverilog.log", COMPILE_SECONDS)
        output = run(["vvp", "-n", str(image)], folder / f"{TOP}.log", RUN_SECONDS)
        figures = read_figures(output)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Failed checks go to stderr, so that only figures are read from stdout
    for line in output.splitlines():
        if line.startswith("FAIL "):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
