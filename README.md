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

Every analog block exists as transistors, and the stage-1 core (array, switches, drivers, latch and amplifier) is drawn in Magic, clean in DRC and matched in LVS. Both configurations simulate the core as extracted by Magic, with its parallel fingers merged into one instance each, and the other blocks as schematics. The whole converter converts at tt, ss and ff and in three mismatch samples within the 2 LSB of its code-error row. The calibration engine has its front end (injection sequence, capture and alignment) in SystemVerilog. The estimator, tester mode, scan, the full Python model and the engine's flow do not exist yet. CI prints every row not met and every part not built in `signoff/pending`.

## Results

All figures below come from the CI run of commit 16abb73 in a clean clone (`signoff run signoff/adc.toml` and `signoff run signoff/mdac1_core.toml`). Every row is simulated on the stage-1 core as extracted by Magic, with its parallel fingers merged, and on the schematics of the other blocks with junction areas and estimated wire loads between blocks. None comes from the model, which does not exist yet. Mismatch figures are fixed-seed samples at tt. The code errors are taken with the estimate frozen at the gain of the converter bench's own 16-sample stage-1 transfer run, not at the model's value.

| Figure | Limit | tt | ss, 1.71 V, -40 C | ff, 1.89 V, 85 C | State |
|---|---|---|---|---|---|
| Stage-1 gain before calibration | 1.92 to 2.08 | 1.9913 | 1.9943 | 1.9896 | met, 1.9905 to 1.9922 over 10 samples |
| Stage-1 residue nonlinearity, input-referred | 1.2 mV | 0.45 mV | 0.21 mV | 0.57 mV | met, 0.39 to 0.57 mV over 10 samples |
| Stage-1 residue error at 40 ns, stage 2 as the load | 1 mV | | 0.056 mV at -40 C, 0.104 mV at 85 C | | met, held open in the core's own configuration (see the pending list) |
| Stage-1 input-referred noise, estimate from .noise plus kT/C | 350 uV | 258 uV | 218 uV | 297 uV | met |
| Worst code error, 64-sample sine, estimate frozen | 2 LSB | 0.75 LSB | 1.75 LSB | 0.75 LSB | met, 0.75 to 1.5 LSB over 3 samples |
| Power from supply, references and bias | 5.4 mW (stretch 3.0) | 2.94 mW | | | met, stretch met |
| Differential loop phase margin, worst amplifier | 60 deg | 88.4 deg | 96.7 deg | 86.4 deg | met |
| Common-mode loop phase margin, worst amplifier | 45 deg | 88.5 deg | 97.2 deg | 87.4 deg | met |
| Output common-mode error 2 us after a supply ramp | 20 mV | 1.3 mV | 5.2 mV | 3.7 mV | met |
| Bottom plates against input at the end of phi1, 3 MHz full-scale sine | 1 mV | 0.45 mV | 0.48 mV | 0.41 mV | met |
| Flash threshold error, stage 5 driving the flash | 50 mV | 6.4 mV | 49.97 mV | 6.7 mV | met, with no margin at ss |
| Calibrated SNDR, model | 46 dB | | | | model not built |

The stage-1 input pair's gm is 1.09 mS at tt, 1.17 mS at ss and 1.04 mS at ff (loop bench). A converter run took 10.7 minutes of one core at tt, 11.6 at ss and 10.3 at ff while eight runs shared the machine, and the whole CI run took 24 minutes on 8 cores. The drawn core is clean in DRC, matches its schematic in LVS and has 1437 fF of wiring capacitance. The planted circuit fault puts the precharge switch of one common-mode feedback bank in the amplifier of stages 2 to 5 on vcm in place of vsink, and the start-up row catches it at every corner. The planted layout fault draws the gate of one half of the stage-1 input device onto the wrong summing node, and LVS catches it.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and work from a fresh clone.

| Command | What it does |
|---|---|
| `make adc` | Netlists the schematics, compiles the engine, runs the whole converter at the typical corner and prints its codes and figures |
| `make test` | Builds everything from source (netlists, engine, the core's layout and its extracted netlist), runs the unit tests, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what these need (make, rsync, patch, numpy, scipy, matplotlib, pytest) and calls `make test`. The tools ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT` are taken from the machine. `make crossings` runs the crossing corners, about 18 minutes on 3 cores, and its figures are recorded in the crossings record among the documents.

## Layout

| Folder | Holds |
|---|---|
| `xschem/` | Leaf cells: bootstrap, ota, comparator, bias, clkgen, ladder, mdac1_core, capsw15, capsw3 |
| `layout/` | Magic script that draws mdac1_core, the script that merges the parallel fingers of its extraction, and the script of its picture |
| `spice/` | stage1, stage15, flash3 and adc, hand-written above the leaf cells |
| `benches/` | ngspice decks, their post scripts and the measurement code |
| `model/` | Bit-true Python datapath of the calibration engine |
| `rtl/`, `tb/` | Calibration engine front end and its Icarus benches |
| `signoff/` | Configurations of the converter and of the drawn core, the copied locked limits, and the pending list |
| `crossings/` | Configurations and a back-end settling deck for the crossing corners, run by `make crossings` outside CI, and the script that writes their figures into the documents |
| `doc/` | Datasheet, design review, engine manual, verification manual and design notes |
| `tests/` | Unit tests, their cases and the planted faults |
