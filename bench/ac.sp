* ac    impedance of active_inductor between P and N, N held at a copy of VCM
Vdd    vdd   0  {vdd}
Xdut   p n vcm trim0 trim1 trim2 trim3 trim4 trim5 rtest vdd 0 active_inductor
Vtrim0 trim0 0  0
Vtrim1 trim1 0  0
Vtrim2 trim2 0  0
Vtrim3 trim3 0  0
Vtrim4 trim4 0  0
Vtrim5 trim5 0  0
Irtest 0     rtest 0
* ideal bench buffer that copies VCM; P is held there at DC only
Ebuf   buf   0  vcm 0 1
Vhold  buf   n  0
Lhold  buf   p  1k
Iac    0     p  dc 0 ac 1
.include $ROOT/bench/trim_table.inc
.control
op
ac dec 100 1meg 10meg
if $trim_found >= 0
  let z = v(p) - v(n)
  let henry = imag(z) / (2 * pi * real(frequency))
  meas ac l_5mhz find henry at=5meg
  let inductance_uh = l_5mhz * 1e6
  let degrees = 180 / pi * cph(z)
  meas ac phase_min_deg min degrees
  let quality = imag(z) / real(z)
  meas ac q_peak max quality
  echo "inductance_uh = $&inductance_uh"
end
.endc
.end
