# Botbuf

Botbuf is a self-biased ADC driver buffer for a SKY130 image-sensor chip. It takes an input
from 0.3 to 0.55 V and drives a 10 pF sample capacitor with a non-inverting gain of 2, so the
output spans 0.6 to 1.1 V, and settles to 0.1% within 400 ns from 1.7 to 1.9 V and -40 to 85 C.
The amplifier is a two-stage Miller OTA with a res_high_po feedback divider. A beta-multiplier
reference biases it, so the chip supplies only vdd, ground and two static mode pins. A switched
MIM compensation bank gives a fast mode and a quiet mode.

```
 mode1, mode0 --> [botbuf_mode] --> quiet, quiet_n --> M7b drain switch, Cc2 gates

 [botbuf_bias] --vbp--> [botbuf_ota] --o1--+--[botbuf_ccomp: Rz, Cc1, Cc2]--+
  beta multiplier        ^       ^          |                                |
  and start-up     inp --+       |          +------ M6 / M7 second stage ----+--> out --> 10 pF
                                 |                                           |
                                 +---- inn ---- [botbuf_fb: Rf || Cf, Rg] <--+
```

## Modes

| mode1 | mode0 | Mode | Compensation | Second-stage current |
|---|---|---|---|---|
| 0 | 0 | fast | Cc1 = 3 pF | 200 uA |
| 0 | 1 | quiet | Cc1 + Cc2 = 9 pF | 100 uA |
| 1 | x | reserved, decoded as quiet | 9 pF | 100 uA |

The pins are static. After a change from fast to quiet at a high output, the empty Cc2 kicks
the first stage's output, and the output recovers within about 0.5 us.

## Results

Every figure below comes from the schematic, with estimated wire loads and junction areas,
in the `signoff run signoff/botbuf.toml` that `.ci/run` made on a clean clone of this version.
No block is drawn yet, so no figure comes from an extracted layout, and no figure comes from
the model. The offset is the sigma of 30 fixed-seed mismatch samples at tt. The noise row is a
stretch goal, printed and not binding. Rows without figures have no bench yet and stand in
`signoff/pending`, as does every other open item.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical | <= 1 % | 0.1379 |  |  |  |  | met |
| function | <= 1 % | 0.1379 | 0.09706 | 0.155 | 0.1109 | 0.2819 | met |
| open_loop_gain | >= 60 dB | 68.41 | 66.66 | 68.7 | 67.9 | 71.19 | met |
| phase_margin_fast | >= 50 deg | 78.93 | 81.19 | 81.48 | 75.92 | 75.32 | met |
| phase_margin_quiet | >= 50 deg | 89.88 | 89.15 | 91.03 | 88.31 | 89.72 | met |
| settling_rise | <= 400 ns | 63.01 | 131.6 | 125.6 | 77.8 | 71.63 | met |
| settling_fall | <= 400 ns | 98.71 | 150.6 | 146.7 | 74.04 | 81.01 | met |
| startup | <= 10 us | 0 | 0 | 0 | 0 | 0 | met |
| offset_sigma | <= 3 mV | 1.367 |  |  |  |  | met |
| psrr | >= 45 dB | 70.18 | 68.74 | 68.64 | 72.07 | 72.05 | met |
| supply_current | <= 500 uA | 278.9 |  |  |  |  | met |
| noise | <= 25 nV/rtHz | 21.76 | 19.7 | 25.69 | 17.41 | 22.67 | missed (stretch) |
| model_agreement | <= 15 % |  |  |  |  |  | not built (pending) |
| logic_bench | <= 0 |  |  |  |  |  | not built (pending) |
| flow_setup_slack | >= 0 ns |  |  |  |  |  | not built (pending) |
| flow_hold_slack | >= 0 ns |  |  |  |  |  | not built (pending) |
| flow_violations | <= 0 |  |  |  |  |  | not built (pending) |

The verdict of that run is SIGNOFF OPEN: every failed item is on the list of open items.
The crossing corners outside CI are in `doc/crossings.txt`. Open-loop gain misses its limit
at one of them, the kit's fs section at 1.7 V and 85 C (56.3 dB in quiet mode at out = 0.6 V),
and stands in `signoff/pending`.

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
tests, regenerates the mode decoder's netlist from its RTL, draws the core's GDS, and runs
`signoff run` on each configuration in `signoff/`. `.ci/run` installs what it needs and then
calls `make test`.

## Working on the design

| Command | What it does |
|---|---|
| `make sim` | the whole buffer's function bench at tt, printing its figures |
| `make bench BENCH=settle CORNER=ss_cold` | one bench at one corner |
| `make crossings` | the op, startup, loopgain, dcgain and settle benches at the crossing corners, written to `doc/crossings.txt` |
| `make mode` | the mode decoder's netlist from `rtl/botbuf_mode.sv` |

The crossing corners (`corners/crossings.toml`) pair fast or slow transistors with the other
supply, temperature and passive corners, and the kit's sf and fs sections. They run outside CI,
and their last results are committed in `doc/crossings.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit for each block, and `botbuf.spice` with the two top levels |
| `rtl/` | the mode decoder in SystemVerilog |
| `benches/` | ngspice testbenches, one for each figure |
| `botbuf/` | Python measurements that the benches' post scripts run |
| `signoff/` | the sign-off configuration, its locked limits and the open items |
| `scripts/` | the mode decoder's netlist generator and the crossing sweep |
| `tests/` | measurement tests, their cases and the planted faults |
| `doc/` | the design review, the design notes and the crossing results |

The benches load the output with a kit MIM capacitor of 10.0 pF at nominal, which moves with
the capacitor corner (11.2 pF at ss, 8.9 pF at ff), and drive the input through 1 kohm with
1 ns edges. Every bench that starts from an operating point voids its run when the
beta-multiplier resistor voltage is outside 20% of its expected value, so a solve that lands
in the reference's zero-current state gives no figure.
