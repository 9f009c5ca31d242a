vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
xbias ibias vbn vbp vbcn vbcp vdd vss bias
vrefp refpsource 0 1.3
rrefp refpsource vrefp 10
crefp vrefp vss 1n
vrefn refnsource 0 0.5
rrefn refnsource vrefn 10
crefn vrefn vss 1n
vcm cmsource 0 0.9
rcm cmsource vcm 10
ccm vcm vss 1n
xladder vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder

* phases held, stage 1 amplifies in phi2 and stage 2 in phi1
vhigh highsource 0 {vdd}
rhigh highsource high 50
vlow lowsource 0 0
rlow lowsource low 50

* Each network is in a file of its own, loop_stageN.inc, so that a deck of one network does
* not solve the others at every point of its sweeps.

* The sampling stages' boost capacitors and their amplifiers' sensing nodes float while the
* phases are held. Their boosted gates return through 1 Mohm to vcm plus the supply, the level
* of a boost capacitor charged to the supply, and their sensing nodes through 100 Mohm to vsink,
* since their outputs are reset to vcm. Leakage at ff and 85 C pulls the boosted gates 10 mV low
* through 1 Mohm and 0.9 V low through 1 Gohm.
vboost boost 0 {vdd + 0.9}

* The operating point can leave a latch at its metastable point, and .nodeset does not hold it
* through gmin stepping. A 100 ohm pull to the state it would hold carries no current there.
