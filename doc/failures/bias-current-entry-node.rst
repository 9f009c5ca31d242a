Bench current entering the cascode gate node
============================================

The first bias schematic fed the bench current into the top of the NMOS self-biased cascode. That node is the cascode gate bias itself, so the ibias and vbcn ports were one net, and the netlist showed vbcn connected to nothing.

The bench current now enters a diode-connected NMOS (M1). Its mirror (M2) draws one unit from the PMOS self-biased cascode, and a PMOS copy (M5, M6) feeds the NMOS self-biased cascode. The fix costs one more 10 uA branch.
