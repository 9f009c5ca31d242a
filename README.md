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

Every analog block exists as transistors, and the stage-1 core (array, switches, drivers, latch and amplifier) is drawn in Magic, clean in DRC and matched in LVS, and signed off in its own configuration. Both configurations simulate the core as extracted by Magic, with its parallel fingers merged into one instance each, and the other blocks as schematics. The whole converter converts at tt, ss and ff and in three mismatch samples with the gain estimate frozen at the model's value. The calibration engine (injection sequence, capture, estimator, correction, tester mode and scan) is SystemVerilog, matches its bit-true Python reference, and is placed and routed on sky130hd by the kit's stock OpenROAD flow. A Python model of the converter's errors and noise, with its parameters from block runs of each corner, gives the calibrated SNDR. CI prints every row not met in `signoff/pending`.

## Results

All figures below come from the CI run of commit CICOMMIT in a clean clone (`signoff run signoff/adc.toml` and `signoff run signoff/mdac1_core.toml`). The source column says whether a figure comes from the model, from the extracted stage-1 core with the schematics of the other blocks, from schematics alone, or from the logic. Mismatch figures are fixed-seed samples at tt. The datasheet gives every row with its state.

README_TABLE

README_NOTES

## Using it

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and work from a fresh clone.

| Command | What it does |
|---|---|
| `make adc` | Netlists the schematics, compiles the engine, runs the whole converter at the typical corner and prints its codes and figures |
| `make test` | Builds everything from source (netlists, engine, the core's layout and its extracted netlist), runs the unit tests, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what these need (make, rsync, patch, numpy, scipy, matplotlib, pytest), calls `make test`, and prints its wall time and its CPU time. `make test` ends with each bench's run times. The tools ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME` and the SKY130 PDK under `$PDK_ROOT` are taken from the machine. `make crossings` runs the crossing corners, about 28 minutes on 4 cores, and its figures are recorded in the crossings record among the documents. `make flow` runs the engine's flow alone, and `make plots` draws the datasheet's curves from the run folders that `make test` leaves.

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
