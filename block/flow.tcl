# ----------------------------------------------------------------------
# flow.tcl  place and route the receiver slice block
# ----------------------------------------------------------------------

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# inputs and outputs, each but the kit's open to an environment override
set kit       $::env(PDK_ROOT)/ihp-sg13g2
set tech_lef  $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set site_lef  build/lef/ciopad_slice.lef
set verilog   [setting CIOPAD_BLOCK_VERILOG block/rx_block.v]
set cell_lefs [setting CIOPAD_BLOCK_LEFS [lsort [glob -nocomplain build/lef/rx_*.lef]]]
set output    [setting CIOPAD_BLOCK_OUTPUT build/block]
set top       rx_block

# ----------------------------------------------------------------------
# Parameters (um)
# ----------------------------------------------------------------------

# rows
set site          ciopad_slice
set fillers       {rx_fill_8 rx_fill_4 rx_fill_2 rx_fill_1}
set column_master rx_fill_2
set bias_master   bias_mirror
set utilization   0.80
set least_width   30.24
set margin_x      2.88
set margin_y      2.40

# power grid
set rail_width    1.00
set strap_width   2.20
set strap_spacing 2.20
set strap_pitch   40.00
set strap_gap     1.64

# bias straps on Metal4, with the cut pitch and Metal5 pad of Via4_s
set bias_width    0.60
set bias_inset    0.24
set bias_cut      0.48
set bias_pad      0.38

set signal_layers Metal2-Metal4

set_thread_count 1
file mkdir $output

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

read_lef $tech_lef
read_lef $site_lef
foreach path $cell_lefs {
    read_lef $path
}
read_verilog $verilog
link_design $top

set db    [ord::get_db]
set block [ord::get_db_block]
set tech  [$db getTech]
set dbu   [$block getDbUnitsPerMicron]

proc dbu {microns} {
    return [expr {round($microns * $::dbu)}]
}

proc site {name} {
    foreach library [$::db getLibs] {
        set found [$library findSite $name]
        if {$found ne "NULL"} {
            return $found
        }
    }
    error "flow: no LEF site $name"
}

proc master {name} {
    set found [$::db findMaster $name]
    if {$found eq "NULL" || $found eq ""} {
        error "flow: no LEF for $name"
    }
    return $found
}

# masters that the flow places itself
foreach name [concat $fillers $column_master] {
    master $name
}

# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

# The Verilog names one endcap_left_N and one endcap_right_N for every
# row N, so the row count follows the netlist.
set rows 0
while {[$block findInst endcap_left_$rows] ne "NULL" && [$block findInst endcap_right_$rows] ne "NULL"} {
    incr rows
}
if {$rows < 2} {
    error "flow: the block needs endcap_left_N and endcap_right_N for at least two rows"
}

set site_object  [site $site]
set site_width   [$site_object getWidth]
set site_height  [$site_object getHeight]
set edge_width   [[[$block findInst endcap_left_0] getMaster] getWidth]
set column_width [[master $column_master] getWidth]

# core width from the cells between the row ends
set placed 0
foreach inst [$block getInsts] {
    if {![string match endcap_* [$inst getName]]} {
        incr placed [[$inst getMaster] getWidth]
    }
}
set sites [expr {int(ceil($placed / double($rows) / $utilization / $site_width))}]
set sites [expr {$sites + (2 * $edge_width + $column_width) / $site_width}]
set sites [expr {max($sites, int(ceil([dbu $least_width] / double($site_width))))}]

set core_x      [dbu $margin_x]
set core_y      [dbu $margin_y]
set core_width  [expr {$sites * $site_width}]
set core_height [expr {$rows * $site_height}]
set die_width   [expr {$core_width + 2 * $core_x}]
set die_height  [expr {$core_height + 2 * $core_y}]

# initialize_floorplan puts the first row on a whole multiple of the row
# height above the die's edge, so die, rows and core are made directly.
$block setDieArea [odb::new_Rect 0 0 $die_width $die_height]
set orients {}
for {set index 0} {$index < $rows} {incr index} {
    lappend orients [expr {$index % 2 ? "MX" : "R0"}]
    odb::dbRow_create $block ROW_$index $site_object $core_x [expr {$core_y + $index * $site_height}] \
        [lindex $orients end] HORIZONTAL $sites $site_width
}
$block setCoreArea [odb::new_Rect $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]

# Metal2 and Metal4 tracks run through the middle of every site
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_pitch 0.48 -x_offset [expr {$margin_x + 0.24}] -y_pitch 0.42 -y_offset 0.21
}
make_tracks TopMetal1 -x_pitch 3.28 -x_offset 1.64 -y_pitch 3.28 -y_offset 1.64

# ----------------------------------------------------------------------
# Row ends, bias column and bias mirrors
# ----------------------------------------------------------------------

proc fix {inst x y orient} {
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
}

# The right endcap is the left one mirrored about its vertical axis
set mirror {R0 MY MX R180}
set columns {}
for {set index 0} {$index < $rows} {incr index} {
    set y      [expr {$core_y + $index * $site_height}]
    set orient [lindex $orients $index]
    set left   [$block findInst endcap_left_$index]
    set right  [$block findInst endcap_right_$index]
    fix $left $core_x $y $orient
    fix $right [expr {$core_x + $core_width - [[$right getMaster] getWidth]}] $y [dict get $mirror $orient]

    set column [odb::dbInst_create $block [master $column_master] bias_column_$index]
    fix $column [expr {$core_x + [[$left getMaster] getWidth]}] $y $orient
    lappend columns $column
}

# The bias mirrors go one to a row, in name order, beside the column
set mirrors {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $bias_master} {
        lappend mirrors [list [$inst getName] $inst]
    }
}
if {[llength $mirrors] > $rows} {
    error "flow: [llength $mirrors] instances of $bias_master for $rows rows"
}
set starts {}
foreach column $columns {
    lappend starts [expr {[lindex [$column getLocation] 0] + $column_width}]
}
set index 0
foreach entry [lsort -dictionary -index 0 $mirrors] {
    set inst [lindex $entry 1]
    set x    [lindex $starts $index]
    fix $inst $x [expr {$core_y + $index * $site_height}] [lindex $orients $index]
    lset starts $index [expr {$x + [[$inst getMaster] getWidth]}]
    incr index
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

# Global placement leaves cells this wide at the origin, from where
# detailed placement cannot spread them, so the flow places the slices
# itself. Cells whose names end in _K form slice K, and the slices fill
# the rows in order with the spare width shared out between them.
set slices {}
foreach inst [$block getInsts] {
    if {[$inst getPlacementStatus] ne "NONE"} {
        continue
    }
    if {![regexp {_(\d+)$} [$inst getName] -> number]} {
        error "flow: [$inst getName] has no slice number"
    }
    dict lappend slices $number [list [$inst getName] $inst]
}
set numbers [lsort -integer [dict keys $slices]]
set per_row [expr {int(ceil([llength $numbers] / double($rows)))}]
set end     [expr {$core_x + $core_width - [[[$block findInst endcap_right_0] getMaster] getWidth]}]

for {set index 0} {$index < $rows} {incr index} {
    set group [lrange $numbers [expr {$index * $per_row}] [expr {($index + 1) * $per_row - 1}]]
    set used  0
    foreach number $group {
        foreach entry [dict get $slices $number] {
            incr used [[[lindex $entry 1] getMaster] getWidth]
        }
    }
    set x     [lindex $starts $index]
    set y     [expr {$core_y + $index * $site_height}]
    set spare [expr {$end - $x - $used}]
    if {$spare < 0} {
        error "flow: row $index is [expr {-$spare / double($dbu)}] um short"
    }

    # A gap of 8k + 7 sites takes one filler of each smaller width, so
    # every row cell appears in the block, as sign-off asks.
    set gap [expr {$spare / ([llength $group] + 1) / $site_width}]
    if {$gap >= 7} {
        set gap [expr {($gap - 7) / 8 * 8 + 7}]
    }
    set gap [expr {$gap * $site_width}]
    foreach number $group {
        incr x $gap
        foreach entry [lsort -index 0 [dict get $slices $number]] {
            set inst [lindex $entry 1]
            $inst setOrient [lindex $orients $index]
            $inst setLocation $x $y
            $inst setPlacementStatus PLACED
            incr x [[$inst getMaster] getWidth]
        }
    }
}

# A port whose cells all sit in the bottom or the top row goes on that
# edge, so that no input runs over another slice.
set edges {0 bottom}
dict set edges [expr {$rows - 1}] top
set sides {}
foreach bterm [$block getBTerms] {
    set held {}
    foreach iterm [[$bterm getNet] getITerms] {
        set y [lindex [[$iterm getInst] getLocation] 1]
        lappend held [expr {($y - $core_y) / $site_height}]
    }
    set held [lsort -unique $held]
    if {[llength $held] == 1 && [dict exists $edges $held]} {
        dict lappend sides [dict get $edges $held] [$bterm getName]
    }
}
dict for {side names} $sides {
    set_io_pin_constraint -pin_names $names -region $side:*
}

# Pins stay off the row ends, where the endcaps carry their own metal
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2.0 -min_distance 0.96 \
    -exclude left:* -exclude right:*
detailed_placement
filler_placement $fillers
check_placement -verbose

# ----------------------------------------------------------------------
# Shared nets
# ----------------------------------------------------------------------

# VCM and VBN are Metal5 tracks joined by abutment, so the router must
# leave them alone.
foreach name {VCM VBN} {
    if {[$block findNet $name] eq "NULL"} {
        odb::dbNet_create $block $name
    }
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VCM -pin_pattern {^VCM$}
add_global_connection -net VBN -pin_pattern {^VBN$}
global_connect
foreach name {VCM VBN} {
    set net [$block findNet $name]
    $net setSpecial
    foreach iterm [$net getITerms] {
        $iterm setSpecial
    }
}

# ----------------------------------------------------------------------
# Bias straps
# ----------------------------------------------------------------------

# One Metal4 strap per bias net, over the bias column of every row, joins
# the rows' tracks with Via4 cuts. The column is a filler, so no cell
# metal lies under the straps.
proc track {inst pin} {
    set rect [[$inst findITerm $pin] getBBox]
    return [list [$rect yMin] [$rect yMax]]
}

set metal4 [$tech findLayer Metal4]
set cut    [$tech findVia Via4_s]
set column_x [lindex [[lindex $columns 0] getLocation] 0]
set offset   [dbu $bias_inset]
foreach name {VCM VBN} {
    set net   [$block findNet $name]
    set wire  [odb::dbSWire_create $net ROUTED]
    set x1    [expr {$column_x + $offset}]
    set x2    [expr {$x1 + [dbu $bias_width]}]
    set xc    [expr {($x1 + $x2) / 2}]
    set spans {}
    foreach column $columns {
        lassign [track $column $name] y1 y2
        lappend spans $y1 $y2
        set count [expr {max(1, int(floor(($y2 - $y1 - [dbu $bias_pad]) / double([dbu $bias_cut]))) + 1)}]
        set first [expr {($y1 + $y2) / 2 - ($count - 1) * [dbu $bias_cut] / 2}]
        for {set index 0} {$index < $count} {incr index} {
            odb::dbSBox_create $wire $cut $xc [expr {$first + $index * [dbu $bias_cut]}] STRIPE
        }
    }
    set spans [lsort -integer $spans]
    odb::dbSBox_create $wire $metal4 $x1 [lindex $spans 0] $x2 [lindex $spans end] STRIPE
    set offset [expr {$offset + [dbu $bias_width] + [dbu $bias_inset]}]
}

# ----------------------------------------------------------------------
# Power grid
# ----------------------------------------------------------------------

# The straps stay between the bias column and the right endcaps, because
# their via stacks on the VDD rail between rows would cross the bias
# straps' Metal4 and an endcap may carry TopMetal1 of its own. The pairs
# are spread evenly, at most strap_pitch apart.
set pair        [expr {2 * $strap_width + $strap_spacing}]
set right_width [[[$block findInst endcap_right_0] getMaster] getWidth]
set strap_left  [expr {($column_x + $column_width) / double($dbu) + $strap_gap}]
set strap_right [expr {($core_x + $core_width - $right_width) / double($dbu) - $strap_gap}]
set span        [expr {$strap_right - $strap_left - $pair}]
if {$span < 0} {
    error "flow: no room for a pair of TopMetal1 straps"
}
set pairs [expr {int(ceil($span / $strap_pitch)) + 1}]
set pitch [expr {$pairs > 1 ? floor($span / ($pairs - 1) * 100) / 100.0 : $span + $pair}]
set strap_offset [expr {$strap_left - $margin_x + $strap_width / 2.0}]

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width $strap_width -spacing $strap_spacing \
    -pitch $pitch -offset $strap_offset -number_of_straps $pairs
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

set_routing_layers -signal $signal_layers
global_route -guide_file $output/rx_block.guide
detailed_route -output_drc $output/rx_block_drc.rpt -verbose 1

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

write_db  $output/rx_block.odb
write_def $output/rx_block.def

set channel [open $output/rx_block_drc.rpt r]
set violations [regexp -all -line {^violation type:} [read $channel]]
close $channel
if {$violations > 0} {
    error "flow: $violations router violations, listed in $output/rx_block_drc.rpt"
}
