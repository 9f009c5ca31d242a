Assignment pattern to an unpacked array in Icarus 13
====================================================

The first version of ``engine_front`` shifted its delay registers, declared as unpacked arrays (``logic [2:0] therm1_delay [2]``), with assignment patterns such as ``therm1_delay <= '{therm1_capture, therm1_delay[0]}``. Icarus 13 stopped with a syntax error on those lines.

The delay registers are now packed two-dimensional arrays (``logic [1:0][2:0] therm1_delay``) shifted by concatenation, which Icarus, Verilator and Yosys with ``read_slang`` all accept.
