# run by make grid: openroad -exit -no_init layout/grid.tcl, with GRID_LEF the macro's abstract and
# GRID_OUT a folder for the netlist and reports
set macro_lef $::env(GRID_LEF)
set out $::env(GRID_OUT)
set kit_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# a chip's grid as the kit's flow draws it: vertical TopMetal1 stripes 2.2 um wide, a vdd and a vss
# stripe every 75.6 um
set stripe_width 2.2
set stripe_pitch 75.6
set offset_count 6
set margin 20.0

read_lef $kit_lef/sg13g2_tech.lef
read_lef $kit_lef/sg13g2_stdcell.lef
read_lef $macro_lef

# top level with one port for each signal pin of the macro; a supply pin without its use would be
# routed as a signal
set master [[ord::get_db] findMaster dartrim]
if {$master == "NULL"} {
    error "no macro dartrim in $macro_lef"
}
foreach {name use} {vdd POWER vss GROUND} {
    set mterm [$master findMTerm $name]
    if {$mterm == "NULL" || [$mterm getSigType] != $use} {
        error "pin $name of $macro_lef is not USE $use"
    }
}
set names {}
set ports {}
set connections {}
foreach mterm [$master getMTerms] {
    set name [$mterm getName]
    set use [$mterm getSigType]
    if {$use == "POWER" || $use == "GROUND"} {
        continue
    }
    set direction [string tolower [$mterm getIoType]]
    if {$direction ni {input output inout}} {
        error "pin $name has no direction in $macro_lef"
    }
    lappend names $name
    lappend ports "  $direction $name;"
    lappend connections ".$name\($name\)"
}
set verilog [open $out/grid_top.v w]
puts $verilog "module grid_top ([join $names {, }]);"
puts $verilog [join $ports "\n"]
puts $verilog "  dartrim macro ([join $connections {, }]);"
puts $verilog "endmodule"
close $verilog
read_verilog $out/grid_top.v
link_design grid_top

# die with a margin on every side, the macro in its middle
set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
set width [expr {[$master getWidth] / double($dbu)}]
set height [expr {[$master getHeight] / double($dbu)}]
set die [list 0 0 [expr {$width + 2 * $margin}] [expr {$height + 2 * $margin}]]
initialize_floorplan -die_area $die -core_area $die -site CoreSite
source $platform/make_tracks.tcl
place_inst -name macro -location [list $margin $margin] -status FIRM

# every signal pin routed to a port on the die's edge, below the grid's layer
place_pins -hor_layers Metal3 -ver_layers Metal4
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    error "detailed routing left $violations violations, listed in $out/route_drc.rpt"
}
if {![design_is_routed -verbose]} {
    error "a signal net is not routed"
}
puts "grid: [llength $names] signal pins routed to the die's edge, no violation"

# topvia1 arrays that land on each port of a supply pin; pdngen drops the stripes that reach nothing,
# and check_power_grid then passes on a net that has no shapes at all
proc landed_vias {net_name} {
    set block [ord::get_db_block]
    set inst [$block findInst macro]
    set left [[$inst getBBox] xMin]
    set bottom [[$inst getBBox] yMin]
    set vias {}
    foreach swire [[$block findNet $net_name] getSWires] {
        foreach box [$swire getWires] {
            if {![$box isVia]} {
                continue
            }
            set via [$box getBlockVia]
            if {$via == "NULL"} {
                set via [$box getTechVia]
            }
            if {[[$via getBottomLayer] getName] == "Metal5" && [[$via getTopLayer] getName] == "TopMetal1"} {
                lappend vias [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
        }
    }
    set counts {}
    foreach mpin [[[$inst getMaster] findMTerm $net_name] getMPins] {
        set count 0
        foreach shape [$mpin getGeometry] {
            if {[[$shape getTechLayer] getName] != "Metal5"} {
                continue
            }
            set x1 [expr {$left + [$shape xMin]}]
            set y1 [expr {$bottom + [$shape yMin]}]
            set x2 [expr {$left + [$shape xMax]}]
            set y2 [expr {$bottom + [$shape yMax]}]
            foreach box $vias {
                lassign $box vx1 vy1 vx2 vy2
                if {$vx1 < $x2 && $vx2 > $x1 && $vy1 < $y2 && $vy2 > $y1} {
                    incr count
                }
            }
        }
        lappend counts $count
    }
    return $counts
}

# the grid at offsets spread over one pitch; the signal wiring stays below TopMetal1, so one
# routing serves every offset
add_global_connection -net vdd -inst_pattern macro -pin_pattern {^vdd$} -power
add_global_connection -net vss -inst_pattern macro -pin_pattern {^vss$} -ground
global_connect
set failures 0
for {set index 0} {$index < $offset_count} {incr index} {
    set offset [expr {$index * $stripe_pitch / $offset_count}]
    if {$index > 0} {
        pdngen -ripup
    }
    pdngen -reset
    set_voltage_domain -name CORE -power vdd -ground vss
    define_pdn_grid -name chip -voltage_domains CORE -pins TopMetal1
    add_pdn_stripe -grid chip -layer TopMetal1 -width $stripe_width -pitch $stripe_pitch -offset $offset \
        -extend_to_boundary
    define_pdn_grid -macro -name macro -instances macro -grid_over_boundary
    add_pdn_connect -grid macro -layers {Metal5 TopMetal1}
    set where "grid: stripe offset [format %.1f $offset] um"
    if {[catch {pdngen} message]} {
        puts "$where: FAIL, pdngen: $message"
        incr failures 2
        continue
    }

    write_def $out/grid_offset_$index.def

    foreach net {vdd vss} {
        set report $out/[format "%s_offset_%d.rpt" $net $index]
        set counts [landed_vias $net]
        if {[catch {check_power_grid -net $net -error_file $report} message]} {
            puts "$where, $net: FAIL, check_power_grid: $message"
            incr failures
        } elseif {[llength $counts] == 0 || 0 in $counts} {
            puts "$where, $net: FAIL, TopVia1 arrays on the pin's Metal5 ports: [join $counts {, }]"
            incr failures
        } else {
            puts "$where, $net: pass, grid connected, TopVia1 arrays on each Metal5 port: [join $counts {, }]"
        }
    }
}
if {$failures != 0} {
    error "$failures of [expr {2 * $offset_count}] grid checks failed"
}
puts "grid: PASS"
