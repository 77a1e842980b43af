# ------------------------------------------------------------------------------
# bench.py    Harvester model: characterise, fit, run and compare
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path.cwd()
DECKS = ROOT / "model" / "decks"

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
# Each source point holds vstore at two voltages around the steady storage
# voltage that its power gives into 80 kohm.

SOURCE_POINTS = [
    ("low",  -20.0, (0.1, 0.3)),
    ("mid",  -10.0, (1.4, 1.8)),
    ("high",   0.0, (1.9, 2.2)),
]

AGREEMENT_DBM   = -10.0
AGREEMENT_LOAD  = 80e3
SEARCH_FIRST    = {"tt": 1.652, "slow": 1.528, "fast": 1.565}
SEARCH_SLOPE    = 22e-6
SEARCH_RESIDUAL = 30e-9
SEARCH_STEP     = 5e-3
SEARCH_TRIALS   = 6
SEARCH_BOUNDS   = (1.0, 3.0)

STORE_CAPACITANCE = 2.2e-9
RAIL_LOAD         = 120e3
LDO_SUPPLIES      = (1.4, 1.8, 2.2)
LDO_NOMINAL       = 1.8
KNEE_CURRENT      = 1e-6
CLAMP_SPAN        = 0.05
CLAMP_RAMP_START  = 1e-3
RELEASE_LEVEL     = 0.1

# averaging windows at the end of the stairs of storage.sp and idle.sp
STAIRS = [(240e-6, 250e-6), (370e-6, 380e-6), (500e-6, 510e-6)]
RAMP_START = 510e-6

ERROR_LINE = re.compile(r"\berror\b|aborted|too small|interrupted|source stepping failed", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set; the model bench runs under signoff")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.name = os.environ["SIGNOFF_CORNER"]
        netlist_text = Path(self.netlist).read_text()
        if not re.search(r"^\.subckt\s+core\s", netlist_text, re.MULTILINE | re.IGNORECASE):
            raise MeasureError("the cell netlist holds no core")
        # Magic's extraction flattens the core and joins instance and net with
        # an underscore; the schematic keeps the hierarchy.
        flat = "xrectifier_v1" in netlist_text
        self.rectifier = "xcore.xrectifier_" if flat else "xcore.xrectifier."
        self.detector = "xcore.xdetector_" if flat else "xcore.xdetector."
        self.view = "extracted" if flat else "schematic"
        self.seconds = {}

    def simulate(self, deck, name, **values):
        """Run one deck from its template; returns the path of its wrdata file."""
        text = (DECKS / deck).read_text()
        data = self.folder / f"{name}.dat"
        tokens = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": str(ROOT),
                  "OUT": str(data), "RECTIFIER": self.rectifier, "DETECTOR": self.detector}
        tokens.update({key.upper(): f"{value:.6g}" for key, value in values.items()})
        for key, value in tokens.items():
            text = text.replace(f"@{key}@", value)
        left = re.findall(r"@[A-Z_]+@", text)
        if left:
            raise MeasureError(f"{deck}: unfilled {', '.join(sorted(set(left)))}")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        data.unlink(missing_ok=True)
        log = self.folder / f"{name}.log"
        started = time.monotonic()
        with log.open("w") as output:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=output, stderr=subprocess.STDOUT).returncode
        self.seconds[name] = round(time.monotonic() - started, 1)
        if status != 0:
            raise MeasureError(f"{name}: ngspice exited with {status}, see {log}")
        errors = [line.strip() for line in log.read_text().splitlines() if ERROR_LINE.search(line)]
        if errors:
            raise MeasureError(f"{name}: {errors[0]} (see {log})")
        return data


# ------------------------------------------------------------------------------
# Block characterisation
# ------------------------------------------------------------------------------

def source_current(corner, label, pin_dbm, voltage):
    data = corner.simulate("source.sp", f"source_{label}_{voltage:.2f}",
                           pin_dbm=pin_dbm, vtrial=voltage)
    table = measure.read_table(data, ["time", "i(vhold)"])
    return measure.average(table["time"], table["i(vhold)"], 200e-9, 300e-9)


def idle(corner):
    data = corner.simulate("idle.sp", "idle")
    table = measure.read_table(data, ["time", "i(vhold)"])
    return [-measure.average(table["time"], table["i(vhold)"], start, stop) for start, stop in STAIRS]


def storage(corner, rectifier_idle):
    data = corner.simulate("storage.sp", "storage")
    table = measure.read_table(data, ["time", "v(vstore)", "i(vmeter)", "v(det)", "v(vref)"])
    time_, vstore, current, det = (table[key] for key in ("time", "v(vstore)", "i(vmeter)", "v(det)"))
    state = [d / v for d, v in zip(det, vstore)]

    # The rectifier draws about 1 uA from vstore with the RF idle. With RF on
    # that current is already part of the source's net current, so it is taken
    # out of the storage run here.
    voltages, currents = [], []
    for (start, stop), rectifier in zip(STAIRS, rectifier_idle):
        if measure.average(time_, state, start, stop) > 0.5:
            raise MeasureError(f"detector high on the stair at {start * 1e6:.0f} us")
        voltages.append(measure.average(time_, vstore, start, stop))
        currents.append(measure.average(time_, current, start, stop) - rectifier)
    slope, intercept = measure.line_fit(voltages, currents)
    idle_slope, idle_intercept = measure.line_fit(voltages, rectifier_idle)
    centre = voltages[len(voltages) // 2]

    t_rise = measure.crossing(time_, state, 0.5, "rise", start=RAMP_START)
    t_fall = measure.crossing(time_, state, 0.5, "fall", start=t_rise)
    vref = measure.value_at(time_, table["v(vref)"], STAIRS[-1][1])
    if vref < 0.3:
        raise MeasureError(f"reference at {vref:.3f} V on the last stair")
    return {
        "quiescent": intercept + slope * centre,
        "quiescent_slope": slope,
        "quiescent_voltage": centre,
        "idle": idle_intercept + idle_slope * centre,
        "idle_slope": idle_slope,
        "rise": measure.value_at(time_, vstore, t_rise),
        "fall": measure.value_at(time_, vstore, t_fall),
        "vref": vref,
    }


def clamp(corner):
    data = corner.simulate("clamp.sp", "clamp")
    table = measure.read_table(data, ["time", "v(vstore)", "i(vmeter)"])
    ramp = [k for k, t in enumerate(table["time"]) if t >= CLAMP_RAMP_START]
    knee, conductance = measure.clamp_fit(*([table[key][k] for k in ramp]
                                            for key in ("time", "v(vstore)", "i(vmeter)")),
                                          KNEE_CURRENT, CLAMP_SPAN)
    return {"knee": knee, "conductance": conductance}


def ldo(corner, supply):
    data = corner.simulate("ldo.sp", f"ldo_{supply:.1f}", vsupply=supply)
    table = measure.read_table(data, ["time", "i(vmeter)", "v(vldo)", "v(rst_n)"])
    time_, current, vldo = table["time"], table["i(vmeter)"], table["v(vldo)"]
    enable = 100e-6
    off = measure.average(time_, current, 90e-6, enable)
    on = measure.average(time_, current, 110e-6, 115e-6)
    regulated = measure.average(time_, vldo, 110e-6, 115e-6)
    t_release = measure.crossing(time_, table["v(rst_n)"], RELEASE_LEVEL, "rise", start=enable)
    return {
        "regulated": regulated,
        "quiescent": on - off - regulated / RAIL_LOAD,
        "slew": measure.slew(time_, vldo, 0.2, 0.9, start=enable),
        "release": measure.value_at(time_, vldo, t_release),
    }


# ------------------------------------------------------------------------------
# Transistor reference
# ------------------------------------------------------------------------------
# The whole storage domain held at trial voltages, the efficiency bench's
# search. It shares no run with the characterisation.
# The first trial sits at the corner's steady point as last found. If its net
# current is within 30 nA, the root is a Newton step from it along a fall of
# 22 uA/V. The slope met lies between 16 uA/V (slow) and 30 uA/V (fast), so
# that step is at most 0.5 mV off the root. Otherwise the second trial is
# that Newton step, and secant steps follow. Another corner starts as tt
# does.

def reference(corner):
    states, currents = {}, {}

    def net_current(voltage):
        if voltage in currents:
            return currents[voltage]
        name = f"macro_{len(states) + 1}"
        data = corner.simulate("macro.sp", name, pin_dbm=AGREEMENT_DBM,
                               rstore=AGREEMENT_LOAD, vtrial=voltage)
        table = measure.read_table(data, ["time", "i(vhold)", "v(det)"])
        states[voltage] = measure.average(table["time"], table["v(det)"], 250e-9, 300e-9) > voltage / 2
        currents[voltage] = measure.average(table["time"], table["i(vhold)"], 200e-9, 300e-9)
        return currents[voltage]

    first = SEARCH_FIRST.get(corner.name, SEARCH_FIRST["tt"])
    current = net_current(first)
    step = current / SEARCH_SLOPE
    if abs(current) < SEARCH_RESIDUAL:
        return {"vstore": first + step, "det": states[first], "trials": [(first, current)]}

    # A Newton step shorter than the search step is lengthened to it, as the
    # secant through two close trials would follow the averages' noise.
    if abs(step) < SEARCH_STEP:
        step = math.copysign(SEARCH_STEP, step)
    low, high = SEARCH_BOUNDS
    second = min(max(first + step, low), high)
    root, trials = measure.find_root(net_current, first, second, SEARCH_STEP,
                                      SEARCH_TRIALS, SEARCH_BOUNDS)
    return {"vstore": root, "det": states[trials[-1][0]], "trials": trials}


# ------------------------------------------------------------------------------
# Parameters and model run
# ------------------------------------------------------------------------------

def parameters(sources, store, clamp_fit, regulators):
    nominal = regulators[LDO_NOMINAL]
    low, high = regulators[min(LDO_SUPPLIES)], regulators[max(LDO_SUPPLIES)]
    values = {
        "STORE_CAPACITANCE": STORE_CAPACITANCE,
        "QUIESCENT": store["quiescent"],
        "QUIESCENT_SLOPE": store["quiescent_slope"],
        "QUIESCENT_VOLTAGE": store["quiescent_voltage"],
        "RECTIFIER_IDLE": store["idle"],
        "RECTIFIER_IDLE_SLOPE": store["idle_slope"],
        "DETECTOR_RISE": store["rise"],
        "DETECTOR_FALL": store["fall"],
        "LDO_REGULATION": nominal["regulated"],
        "LDO_VOLTAGE": LDO_NOMINAL,
        "LDO_LINE": (high["regulated"] - low["regulated"]) / (max(LDO_SUPPLIES) - min(LDO_SUPPLIES)),
        "LDO_SLEW": nominal["slew"],
        "LDO_QUIESCENT": nominal["quiescent"],
        "RELEASE": nominal["release"],
        "CLAMP_KNEE": clamp_fit["knee"],
        "CLAMP_KNEE_CURRENT": KNEE_CURRENT,
        "CLAMP_CONDUCTANCE": clamp_fit["conductance"],
    }
    for label, pin_dbm, _ in SOURCE_POINTS:
        voc, rout = sources[label]
        values[f"SOURCE_{label.upper()}_DBM"] = pin_dbm
        values[f"SOURCE_{label.upper()}_VOC"] = voc
        values[f"SOURCE_{label.upper()}_ROUT"] = rout
    return values


def write_parameters(path, values, corner):
    width = max(map(len, values))
    lines = [f"// harvester parameters at {corner.name}, {corner.view} core"]
    lines += [f".{name:<{width}} ({value:.6e})," for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(corner, pin_dbm, load):
    folder = corner.folder
    binary = folder / "steady.vvp"
    compile_ = subprocess.run(
        ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
         str(ROOT / "model" / "harvester.sv"), str(ROOT / "model" / "steady_tb.sv")],
        capture_output=True, text=True)
    (folder / "steady_compile.log").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0 or compile_.stderr.strip():
        raise MeasureError(f"model compile failed: {(compile_.stdout + compile_.stderr).strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+pin_dbm={pin_dbm}", f"+store_load={load}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "steady.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"model run failed with {run.returncode}: {run.stdout.strip()[-300:]}")
    return measure.read_figure(run.stdout, "vstore_v")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def characterise(corner, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        search = pool.submit(reference, corner)
        points = {(label, voltage): pool.submit(source_current, corner, label, pin_dbm, voltage)
                  for label, pin_dbm, holds in SOURCE_POINTS for voltage in holds}
        store = pool.submit(lambda: storage(corner, idle(corner)))
        shunt = pool.submit(clamp, corner)
        regulators = {supply: pool.submit(ldo, corner, supply) for supply in LDO_SUPPLIES}
        results = {
            "reference": search.result(),
            "points": {key: future.result() for key, future in points.items()},
            "storage": store.result(),
            "clamp": shunt.result(),
            "ldo": {supply: future.result() for supply, future in regulators.items()},
        }
    sources = {}
    for label, _, (low, high) in SOURCE_POINTS:
        sources[label] = measure.thevenin((low, results["points"][label, low]),
                                          (high, results["points"][label, high]))
    results["sources"] = sources
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()
    started = time.monotonic()
    try:
        corner = Corner()
        results = characterise(corner, max(1, arguments.jobs))
        values = parameters(results["sources"], results["storage"], results["clamp"], results["ldo"])
        write_parameters(corner.folder / "harvester_params.svh", values, corner)
        model_vstore = run_model(corner, AGREEMENT_DBM, AGREEMENT_LOAD)
        transistor_vstore = results["reference"]["vstore"]
        error = measure.error_pct(model_vstore, transistor_vstore)
    except (MeasureError, OSError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    summary = {
        "corner": corner.name,
        "core": corner.view,
        "parameters": values,
        "reference_trials": results["reference"]["trials"],
        "reference_det": results["reference"]["det"],
        "seconds": round(time.monotonic() - started, 1),
        "run_seconds": corner.seconds,
    }
    (corner.folder / "model_summary.json").write_text(json.dumps(summary, indent=2) + "\n")
    print(f"model_vstore_v = {model_vstore:.5f}")
    print(f"transistor_vstore_v = {transistor_vstore:.5f}")
    print(f"vstore_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
