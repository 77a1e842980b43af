<!-- ------------------------------------------------------------------------------
README.md    EUCRAD datasheet and how to build it
------------------------------------------------------------------------------- -->

# EUCRAD, 900 MHz RF energy-harvesting power macro

## 1 Design

EUCRAD is a power macro for a batteryless wireless sensor chip on IHP SG13G2.
It takes 900 MHz RF from a 50 ohm source through an off-chip L-type high-pass
match (series capacitor, shunt coil of Q 30), rectifies it in a three-stage
voltage doubler of sg13_lv devices, and charges a storage node `vstore` held
by a 2.2 nF off-chip capacitor. The doubler's stages compensate their own
threshold with gate bias taken from the neighbouring stage nodes. A
subthreshold MOS reference, a hysteresis detector, a two-stage Miller LDO and
a diode-stack clamp sit on `vstore`, all of sg13_hv devices. When `vstore`
rises through the detector's rising threshold (1.75 V nominal), the detector
enables the LDO, which brings up the 1.2 V rail `vldo`. A level shifter then
releases the reset of a power-up sequencer on the rail, which asserts `pgood`
eight cycles of the 2 MHz clock later and stops its own clock.

The full datasheet, with operating conditions and the curves over input
power and load, is doc/datasheet.rst.

The block diagram shows the signal flow.

```
                 off-chip           core
 50 ohm, 900 MHz  Cs            +--------------------+
 source ----------||---+--- rf -| rectifier (3 SVC)  |--+----------------- vstore (2.2 nF)
                       |        |                    |  |  |       |
                    Lp, Q 30    | detector  <- vsense|--+  clamp   reference -> vref, bias, ref_ok
                       |        |   det, det_b       |                 |
                      gnd       +--------------------+                 v
                                     | det (en)                 ldo ---+--> vldo (1.2 V, 50 pF)
                                     +--> level shifter --------> rst_n |
                         clk (2 MHz) ----------------------------> sequencer --> pgood
```

The reference raises `ref_ok` once its core runs and `vref` is near its
value. Until then the detector holds `det` low and the clamp holds its shunt
off, so a cold start from 0 V cannot latch the macro with the shunt on.

## 2 Ports

The macro `eucrad` (circuits/eucrad.spice) has the following ports.

| Port     | Direction | Domain  | Function                                       |
|----------|-----------|---------|------------------------------------------------|
| `rf`     | input     | RF      | Rectifier input from the off-chip match        |
| `vstore` | inout     | storage | Storage node, 2.2 nF off-chip, 1.4 to 2.2 V    |
| `vldo`   | output    | rail    | Regulated 1.2 V, 0 to 20 uA, 50 pF load        |
| `clk`    | input     | rail    | 2 MHz clock                                    |
| `pgood`  | output    | rail    | Power-good, high eight cycles after release    |
| `gnd`    | ground    |         | Substrate and return                           |

The blocks are one subcircuit a file under `circuits/`.

| Cell            | File                          | Contents                                            |
|-----------------|-------------------------------|-----------------------------------------------------|
| `rectifier`     | circuits/rectifier.spice      | Three-stage doubler, sg13_lv and cap_cmim           |
| `detector`      | circuits/detector.spice       | Diode divider and hysteresis comparator             |
| `core`          | circuits/core.spice           | Rectifier and detector, the cell to be drawn        |
| `reference`     | circuits/reference.spice      | Subthreshold 1:4 pair reference, bias and `ref_ok`  |
| `ldo`           | circuits/ldo.spice            | Two-stage Miller LDO with boosted start             |
| `clamp`         | circuits/clamp.spice          | Divider tap against `vref`, hv NMOS shunt           |
| `level_shifter` | circuits/level_shifter.spice  | `det` to `rst_n`, held low while the rail rises     |
| `pgood_hold`    | circuits/pgood_hold.spice     | `pgood` held low from `det_b` until `rst_n` rises   |
| `sequencer`     | logic/sequencer.sv            | Reset synchroniser, edge counter, clock gate        |
| `eucrad`        | circuits/eucrad.spice         | Top level, joins the blocks                         |
| `eucrad_power`  | circuits/eucrad.spice         | Every block but the sequencer, `rst_n` and `pgood` as ports |

## 3 Results

Every figure below comes from ngspice, through the clean-clone CI run of
commit 327941e (`signoff run`, doc/ci_time.rst), on the blocks as committed, with the
kit's corners: tt at 27 C, slow (ss, 0 C, wcs passives) and fast (ff, 70 C,
bcs passives). The core (rectifier and detector) is simulated from its
extracted layout (`make layout`) in every bench that holds it: `efficiency`,
`sensitivity`, `system`, `detector`, `ripple`, `decision`, `quiescent`,
`coldstart`, `lv_stress` and `model`. The reference, LDO, clamp, level
shifter and sequencer are schematics, so signoff reports these rows as met
on the schematic. The macro benches that do not test the sequencer's
transistors place `eucrad_power` and run the sequencer's synthesised gate
netlist in Icarus by co-simulation (benches/sequencer_cosim.sp), with `pgood`
driven onto the rail by a kit buffer. `sequencer_tran` and `quiescent`
simulate the sequencer's kit cells. Ranges over mismatch are 20 samples. The table gives each
row of the specification and of the project's own review cases with its
limit.

| Row                         | Bench             | Limit            | tt            | slow          | fast          |
|-----------------------------|-------------------|------------------|---------------|---------------|---------------|
| Efficiency at -10 dBm, 80 kohm (%) | `efficiency` | at least 25, stretch 35 at tt | 34.38 | 28.18 | 30.72 |
| Match share (%)             | `efficiency`      |                  | 72.3          | 67.5          | 75.1          |
| Current into `vstore` at 1.73 V (uA) | `efficiency` | at least 14.5 | 19.98         | 16.44         | 16.61         |
| Efficiency of the core alone (%) | `core_efficiency` | at least 25 | 34.36         | 29.46         | 30.72         |
| Current into `vstore` at 1.73 V, core alone (uA) | `core_charge` | at least 14.5 | 19.98 | 18.49       | 16.61         |
| Stretch: `vstore` at -18 dBm, no load, less the rising threshold (V) | `sensitivity` | stretch, at least 0 | -0.914 | -1.372 | -0.798 |
| Power-up: `vldo` at 10 us (V) | `system`        | 1.12 to 1.28     | 1.214         | 1.192         | 1.219         |
| Power-up: `pgood` at 10 us (V) | `system`       | at least 0.84    | 1.214         | 1.192         | 1.219         |
| Rising threshold (V)        | `detector`        | 1.65 to 1.85     | 1.717 to 1.822 | 1.690 to 1.799 | 1.742 to 1.839 |
| Falling threshold (V)       | `detector`        | at least 1.40    | 1.549 to 1.650 | 1.506 to 1.629 | 1.549 to 1.641 |
| Hysteresis (V)              | `detector`        | 0.12 to 0.25     | 0.162 to 0.177 | 0.165 to 0.184 | 0.187 to 0.202 |
| Transitions on a rippled fall | `ripple`        | exactly 1        | 1             | 1             | 1             |
| Detector decision, rising (us) | `decision`     | at most 0.3      | 3.26          | 8.43          | 2.41          |
| Detector decision, falling (us) | `decision`    | at most 0.3      | 3.34          | 9.01          | 1.86          |
| LDO phase margin, worst of grid (deg) | `ldo_ac` | at least 45     | 57.6          | 63.5          | 51.8          |
| LDO enable to 0.9 V (us)    | `ldo_enable`      | at most 1.0      | 0.23          | 0.32          | 0.35          |
| Reference within 2% at `vstore` (V) | `refstart` | at most 1.40    | 1.295         | 1.334         | 1.211         |
| Reference at 2.2 V (V)      | `refstart`        | at least 0.3     | 0.860         | 0.847         | 0.865         |
| `vldo` at `vstore` = 1.40 V (V) | `rail`        | 1.12 to 1.28     | 1.213         | 1.192         | 1.221         |
| Quiescent current at 1.8 V (uA) | `quiescent`   | at most 3.5      | 3.23          |               |               |
| Clamp current at 1.85 V (nA) | `clamp_leak`     | at most 50       | 8.9           | 5.2           | 25.1          |
| Clamp knee at 1 uA (V)      | `clamp_leak`      | 1.9885 to 2.1115 | 2.014         | 1.994         | 2.021         |
| Clamp peak after 0.2 mA step (V) | `clamp_step` | below 2.2        | 2.158         | 2.139         | 2.162         |
| Clamp loop phase margin (deg) | `clamp_ac`      | at least 45      | 63.3          | 63.6          | 60.7          |
| Cold start: steps with `det` high | `coldstart` | 0                | 0             | 0             | 0             |
| Cold start: least net current (uA) | `coldstart` | above 0         | 12.8          | 11.9          | 7.3           |
| Strong cold start, 0 dBm's current: peak `vstore` (V) | `surge` | below 2.2 | 2.466  | 2.614         | 2.298         |
| Strong cold start, 0 dBm's current: peak `vldo` (V) | `surge` | at most 1.28 | 1.505 | 1.590        | 1.389         |
| Brown-out: `ref_ok`, `det`, `pgood` high after the re-rise | `brownout` | exactly 1 each | 1 | 1        | 1             |
| Brown-out: lowest `vstore` (V) | `brownout`     | at most 0.9      | 0.804         | 0.805         | 0.802         |
| Brown-out: `vldo` after the re-rise (V) | `brownout` | 1.12 to 1.28 | 1.219        | 1.207         | 1.219         |
| Brown-out: peak `vstore` (V) | `brownout`       | below 2.2        | 2.136         | 2.206         | 1.938         |
| `vstore` at 0 dBm, clamp holding (V) | `lv_stress` | at most 2.2   | 2.126         | 2.101         | 2.142         |
| Largest lv terminal pair at 0 dBm (V) | `lv_stress` | at most 1.65 | 1.104         | 1.120         | 1.097         |
| Stage reverse charge at 0.62 V (%) | `rectifier_stage` | at most 15 | 6.8          | 1.6           | 14.8          |
| Reset release, 0.03 V/us rail ramp (V) | `level_shifter` | 0.7 to 0.9 | 0.763 to 0.799 | 0.754 to 0.793 | 0.749 to 0.787 |
| Reset release, 0.3 V/us rail ramp (V) | `level_shifter` | 0.7 to 0.9 | 0.776 to 0.821 | 0.769 to 0.819 | 0.763 to 0.804 |
| Reset release, 3 V/us rail ramp (V) | `level_shifter` | 0.7 to 0.9   | 0.809 to 0.857 | 0.823 to 0.869 | 0.786 to 0.834 |
| Clock edges, release to `pgood`, sequencer alone | `sequencer_tran` | exactly 8 | 8 | 8       | 8             |
| Highest `pgood` before the release, kit cells (mV) | `pgood_hold` | at most 100 | 0.40 | 0.30 | 0.18 |
| Clock edges, release to `pgood`, with the hold | `pgood_hold` | exactly 8 | 8 | 8 | 8 |
| Model `vstore` against the extracted transistors, -10 dBm, 80 kohm (%) | `model` | at most 5 | 0.06 | 0.26 | 0.12 |
| Failed checks around the model (count) | `logic_bench` | 0            | 0             |               |               |
| Unknown outputs in the reset test (count) | `logic_reset` | 0          | 0             |               |               |
| Routing violations of the sequencer (count) | `logic_flow` | 0         | 0             |               |               |
| Worst slack, slow and fast kit corners, 5% derate (ns) | `logic_flow` | at least 0 | |  0.41         | 0.14          |

The decision rows stay open after the detector's re-route (doc/failures.rst,
note 29), which removed the glitch that gave no value at tt and slow before.

The model row compares the model's steady `vstore` with a held-voltage
search on the extracted core and schematic blocks at the same corner. The
logic rows have no corner: `logic_bench` and `logic_reset` run in Icarus,
and `logic_flow` takes the sequencer through ORFS and times the routed block
with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell libraries,
printed under slow and fast. The sensitivity trials hold the started
reference by `.ic`, since a trial whose operating point fell back to a
transient one had kept the kick on (doc/failures.rst, note 45). The row is a
stretch row and gates nothing.

The strong cold start (`surge`) feeds the macro from 0 V with the current
that the extracted core gives at 0 dBm, and the brown-out (`brownout`) takes
the macro up, removes its input until `vstore` is below 0.9 V, then restores
-10 dBm's current. Both run the schematic blocks from a bench current source
that follows held trials of the extracted core. The strong cold start still
overshoots, because `vref` follows the store's ramp (doc/failures.rst, notes
35, 37 and 49), and its rows and the brown-out's peak at slow stand in
signoff/pending.

The typical power-up run (`make sim`, extracted core, tt) passes the rising
threshold, decides and releases at the times below. The figures come from
the `system` runs of the same CI run, one run a corner. Times count from the
start, 20 mV below the threshold that the same deck measures on an idle
1 V/ms ramp.

| Step                                  | tt      | slow    | fast    |
|---------------------------------------|---------|---------|---------|
| Measured rising threshold (V)         | 1.769   | 1.759   | 1.786   |
| `vstore` passes the threshold (us)    | 2.65    |         | 3.28    |
| `det` high (us)                       | 4.74    | 0.004   | 5.00    |
| `rst_n` released, 0.6 V (us)          | 4.96    | 0.63    | 5.16    |
| `vldo` past 0.9 V (us)                | 4.99    | 0.76    | 5.18    |
| `vldo` from 0.9 to 1.12 V (us)        | 0.49    | 0.81    | 0.28    |
| `pgood` high (us)                     | 8.75    | 4.25    | 8.75    |
| `vldo` at 10 us (V)                   | 1.214   | 1.192   | 1.219   |
| Clock edges from release to `pgood`   | 8       | 8       | 8       |

The decision took 2.08 and 1.72 us after the crossing at tt and fast. At
slow `det` was high from the start, because with the RF applied it rises
below the threshold that the deck measured on its idle ramp, so the crossing
and the decision time have no figure there. `pgood_hold` holds the pin low
from `det_b` until `rst_n` rises, so `pgood` read 0.08, 0.04 and 0.07 mV
before the release (tt, slow, fast), where the kit-cell sequencer alone had
shown a 0.3 V pulse at tt. The LDO's boost ends only once its input pair is
balanced, so the rail no longer dips after it (doc/design_review.rst, R24).
The power-up part
of the run uses a relative tolerance of 1e-3 to fit CI (doc/design_review.rst,
section 2).

The plot below is drawn by scripts/plot_system.py from the tt run of the
same CI run.

![Power-up at tt](doc/system_tt.png)

The core (rectifier and detector) is drawn by layout/core.py (`make layout`)
from the kit's PCells. Its DRC is clean in the kit's deck. Magic's
extraction, matched against the schematic without the two isolated p-wells
that signoff cannot read yet, gives 82,546 um2 (`core.area_um2`) and
1,233 fF of wiring (`core.wiring_fF`), and the simulated netlist adds the
wells back (`signoff run signoff/core.toml`, which `make check` runs). On
that extraction the core's own row in signoff/core.toml (`core_efficiency`,
at least 25%) reads 34.36% at tt, 29.46% at slow and 30.72% at fast (CI run
of commit 327941e). At slow that is 1.3 points above `efficiency`, whose two
held trials there fell back to a transient operating point that left the
reference's kick on, drawing about 2 uA more (doc/failures.rst, note 50). The same
extracted netlist is the core of every bench in the table above. The picture
is drawn by scripts/plot_layout.py (`make layout-plot`).

![Core layout](doc/core_layout.png)

The rows that are not met are listed with their figures in signoff/pending,
together with the parts not built yet. Four faults are planted, each a
patch that `signoff run` applies to a copy: the rectifier's NMOS switches
drawn at 0.8 um instead of 8 um in schematic and layout
(tests/faults/rectifier_switch_width.patch, caught on core_charge in
signoff/core.toml), the detector's top divider device
drawn at 2 um instead of 20 um in schematic and layout
(tests/faults/detector_divider_width.patch, caught on detector_rising), a
divider drain left open in the layout (tests/faults/core_divider_drain.patch,
caught by the layout match in signoff/core.toml), and `pgood` on the seventh
clock edge (tests/faults/sequencer_seventh_edge.patch, caught by
logic_bench). The switch slip moves the model's `vstore` error from 0.09 to
0.95 % at tt (`signoff sim signoff/eucrad.toml model --corner tt` on the
patched copy, extracted core), within the model row, because the model is
characterised from the same circuit and follows it. `make crossings` runs each block's shortest bench at the four
corner crossings outside CI and writes doc/crossings.rst. The rectifier
departs from the specification in one respect, which signoff/pending also
lists: its threshold compensation is static and partial, not synchronous
(doc/plan_changes.rst, section 1).

## 4 Use

The project needs the sign-off command `signoff`, ngspice, Yosys with
read_slang, Icarus Verilog, Magic, KLayout's Python module, the kit's stock
OpenROAD flow (ORFS) under `$FLOW_HOME` and the IHP SG13G2 kit under
`$PDK_ROOT` (default /opt/pdk). `make sim` draws its plot with matplotlib, which it
installs from PyPI into a virtual environment under build/venv on its first
run, so that run needs network access.

The typical power-up run prints its timeline and the table of results, and
writes build/system_tt.png. From a fresh clone it takes about 19 minutes:

    make sim

The whole check builds the sequencer netlist and the core's layout and
extraction from source, runs the logic and model tests, then `signoff run
signoff/eucrad.toml` on eight cores and `signoff run signoff/core.toml` on two
beside it, and prints the open items. On a clean clone with 8 cores it took
21 minutes and 152.9 CPU-minutes (doc/ci_time.rst gives each bench's share):

    make check

`make ci-time` then prints the time of each bench and corner.

`make bench BENCH=NAME CORNER=tt|slow|fast` runs one bench at one corner.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the list of open items, which `make check` and CI print.
