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
| `sequencer`     | logic/sequencer.sv            | Reset synchroniser, edge counter, clock gate        |
| `eucrad`        | circuits/eucrad.spice         | Top level, joins the blocks                         |

## 3 Results

Every figure below comes from the schematic (no block is drawn yet) in
ngspice, through `signoff sim signoff/eucrad.toml BENCH --corner C` on the
blocks as committed, with the kit's corners: tt at 27 C, slow (ss,
0 C, wcs passives) and fast (ff, 70 C, bcs passives). Ranges over mismatch
are 20 samples. The table gives each row of the specification and of the
project's own review cases with its limit.

| Row                         | Bench             | Limit            | tt            | slow          | fast          |
|-----------------------------|-------------------|------------------|---------------|---------------|---------------|
| Efficiency at -10 dBm, 80 kohm (%) | `efficiency` | at least 25, stretch 35 at tt | 37.1 | 33.6 | 32.4 |
| Match share (%)             | `efficiency`      |                  | 76.2          | 72.9          | 77.8          |
| Current into `vstore` at 1.73 V (uA) | `efficiency` | at least 14.5 | 21.5          | 20.3          | 17.9          |
| Power-up: `vldo` at 10 us (V) | `system`        | 1.12 to 1.28     | 1.216         | 1.194         | 1.220         |
| Power-up: `pgood` at 10 us (V) | `system`       | at least 0.84    | 1.216         | 1.194         | 1.220         |
| Rising threshold (V)        | `detector`        | 1.65 to 1.85     | 1.707 to 1.816 | 1.669 to 1.786 | 1.726 to 1.832 |
| Falling threshold (V)       | `detector`        | at least 1.40    | 1.546 to 1.659 | 1.513 to 1.639 | 1.539 to 1.649 |
| Hysteresis (V)              | `detector`        | 0.12 to 0.25     | 0.143 to 0.173 | 0.138 to 0.168 | 0.170 to 0.198 |
| Transitions on a rippled fall | `ripple`        | exactly 1        | 1             | 1             | 1             |
| Detector decision, rising (us) | `decision`     | at most 0.3      | 2.07          | 4.72          | 1.55          |
| LDO phase margin, worst of grid (deg) | `ldo_ac` | at least 45     | 57.6          | 63.5          | 51.8          |
| LDO enable to 0.9 V (us)    | `ldo_enable`      | at most 1.0      | 0.23          | 0.32          | 0.35          |
| Reference within 2% at `vstore` (V) | `refstart` | at most 1.40    | 1.264         | 1.314         | 1.173         |
| Reference at 2.2 V (V)      | `refstart`        | at least 0.3     | 0.860         | 0.847         | 0.865         |
| `vldo` at `vstore` = 1.40 V (V) | `rail`        | 1.12 to 1.28     | 1.213         | 1.192         | 1.221         |
| Quiescent current at 1.8 V (uA) | `quiescent`   | at most 3.5      | 3.06          |               |               |
| Clamp current at 1.85 V (nA) | `clamp_leak`     | at most 50       | 8.9           | 5.2           | 25.1          |
| Clamp knee at 1 uA (V)      | `clamp_leak`      | 1.9885 to 2.1115 | 2.014         | 1.994         | 2.022         |
| Clamp peak after 0.2 mA step (V) | `clamp_step` | below 2.2        | 2.158         | 2.139         | 2.162         |
| Clamp loop phase margin (deg) | `clamp_ac`      | at least 45      | 63.3          | 63.5          | 60.7          |
| Cold start: steps with `det` high | `coldstart` | 0                | 0             | 0             | 0             |
| Cold start: least net current (uA) | `coldstart` | above 0         | 17.6          | 17.6          | 12.7          |
| Stage reverse charge at 0.62 V (%) | `rectifier_stage` | at most 15 | 6.8          | 1.6           | 14.8          |
| Reset release, 0.03 V/us rail ramp (V) | `level_shifter` | 0.7 to 0.9 | 0.739 to 0.763 | 0.823 to 0.847 | 0.634 to 0.658 |
| Reset release, 0.3 V/us rail ramp (V) | `level_shifter` | 0.7 to 0.9 | 0.780 to 0.803 | 0.865 to 0.889 | 0.674 to 0.697 |
| Reset release, 3 V/us rail ramp (V) | `level_shifter` | 0.7 to 0.9   | 0.835 to 0.859 | 0.922 to 0.947 | 0.728 to 0.752 |
| Clock edges, release to `pgood`, sequencer alone | `sequencer_tran` | exactly 8 | 8 | 8       | 8             |

The typical power-up run (`make sim`, schematic, tt) passes the rising
threshold, decides and releases at the times below.

The power-up figures come from `signoff sim signoff/eucrad.toml system
--corner C` on the schematic with the five-pair clamp, one run a corner. Times count from the start, 20 mV below the threshold that the same
deck measures on an idle 1 V/ms ramp.

| Step                                  | tt      | slow    | fast    |
|---------------------------------------|---------|---------|---------|
| Measured rising threshold (V)         | 1.765   | 1.746   | 1.783   |
| `vstore` passes the threshold (us)    | 2.31    | never   | 2.76    |
| `det` high (us)                       | 3.59    | 1.83    | 3.89    |
| `rst_n` released, 0.6 V (us)          | 3.81    | 2.48    | 4.04    |
| `vldo` past 0.9 V (us)                | 3.84    | 2.56    | 4.06    |
| `pgood` high (us)                     | 7.75    | 6.25    | 7.75    |
| `vldo` at 10 us (V)                   | 1.216   | 1.194   | 1.220   |
| Clock edges from release to `pgood`   | 8       | 8       | 8       |

At slow the detector rose with `vstore` at 1.741 V, below the threshold
measured on the idle ramp, because the RF ripple on `vstore` reaches the
divider. The decision took 1.27 us at tt and 1.13 us at fast. While the rail
passes about 0.4 V, `pgood` shows a 0.27 V spike before the flip-flops' reset
takes hold (doc/system_tt.png). The power-up part of the run uses a relative
tolerance of 1e-3 to fit CI (doc/design_review.rst, section 2).

The plot below is drawn by scripts/plot_system.py from the tt run.

![Power-up at tt](doc/system_tt.png)

The core (rectifier and detector) is drawn by layout/core.py (`make layout`)
from the kit's PCells. Its DRC is clean in the kit's deck. Magic's
extraction, matched against the schematic without the two isolated p-wells
that signoff cannot read yet, gives 77,538 um2 (`core.area_um2`) and
1,188 fF of wiring (`core.wiring_fF`), and the simulated netlist adds the
wells back. On that extraction the core's own row in signoff/core.toml
(`core_efficiency`, at least 25%) reads 34.7% at tt, 29.8% at slow and 31.1%
at fast (`signoff run signoff/core.toml`, extracted core, other blocks
schematic). The figures in the table above still come from the schematic
core, and signoff/core.toml is not yet part of `make check`. The picture is
drawn by scripts/plot_layout.py (`make layout-plot`).

![Core layout](doc/core_layout.png)

The rows that are not met are listed with their figures in signoff/pending,
together with the parts not built yet: the extracted core in the macro's
runs, the SystemVerilog model, the logic and model faults, the OpenROAD flow
of the sequencer and `make sweep`. One circuit fault is planted
(tests/faults/detector_divider_width.patch, the top divider device drawn at
2 um instead of 20 um), and `signoff run` must catch it on the
detector_rising row. `make crossings` runs each block's shortest bench at the
four corner crossings outside CI and writes doc/crossings.rst. The rectifier departs from the specification in
one respect, which signoff/pending also lists: its threshold compensation is
static and partial, not synchronous (doc/plan_changes.rst, section 1).

## 4 Use

The project needs the sign-off command `signoff`, ngspice, Yosys with
read_slang, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`
(default /opt/pdk). `make sim` draws its plot with matplotlib, which it
installs from PyPI into a virtual environment under build/venv on its first
run, so that run needs network access.

The typical power-up run prints its timeline and the table of results, and
writes build/system_tt.png:

    make sim

The whole check builds the sequencer netlist from source, runs the logic
tests and `signoff run signoff/eucrad.toml`, and prints the open items:

    make check

`make bench BENCH=NAME CORNER=tt|slow|fast` runs one bench at one corner.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the list of open items, which `make check` and CI print.
