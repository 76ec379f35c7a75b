write margin of one bit cell, WBL swept down with Q = 1
.csparam supply = {vdd}

xcell wwl vss wbl wblb vcell vcell vss bitcell
vsupply vcell 0 {vdd}
vground vss 0 0
vwordline wwl 0 {vdd}
vbarline wblb 0 {vdd}

* WBL = vdd - vpull, so the flip is found on a rising sweep
vpull vcell wbl 0
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
save v(xcell.q) v(wbl)
dc vpull 0 $&supply 1m
let half = supply / 2
let q = v(xcell.q)
let wbl = v(wbl)
let points = length(q)

* no figure unless the cell held Q = 1 at the start and flipped during the sweep
let flip = 0
if q[0] > half
  let k = 1
  while k < points
    if q[k] < half
      let flip = k
      break
    end
    let k = k + 1
  end
else
  echo "write_margin: the cell did not start with Q = 1"
end

if flip > 0
  let before = flip - 1
  let wm_mv = 1000 * (wbl[before] + (wbl[flip] - wbl[before]) * (q[before] - half) / (q[before] - q[flip]))
  print wm_mv
else
  echo "write_margin: no flip found"
end
.endc
.end
