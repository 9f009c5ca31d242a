Conditional blocks in the loop deck
===================================

The loop network of all five amplifiers made the model bench's loop run about 12 minutes of CPU time at tt, because every AC sweep of the one deck solved all five networks while it probed one. The networks were first put under ``.if`` blocks of one deck, selected by parameters. With any ``.if`` block in the deck, ngspice stopped on undefined parameters of the kit's own files (rrdl, cp1f and others), also in a deck of a voltage source and a resistor that includes the kit. Each network is now a file of its own (benches/loop_stage1.inc to loop_stage5.inc beside loop_common.inc), the model bench runs one deck a network, and the converter bench runs stage 1's alone. The model bench then took 5.6 minutes of CPU time at tt while four other runs shared the machine.
