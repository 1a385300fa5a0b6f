# Botbuf

Botbuf is a self-biased ADC driver buffer for a SKY130 image-sensor chip. It takes an input
from 0.3 to 0.55 V and drives a 10 pF sample capacitor with a non-inverting gain of 2, so the
output spans 0.6 to 1.1 V, and settles to 0.1% within 400 ns from 1.7 to 1.9 V and -40 to 85 C.
The amplifier is a two-stage Miller OTA with a res_high_po feedback divider. A beta-multiplier
reference biases it, so the chip supplies only vdd, ground, two static mode pins and seven
static trim pins. A switched MIM compensation bank gives a fast mode and a quiet mode, a
power-down mode turns every current off between frames, and a current DAC on the divider trims
the input offset.

```
 mode1, mode0,
 trim6..trim0 ---> [botbuf_ctrl] --> quiet, quiet_n --> M7b drain switch, Cc2 gates
                                --> pd, pd_n --> pulls in botbuf_bias, botbuf_ota, botbuf_trim
                                --> sink, source, dac5..dac0, dac5_n..dac0_n --> botbuf_trim

 [botbuf_bias] --vbp--> [botbuf_ota] --o1--+--[botbuf_ccomp: Rz, Cc1, Cc2]--+
  beta multiplier        ^       ^          |                                |
  and start-up     inp --+       |          +------ M6 / M7 second stage ----+--> out --> 10 pF
                                 |                                           |
                                 +---- inn ---- [botbuf_fb: Rf || Cf, Rg] <--+
                                                       ^ tap, one unit below out
                    vbp --> [botbuf_trim: 63 units] ---+
```

## Modes

| mode1 | mode0 | Mode | Compensation | Tail current | Second-stage current |
|---|---|---|---|---|---|
| 0 | 0 | fast | Cc1 = 3 pF | 60 uA | 200 uA |
| 0 | 1 | quiet | Cc1 + Cc2 = 9 pF | 100 uA | 100 uA |
| 1 | 0 | power-down | none | none | none |
| 1 | 1 | reserved, decoded as quiet | 9 pF | 100 uA | 100 uA |

The pins are static. After a change from fast to quiet at a high output, the empty Cc2 kicks
the first stage's output, and the output recovers within about 0.6 us. Quiet mode's larger
tail lowers the input noise to at most 22.4 nV/rtHz at 100 kHz. In power-down the bias
pulls vbp to vdd and its core to ground, the OTA pulls o1 low, out is left to the divider, and
the buffer draws nanoamperes. On release the reference restarts through its own start-up
branch, and the buffer is back within 2.4 us at any corner and trim code. A change between two
legal codes (00, 01, 10) never passes through power-down.

## Offset trim

trim6 is the sign and trim5 to trim0 the magnitude, so the code runs from -63 to +63 in steps
of about 0.104 mV at tt. A positive code raises out and a negative code lowers it, and code 0
(all pins low, or trim6 alone high) is the untrimmed part. The DAC sources or sinks 63 equal
units of current at the divider node one unit below out, so the input pair stays balanced.
Its unit current is a voltage over res_high_po, so the step follows the divider's resistor
over process and temperature. The chip's test program finds the code at 27 C and drives the
pins from its own memory, and the datasheet gives the search step by step.

## Results

The datasheet, `doc/datasheet.rst`, tells you how to use Botbuf and gives its electrical
characteristics and main curves.

The figures below come from the `signoff run` of each configuration that `.ci/run` made on a
clean clone of commit 79a1dc6. The amplifier (bias, OTA, compensation bank, trim DAC, decoder
and the wires between them) is simulated from its extraction as one cell, and the divider from
its own, both by Magic with capacitance only, so no row runs on a schematic. Every row of the
specification runs at trim code 0, the untrimmed part. The offset is the sigma of 30 fixed-seed
mismatch samples at tt. The noise row is a stretch goal, printed and not binding, and it is met
at every corner. model_agreement compares the behavioural model, fitted to block runs of the
extracted blocks at each corner, with the transistors' settling time. The logic and flow rows
judge the decoder's RTL and its routed layout, which have no process corner. Every row is met,
and `signoff/pending` is empty.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical | <= 1 % | 0.0597 |  |  |  |  | met, extracted |
| function | <= 1 % | 0.0597 | 0.0846 | 0.0544 | 0.0513 | 0.1511 | met, extracted |
| open_loop_gain | >= 60 dB | 67.90 | 66.15 | 68.10 | 67.47 | 69.96 | met, extracted |
| phase_margin_fast | >= 50 deg | 70.65 | 73.36 | 73.17 | 67.61 | 66.19 | met, extracted |
| phase_margin_quiet | >= 50 deg | 85.03 | 84.31 | 87.11 | 82.35 | 84.08 | met, extracted |
| settling_rise | <= 400 ns | 103.6 | 149.9 | 124.0 | 110.9 | 103.5 | met, extracted |
| settling_fall | <= 400 ns | 110.3 | 142.1 | 130.9 | 84.19 | 107.2 | met, extracted |
| startup | <= 10 us | 0 | 0 | 0 | 0 | 0 | met, extracted |
| offset_sigma | <= 3 mV | 0.815 |  |  |  |  | met, extracted |
| psrr | >= 45 dB | 66.63 | 65.11 | 65.00 | 68.52 | 68.34 | met, extracted |
| supply_current | <= 500 uA | 284.4 |  |  |  |  | met, extracted |
| noise | <= 25 nV/rtHz | 18.99 | 17.28 | 22.44 | 15.22 | 19.74 | met, extracted (stretch) |
| model_agreement | <= 15 % | 2.822 | 1.569 | 4.541 | 1.425 | 1.757 | met, model against extracted |
| logic_bench | <= 0 | 0 |  |  |  |  | met, RTL |
| flow_setup_slack | >= 0 ns | 5.05 |  |  |  |  | met, routed layout |
| flow_hold_slack | >= 0 ns | 1.115 |  |  |  |  | met, routed layout |
| flow_violations | <= 0 | 0 |  |  |  |  | met, routed layout |

The start-up row reads 0 us because the bias settles before the 10 us ramp ends. The supply at
which v(nr) first comes within 1% of its final value, printed as entry_vdd by the same run, is
1.733 V at tt, 1.648 V at ss_cold, 1.628 V at ss_hot, 1.840 V at ff_cold and 1.821 V at
ff_hot. The trim DAC draws about 10 uA at every code. The offset sigma reads 0.81 mV on this macro,
against 1.15 mV on its first drawing and 0.87 mV before the macro was drawn, because each new
extraction numbers the devices anew and so gives each its own fixed-seed draw.

model_agreement holds at every corner, the worst 4.54% at ss_hot. The transistors' 0.1% time
jumps by about 25 ns where the step's late ringing touches the band's edge, which the falling
steps at ff_cold and ff_hot do. The model follows that ringing because its block runs carry the
trim DAC's load on tap, vbp's coupling under the pair's gates and the tail's own share of the
bias (design notes, "Late ringing short in the model"; `doc/records/model_agreement_7.txt`).

The project adds rows of its own in the same run. Two hold under 16 fixed-seed mismatch
samples, every sample passing: startup_mismatch at ss_cold and ff_hot (0 us in every sample)
and phase_margin_fast_mismatch at ff_hot (65.13 to 67.10 deg). Two hold the recovery after a
change of mode at out = 1.1 V, where the empty Cc2 kicks the first stage hardest:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| mode_change_to_quiet | <= 2 us | 0.349 | 0.570 | 0.409 | 0.286 | 0.196 | met, extracted |
| mode_change_to_fast | <= 2 us | 0.066 | 0.081 | 0.089 | 0.064 | 0.077 | met, extracted |

The power-down rows take the mean supply current over the last 3 us of a 14 us power-down,
and time the wake-up from the release to the bias within 1% and out within 0.1% of their
final values. wake_mismatch holds 16 fixed-seed samples at ss_cold (1.10 to 1.25 us) and at
ff_hot (0.64 to 0.71 us), and wake_after_ramp releases a power-down held through the supply
ramp. Each full-scale figure is the worse of codes -63 and +63.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| pd_supply_typical | <= 1 uA | 0.0022 |  |  |  |  | met, extracted |
| pd_supply | <= 10 uA | 0.0022 | 0.0012 | 0.0063 | 0.0013 | 0.273 | met, extracted |
| wake_fast | <= 5 us | 0.86 | 1.18 | 1.15 | 0.62 | 0.68 | met, extracted |
| wake_quiet | <= 5 us | 0.98 | 1.57 | 1.31 | 0.71 | 0.69 | met, extracted |
| wake_mismatch | <= 5 us |  | 1.25 |  |  | 0.71 | met, extracted |
| wake_after_ramp | <= 5 us | 0.86 | 1.18 | 1.15 | 0.62 | 0.68 | met, extracted |
| wake_fast_trim_full_scale | <= 5 us | 1.70 | 2.26 | 2.07 | 1.39 | 1.31 | met, extracted |
| wake_quiet_trim_full_scale | <= 5 us | 1.73 | 2.30 | 2.12 | 1.41 | 1.33 | met, extracted |

The trim rows sweep every code at each corner at nominal matching, and search 16 fixed-seed
mismatch samples at tt, every sample passing. The search found codes from -9 to +22 for
untrimmed offsets from +0.95 to -2.22 mV.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| trim_lsb | <= 0.2 mV | 0.107 | 0.101 | 0.104 | 0.108 | 0.112 | met, extracted |
| trim_range | >= 5 mV | 6.50 | 6.16 | 6.36 | 6.59 | 6.87 | met, extracted |
| trim_step_min | >= 0.5 LSB | 0.986 | 0.958 | 0.983 | 0.978 | 0.989 | met, extracted |
| trim_step_max | <= 2 LSB | 1.029 | 1.030 | 1.030 | 1.027 | 1.027 | met, extracted |
| trim_residual | <= 0.2 mV | 0.047 (worst of 16) |  |  |  |  | met, extracted |
| trim_residual_temp | <= 0.5 mV | 0.149 (worst of 16) |  |  |  |  | met, extracted |
| trim_quiet | <= 0.3 mV | 0.244 (worst of 16) |  |  |  |  | met, extracted |
| trimmed_function | <= 1 % | 0.127 (worst of 16) |  |  |  |  | met, extracted |

The sweep's rows run at nominal matching. A sweep of every code on 16 fixed-seed mismatch
samples at tt, run by hand on the same tree with `signoff sim signoff/botbuf.toml trim_sweep
--corner tt --samples 16`, held every limit in every sample: largest step 0.110 to 0.141 mV,
full-scale shift 6.22 to 6.77 mV, and steps of 0.521 to 1.386 LSB.

At both full-scale codes, -63 and +63, the binding rows hold at every corner. Each figure is the
worse of the two codes.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| open_loop_gain_trim_full_scale | >= 60 dB | 67.66 | 65.71 | 67.85 | 67.18 | 69.81 | met, extracted |
| phase_margin_fast_trim_full_scale | >= 50 deg | 69.99 | 72.79 | 72.65 | 66.87 | 65.40 | met, extracted |
| phase_margin_quiet_trim_full_scale | >= 50 deg | 84.44 | 83.31 | 86.56 | 81.65 | 83.46 | met, extracted |
| psrr_trim_full_scale | >= 45 dB | 55.74 | 53.85 | 55.28 | 55.87 | 56.95 | met, extracted |
| supply_trim_full_scale | -10 to 10 uA | -0.36 | -0.33 | -0.35 | -0.41 | -0.43 | met, extracted |
| startup_trim_full_scale | <= 10 us | 0 | 0 | 0 | 0 | 0 | met, extracted |
| mode_change_to_quiet_trim_full_scale | <= 2 us | 0.358 | 0.583 | 0.426 | 0.292 | 0.207 | met, extracted |
| mode_change_to_fast_trim_full_scale | <= 2 us | 0.066 | 0.081 | 0.088 | 0.072 | 0.082 | met, extracted |
| noise_trim_full_scale | <= 25 nV/rtHz |  |  | 22.75 |  |  | met, extracted (stretch) |

The supply row gives the change from code 0 that is largest in size. `signoff/botbuf_crossings.toml`
holds the binding rows at three crossing corners, with the amplifier and the divider extracted:

| Row | Limit | fs_hot | ff_lowv_hot | ss_lowrc_cold |
|---|---|---|---|---|
| open_loop_gain | >= 60 dB | 64.43 | 69.65 | 67.72 |
| phase_margin_fast | >= 50 deg | 69.75 | 65.60 | 65.91 |
| phase_margin_quiet | >= 50 deg | 87.00 | 83.30 | 80.66 |
| settling_rise | <= 400 ns | 100.3 | 110.8 | 124.8 |
| settling_fall | <= 400 ns | 110.3 | 113.8 | 115.1 |
| startup | <= 10 us | 0 | 0 | 0 |

The verdict of that run is SIGNOFF PASS for every configuration: `signoff/botbuf.toml` with its
five faults caught, the crossing configuration, the block configurations of the OTA, the bias,
the bank, the divider, the trim DAC and the decoder, and `signoff/botbuf_macro.toml` with the
area budget met. The whole of `.ci/run` took 20 minutes on 8 cores. The other crossing corners are run on the schematic outside CI, and
their last results, from before the macro was drawn, are in `doc/crossings.txt`.

## Layout

Every block is drawn with klayout.db from the kit's layers, except the decoder, which the stock
OpenROAD flow places and routes. `make layout` writes each block's GDS to `build/gds`, then
`layout/botbuf_top.py` places the blocks and runs the wires between them into the amplifier
(`botbuf_amp`), joins the divider to it by abutment into the macro (`botbuf`), and
`scripts/macro_lef.py` writes the macro's LEF abstract to `build/lef/botbuf.lef`. Each block sits
in its own p-tap guard ring with its n-wells tied to vdd, and brings its ports to pads on its
edges.

![Macro layout](doc/layout.png)

| Block | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| botbuf_ota | 97.79 x 73.69 | 7205.7 | pair A B B A A B B A with dummies, mirror A B B A over B A A B, M5, M5b, M7a and M7b from one row of 8/1 unit fingers, the M6 halves spread along one row |
| botbuf_bias | 47.70 x 37.76 | 1801.2 | PMOS mirror D A B D in 8/1 fingers, the load units' finger, NMOS pair D B B A B B D in one row |
| botbuf_ccomp | 84.88 x 73.38 | 6227.7 | nine 1 pF MIM units in 3 rows of 3, Cc1 on the diagonal, so Cc1 and Cc2 share one centroid |
| botbuf_fb | 26.00 x 54.40 | 1414.4 | eight 5 kohm bars A B A B A B A B between dummy bars, Cf above them |
| botbuf_trim | 156.00 x 44.24 | 6902.2 | 191 unit fingers in one array, each binary group and the reference diode on the array's centroid, dummies around it; sink mirror A B A B B A B A; bars side by side in two mirrored columns |
| botbuf_ctrl | 25.76 x 16.32 | 420.4 | routed by the stock flow with a power grid of met1 rails and met2 straps |
| botbuf (macro) | 216.41 x 133.13 | 28812 | the blocks above and the wiring between them |

The areas are the lvs figures CELL.area_um2 of the CI run named under Results. The macro meets
its budget of 30,000 um2 with 4% to spare. The first drawing was 36,067 um2, and
`doc/records/macro_area.txt` gives the attempts.

The lower row holds the trim DAC and the bias, turned so that its pins face up, and the upper
row the divider, the OTA and the bank, with a channel of met3 tracks and met2 drops between the
rows. The decoder sits in the corner under the divider, and each of its sixteen outputs drops
straight down past the channel on met2 and turns onto its DAC pad on met3. The divider's inn pad
meets the OTA's inn pad with one straight wire, so the divider abuts the amplifier and every
wire of the macro lies inside one of the two extracted cells. o1 and out leave their OTA trunks
on met4 for the bank and the divider. The bias block labels nr, ng and sn at the amplifier's
level, where the benches read them in the schematic and in the extraction alike.

The macro's pins are vdd and vss on met3 and mode1, mode0 and trim6 to trim0 on met3 at the left
edge, and inp on met3 and out on met4 at the top edge. The LEF abstract puts every other shape
under obstructions.

Each drawn block, the amplifier and the macro have their own configuration of kind analog at tt,
ss_cold and ff_hot, which runs DRC in the kit's KLayout deck and in Magic's full rules, LVS with
Magic and netgen, and one row on the block. `signoff/botbuf_macro.toml` also runs the lef check.

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| botbuf_ota | ota_gain, with the drawn bias and bank beside it | >= 60 dB | 67.90 | 66.15 | 69.96 |
| botbuf_bias | unit_current, one 8/1 load unit | 6 to 16 uA | 10.06 | 6.69 | 14.65 |
| botbuf_ccomp | cc_fast, Cc1 | 2.55 to 3.6 pF | 3.12 | 3.50 | 2.76 |
| botbuf_ccomp | cc_quiet, Cc1 + Cc2 | 7.65 to 10.8 pF | 9.30 | 10.44 | 8.23 |
| botbuf_fb | divider_ratio, v(inn)/v(out) less 0.5 | -0.1 to 0.1 % | 2e-12 | -4e-12 | -2e-12 |
| botbuf_trim | full_scale_current, the smaller of sink and source at code +-63 | 2 to 5 uA | 2.61 | 2.25 | 3.11 |
| botbuf_ctrl | ctrl_levels, worst output's distance from its rail | <= 10 % | 2e-5 | 2e-5 | 2e-5 |
| botbuf_macro | macro_gain_error, from the macro extracted whole | <= 1 % | 0.018 | 0.085 | 0.064 |

Seven planted faults are checked in CI, each a patch that signoff applies to a copy of the
project. The start-up sense device's gate moved to vbp in the schematic and the layout must fail
the startup row. A Cc1 unit drawn onto the Cc2 rail must fail LVS of the bank. Two of the three
Cc1 units of the folded bank moved to Cc2, in the schematic and the layout alike, pass LVS and
must fail phase_margin_fast (30.4 to 37.4 degrees over the five corners in the CI run). A
decoder that powers down on the reserved code 11 as well as on 10 must fail logic_bench. With
the hold on sn left out in power-down, in the schematic and the layout alike, the injector
conducts from the vbp pull to the ng pull, and pd_supply must fail (40.2 to 128.7 uA over the
five corners). A trim DAC whose sign
steering is swapped in its schematic and layout must fail trim_residual (6.5 to 9.0 mV in every
sample). The top-level script
with the wire that takes vbp to the trim DAC left out must fail LVS of the amplifier and the
macro. `make picture` renders `doc/layout.png` from the macro's GDS.

## Sign-off

The project is judged by `signoff`, a tool that this project needs and that is installed on
the design machines. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items in
`signoff/pending`, which CI prints after every run.

On a fresh machine, two commands do all the set-up and run the work:

```
make sim
make test
```

`make sim` runs the main job, the whole buffer's function bench at tt, and prints its figures.
`make test` is what CI runs. It sets up its own Python environment, runs the measurement
tests, routes the mode and trim decoder through the stock flow and writes its netlist, draws
every block, the amplifier and the macro and writes the macro's LEF, and runs `signoff run` on
each configuration in `signoff/`. `.ci/run` installs what it needs, calls `make test`, and then
checks that the committed decoder netlist is the one that the flow just wrote.

## Working on the design

| Command | What it does |
|---|---|
| `make sim` | the whole buffer's function bench at tt, printing its figures |
| `make bench BENCH=settle CORNER=ss_cold` | one bench at one corner, with the amplifier and the divider extracted (the op bench probes devices by their schematic names, so run it with `signoff sim signoff/botbuf.toml op --schematic`) |
| `make crossings` | the op, startup, loopgain, dcgain and settle benches at the crossing corners, written to `doc/crossings.txt` |
| `make mode` | the mode and trim decoder from `rtl/botbuf_ctrl.sv` through the stock flow (`flow/build.sh`), its routed GDS in `build/gds` and its netlist in `spice/botbuf_ctrl.spice`, written by `scripts/ctrl_spice.py` from the routed database; it reruns only when its sources change |
| `make logic` | the decoder's self-checking Icarus testbench over every code of the nine pins, which prints `failures = N` |
| `make flow` | the worst slack of the routed decoder at the slow and fast corners and its violation count |
| `make layout` | every block's GDS, the amplifier's and the macro's in `build/gds` (`layout/botbuf_core.py`, then `layout/botbuf_top.py`, with `$PYTHON_EXE`), and the macro's LEF in `build/lef` |
| `make picture` | `doc/layout.png` from the macro's GDS |
| `make plots` | the datasheet's curves in `doc/plots`, each from its own `signoff sim` runs in `build/plots` |
| `make records` | the model's settling against load and gain error across the input range at tt, ss_cold and ff_hot, written to `doc/model_records.txt` |

The crossing corners (`corners/crossings.toml`) pair fast or slow transistors with the other
supply, temperature and passive corners, and the kit's sf and fs sections. They run outside CI,
and their last results are committed in `doc/crossings.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit for each block, the generated decoder, the amplifier in `botbuf_amp.spice` and the buffer in `botbuf.spice` |
| `rtl/` | the mode and trim decoder in SystemVerilog |
| `flow/` | the decoder's OpenROAD configuration, constraints, power grid, pin and netlist scripts, final report script, and the scripts that build and time it |
| `layout/` | one klayout.db module for each drawn block, the shared device routines, and the top-level script with its channel wiring |
| `benches/` | ngspice testbenches, one for each figure |
| `botbuf/` | the behavioural model, its block runs, and the measurements that the benches run |
| `signoff/` | the sign-off configurations, the locked limits, the shared benches and block corners in `parts/` and the open items |
| `scripts/` | the decoder's netlist converter, the macro's LEF writer, the crossing sweep, the layout picture, the model's records and the datasheet's curves |
| `tests/` | tests of the measurements and the model, their cases, the decoder's testbench in `logic/` and the planted faults |
| `doc/` | the datasheet and its curves, the design review, the design notes, the crossing results, the model's records, the records of the model's attempts in `records/` and the layout picture |

The benches load the output with a kit MIM capacitor of 10.0 pF at nominal, which moves with
the capacitor corner (11.2 pF at ss, 8.9 pF at ff), and drive the input through 1 kohm with
1 ns edges. They drive the mode and trim pins through 1 kohm too, with the trim at code 0
unless the bench is a trim bench or a row sets a full-scale code. Every bench that starts from an operating point voids its run when the
beta-multiplier resistor voltage is outside 20% of its expected value, so a solve that lands
in the reference's zero-current state gives no figure.
