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

RESULTS

## 4 Use

The project needs the sign-off command `signoff`, ngspice, Yosys with
read_slang, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`
(default /opt/pdk). `make sim` also needs Python's matplotlib
(`pip install matplotlib`).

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
