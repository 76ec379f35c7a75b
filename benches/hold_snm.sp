hold noise margin of one bit cell, DC butterfly
.csparam supply = {vdd}

xcell vss vss vcell vcell vcell vcell vss bitcell
vsupply vcell 0 {vdd}
vground vss 0 0

* one branch forces its node through 1 ohm, the other is left open through 1 Tohm
vforce force 0 0
rforce_q force xcell.q 1
rforce_qb force xcell.qb 1e12

.control
save v(xcell.q) v(xcell.qb)
set wr_singlescale
set wr_vecnames
* sweep 50 mV past both rails so that both stable points lie inside the curves
let top = supply + 0.05

dc vforce -0.05 $&top 2m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata vtc_q.dat q qb

* swap the forcing branch on the same instance, which keeps its mismatch sample
alter rforce_q 1e12
alter rforce_qb 1
dc vforce -0.05 $&top 2m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata vtc_qb.dat q qb
.endc
.end
