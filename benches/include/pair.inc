* ==============================================================================
* pair.inc    electrode pair, tissue returned to AVDD/2
* ==============================================================================

vme1 e1 e1x 0
vme2 e2 e2x 0
rs1 e1x n1 1k
rs2 e2x n2 1k
ch1 n1 tissue 100n
ch2 n2 tissue 100n
rf1 n1 tissue 1meg
rf2 n2 tissue 1meg
rbody tissue mid 10meg
vmid mid 0 {vdd/2}
