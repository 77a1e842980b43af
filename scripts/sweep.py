# ------------------------------------------------------------------------------
# sweep.py    Efficiency and clamp sweep, writes doc/sweep.rst
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

SWEEP_CONFIG = Path("benches/sweep.toml")
SIGNOFF_CONFIG = Path("signoff/eucrad.toml")
RUN_FOLDER = Path("build/sweep")
DOCUMENT = Path("doc/sweep.rst")
PICTURE = Path("doc/sweep.png")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TRIAL_LINE = re.compile(r"^trial at (\S+) V: net (\S+) uA\s*$")
PAIR_LINE = re.compile(r"^largest lv pair: (.+?)\s*$")
ERROR_LINE = re.compile(r"\berror\b|aborted|too small|interrupted", re.IGNORECASE)

# search window of every efficiency point
FLOOR   = 0.0005
CEILING = 2.5

# The last secant step must be within this share of the root, or 50 uV.
STEP_SHARE    = 0.001
STEP_FLOOR_MV = 0.05

# The fixture's match was set for 0.18 pF at the rectifier's input, and the
# pad's load moves it by 15% either way.
PAD       = 60e-15
PAD_SHIFT = 27e-15

EFFICIENCY_FIGURES = ["vstore_v", "pce_pct", "match_pct", "rectifier_pct", "search_step_mv",
                      "residual_ua", "det"]
CLAMP_FIGURES = ["trials", "vstart_v", "vstore_max_v", "lv_pair_stage1_v",
                 "lv_pair_stage2_v", "lv_pair_stage3_v", "lv_pair_max_v"]
CLAMP_ROWS = {"vstore_max_v": "lv_stress_vstore", "lv_pair_max_v": "lv_stress_pairs"}


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

@dataclass
class Point:
    name: str
    pin_dbm: float
    rstore: float
    cpad: float
    first: float
    second: float
    trials: int
    det_high: int

    def settings(self):
        return {"pin_dbm": self.pin_dbm, "rstore": self.rstore, "cpad": self.cpad,
                "vfirst": self.first, "vsecond": self.second, "vfloor": FLOOR,
                "vceiling": CEILING, "trials": self.trials, "det_high": self.det_high,
                "step_share": STEP_SHARE, "step_floor": STEP_FLOOR_MV * 1e-3}


def efficiency_points():
    """Every efficiency point once, with the records that show it."""
    def point(name, pin_dbm, rstore, start, cpad=PAD):
        return Point(name, pin_dbm, rstore, cpad, start[0], start[1], 7, 0)

    # Points above the rising threshold start each trial with the detector high
    # and get one trial more, because the clamp current grows exponentially
    # and the secant steps on it converge slowly.
    def clamped(name, pin_dbm, rstore, start):
        return Point(name, pin_dbm, rstore, PAD, start[0], start[1], 8, 1)

    power = [
        point("power_m25dbm",     -25.0, 80e3, (0.002, 0.01)),
        point("power_m20dbm",     -20.0, 80e3, (0.005, 0.02)),
        point("power_m15dbm",     -15.0, 80e3, (0.3, 0.45)),
        point("power_m12p5dbm",   -12.5, 80e3, (0.7, 1.2)),
        point("power_m10dbm",     -10.0, 80e3, (1.3, 1.7)),
        clamped("power_m7p5dbm",   -7.5, 80e3, (1.95, 2.15)),
        clamped("power_m5dbm",     -5.0, 80e3, (2.0, 2.15)),
        clamped("power_0dbm",       0.0, 80e3, (2.05, 2.2)),
    ]
    load = [
        point("load_20k",    -10.0, 20e3,  (0.5, 0.9)),
        point("load_40k",    -10.0, 40e3,  (0.9, 1.3)),
        power[4],
        clamped("load_160k", -10.0, 160e3, (1.8, 2.1)),
        clamped("load_400k", -10.0, 400e3, (2.0, 2.15)),
        clamped("load_1m",   -10.0, 1e6,   (2.0, 2.15)),
    ]
    pad = [
        point("pad_low",  -10.0, 80e3, (1.3, 1.7), PAD - PAD_SHIFT),
        power[4],
        point("pad_high", -10.0, 80e3, (1.3, 1.7), PAD + PAD_SHIFT),
    ]
    return {"power": power, "load": load, "pad": pad}


CLAMP_CORNERS = ["slow", "fast"]


def value_text(value):
    return f"{value:.6g}"


def efficiency_command(point):
    command = ["signoff", "sim", str(SWEEP_CONFIG), "sweep_efficiency", "--corner", "tt",
               "-j", "1", "--out", str(RUN_FOLDER / point.name)]
    for key, value in point.settings().items():
        command += ["--at", f"{key}={value_text(value)}"]
    return command


def clamp_command(corner):
    return ["signoff", "sim", str(SIGNOFF_CONFIG), "lv_stress", "--corner", corner,
            "-j", "1", "--out", str(RUN_FOLDER / f"clamp_{corner}")]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(name, command):
    """One signoff sim run; leaves its log, exit status and duration beside it."""
    log = RUN_FOLDER / f"{name}.log"
    started = time.monotonic()
    with log.open("w") as output:
        output.write(" ".join(command) + "\n")
        output.flush()
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    (RUN_FOLDER / f"{name}.seconds").write_text(f"{time.monotonic() - started:.0f}\n")
    (RUN_FOLDER / f"{name}.status").write_text(f"{status}\n")
    print(f"{name}: exit {status}", flush=True)


def run_all(jobs):
    records = efficiency_points()
    points = {point.name: point for record in records.values() for point in record}
    commands = {f"clamp_{corner}": clamp_command(corner) for corner in CLAMP_CORNERS}
    # longest first
    by_trials = sorted(points.values(), key=lambda point: -point.trials)
    commands.update({point.name: efficiency_command(point) for point in by_trials})

    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    for name in commands:
        for suffix in (".log", ".status", ".seconds"):
            (RUN_FOLDER / f"{name}{suffix}").unlink(missing_ok=True)
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches",
                              "layout", "logic", "signoff", "scripts"],
                             capture_output=True, text=True).stdout
    (RUN_FOLDER / "revision").write_text(f"{revision}\n{changed}")

    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(run, name, command) for name, command in commands.items()]:
            future.result()
    (RUN_FOLDER / "wall_seconds").write_text(f"{time.monotonic() - started:.0f}\n")
    (RUN_FOLDER / "jobs").write_text(f"{jobs}\n")


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def read_log(text):
    """Figures, trials and the largest pair's name from one ngspice log."""
    figures, trials, pair = {}, [], None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = math.nan
            continue
        match = TRIAL_LINE.match(line)
        if match:
            try:
                trials.append((float(match.group(1)), float(match.group(2))))
            except ValueError:
                raise SweepError(f"garbled trial line: {line.strip()}")
            continue
        match = PAIR_LINE.match(line)
        if match:
            pair = match.group(1)
    return figures, trials, pair


def check_figures(figures, names):
    absent = [name for name in names if name not in figures]
    if absent:
        raise SweepError("not printed: " + ", ".join(absent))
    garbled = [name for name in names if not math.isfinite(figures[name])]
    if garbled:
        raise SweepError("not a number: " + ", ".join(garbled))


def judge_search(figures, trials, wanted, floor, ceiling):
    """Raises SweepError unless the secant search has found a root inside its window."""
    check_figures(figures, EFFICIENCY_FIGURES)
    if not 3 <= len(trials) <= wanted:
        raise SweepError(f"{len(trials)} trials ran, where 3 to {wanted} were expected")
    root = figures["vstore_v"]
    last, net = trials[-1]
    if root <= floor + 1e-6:
        raise SweepError(f"root below the search floor: the net current into vstore is "
                         f"{net:.3g} uA at the last trial ({last * 1e3:.3g} mV)")
    if root >= ceiling - 1e-6:
        raise SweepError(f"root above the search ceiling: the net current into vstore is "
                         f"{net:.3g} uA at the last trial ({last:.4g} V)")
    tolerance = max(STEP_FLOOR_MV, 1e3 * STEP_SHARE * root)
    if figures["search_step_mv"] > tolerance:
        raise SweepError(f"not converged: last step {figures['search_step_mv']:.3g} mV, "
                         f"more than {tolerance:.3g} mV")


def run_result(name):
    """Exit status, duration and the ngspice log text of one run."""
    status_file = RUN_FOLDER / f"{name}.status"
    if not status_file.exists():
        raise SweepError("no exit status (the run did not finish)")
    status = status_file.read_text().strip()
    logs = sorted((RUN_FOLDER / name / "spec").glob("*/*/run.log"))
    if len(logs) != 1:
        raise SweepError(f"{len(logs)} ngspice logs where one was expected")
    text = logs[0].read_text(errors="replace")
    if status != "0":
        errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
        reason = f"signoff sim exited with {status or 'nothing'}"
        raise SweepError(reason + (f" ({errors[0]})" if errors else ""))
    seconds_file = RUN_FOLDER / f"{name}.seconds"
    seconds = float(seconds_file.read_text()) if seconds_file.exists() else math.nan
    return text, seconds


def efficiency_result(point):
    result = {"point": point, "figures": {}, "trials": [], "failure": None,
              "seconds": math.nan, "folder": RUN_FOLDER / point.name}
    try:
        text, result["seconds"] = run_result(point.name)
        result["figures"], result["trials"], _ = read_log(text)
        judge_search(result["figures"], result["trials"], point.trials, FLOOR, CEILING)
    except (SweepError, OSError) as problem:
        result["failure"] = str(problem)
    return result


def clamp_result(corner, limits):
    name = f"clamp_{corner}"
    result = {"corner": corner, "figures": {}, "pair": None, "failure": None, "misses": [],
              "seconds": math.nan, "folder": RUN_FOLDER / name}
    try:
        text, result["seconds"] = run_result(name)
        result["figures"], _, result["pair"] = read_log(text)
        check_figures(result["figures"], CLAMP_FIGURES)
        for figure, limit in limits.items():
            if result["figures"][figure] > limit:
                result["misses"].append(figure)
    except (SweepError, OSError) as problem:
        result["failure"] = str(problem)
    return result


def worst(results, figure):
    """The result with the largest value of a figure, among those that have it."""
    judged = [result for result in results if figure in result["figures"] and not result["failure"]]
    if not judged:
        return None
    return max(judged, key=lambda result: result["figures"][figure])


def clamp_limits():
    rows = tomllib.loads(SIGNOFF_CONFIG.read_text()).get("spec", [])
    by_name = {row["name"]: row for row in rows}
    limits = {}
    for figure, row_name in CLAMP_ROWS.items():
        if row_name not in by_name or "max" not in by_name[row_name]:
            raise SweepError(f"{SIGNOFF_CONFIG}: no row {row_name} with a max")
        limits[figure] = by_name[row_name]["max"]
    return limits


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def number(value, digits=4):
    if value is None or not math.isfinite(value):
        return "-"
    return f"{value:.{digits}g}"


def load_text(ohms):
    return f"{ohms / 1e6:g} M" if ohms >= 1e6 else f"{ohms / 1e3:g} k"


def table(header, lines):
    """An RST grid table."""
    cells = [header] + lines
    widths = [max(len(str(line[column])) for line in cells) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def row(line):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) + " |"

    out = [rule, row(header), rule.replace("-", "=")]
    for line in lines:
        out += [row(line), rule]
    return out + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    return textwrap.wrap(text, width=78, break_on_hyphens=False) + [""]


def efficiency_lines(results, key):
    lines = []
    for result in results:
        point, figures = result["point"], result["figures"]
        status = "failed" if result["failure"] else "converged"
        if result["failure"]:
            figures = {}
        lines.append([key(point), number(figures.get("vstore_v")), number(figures.get("pce_pct")),
                      number(figures.get("match_pct")), number(figures.get("rectifier_pct")),
                      "high" if point.det_high else "low",
                      "-" if "det" not in figures else ("high" if figures["det"] > 0.5 else "low"),
                      number(figures.get("search_step_mv"), 2), status,
                      f"``{result['folder']}``"])
    return lines


EFFICIENCY_HEADER = ["vstore (V)", "Efficiency (%)", "Match (%)", "Rectifier (%)", "Start", "det",
                     "Last step (mV)", "Search", "Run folder"]


def plot(records):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    power = [result for result in records["power"] if not result["failure"]]
    left.semilogy([result["point"].pin_dbm for result in power],
                  [result["figures"]["pce_pct"] for result in power], "o-")
    left.set_xlabel("input power (dBm)")
    left.set_ylabel("efficiency (%)")
    left.set_title("80 kohm", fontsize=9)
    left.grid(True, which="both", alpha=0.3)

    load = [result for result in records["load"] if not result["failure"]]
    right.semilogx([result["point"].rstore for result in load],
                   [result["figures"]["vstore_v"] for result in load], "o-")
    right.set_xlabel("load (ohm)")
    right.set_ylabel("vstore (V)")
    right.set_title("-10 dBm", fontsize=9)
    right.grid(True, which="both", alpha=0.3)

    for axis, results, place in ((left, records["power"], "pin_dbm"), (right, records["load"], "rstore")):
        for result in results:
            if result["failure"]:
                axis.axvline(getattr(result["point"], place), color="red", alpha=0.4, linestyle=":")
    figure.suptitle("EUCRAD at typical, extracted core (make sweep)", fontsize=10)
    figure.tight_layout()
    figure.savefig(PICTURE)
    plt.close(figure)


def revision():
    path = RUN_FOLDER / "revision"
    if not path.exists():
        raise SweepError(f"{path} is missing")
    lines = path.read_text().split("\n")
    return lines[0].strip(), sorted({line[3:].strip() for line in lines[1:] if line.strip()})


def write_document(records, clamps, limits):
    commit, changed = revision()
    wall_file = RUN_FOLDER / "wall_seconds"
    wall = float(wall_file.read_text()) if wall_file.exists() else math.nan
    jobs_file = RUN_FOLDER / "jobs"
    jobs = jobs_file.read_text().strip() if jobs_file.exists() else "an unknown number of runs"
    every = {result["point"].name: result for results in records.values() for result in results}
    failures = [(name, result["failure"]) for name, result in every.items() if result["failure"]]
    failures += [(f"clamp_{result['corner']}", result["failure"]) for result in clamps
                 if result["failure"]]
    cpu_minutes = sum(result["seconds"] for result in list(every.values()) + clamps
                      if math.isfinite(result["seconds"])) / 60

    out = [
        ".. " + "-" * 78,
        ".. sweep.rst    Efficiency sweep, generated by scripts/sweep.py",
        ".. " + "-" * 78,
        "",
        "=" * 23,
        "EUCRAD efficiency sweep",
        "=" * 23,
        "",
    ]
    source = (f"The runs were made from commit {commit} with these files changed from it:"
              if changed else f"The runs were made from commit {commit}.")
    out += paragraph(
        "The macro's steady storage voltage and efficiency are recorded over input power "
        "and over load at the typical corner, and the clamp is recorded at 0 dBm at the "
        "slow and fast corners. The runs are made by ``make sweep`` outside ``make check``, "
        "and this page and ``doc/sweep.png`` are generated by ``scripts/sweep.py`` from "
        "their logs, so neither may be edited by hand. Every figure comes from transistor "
        "simulation in ngspice, with the core (rectifier and detector) taken from its "
        "extracted layout and every other block from its schematic. No record uses the "
        "harvester model. " + source)
    if changed:
        out += [f"- ``{name}``" for name in changed] + [""]

    out += heading("1 Method", "=")
    out += paragraph(
        f"Each efficiency point is one run of the ``sweep_efficiency`` bench of "
        f"``{SWEEP_CONFIG}`` at typical, with its input power, load and search start set "
        "through ``signoff sim --at``. The command of each run is the first line of its "
        "log, ``build/sweep/NAME.log``, and its deck and ngspice log lie under "
        "``build/sweep/NAME/spec``. The bench holds vstore at trial voltages and finds by "
        "secant steps the voltage at which the net current into the 2.2 nF store is zero, "
        "as the sign-off efficiency bench does. It contains the storage domain and the "
        "level shifter but not the sequencer, which draws only leakage with the clock "
        "held low. Efficiency is the DC power into the load over the available source "
        "power, match included. Match is the power taken by the macro over the available "
        "power, and rectifier is the load power over the power taken.")
    out += paragraph(
        "Points below the detector's rising threshold start every trial with the detector "
        "low and take the operating point at no more than 1.5 V, as the sign-off bench "
        "does. Points above it start with the detector high and take the operating point "
        "at the trial voltage, because a ramp from 1.5 V leaves vref about 0.1 V high "
        "within the trial and the clamp off. The start column gives the detector's "
        "starting state and det its state at the end of the last trial.")
    out += paragraph(
        "A point fails, and is listed with its reason, where the run fails, a figure is "
        f"missing, the root lies on the search window of {FLOOR * 1e3:g} mV to {CEILING:g} V, "
        f"or the last secant step exceeds {100 * STEP_SHARE:g}% of the root "
        f"({STEP_FLOOR_MV:g} mV at least).")
    out += paragraph(
        f"The clamp is recorded by the sign-off bench ``lv_stress`` of ``{SIGNOFF_CONFIG}``. "
        "It drives 0 dBm with no rail load, finds the clamped vstore by held trials until "
        "the net current is within 5% of the rectifier's supply, and gives the largest "
        "voltage between any two terminals of every lv MOS of the rectifier over the last "
        "100 ns of the last trial.")

    out += heading("2 Efficiency over input power", "=")
    out += ["The points below are taken into 80 kohm with the 60 fF pad load.", ""]
    out += table(["Input power (dBm)"] + EFFICIENCY_HEADER,
                 efficiency_lines(records["power"], lambda point: f"{point.pin_dbm:g}"))

    out += heading("3 Storage voltage over load", "=")
    out += ["The points below are taken at -10 dBm with the 60 fF pad load.", ""]
    out += table(["Load (ohm)"] + EFFICIENCY_HEADER,
                 efficiency_lines(records["load"], lambda point: load_text(point.rstore)))

    out += heading("4 Input capacitance", "=")
    out += paragraph(
        "The fixture's match was set for 0.18 pF at the rectifier's input. The points "
        f"below move the pad load by {PAD_SHIFT * 1e15:g} fF, which is 15% of that "
        "capacitance, at -10 dBm into 80 kohm with the match unchanged.")
    out += table(["Pad load (fF)"] + EFFICIENCY_HEADER,
                 efficiency_lines(records["pad"], lambda point: f"{point.cpad * 1e15:g}"))

    out += heading("5 Clamp at 0 dBm", "=")
    out += ["The clamp figures below are printed by ``lv_stress`` at each corner.", ""]
    lines = []
    for figure, label in (("trials", "Held trials of the search"),
                          ("vstart_v", "Clamped vstore found by the search (V)"),
                          ("vstore_max_v", "Highest vstore, root or last trial (V)"),
                          ("lv_pair_stage1_v", "Largest lv terminal voltage, stage 1 (V)"),
                          ("lv_pair_stage2_v", "Largest lv terminal voltage, stage 2 (V)"),
                          ("lv_pair_stage3_v", "Largest lv terminal voltage, stage 3 (V)"),
                          ("lv_pair_max_v", "Largest lv terminal voltage (V)")):
        limit = f"at most {number(limits[figure])}" if figure in limits else "-"
        cells = [label]
        for result in clamps:
            value = number(result["figures"].get(figure))
            if figure in result["misses"]:
                value += " (missed)"
            cells.append(value)
        lines.append(cells + [limit])
    lines.append(["Device and terminal pair of the largest"] +
                 [result["pair"] or "-" for result in clamps] + ["-"])
    lines.append(["Run folder"] + [f"``{result['folder']}``" for result in clamps] + ["-"])
    out += table(["Figure"] + [result["corner"] for result in clamps] + ["Row"], lines)
    largest = worst(clamps, "lv_pair_max_v")
    if largest:
        out += paragraph(f"The largest lv terminal voltage over both corners is "
                         f"{number(largest['figures']['lv_pair_max_v'])} V, at "
                         f"{largest['corner']} ({largest['pair'] or 'pair not printed'}).")

    out += heading("6 Failures", "=")
    if failures:
        out += paragraph("The following runs gave no valid figure. Each stays in its table "
                         "above, marked failed and without figures.")
        out += table(["Run", "Reason"], [[name, reason] for name, reason in failures])
    else:
        out += ["Every point converged and every run printed all of its figures.", ""]
    misses = [(result["corner"], figure) for result in clamps for figure in result["misses"]]
    if misses:
        out += ["The following clamp figures lie outside their sign-off rows.", ""]
        out += table(["Corner", "Figure", "Row"],
                     [[corner, figure, CLAMP_ROWS[figure]] for corner, figure in misses])

    out += heading("7 Curves and run time", "=")
    out += [
        ".. figure:: sweep.png",
        "",
        "   Efficiency against input power into 80 kohm, and vstore against load at",
        "   -10 dBm, at typical with the extracted core. A dotted red line marks a",
        "   failed point.",
        "",
    ]
    out += paragraph(
        f"The sweep made {len(every) + len(clamps)} runs, at most {jobs} at once, in "
        f"{number(wall / 60, 3)} minutes of wall time and {number(cpu_minutes, 3)} minutes "
        "of run time.")
    DOCUMENT.write_text("\n".join(out).rstrip() + "\n")
    plot(records)
    return failures, misses


def report():
    records = {record: [efficiency_result(point) for point in points]
               for record, points in efficiency_points().items()}
    limits = clamp_limits()
    clamps = [clamp_result(corner, limits) for corner in CLAMP_CORNERS]
    failures, misses = write_document(records, clamps, limits)
    print(f"wrote {DOCUMENT} and {PICTURE}: {len(failures)} failed runs, {len(misses)} clamp misses")
    for name, reason in failures:
        print(f"failed: {name}: {reason}")
    return 1 if failures or misses else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--report-only", action="store_true",
                        help="write the document from the runs already in build/sweep")
    arguments = parser.parse_args()
    if not arguments.report_only:
        run_all(max(1, arguments.jobs))
    try:
        return report()
    except SweepError as problem:
        print(f"sweep.py: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
