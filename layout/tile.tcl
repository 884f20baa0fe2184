# alnflash comparator tile

# tap switch sizes, as in the tap_switch schematic (w is the total over all fingers)
set switch_w 24
set switch_l 0.13
set switch_ng 4

# input pair of the comparator, drawn as two halves each with a dummy at either end
set pair_w 1.4
set pair_l 0.5

# ladder unit and decoupling capacitor
set unit_w 10
set unit_l 0.92
set decap_side 36.5

# routing grid
set track_pitch 0.5
set lane_pitch 0.9
set jumper_pitch 0.8
set core_jumper 1.3
set device_gap 0.5
set narrow_finger 0.58

# The NMOS row starts 2.3 um into the comparator, so that the PMOS row, which gained two
# devices left of the centre where the NMOS row gained one, still starts inside it.
set nmos_start 2.3

# comparator devices: name, model, w, l, drain, gate, source, gate side
# The StrongARM devices turn their sources and drains to the middle channel and the latch
# turns its gates there, so that xp, xn and tail never leave that channel. The core is
# mirrored about the gap between m5 and m6, and between m7 and m8 above it, with the
# input pair around m5 and m6 so that the cross-coupled gates meet at the centre. m5 to m8
# turn their output contacts away from the centre, so that outp and outn meet only in the
# short pieces to the cross-coupled gates. The inverter on each decision and its output
# driver stand beside that decision's own devices, so that decide_p stays left of the
# core and decide_n right of it.
set comparator_nmos [list \
    m26 nmos 0.4 0.13 decide_pb decide_p vss top \
    m17 nmos 0.3 0.13 qb decide_p vss top \
    m13 nmos 0.15 0.13 decide_p outp vss top \
    dummy0 nmos $pair_w/2 $pair_l vss vss vss bottom \
    m3a nmos $pair_w/2 $pair_l tail inp xp bottom \
    m4a nmos $pair_w/2 $pair_l xn inn tail bottom \
    m5 nmos 1 0.3 outp outn xp bottom \
    m6 nmos 1 0.3 xn outp outn bottom \
    m4b nmos $pair_w/2 $pair_l tail inn xn bottom \
    m3b nmos $pair_w/2 $pair_l xp inp tail bottom \
    dummy1 nmos $pair_w/2 $pair_l vss vss vss bottom \
    m15 nmos 0.15 0.13 vss outn decide_n top \
    m18 nmos 1.2 0.13 q decide_n vss top \
    m28 nmos 0.3 0.13 decide_nb decide_n vss top \
    m2 nmos 0.4 0.13 tail en mid bottom \
    m1 nmos 0.4 0.13 mid clk vss bottom \
    m20 nmos 0.15 0.26 q qb vss top \
    m22 nmos 0.15 0.26 qb q vss top \
    m24 nmos 0.15 0.13 clear en vss top \
    m25 nmos 0.4 0.13 q clear vss top]
set comparator_pmos [list \
    m30 pmos 1 0.13 q_driver decide_pb vdd bottom \
    m27 pmos 0.2 0.13 decide_pb decide_p vdd bottom \
    m14 pmos 0.85 0.13 decide_p outp en bottom \
    m9 pmos 0.3 0.13 outp clk vdd top \
    m11 pmos 0.3 0.13 vdd clk xp top \
    m7 pmos 0.4 0.2 outp outn vdd top \
    m8 pmos 0.4 0.2 vdd outp outn top \
    m12 pmos 0.3 0.13 xn clk vdd top \
    m10 pmos 0.3 0.13 vdd clk outn top \
    m16 pmos 0.85 0.13 en outn decide_n bottom \
    m29 pmos 0.2 0.13 decide_nb decide_n vdd bottom \
    m31 pmos 0.8 0.13 qb decide_nb vdd bottom \
    m23 pmos 0.3 0.13 clear en clk bottom \
    m19 pmos 0.2 0.13 q qb vdd bottom \
    m21 pmos 0.2 0.13 qb q vdd bottom]

# devices left of the centre line
set core_left {m26 m17 m13 dummy0 m3a m4a m5}
set core_left_pmos {m30 m27 m14 m9 m11 m7}

# comparator track slots, bottom up, in the channel below the NMOS row, between the rows and
# above the PMOS row
# A supply name is a track through the whole array. A slot marked * takes latch nets, which
# may also share a slot of the core where their spans do not meet, and a slot marked - stays
# empty. outp and outn share one middle slot, left and right of the centre, and cross in
# the outer channels, outn nearer the NMOS row below it and outp nearer the PMOS row above
# it, so that both carry the same wire. Empty and free slots keep the inner nets apart
# over the core, and supply tracks keep the clock and the bus off the outputs. The clock
# keeps an empty slot either side, which halves its wire and so the clock tree's load. The
# stub of m11 (xp) stands over that of m4a (xn), so xp must lie two slots above xn.
set comparator_slots {
    lower {* * vss - clk - vss inn inp vss - outp en outn}
    middle {tail vss - xn * xp * {outp outn} * vdd}
    upper {outp - outn - vdd - clk - vdd * *}
}
set shared_nets {vss vdd clk inp inn}
set mirrored {xp xn outp outn}

# latch PMOS devices drawn straight above the NMOS device on the same gate net, so that
# their gate stubs meet
set latch_stacks {m19 m20 m21 m22 m23 m24}

# jumper of each latch net, next to one of its devices or midway between two
# The drain of m30 is q, taken by its own jumper straight up to the decision line, which
# passes over it on its way to the left edge, so that q needs no track across the core.
# Each decision and its inverse take jumpers more than 2 um apart, because they swing
# against each other.
set latch_jumpers {decide_p {m17 m13} decide_n {m18 m15} qb m20 q m22 en m2 clear m25 decide_pb m30 decide_nb m31 q_driver m30}

# tap switch devices
set switch_nmos [list \
    mnq0 nmos $switch_w $switch_l t1 q0 tile \
    mnq1 nmos $switch_w $switch_l t2 q1 tile \
    mnq2 nmos $switch_w $switch_l t3 q2 tile \
    mnq3 nmos $switch_w $switch_l top q3 tile \
    mns nmos $switch_w $switch_l tile s dac]
set switch_pmos [list \
    mpq0 pmos $switch_w $switch_l t1 qb0 tile \
    mpq1 pmos $switch_w $switch_l t2 qb1 tile \
    mpq2 pmos $switch_w $switch_l t3 qb2 tile \
    mpq3 pmos $switch_w $switch_l top qb3 tile \
    mps pmos $switch_w $switch_l tile sb dac]
set switch_tracks {
    nsd {vss t1 t2 t3 top tile dac}
    ng {q0 q1 q2 q3 s}
    pg {qb0 qb1 qb2 qb3 sb}
    psd {t1 t2 t3 top tile dac vdd}
}

# lines along the side, bottom up
# The decision lines keep an empty track either side, because each runs beside its
# neighbour for most of the tile, and its own wire sets how fast q rises and falls.
set corridor {d2 - - d1 - - d0 - - en2 en1 en0 sb s vssa top vdda}

# helpers
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

proc m2_stub {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect m2 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
}

proc m4_line {x y1 y2 {width 0.3}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    set half [expr {$width / 2.0}]
    rect m4 [expr {$x - $half}] [expr {$y1 - 0.15}] [expr {$x + $half}] [expr {$y2 + 0.15}]
}

proc via {layer x y {lower ""} {upper ""}} {
    if {$lower ne ""} {rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}
    if {$upper ne ""} {rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} {set diff psubdiff; set cont psubdiffcont} else {set diff nsubdiff; set cont nsubdiffcont}
    rect $diff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Generate one device of each size in a scratch cell and read back its terminals, because
# the generator's contact positions depend on w, l and the dogbone of narrow devices.
set device_defs {}
set probe_count 0
proc device_def {model w l nf gate} {
    global device_defs probe_count narrow_finger
    set key [list $model $w $l $nf $gate]
    if {[dict exists $device_defs $key]} {return [dict get $device_defs $key]}
    load scratch
    box values 0 0 0 0
    if {$gate eq "top"} {set top 1; set bottom 0} else {set top 0; set bottom 1}
    set finger [expr {$w / $nf}]
    set vias [expr {$finger < $narrow_finger ? 0 : 100}]
    incr probe_count
    magic::gencell sg13g2::sg13_lv_$model probe$probe_count w $finger l $l nf $nf topc $top botc $bottom \
        viasrc $vias viadrn $vias viagate $vias
    select cell probe$probe_count
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    load $def
    box values 0 0 0 0
    select top cell
    set bbox [box values]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$nf == 1} {set name [expr {$i == 0 ? "D" : "S"}]} else {set name [expr {$i % 2 ? "S$i" : "D$i"}]}
        box values -99 -99 -99 -99
        catch {findlabel $name}
        lappend columns [lrange [box values] 0 1]
    }
    # The last drain of an even finger count carries no label: mirror the first.
    for {set i 0} {$i <= $nf} {incr i} {
        if {[lindex $columns $i 0] == -99} {
            set first [lindex $columns 0]
            lset columns $i [list [expr {-[lindex $first 0]}] [lindex $first 1]]
        }
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        box values -99 -99 -99 -99
        catch {findlabel [expr {$nf == 1 ? "G" : "G$i"}]}
        lappend gates [lrange [box values] 0 1]
    }
    load tile
    set result [list $def $bbox $columns $gates [expr {$vias == 0}]]
    dict set device_defs $key $result
    return $result
}

# The generator's vias on a finger narrower than 0.58 um break the Metal1 and Via1 spacing
# rules, so such devices are drawn without them and each contact gets a Metal1 tab out of
# the device with its own via.
proc own_via {terminal y_via} {
    lassign $terminal net x y side
    set y1 [expr {min($y, $y_via - 0.15)}]
    set y2 [expr {max($y, $y_via + 0.15)}]
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via1 [expr {$x - 0.1}] [expr {$y_via - 0.1}] [expr {$x + 0.1}] [expr {$y_via + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y_via - 0.15}] [expr {$x + 0.1}] [expr {$y_via + 0.15}]
    return [lreplace $terminal 2 2 $y_via]
}


# Place a row of devices from x, with their channel centres on y. Returns the terminal
# list {net x y side direction} and the row's right end. With gate "each" the gate side
# is the device's last field.
set device_x {}
proc device_row {devices nf gate x y} {
    global device_gap device_x
    set terminals {}
    set fields [expr {$gate eq "each" ? 8 : 7}]
    for {set first 0} {$first < [llength $devices]} {incr first $fields} {
        lassign [lrange $devices $first [expr {$first + $fields - 1}]] name model w l drain gate_net source side
        if {$gate ne "each"} {set side $gate}
        set w [expr $w]
        lassign [device_def $model $w $l $nf $side] def bbox columns gates own_vias
        set origin [expr {$x - [lindex $bbox 0]}]
        getcell $def child 0 0 parent [on_grid $origin] [on_grid $y]
        dict set device_x $name $origin
        set below [expr {$y + [lindex $bbox 1] - 0.1}]
        set above [expr {$y + [lindex $bbox 3] + 0.1}]
        if {$side eq "top"} {
            set gate_via $above; set diffusion_via $below; set gate_way up; set diffusion_way down
        } else {
            set gate_via $below; set diffusion_via $above; set gate_way down; set diffusion_way up
        }
        set i 0
        foreach column $columns {
            set net [expr {$i % 2 ? $source : $drain}]
            set terminal [list $net [expr {$origin + [lindex $column 0]}] [expr {$y + [lindex $column 1]}] diffusion $diffusion_way]
            if {$own_vias} {set terminal [own_via $terminal $diffusion_via]}
            lappend terminals $terminal
            incr i
        }
        # bar over the gate contacts of a multi-finger device, whose pads are closer than M1.b
        if {[llength $gates] > 1} {
            set pad_y [expr {$y + [lindex $gates 0 1]}]
            rect m1 [expr {$origin + [lindex $gates 0 0] - 0.215}] [expr {$pad_y - 0.105}] \
                [expr {$origin + [lindex $gates end 0] + 0.215}] [expr {$pad_y + 0.105}]
        }
        foreach pad $gates {
            set terminal [list $gate_net [expr {$origin + [lindex $pad 0]}] [expr {$y + [lindex $pad 1]}] gate $gate_way]
            if {$own_vias} {set terminal [own_via $terminal $gate_via]}
            lappend terminals $terminal
        }
        set x [expr {$origin + [lindex $bbox 2] + $device_gap}]
    }
    return [list $terminals $x]
}

proc row_extent {devices nf gate} {
    set low 0
    set high 0
    set length 0
    global device_gap
    set fields [expr {$gate eq "each" ? 8 : 7}]
    for {set first 0} {$first < [llength $devices]} {incr first $fields} {
        lassign [lrange $devices $first [expr {$first + $fields - 1}]] name model w l drain gate_net source side
        if {$gate ne "each"} {set side $gate}
        set w [expr $w]
        lassign [device_def $model $w $l $nf $side] def bbox
        set low [expr {min($low, [lindex $bbox 1])}]
        set high [expr {max($high, [lindex $bbox 3])}]
        set length [expr {$length + [lindex $bbox 2] - [lindex $bbox 0] + $device_gap}]
    }
    return [list $low $high $length]
}

# length of the first devices of a row, named in order, with their gaps
proc lead_length {devices names} {
    set lead {}
    foreach {name model w l drain gate_net source side} $devices {
        if {$name ni $names} break
        lappend lead $name $model $w $l $drain $gate_net $source $side
    }
    return [lindex [row_extent $lead 1 each] 2]
}
# Track heights of one block of NMOS and PMOS rows, bottom up from y.
proc block_plan {tracks nmos pmos nf y} {
    global track_pitch
    lassign [row_extent $nmos $nf top] nlow nhigh nlength
    lassign [row_extent $pmos $nf bottom] plow phigh plength
    set plan [dict create ptap [expr {$y + 0.3}]]
    set y [expr {$y + 1.1}]
    foreach channel {nsd ng pg psd} {
        if {$channel eq "ng"} {
            dict set plan nrow [expr {$y + 0.6 - $nlow}]
            set y [expr {$y + 0.6 - $nlow + $nhigh + 0.6}]
        }
        if {$channel eq "psd"} {
            dict set plan prow [expr {$y + 0.6 - $plow}]
            dict set plan nwell [expr {$y + 0.2}]
            set y [expr {$y + 0.6 - $plow + $phigh + 0.6}]
        }
        foreach net [dict get $tracks $channel] {
            dict set plan $channel $net $y
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y + $track_pitch}]
    }
    dict set plan ntap [expr {$y + 0.2}]
    dict set plan top [expr {$y + 0.6}]
    dict set plan length [expr {max($nlength, $plength)}]
    return $plan
}

# Stub every terminal to its net's track: diffusions of the NMOS row down, its gates up,
# PMOS gates down and PMOS diffusions up.
proc stub_terminals {plan terminals nmos} {
    set used {}
    foreach terminal $terminals {
        lassign $terminal net x y side
        if {$nmos} {
            set channel [expr {$side eq "gate" ? "ng" : "nsd"}]
        } else {
            set channel [expr {$side eq "gate" ? "pg" : "psd"}]
        }
        if {![dict exists $plan $channel $net]} {error "no track for $net in $channel"}
        set track_y [dict get $plan $channel $net]
        m2_stub $x $y $track_y
        via via2 $x $track_y m2
        lappend used [list $channel $net $x]
    }
    return $used
}

proc channel_ys {plan net} {
    set ys {}
    foreach channel {nsd ng pg psd} {
        if {[dict exists $plan $channel $net]} {lappend ys [dict get $plan $channel $net]}
    }
    return $ys
}

# Join every track of a net with an M4 line at x.
proc jumper {plan net x {extra {}}} {
    set ys [concat [channel_ys $plan $net] $extra]
    set ys [lsort -real $ys]
    m4_line $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {via via3 $x $y}
}

proc taps {plan x1 x2 well_x1 well_x2 ties} {
    tap_strip p $x1 $x2 [dict get $plan ptap]
    tap_strip n $x1 $x2 [dict get $plan ntap]
    set vss_y [dict get $plan nsd vss]
    set vdd_y [dict get $plan psd vdd]
    foreach x $ties {
        via via1 $x [dict get $plan ptap] m1 m2
        m2_stub $x [dict get $plan ptap] $vss_y
        via via2 $x $vss_y m2
        via via1 $x [dict get $plan ntap] m1 m2
        m2_stub $x [dict get $plan ntap] $vdd_y
        via via2 $x $vdd_y m2
    }
    rect nwell $well_x1 [dict get $plan nwell] $well_x2 [expr {[dict get $plan ntap] + 0.6}]
}

# Heights of the comparator's slots and rows, bottom up from y. The gaps between rows and
# channels are the smallest that keep the Metal2 area and spacing rules, because every
# jumper and most stubs cross them.
proc comparator_plan {slots nmos pmos y} {
    global track_pitch
    lassign [row_extent $nmos 1 each] nlow nhigh
    lassign [row_extent $pmos 1 each] plow phigh
    set plan [dict create ptap [expr {$y + 0.3}]]
    set y [expr {$y + 1.1}]
    foreach channel {lower middle upper} {
        if {$channel eq "middle"} {
            dict set plan nrow [expr {$y - 0.2 - $nlow}]
            set y [expr {$y - 0.2 - $nlow + $nhigh}]
        }
        if {$channel eq "upper"} {
            dict set plan prow [expr {$y - 0.3 - $plow}]
            dict set plan nwell [expr {$y - 0.3}]
            set y [expr {$y - 0.3 - $plow + $phigh + 0.1}]
        }
        set ys {}
        foreach slot [dict get $slots $channel] {
            lappend ys $y
            set y [expr {$y + $track_pitch}]
        }
        dict set plan $channel $ys
    }
    dict set plan ntap [expr {$y + 0.2}]
    dict set plan top [expr {$y + 0.6}]
    return $plan
}

# index of the slot that names a net, or -1
proc named_slot {names net} {
    set i 0
    foreach entry $names {
        if {$net in $entry} {return $i}
        incr i
    }
    return -1
}

# y of the slot of a supply net in a channel nearest to y
proc supply_slot {plan slots channel net y} {
    set best ""
    foreach name [dict get $slots $channel] slot_y [dict get $plan $channel] {
        if {$name eq $net && ($best eq "" || abs($slot_y - $y) < abs($best - $y))} {set best $slot_y}
    }
    if {$best eq ""} {error "no $net track in the $channel channel"}
    return $best
}

# Metal2 of a stub {net x y track_y}: the line and a pad at either end
proc stub_shapes {stub} {
    lassign $stub net x y track_y
    set y1 [expr {min($y, $track_y)}]
    set y2 [expr {max($y, $track_y)}]
    return [list [list [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]] \
        [list [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]] \
        [list [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]]]
}

# A stub of the first list that comes within Metal2 spacing of a stub of another net in
# the second, with that stub. Pads that meet corner to corner are measured across the
# diagonal, as the kit's deck measures them.
proc stub_clashes {stubs others} {
    foreach a $stubs {
        foreach b $others {
            if {[lindex $a 0] eq [lindex $b 0] || abs([lindex $a 1] - [lindex $b 1]) > 1.0} continue
            foreach r [stub_shapes $a] {
                foreach q [stub_shapes $b] {
                    set x_gap [expr {max([lindex $r 0] - [lindex $q 2], [lindex $q 0] - [lindex $r 2])}]
                    set y_gap [expr {max([lindex $r 1] - [lindex $q 3], [lindex $q 1] - [lindex $r 3])}]
                    if {hypot(max($x_gap, 0), max($y_gap, 0)) < 0.205} {return [list $a $b]}
                }
            }
        }
    }
    return ""
}

# Draw comparator k from x0: rows, stubs, slot tracks and jumpers.
proc draw_comparator {x0 k} {
    global comparator_nmos comparator_pmos comparator_slots comparator_plan shared_nets mirrored
    global latch_jumpers latch_stacks jumper_pitch core_jumper device_x core_centre nmos_start pmos_start comparator_width corridor_y
    set plan $comparator_plan
    set slots $comparator_slots
    set centre [expr {$x0 + $core_centre}]

    # place the rows, each latch PMOS straight above its NMOS partner
    lassign [device_row $comparator_nmos 1 each [expr {$x0 + $nmos_start}] [dict get $plan nrow]] nterminals
    set row {}
    set stacked {}
    foreach {name model w l drain gate_net source side} $comparator_pmos {
        if {[dict exists $latch_stacks $name]} {
            lappend stacked [list $name $model $w $l $drain $gate_net $source $side]
        } else {
            lappend row $name $model $w $l $drain $gate_net $source $side
        }
    }
    lassign [device_row $row 1 each [expr {$x0 + $pmos_start}] [dict get $plan prow]] pterminals
    foreach device $stacked {
        lassign $device name model w l
        set left [lindex [device_def $model [expr $w] $l 1 [lindex $device end]] 1 0]
        set x [expr {[dict get $device_x [dict get $latch_stacks $name]] + $left}]
        lappend pterminals {*}[lindex [device_row $device 1 each $x [dict get $plan prow]] 0]
    }

    # sort the terminals into channels
    set stubs {}
    foreach terminal $nterminals {
        lassign $terminal net x y side way
        lappend stubs [list [expr {$way eq "up" ? "middle" : "lower"}] $net $x $y]
    }
    foreach terminal $pterminals {
        lassign $terminal net x y side way
        lappend stubs [list [expr {$way eq "up" ? "upper" : "middle"}] $net $x $y]
    }

    # Put each output's jumper on its own side of the centre, over its own contacts in m5 and
    # m7 or m6 and m8, and each latch jumper by its devices.
    set jumper_x [dict create outp [on_grid [expr {$centre - $core_jumper}]] outn [on_grid [expr {$centre + $core_jumper}]]]
    set anchors {}
    foreach {net devices} $latch_jumpers {
        set sum 0.0
        foreach device $devices {set sum [expr {$sum + [dict get $device_x $device]}]}
        lappend anchors [list $net [expr {$sum / [llength $devices]}]]
    }
    set x [expr {$centre - $core_jumper}]
    foreach item [lsort -real -decreasing -index 1 $anchors] {
        lassign $item net anchor
        if {$anchor > $centre} continue
        set x [expr {min($anchor, $x - $jumper_pitch)}]
        dict set jumper_x $net [on_grid $x]
    }
    if {$x < $x0 + 0.8} {error "comparator jumpers overrun the comparator at $x"}
    set x [expr {$centre + $core_jumper}]
    foreach item [lsort -real -index 1 $anchors] {
        lassign $item net anchor
        if {$anchor < $centre} continue
        set x [expr {max($anchor, $x + $jumper_pitch)}]
        dict set jumper_x $net [on_grid $x]
    }
    if {$x > $x0 + $comparator_width - 0.6} {error "comparator jumpers overrun the comparator at $x"}

    # span of each local net in each channel, its jumper included
    set spans {}
    foreach stub $stubs {
        lassign $stub channel net x
        if {$net ni $shared_nets} {dict lappend spans [list $channel $net] $x}
    }
    foreach key [dict keys $spans] {
        set xs [dict get $spans $key]
        if {[dict exists $jumper_x [lindex $key 1]]} {lappend xs [dict get $jumper_x [lindex $key 1]]}
        dict set spans $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    # Give both halves of a pair the union of its span and the other's mirrored one, so that
    # they carry the same wire.
    foreach {a b} $mirrored {
        foreach channel {lower middle upper} {
            if {![dict exists $spans [list $channel $a]] || ![dict exists $spans [list $channel $b]]} continue
            lassign [dict get $spans [list $channel $a]] a1 a2
            lassign [dict get $spans [list $channel $b]] b1 b2
            set x1 [expr {min($a1, 2 * $centre - $b2)}]
            set x2 [expr {max($a2, 2 * $centre - $b1)}]
            dict set spans [list $channel $a] [list $x1 $x2]
            dict set spans [list $channel $b] [list [expr {2 * $centre - $x2}] [expr {2 * $centre - $x1}]]
        }
    }

    # Take the named slots first, then put each latch net in the slot nearest its row that is
    # free over its span and keeps its stubs clear of the stubs already placed.
    set placed {}
    foreach stub $stubs {
        lassign $stub channel net x y
        if {$net in $shared_nets} {lappend placed [list $net $x $y [supply_slot $plan $slots $channel $net $y]]}
    }
    set slot_of {}
    set taken {}
    foreach pass {named free} {
        foreach key [lsort [dict keys $spans]] {
            lassign $key channel net
            set names [dict get $slots $channel]
            if {$pass eq "named" && [named_slot $names $net] < 0} continue
            if {$pass eq "free" && [named_slot $names $net] >= 0} continue
            lassign [dict get $spans $key] x1 x2
            set candidates [expr {$pass eq "named" ? [named_slot $names $net] : [lsearch -all -not -regexp $names "^([join [concat $shared_nets -] |])\$"]}]
            if {$channel eq "lower"} {set candidates [lreverse $candidates]}
            set found ""
            foreach index $candidates {
                set track_y [lindex [dict get $plan $channel] $index]
                set clear 1
                foreach span [expr {[dict exists $taken [list $channel $index]] ? [dict get $taken [list $channel $index]] : {}}] {
                    if {$x1 < [lindex $span 1] + 1.0 && $x2 > [lindex $span 0] - 1.0} {set clear 0}
                }
                set own {}
                foreach stub $stubs {
                    if {[lrange $stub 0 1] eq $key} {lappend own [list $net [lindex $stub 2] [lindex $stub 3] $track_y]}
                }
                if {$pass eq "free" && [stub_clashes $own $placed] ne ""} {set clear 0}
                if {$clear} {set found $index; break}
            }
            if {$found eq ""} {error "no free slot for $net in the $channel channel"}
            dict set slot_of $key $found
            dict lappend taken [list $channel $found] [list $x1 $x2]
            lappend placed {*}$own
        }
    }
    set clash [stub_clashes $placed $placed]
    if {$clash ne ""} {error "stubs too close: $clash"}

    # Draw the stubs. Stubs of one net that meet a track less than 0.6 um apart share one via
    # and a Metal2 bar, because two vias there would break V2.b.
    set last {}
    foreach item [lsort -real -index 1 $placed] {
        lassign $item net x y track_y
        m2_stub $x $y $track_y
        set key [list $net $track_y]
        if {[dict exists $last $key] && $x - [dict get $last $key] < 0.6} {
            rect m2 [expr {[dict get $last $key] - 0.15}] [expr {$track_y - 0.15}] [expr {$x + 0.15}] [expr {$track_y + 0.15}]
            continue
        }
        via via2 $x $track_y m2
        dict set last $key $x
    }

    # local tracks
    dict for {key index} $slot_of {
        lassign [dict get $spans $key] x1 x2
        track [lindex [dict get $plan [lindex $key 0]] $index] [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]
    }

    # jumpers, the enable and the decision on to the side lines
    dict for {net x} $jumper_x {
        set ys {}
        foreach channel {lower middle upper} {
            if {[dict exists $slot_of [list $channel $net]]} {
                lappend ys [lindex [dict get $plan $channel] [dict get $slot_of [list $channel $net]]]
            }
        }
        if {$net eq "en"} {lappend ys [dict get $corridor_y en$k]}
        if {$net in {q q_driver}} {lappend ys [dict get $corridor_y d$k]}
        set ys [lsort -real $ys]
        m4_line $x [lindex $ys 0] [lindex $ys end]
        foreach y $ys {via via3 $x $y}
    }
    track [dict get $corridor_y en$k] 0 [expr {[dict get $jumper_x en] + 0.3}]
    track [dict get $corridor_y d$k] 0 [expr {[dict get $jumper_x q] + 0.3}]
}

# start the tile
load tile

# plan both blocks
set comparator_plan [comparator_plan $comparator_slots $comparator_nmos $comparator_pmos 0.8]
set switch_plan [block_plan $switch_tracks $switch_nmos $switch_pmos $switch_ng 0.8]
set core_centre [expr {$nmos_start + [lead_length $comparator_nmos $core_left] - $device_gap / 2.0}]
set pmos_start [expr {$core_centre - [lead_length $comparator_pmos $core_left_pmos] + $device_gap / 2.0}]
if {$pmos_start < 1.0} {error "PMOS row starts left of the comparator at $pmos_start"}
lassign [row_extent $comparator_nmos 1 each] - - nmos_length
lassign [row_extent $comparator_pmos 1 each] - - pmos_length
set comparator_width [expr {ceil(max($nmos_start + $nmos_length, $pmos_start + $pmos_length) + 0.8)}]

# lanes of the left edge: power, bus, clock, and the tap line to the inputs
set lane_x [dict create vssa 1.0 bus 2.0 vdda 3.0 cclk 4.0 inn 4.9]
set array_x 5.8
set array_end [expr {$array_x + 3 * $comparator_width}]

# corridor above both blocks
set corridor_base [expr {max([dict get $comparator_plan top], [dict get $switch_plan top]) + 0.6}]
set corridor_y {}
set y $corridor_base
foreach net $corridor {
    if {$net ne "-"} {dict set corridor_y $net $y}
    set y [expr {$y + $track_pitch}]
}
set corridor_top $y

# three comparators, each drawn the same way at its own offset
for {set k 0} {$k < 3} {incr k} {
    draw_comparator [expr {$array_x + $k * $comparator_width}] $k
}

# shared comparator tracks, their lanes and the well and substrate ties
foreach channel {lower middle upper} {
    foreach name [dict get $comparator_slots $channel] y [dict get $comparator_plan $channel] {
        if {$name ni $shared_nets} continue
        track $y 0.6 $array_end
        switch $name {
            vss {via via3 [dict get $lane_x vssa] $y}
            vdd {via via3 [dict get $lane_x vdda] $y}
            clk {via via3 [dict get $lane_x cclk] $y}
            inp {via via3 [dict get $lane_x bus] $y}
            inn {set inn_y $y}
        }
    }
}
m4_line [dict get $lane_x inn] $inn_y [dict get $corridor_y top]
via via3 [dict get $lane_x inn] $inn_y
via via3 [dict get $lane_x inn] [dict get $corridor_y top]
set vss_y [supply_slot $comparator_plan $comparator_slots lower vss 0]
set vdd_y [supply_slot $comparator_plan $comparator_slots upper vdd 1000]
tap_strip p [expr {$array_x + 0.3}] [expr {$array_end - 0.3}] [dict get $comparator_plan ptap]
tap_strip n [expr {$array_x + 0.3}] [expr {$array_end - 0.3}] [dict get $comparator_plan ntap]
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$array_x + $k * $comparator_width + 0.5}]
    via via1 $x [dict get $comparator_plan ptap] m1 m2
    m2_stub $x [dict get $comparator_plan ptap] $vss_y
    via via2 $x $vss_y m2
    via via1 $x [dict get $comparator_plan ntap] m1 m2
    m2_stub $x [dict get $comparator_plan ntap] $vdd_y
    via via2 $x $vdd_y m2
}
rect nwell [expr {$array_x - 0.2}] [dict get $comparator_plan nwell] [expr {$array_end + 0.2}] \
    [expr {[dict get $comparator_plan ntap] + 0.6}]

# right part: tap switches, ladder units and the decoupling capacitor above them
set right_x [expr {$array_end + 1.5}]
set switch_lanes {vssa vdda qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 dac tile s sb}
set switch_lane_x {}
set x [expr {$right_x + 0.8}]
foreach lane $switch_lanes {
    dict set switch_lane_x $lane $x
    set x [expr {$x + $lane_pitch}]
}
set switch_end [expr {max($x, $right_x + 1.2 + [dict get $switch_plan length]) + 0.4}]
lassign [device_row $switch_nmos $switch_ng top [expr {$right_x + 1.2}] [dict get $switch_plan nrow]] nterminals
lassign [device_row $switch_pmos $switch_ng bottom [expr {$right_x + 1.2}] [dict get $switch_plan prow]] pterminals
stub_terminals $switch_plan $nterminals 1
stub_terminals $switch_plan $pterminals 0
taps $switch_plan [expr {$right_x + 0.3}] [expr {$switch_end - 0.3}] [expr {$right_x - 0.2}] [expr {$switch_end + 0.2}] \
    [list [expr {$right_x + 0.5}]]

# ladder units stacked between the two rows of switches, bottom unit first
load scratch
box values 0 0 0 0
magic::gencell sg13g2::rppd unit_probe w $unit_w l $unit_l b 0 bar 0
select cell unit_probe
set unit_def [lindex [lindex [lindex [what -list] 2] 0] 1]
load $unit_def
box values 0 0 0 0
select top cell
set unit_bbox [box values]
findlabel R1
set unit_top [lindex [box values] 1]
findlabel R2
set unit_bottom [lindex [box values] 1]
load tile
set unit_pitch [expr {[lindex $unit_bbox 3] - [lindex $unit_bbox 1] + 0.3}]
set column_x [expr {$switch_end + 0.6 - [lindex $unit_bbox 0]}]
set middle [expr {([dict get $switch_plan nsd dac] + [dict get $switch_plan psd t1]) / 2.0}]
set node_x {}
for {set k 1} {$k <= 4} {incr k} {
    dict set node_x $k [expr {$column_x - 4.8 + 1.6 * $k}]
}
set ladder_x [expr {$column_x + 3.2}]
dict set node_x 0 $ladder_x
set node_y {}
for {set k 1} {$k <= 4} {incr k} {
    set y [expr {$middle + ($k - 2.5) * $unit_pitch}]
    getcell $unit_def child 0 0 parent [on_grid $column_x] [on_grid $y]
    dict set unit_ys $k $y
}

# strap each unit's upper contact to the next unit's lower one, and drop each tap to M4
for {set k 1} {$k <= 3} {incr k} {
    set x [dict get $node_x $k]
    set y1 [expr {[dict get $unit_ys $k] + $unit_top}]
    set y2 [expr {[dict get $unit_ys [expr {$k + 1}]] + $unit_bottom}]
    rect m2 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    dict set node_y $k [expr {($y1 + $y2) / 2.0}]
}
dict set node_y 4 [expr {[dict get $unit_ys 4] + $unit_top}]
dict set node_y 0 [expr {[dict get $unit_ys 1] + $unit_bottom}]
set node_names {0 bot 1 t1 2 t2 3 t3 4 top}
for {set k 0} {$k <= 4} {incr k} {
    set x [dict get $node_x $k]
    set y [dict get $node_y $k]
    via via2 $x $y m2
    via via3 $x $y "" m4
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}
for {set k 1} {$k <= 4} {incr k} {
    jumper $switch_plan [dict get $node_names $k] [dict get $node_x $k] [dict get $node_y $k]
}
set column_end [expr {$column_x + [lindex $unit_bbox 2]}]

# switch tracks; the ladder taps run on to the unit column
foreach channel {nsd ng pg psd} {
    foreach net [dict get $switch_tracks $channel] {
        set end [expr {$net in {t1 t2 t3 top} ? $column_x + 2.0 : $switch_end - 0.3}]
        track [dict get $switch_plan $channel $net] [expr {$right_x + 0.3}] $end
    }
}
jumper $switch_plan tile [dict get $switch_lane_x tile]
jumper $switch_plan s [dict get $switch_lane_x s] [dict get $corridor_y s]
jumper $switch_plan sb [dict get $switch_lane_x sb] [dict get $corridor_y sb]

# decoupling capacitor over the switches and the ladder, its top plate brought down at the ladder line
set decap_half [expr {$decap_side / 2.0 + 0.6}]
set decap_x [expr {$right_x + $decap_half + 0.3}]
set decap_y [expr {$decap_half + 0.6}]
box values [on_grid [expr {$decap_x - $decap_half}]] [on_grid [expr {$decap_y - $decap_half}]] \
    [on_grid [expr {$decap_x - $decap_half}]] [on_grid [expr {$decap_y - $decap_half}]]
magic::gencell sg13g2::cap_cmim decap w $decap_side l $decap_side wmax 75 lmax 75
set island_y [expr {$decap_y + $decap_half + 1.6}]
rect m5 [expr {$ladder_x - 1.0}] [expr {$island_y - 1.0}] [expr {$ladder_x + 1.0}] [expr {$island_y + 1.0}]
rect via5 [expr {$ladder_x - 0.5}] [expr {$island_y - 0.5}] [expr {$ladder_x + 0.5}] [expr {$island_y + 0.5}]
rect m6 [expr {$ladder_x - 1.1}] [expr {$decap_y}] [expr {$ladder_x + 1.1}] [expr {$island_y + 1.1}]
via via4 $ladder_x $island_y m4 m5

# tile height and width
set height [on_grid [expr {ceil(2.0 * max($corridor_top + 0.5, $island_y + 1.7)) / 2.0}]]
set width [on_grid [expr {ceil(2.0 * max($column_end + 0.8, $decap_x + $decap_half + 0.5, $switch_end + 0.5)) / 2.0}]]

# through lines: power, clock, bus, quarter lines and DAC node
foreach {net x} [list vssa [dict get $lane_x vssa] vdda [dict get $lane_x vdda]] {
    m4_line $x 0.15 [expr {$height - 0.15}] 0.6
}
foreach net {vssa vdda} {
    m4_line [dict get $switch_lane_x $net] 0.15 [expr {$height - 0.15}] 0.6
}
foreach {net x} [list bus [dict get $lane_x bus] cclk [dict get $lane_x cclk]] {
    m4_line $x 0.15 [expr {$height - 0.15}] 0.4
}
foreach net {qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 dac} {
    m4_line [dict get $switch_lane_x $net] 0.15 [expr {$height - 0.15}] 0.4
}

# taps of the through lines
foreach net {vssa vdda} {
    via via3 [dict get $lane_x $net] [dict get $corridor_y $net]
    via via3 [dict get $switch_lane_x $net] [dict get $corridor_y $net]
}
via via3 [dict get $switch_lane_x vssa] [dict get $switch_plan nsd vss]
via via3 [dict get $switch_lane_x vdda] [dict get $switch_plan psd vdd]
foreach k {0 1 2 3} {
    via via3 [dict get $switch_lane_x qs$k] [dict get $switch_plan ng q$k]
    via via3 [dict get $switch_lane_x qsb$k] [dict get $switch_plan pg qb$k]
}
via via3 [dict get $switch_lane_x dac] [dict get $switch_plan nsd dac]
via via3 [dict get $switch_lane_x dac] [dict get $switch_plan psd dac]
via via4 [dict get $switch_lane_x vssa] $decap_y m4 m5

# ladder line: bot from the lower edge, top to the upper edge, at the same x
m4_line $ladder_x 0.15 [dict get $node_y 0]
m4_line $ladder_x [dict get $node_y 4] [expr {$height - 0.15}]
via via2 $ladder_x [dict get $node_y 4] m2
via via3 $ladder_x [dict get $node_y 4] "" m4
rect m3 [expr {$ladder_x - 0.3}] [expr {[dict get $node_y 4] - 0.15}] [expr {$ladder_x + 0.3}] [expr {[dict get $node_y 4] + 0.15}]
via via3 $ladder_x [dict get $corridor_y top]

# corridor tracks
track [dict get $corridor_y vssa] [expr {[dict get $lane_x vssa] - 0.3}] [expr {[dict get $switch_lane_x vssa] + 0.3}]
track [dict get $corridor_y vdda] [expr {[dict get $lane_x vdda] - 0.3}] [expr {[dict get $switch_lane_x vdda] + 0.3}]
track [dict get $corridor_y top] [expr {[dict get $lane_x inn] - 0.3}] [expr {$ladder_x + 0.3}]
track [dict get $corridor_y s] 0 [expr {[dict get $switch_lane_x s] + 0.3}]
track [dict get $corridor_y sb] 0 [expr {[dict get $switch_lane_x sb] + 0.3}]

# port labels on metal
proc port_label {name layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name center $layer
    port make
}
foreach net {vssa vdda bus cclk} {
    set x [dict get $lane_x $net]
    port_label $net metal4 [expr {$x - 0.15}] 0.15 [expr {$x + 0.15}] 0.45
}
foreach net {qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 dac} {
    set x [dict get $switch_lane_x $net]
    port_label $net metal4 [expr {$x - 0.15}] 0.15 [expr {$x + 0.15}] 0.45
}
port_label bot metal4 [expr {$ladder_x - 0.15}] 0.15 [expr {$ladder_x + 0.15}] 0.45
port_label top metal4 [expr {$ladder_x - 0.15}] [expr {$height - 0.45}] [expr {$ladder_x + 0.15}] [expr {$height - 0.15}]
foreach net {s sb en0 en1 en2 d0 d1 d2} {
    set y [dict get $corridor_y $net]
    port_label $net metal3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
}

# outline and GDS
puts "tile: $width x $height um"
puts "tile: comparators from x = $array_x, [format %.2f $comparator_width] um each, y = 0.8 to [format %.2f [dict get $comparator_plan top]]"
puts "tile: tap switches from x = [format %.2f $right_x] to [format %.2f $switch_end], ladder units at x = [format %.2f $column_x]"
puts "tile: ladder line at x = [format %.2f $ladder_x], decoupling capacitor centred at ([format %.2f $decap_x], [format %.2f $decap_y])"
puts "tile: side lines from y = [format %.2f $corridor_base] to [format %.2f $corridor_top]"
foreach net {vssa bus vdda cclk} {puts "tile: through line $net at x = [dict get $lane_x $net]"}
foreach net {qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 dac vssa vdda} {puts "tile: through line $net at x = [format %.2f [dict get $switch_lane_x $net]]"}
box values 0 0 $width $height
property FIXED_BBOX "0 0 $width $height"
file mkdir build/layout
gds write build/layout/tile.gds
puts "tile: wrote build/layout/tile.gds"
quit -noprompt
