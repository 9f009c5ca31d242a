$isunknown of a concatenation in Icarus 13
==========================================

The reset bench first reported 1500 unknown outputs while every output printed as 0 or 1. In Icarus 13 ``$isunknown`` returns 1 for a concatenation given as its argument, even when every bit of it is known, and a small case (``$isunknown({a, u})`` with ``a = 0`` and ``u = 2'b00``) reproduced it. The same call on a single vector answers correctly.

The benches now join the outputs in a wire and call ``$isunknown`` on that wire. The reset bench then reported 0 unknown outputs, and 1500 when the reset of ``word_backend`` was removed from a copy of the RTL, which is kept as a test.
