Whole-converter run lost to its save list
=========================================

One whole-converter run of 22 minutes ended without results, because the deck saved phi1e at the top level while wrdata asked for the phase inside the converter instance. ngspice only reports the missing vector after the transient. The save list now names xadc.phi1e and the source branches, and any change to the save and wrdata lines of that deck is first tried on a run of 50 ns.

An earlier run of the stage-1 transfer bench took five times as long as expected, because its transient step of 0.1 ns also capped the internal step. The step is now 1 ns and the simulator still shortens it at every clock edge.
