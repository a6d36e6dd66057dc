set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]

read_lef [file join $kit sg13g2_tech.lef]
read_lef [file join $kit sg13g2_stdcell.lef]
read_lef [file join $root lef site.lef]
read_lef [file join $root lef mostrand.lef]
read_verilog [file join $root tests cases supply top.v]
link_design top

# one filler of each library, as filler_placement names them
set block [ord::get_db_block]
odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_fill_1] FILLER_0_0
odb::dbInst_create $block [[ord::get_db] findMaster fill] FILLER_0_1
