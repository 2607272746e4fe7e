* passives.sp    C1 and Rz of inductor_core at tt, 27 C
* ---------------------------------------------------------------------------
* Sizes as in sizing/inductor_core.toml. Run from the project's root with
* make passives, or with ngspice -b where PDK_ROOT is set.
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* C1: 31.475 um square MIM
Vcap  top 0 dc 0 ac 1
XC1   top 0 sky130_fd_pr__cap_mim_m3_1 W=31.475 L=31.475

* Rz at its length, and at twice it for the slope over length
Vrz   a 0 dc 1
XRZ   a 0 0 sky130_fd_pr__res_high_po_1p41 L=6
Vlong b 0 dc 1
XRL   b 0 0 sky130_fd_pr__res_high_po_1p41 L=12

.control
op
let rz = -1/i(vrz)
let rlong = -1/i(vlong)
let ohm_per_um = (rlong - rz)/6
echo "rz_ohm = $&rz"
echo "rz_ohm_per_um = $&ohm_per_um"
ac lin 1 1meg 1meg
let c1 = -imag(i(vcap))/(2*pi*1e6)*1e12
echo "c1_pf = $&c1"
.endc
.end
