Back-end feedback switch at ss and -40 C
========================================

The loop bench on the real cells gives the back-end differential loop 62.6 degrees of phase margin at ss, 1.71 V and -40 C, against the 60 degree row. The earlier bench, which tied the feedback capacitors straight to the amplifier output, gave 79.7 degrees there. In capsw15 the feedback units reach the output through a transmission gate of an nfet_01v8 (W = 4) and a pfet_01v8 (W = 8). At that corner, with the output at 0.9 V, the two conduct 20 and 2.3 uS, about 45 kohm in series with the 200 fF of feedback capacitance. With the gate bypassed by 1 ohm in a trial copy of the same run, the margin is 87.8 degrees.

The same corner leaves the top-plate switch of capsw15 (nfet_01v8_lvt, W = 2) at 69 uS, about 14.5 kohm in series with the 400 fF that stage 2 samples. Above about 30 MHz that load drops away from stage 1's output, and the stage-1 crossover moves from 60 MHz at tt to 104 MHz at ss.

Switches that pass about 0.9 V are meant to be nfet_01v8_lvt, as the architecture's stage-1 section says, and the feedback gate of capsw15 was not. The feedback gate is now an nfet_01v8_lvt of W = 8 beside the pfet of W = 8, and the top-plate switch an nfet_01v8_lvt of W = 8. The loop bench at ss then gives 107.3 degrees for the back-end loop and puts the stage-1 crossover at 58.9 MHz (`signoff sim signoff/adc.toml loop --corner ss --samples 0`, schematic).
