"""Sequencer bench in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("failures", "unknown_outputs")
DONE = "sequencer bench done"
MINUTES = 2


def log(text):
    print(f"* {text}", flush=True)


def read_figures(text):
    lines = text.splitlines()
    if DONE not in lines:
        raise ValueError("the bench did not reach its end")
    figures = {}
    for name in FIGURES:
        values = [line for line in lines if line.startswith(f"{name} ")]
        if len(values) != 1:
            raise ValueError(f"{name} printed {len(values)} times")
        match = re.fullmatch(rf"{name} = (\d+)", values[0].strip())
        if match is None:
            raise ValueError(f"unreadable line: {values[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "sequencer_tb.vvp"

    # Compile the bench with its own copy of the RTL, so that a patch to rtl/ reaches it
    log("compiling rtl/sequencer.sv and tb/sequencer_tb.sv")
    subprocess.run(["iverilog", "-g2012", "-s", "sequencer_tb", "-o", str(binary),
                    str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "tb" / "sequencer_tb.sv")],
                   check=True, timeout=60 * MINUTES)

    # Run it
    log("running the bench")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                            timeout=60 * MINUTES)
    (folder / "sequencer_tb.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if not line.startswith(FIGURES):
            print(line, flush=True)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}: {result.stderr.strip()}")
    return read_figures(result.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))
    figures = run(folder)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"sequencer bench failed: {error}")
