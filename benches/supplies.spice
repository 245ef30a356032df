* supplies, references and the sense source
vdd vdd 0 {vdd}
vss vss 0 0
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 1k
iref vdd iref 8u
ibias vdd ibias 10u
* The source returns to its own 0.9 V node, so that its current does not flow through the vcm pin.
vreturn return 0 0.9
isense return sum dc 0
rsource sum return 1meg
csource sum return 2p
