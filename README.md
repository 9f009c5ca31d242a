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

Every analog block exists as transistors, and the whole converter converts on them at the typical and fast corners with a worst code error of 0.5 and 0.75 LSB against the 2 LSB of its row. At ss, 1.71 V and -40 C the amplifiers' common-mode feedback and swing fail and the converter misses by far. The flash decides on held copies of the last residue, with its own sampling capacitors for each comparator. The calibration engine has its front end (injection sequence, capture and alignment) in SystemVerilog. The estimator, tester mode, scan, the full Python model, the engine's flow and the drawn stage-1 core do not exist yet. CI prints every row not met and every part not built in `signoff/pending`.

## Results

All figures below come from one `signoff run signoff/adc.toml` in a clean clone (commit 3a44096), on the schematics with junction areas and estimated wire loads. None comes from the model or an extracted layout, because neither exists yet. Mismatch figures are fixed-seed samples at tt. The code errors are taken with the estimate frozen at the gain of the converter bench's own 16-sample stage-1 transfer run, not at the model's value, which does not exist yet.

| Figure | Limit | tt | ss, 1.71 V, -40 C | ff, 1.89 V, 85 C | State |
|---|---|---|---|---|---|
| Stage-1 gain before calibration | 1.92 to 2.08 | 1.9951 | 1.9842 | 1.9937 | met, 1.9934 to 1.9966 over 10 samples |
| Stage-1 residue nonlinearity, input-referred | 1.2 mV | 0.13 mV | 2.38 mV | 0.29 mV | missed at ss, 0.10 to 0.30 mV over 10 samples |
| Stage-1 residue error at 40 ns | 1 mV | | 8.38 mV at -40 C, 0.48 mV at 85 C | | missed at ss and -40 C |
| Stage-1 input-referred noise, estimate from .noise plus kT/C | 350 uV | 268 uV | 224 uV | 311 uV | met |
| Worst code error, 64-sample sine, estimate frozen | 2 LSB | 0.5 LSB | 10 LSB | 0.75 LSB | met at tt and ff, missed at ss; 1.5 to 2.5 LSB over 3 samples, missed |
| Power from supply, references and bias | 5.4 mW (stretch 3.0) | 2.66 mW | | | met, stretch met |
| Differential loop phase margin, worst amplifier | 60 deg | 80.0 deg | 79.7 deg | 79.2 deg | met |
| Common-mode loop phase margin, worst amplifier | 45 deg | 82.7 deg | 86.2 deg | 84.7 deg | met |
| Output common-mode error 2 us after a supply ramp | 20 mV | 2.6 mV | 1.2 mV | 6.1 mV | met |
| Bottom plates against input at the end of phi1, 3 MHz full-scale sine | 1 mV | 0.45 mV | 0.48 mV | 0.41 mV | met |
| Flash threshold error, stage 5 driving the flash | 50 mV | 7.2 mV | 41.5 mV | 7.1 mV | met |
| Calibrated SNDR, model | 46 dB | | | | model not built |

The stage-1 input pair's gm is 1.10 mS at tt, 1.19 mS at ss and 1.03 mS at ff (loop bench). In the same run a converter run took 13.6 minutes of one core at tt, 15.1 at ss and 12.9 at ff while eight runs shared the machine, and the whole CI run took 29 minutes on 8 cores. The settings that brought the converter run down from 34 minutes are in the verification manual. The planted fault puts the precharge switch of one common-mode feedback bank in the amplifier on vcm in place of vbn, and the start-up row catches it at every corner.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and work from a fresh clone.

| Command | What it does |
|---|---|
| `make adc` | Netlists the schematics, compiles the engine, runs the whole converter at the typical corner and prints its codes and figures |
| `make test` | Builds everything from source, runs the unit tests, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what these need (make, numpy, scipy, matplotlib, pytest) and calls `make test`. The tools ngspice, xschem, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT` are taken from the machine.

## Layout

| Folder | Holds |
|---|---|
| `xschem/` | Leaf cells: bootstrap, ota, comparator, bias, clkgen, ladder, capsw1, capsw15, capsw3 |
| `spice/` | stage1, stage15, flash3 and adc, hand-written above the leaf cells |
| `benches/` | ngspice decks, their post scripts and the measurement code |
| `model/` | Bit-true Python datapath of the calibration engine |
| `rtl/`, `tb/` | Calibration engine front end and its Icarus benches |
| `signoff/` | Configuration, the copied locked limits, and the pending list |
| `doc/` | Datasheet, design review, engine manual, verification manual and design notes |
| `tests/` | Unit tests, their cases and the planted faults |
