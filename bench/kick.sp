* kick    ringing on M after a 5 ns current kick into P, N held at a copy of VCM
Vdd    vdd   0  dc {vdd} pwl(0 0 10u {vdd})
Xdut   p n vcm trim0 trim1 trim2 trim3 trim4 trim5 rtest vdd 0 active_inductor
Vtrim0 trim0 0  0
Vtrim1 trim1 0  0
Vtrim2 trim2 0  0
Vtrim3 trim3 0  0
Vtrim4 trim4 0  0
Vtrim5 trim5 0  0
Irtest 0     rtest 0
* ideal bench buffer that copies VCM; P is held there at DC only, so the
* kick sees P driven by a current source
Ebuf   buf   0  vcm 0 1
Vhold  buf   n  0
Lhold  buf   p  1k
Ikick  0     p  dc 0 pwl(0 0 20u 0 20.0005u 10n 20.0055u 10n 20.006u 0)
.include $ROOT/bench/trim_table.inc
.control
tran 0.5n 24u uic
meas tran m_rest find v(xdut.m) at=19.99u
let swing = abs(v(xdut.m) - m_rest)
meas tran early_peak max swing from=20u to=20.3u
meas tran late_peak max swing from=23.5u to=24u
if $trim_found >= 0
  let ring_ratio_port = late_peak / early_peak
  echo "ring_ratio_port = $&ring_ratio_port"
end
.endc
.end
