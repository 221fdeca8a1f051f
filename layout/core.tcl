# core of the buffer, drawn from the kit's device generators
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

# drain gate source
array set pins {
    xmtn {tn vbn vss}         xmtp {tp vbp vdd}
    xmn1 {trim_a inp tn}      xmp1 {fo inp tp}
    xmn2 {trim_b inn tn}      xmp2 {fm inn tp}
    xmbt {nbt vbn vss}        xmdt {vbt vbt vdd}
    xmbtc {vbt vcn nbt}       xmsa {trim_a vbt vdd}
    xmmo {fo ym vss}          xmsb {trim_b vbt vdd}
    xmmm {fm ym vss}          xmca {pg vcp trim_a}
    xmco {ng vcn fo}          xmcb {ym vcp trim_b}
    xmcm {ym vcn fm}          xmop {out pg vdd}
    xmoffm {ym enb_h vss}     xmfp {ng vfp pg}
    xmon {out ng vss}         xmbp {n3 vbp vdd}
    xmfn {pg vfn ng}          xmbpc {vfn vcp n3}
    xmns2 {vfn vfn n1}        xmps2 {vfp vfp n2}
    xmns1 {n1 n1 vss}         xmps1 {n2 n2 vdd}
    xmbn {n4 vbn vss}         xmoffp {pg en_h vdd}
    xmbnc {vfp vcn n4}        xmofffp {vfp en_h vdd}
    xmoffn {ng enb_h vss}
    xmofffn {vfn enb_h vss}
    dn {vss vss vss}          dp {vdd vdd vdd}
}

set gap 0.5
set pitch 0.7
set tracks {}
set right 0

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc pad {layer x y {width 0.2} {height 0.2}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc mos {kind w l nf} {
    global made
    set key $kind/$w/$l/$nf
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::sg13_hv_${kind}mos \
            w $w l $l nf $nf topc 1 botc 0 guard 0 doports 0]
    }
    return $made($key)
}

proc place {cell x y {orient 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
}

# one row of devices: gate tracks above, source and drain tracks below
# bottom is the lowest edge of the band; returns the band's top edge
# With only the top gate contact drawn, the generator puts the diffusion 0.095 um
# below the cell origin and the gate strap 0.22 um above the diffusion, and the
# fingers 0.38 um plus l apart. The numbers below follow from that.
proc row {kind x bottom gates drains units} {
    global pins gap pitch tracks right
    set tallest 0
    foreach unit $units {
        set tallest [expr {max($tallest, [lindex $unit 1])}]
    }
    set y [expr {$bottom + 0.15 + ([llength $drains] - 1) * $pitch + 0.78}]
    set strap [expr {$y + $tallest + 0.365}]

    foreach unit $units {
        lassign $unit name w l nf
        lassign $pins($name) drain gate source
        set step [expr {$l + 0.38}]
        set half [expr {$nf * $step / 2.0 + 0.15}]
        set center [expr {$x + $half}]
        place [mos $kind $w $l $nf] $center [expr {$y + $w / 2.0 + 0.095}]

        for {set i 0} {$i <= $nf} {incr i} {
            set net [expr {$i % 2 ? $drain : $source}]
            set index [lsearch -exact $drains $net]
            if {$index < 0} {error "$name: no track for $net"}
            set column [expr {$center + ($i - $nf / 2.0) * $step}]
            set track [expr {$y - 0.78 - $index * $pitch}]
            rect m2 [expr {$column - 0.1}] [expr {$track - 0.15}] \
                [expr {$column + 0.1}] [expr {$y + $w / 2.0}]
            pad via2 $column $track
            lappend tracks [list $net $track $column]
        }

        for {set i 0} {$i < $nf} {incr i} {
            set index [lsearch -exact $gates $gate]
            if {$index < 0} {error "$name: no track for $gate"}
            set column [expr {$center + ($i + 0.5 - $nf / 2.0) * $step}]
            set track [expr {$strap + 0.6 + $index * $pitch}]
            rect m2 [expr {$column - 0.1}] [expr {$y + $w + 0.22}] \
                [expr {$column + 0.1}] [expr {$track + 0.15}]
            pad via2 $column $track
            lappend tracks [list $gate $track $column]
        }
        set x [expr {$x + 2 * $half + $gap}]
    }
    set right [expr {max($right, $x - $gap)}]
    return [expr {$strap + 0.6 + ([llength $gates] - 1) * $pitch + 0.15}]
}

# tie strip across a ring, on its centre line
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {
        lassign {hvpsc hvpsd} contact diffusion
    } else {
        lassign {hvnsc hvnsd} contact diffusion
    }
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc ring {kind x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    if {$kind eq "p"} {
        sg13g2::hvsubconn_guard_draw
    } else {
        sg13g2::hvnwell_draw
    }
}

# vias from metal 2 up to metal 5
proc stack {x y} {
    pad via2 $x $y
    pad m3 $x $y 0.4 0.4
    pad via3 $x $y
    pad m4 $x $y 0.4 0.4
    pad via4 $x $y
}

# label on a metal rectangle of the top cell
proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
}

cellname create core
load core
units microns

# nmos rows, output stage at the bottom and mirror on top
set bottom 1.2
set top [row n 0 $bottom {ng vfn n1} {vss out ng pg vfn n1} {
    {xmon 7.5 0.5 4} {xmfn 3 1 2} {xmns2 2 1 1} {xmns1 1.5 0.5 1}
}]
lappend nties [expr {$top + 1}]
set top [row n 0 [expr {$top + 2}] {vbn vcn enb_h} {vss nbt vbt n4 vfp ym ng vfn} {
    {xmbt 4 1 1} {xmbtc 4 1 2} {xmbn 4 1 1} {xmbnc 4 1 2}
    {xmoffm 1 0.45 1} {xmoffn 2 0.45 1} {xmofffn 1 0.45 1}
}]
lappend nties [expr {$top + 1}]

# input pair as abbaabba over baabbaab, one finger each, dummies at the ends
set top [row n 0 [expr {$top + 2}] {inp inn vbn vss} {vss tn trim_a trim_b} {
    {xmtn 6 1 2} {dn 10 2 1}
    {xmn1 10 2 1} {xmn2 10 2 1} {xmn2 10 2 1} {xmn1 10 2 1}
    {xmn1 10 2 1} {xmn2 10 2 1} {xmn2 10 2 1} {xmn1 10 2 1}
    {dn 10 2 1}
}]
lappend nties [expr {$top + 1}]
set top [row n 0 [expr {$top + 2}] {inp inn vbn vss} {vss tn trim_a trim_b} {
    {xmtn 6 1 2} {dn 10 2 1}
    {xmn2 10 2 1} {xmn1 10 2 1} {xmn1 10 2 1} {xmn2 10 2 1}
    {xmn2 10 2 1} {xmn1 10 2 1} {xmn1 10 2 1} {xmn2 10 2 1}
    {dn 10 2 1}
}]
lappend nties [expr {$top + 1}]

# lower mirror and its cascodes
set top [row n 0 [expr {$top + 2}] {ym vcn} {vss fo fm ng ym} {
    {xmmo 12 2 1} {xmmm 12 2 1} {xmmm 12 2 1} {xmmo 12 2 1} {xmmo 12 2 1} {xmmm 12 2 1}
    {xmco 12 1 2} {xmcm 12 1 2} {xmcm 12 1 2} {xmco 12 1 2} {xmco 12 1 2} {xmcm 12 1 2}
}]
lappend nties [expr {$top + 1}]
set top [row n 0 [expr {$top + 2}] {ym vcn} {vss fo fm ng ym} {
    {xmmm 12 2 1} {xmmo 12 2 1} {xmmo 12 2 1} {xmmm 12 2 1} {xmmm 12 2 1} {xmmo 12 2 1}
    {xmcm 12 1 2} {xmco 12 1 2} {xmco 12 1 2} {xmcm 12 1 2} {xmcm 12 1 2} {xmco 12 1 2}
}]
set ntop [expr {$top + 1.2}]
set nright $right
set right 0

# pmos rows in one well, input pair at the bottom
set pbottom [expr {$ntop + 3}]
set top [row p 0 [expr {$pbottom + 1.2}] {inp inn vbp vdd} {vdd tp fo fm} {
    {xmtp 12 1 3} {dp 15 1 1}
    {xmp1 15 1 2} {xmp2 15 1 2} {xmp2 15 1 2} {xmp1 15 1 2}
    {dp 15 1 1}
}]
lappend pties [expr {$top + 1}]
set top [row p 0 [expr {$top + 2}] {inp inn vbp vdd} {vdd tp fo fm} {
    {xmtp 12 1 3} {dp 15 1 1}
    {xmp2 15 1 2} {xmp1 15 1 2} {xmp1 15 1 2} {xmp2 15 1 2}
    {dp 15 1 1}
}]
lappend pties [expr {$top + 1}]

# upper sources and their cascodes
set top [row p 0 [expr {$top + 2}] {vbt vcp} {vdd vbt trim_a trim_b pg ym} {
    {xmdt 18 3 2}
    {xmsa 27 3 2} {xmsb 27 3 2} {xmsb 27 3 2} {xmsa 27 3 2} {xmsa 27 3 2} {xmsb 27 3 2}
    {xmca 27 1 2} {xmcb 27 1 2} {xmcb 27 1 2} {xmca 27 1 2}
}]
lappend pties [expr {$top + 1}]
set top [row p 0 [expr {$top + 2}] {vbt vcp} {vdd trim_a trim_b pg ym} {
    {xmsb 27 3 2} {xmsa 27 3 2} {xmsa 27 3 2} {xmsb 27 3 2} {xmsb 27 3 2} {xmsa 27 3 2}
    {xmcb 27 1 2} {xmca 27 1 2} {xmca 27 1 2} {xmcb 27 1 2}
}]
lappend pties [expr {$top + 1}]

set top [row p 0 [expr {$top + 2}] {pg vfp vbp vcp n2 en_h} {vdd out pg ng vfp n3 vfn n2} {
    {xmop 15 0.5 4} {xmfp 2 2 3} {xmbp 6 1 2} {xmbpc 12 1 2}
    {xmps2 2 2 1} {xmps1 3 0.5 1} {xmoffp 2 0.4 1} {xmofffp 1 0.4 1}
}]
set ptop [expr {$top + 1.2}]

# guard rings, and ties between the rows against latch-up
set left -1.5
set nedge [expr {$nright + 1.5}]
set pedge [expr {$right + 1.5}]
ring p $left 0 $nedge $ntop
foreach y $nties { tie p $left $nedge $y }
ring n $left $pbottom $pedge $ptop
foreach y $pties { tie n $left $pedge $y }

# One thick oxide area over both rings, because the pieces that Magic grows around
# each cell would leave gaps under the 0.86 um that TGO.e allows.
property MASKHINTS_THKOX "[grid [expr {$left - 0.45}]] -0.45 [grid [expr {max($nedge, $pedge) + 0.45}]] [grid [expr {$ptop + 0.45}]]"

# trunks in a channel left of the rings, widest first
set channel {
    vdd 1.0 vss 1.0 out 0.6 pg 0.3 ng 0.3 ym 0.3 trim_a 0.3 trim_b 0.3
    fo 0.3 fm 0.3 tp 0.3 tn 0.3 inp 0.3 inn 0.3 vbp 0.3 vbn 0.3 vcp 0.3 vcn 0.3
    vbt 0.3 nbt 0.3 vfp 0.3 vfn 0.3 n1 0.3 n2 0.3 n3 0.3 n4 0.3 en_h 0.3 enb_h 0.3
}
set x [expr {$left - 2}]
foreach {net width} $channel {
    set trunk($net) [expr {$x - $width / 2.0}]
    set thick($net) $width
    set x [expr {$x - $width - 0.7}]
}
set outside $x

foreach entry $tracks {
    lassign $entry net y column
    set key $net/$y
    if {![info exists reach($key)] || $column > $reach($key)} { set reach($key) $column }
}
foreach key [array names reach] {
    lassign [split $key /] net y
    set x $trunk($net)
    rect m3 [expr {$x - $thick($net) / 2.0 - 0.1}] [expr {$y - 0.15}] \
        [expr {$reach($key) + 0.25}] [expr {$y + 0.15}]
    pad via3 $x $y [expr {$thick($net) - 0.1}]
    lappend span($net) $y
}

# the n ring is tied to vdd where each vdd track crosses it
foreach key [array names reach] {
    lassign [split $key /] net y
    if {$net eq "vdd"} {
        pad m1 $left $y 0.36 0.36
        pad via1 $left $y
        pad m2 $left $y 0.4 0.4
        pad via2 $left $y
    }
}

# miller branches left of the channel, mirrored about the gap between the wells
set middle [expr {($ntop + $pbottom) / 2.0}]
set capx [expr {$outside - 30}]
set resx [expr {$capx + 25}]
set barx [expr {$capx + 29}]
set cap [magic::gencell_makecell sg13g2::cap_cmim w 40 l 40 doports 0]
set res [magic::gencell_makecell sg13g2::rppd w 1 l 11 bar 0 guard 0 doports 0]
place $cap $capx [expr {$middle + 22.1}]
place $cap $capx [expr {$middle - 22.1}] v
place $res $resx [expr {$middle + 8}]
place $res $resx [expr {$middle - 8}] v

# top plates join on a bar that drops to out on the axis
rect m6 [expr {$capx + 15}] [expr {$middle + 19.1}] [expr {$barx + 1}] [expr {$middle + 25.1}]
rect m6 [expr {$capx + 15}] [expr {$middle - 25.1}] [expr {$barx + 1}] [expr {$middle - 19.1}]
rect m6 [expr {$barx - 1}] [expr {$middle - 25.1}] [expr {$barx + 1}] [expr {$middle + 25.1}]
pad via5 $barx $middle 0.62 0.62
rect m5 [expr {$barx - 0.4}] [expr {$middle - 0.3}] [expr {$trunk(out) + 0.3}] [expr {$middle + 0.3}]
pad via4 $trunk(out) $middle
lappend span(out) $middle

# resistor heads: the outer one to its bottom plate, the inner one to the stage
foreach {sign net} {1 pg -1 ng} {
    set outer [expr {$middle + $sign * 13.74}]
    set inner [expr {$middle + $sign * 2.26}]
    stack $resx $outer
    rect m5 [expr {$capx + 20}] [expr {$outer - 0.3}] [expr {$resx + 0.3}] [expr {$outer + 0.3}]
    stack $resx $inner
    rect m5 [expr {$resx - 0.3}] [expr {$inner - 0.2}] [expr {$trunk($net) + 0.3}] [expr {$inner + 0.2}]
    pad via4 $trunk($net) $inner
    lappend span($net) $inner
}

# magic leaves the implant block of rppd out of its gds
set hints {}
foreach sign {1 -1} {
    set y [expr {$middle + $sign * 8}]
    lappend hints [grid [expr {$resx - 0.68}]] [grid [expr {$y - 6.11}]] \
        [grid [expr {$resx + 0.68}]] [grid [expr {$y + 6.11}]]
}
property MASKHINTS_EXTBLOCK $hints

# trunks over every track and tap of their net
foreach net [array names span] {
    set low [tcl::mathfunc::min {*}$span($net)]
    set high [tcl::mathfunc::max {*}$span($net)]
    set x $trunk($net)
    rect m4 [expr {$x - $thick($net) / 2.0}] [expr {$low - 0.3}] \
        [expr {$x + $thick($net) / 2.0}] [expr {$high + 0.3}]
}

# port labels
foreach net {vdd vss inp inn out vbn vbp vcn vcp en_h enb_h trim_a trim_b} {
    pin $net m4 $trunk($net) [tcl::mathfunc::max {*}$span($net)]
}
# sub is the p ring itself
pad m1 [expr {$left - 0.3}] 0 0.6 0.3
pin sub m1 [expr {$left - 0.3}] 0

file mkdir build/layout
select top cell
gds write build/layout/core.gds
quit -noprompt
