"""Sequencer bench in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("failures", "unknown_outputs")
BENCH_FIGURES = FIGURES + ("glitches",)
DONE = "sequencer bench done"
MINUTES = 2
DESIGN = Path("ihp-sg13g2") / "sequencer" / "base"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The synthesised netlist's clear path reads about 1.2 ns at the slow corner, so its outputs are
# given 2 ns from a clock edge or a fall before the bench checks them.
OUTPUT_DELAY_NS = 2.0


def log(text):
    print(f"* {text}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return Path(value)


def read_figures(text):
    lines = text.splitlines()
    if DONE not in lines:
        raise ValueError("the bench did not reach its end")
    figures = {}
    for name in BENCH_FIGURES:
        values = [line for line in lines if line.startswith(f"{name} ")]
        if len(values) != 1:
            raise ValueError(f"{name} printed {len(values)} times")
        match = re.fullmatch(rf"{name} = (\d+)", values[0].strip())
        if match is None:
            raise ValueError(f"unreadable line: {values[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def icarus_cells(text):
    """The kit's cell models without the ifnone edge-sensitive paths that Icarus can't compile."""
    cells, removed = re.subn(r"\n\s*ifnone\s*\n\s*\((?:posedge|negedge)\b[^;]*;", "", text)
    if removed == 0 or "module sg13g2_" not in cells:
        raise ValueError("no cell models with ifnone paths")
    return cells


def icarus_delays(text):
    """An SDF file cut down to the IOPATH delays without conditions, which Icarus reads.

    The interconnect, the conditional paths and the timing checks are left out: the netlist has no
    wires yet, a condition holds the same delay as the plain path, and Icarus runs no checks.
    """
    lines = text.splitlines()
    if not lines or lines[0].strip() != "(DELAYFILE":
        raise ValueError("not an SDF file")
    header = []
    for line in lines[1:]:
        if line.strip().startswith("(CELL"):
            break
        if re.match(r"\s*\((?:SDFVERSION|DESIGN|DIVIDER|TIMESCALE)\b", line):
            header.append(line)

    # Gather each instance's plain paths
    cells = []
    previous = ""
    for line in lines:
        stripped = line.strip()
        if stripped == "(CELL":
            cells.append({"type": None, "instance": None, "paths": []})
        elif cells and stripped.startswith("(CELLTYPE "):
            cells[-1]["type"] = stripped
        elif cells and stripped.startswith("(INSTANCE"):
            cells[-1]["instance"] = stripped
        elif cells and stripped.startswith("(IOPATH ") and not previous.startswith("(COND "):
            cells[-1]["paths"].append(stripped)
        previous = stripped

    kept = ["(DELAYFILE"] + header
    count = 0
    for cell in cells:
        if cell["instance"] in (None, "(INSTANCE)") or not cell["paths"]:
            continue
        count += 1
        kept += [" (CELL", f"  {cell['type']}", f"  {cell['instance']}", "  (DELAY", "   (ABSOLUTE"]
        kept += [f"    {path}" for path in cell["paths"]]
        kept += ["   )", "  )", " )"]
    if count == 0:
        raise ValueError("no cell delays in the SDF file")
    return "\n".join(kept + [")"]) + "\n", count


def simulate(binary, folder, name, arguments=()):
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True,
                            text=True, timeout=60 * MINUTES)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    for line in result.stdout.splitlines():
        if not line.startswith(BENCH_FIGURES):
            print(line, flush=True)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode} in the {name} run: {result.stderr.strip()}")
    errors = [line for line in output.splitlines() if line.startswith(("SDF ERROR", "SDF WARNING"))]
    if errors:
        raise RuntimeError(f"the delays did not all annotate: {errors[0]}")
    return read_figures(result.stdout)


def run_rtl(folder):
    binary = folder / "sequencer_tb.vvp"

    # Compile the bench with its own copy of the RTL, so that a patch to rtl/ reaches it
    log("compiling rtl/sequencer.sv and tb/sequencer_tb.sv")
    subprocess.run(["iverilog", "-g2012", "-s", "sequencer_tb", "-o", str(binary),
                    str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "tb" / "sequencer_tb.sv")],
                   check=True, timeout=60 * MINUTES)

    log("running the bench on the RTL")
    return simulate(binary, folder, "sequencer_tb")


def synthesise(folder):
    """The flow's synthesis of the sequencer, into a work folder of this run's own."""
    flow_home = environment("FLOW_HOME")
    work = folder / "synth"
    work.mkdir(exist_ok=True)

    # Drop a calling make's flags, whose jobserver the stock flow must not share
    clean = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    log("synthesising rtl/sequencer.sv with the stock flow's synth stage and flow/config.mk")
    with open(work / "synth.log", "w") as output:
        result = subprocess.run(["make", "-C", str(work), "-f", str(flow_home / "Makefile"),
                                 f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
                                 "NUM_CORES=1", "synth"], env=clean, stdout=output, stderr=subprocess.STDOUT,
                                timeout=60 * MINUTES)
    if result.returncode != 0:
        raise RuntimeError(f"synthesis failed, log in {work / 'synth.log'}")
    netlist = work / "results" / DESIGN / "1_2_yosys.v"
    if "sg13g2_" not in netlist.read_text():
        raise RuntimeError(f"{netlist} holds no kit cells")
    return netlist


def write_delays(folder, netlist, corner):
    """Delays of the netlist at one Liberty corner, in an SDF file that Icarus reads."""
    flow_home = environment("FLOW_HOME")
    raw = folder / f"{corner}_sta.sdf"
    env = dict(os.environ, LIB=str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / CORNERS[corner]),
               NETLIST=str(netlist), SDF=str(raw))
    with open(folder / f"{corner}_sta.log", "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "delays.tcl")], env=env,
                                stdout=output, stderr=subprocess.STDOUT, timeout=60 * MINUTES)
    if result.returncode != 0:
        raise RuntimeError(f"openroad failed to write the {corner} delays, log in {folder / f'{corner}_sta.log'}")
    text, count = icarus_delays(raw.read_text())
    path = folder / f"{corner}.sdf"
    path.write_text(text)
    log(f"{corner} delays of {count} cells")
    return path


def run_gates(folder):
    """The bench on the synthesised netlist with the kit's cell models and the delays of each corner."""
    models = environment("PDK_ROOT") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    netlist = synthesise(folder)
    cells = folder / "sg13g2_stdcell.v"
    cells.write_text(icarus_cells((models / "sg13g2_stdcell.v").read_text()))

    # Compile the netlist with the kit's models, once for both corners
    log("compiling the netlist with the kit's cell models")
    binary = folder / "sequencer_gates.vvp"
    with open(folder / "iverilog_gates.log", "w") as output:
        result = subprocess.run(["iverilog", "-g2012", "-gspecify", f"-Psequencer_tb.OUTPUT_DELAY={OUTPUT_DELAY_NS}",
                                 "-s", "sequencer_tb", "-s", "gate_delays", "-o", str(binary), str(netlist),
                                 str(ROOT / "tb" / "sequencer_tb.sv"), str(ROOT / "tb" / "gate_delays.sv"),
                                 str(cells), str(models / "sg13g2_udp.v")],
                                stdout=output, stderr=subprocess.STDOUT, timeout=60 * MINUTES)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on the netlist, log in {folder / 'iverilog_gates.log'}")

    runs = {}
    for corner in CORNERS:
        delays = write_delays(folder, netlist, corner)
        log(f"running the bench on the netlist with the {corner} delays")
        runs[corner] = simulate(binary, folder, f"sequencer_gates_{corner}", [f"+sdf={delays.name}"])
    return runs


def total(runs):
    """Failures, glitches counted among them, and unknown outputs of every run."""
    return {
        "failures": sum(run["failures"] + run["glitches"] for run in runs.values()),
        "unknown_outputs": sum(run["unknown_outputs"] for run in runs.values()),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))
    folder.mkdir(parents=True, exist_ok=True)
    runs = {"rtl": run_rtl(folder)}
    runs.update({f"netlist {corner}": figures for corner, figures in run_gates(folder).items()})

    for name, run in runs.items():
        log(f"{name}: {run['failures']} failures, {run['glitches']} glitches, "
            f"{run['unknown_outputs']} unknown outputs")
    figures = total(runs)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"sequencer bench failed: {error}")
