set out $::env(BLOCK_OUT)
set_thread_count 2
set python $::env(PYTHON)
set steps [open $out/steps.txt w]

proc step {name body} {
  global steps
  set start [clock milliseconds]
  uplevel 1 $body
  puts $steps [format "%s %.2f" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
  flush $steps
}

# SITE AND ROW NUMBERS
set site_width 0.48
set row_height 5.04
set utilisation 0.70
# The core corner sits on both grids (10 sites, 12 Metal1 pitches), so that tracks counted
# from the die origin are also counted from every row and site edge.
set core_x 4.80
set core_y 5.04
set margin_x 4.80
set margin_y 5.04

# NETLIST AND VIEWS
step netlist {
  exec $python -m embias.block.netlist --out $out/embias_block.v >@ stdout 2>@ stderr
}
step read {
  set tech $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
  read_lef $tech
  # The site comes before the cells that name it.
  set lefs [concat $::env(LEF_DIR)/embias_site.lef [lsort [glob $::env(LEF_DIR)/embias_*_1.lef $::env(LEF_DIR)/embias_ringend.lef]]]
  foreach lef $lefs {
    read_lef $lef
  }
  read_liberty $::env(LIBERTY)
  read_verilog $out/embias_block.v
  link_design embias_block
}

# FLOORPLAN
step floorplan {
  set block [ord::get_db_block]
  set area 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set ringend [[ord::get_db] findMaster embias_ringend]
  set ringend_width [expr {double([$ringend getWidth]) / $dbu}]
  set slice_area [expr {double($area) / $dbu / $dbu / $utilisation}]

  # Row count for the core nearest to a square, the ring-ends included
  set best {}
  set most_rows [expr {max(1, int(ceil(2 * sqrt($slice_area) / $row_height)))}]
  for {set count 1} {$count <= $most_rows} {incr count} {
    set count_sites [expr {int(ceil($slice_area / $count / $row_height / $site_width))}]
    set width [expr {$count_sites * $site_width + 2 * $ringend_width}]
    set skew [expr {abs(log($width / ($count * $row_height)))}]
    if {$best eq {} || $skew < [lindex $best 0]} {
      set best [list $skew $count $count_sites]
    }
  }
  lassign $best - rows sites
  set core_width [expr {$sites * $site_width + 2 * $ringend_width}]
  set core_height [expr {$rows * $row_height}]
  set core_right [expr {$core_x + $core_width}]
  set core_top [expr {$core_y + $core_height}]
  initialize_floorplan -site EmbiasSite \
    -die_area [list 0 0 [expr {$core_right + $margin_x}] [expr {$core_top + $margin_y}]] \
    -core_area [list $core_x $core_y $core_right $core_top]

  # Our own grid: the platform's make_tracks.tcl puts Metal2 at 0.42 um and Metal3 at 0.48 um, which misses this site.
  foreach layer {Metal1 Metal2 Metal3 Metal4} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  }
  tapcell -endcap_master embias_ringend
}

# SUPPLIES
step supplies {
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  add_global_connection -net VBN -pin_pattern {^VBN$} -ground
  add_global_connection -net VBP -pin_pattern {^VBP$} -power
  global_connect
  set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power {VBN VBP}
  define_pdn_grid -name core -voltage_domains CORE -pins Metal4
  add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -nets {VDD VSS}

  # Body stripes lie over the cells' Metal3 body tracks, which sit 1.68 um (VBN) and 4.20 um (VBP)
  # above an N row's edge and swap sides in an FS row, so each net has one set per row orientation.
  set pitch [expr {2 * $row_height}]
  foreach {net offset} {VBN 1.68 VBN 8.40 VBP 4.20 VBP 5.88} {
    add_pdn_stripe -grid core -layer Metal3 -width 0.20 -pitch $pitch -offset $offset -nets $net
  }

  # Straps sit on Metal4 tracks, 0.24 um plus a multiple of 0.48 um from the core edge.
  add_pdn_stripe -grid core -layer Metal4 -width 0.20 -pitch 11.52 -offset 2.64 -spacing 0.76 \
    -nets {VDD VSS VBN VBP} -extend_to_boundary
  add_pdn_connect -grid core -layers {Metal1 Metal4}
  add_pdn_connect -grid core -layers {Metal3 Metal4}
  pdngen
}

# PLACEMENT
step placement {
  # The strap run fixes a slice of every row cell under the VDD and VSS straps before the placers run.
  if {[info exists ::env(BLOCK_STRAPS)] && $::env(BLOCK_STRAPS)} {
    write_def $out/floorplan.def
    exec $python -m embias.block.straps pick --def $out/floorplan.def --lef {*}[lrange $lefs 1 end] \
      --out $out/straps.tcl >@ stdout 2>@ stderr
    source $out/straps.tcl
  }
  global_placement -density $utilisation -skip_io
  place_pins -hor_layers Metal3 -ver_layers Metal2
  detailed_placement
  filler_placement embias_fill_1
  check_placement
}

# ROUTING
step global_route {
  set_routing_layers -signal Metal2-Metal4
  global_route
}
step detailed_route {
  detailed_route -output_drc $out/drt.rpt -or_seed 1
}

# OUTPUT
step write {
  write_db $out/routed.odb
  write_def $out/routed.def
  report_design_area
}
step merge {
  set gds [lmap lef [lrange $lefs 1 end] {file join $::env(GDS_DIR) [file rootname [file tail $lef]].gds}]
  exec $python -m embias.block.merge --def $out/routed.def --lef $tech {*}$lefs --gds {*}$gds \
    --out $out/routed.gds >@ stdout 2>@ stderr
}
close $steps
