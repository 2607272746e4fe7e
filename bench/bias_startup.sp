* bias_startup    reference current 50 us after a VDD ramp with no operating point
Vdd    vdd   0  dc {vdd} pwl(0 0 10u {vdd})
Xbias  vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 rtest vbp vbn constant_gm_bias
Vtrim0 trim0 0  0
Vtrim1 trim1 0  0
Vtrim2 trim2 0  0
Vtrim3 trim3 0  0
Vtrim4 trim4 0  0
Vtrim5 trim5 0  0
Irtest 0     rtest 0
Vsense vdd   vrep 0
Xrep   vrep vbp rep gm_replica
.include $ROOT/bench/trim_table.inc
.control
op
let settled = -i(vsense)
set settled_current = $&settled
tran 50n 60u uic
meas tran late find i(vsense) at=60u
if $trim_found >= 0
  let current_ratio = -late / $settled_current
  echo "current_ratio = $&current_ratio"
end
.endc
.end
