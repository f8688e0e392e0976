# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vga1.tcl

# transistor sizes of circuits/vga1.sp: kind, total width, length and fingers
set mos_size [dict create \
    gm              {nmos 54 2 12} \
    gm_cascode      {nmos 180 0.5 40} \
    load            {nmos 27 2 6} \
    load_cascode    {nmos 90 0.5 20} \
    sink            {nmos 2 2 1} \
    follower        {nmos 4.5 2 1} \
    load_sink       {nmos 54 2 12} \
    nb3             {nmos 6 2 3} \
    nb2             {nmos 4 2 2} \
    cascode_diode   {nmos 4.5 0.5 1} \
    replica         {nmos 4.5 2 1} \
    replica_zero    {nmos 4.5 2 1} \
    replica_cascode {nmos 36 0.5 8} \
    unit            {pmos 6 2 1} \
    dac             {pmos 12 2 2} \
    pdiode          {pmos 72 2 6} \
    pout            {pmos 432 2 36} \
]

# rppd width and length, and whether it lies across its row
set res_size [dict create \
    string          {1 9.69 0} \
    degeneration    {1 19.19 1} \
    level           {1 49.55 1} \
    common_mode     {1 255.94 1} \
    cascode_bias    {1 178.79 1} \
    gm_common       {12 1.6 0} \
    load_common     {6 1.6 0} \
    replica_common  {1 1.6 0} \
    zero_common     {0.5 1.6 0} \
    pdiode_degeneration {0.5 3.37 0} \
    pout_degeneration {3 3.37 0} \
]

# bypass caps, top plate net first, each an array of units under the kit's
# 5625 um2 limit on one MIM
set cap_unit 58
set cap_units 2
set caps {
    xcgp {inp inps left}
    xcgn {inn inns left}
    xclbp {opb opt right}
    xclbn {onb ont right}
}

# devices: kind, size and nets (drain gate source and a pmos body, or the two
# ends of a resistor). The body net of a pmos is put first where it is also a
# terminal, so that the ring tie lands on it.
set devices [dict create \
    xrgp1 {rppd string {inp gp1}} \
    xrgp2 {rppd string {gp1 gp2}} \
    xrgp3 {rppd string {gp2 gp3}} \
    xrgp4 {rppd string {gp3 gp4}} \
    xrgp5 {rppd string {gp4 inps}} \
    xrgn1 {rppd string {inn gn1}} \
    xrgn2 {rppd string {gn1 gn2}} \
    xrgn3 {rppd string {gn2 gn3}} \
    xrgn4 {rppd string {gn3 gn4}} \
    xrgn5 {rppd string {gn4 inns}} \
    xsgp  {nmos sink {inps bgp sgp}} \
    xsgn  {nmos sink {inns bgp sgn}} \
    xrsgp {rppd degeneration {sgp vss}} \
    xrsgn {rppd degeneration {sgn vss}} \
    xbgp1 {pmos unit {vdd pb bgp1}} \
    xbgp2 {pmos unit {bgp1 pb bgp2}} \
    xbgp3 {pmos unit {bgp2 pb bgp3}} \
    xbgp4 {pmos unit {bgp3 pb bgp4}} \
    xbgp5 {pmos unit {bgp4 pb bgp5}} \
    xbgp6 {pmos unit {bgp5 pb bgp6}} \
    xbgp7 {pmos unit {bgp6 pb inps}} \
    xbgn1 {pmos unit {vdd pb bgn1}} \
    xbgn2 {pmos unit {bgn1 pb bgn2}} \
    xbgn3 {pmos unit {bgn2 pb bgn3}} \
    xbgn4 {pmos unit {bgn3 pb bgn4}} \
    xbgn5 {pmos unit {bgn4 pb bgn5}} \
    xbgn6 {pmos unit {bgn5 pb bgn6}} \
    xbgn7 {pmos unit {bgn6 pb inns}} \
    xg1   {nmos gm {dgn inp sg}} \
    xg2   {nmos gm {dgp inn sg}} \
    xg3   {nmos gm {dgp inps sg}} \
    xg4   {nmos gm {dgn inns sg}} \
    xrg   {rppd gm_common {sg vss}} \
    xcgp1 {nmos gm_cascode {outp vgc dgp}} \
    xcgn1 {nmos gm_cascode {outn vgc dgn}} \
    xslp  {pmos unit {vdd bpm opt}} \
    xsln  {pmos unit {vdd bpm ont}} \
    xrlp1 {rppd string {opt outp}} \
    xrlp2 {rppd string {outp lp2}} \
    xrlp3 {rppd string {lp2 lp3}} \
    xrlp4 {rppd string {lp3 lp4}} \
    xrlp5 {rppd string {lp4 opb}} \
    xrln1 {rppd string {ont outn}} \
    xrln2 {rppd string {outn ln2}} \
    xrln3 {rppd string {ln2 ln3}} \
    xrln4 {rppd string {ln3 ln4}} \
    xrln5 {rppd string {ln4 onb}} \
    xklp  {nmos sink {opb bgm klp}} \
    xkln  {nmos sink {onb bgm kln}} \
    xrklp {rppd degeneration {klp vss}} \
    xrkln {rppd degeneration {kln vss}} \
    xblp1 {pmos unit {vdd pb blp1}} \
    xblp2 {pmos unit {blp1 pb blp2}} \
    xblp3 {pmos unit {blp2 pb blp3}} \
    xblp4 {pmos unit {blp3 pb blp4}} \
    xblp5 {pmos unit {blp4 pb blp5}} \
    xblp6 {pmos unit {blp5 pb opb}} \
    xbln1 {pmos unit {vdd pb bln1}} \
    xbln2 {pmos unit {bln1 pb bln2}} \
    xbln3 {pmos unit {bln2 pb bln3}} \
    xbln4 {pmos unit {bln3 pb bln4}} \
    xbln5 {pmos unit {bln4 pb bln5}} \
    xbln6 {pmos unit {bln5 pb onb}} \
    xl1   {nmos load {dlp opt sl}} \
    xl2   {nmos load {dlp onb sl}} \
    xl3   {nmos load {dln ont sl}} \
    xl4   {nmos load {dln opb sl}} \
    xclp  {nmos load_cascode {outp vgc dlp}} \
    xcln  {nmos load_cascode {outn vgc dln}} \
    xfl   {nmos follower {vdd vcr sl}} \
    xbr   {pmos unit {vdd pb vcr}} \
    xrr2  {rppd common_mode {vcr vss}} \
    xsu   {nmos load_sink {sl vb ss}} \
    xsl   {nmos load_sink {sl va ss}} \
    xrs   {rppd load_common {ss vss}} \
    xsf   {nmos nb3 {vss nb sl}} \
    xrbp  {rppd level {inp vb}} \
    xrbn  {rppd level {inn vb}} \
    xrap1 {rppd string {inp ap1}} \
    xrap2 {rppd string {ap1 ap2}} \
    xrap3 {rppd string {ap2 ap3}} \
    xrap4 {rppd string {ap3 ap4}} \
    xrap5 {rppd string {ap4 va}} \
    xran1 {rppd string {inn an1}} \
    xran2 {rppd string {an1 an2}} \
    xran3 {rppd string {an2 an3}} \
    xran4 {rppd string {an3 an4}} \
    xran5 {rppd string {an4 va}} \
    xsa   {nmos nb2 {vss nb va}} \
    xbc   {pmos unit {vdd pb vgc}} \
    xdc   {nmos cascode_diode {vgc vgc sc}} \
    xrgc  {rppd cascode_bias {sc vss}} \
    xr1   {nmos replica {dr inp sr}} \
    xr2   {nmos replica {dr inn sr}} \
    xr3   {nmos replica {dr inps sr}} \
    xr4   {nmos replica {dr inns sr}} \
    xrr   {rppd replica_common {sr vss}} \
    xq1   {nmos replica_zero {dr vb sq}} \
    xq3   {nmos replica_zero {dr va sq}} \
    xrq   {rppd zero_common {sq vss}} \
    xcr   {nmos replica_cascode {pr vgc dr}} \
    xpd   {pmos pdiode {pd pr pr pd}} \
    xrpd  {rppd pdiode_degeneration {pd vdd}} \
    xpp   {pmos pout {pp pr outp pp}} \
    xrpp  {rppd pout_degeneration {pp vdd}} \
    xpn   {pmos pout {pn pr outn pn}} \
    xrpn  {rppd pout_degeneration {pn vdd}} \
    xdp   {pmos dac {vdd pb outp}} \
    xdn   {pmos dac {vdd pb outn}} \
]

# Rows from the bottom up: full-width rows of resistors, then two columns.
# NAME/a, NAME/b and so on are equal parts of one device, dummy:SIZE is a
# one-finger dummy of that size tied to its supply, and gap:N leaves N um.
set bottom_rows {
    {xrr2}
    {xrgc xrbp}
    {xrbn xrsgp xrsgn xrklp xrkln xrg xrs xrr xrq xrpd xrpp xrpn}
    {dummy:string xrgp1 xrgn1 xrgp2 xrgn2 xrgp3 xrgn3 xrgp4 xrgn4 xrgp5 xrgn5
     dummy:string dummy:string xrap1 xran1 xrap2 xran2 xrap3 xran3 xrap4 xran4
     xrap5 xran5 dummy:string gap:60 dummy:string xrlp1 xrln1 xrlp2 xrln2 xrlp3
     xrln3 xrlp4 xrln4 xrlp5 xrln5 dummy:string}
}
set left_rows {
    {dummy:sink xsgp xsgn xklp xkln dummy:sink xsf xsa xdc xfl}
    {dummy:unit xbgp1 xbgn1 xbgp2 xbgn2 xbgp3 xbgn3 xbgp4 xbgn4 xbgp5 xbgn5
     xbgp6 xbgn6 xbgp7 xbgn7 dummy:unit}
    {dummy:replica xr1 xr2 xr3 xr4 dummy:replica dummy:replica_zero xq1 xq3
     dummy:replica_zero xcr}
    {dummy:gm xg1/a xg2/a xg3/a xg4/a dummy:gm}
    {dummy:gm xg4/b xg3/b xg2/b xg1/b dummy:gm}
    {dummy:gm_cascode xcgp1/a xcgn1/a xcgn1/b xcgp1/b dummy:gm_cascode}
    {dummy:gm_cascode xcgn1/c xcgp1/c xcgp1/d xcgn1/d dummy:gm_cascode}
    {dummy:load_sink xsu/a xsl/a xsl/b xsu/b dummy:load_sink}
}
set right_rows {
    {dummy:load xl1/a xl2/a xl3/a xl4/a dummy:load}
    {dummy:load xl4/b xl3/b xl2/b xl1/b dummy:load}
    {dummy:load_cascode xclp/a xcln/a xcln/b xclp/b dummy:load_cascode}
    {dummy:load_cascode xcln/c xclp/c xclp/d xcln/d dummy:load_cascode}
    {dummy:unit xslp xsln xbr xbc xdp xdn dummy:unit}
    {dummy:unit xblp1 xbln1 xblp2 xbln2 xblp3 xbln3 xblp4 xbln4 xblp5 xbln5
     xblp6 xbln6 dummy:unit}
    {dummy:pdiode xpd dummy:pdiode}
    {dummy:pout xpp/a xpn/a xpn/b xpp/b dummy:pout}
    {dummy:pout xpn/c xpp/c xpp/d xpn/d dummy:pout}
}

set ports {vdd vss inp inn outp outn bgp bgm bpm nb pb}
set power {vdd vss}

# The outputs take the first and last track of a channel and the inner and
# outer spine of a side, to keep them from running side by side.
set outputs {outn outp}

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

# Wells of different pmos bodies stand 4.2 um apart, which the deck's NWell
# and nBuLay spacing to a well of another net needs.
set well_gap 4.2
set column_gap 3.0

# The cap generator's end tabs stand 0.3 um beyond the plates, so the caps
# are 3 um apart to keep 1.64 um of TopMetal1 space between the tabs.
set cap_gap 3.0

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

# ring tie to the drain column
proc tie_ring {inst x y} {
    lassign [fixed_box $inst] fx1 fy1 fx2 fy2
    set cy [expr {$y - $fy1}]
    put_rect metal1 $x [expr {$cy - 0.15}] [expr {$x + 0.6}] [expr {$cy + 0.15}]
}

# an rppd at the lower left corner of its ring, upright or turned across the row
proc place_res {inst width length across nets x y} {
    global res_contact
    lassign $nets top bottom
    box $x $y $x $y
    magic::gencell sg13g2::rppd $inst w $width l $length bar 0
    lassign [fixed_box $inst] fx1 fy1 fx2 fy2
    set end [expr {$length / 2.0 + $res_contact}]
    if {!$across} {
        set cx [expr {$x - $fx1}]
        set cy [expr {$y - $fy1}]
        put_via via2 metal2 metal3 [expr {$cx + 0.25}] [expr {$cy + $end}]
        put_via via2 metal2 metal3 [expr {$cx - 0.25}] [expr {$cy - $end}]
        add_pin $top [expr {$cx + 0.25}] [expr {$cy + $end}]
        add_pin $bottom [expr {$cx - 0.25}] [expr {$cy - $end}]
        return [list [expr {$fx2 - $fx1}] [expr {$fy2 - $fy1}]]
    }

    # Magic turns a cell about its lower left corner, so the cell is turned
    # once to find the offset and then drawn again from the corrected corner.
    set cx [expr {$x + ($fy2 - $fy1) / 2.0}]
    set cy [expr {$y + ($fx2 - $fx1) / 2.0}]
    select cell $inst
    rotate 90
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    delete
    select clear
    set dx [expr {$cx - ($bx1 + $bx2) / 2.0}]
    set dy [expr {$cy - ($by1 + $by2) / 2.0}]
    box [snap [expr {$x + $dx}]] [snap [expr {$y + $dy}]] [snap [expr {$x + $dx}]] [snap [expr {$y + $dy}]]
    magic::gencell sg13g2::rppd $inst w $width l $length bar 0
    select cell $inst
    rotate 90
    select clear
    put_via via2 metal2 metal3 [expr {$cx + $end}] [expr {$cy - 0.18}]
    put_via via2 metal2 metal3 [expr {$cx - $end}] [expr {$cy + 0.18}]
    add_pin $top [expr {$cx + $end}] [expr {$cy - 0.18}]
    add_pin $bottom [expr {$cx - $end}] [expr {$cy + 0.18}]
    return [list [expr {$fy2 - $fy1}] [expr {$fx2 - $fx1}]]
}

# parts of each split device
set parts [dict create]
foreach row [concat $bottom_rows $left_rows $right_rows] {
    foreach entry $row {
        if {[string first / $entry] > 0} {
            dict incr parts [lindex [split $entry /] 0]
        }
    }
}

# an entry of a row: instance name, kind, size, nets and body
proc entry_device {entry} {
    global devices mos_size parts dummy_count
    if {[string match dummy:* $entry]} {
        set size [string range $entry 6 end]
        if {[dict exists $mos_size $size]} {
            set kind [lindex [dict get $mos_size $size] 0]
        } else {
            set kind rppd
        }
        set net [expr {$kind eq "pmos" ? "vdd" : "vss"}]
        return [list dummy_[incr dummy_count] $kind $size [list $net $net $net] $net 1 1]
    }
    lassign [split $entry /] name part
    lassign [dict get $devices $name] kind size nets
    set body [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    if {[llength $nets] > 3} {
        set body [lindex $nets 3]
    }
    set count 1
    set inst $name
    if {$part ne ""} {
        set count [dict get $parts $name]
        set inst ${name}_$part
    }
    return [list $inst $kind $size [lrange $nets 0 2] $body 0 $count]
}

# nets of a row, before it is placed
proc row_nets {entries} {
    global dummy_count
    set saved $dummy_count
    set nets {}
    foreach entry $entries {
        if {[string match gap:* $entry]} {
            continue
        }
        lassign [entry_device $entry] inst kind size device_nets
        lappend nets {*}[lrange $device_nets 0 [expr {$kind eq "rppd" ? 1 : 2}]]
    }
    set dummy_count $saved
    return [lsort -unique $nets]
}

# a row from its lower left corner, giving its top and right edge
proc place_row {entries x y} {
    global mos_size res_size ring_gap well_gap
    set top $y
    set last_well ""
    set first 1
    foreach entry $entries {
        if {[string match gap:* $entry]} {
            set x [expr {$x + [string range $entry 4 end]}]
            continue
        }
        lassign [entry_device $entry] inst kind size nets body dummy count
        set well [expr {$kind eq "pmos" ? $body : ""}]
        if {!$first && $well ne $last_well && ($well ne "" || $last_well ne "")} {
            set x [expr {$x + $well_gap - $ring_gap}]
        }
        set first 0
        set last_well $well
        if {$kind eq "rppd"} {
            lassign [dict get $res_size $size] width length across
            lassign [place_res $inst $width $length $across $nets $x $y] dx dy
        } else {
            lassign [dict get $mos_size $size] kind width length fingers
            if {$dummy} {
                set width [expr {$width / double($fingers)}]
                set fingers 1
            } elseif {$count > 1} {
                if {$fingers % $count} {
                    error "$inst: $fingers fingers do not split into $count parts"
                }
                set width [expr {$width / double($count)}]
                set fingers [expr {$fingers / $count}]
            }
            lassign [place_mos $inst $kind $width $length $fingers $nets $x $y] dx dy
            if {$dummy || [lindex $nets 0] eq $body} {
                tie_ring $inst $x $y
            }
        }
        set top [expr {max($top, $y + $dy)}]
        set x [expr {$x + $dx + $ring_gap}]
    }
    return [list $top [expr {$x - $ring_gap}]]
}

# nets in order with the outputs at the two ends
proc outputs_apart {nets} {
    global outputs
    lassign $outputs first last
    set nets [lsort -unique $nets]
    set middle [lmap net $nets {expr {$net in $outputs ? [continue] : $net}}]
    return [concat [expr {$first in $nets ? $first : {}}] $middle [expr {$last in $nets ? $last : {}}]]
}

# channel of M3 tracks above a row, one per net, with M4 risers from the pins
proc make_channel {nets top} {
    global pins power power_width track_width track_space channel_margin
    set level [expr {$top + $channel_margin}]
    set tracks [dict create]
    foreach net [outputs_apart [concat $nets [lmap pin $pins {lindex $pin 0}]]] {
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

# nets that both columns use meet on the last bottom row's tracks
set dummy_count 0
set left_nets [concat {*}[lmap row $left_rows {row_nets $row}]]
set right_nets [concat {*}[lmap row $right_rows {row_nets $row}]]
set shared [lsort -unique [lmap net $left_nets {expr {$net in $right_nets ? $net : [continue]}}]]

# bottom rows, then the left column, then the right column beside it
set channels {}
set y 0.0
set bottom_right 0.0
foreach row $bottom_rows {
    set pins {}
    lassign [place_row $row 0.0 $y] top right
    set bottom_right [expr {max($bottom_right, $right)}]
    set extra [expr {$row eq [lindex $bottom_rows end] ? $shared : {}}]
    lassign [make_channel $extra $top] tracks y
    lappend channels [list bottom $tracks $pins]
}
set column_base $y

set left_right 0.0
foreach row $left_rows {
    set pins {}
    lassign [place_row $row 0.0 $y] top right
    set left_right [expr {max($left_right, $right)}]
    lassign [make_channel {} $top] tracks y
    lappend channels [list left $tracks $pins]
}
set left_top $y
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
set block_top [expr {max($left_top, $y)}]

# caps in two columns over the devices, the gm caps on the left
set cap_span [expr {$cap_units * ($cap_unit + 1.2) + ($cap_units - 1) * 0.6}]
set cap_pitch [expr {$cap_span + $cap_gap}]
set cap_right [expr {2 * $cap_pitch - $cap_gap}]
set cap_base [expr {max(0.0, ($block_top - 2 * $cap_pitch + $cap_gap) / 2.0)}]

# M4 spines beside the columns for nets that leave their row and for ports
# (the bottom rows' tracks reach the spines on both sides)
set count [dict create]
foreach channel $channels {
    lassign $channel side tracks
    foreach net [dict keys $tracks] {
        dict lappend count $net $side
    }
}
foreach {cap cap_nets} $caps {
    lassign $cap_nets top_net bottom_net side
    dict lappend count $top_net $side
    dict lappend count $bottom_net $side
}
set spine_x [dict create]
set left_x -1.0
set far_x [expr {max($right_right, $cap_right) + 1.0}]
foreach net [outputs_apart [dict keys $count]] {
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
proc widen_span {key y} {
    global span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] lo hi
        dict set span $key [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set span $key [list $y $y]
    }
}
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
            widen_span $net,$spine_side $ty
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

# cap plates reach their spines at the height of the cap's middle
set cap_taps {}
set index 0
foreach {cap cap_nets} $caps {
    lassign $cap_nets top_net bottom_net side
    set column [expr {$side eq "left" ? 0 : 1}]
    set level [expr {$index % 2}]
    incr index
    set cap_x [expr {$column * $cap_pitch}]
    set cap_y [expr {$cap_base + $level * $cap_pitch}]
    set middle [expr {$cap_y + $cap_span / 2.0}]
    lappend cap_taps [list $cap $top_net $bottom_net $side $cap_x $cap_y $middle]
    widen_span $bottom_net,$side [expr {$middle - 4.0}]
    widen_span $top_net,$side [expr {$middle + 4.0}]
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

# bypass caps: the bottom plate on an M5 strap, the top plate on a TopMetal1
# strap down to an M5 pad, each to a via on its spine
foreach tap $cap_taps {
    lassign $tap cap top_net bottom_net side cap_x cap_y middle
    set centre_x [expr {$cap_x + $cap_span / 2.0}]
    box [snap [expr {$centre_x + 0.3}]] [snap [expr {$middle + 0.3}]] [snap [expr {$centre_x + 0.3}]] [snap [expr {$middle + 0.3}]]
    magic::gencell sg13g2::cap_cmim $cap w $cap_unit l $cap_unit nx $cap_units ny $cap_units \
        wmax $cap_unit lmax $cap_unit
    select clear

    # the generator joins the units of a column only, so bridge the columns
    set plate [expr {$cap_unit + 1.2}]
    for {set i 1} {$i < $cap_units} {incr i} {
        set gap_x [expr {$cap_x + $i * ($plate + 0.6) - 0.3}]
        for {set j 0} {$j < $cap_units} {incr j} {
            set unit_y [expr {$cap_y + $j * ($plate + 0.6) + $plate / 2.0}]
            put_rect metal5 [expr {$gap_x - 1.0}] [expr {$unit_y - 0.5}] [expr {$gap_x + 1.0}] [expr {$unit_y + 0.5}]
            put_rect metal6 [expr {$gap_x - 2.5}] [expr {$unit_y - 0.82}] [expr {$gap_x + 2.5}] [expr {$unit_y + 0.82}]
        }
    }
    set near [expr {$side eq "left" ? $cap_x + 1.0 : $cap_x + $cap_span - 1.0}]
    set outward [expr {$side eq "left" ? -1 : 1}]

    lassign [dict get $spine_x $bottom_net,$side] bx
    set strap_y [expr {$middle - 4.0}]
    put_via via4 metal4 metal5 $bx $strap_y
    put_rect metal5 [expr {$bx + $outward * 0.5}] [expr {$strap_y - 0.5}] $near [expr {$strap_y + 0.5}]

    lassign [dict get $spine_x $top_net,$side] tx
    set pad_y [expr {$middle + 4.0}]
    put_via via4 metal4 metal5 $tx $pad_y
    put_rect metal5 [expr {$tx - 0.5}] [expr {$pad_y - 1.05}] [expr {$tx + 0.5}] [expr {$pad_y + 1.05}]
    put_rect via5 [expr {$tx - 0.31}] [expr {$pad_y - 0.31}] [expr {$tx + 0.31}] [expr {$pad_y + 0.31}]
    put_rect metal6 [expr {$tx + $outward * 0.82}] [expr {$pad_y - 1.2}] $near [expr {$pad_y + 1.2}]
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
