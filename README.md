# BogTwinResidue

BogTwinResidue is an 8-bit, 10 MS/s pipeline ADC on SKY130 for the I/Q baseband of a narrowband radio receiver. Its first stage has two residue characteristics. A pseudorandom bit N shifts the stage-1 residue by a quarter of the reference, and a background estimator measures the interstage gain from the correlation of N with the back-end output and divides it out. Stage 1 can therefore use a fast single-stage folded-cascode OTA whose gain error is removed digitally. Four uncalibrated 1.5-bit stages and a 3-bit flash follow.

```
 vinp/vinn ─► bootstrap ─► stage 1 (2 bit, G = 2, two residues) ─► stages 2..5 (1.5 bit) ─► flash (3 bit)
                              │ therm1        ▲ n                         │ code2..5                 │ flash
                              ▼               │                           ▼                          ▼
                        calibration engine: LFSR ─► n, capture, align ─► d_b, estimate a, dout[9:0]
 clk ─► clkgen         ibias ─► bias          vrefp/vrefn ─► ladder
```

The input range is ±0.8 V differential about 0.9 V. Stage 1 resolves D from -2 to 1 with comparators at -0.4, 0 and +0.4 V and amplifies by 2 about the centres (D + 1/2)·0.4 V, with ±0.1 V added by the injection unit C_N. The corrected word dout[9:0] is 512 Vin/Vref in two's complement and saturates at 511 and -512.

## Status

Every analog block exists as transistors, and the stage-1 core (array, switches, drivers, latch and amplifier) is drawn in Magic, clean in DRC and matched in LVS, and signed off in its own configuration. Both configurations simulate the core as extracted by Magic, with its parallel fingers merged into one instance each, and the other blocks as schematics. The bias cell's references and the current sources of every amplifier are long units of one geometry, so that every copied current spreads by less than 2% with the bias cell at 68 uA, and stages 3 to 5 and the flash run at half of stage 2's scale. The whole converter converts at tt, ss and ff and in three mismatch samples with the gain estimate frozen at the model's value. The calibration engine (injection sequence, capture, estimator, correction, tester mode and scan) is SystemVerilog, matches its bit-true Python reference, and is placed and routed on sky130hd by the kit's stock OpenROAD flow. A Python model of the converter's errors and noise, with its parameters from block runs of each corner and each back-end stage built from its own netlist, loop run and sampled noise, gives the calibrated SNDR. CI prints every row not met in `signoff/pending`.

## Results

All figures below come from the CI run of commit 95515cf in a clean clone (`signoff run signoff/adc.toml` and `signoff run signoff/mdac1_core.toml`). The source column says whether a figure comes from the model, from the extracted stage-1 core with the schematics of the other blocks, from schematics alone, or from the logic. Mismatch figures are fixed-seed samples at tt. The datasheet gives every row with its state and the power of each block.

| Figure | Limit | Source | tt | ss, 1.71 V, -40 C | ff, 1.89 V, 85 C | State |
|---|---|---|---|---|---|---|
| Calibrated SNDR, 0.3 fs, -1 dBFS, 2^24 samples from a = 16 | 46 dB | model | 48.41 dB | 48.34 dB | 48.25 dB | met |
| Calibrated SFDR | 60 dB, stretch | model | 68.2 dB | 67.9 dB | 65.8 dB | met |
| Stage-1 gain, model against transistors | 0.2% | model, extracted | 0.082% | 0.021% | 0.092% | met |
| Stage-1 gain before calibration | 1.92 to 2.08 | extracted | 1.9935 | 1.9945 | 1.9921 | met, 1.9927 to 1.9950 over 10 samples |
| Stage-1 residue nonlinearity, input-referred | 1.2 mV | extracted | 0.29 mV | 0.31 mV | 0.33 mV | met, 0.24 to 0.46 mV over 10 samples |
| Stage-1 residue error at 40 ns, drawn core loaded by stage 2 | 1 mV | extracted | | 0.028 mV at -40 C, 0.059 mV at 85 C | | met, signed off on the layout |
| Stage-1 input-referred noise, estimate from .noise plus kT/C | 350 uV | extracted | 251 uV | 207 uV | 295 uV | met |
| Worst code error, 64-sample sine, estimate frozen at the model's value | 2 LSB | extracted | 0.5 LSB | 1.5 LSB | 0.75 LSB | met, 1.5 LSB in each of 3 samples |
| SNDR of the same 64 words, ideal 8-bit quantizer beside it | none | extracted | 48.6 (50.4) dB | 48.6 (49.5) dB | 48.4 (49.5) dB | printed, no row |
| Power from supply, references and bias | 5.4 mW (stretch 3.0) | extracted | 2.31 mW | | | met, stretch met, 2.30 to 2.34 mW over 3 samples |
| Differential loop phase margin, worst amplifier | 60 deg | extracted | 74.1 deg | 79.6 deg | 69.4 deg | met |
| Common-mode loop phase margin, worst amplifier | 45 deg | extracted | 91.9 deg | 90.7 deg | 92.1 deg | met |
| Output common-mode error 2 us after a supply ramp | 20 mV | extracted | 9.6 mV | 5.1 mV | 4.8 mV | met |
| Bottom plates against input at the end of phi1, 3 MHz full-scale sine | 1 mV | schematic | 0.45 mV | 0.48 mV | 0.41 mV | met |
| Flash threshold error, stage 5 driving the flash | 25 mV | schematic | 10.8 mV | 20.2 mV | 10.9 mV | met |
| Spread of the copied bias currents, replica branches included, sigma over mean, 30 samples | 2% | schematic, extracted | 0.96 to 1.47% | | | met |
| Engine against its bit-true model, unknown outputs after reset | 0, 0 | logic | 0, 0 | | | met |
| Engine routed on sky130hd: violations, setup and hold slack at slow and fast corners | 0, 0 ns, 0 ns | flow | 0, 5.15 ns, 0.19 ns | | | met |

The power fell from 3.88 to 2.31 mW at tt. The bias cell's references became 2 and 4 long units (32 by 2 um pmos, 8 by 2 um nmos) in place of 20 and 36 short ones, which cut the cell from 546 to 68 uA, and the amplifiers' sources, tails, sinks and replica branches, the drawn core's included, became the same units, so that reference and copy keep one geometry. Stages 3 to 5 run at half scale, which takes their amplifiers from 534 to 295 uW each. A quarter-scale stage 4 settled, but the comparators of stage 5 then decided up to 170 mV beyond their ±0.2 V thresholds on it, so stage 4 stays at half scale. Stage 1's gain lies within 0.5% of 2 at every corner, so the calibration there moves only the largest residues. With stage 1 held at a gain of 1.92 in the model, the calibrated word gives 48.2 dB where an estimate held at 16 gives 38.5 dB, and the 8-bit word dout[9:2] gives 45.7 dB against 48.2 dB for dout[9:0], which is therefore the output word. The CI run of commit 2ed6920 took 21 minutes on 8 cores and 138 minutes of CPU time (user and system), its converter runs 7.4 to 8.7 minutes of one core and its model runs 2.9 to 3.5, within their limits of 45, 15 and 4 minutes. The CI run of commit 95515cf, on the same circuits and a machine that ran the unchanged flow and bootstrap benches about twice as long, had taken 56 minutes. The planted faults are caught: a common-mode feedback precharge switch on vcm in the amplifier of stages 2 to 5 by the start-up row, a half-width feedback unit in capsw15 by the model's SNDR row, an estimator that updates on D = 0 and 1 by the engine bench, and the gate of one half of the stage-1 input device drawn onto the wrong summing node by LVS.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and work from a fresh clone.

| Command | What it does |
|---|---|
| `make adc` | Netlists the schematics, compiles the engine, runs the whole converter at the typical corner and prints its codes and figures |
| `make test` | Builds everything from source (netlists, engine, the core's layout and its extracted netlist), runs the unit tests, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what these need (make, rsync, patch, time, numpy, scipy, matplotlib, pytest), calls `make test`, and prints its wall time and its CPU time. `make test` ends with each bench's run times. The tools ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME` and the SKY130 PDK under `$PDK_ROOT` are taken from the machine. `make crossings` runs the crossing corners (its last whole run took 28 minutes on 4 cores, before the model bench joined it), and its figures are recorded in the crossings record among the documents. `make flow` runs the engine's flow alone, and `make plots` draws the datasheet's curves from the run folders that `make test` leaves.

## Layout

| Folder | Holds |
|---|---|
| `xschem/` | Leaf cells: bootstrap, ota, comparator, bias, clkgen, ladder, mdac1_core, capsw15, capsw3 |
| `layout/` | Magic script that draws mdac1_core, the script that merges the parallel fingers of its extraction, and the script of its picture |
| `spice/` | stage1, stage15, flash3 and adc, hand-written above the leaf cells |
| `benches/` | ngspice decks, their post scripts, the measurement code and the stage-by-stage reading of a converter run |
| `model/` | Python model of errors and noise, and the bit-true datapath of the calibration engine |
| `rtl/`, `tb/` | Calibration engine and its Icarus benches, its replay for the converter bench |
| `flow/` | OpenROAD flow configuration, constraints and the script that runs it for the engine |
| `signoff/` | Configurations of the converter and of the drawn core, the copied locked limits, and the pending list |
| `crossings/` | Configurations and a back-end settling deck for the crossing corners, run by `make crossings` outside CI, and the script that writes their figures into the documents |
| `doc/` | Datasheet, design review, engine, flow, model, layout and verification manuals, crossings record and failure notes |
| `tests/` | Unit tests, their cases and the planted faults |
