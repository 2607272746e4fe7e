* bias_gm    gm of a replica core device under the constant-gm bias
Vdd    vdd   0  {vdd}
Xbias  vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 rtest vbp vbn constant_gm_bias
Vtrim0 trim0 0  0
Vtrim1 trim1 0  0
Vtrim2 trim2 0  0
Vtrim3 trim3 0  0
Vtrim4 trim4 0  0
Vtrim5 trim5 0  0
Irtest 0     rtest 0
Xrep   vdd vbp rep gm_replica
.include $ROOT/bench/trim_table.inc
.control
op
if $trim_found >= 0
  let gm_ratio = @m.xrep.xmr.msky130_fd_pr__nfet_01v8[gm] / trim_design_gm
  echo "gm_ratio = $&gm_ratio"
end
.endc
.end
