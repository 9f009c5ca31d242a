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

Every analog block exists as transistors, and the stage-1 core (array, switches, drivers, latch and amplifier) is drawn in Magic, clean in DRC and matched in LVS, and signed off in its own configuration. Both configurations simulate the core as extracted by Magic, with its parallel fingers merged into one instance each, and the other blocks as schematics. The whole converter converts at tt, ss and ff and in three mismatch samples within 1.5 LSB. The calibration engine has its front end (injection sequence, capture and alignment) in SystemVerilog. The estimator, tester mode, scan, the full Python model and the engine's flow do not exist yet. CI prints every row not met and every part not built in `signoff/pending`.

## Results

All figures below come from the CI run of commit 9c41645 in a clean clone (`signoff run signoff/adc.toml` and `signoff run signoff/mdac1_core.toml`). Every row is simulated on the stage-1 core as extracted by Magic, with its parallel fingers merged, and on the schematics of the other blocks with junction areas and estimated wire loads between blocks. None comes from the model, which does not exist yet. Mismatch figures are fixed-seed samples at tt. The code errors are taken with the estimate frozen at the gain of the converter bench's own 16-sample stage-1 transfer run, not at the model's value.

| Figure | Limit | tt | ss, 1.71 V, -40 C | ff, 1.89 V, 85 C | State |
|---|---|---|---|---|---|
| Stage-1 gain before calibration | 1.92 to 2.08 | 1.9915 | 1.9929 | 1.9897 | met, 1.9904 to 1.9928 over 10 samples |
| Stage-1 residue nonlinearity, input-referred | 1.2 mV | 0.33 mV | 0.20 mV | 0.39 mV | met, 0.22 to 0.46 mV over 10 samples |
| Stage-1 residue error at 40 ns, drawn core loaded by stage 2 | 1 mV | | 0.056 mV at -40 C, 0.103 mV at 85 C | | met, signed off on the layout |
| Stage-1 input-referred noise, estimate from .noise plus kT/C | 350 uV | 258 uV | 218 uV | 298 uV | met |
| Worst code error, 64-sample sine, estimate frozen | 2 LSB | 0.75 LSB | 1.5 LSB | 0.75 LSB | met, 1.5 LSB in each of 3 samples |
| Power from supply, references and bias | 5.4 mW (stretch 3.0) | 3.88 mW | | | met, stretch missed, 3.85 to 3.86 mW over 3 samples |
| Differential loop phase margin, worst amplifier | 60 deg | 88.4 deg | 96.7 deg | 86.4 deg | met |
| Common-mode loop phase margin, worst amplifier | 45 deg | 86.6 deg | 94.7 deg | 85.4 deg | met |
| Output common-mode error 2 us after a supply ramp | 20 mV | 1.1 mV | 5.1 mV | 3.8 mV | met |
| Bottom plates against input at the end of phi1, 3 MHz full-scale sine | 1 mV | 0.45 mV | 0.48 mV | 0.41 mV | met |
| Flash threshold error, stage 5 driving the flash | 25 mV | 10.8 mV | 20.1 mV | 10.6 mV | met |
| Spread of the copied bias currents, sigma over mean, 30 samples | 2% | 1.39 to 1.76% | | | met |
| Calibrated SNDR, model | 46 dB | | | | model not built |

The power rose from 2.94 to 3.88 mW at tt when the references of the bias cell became 20 and 36 units of the amplifiers' own devices, which brought the spread of every copied current from about 11% to under 2%, and the 3.0 mW stretch goal is no longer met. The stage-1 input pair's gm is 1.09 mS at tt, 1.17 mS at ss and 1.04 mS at ff (loop bench). A converter run took 14.1 minutes of one core at tt, 15.4 at ss and 13.2 at ff while eight runs shared the machine, over the 15 minutes budgeted for it at ss, and the whole CI run took 26 minutes on 8 cores and 179 minutes of CPU time (user and system). The drawn core is clean in DRC, matches its schematic in LVS and has 1437 fF of wiring capacitance. The planted circuit fault puts the precharge switch of one common-mode feedback bank in the amplifier of stages 2 to 5 on vcm in place of vsink, and the start-up row catches it at every corner. The planted layout fault draws the gate of one half of the stage-1 input device onto the wrong summing node, and LVS catches it.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and work from a fresh clone.

| Command | What it does |
|---|---|
| `make adc` | Netlists the schematics, compiles the engine, runs the whole converter at the typical corner and prints its codes and figures |
| `make test` | Builds everything from source (netlists, engine, the core's layout and its extracted netlist), runs the unit tests, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what these need (make, rsync, patch, numpy, scipy, matplotlib, pytest), calls `make test`, and prints its wall time and its CPU time. `make test` ends with each bench's run times. The tools ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT` are taken from the machine. `make crossings` runs the crossing corners, about 28 minutes on 4 cores, and its figures are recorded in the crossings record among the documents.

## Layout

| Folder | Holds |
|---|---|
| `xschem/` | Leaf cells: bootstrap, ota, comparator, bias, clkgen, ladder, mdac1_core, capsw15, capsw3 |
| `layout/` | Magic script that draws mdac1_core, the script that merges the parallel fingers of its extraction, and the script of its picture |
| `spice/` | stage1, stage15, flash3 and adc, hand-written above the leaf cells |
| `benches/` | ngspice decks, their post scripts, the measurement code and the stage-by-stage reading of a converter run |
| `model/` | Bit-true Python datapath of the calibration engine |
| `rtl/`, `tb/` | Calibration engine front end and its Icarus benches |
| `signoff/` | Configurations of the converter and of the drawn core, the copied locked limits, and the pending list |
| `crossings/` | Configurations and a back-end settling deck for the crossing corners, run by `make crossings` outside CI, and the script that writes their figures into the documents |
| `doc/` | Datasheet, design review, engine manual, verification manual and design notes |
| `tests/` | Unit tests, their cases and the planted faults |
