"""Filter bench over channels and code sets."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from puctapline.deck import ROOT

CONFIG = "benches/robust.toml"
BENCH = "robust"
CORNER = "typical"
FOLDER = ROOT / "build" / "robust"
RECORD = ROOT / "doc" / "robust.md"
SEED = 7
# channels whose codes come from the bench's own fit, and channels run with seeded random codes
FITTED = [2.0, 3.0, 4.0, 6.0, 9.0]
RANDOM = [3.0, 5.0, 8.0]

FIGURE = re.compile(r"^(isi_in_db|isi_db)\s*=\s*(\S+)\s*$")
CODES = re.compile(r"^\* (fitted|given) codes \[(.*)\]")
STALL = re.compile(r"Timestep too small; time = (\S+), timestep = (\S+): trouble with (.*)")


@dataclass
class Case:
    name: str
    isi: float
    codes: list = None


@dataclass
class Outcome:
    case: Case
    finished: bool = False
    codes: list = None
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0
    reason: str = ""


def log(text):
    print(f"robust: {text}", flush=True)


def cases(seed=SEED):
    """The runs of the sweep: fitted codes first, then seeded random codes."""
    generator = np.random.default_rng(seed)
    runs = [Case(f"fit{isi:g}db", isi) for isi in FITTED]
    for isi in RANDOM:
        codes = [int(code) for code in generator.integers(-31, 32, size=4)]
        runs.append(Case(f"random{isi:g}db", isi, codes))
    return runs


def command(case, corner=CORNER):
    """signoff sim of the robust bench for one case, in its own folder under build/robust."""
    options = ["-D", f"isi={case.isi:g}"]
    if case.codes is not None:
        options += ["-D", "codes=--codes=" + ",".join(str(code) for code in case.codes)]
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, *options, "--out", str(FOLDER / case.name)]


def parse_bench_log(text):
    """Codes and figures from the bench's printed lines; a figure that is not a number fails."""
    codes = {}
    figures = {}
    for line in text.splitlines():
        found = CODES.match(line)
        if found:
            try:
                codes[found.group(1)] = [int(part) for part in found.group(2).split(",")]
            except ValueError:
                raise ValueError(f"unparsed codes line: {line!r}") from None
        found = FIGURE.match(line.strip())
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                raise ValueError(f"unparsed figure line: {line!r}") from None
            # inf is the ISI of a closed eye, which a random code set can give
            if np.isnan(value) or value == -np.inf:
                raise ValueError(f"unparsed figure line: {line!r}")
            figures[found.group(1)] = value
        elif line.strip().startswith(("isi_in_db", "isi_db")):
            raise ValueError(f"unparsed figure line: {line!r}")
    return codes.get("given", codes.get("fitted")), figures


def stall(text):
    """Time in ns, step and trouble of the last 'timestep too small' in an ngspice log, or None."""
    found = STALL.findall(text)
    if not found:
        return None
    time, step, trouble = found[-1]
    return float(time) * 1e9, float(step), trouble.strip()


def judge(outcome, returncode, bench_log, ngspice_logs):
    """Fill in an outcome from the exit status, the bench's printed lines and its ngspice logs."""
    try:
        outcome.codes, outcome.figures = parse_bench_log(bench_log)
    except ValueError as error:
        outcome.reason = str(error)
        return outcome
    missing = [name for name in ("isi_in_db", "isi_db") if name not in outcome.figures]
    stalls = [found for found in map(stall, ngspice_logs) if found]
    if returncode == 0 and not missing and not stalls:
        outcome.finished = True
        return outcome
    reasons = []
    if returncode != 0:
        reasons.append(f"exited with {returncode}")
    if missing:
        reasons.append(f"no {' and no '.join(missing)}")
    reasons += [f"timestep too small at {time:.3f} ns (step {step:.3g} s, trouble with {trouble})"
                for time, step, trouble in stalls]
    failed = [line.strip().replace(f"{ROOT}/", "") for line in bench_log.splitlines() if "bench failed" in line]
    outcome.reason = "; ".join(reasons + failed[-1:])
    return outcome


def run_case(case, corner=CORNER):
    """Run one case and wait for it, with the CPU time of signoff and every process it waited for."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    outcome = Outcome(case)
    label = f"{case.name} ({case.isi:g} dB, codes {case.codes or 'fitted'})"
    log(f"{label} started")
    with open(FOLDER / f"{case.name}.log", "w") as output:
        process = subprocess.Popen(command(case, corner), cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    outcome.seconds = usage.ru_utime + usage.ru_stime
    run_folder = FOLDER / case.name / "spec" / BENCH / corner
    bench_log = run_folder / "command.log"
    if not bench_log.exists():
        outcome.reason = f"no bench log at {bench_log}"
    else:
        logs = [path.read_text(errors="replace") for path in sorted(run_folder.glob("*.log")) if path != bench_log]
        judge(outcome, process.returncode, bench_log.read_text(errors="replace"), logs)
    state = "finished" if outcome.finished else f"did not finish: {outcome.reason}"
    log(f"{label} {state} after {outcome.seconds:.0f} CPU seconds")
    return outcome


def worst(outcomes, figure="isi_db"):
    """The finished outcome with the highest figure, or None."""
    finished = [outcome for outcome in outcomes if outcome.finished]
    return max(finished, key=lambda outcome: outcome.figures[figure], default=None)


def figure_text(outcome, name):
    if name not in outcome.figures:
        return "-"
    value = outcome.figures[name]
    return "inf (closed eye)" if value == np.inf else f"{value:.3f}"


def record(outcomes, corner=CORNER, seed=SEED):
    """The record's text: one row a run, then the failures with their reasons."""
    lines = ["# Filter bench over channels and code sets", "",
             "Generated by `make robust` (puctapline/robust.py). Do not edit by hand: run `make robust` again.", "",
             f"Each run is `signoff sim {CONFIG} {BENCH} --corner {corner}` with the drawn gilbert and dac "
             "extracted. The filter bench solves the Gaussian channel for the ISI given at the input port "
             "and fits its codes, or takes the given codes, and runs its transient. The random code sets "
             f"come from seed {seed}. CPU time counts signoff and every process it ran.", "",
             "| Run | Channel ISI (dB) | Codes | Codes from | isi_in_db | isi_db | CPU (s) | Finished |",
             "|---|---|---|---|---|---|---|---|"]
    for outcome in outcomes:
        case = outcome.case
        codes = ", ".join(str(code) for code in (outcome.codes or case.codes or [])) or "-"
        source = "fit" if case.codes is None else f"seed {seed}"
        lines.append(f"| {case.name} | {case.isi:g} | {codes} | {source} | {figure_text(outcome, 'isi_in_db')} "
                     f"| {figure_text(outcome, 'isi_db')} | {outcome.seconds:.0f} | "
                     f"{'yes' if outcome.finished else 'no'} |")
    finished = sum(outcome.finished for outcome in outcomes)
    total = sum(outcome.seconds for outcome in outcomes)
    lines += ["", f"{finished} of {len(outcomes)} runs finished, in {total / 60:.1f} CPU-minutes in all."]
    highest = worst(outcomes)
    if highest is not None:
        lines.append(f"The highest isi_db is {figure_text(highest, 'isi_db')} dB, in run {highest.case.name}.")
    failures = [outcome for outcome in outcomes if not outcome.finished]
    lines += ["", "## Failures", ""]
    if failures:
        lines += [f"- {outcome.case.name}: {outcome.reason}" for outcome in failures]
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="puctapline.robust", description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, each on one thread")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    runs = cases()
    log(f"{len(runs)} runs of the filter bench at {CORNER}, {options.jobs} at once")
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        outcomes = list(pool.map(run_case, runs))

    RECORD.write_text(record(outcomes))
    log(f"record written to {RECORD.relative_to(ROOT)}")
    failed = [outcome.case.name for outcome in outcomes if not outcome.finished]
    if failed:
        sys.exit(f"robust: {len(failed)} of {len(outcomes)} runs did not finish: {', '.join(failed)}")


if __name__ == "__main__":
    main()
