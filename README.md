<!--
  ----------------------------------------------------------------------------
  README.md                MATIN monitor ADC overview
  ----------------------------------------------------------------------------
-->

# MATIN

MATIN is a second-order, 1-bit, continuous-time delta-sigma modulator in IHP SG13G2, built at transistor
level as IP for the monitor ADC of an optical transceiver. It digitises the laser monitor-photodiode and
bias-sense voltages over a 20 kHz band, aiming at 70 dB SNDR, from a 1.2 V rail (1.14 V to 1.26 V, 0 C to
85 C) that is shared with the serializer logic. The clock is 10.24 MHz, so the oversampling ratio is 256.
Full scale is +-0.6 V differential around a 0.6 V common mode, set by the 0.3 V and 0.9 V references.

The loop filter is a cascade of two active-RC integrators with distributed feedback. Both use a fully
differential Nauta OTA of six inverters, whose cross-coupled load inverters set the output common mode, so
there is no common-mode feedback circuit and the supply is the bias. A StrongARM comparator and a NAND SR
latch decide on the rising clock edge, and a flip-flop on the falling edge retimes the decision, so the
excess loop delay is exactly half a period. A third DAC path, driven one period later and fed into the
second integrator with the opposite sign, compensates it.

```
 inp ──R1──┐                  ┌──R21──┐
 inn ──R1──┤  integrator1     │       │  integrator2            quantizer
           ├── OTA + C1 ──────┘       ├── OTA + C2 ──── StrongARM ─ SR latch ─┐
 DAC1 ─R1──┘   (x1)                   │   (x2)          (rising edge)         │
                                      │                                       │
 DAC2 ─R22────────────────────────────┤               FF1 (falling edge) ◄────┘
 DAC3 ─R23 (sign inverted)────────────┘                 │ d ──► DAC1, DAC2, bs
                                                      FF2 (rising edge)
 rst_n ─► integrator reset gates, FF reset              │ d3 ─► DAC3
 bs ──► sinc3 decimator ÷256 ──► code[24:0], valid
```

## Results

The following table lists every row of the specification and the project's own rows, with the worst value
over the corners (tt = 1.2 V/27 C, slow = ss/1.14 V/0 C with slow passives, fast = ff/1.26 V/85 C with fast
passives) and over 20 fixed-seed mismatch samples where the row has them. Each figure was made by
`signoff run signoff/matin.toml` through the bench in the last column. The four blocks of the core are
drawn in Magic (`layout/integrator1.tcl`, `layout/integrator2.tcl`, `layout/quantizer.tcl` and
`layout/dac.tcl`), and each passes its own configuration (`signoff/integrator1.toml`,
`signoff/integrator2.toml`, `signoff/quantizer.toml`, `signoff/dac.toml`) with zero DRC errors and an LVS
match. Every bench that holds a drawn block runs on its capacitance-only extraction, except
`dc_schematic`, which holds every block as its schematic with estimated wire loads. The `ota_dc` rows
judge the OTA cell alone, which has no layout of its own, so they stay on its schematic. The From column
says which view each bench held. The table comes from the `.ci/run` on a clean clone that is described
under Set-up. The SNDR rows come from the Python model of the loop (`matin/model.py`), whose parameters
the `model` bench takes from block simulations at each corner, and count noise over the whole band from
1 Hz. The supply-spur rows run the whole modulator with a 20 mV ripple on VDD and read the spur from its
bitstream, and `supply_spur_model` holds the model's spur against it. The logic rows come from the sinc3
decimator's RTL and its routed block. The table is written by `make results` from the report of the last
run, which also writes the datasheet's table.

<!-- results: made by make results from the last signoff run -->

| Row | Worst value and where | Status | From | Bench |
|---|---|---|---|---|
| `dc_error` | 0.3365 % of FS (at most 1) at fast vin_fs=-0.5; 9 values from 0.0481 to 0.3365 | met | integrator1 extracted, other blocks schematic | `dc_accuracy` |
| `dc_error_schematic` | 0.2404 % of FS (at most 1) at tt vin_fs=-0.5; 3 values from 0 to 0.2404 | met | schematic | `dc_schematic` |
| `startup` | 14 cycles (at most 32) at fast vin_fs=-0.5; 9 values from 9 to 14 | met | integrator1 extracted, other blocks schematic | `startup` |
| `ota_gain` | 36.718 dB (at least 30) at fast; 3 values from 36.718 to 40.671 | met | integrator1 extracted, other blocks schematic | `ota_ac` |
| `ota_ugf` | 114.172 MHz (at least 50) at slow; 3 values from 114.17 to 182.75 | met | integrator1 extracted, other blocks schematic | `ota_ac` |
| `psr` | 41.033 dB (at least 40) at slow sample 19; 60 values from 41.033 to 58.725 | met | integrator1 extracted, other blocks schematic | `psr` |
| `psr_stretch` | 41.033 dB (at least 55) at slow sample 19; 60 values from 41.033 to 58.725, 52 outside | stretch, missed | integrator1 extracted, other blocks schematic | `psr` |
| `stability_int1` | 83.71 deg (at least 45) at slow; 3 values from 83.71 to 85.53 | met | integrator1 extracted, other blocks schematic | `stability` |
| `stability_int2` | 82.81 deg (at least 45) at slow; 3 values from 82.81 to 84.63 | met | integrator1 extracted, other blocks schematic | `stability` |
| `power` | 0.839387 mW (at most 1) at tt | met | integrator1 extracted, other blocks schematic | `power` |
| `sndr` | 75.39 dB (at least 70) at slow; 3 values from 75.39 to 75.88 | met | model, block parameters with integrator1 extracted | `model` |
| `sndr_stretch` | 75.39 dB (at least 76) at slow; 3 values from 75.39 to 75.88, 3 outside | stretch, missed | model, block parameters with integrator1 extracted | `model` |
| `model_agreement` | 6.3 % (at most 10) at slow; 3 values from 1.82 to 6.3 | met | model against the modulator with integrator1 extracted | `agreement` |
| `logic_bench` | 0 failures (at most 0) at tt | met | RTL | `decimator` |
| `logic_reset` | 0 outputs (at most 0) at tt | met | RTL | `decimator` |
| `logic_setup_slack` | 40.9397 ns (at least 0) at tt | met | routed decimator | `flow` |
| `logic_hold_slack` | 0.163218 ns (at least 0) at tt | met | routed decimator | `flow` |
| `logic_route` | 0 violations (at most 0) at tt | met | routed decimator | `flow` |
| `supply_spur` | 49.184 dB (at least 40) at fast; 3 values from 49.184 to 75.063 | met | integrator1 extracted, other blocks schematic; model beside it | `supply_spur` |
| `supply_spur_nyquist` | 59.882 dB (at least 40) at slow | met | integrator1 extracted, other blocks schematic | `supply_spur_nyquist` |
| `supply_spur_model` | 9.266 dB (at most 3) at tt; 3 values from 0.719 to 9.266, 1 outside | open | integrator1 extracted, other blocks schematic; model beside it | `supply_spur` |
| `ota_hysteresis` | 0.000587 mV (at most 1) at slow sample 20; 60 values from 1.67e-05 to 0.000587 | met | schematic | `ota_dc` |
| `ota_gnet` | 3.195404 uS (at least 0) at slow, 3sigma of 20 samples; 6 values from 3.1954 to 15.245 | met | schematic | `ota_dc` |
| `ota_linear_range` | 86.02543 mV (at least 125) at slow; 3 values from 86.025 to 99.53, 3 outside | open | schematic | `ota_dc` |
| `int1_offset` | 1.2368 mV (at least -1.35, at most 1.35) at fast sample 9; 60 values from -0.82178 to 1.2368 | met | integrator1 extracted, other blocks schematic | `offset` |
| `ota_ugf_margin` | 2.137 dB (at least 2) at slow; 3 values from 2.137 to 4.067 | met | integrator1 extracted, other blocks schematic | `ota_ac` |
| `ota2_linear_range` | 73.43395 mV (at least 90) at fast; 3 values from 73.434 to 84.539, 3 outside | open | schematic | `ota_dc` |
| `ota_noise` | 21.4248 uV (at most 25) at slow; 3 values from 18.916 to 21.425 | met | integrator1 extracted, other blocks schematic | `noise` |
| `stability_cm1` | 66.43 deg (at least 45) at tt; 3 values from 66.43 to 66.84 | met | integrator1 extracted, other blocks schematic | `stability` |
| `stability_cm2` | 64.97 deg (at least 45) at slow; 3 values from 64.97 to 65.73 | met | integrator1 extracted, other blocks schematic | `stability` |
| `cm_settle` | 53 cycles (at most 32) at tt vin_fs=-0.5; 9 values from 51 to 53, 9 outside | open | integrator1 extracted, other blocks schematic | `startup` |
| `dac_ron` | 351.949 ohm (at most 500) at slow; 3 values from 234.17 to 351.95 | met | integrator1 extracted, other blocks schematic | `dac_path` |
| `dac_delay` | 0.242 ns (at most 0.5) at slow; 3 values from 0.117 to 0.242 | met | integrator1 extracted, other blocks schematic | `dac_path` |
| `dac_glitch` | 10.4348 mV (at most 20) at fast; 3 values from 6.0455 to 10.435 | met | integrator1 extracted, other blocks schematic | `dac_path` |
| `quantizer_delay` | 1.121 ns (at most 10) at slow vin_cm=0.47; 9 values from 0.373 to 1.121 | met | schematic | `quantizer` |
| `quantizer_d_delay` | 0.441 ns (at most 0.5) at slow vin_cm=0.47; 9 values from 0.237 to 0.441 | met | schematic | `quantizer` |
| `quantizer_sign` | 0 decisions (at most 0) at tt vin_cm=0.47; 9 values from 0 to 0 | met | schematic | `quantizer` |
| `quantizer_reset` | 0 outputs (at most 0) at tt vin_cm=0.47; 9 values from 0 to 0 | met | schematic | `quantizer` |
| `quantizer_power` | 2.66938 uW (at most 60) at tt vin_cm=0.69; 3 values from 2.5247 to 2.6694 | met | schematic | `quantizer` |
| `quantizer_offset` | 10.7308 mV (at least -15, at most 15) at fast vin_cm=0.69 sample 11; 120 values from -10.353 to 10.731 | met | schematic | `quantizer_offset` |
| `quantizer_kickback` | 1.70268 mV (at most 5) at fast vin_cm=0.47; 9 values from 0.70848 to 1.7027 | met | schematic | `quantizer` |
| `ota_gain_cm` | 35.227 dB (at least 30) at fast vcm=0.55; 6 values from 35.227 to 41.107 | met | integrator1 extracted, other blocks schematic | `ota_ac` |
| `ota_ugf_cm` | 2.057 dB (at least 0) at slow vcm=0.65; 6 values from 2.057 to 4.121 | met | integrator1 extracted, other blocks schematic | `ota_ac` |
| `pin_r_in` | 454.961 kohm (at least 450) at fast; 3 values from 454.96 to 547.46 | met | integrator1 extracted, other blocks schematic | `pins` |
| `pin_ref_current` | 7.6697 uA (at most 8) at fast; 3 values from 6.714 to 7.6697 | met | integrator1 extracted, other blocks schematic | `pins` |
| `pin_edge_charge` | 67.258 fC (at most 100) at slow; 3 values from 66.203 to 67.258 | met | integrator1 extracted, other blocks schematic | `pins` |
| `power_corners` | 1.17565 mW (at most 1) at fast; 3 values from 0.5408 to 1.1757, 1 outside | stretch, missed | integrator1 extracted, other blocks schematic | `power` |

<!-- end of results -->

A row marked open stands in `signoff/pending` with its figure and reason. Noise figures are estimates
from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Sign-off

The project is judged by `signoff`, which must be installed on the machine. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is the project's one list of what is not met.

## Set-up

The tools are ngspice, xschem, Magic, KLayout (with its Python module in `$PYTHON_EXE`), Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with NumPy, GNU make and `signoff`. On a fresh machine the first command
draws integrator1 and runs the modulator at typical with it extracted, printing the DC error, and the
second passes the tests:

```
make tt
make test
```

One `dc_accuracy` run (160 cycles after a 1 us reset, 16.8 us of transient) takes 3 min 45 s to 4 min 15 s
on one thread with integrator1 extracted, and 3 min with every block as its schematic. One `model` run
takes about a minute, most of it in the block simulations, and one `agreement` run about 5 minutes. One
`supply_spur` run takes 20 to 24 minutes on one thread (its transient of 1 088 cycles, then the model's
block runs, 20 `psr` samples and the model), and `supply_spur_nyquist` about 22 minutes. The whole
`signoff run signoff/matin.toml` took 35 min of simulation and 6 min for the three planted faults on
8 cores, and `signoff run signoff/integrator1.toml` (layout, DRC, LVS, extraction, its row and the layout
fault) about 20 s. signoff starts the runs in row order, so the four supply transients begin about
12 minutes in, after the locked rows. `.ci/run` does everything that CI does, and took 39 min 54 s on a
clean clone with an empty HOME on 8 cores (42 min 1 s and 48 min 35 s in two earlier runs of the same
benches, the slower one with the supply rows last). After a run, `make results` rewrites the table above and the datasheet's, `make plots` the
datasheet curves (it needs matplotlib, and `make model-long` first for the SNDR against level) and
`make layout-plot` the picture of the layout.

Longer runs stay outside CI and are made once on the final design. Each writes a summary to
`build/runs/NAME.txt` and fails if any run gave no value. Their configurations in `benches/long/` include
`signoff/matin.toml` and add their own corners and rows. The times below were measured on the final
design, and the design notes and the datasheet record the results.

| Target | Runs | Time |
|---|---|---|
| `make dc-mismatch` | `dc_accuracy` at -0.5 and +0.5 of full scale, slow and fast, 6 mismatch samples and the nominal run | about 12 min on 8 cores |
| `make psr-200` | `psr` at slow with 200 mismatch samples | about 2 min on 8 cores |
| `make crossings` | `ota_ac`, `stability`, `ota_dc`, `noise`, `quantizer`, `dac_path`, `psr` and `dc_accuracy` (at +-0.5) without mismatch at the range crossings | about 10 min on 8 cores |
| `make model-long` | the model at tt, slow and fast: SNDR against level, a 262 144-cycle spectrum, the R22 and R23 scan, and R C by 0.8 to 1.2 with 45 to 55 % duty | about 7 min with 5 jobs |
| `make model-limits` | the model's largest supply noise, supply tone, ripple near fs/2 and clock jitter that keep the `sndr` row, at tt, slow and fast | about 17 min with 2 jobs |
| `make supply-spur-nyquist` | `supply_spur_nyquist` at tt and fast, which CI runs at slow | about 25 min with 2 jobs |
| `make chopper-study` | the model with a chopped first OTA at fs/2, fs/4 and fs/8, and the chopper switch bench | about 6 min with 2 jobs |
| `make cm-cost` | `dc_accuracy` counted from cycle 17 and from cycle 33, and `startup`, at every corner and input | about 31 min with 2 jobs |
| `make cm-range` | `dc_accuracy` at the ends of the input common-mode range, slow and fast | about 26 min with 2 jobs |
| `make pins` | `pins` at tt, slow and fast with 20 mismatch samples, for the input resistance matching | about 8 min with 2 jobs |
| `make pin-limits` | `dc_accuracy` at slow and fast with the pin table's largest source resistance, and separately with its largest reference impedance | about 16 min with 2 jobs |

The crossings are slow and cold (the slow corner), ff at 85 C and 1.14 V, and ss transistors with fast
passives and ff transistors with slow passives, each at 1.14 V and 0 C and at 1.26 V and 85 C.

## Contents

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `ota`, `comparator`, `sr_latch`, `dac_switch` |
| `layout/` | Magic Tcl scripts of integrator1, integrator2, the quantizer and the DAC, the drawing procedures that they share, the EXTBlock step and the picture script |
| `spice/` | `integrator1`, `integrator2`, `quantizer`, `dac`, `modulator` |
| `benches/` | ngspice testbenches, one per sign-off bench, with shared fragments in `include/`, the decimator's SystemVerilog testbenches in `decimator/` and the long-run configurations in `long/` |
| `rtl/` | the sinc3 decimator |
| `flow/` | the decimator's OpenROAD-flow-scripts settings, constraints and run script |
| `matin/` | the modulator model and the bench that takes its parameters from block simulations, the supply-spur bench, the chopper study, the FFT, SNDR and tone-fit code, the decimator's bit-true reference and its case generator, the measures that the benches call, the netlist reader that finds integrator1's devices by connection, the long-run summaries, the results tables and the plot script |
| `signoff/` | sign-off configurations of the modulator and of the four drawn blocks, locked limits and the pending list |
| `tests/` | unit tests of the measures, the model, the spectrum code and the decimator reference, planted faults in `faults/`, and in `cases/` a flat, renamed integrator1 with the configuration that runs the benches on it and the decimator's test vectors, which `make decimator-cases` writes from model bitstreams |
| `doc/` | datasheet, review table, design notes and plots |
