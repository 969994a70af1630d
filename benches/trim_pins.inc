* trim pins and monitor pin as the tester drives them
* The trim search of trim_search.inc steps et0 to et3 and closes the switch through emon. The pad and the
* dc meter stay on mon, and the switch is open unless a search runs.
et0 t0 0 vdd 0 0
et1 t1 0 vdd 0 0
et2 t2 0 vdd 0 0
et3 t3 0 vdd 0 0
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
emon men 0 vdd 0 0
rmon men mon_en 1k
cpad mon 0 2p
rmeter mon 0 10meg
