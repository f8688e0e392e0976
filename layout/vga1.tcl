# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vga1.tcl

# sizes of circuits/vga1.sp: total width, length and fingers of each transistor
set mos_size [dict create \
    gm          {36 2 8} \
    gm_cascode  {20 0.5 4} \
    load        {20 2 4} \
    load_cascode {20 0.5 4} \
    sink        {2 2 1} \
    source      {6 2 1} \
    diode       {5 0.5 1} \
    replica     {4.5 2 1} \
    fixed       {6 2 3} \
    pdiode      {30 2 4} \
    pout        {120 2 16} \
]

# width, total length and units in series of each rppd
set res_size [dict create \
    gm_string   {1 49.5 1} \
    degeneration {1 19.3 1} \
    gm_common   {4 5.2 1} \
    load_string {1 17.2 1} \
    load_common {2 9.05 1} \
    vcg         {1 166 4} \
    vcl         {1 193 4} \
    replica_common {1 10.6 1} \
    pdiode_degeneration {1 5.94 1} \
    pout_degeneration {4 5.94 1} \
]

# each bypass cap is split into an array of equal units, at most 30 um on a side
set cap_size {80 80}
set cap_array {4 4}

# devices: kind, size, nets (drain gate source, or top bottom)
set devices [dict create \
    xrgp  {rppd gm_string {inp inps}} \
    xrgn  {rppd gm_string {inn inns}} \
    xsgp  {nmos sink {inps bgp sgp}} \
    xsgn  {nmos sink {inns bgp sgn}} \
    xdgp  {rppd degeneration {sgp vss}} \
    xdgn  {rppd degeneration {sgn vss}} \
    xg1   {nmos gm {an inp sg}} \
    xg2   {nmos gm {ap inn sg}} \
    xg3   {nmos gm {ap inps sg}} \
    xg4   {nmos gm {an inns sg}} \
    xrg   {rppd gm_common {sg vss}} \
    xcap  {nmos gm_cascode {outp vcg ap}} \
    xcan  {nmos gm_cascode {outn vcg an}} \
    xslp  {pmos source {opt bpm vdd}} \
    xsln  {pmos source {ont bpm vdd}} \
    xrlp1 {rppd load_string {opt outp}} \
    xrlp2 {rppd load_string {outp opb}} \
    xrln1 {rppd load_string {ont outn}} \
    xrln2 {rppd load_string {outn onb}} \
    xklp  {nmos sink {opb bgm skp}} \
    xkln  {nmos sink {onb bgm skn}} \
    xdkp  {rppd degeneration {skp vss}} \
    xdkn  {rppd degeneration {skn vss}} \
    xl1   {nmos load {bp opt sl}} \
    xl2   {nmos load {bp onb sl}} \
    xl3   {nmos load {bn ont sl}} \
    xl4   {nmos load {bn opb sl}} \
    xrl   {rppd load_common {sl vss}} \
    xclp  {nmos load_cascode {outp vcl bp}} \
    xcln  {nmos load_cascode {outn vcl bn}} \
    xpcg  {pmos source {vcg pb vdd}} \
    xncg  {nmos diode {vcg vcg rcg}} \
    xrcg  {rppd vcg {rcg vss}} \
    xpcl  {pmos source {vcl pb vdd}} \
    xncl  {nmos diode {vcl vcl rcl}} \
    xrcl  {rppd vcl {rcl vss}} \
    xr1   {nmos replica {pr inp sr}} \
    xr2   {nmos replica {pr inn sr}} \
    xr3   {nmos replica {pr inps sr}} \
    xr4   {nmos replica {pr inns sr}} \
    xrr   {rppd replica_common {sr vss}} \
    xrf   {nmos fixed {pr nb vss}} \
    xpd   {pmos pdiode {pr pr pd}} \
    xrpd  {rppd pdiode_degeneration {vdd pd}} \
    xpp   {pmos pout {outp pr pp}} \
    xrpp  {rppd pout_degeneration {vdd pp}} \
    xpn   {pmos pout {outn pr pn}} \
    xrpn  {rppd pout_degeneration {vdd pn}} \
]

# bypass caps with the string under each, and the top and bottom plate nets
# (the first cap is placed left of its string, the second right)
set bypass {
    xcgn {xrgn inn inns}
    xcgp {xrgp inp inps}
}

# rows from the bottom up, in two columns over a row of resistors
# (NAME/a and NAME/b are the halves of a quad member, and dummy:SIZE is a
# dummy of that size tied to its supply)
set bottom_row {
    dummy:degeneration xdgp xdkp xdkn xdgn dummy:degeneration
    dummy:load_string xrlp1 xrln1 xrln2 xrlp2 dummy:load_string
    xrg xrl xrr
    dummy:gm_string xrgn dummy:gm_string xrgp dummy:gm_string
    xrcg xrcl xrpd xrpp xrpn
}
set left_rows {
    {dummy:sink xsgp xsgn xklp xkln dummy:sink xncg xncl xrf dummy:fixed}
    {dummy:gm xg1/a xg2/a xg3/a xg4/a dummy:gm}
    {dummy:gm xg4/b xg3/b xg2/b xg1/b dummy:gm}
    {dummy:gm_cascode xcap/a xcan/a xcan/b xcap/b dummy:gm_cascode}
    {dummy:replica xr1 xr2 xr3 xr4 dummy:replica}
}
set right_rows {
    {dummy:load xl1/a xl2/a xl3/a xl4/a dummy:load}
    {dummy:load xl4/b xl3/b xl2/b xl1/b dummy:load}
    {dummy:load_cascode xclp/a xcln/a xcln/b xclp/b dummy:load_cascode}
    {dummy:source xslp xsln xpcg xpcl dummy:source xpd dummy:pdiode}
    {dummy:pout xpp/a xpn/a xpn/b xpp/b dummy:pout}
}

set ports {vdd vss inp inn outp outn bgp bgm bpm nb pb}
set power {vdd vss}

# wiring rules, um
set grid 0.005
set cut 0.2
set track_width 0.3
set power_width 1.0
set track_space 0.4
set spine_width 0.3
set power_spine 2.0
set spine_space 0.5
set channel_margin 1.0
set ring_gap 0.6
set column_gap 3.0

# offsets of the kit's generators: the space of a contact column between
# two gates, and the centre of an rppd contact beyond the body
set contact_column 0.38
set res_contact 0.24

set root [pwd]
set outdir [file join $root build layout]
file mkdir $outdir

drc off
load vga1 -silent
box 0 0 0 0

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc put_rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Pads are 0.5 um long to meet the minimum metal area. The upper pad of a
# via3 is no wider than the cut, so that risers can sit 0.44 um apart.
proc put_via {via below above x y {below_length 0.5}} {
    global cut
    set h [expr {$cut / 2}]
    foreach layer [list $below $above] length [list $below_length 0.5] {
        set half_w [expr {$layer eq "metal4" ? $h : $h + 0.05}]
        put_rect $layer [expr {$x - $half_w}] [expr {$y - $length / 2}] [expr {$x + $half_w}] [expr {$y + $length / 2}]
    }
    put_rect $via [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc fixed_box {inst} {
    return [cellname property [instance list celldef $inst] FIXED_BBOX]
}

# pins of every device: net x y, where an M4 riser starts on M3
set pins {}
proc add_pin {net x y} {
    global pins
    lappend pins [list $net $x $y]
}

# a transistor at the lower left corner of its guard ring
proc place_mos {inst kind width length fingers nets x y} {
    global contact_column
    lassign $nets drain gate source
    set finger [expr {$width / double($fingers)}]
    box $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$kind $inst w $finger l $length nf $fingers guard 1
    lassign [fixed_box $inst] fx1 fy1 fx2 fy2
    set cx [expr {$x - $fx1}]
    set cy [expr {$y - $fy1}]
    set pitch [expr {$length + $contact_column}]
    set half [expr {$finger / 2.0}]

    # drain and source straps, drains on the even contact columns
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
    }
    foreach parity {0 1} net [list $drain $source] level [list [expr {$cy + $finger / 4.0}] [expr {$cy - $finger / 4.0}]] {
        set xs {}
        for {set k $parity} {$k <= $fingers} {incr k 2} {
            lappend xs [lindex $columns $k]
        }
        put_rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$level - 0.15}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$level + 0.15}]
        foreach column $xs {
            put_via via2 metal2 metal3 $column $level
        }
        add_pin $net [lindex $xs 0] $level
    }

    # gate bars over both rows of gate contacts
    set bar [expr {$cy + $half + 0.45}]
    foreach level [list $bar [expr {$cy - $half - 0.45}]] {
        put_rect metal2 [lindex $columns 0] [expr {$level - 0.15}] [lindex $columns end] [expr {$level + 0.15}]
    }
    if {$fingers >= 2} {
        set gx [lindex $columns 2]
    } else {
        set gx $cx
    }
    put_via via2 metal2 metal3 $gx $bar 0.3
    add_pin $gate $gx $bar

    return [list [expr {$fx2 - $fx1}] [expr {$fy2 - $fy1}]]
}

# a dummy transistor also ties its guard ring to its first contact column
proc tie_ring {inst x y} {
    lassign [fixed_box $inst] fx1 fy1 fx2 fy2
    set cy [expr {$y - $fy1}]
    put_rect metal1 $x [expr {$cy - 0.15}] [expr {$x + 0.6}] [expr {$cy + 0.15}]
}

# an rppd unit, top contact pinned right of centre and bottom contact left
proc place_res {inst width length nets x y} {
    global res_contact
    lassign $nets top bottom
    box $x $y $x $y
    magic::gencell sg13g2::rppd $inst w $width l $length bar 0
    lassign [fixed_box $inst] fx1 fy1 fx2 fy2
    set cx [expr {$x - $fx1}]
    set cy [expr {$y - $fy1}]
    set end [expr {$length / 2.0 + $res_contact}]
    put_via via2 metal2 metal3 [expr {$cx + 0.25}] [expr {$cy + $end}]
    put_via via2 metal2 metal3 [expr {$cx - 0.25}] [expr {$cy - $end}]
    add_pin $top [expr {$cx + 0.25}] [expr {$cy + $end}]
    add_pin $bottom [expr {$cx - 0.25}] [expr {$cy - $end}]
    return [list [expr {$fx2 - $fx1}] [expr {$fy2 - $fy1}] $cx]
}

# a dummy takes the kind of the devices of its size
set kind_of [dict create]
dict for {name device} $devices {
    dict set kind_of [lindex $device 1] [lindex $device 0]
}

# nets of a row, before it is placed
proc row_nets {entries} {
    global devices res_size kind_of
    set nets {}
    foreach entry $entries {
        if {[string match dummy:* $entry]} {
            set size [string range $entry 6 end]
            lappend nets [expr {[dict get $kind_of $size] eq "pmos" ? "vdd" : "vss"}]
            continue
        }
        set name [lindex [regexp -inline -all {[^/]+} $entry] 0]
        lassign [dict get $devices $name] kind size device_nets
        lappend nets {*}$device_nets
        if {$kind eq "rppd"} {
            for {set k 1} {$k < [lindex [dict get $res_size $size] 2]} {incr k} {
                lappend nets ${name}_$k
            }
        }
    }
    return [lsort -unique $nets]
}

# a row from its lower left corner, giving its top and right edge
proc place_row {entries x y} {
    global devices mos_size res_size kind_of ring_gap centre dummy_count
    set top $y
    foreach entry $entries {
        set half ""
        if {[string match dummy:* $entry]} {
            set size [string range $entry 6 end]
            set dummy 1
        } else {
            lassign [regexp -inline -all {[^/]+} $entry] name half
            lassign [dict get $devices $name] kind size nets
            set dummy 0
        }
        if {[dict exists $mos_size $size]} {
            lassign [dict get $mos_size $size] width length fingers
            if {$dummy} {
                set kind [dict get $kind_of $size]
                set net [expr {$kind eq "pmos" ? "vdd" : "vss"}]
                set width [expr {$width / double($fingers)}]
                set fingers 1
                set nets [list $net $net $net]
                set inst dummy_[incr dummy_count]
            } elseif {$half ne ""} {
                if {$fingers % 2} {
                    error "$name has $fingers fingers, which do not split into two halves"
                }
                set width [expr {$width / 2.0}]
                set fingers [expr {$fingers / 2}]
                set inst ${name}_$half
            } else {
                set inst $name
            }
            lassign [place_mos $inst $kind $width $length $fingers $nets $x $y] dx dy
            if {$dummy} {
                tie_ring $inst $x $y
            }
        } else {
            lassign [dict get $res_size $size] width length units
            set unit [expr {$length / double($units)}]
            if {$dummy} {
                set nodes {vss vss}
                set units 1
                set base dummy_[incr dummy_count]
            } else {
                set nodes [list [lindex $nets 0]]
                for {set k 1} {$k < $units} {incr k} {
                    lappend nodes ${name}_$k
                }
                lappend nodes [lindex $nets 1]
                set base $name
            }
            for {set k 0} {$k < $units} {incr k} {
                set inst [expr {$units > 1 ? "${base}_u$k" : $base}]
                lassign [place_res $inst $width $unit [lrange $nodes $k [expr {$k + 1}]] $x $y] dx dy cx
                dict set centre $inst $cx
                if {$k < $units - 1} {
                    set x [expr {$x + $dx + $ring_gap}]
                }
            }
        }
        set top [expr {max($top, $y + $dy)}]
        set x [expr {$x + $dx + $ring_gap}]
    }
    return [list $top [expr {$x - $ring_gap}]]
}

# channel of M3 tracks above a row, one per net, with M4 risers from the pins
proc make_channel {nets top} {
    global pins power power_width track_width track_space channel_margin
    set level [expr {$top + $channel_margin}]
    set tracks [dict create]
    foreach net [lsort -unique [concat $nets [lmap pin $pins {lindex $pin 0}]]] {
        set w [expr {$net in $power ? $power_width : $track_width}]
        dict set tracks $net [expr {$level + $w / 2.0}]
        set level [expr {$level + $w + $track_space}]
    }
    foreach pin $pins {
        lassign $pin net px py
        set ty [dict get $tracks $net]
        put_rect metal4 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$ty + 0.15}]
        put_via via3 metal3 metal4 $px $py
    }
    return [list $tracks [expr {$level + $channel_margin}]]
}

# nets that both columns use meet on the bottom row's tracks
set centre [dict create]
set dummy_count 0
set left_nets [concat {*}[lmap row $left_rows {row_nets $row}]]
set right_nets [concat {*}[lmap row $right_rows {row_nets $row}]]
set shared [lsort -unique [lmap net $left_nets {expr {$net in $right_nets ? $net : [continue]}}]]

# bottom row, then the left column, then the right column beside it
set channels {}
set pins {}
lassign [place_row $bottom_row 0.0 0.0] top bottom_right
lassign [make_channel $shared $top] tracks y
lappend channels [list bottom $tracks $pins]
set bottom_pins $pins
set column_base $y

set left_right 0.0
foreach row $left_rows {
    set pins {}
    lassign [place_row $row 0.0 $y] top right
    set left_right [expr {max($left_right, $right)}]
    lassign [make_channel {} $top] tracks y
    lappend channels [list left $tracks $pins]
}
set right_x [expr {$left_right + $column_gap}]
set right_right $bottom_right
set y $column_base
foreach row $right_rows {
    set pins {}
    lassign [place_row $row $right_x $y] top right
    set right_right [expr {max($right_right, $right)}]
    lassign [make_channel {} $top] tracks y
    lappend channels [list right $tracks $pins]
}

# M4 spines beside the columns for nets that leave their row and for ports
# (the bottom row's tracks reach the spines on both sides)
set count [dict create]
foreach channel $channels {
    lassign $channel side tracks
    foreach net [dict keys $tracks] {
        dict lappend count $net $side
    }
}
set spine_x [dict create]
set left_x -1.0
set far_x [expr {$right_right + 1.0}]
foreach net [lsort [dict keys $count]] {
    set sides [dict get $count $net]
    set w [expr {$net in $power ? $power_spine : $spine_width}]
    set many [expr {[llength $sides] > 1 || $net in $ports}]
    if {$many && ("left" in $sides || "right" ni $sides)} {
        set left_x [expr {$left_x - $spine_space - $w}]
        dict set spine_x $net,left [list [expr {$left_x + $w / 2.0}] $w]
    }
    if {$many && "right" in $sides} {
        dict set spine_x $net,right [list [expr {$far_x + $spine_space + $w / 2.0}] $w]
        set far_x [expr {$far_x + $spine_space + $w}]
    }
}

# Tracks and spines are painted before the cuts between them, so that no
# later paint lands on a cut.
set joints {}
set span [dict create]
foreach channel $channels {
    lassign $channel side tracks pins
    dict for {net ty} $tracks {
        set w [expr {$net in $power ? $power_width : $track_width}]
        set xs [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}}]
        foreach spine_side {left right} {
            if {$side ni [list bottom $spine_side] || ![dict exists $spine_x $net,$spine_side]} {
                continue
            }
            lassign [dict get $spine_x $net,$spine_side] sx sw
            lappend xs [expr {$sx - $sw / 2.0 + 0.15}] [expr {$sx + $sw / 2.0 - 0.15}]
            set h [expr {min($sw, $w) / 2.0 - 0.05}]
            lappend joints [list [expr {$sx - ($sw / 2.0 - 0.05)}] [expr {$ty - $h}] [expr {$sx + ($sw / 2.0 - 0.05)}] [expr {$ty + $h}]]
            if {[dict exists $span $net,$spine_side]} {
                lassign [dict get $span $net,$spine_side] lo hi
                dict set span $net,$spine_side [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
            } else {
                dict set span $net,$spine_side [list $ty $ty]
            }
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        put_rect metal3 [expr {$x1 - 0.15}] [expr {$ty - $w / 2.0}] [expr {$x2 + 0.15}] [expr {$ty + $w / 2.0}]
        foreach pin $pins {
            lassign $pin pin_net px py
            if {$pin_net eq $net} {
                lappend joints [list [expr {$px - 0.1}] [expr {$ty - 0.1}] [expr {$px + 0.1}] [expr {$ty + 0.1}]]
            }
        }
    }
}
dict for {key spine} $spine_x {
    lassign $spine sx sw
    lassign [dict get $span $key] lo hi
    set lo [expr {$lo - 1.0}]
    set hi [expr {max($hi + 1.0, $lo + 4.0)}]
    put_rect metal4 [expr {$sx - $sw / 2.0}] $lo [expr {$sx + $sw / 2.0}] $hi
    dict set span $key [list $lo $hi]
}
foreach joint $joints {
    put_rect via3 {*}$joint
}

# bypass caps over the gm strings, wired from the strings' risers below the row
lassign $cap_size cap_w cap_l
lassign $cap_array cap_nx cap_ny
set unit_w [expr {$cap_w / double($cap_nx)}]
set unit_l [expr {$cap_l / double($cap_ny)}]
set y0 0.0
set cap_bottom [expr {$y0 + 0.5}]
foreach {cap string_nets} $bypass sense {-1 1} {
    lassign $string_nets string top_net plate_net
    set xs [dict values [dict filter $centre key $string ${string}_u*]]
    set near [expr {$sense > 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
    set far [expr {$sense > 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
    foreach pin $bottom_pins {
        lassign $pin net px py
        if {abs($px - $near) > abs($far - $near) + 0.5} {
            continue
        }
        if {$net eq $plate_net} {
            lassign [list $px $py] bottom_pin bottom_end
        } elseif {$net eq $top_net} {
            lassign [list $px $py] top_pin top_end
        }
    }

    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $cap w $unit_w l $unit_l nx $cap_nx ny $cap_ny
    select cell $cap
    lassign [box values] bx1 by1 bx2 by2
    select clear
    if {$sense > 0} {
        set cap_x [expr {$near - 1.5}]
    } else {
        set cap_x [expr {$near + 1.5 - ($bx2 - $bx1)}]
    }
    select cell $cap
    delete
    box [snap [expr {$cap_x - $bx1}]] [snap [expr {$cap_bottom - $by1}]] \
        [snap [expr {$cap_x - $bx1}]] [snap [expr {$cap_bottom - $by1}]]
    magic::gencell sg13g2::cap_cmim $cap w $unit_w l $unit_l nx $cap_nx ny $cap_ny
    select clear

    # the generator joins the units of a column only, so bridge the columns
    set plate_w [expr {$unit_w + 1.2}]
    set plate_l [expr {$unit_l + 1.2}]
    for {set i 1} {$i < $cap_nx} {incr i} {
        set gap [expr {$cap_x + $i * ($plate_w + 0.6) - 0.3}]
        for {set j 0} {$j < $cap_ny} {incr j} {
            set middle [expr {$cap_bottom + 0.3 + $j * ($plate_l + 0.6) + $plate_l / 2.0}]
            put_rect metal5 [expr {$gap - 1.0}] [expr {$middle - 0.5}] [expr {$gap + 1.0}] [expr {$middle + 0.5}]
            put_rect metal6 [expr {$gap - 2.5}] [expr {$middle - 0.82}] [expr {$gap + 2.5}] [expr {$middle + 0.82}]
        }
    }

    # risers of the string continue below the row
    set plate_x [expr {$far + $sense * 3.0}]
    set top_x [expr {$far + $sense * 5.0}]
    set plate_y [expr {$y0 - 1.0}]
    set top_y [expr {$y0 - 1.8}]
    put_rect metal4 [expr {$bottom_pin - 0.1}] [expr {$plate_y - 0.15}] [expr {$bottom_pin + 0.1}] $bottom_end
    put_rect metal4 [expr {$top_pin - 0.1}] [expr {$top_y - 0.15}] [expr {$top_pin + 0.1}] $top_end
    put_via via3 metal3 metal4 $bottom_pin $bottom_end
    put_via via3 metal3 metal4 $top_pin $top_end
    put_rect metal3 $bottom_pin [expr {$plate_y - 0.15}] $plate_x [expr {$plate_y + 0.15}]
    put_rect metal3 $top_pin [expr {$top_y - 0.15}] $top_x [expr {$top_y + 0.15}]
    put_via via3 metal3 metal4 $bottom_pin $plate_y
    put_via via3 metal3 metal4 $top_pin $top_y

    # bottom plate: a tab of M5 down to a via stack
    put_rect metal4 [expr {$plate_x - 0.1}] [expr {$plate_y - 0.4}] [expr {$plate_x + 0.1}] [expr {$plate_y + 0.4}]
    put_via via3 metal3 metal4 $plate_x $plate_y
    put_via via4 metal4 metal5 $plate_x $plate_y
    put_rect metal5 [expr {$plate_x - 0.5}] [expr {$plate_y - 0.3}] [expr {$plate_x + 0.5}] [expr {$cap_bottom + 1.0}]

    # top plate: TopMetal1 down to a TopVia1 on an M5 pad
    put_rect metal4 [expr {$top_x - 0.15}] [expr {$y0 - 3.55}] [expr {$top_x + 0.15}] $top_y
    put_via via3 metal3 metal4 $top_x $top_y
    put_via via4 metal4 metal5 $top_x [expr {$y0 - 3.4}]
    put_rect metal5 [expr {$top_x - 0.5}] [expr {$y0 - 5.25}] [expr {$top_x + 0.5}] [expr {$y0 - 3.15}]
    put_rect metal6 [expr {$top_x - 0.82}] [expr {$y0 - 5.4}] [expr {$top_x + 0.82}] [expr {$cap_bottom + 4.0}]
    put_rect via5 [expr {$top_x - 0.31}] [expr {$y0 - 5.01}] [expr {$top_x + 0.31}] [expr {$y0 - 4.39}]
}

# port labels on the spines
foreach port $ports {
    set key [expr {[dict exists $spine_x $port,left] ? "$port,left" : "$port,right"}]
    lassign [dict get $spine_x $key] sx sw
    lassign [dict get $span $key] lo hi
    box [snap [expr {$sx - $sw / 2.0}]] [snap $lo] [snap [expr {$sx + $sw / 2.0}]] [snap [expr {$lo + 1.0}]]
    label $port c metal4
    port make
}

select top cell
puts "vga1 bounding box: [box values]"
gds write [file join $outdir vga1.gds]
quit -noprompt
