Small start-up error refused as a unit slip
===========================================

At ss and 85 C the startup bench printed cm_error_mv = 0.43, and the sign-off command reported the startup row as not measured, because a value 46 times below its 20 mV limit looked to it like a figure printed without its unit prefix. The figure is correct. The output common mode of both amplifiers sits within 0.5 mV of vcm at that corner, as the per-amplifier figures stage1_cm_error_mv and backend_cm_error_mv of the same run show.

The startup entry in signoff/adc.toml needs as_printed = ["cm_error_mv"] for the row to be judged at that corner.
