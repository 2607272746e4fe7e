* bias_saturation    the block's source and sink mirrors at 0.18 V across them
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
* copies of the diodes MPO and MNO, as the block's sources and sinks mirror them
XMPS   ds  vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=108 nf=9
XMNS   dn  vbn 0   0   sky130_fd_pr__nfet_01v8 L=2 W=24 nf=2
Vps    ds  0   0
Vns    dn  0   0
.include $ROOT/bench/trim_table.inc
.control
op
let supply = v(vdd)
set supply_v = $&supply
alter vps dc = $supply_v - 0.5
alter vns dc = 0.5
op
let source_wide = -i(vps)
let sink_wide = i(vns)
set source_wide_a = $&source_wide
set sink_wide_a = $&sink_wide
alter vps dc = $supply_v - 0.18
alter vns dc = 0.18
op
if $trim_found >= 0
  let source_ratio = -i(vps) / $source_wide_a
  let sink_ratio = i(vns) / $sink_wide_a
  echo "source_ratio = $&source_ratio"
  echo "sink_ratio = $&sink_ratio"
end
.endc
.end
