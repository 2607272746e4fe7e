# ---------------------------------------------------------------------------
# read_lef.tcl    reads the committed LEF into OpenROAD
# ---------------------------------------------------------------------------

read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef lef/inductor_core.lef
set master [[ord::get_db] findMaster inductor_core]
puts "[$master getName] pins [llength [$master getMTerms]]"
