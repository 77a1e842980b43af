# ------------------------------------------------------------------------------
# crossings.py    Crossing runs' figures into doc/crossings.rst
# ------------------------------------------------------------------------------

import math
import re
import sys
import tomllib
from pathlib import Path

ROW_CONFIG = Path("signoff/eucrad.toml")
PENDING = Path("signoff/pending")

BLOCKS = [
    ("Reference", ["refstart", "rail"]),
    ("Detector", ["detector"]),
    ("LDO", ["ldo_enable", "ldo_ac"]),
    ("Clamp", ["clamp_leak", "clamp_step"]),
    ("Rectifier", ["rectifier_stage"]),
    ("Level shifter", ["level_shifter"]),
    ("Sequencer", ["sequencer_tran"]),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ECHO_LINE = re.compile(r'^\s*echo\s+"([A-Za-z_]\w*)\s*=', re.IGNORECASE)


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

def read_config(path, seen=None):
    """A configuration with its includes, as lists of corners, benches and rows."""
    seen = seen if seen is not None else set()
    if path in seen:
        return {"corner": [], "bench": [], "spec": [], "library": {}, "cell": []}
    seen.add(path)
    data = tomllib.loads(path.read_text())
    merged = {key: list(data.get(key, [])) for key in ("corner", "bench", "spec", "cell")}
    for row in merged["spec"]:
        row["file"] = path
    merged["library"] = dict(data.get("library", {}))
    if "include" in data:
        includes = data["include"]
        for name in [includes] if isinstance(includes, str) else includes:
            inner = read_config(Path(name), seen)
            for key in ("corner", "bench", "spec", "cell"):
                merged[key] += inner[key]
            merged["library"].update(inner["library"])
    return merged


def row_source(row):
    return "specification" if row["file"].name.endswith(".limits.toml") else "project row"


def rows_by_figure(config):
    """Rows that bind at a crossing, keyed by BENCH.FIGURE."""
    rows = {}
    for row in config["spec"]:
        if row.get("stretch"):
            continue
        if row.get("corners") == ["tt"]:
            continue
        rows.setdefault(row["figure"], []).append(row)
    return rows


def pending_rows():
    names = set()
    if PENDING.exists():
        for line in PENDING.read_text().splitlines():
            if line.startswith("#") or not line.strip():
                continue
            key = line.split()[0]
            if key.count(":") == 2 and key.split(":")[1] == "spec":
                names.add(key.split(":")[2])
    return names


def revision(run_folder):
    """Commit of the runs and the design files that differed from it."""
    path = run_folder / "revision"
    if not path.exists():
        raise SystemExit(f"crossings.py: {path} is missing")
    lines = path.read_text().split("\n")
    changed = sorted({line[3:].strip() for line in lines[1:] if line.strip()})
    return lines[0].strip(), changed


def netlist_kind(config):
    drawn = [cell["name"] for cell in config["cell"] if "layout" in cell or "parasitics" in cell]
    if "layout" in config["library"] or "parasitics" in config["library"] or drawn:
        raise SystemExit("crossings.py: a cell has a layout; the report assumes schematics only")
    return "schematic"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def echoed_figures(deck):
    names = []
    for line in Path(deck).read_text().splitlines():
        match = ECHO_LINE.match(line)
        if match and match.group(1) not in names:
            names.append(match.group(1))
    if not names:
        raise SystemExit(f"crossings.py: {deck} echoes no figure")
    return names


def figures_shown(bench, deck, rows):
    """Figures that a row names, then the rest of those that the deck echoes."""
    named = [figure.split(".", 1)[1] for figure in rows if figure.split(".", 1)[0] == bench]
    return named + [name for name in echoed_figures(deck) if name not in named]


def read_run(folder, bench, corner):
    """Figures of one run as name to list of values, with the problems met."""
    problems = []
    status_file = folder.parent / f"{folder.name}.status"
    if not status_file.exists():
        return {}, ["no exit status (the run did not finish)"], 0
    status = status_file.read_text().strip()
    if status != "0":
        problems.append(f"signoff sim exited with {status or 'nothing'}")
        sim_log = folder.parent / f"{folder.name}.log"
        for line in sim_log.read_text(errors="replace").splitlines() if sim_log.exists() else []:
            if "ngspice: " in line:
                reason = line.split("ngspice: ", 1)[1].split("; see ", 1)[0]
                problems.append(" ".join(reason.split()))
                break

    logs = sorted((folder / "spec" / bench).glob(f"{corner}*/run.log"))
    if not logs:
        problems.append("no ngspice log")
    figures = {}
    for log in logs:
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                values[match.group(1)] = math.nan
        for name, value in values.items():
            figures.setdefault(name, []).append(value)
    return figures, problems, len(logs)


def worst_outside(values, row):
    """The value furthest outside the row's bounds, or None when all meet it."""
    worst, distance = None, 0.0
    for value in values:
        if math.isnan(value) or math.isinf(value):
            return value
        below = row["min"] - value if "min" in row else -math.inf
        above = value - row["max"] if "max" in row else -math.inf
        if max(below, above) > distance:
            worst, distance = value, max(below, above)
    return worst


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def number(value):
    if math.isnan(value) or math.isinf(value):
        return str(value)
    return f"{value:.4g}"


def value_text(values):
    least, greatest = min(values), max(values)
    if least == greatest:
        return number(least)
    return f"{number(least)} to {number(greatest)}"


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {number(row['min'])}{unit}"
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def table(header, lines):
    """An RST grid table."""
    cells = [header] + lines
    widths = [max(len(str(line[column])) for line in cells) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head_rule = rule.replace("-", "=")

    def row(line):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) + " |"

    out = [rule, row(header), head_rule]
    for line in lines:
        out += [row(line), rule]
    return out


def heading(text, mark):
    return [text, mark * len(text), ""]


def corner_text(corner, key):
    return corner.get(key, "typical")


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: crossings.py CONFIG RUN_FOLDER OUT.rst")
    config_path, run_folder, out_path = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])

    crossings = read_config(config_path)
    corners = crossings["corner"]
    decks = {bench["name"]: bench["deck"] for bench in crossings["bench"]}
    netlist = netlist_kind(crossings)

    commit, changed = revision(run_folder)
    row_config = read_config(ROW_CONFIG)
    rows = rows_by_figure(row_config)
    pending = pending_rows()

    listed = [bench for _, benches in BLOCKS for bench in benches]
    if sorted(listed) != sorted(decks):
        raise SystemExit("crossings.py: the block list and the configuration's benches differ")

    run_lines, misses, broken = [], [], []
    results = {}
    shown = {bench: figures_shown(bench, decks[bench], rows) for bench in listed}
    for bench in listed:
        names = shown[bench]
        for corner in corners:
            folder = run_folder / f"{bench}.{corner['name']}"
            figures, problems, runs = read_run(folder, bench, corner["name"])
            absent = [name for name in names if len(figures.get(name, [])) < runs]
            if absent:
                problems.append("not printed: " + ", ".join(absent))
            garbled = [name for name in names
                       if any(not math.isfinite(value) for value in figures.get(name, []))]
            if garbled:
                problems.append("not a number: " + ", ".join(garbled))
            for name in names:
                values = figures.get(name)
                results[(bench, name, corner["name"])] = values
                if not values:
                    continue
                for row in rows.get(f"{bench}.{name}", []):
                    worst = worst_outside(values, row)
                    if worst is not None:
                        misses.append((bench, corner["name"], name, number(worst), limit_text(row),
                                       row["name"], row_source(row),
                                       "yes" if row["name"] in pending else "no"))
            if problems:
                broken.append((bench, corner["name"], "; ".join(problems)))
            status = "failed (section 3.2)" if problems else "completed"
            run_lines.append((bench, corner["name"], netlist, status, f"{folder}/spec"))

    # document
    out = [
        ".. " + "-" * 78,
        ".. crossings.rst    Shortest benches at the corner crossings",
        ".. " + "-" * 78,
        "",
        "=" * 23,
        "EUCRAD corner crossings",
        "=" * 23,
        "",
        "Each block's shortest testbench is run once at four crossings of process,",
        "temperature, supply and passives that the specification's ranges allow but",
        "that the typical, slow and fast sign-off corners do not reach. The runs are",
        "made by ``make crossings`` outside ``make check``, and this page is generated",
        f"by ``scripts/crossings.py`` from their logs, so it must not be edited by hand.",
        f"Every figure comes from the {netlist} netlists, at one sample with no",
        f"mismatch. The runs were made from commit {commit}",
    ]
    if changed:
        out[-1] += " with these files changed from it:"
        out += [""] + [f"- ``{name}``" for name in changed]
    else:
        out[-1] += "."
    out += [""]

    out += heading("1 Crossings", "=")
    out += ["The crossings are declared in ``" + str(config_path) + "`` as follows.", ""]
    out += table(
        ["Crossing", "MOS", "Temperature (C)", "vdd (V)", "vrail (V)", "Resistors", "Capacitors"],
        [(corner["name"], corner["process"], corner["temp"], corner["vdd"],
          corner.get("params", {}).get("vrail", "-"), corner_text(corner, "res"),
          corner_text(corner, "cap")) for corner in corners])
    out += [
        "",
        "Benches that hold the storage node themselves ignore vdd. The ``ldo_ac``",
        "bench runs at each crossing's own supply over loads of 0, 1 and 20 uA, and",
        "a range in its figures spans those loads.",
        "",
    ]

    out += heading("2 Results", "=")
    out += [
        "The figures below are those that a row of the sign-off configuration",
        "names, followed by the others that each deck echoes, in the unit that",
        "its name ends with. Each named figure is held to its row, except rows set",
        "at the typical corner alone. A value outside its row is marked (missed).",
        "",
    ]
    for section, (block, benches) in enumerate(BLOCKS, start=1):
        out += heading(f"2.{section} {block}", "-")
        out += [f"The {block.lower() if block != 'LDO' else block} figures are listed per crossing.", ""]
        lines = []
        for bench in benches:
            for name in shown[bench]:
                judged = rows.get(f"{bench}.{name}", [])
                cells = [bench, name]
                for corner in corners:
                    values = results.get((bench, name, corner["name"]))
                    if not values:
                        cells.append("no figure")
                        continue
                    text = value_text(values)
                    if any(worst_outside(values, row) is not None for row in judged):
                        text += " (missed)"
                    cells.append(text)
                cells.append("; ".join(f"{row['name']}: {limit_text(row)}" for row in judged) or "-")
                lines.append(cells)
        out += table(["Bench", "Figure"] + [corner["name"] for corner in corners] + ["Row"], lines)
        out += [""]

    out += heading("3 Misses", "=")
    out += [
        "A figure outside its row and a run that gave no figure are both misses.",
        "",
    ]
    out += heading("3.1 Figures outside a row", "-")
    if misses:
        out += [
            "The following figures lie outside a row. An open item is a row that the",
            "open list already carries for the sign-off corners.",
            "",
        ]
        out += table(["Bench", "Crossing", "Figure", "Value", "Limit", "Row", "Source", "Open item"],
                     misses)
    else:
        out += ["Every judged figure meets its row at every crossing."]
    out += [""]
    out += heading("3.2 Runs that failed", "-")
    if broken:
        out += ["The following runs gave no figure or not every figure.", ""]
        out += table(["Bench", "Crossing", "Reason"], broken)
    else:
        out += ["Every run completed and printed every figure that its deck echoes."]
    out += [""]

    out += heading("4 Runs", "=")
    out += ["Each figure above comes from one of these runs of ``signoff sim``.", ""]
    out += table(["Bench", "Crossing", "Netlist", "Status", "Run folder"], run_lines)
    out += [""]

    out += heading("5 Not covered", "=")
    out += [
        "Mismatch is not applied, so the detector thresholds are judged on the",
        "nominal devices only. The LDO phase margin is taken at the crossing's",
        "supply and not over the whole 1.4 to 2.2 V input range. The quiescent",
        "current and the other rows set at the typical corner alone are not judged.",
        "",
    ]

    out_path.write_text("\n".join(out).rstrip() + "\n")
    print(f"wrote {out_path}: {len(run_lines)} runs, {len(broken)} failed, {len(misses)} misses")
    for bench, corner, status in broken:
        print(f"failed run: {bench} at {corner}: {status}")
    for miss in misses:
        print(f"miss: {miss[0]} at {miss[1]}: {miss[2]} = {miss[3]} against {miss[4]} ({miss[5]})")
    if broken or misses:
        sys.exit(1)


if __name__ == "__main__":
    main()
