# cml_shiftreg_div2: place, power and route the block with OpenROAD.
#   openroad -exit blocks/cml_shiftreg_div2.tcl
# run by `python3 -m checks.block route` (which reads the log and the DEF);
# the inputs come from the environment:
#   AGIL_TECH_LEF   the kit's technology LEF (sg13g2_tech.lef under PDK_ROOT)
#   AGIL_LEFS       the project's LEFs: lef/agil_site.lef first, then the cells'
#   AGIL_VERILOG    blocks/cml_shiftreg_div2.v
#   AGIL_OUT        the folder the DEF and the router's DRC report go to
# One thread and no random seed: the same inputs give the same DEF.
set_thread_count 1
set top cml_shiftreg_div2
set out $::env(AGIL_OUT)

# The site LEF must come before the cells (a cell read before its site has no site).
read_lef $::env(AGIL_TECH_LEF)
foreach lef $::env(AGIL_LEFS) { read_lef $lef }
read_verilog $::env(AGIL_VERILOG)
link_design $top

# Two rows of AGILSite (the second flipped, sharing the GND rail) in a
# 155 um wide core (the cells' 202.5 um of width in 310 um of rows); the
# core's lower edge a whole slice height (21 um) above the die's, the
# margins left for the block pins and their wires.
initialize_floorplan -site AGILSite -die_area {0 0 175 84} -core_area {10 21 165 63}
# The template's 0.5 um routing grid on Metal1-5 (the cells' pins lie on it);
# the kit's own pitches on the top metals.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_pitch 0.5 -y_pitch 0.5 -x_offset 0 -y_offset 0
}
make_tracks TopMetal1
make_tracks TopMetal2

# Power: GND is the power net, VEE the ground net. The cells' Metal1 rails
# (4.5 um, template rail_width) abut; the followpins, 2.5 um, run along their
# middle and fill the gaps between cells: the via stacks to the straps land
# there, clear of the cells' own Via2s near their rails' edges (followpins as
# wide as the rails put the stacks' Via2s against them: V2.b in the kit DRC).
# TopMetal1 straps, GND and VEE alternating, 10 um from one strap of a net to
# the next: a rail then carries, between two straps, the taps of at most one
# latch's load pair or tail per row (checks/block.py, rails). 2.2 um wide so
# that the TopVia1 array on each rail is 2 x 2 cuts. The straps run to the die
# edge, where they are the block's GND and VEE pins.
add_global_connection -net GND -pin_pattern {^GND$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect
set_voltage_domain -name CORE -power GND -ground VEE
define_pdn_grid -name rails -voltage_domains CORE -pins {TopMetal1}
add_pdn_stripe -grid rails -layer Metal1 -width 2.5 -followpins
add_pdn_stripe -grid rails -layer TopMetal1 -width 2.2 -pitch 10.0 -offset 2.0 -extend_to_boundary
add_pdn_connect -grid rails -layers {Metal1 TopMetal1}
pdngen

# Signals on Metal2-Metal5 (Metal1 is the cells' and the rails'); block
# pins on the die edge (after the grid, before placement).
set_routing_layers -signal Metal2-Metal5
place_pins -hor_layers Metal3 -ver_layers Metal2
# density 0.8: at 0.6 (the utilisation) the placer warned of too little room
# and diverged (GPL-0302, GPL-0323) on these three cells
global_placement -density 0.8 -skip_io
detailed_placement
check_placement -verbose
report_design_area

global_route
# -min_access_points 1: each cell's full-width Metal3 VB pin otherwise takes
# most of the run in pin access; -droute_end_iter bounds the repair by count.
detailed_route -min_access_points 1 -droute_end_iter 64 -output_drc $out/drt.rpt -verbose 1
write_def $out/$top.def
puts "AGIL block: done"
