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

The four blocks of the core are drawn in Magic and each passes its own configuration with zero DRC
errors, an LVS match, a capacitance-only extraction and one row on the block alone (clean-clone
`.ci/run`, extracted; the datasheet's section 4.4 gives the matching and pictures).

| Block | Size (um) | Own configuration and row, worst of tt, slow and fast |
|---|---|---|
| integrator1 | 224.26 x 102.97 | `signoff/integrator1.toml`: R1 C1 1.27 us (0.7 to 1.3) |
| integrator2 | 224.26 x 93.25 | `signoff/integrator2.toml`: R21 C2 0.517 us (0.28 to 0.52), R22 and R23 ratios 2.729 and 5.830 (2.65 to 2.81, 5.67 to 6.03) |
| quantizer | 33.80 x 30.78 | `signoff/quantizer.toml`: decision time at +-1 mV 1.00 ns (at most 10) |
| DAC | 23.60 x 17.87 | `signoff/dac.toml`: on-resistance 352 ohm (at most 500), delay 0.20 ns (at most 0.5) |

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
says which view each bench held; a bench holds only the blocks that it needs, and the column names the
drawn blocks that it held extracted. The table comes from the `.ci/run` on a clean clone that is described
under Set-up. The SNDR rows come from the Python model of the loop (`matin/model.py`), whose parameters
the `model` bench takes from block simulations at each corner, and count noise over the whole band from
1 Hz. The supply-spur rows run the whole modulator with a 20 mV ripple on VDD and read the spur from its
bitstream, and `supply_spur_model` holds the model's spur against it. The logic rows come from the sinc3
decimator's RTL and its routed block. The table is written by `make results` from the report of the last
run, which also writes the datasheet's table.

<!-- results: made by make results from the last signoff run -->

| Row | Worst value and where | Status | From | Bench |
|---|---|---|---|---|
| `dc_error` | 0.3365 % of FS (at most 1) at fast vin_fs=-0.5; 9 values from 0 to 0.3365 | met | core extracted | `dc_accuracy` |
| `dc_error_schematic` | 0.2404 % of FS (at most 1) at tt vin_fs=-0.5; 3 values from 0 to 0.2404 | met | schematic | `dc_schematic` |
| `startup` | 14 cycles (at most 32) at fast vin_fs=-0.5; 9 values from 9 to 14 | met | core extracted | `startup` |
| `ota_gain` | 36.716 dB (at least 30) at fast; 3 values from 36.716 to 40.671 | met | dac, integrator1, integrator2 extracted | `ota_ac` |
| `ota_ugf` | 69.107 MHz (at least 50) at slow; 3 values from 69.107 to 94.225 | met | dac, integrator1, integrator2 extracted | `ota_ac` |
| `psr` | 39.514 dB (at least 40) at slow sample 6; 60 values from 39.514 to 60.12, 1 outside | open | dac, integrator1, integrator2 extracted | `psr` |
| `psr_stretch` | 39.514 dB (at least 55) at slow sample 6; 60 values from 39.514 to 60.12, 54 outside | stretch, missed | dac, integrator1, integrator2 extracted | `psr` |
| `stability_int1` | 83.72 deg (at least 45) at slow; 3 values from 83.72 to 85.53 | met | dac, integrator1, integrator2 extracted | `stability` |
| `stability_int2` | 83.96 deg (at least 45) at slow; 3 values from 83.96 to 85.75 | met | dac, integrator1, integrator2 extracted | `stability` |
| `power` | 0.840377 mW (at most 1) at tt | met | core extracted | `power` |
| `sndr` | 75.39 dB (at least 70) at slow; 3 values from 75.39 to 75.9 | met | model, block parameters with the core extracted | `model` |
| `sndr_stretch` | 75.39 dB (at least 76) at slow; 3 values from 75.39 to 75.9, 3 outside | stretch, missed | model, block parameters with the core extracted | `model` |
| `model_agreement` | 4.48 % (at most 10) at slow; 3 values from 1.9 to 4.48 | met | model against the modulator with the core extracted | `agreement` |
| `logic_bench` | 0 failures (at most 0) at tt | met | RTL | `decimator` |
| `logic_reset` | 0 outputs (at most 0) at tt | met | RTL | `decimator` |
| `logic_setup_slack` | 40.9397 ns (at least 0) at tt | met | routed decimator | `flow` |
| `logic_hold_slack` | 0.163218 ns (at least 0) at tt | met | routed decimator | `flow` |
| `logic_route` | 0 violations (at most 0) at tt | met | routed decimator | `flow` |
| `supply_spur` | 49.903 dB (at least 40) at fast; 3 values from 49.903 to 61.265 | met | core extracted; model beside it | `supply_spur` |
| `supply_spur_nyquist` | 71.494 dB (at least 40) at slow | met | core extracted | `supply_spur_nyquist` |
| `supply_spur_model` | 3.422 dB (at most 3) at tt; 3 values from 0.149 to 3.422, 1 outside | open | core extracted; model beside it | `supply_spur` |
| `ota_hysteresis` | 0.000587 mV (at most 1) at slow sample 20; 60 values from 1.67e-05 to 0.000587 | met | schematic | `ota_dc` |
| `ota_gnet` | 3.195404 uS (at least 0) at slow, 3sigma of 20 samples; 6 values from 3.1954 to 15.245 | met | schematic | `ota_dc` |
| `ota_linear_range` | 86.02543 mV (at least 125) at slow; 3 values from 86.025 to 99.53, 3 outside | open | schematic | `ota_dc` |
| `int1_offset` | 0.86511 mV (at least -1.35, at most 1.35) at fast sample 18; 60 values from -0.86395 to 0.86511 | met | dac, integrator1, integrator2 extracted | `offset` |
| `ota_ugf_margin` | 2.489 dB (at least 2) at slow; 3 values from 2.489 to 4.822 | met | dac, integrator1, integrator2 extracted | `ota_ac` |
| `ota2_linear_range` | 73.43395 mV (at least 90) at fast; 3 values from 73.434 to 84.539, 3 outside | open | schematic | `ota_dc` |
| `ota_noise` | 21.4248 uV (at most 25) at slow; 3 values from 18.916 to 21.425 | met | dac, integrator1, integrator2 extracted | `noise` |
| `stability_cm1` | 66.44 deg (at least 45) at tt; 3 values from 66.44 to 66.85 | met | dac, integrator1, integrator2 extracted | `stability` |
| `stability_cm2` | 66.14 deg (at least 45) at slow; 3 values from 66.14 to 66.85 | met | dac, integrator1, integrator2 extracted | `stability` |
| `cm_settle` | 53 cycles (at most 32) at tt vin_fs=-0.5; 9 values from 51 to 53, 9 outside | open | core extracted | `startup` |
| `dac_ron` | 351.949 ohm (at most 500) at slow; 3 values from 234.17 to 351.95 | met | dac, integrator1, integrator2 extracted | `dac_path` |
| `dac_delay` | 0.252 ns (at most 0.5) at slow; 3 values from 0.12 to 0.252 | met | dac, integrator1, integrator2 extracted | `dac_path` |
| `dac_glitch` | 11.8828 mV (at most 20) at fast; 3 values from 6.34 to 11.883 | met | dac, integrator1, integrator2 extracted | `dac_path` |
| `quantizer_delay` | 1.233 ns (at most 10) at slow vin_cm=0.47; 9 values from 0.519 to 1.233 | met | dac, quantizer extracted | `quantizer` |
| `quantizer_d_delay` | 0.436 ns (at most 0.5) at slow vin_cm=0.47; 9 values from 0.234 to 0.436 | met | dac, quantizer extracted | `quantizer` |
| `quantizer_sign` | 0 decisions (at most 0) at tt vin_cm=0.47; 9 values from 0 to 0 | met | dac, quantizer extracted | `quantizer` |
| `quantizer_reset` | 0 outputs (at most 0) at tt vin_cm=0.47; 9 values from 0 to 0 | met | dac, quantizer extracted | `quantizer` |
| `quantizer_power` | 3.86594 uW (at most 60) at tt vin_cm=0.69; 3 values from 3.4896 to 3.8659 | met | dac, quantizer extracted | `quantizer` |
| `quantizer_offset` | 13.722 mV (at least -15, at most 15) at fast vin_cm=0.69 sample 19; 120 values from -11.871 to 13.722 | met | quantizer extracted | `quantizer_offset` |
| `quantizer_kickback` | 2.64046 mV (at most 5) at fast vin_cm=0.69; 9 values from 1.5813 to 2.6405 | met | dac, quantizer extracted | `quantizer` |
| `ota_gain_cm` | 35.236 dB (at least 30) at fast vcm=0.55; 6 values from 35.236 to 41.107 | met | dac, integrator1, integrator2 extracted | `ota_ac` |
| `ota_ugf_cm` | 2.414 dB (at least 0) at slow vcm=0.65; 6 values from 2.414 to 4.894 | met | dac, integrator1, integrator2 extracted | `ota_ac` |
| `pin_r_in` | 454.961 kohm (at least 450) at fast; 3 values from 454.96 to 547.46 | met | dac, integrator1, integrator2 extracted | `pins` |
| `pin_ref_current` | 7.8665 uA (at most 8) at fast; 3 values from 6.9093 to 7.8665 | met | dac, integrator1, integrator2 extracted | `pins` |
| `pin_edge_charge` | 79.872 fC (at most 100) at slow; 3 values from 79.098 to 79.872 | met | dac, integrator1, integrator2 extracted | `pins` |
| `power_corners` | 1.1769 mW (at most 1) at fast; 3 values from 0.54155 to 1.1769, 1 outside | stretch, missed | core extracted | `power` |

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
draws the four blocks of the core and runs the modulator at typical with them extracted, printing the DC
error, and the
second passes the tests:

```
make tt
make test
```

The times in this paragraph come from the clean-clone `.ci/run` of commit b056fba, on 8 cores with an
empty HOME, whose report the table above shows. One `dc_accuracy` run (160 cycles after a 1 us reset,
16.8 us of transient) took 8 to 10.5 minutes on one thread with the core extracted and every core of the
machine loaded, one `startup` run 5.5 to 6 minutes, one `model` run 2.4 minutes, most of it in the block
simulations, and one `agreement` run about 12 minutes. One `supply_spur` transient of 1 088 cycles took
50 to 54 minutes on one thread, and the bench about 3 minutes more for the model's block runs, 20 `psr`
samples and the model; `supply_spur_nyquist` took 53 minutes. Each drawn block's own `signoff run`
(layout, DRC, LVS, extraction, its row and its planted layout faults) takes under a minute. signoff
starts the runs in the order of the rows, the locked rows first, so the four supply transients began 21
to 24 minutes in; `.ci/run` therefore starts the modulator's configuration first and runs the unit tests
and the block configurations beside it. `.ci/run` does everything that CI does. That run passed (exit 0,
the four blocks SIGNOFF PASS, the modulator SIGNOFF OPEN with every miss in `signoff/pending`, its three
planted faults caught, 223 unit tests passed) in 85 min 54 s, with 551 core-minutes of runs:
`supply_spur` 168, `dc_accuracy` 83, `quantizer_offset` 70 (the whole drawn quantizer, 120 runs),
`supply_spur_nyquist` 53, `startup` 51, `agreement` 37, `power` 16 and the planted faults 18. Its lock
check read N/A, because a clone under /tmp has no `../shared/lock` beside it. The supply transients set
the time, which is within CI's 120-minute limit and misses the specification's 30 minutes. This host runs
ngspice about half as fast as the one on which an earlier clean-clone run, with a largest step of 0.5 ns
in the modulator benches and 1 ns in `quantizer_offset`, took 63 min 38 s. A second clean-clone run on
the same host (commit 9cd84a4, which changed only documents, comments and the pending text) gave the same
figures and verdicts in 111 min 54 s with 731 core-minutes: the host ran about a third slower, and each
supply transient took 68 to 70 minutes, which leaves CI's 120-minute limit little room.

After a run, `make results` rewrites the table above and the datasheet's, `make plots` the datasheet curves (it needs matplotlib, and `make model-long` first for the SNDR against level)
and `make layout-plot` the pictures of the layouts.

Longer runs stay outside CI and are made once on the final design. Each writes a summary to
`build/runs/NAME.txt` and fails if any run gave no value. Their configurations in `benches/long/` include
`signoff/matin.toml` and add their own corners and rows. The times below were measured on the final
design, and the design notes and the datasheet record the results.

| Target | Runs | Time |
|---|---|---|
| `make dc-mismatch` | `dc_accuracy` at -0.5 and +0.5 of full scale, slow and fast, 6 mismatch samples and the nominal run | about 12 min on 8 cores |
| `make psr-200` | `psr` at slow with 200 mismatch samples | about 2 min on 8 cores |
| `make crossings` | `ota_ac`, `stability`, `ota_dc`, `noise`, `quantizer`, `dac_path`, `psr` and `dc_accuracy` (at +-0.5) without mismatch at the range crossings | about 34 min on 8 cores with the core extracted |
| `make model-long` | the model at tt, slow and fast: SNDR against level, a 262 144-cycle spectrum, the R22 and R23 scan, and R C by 0.8 to 1.2 with 45 to 55 % duty | about 7 min with 5 jobs |
| `make model-limits` | the model's largest supply noise, supply tone, ripple near fs/2 and clock jitter that keep the `sndr` row, at tt, slow and fast | about 17 min with 2 jobs |
| `make supply-spur-nyquist` | `supply_spur_nyquist` at tt and fast, which CI runs at slow | about 25 min with 2 jobs |
| `make chopper-study` | the model with a chopped first OTA at fs/2, fs/4 and fs/8, and the chopper switch bench | about 6 min with 2 jobs |
| `make cm-cost` | `dc_accuracy` counted from cycle 17 and from cycle 33, and `startup`, at every corner and input | about 31 min with 2 jobs |
| `make cm-range` | `dc_accuracy` at the ends of the input common-mode range, slow and fast | about 26 min with 2 jobs |
| `make pins` | `pins` at tt, slow and fast with 20 mismatch samples, for the input resistance matching | about 8 min with 2 jobs |
| `make pin-limits` | `dc_accuracy` at slow and fast with the pin table's largest source resistance, and separately with its largest reference impedance | about 16 min with 2 jobs |

The crossings are slow and cold (the slow corner), the slow corner at 85 C, ff at 85 C and 1.14 V, and ss
transistors with fast passives and ff transistors with slow passives, each at 1.14 V and 0 C and at 1.26 V
and 85 C.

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
