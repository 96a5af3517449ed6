# -----------------------------------------------------------------------------
# stage_s.tcl  Layout of the drawn core, stage S with R1
# -----------------------------------------------------------------------------
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/layout/stage_s.tcl
#
# Sizes come from the flattened schematic. The script holds only the rows,
# the matched orders and the routing scheme. A name given k times is drawn as
# k parallel parts, each with 1/k of the width.

set top     stage_s
set sources {spice/stage_s.spice spice/icfoa_p.spice spice/mosres.spice}
set out     build/layout

# ------------------------------------------------------------------ rules

# all lengths in Magic internal units of 5 nm
set device_gap  300
set dnwell_gap  900
set row_clear   200
set group_gap   1000
set track_pitch 180
set track_half  50
set riser_pitch 160
set strap_offset {below 100 above 150}

# longest segment of a folded resistor, um; segments come out on 0.5 um,
# as the generator rounds a finger's length
set res_segment 60

# dnwell ring: ntap ring in an nwell of 1.67 um with its centre 1.435 um
# out from the devices, dnwell edge 0.3 um beyond the centre
set ring_center 287
set ring_outer  454
set dnwell_edge 347

# ------------------------------------------------------------------ rows

# Each channel has a row above it, whose straps are metal4 down to the
# tracks, and a row below it, whose straps are metal2 up. The two layers
# never meet, so straps from both rows may share a column.
proc half {which pattern} {
    set names [matching $pattern]
    set middle [expr {([llength $names] + 1) / 2}]
    if {$which eq "first"} {return [lrange $names 0 [expr {$middle - 1}]]}
    return [lrange $names $middle end]
}

proc rows {} {
    return [list \
        0 above [list \
            xs.xbias_pm_a xs.xbias_pm_b xs.xstack_n xs.xrep_link_p xs.xrep_out_p \
            xs.xlink_rsrc xs.xcas_x_src xs.xcas_p_dio xs.xlink_src xs.xlink_p \
            xs.xtail_y_a xs.xtail_x_a xs.xtail_y_c xs.xtail_x_c \
            xs.xin_y xs.xin_yr xs.xin_x xs.xin_xr xs.xin_xr xs.xin_x xs.xin_yr xs.xin_y \
            xs.xtail_x_d xs.xtail_y_d xs.xtail_x_b xs.xtail_y_b \
            xs.xpark_src_a xs.xpark_src_b xs.xbuf_src_a xs.xbuf_src_b \
            xs.xcomp_c] \
        0 below [concat \
            xs.xbias_in_a xs.xbias_in_b xs.xbias_nm_a xs.xbias_nm_b \
            xs.xload_in_deg \
            xs.xload_in_0 xs.xload_out_0 xs.xload_out_1 xs.xload_in_1 \
            xs.xload_in_2 xs.xload_out_2 xs.xload_out_3 xs.xload_in_3 \
            xs.xload_in_4 xs.xload_out_4 xs.xload_out_5 xs.xload_in_5 \
            xs.xload_in_6 xs.xload_out_6 xs.xload_out_7 xs.xload_in_7 \
            xs.xload_out_deg \
            xs.xlink_snk_0 xs.xlink_ref_0 xs.xlink_ref_1 xs.xlink_snk_1 \
            xs.xlink_rtop xs.xrep_link_n xs.xrep_out_n xs.xstack_p \
            xs.xcas_x_dio xs.xcas_p_snk xs.xlink_n \
            xs.xcomp_r] \
        1 above [concat \
            xs.xout_p_0 xs.xz_p_0 xs.xz_p_1 xs.xout_p_1 \
            xs.xout_p_2 xs.xz_p_2 xs.xz_p_3 xs.xout_p_3 \
            xs.xout_p_cas xs.xz_p_cas xs.xout_n_byp xs.xz_n_byp \
            [half first {xs.xbuf_snk_[0-9]*}]] \
        1 below [concat \
            xs.xout_n_deg \
            xs.xout_n_0 xs.xz_n_0 xs.xz_n_1 xs.xout_n_1 \
            xs.xout_n_2 xs.xz_n_2 xs.xz_n_3 xs.xout_n_3 \
            xs.xz_n_deg xs.xout_n_cas xs.xz_n_cas \
            [half second {xs.xbuf_snk_[0-9]*}] xs.xbuf_snk_deg] \
        2 above [list \
            xs.xbuf_cas \
            [list dnwell xs.xbuf xs.xpark_rep] \
            xs.xbuf_dio_a xs.xbuf_dio_b xs.xbuf_dio_deg xs.xbuf_filt \
            xs.xbuf_cap_0 xs.xbuf_cap_0 xs.xbuf_cap_0 \
            xs.xbuf_cap_1 xs.xbuf_cap_1 xs.xbuf_cap_1] \
        2 below [list \
            [list dnwell \
                xr1a.xm1 xr1b.xm1 xr1c.xm1 xr1d.xm1 \
                xr1d.xm2 xr1c.xm2 xr1b.xm2 xr1a.xm2] \
            xs.xrep_deg_0 xs.xrep_deg_1 xs.xlink_ref_r0 xs.xlink_ref_r1 \
            xs.xlink_snk_r0 xs.xlink_snk_r1 xs.xcas_x_deg]]
}

# ------------------------------------------------------------------ netlist

proc read_spice {files} {
    set subckts [dict create]
    foreach file $files {
        set handle [open $file]
        set lines {}
        foreach raw [split [read $handle] \n] {
            set line [string trim $raw]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set current [string tolower [lindex $words 1]]
                dict set subckts $current ports [lrange $words 2 end]
                dict set subckts $current elements {}
            } elseif {$first eq ".ends"} {
                set current ""
            } elseif {[string index $first 0] ne "." && [info exists current] && $current ne ""} {
                set elements [dict get $subckts $current elements]
                dict set subckts $current elements [lappend elements $words]
            }
        }
    }
    return $subckts
}

proc number {text} {
    return [expr {[string trimright [string tolower $text] u]}]
}

# instance paths joined with dots, nets inside a subcircuit prefixed alike
proc flatten {subckts name prefix netmap} {
    global devices
    foreach words [dict get $subckts $name elements] {
        set instance [lindex $words 0]
        set split [lsearch -glob [lrange $words 1 end] *=*]
        if {$split < 0} {set split [llength $words]} else {incr split}
        set model [string tolower [lindex $words [expr {$split - 1}]]]
        set nets {}
        foreach node [lrange $words 1 [expr {$split - 2}]] {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets $prefix$node
            }
        }
        if {[string tolower [string index $instance 0]] ne "x"} {
            puts stderr "warning: $prefix$instance is an ideal element and is not drawn"
        } elseif {[dict exists $subckts $model]} {
            set map [dict create]
            foreach port [dict get $subckts $model ports] net $nets {dict set map $port $net}
            flatten $subckts $model $prefix$instance. $map
        } else {
            set values [dict create w 0 l 0 nf 1]
            foreach pair [lrange $words $split end] {
                lassign [split [string tolower $pair] =] key value
                dict set values $key [number $value]
            }
            dict set devices $prefix$instance [dict merge $values [dict create model $model nets $nets]]
        }
    }
}

proc matching {pattern} {
    global devices
    set names [lsearch -all -inline -glob [dict keys $devices] $pattern]
    if {$names eq ""} {error "no device matches $pattern"}
    return $names
}

set subckts [read_spice $sources]
set devices [dict create]
set ports [dict get $subckts $top ports]
set identity [dict create]
foreach port $ports {dict set identity $port $port}
flatten $subckts $top "" $identity

# ------------------------------------------------------------------ parts

set items {}
set count [dict create]
foreach {channel side names} [rows] {
    set row {}
    foreach entry $names {
        if {[lindex $entry 0] eq "dnwell"} {
            set group {}
            foreach pattern [lrange $entry 1 end] {
                foreach name [matching $pattern] {
                    lappend group $name
                    dict incr count $name
                }
            }
            lappend row [list dnwell $group]
        } else {
            foreach name [matching $entry] {
                lappend row [list device $name]
                dict incr count $name
            }
        }
    }
    lappend items $channel $side $row
}
foreach name [dict keys $devices] {
    if {![dict exists $count $name]} {error "$name is in no row"}
}

proc generator {model w} {
    if {[string match *res_high_po* $model]} {
        return sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    }
    return sky130::sky130_fd_pr__$model
}

# one generated instance per part, oriented for its row
set part_index 0
proc make_part {name parts side} {
    global devices part_index part_device part_side part_kind res_segment
    set device [dict get $devices $name]
    set model [string map {sky130_fd_pr__ ""} [dict get $device model]]
    set w [dict get $device w]
    set l [dict get $device l]
    set nf [dict get $device nf]
    set instance p[incr part_index]
    if {[string match cap_mim* $model]} {
        set kind mim
        magic::gencell [generator $model $w] $instance w $w l $l
    } elseif {[string match res_* $model]} {
        set kind res
        set segments [expr {int(ceil(double($l) / $res_segment)) | 1}]
        while {$segments > 1 && fmod(2.0 * $l / $segments, 1) > 1e-6} {incr segments 2}
        magic::gencell [generator $model $w] $instance w $w nx $segments \
            l [format %.2f [expr {$l / $segments}]]
    } else {
        set kind mos
        set fingers [expr {$nf % $parts == 0 ? $nf / $parts : $nf}]
        set width [format %.3f [expr {$w / $parts / $fingers}]]
        magic::gencell [generator $model $w] $instance w $width l $l nf $fingers \
            guard 1 viagt 100
    }
    select cell $instance
    if {$kind eq "res"} {clockwise 90}
    if {$side eq "above"} {upsidedown}
    set part_device($instance) $name
    set part_side($instance) $side
    set part_kind($instance) $kind
    return $instance
}

proc size {instance} {
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc place {instance x y} {
    select cell $instance
    lassign [box values] x1 y1
    move e [expr {$x - $x1}]
    move n [expr {$y - $y1}]
}

# ------------------------------------------------------------------ placement

cellname create $top
load $top
cellname delete (UNNAMED)
units internal
box 0 0 0 0

set layout {}
foreach {channel side row} $items {
    set placed {}
    set height 0
    foreach item $row {
        lassign $item type names
        set group {}
        foreach name $names {
            lappend group [make_part $name [dict get $count $name] $side]
        }
        set group_height 0
        foreach instance $group {
            set group_height [expr {max($group_height, [lindex [size $instance] 1])}]
        }
        if {$type eq "dnwell"} {incr group_height [expr {2 * $ring_outer}]}
        set height [expr {max($height, $group_height)}]
        lappend placed [list $type $group]
    }
    dict set layout $channel $side [list $height $placed]
}

# terminal nets of every channel
proc channel_nets {channel} {
    global layout part_device devices
    set nets {}
    foreach side {above below} {
        if {![dict exists $layout $channel $side]} continue
        foreach item [lindex [dict get $layout $channel $side] 1] {
            foreach instance [lindex $item 1] {
                foreach net [dict get $devices $part_device($instance) nets] {
                    if {$net ni $nets} {lappend nets $net}
                }
                if {[lindex $item 0] eq "dnwell" && "VDD" ni $nets} {lappend nets VDD}
            }
        }
    }
    return [lsort $nets]
}

set y 0
set tracks [dict create]
set groups {}
foreach channel [lsort -integer [dict keys $layout]] {
    foreach side {above below} {
        if {![dict exists $layout $channel $side]} {
            if {$side eq "above"} {continue}
            set y [expr {$y - $row_clear}]
            continue
        }
        lassign [dict get $layout $channel $side] height placed
        if {$side eq "above"} {
            set edge [expr {$y - $height}]
        } else {
            set edge $y
        }
        set x 0
        foreach item $placed {
            lassign $item type group
            if {$type eq "dnwell"} {
                incr x [expr {$dnwell_gap - $device_gap}]
                set start $x
                incr x $ring_outer
                set inset $ring_outer
            } else {
                set inset 0
            }
            foreach instance $group {
                lassign [size $instance] width part_height
                if {$side eq "above"} {
                    place $instance $x [expr {$edge + $inset}]
                } else {
                    place $instance $x [expr {$edge - $inset - $part_height}]
                }
                incr x [expr {$width + $device_gap}]
            }
            if {$type eq "dnwell"} {
                set x [expr {$x - $device_gap + $ring_outer}]
                if {$side eq "above"} {
                    lappend groups [list $start $edge $x [expr {$edge + $height}] $side $channel]
                } else {
                    lappend groups [list $start [expr {$edge - $height}] $x $edge $side $channel]
                }
                incr x $dnwell_gap
            }
        }
        if {$side eq "above"} {
            set y [expr {$edge - $row_clear}]
            set nets [channel_nets $channel]
            set index 0
            foreach net $nets {
                dict set tracks $channel $net [expr {$y - ($index + 1) * $track_pitch + $track_pitch / 2}]
                incr index
            }
            set y [expr {$y - [llength $nets] * $track_pitch - $row_clear}]
        } else {
            set y [expr {$edge - $height - $group_gap}]
        }
    }
}

# ------------------------------------------------------------------ geometry

proc read_mag {file} {
    set handle [open $file]
    set shapes [dict create]
    set layer ""
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^use (\S+)\s+(\S+)} $line -> cell instance]} {
            dict set shapes use $instance cell $cell
        } elseif {[regexp {^transform (.*)} $line -> transform]} {
            dict set shapes use $instance transform $transform
        }
    }
    close $handle
    return $shapes
}

proc apply {transform x y} {
    lassign $transform a b c d e f
    return [list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
}

proc apply_box {transform box} {
    lassign $box x1 y1 x2 y2
    lassign [apply $transform $x1 $y1] u1 v1
    lassign [apply $transform $x2 $y2] u2 v2
    return [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
}

proc center {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Terminals in the device's own coordinates, as {net x y}, and the metal1
# that joins the gate fingers and carries the body tie out to its strap.
proc terminals {instance shapes offset} {
    global part_kind part_device devices
    set nets [dict get $devices $part_device($instance) nets]
    set found {}
    set metal {}
    switch $part_kind($instance) {
        mim {
            lappend found [list [lindex $nets 0] {*}[center [lindex [dict get $shapes mimcapcontact] 0]]]
            lappend found [list [lindex $nets 1] {*}[center [lindex [dict get $shapes via3] 0]]]
        }
        res {
            # segments in series: ends joined alternately at top and bottom
            set cuts [lsort -integer -index 0 [lsort -integer -index 1 [dict get $shapes viali]]]
            set ends [lmap {bottom top} $cuts {list $bottom $top}]
            for {set i 0} {$i < [llength $ends] - 1} {incr i} {
                set side [expr {1 - $i % 2}]
                lassign [lindex $ends $i $side] x1 y1
                lassign [lindex $ends [expr {$i + 1}] $side] -> -> x2 y2
                lappend metal [list [expr {$x1 - 6}] [expr {$y1 - 6}] [expr {$x2 + 6}] [expr {$y2 + 6}]]
            }
            lappend found [list [lindex $nets 1] {*}[center [lindex $ends 0 0]]]
            lappend found [list [lindex $nets 0] {*}[center [lindex $ends end 1]]]
        }
        mos {
            lassign $nets drain gate source body
            set cuts [dict get $shapes viali]
            set ring_bottom [tcl::mathfunc::max {*}[lmap cut $cuts {lindex $cut 1}]]
            set stripes {}
            set bars {}
            set ring {}
            foreach cut $cuts {
                lassign $cut x1 y1 x2 y2
                if {$y1 < 0 && $y2 > 0} {
                    lappend stripes [expr {($x1 + $x2) / 2}]
                } elseif {$y1 == $ring_bottom} {
                    lappend ring $cut
                } elseif {$y1 > 0} {
                    lappend bars $cut
                }
            }
            set stripes [lsort -integer $stripes]
            set index 0
            foreach x $stripes {
                lappend found [list [expr {$index % 2 ? $drain : $source}] $x 0]
                incr index
            }
            set left [expr {[lindex $stripes 0] - $offset}]
            set right [expr {[lindex $stripes end] + $offset}]
            lassign [lindex $bars 0] -> bar_y1 -> bar_y2
            set bar_right [tcl::mathfunc::max {*}[lmap bar $bars {lindex $bar 2}]]
            lappend metal [list [expr {$left - 32}] [expr {$bar_y1 - 6}] [expr {$bar_right + 12}] [expr {$bar_y2 + 6}]]
            lappend found [list $gate $left [expr {($bar_y1 + $bar_y2) / 2}]]
            lassign [lindex $ring 0] -> ring_y1 -> ring_y2
            set ring_left [tcl::mathfunc::min {*}[lmap cut $ring {lindex $cut 0}]]
            lappend metal [list [expr {$ring_left - 12}] [expr {$ring_y1 - 6}] [expr {$right + 32}] [expr {$ring_y2 + 6}]]
            lappend found [list $body $right [expr {($ring_y1 + $ring_y2) / 2}]]
        }
    }
    return [list $found $metal]
}

# ------------------------------------------------------------------ drawing

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A strap runs from a terminal to its track. Below a channel it is metal2 on
# a via1; above it is metal4 on a stacked via from metal1.
proc strap {side x y track_y {from metal1}} {
    set sign [expr {$track_y > $y ? 1 : -1}]
    if {$side eq "below"} {
        square metal1 $x $y 32
        square via1 $x $y 26
        paint_box metal2 [expr {$x - 28}] [expr {min($y - 32 * $sign, $track_y + 38 * $sign)}] \
            [expr {$x + 28}] [expr {max($y - 32 * $sign, $track_y + 38 * $sign)}]
        square via2 $x $track_y 28
    } else {
        if {$from eq "metal1"} {
            square metal1 $x $y 32
            square via1 $x $y 26
            square metal2 $x $y 38
            square via2 $x $y 28
            paint_box metal3 [expr {$x - 40}] [expr {$y - 62}] [expr {$x + 40}] [expr {$y + 62}]
            square via3 $x $y 32
        }
        paint_box metal4 [expr {$x - 36}] [expr {min($y - 38 * $sign, $track_y + 38 * $sign)}] \
            [expr {$x + 36}] [expr {max($y - 38 * $sign, $track_y + 38 * $sign)}]
        square via3 $x $track_y 32
    }
}

cd $out
writeall force
set drawn [read_mag $top.mag]

set reach [dict create]
proc reach {channel net x} {
    global reach
    if {![dict exists $reach $channel $net]} {
        dict set reach $channel $net [list $x $x]
    } else {
        lassign [dict get $reach $channel $net] low high
        dict set reach $channel $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

# device straps
foreach channel [dict keys $layout] {
    foreach side {above below} {
        if {![dict exists $layout $channel $side]} continue
        foreach item [lindex [dict get $layout $channel $side] 1] {
            foreach instance [lindex $item 1] {
                set use [dict get $drawn use $instance]
                set transform [dict get $use transform]
                set shapes [read_mag [dict get $use cell].mag]
                lassign [terminals $instance $shapes [dict get $strap_offset $side]] found metal
                foreach shape $metal {
                    paint_box metal1 {*}[apply_box $transform $shape]
                }
                set from [expr {$part_kind($instance) eq "mim" ? "metal4" : "metal1"}]
                foreach terminal $found {
                    lassign $terminal net x y
                    lassign [apply $transform $x $y] x y
                    strap $side $x $y [dict get $tracks $channel $net] $from
                    reach $channel $net $x
                }
            }
        }
    }
}

# dnwell groups with their ntap rings at VDD
# The kit's guard ring fills its inside with sub_type and leaves a FIXED_BBOX
# on the cell, so sub_type is dnwell here and the property is removed.
set ring_rules [dict merge $sky130::ruleset [dict create \
    plus_diff_type nsd plus_contact_type nsc sub_type dnwell \
    guard_sub_type nwell guard_sub_surround 0.75 full_metal 1]]
foreach group $groups {
    lassign $group x1 y1 x2 y2 side channel
    set width [expr {$x2 - $x1 - 2 * ($ring_outer - $ring_center)}]
    set height [expr {$y2 - $y1 - 2 * ($ring_outer - $ring_center)}]
    lassign [center $group] cx cy
    box values $cx $cy $cx $cy
    if {$side eq "above"} {
        sky130::guard_ring [expr {$width * 0.005}] [expr {$height * 0.005}] [dict merge $ring_rules {viagb 100}]
        set tie_y [expr {$y1 + $ring_outer - $ring_center}]
    } else {
        sky130::guard_ring [expr {$width * 0.005}] [expr {$height * 0.005}] [dict merge $ring_rules {viagt 100}]
        set tie_y [expr {$y2 - $ring_outer + $ring_center}]
    }
    property FIXED_BBOX {}
    set edge [expr {$ring_outer - $dnwell_edge}]
    paint_box dnwell [expr {$x1 + $edge}] [expr {$y1 + $edge}] [expr {$x2 - $edge}] [expr {$y2 - $edge}]
    set tie_x [expr {$x1 + $ring_outer - 140}]
    strap $side $tie_x $tie_y [dict get $tracks $channel VDD]
    reach $channel VDD $tie_x
}

# risers at the left join the tracks of a net in several channels
set risers [dict create]
foreach channel [dict keys $tracks] {
    foreach net [dict keys [dict get $tracks $channel]] {
        dict lappend risers $net $channel
    }
}
set column -400
dict for {net channels} $risers {
    if {[llength $channels] < 2} continue
    set ys [lmap channel $channels {dict get $tracks $channel $net}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    paint_box metal4 [expr {$column - 36}] [expr {$low - 38}] [expr {$column + 36}] [expr {$high + 38}]
    foreach channel $channels y $ys {
        square via3 $column $y 32
        reach $channel $net $column
    }
    incr column -$riser_pitch
}

# tracks
dict for {channel nets} $tracks {
    dict for {net y} $nets {
        lassign [dict get $reach $channel $net] low high
        paint_box metal3 [expr {$low - 60}] [expr {$y - $track_half}] [expr {$high + 60}] [expr {$y + $track_half}]
    }
}

# ------------------------------------------------------------------ ports

set index 0
foreach port $ports {
    incr index
    foreach channel [lsort -integer [dict keys $tracks]] {
        if {[dict exists $tracks $channel $port]} break
    }
    set y [dict get $tracks $channel $port]
    set x [expr {[lindex [dict get $reach $channel $port] 1] + 46}]
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $port c metal3
    port make $index
}

# ------------------------------------------------------------------ output

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "%s: %.1f x %.1f um, %d devices in %d parts" $top \
    [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] [dict size $devices] $part_index]
save $top
gds write $top.gds
quit -noprompt
