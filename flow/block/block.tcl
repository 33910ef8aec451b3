# Place and route the Iltri block with OpenROAD (Iltri specification,
# section 4.7). Every value comes from params.tcl, which iltri/block.py writes
# from the specification and the template beside this run; the constraints
# come from the SDC it writes. Lines starting "ILTRI " record what the run used.
source params.tcl

proc used {args} { puts "ILTRI [join $args { }]" }

# --- Libraries and netlist ---------------------------------------------------
foreach lef $lef_files {
  read_lef $lef
  used lef $lef
}
define_corners {*}$corners
foreach c $corners {
  read_liberty -corner $c $liberty($c)
  used liberty $c $liberty($c)
}
read_verilog $verilog
link_design $top
read_sdc $sdc
used sdc $sdc
write_sdc -no_timestamp used.sdc

# --- Floorplan -----------------------------------------------------------------
initialize_floorplan -site $site -die_area $die_area -core_area $core_area
# every routing layer on the template's grid: x on the Metal2 tracks, y on the
# Metal1 tracks (each layer's preferred direction is in the tech LEF)
lassign $x_grid xp xo
lassign $y_grid yp yo
foreach layer $track_layers {
  make_tracks $layer -x_pitch $xp -x_offset $xo -y_pitch $yp -y_offset $yo
  used tracks $layer x $xp $xo y $yp $yo
}
place_pins -hor_layers $pin_hor_layer -ver_layers $pin_ver_layer \
  -min_distance $pin_min_distance -min_distance_in_tracks
tapcell -tapcell_master $tap_cell -endcap_master $tap_cell -distance $tap_distance
used tapcell $tap_cell $tap_distance

# --- Power -----------------------------------------------------------------------
add_global_connection -net $vdd -pin_pattern "^${vdd}$" -power
add_global_connection -net $vss -pin_pattern "^${vss}$" -ground
global_connect
set_voltage_domain -power $vdd -ground $vss
define_pdn_grid -name core
add_pdn_ring -grid core -layers $ring_layers -widths $ring_width \
  -spacings $ring_spacing -core_offsets $ring_offset -extend_to_boundary
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers [list Metal1 [lindex $ring_layers 1]]
add_pdn_connect -grid core -layers $ring_layers
pdngen
used rails Metal1 $rail_width

# --- Placement -------------------------------------------------------------------
global_placement -density $place_density
detailed_placement
filler_placement $fill_cells
global_connect
check_placement -verbose
used filler {*}$fill_cells

# --- Routing ---------------------------------------------------------------------
set_routing_layers -signal $route_layers
global_route -verbose
detailed_route -output_drc drt.rpt -or_seed $seed -verbose 1
used drt_report drt.rpt

write_def $top.def
write_db $top.odb
write_verilog -include_pwr_gnd $top.routed.v

# --- Parasitics per corner and timing ------------------------------------------
foreach c $corners {
  define_process_corner -ext_model_index 0 $c
  extract_parasitics -ext_model_file $rc_rules($c)
  write_spef $top.$c.spef
  used rc $c $rc_rules($c)
}
foreach c $corners {
  read_spef -corner $c $top.$c.spef
}
report_parasitic_annotation -report_unannotated
foreach c $corners {
  # per corner: worst paths, every endpoint's setup and hold slack, and the limits
  report_checks -scenes $c -path_delay min_max -format full -fields {slew capacitance fanout} \
    -digits 4 > paths.$c.rpt
  report_checks -scenes $c -path_delay min_max -format end -group_path_count 100000 \
    -endpoint_path_count 1 -digits 4 > endpoints.$c.rpt
  report_check_types -scenes $c -max_slew -max_capacitance -max_fanout -format end \
    -digits 4 > limits.$c.rpt
  used timing $c paths.$c.rpt endpoints.$c.rpt limits.$c.rpt
}
report_design_area
used done
