drc off
snap internal
units internal
load bodix_csa

set cells {}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::via${level}_draw
}

proc device {name type orient x y args} {
    global cells
    set params [dict merge [sky130::${type}_defaults] {nf 1 guard 0} $args]
    set key [list $type $params]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::$type {*}$params]
    }
    # shift cells with one gate contact by 0.18 um, because the generator centres each cell on its poly
    set top [dict get $params topc]
    set bottom [dict get $params botc]
    if {$top && !$bottom} {set y [expr {$y + 0.18}]}
    if {$bottom && !$top} {set y [expr {$y - 0.18}]}
    box values 0 0 0 0
    getcell [dict get $cells $key] $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# tap strip along its long side, contacts down the middle
proc tap {diff contact x0 y0 x1 y1} {
    rect $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set c [expr {($y0 + $y1) / 2.0}]
        rect $contact [expr {$x0 + 0.2}] [expr {$c - 0.085}] [expr {$x1 - 0.2}] [expr {$c + 0.085}]
        rect li [expr {$x0 + 0.12}] [expr {$c - 0.165}] [expr {$x1 - 0.12}] [expr {$c + 0.165}]
        rect mcon [expr {$x0 + 0.25}] [expr {$c - 0.085}] [expr {$x1 - 0.25}] [expr {$c + 0.085}]
        rect m1 [expr {$x0 + 0.19}] [expr {$c - 0.145}] [expr {$x1 - 0.19}] [expr {$c + 0.145}]
    } else {
        set c [expr {($x0 + $x1) / 2.0}]
        rect $contact [expr {$c - 0.085}] [expr {$y0 + 0.2}] [expr {$c + 0.085}] [expr {$y1 - 0.2}]
        rect li [expr {$c - 0.165}] [expr {$y0 + 0.12}] [expr {$c + 0.165}] [expr {$y1 - 0.12}]
        rect mcon [expr {$c - 0.085}] [expr {$y0 + 0.25}] [expr {$c + 0.085}] [expr {$y1 - 0.25}]
        rect m1 [expr {$c - 0.145}] [expr {$y0 + 0.19}] [expr {$c + 0.145}] [expr {$y1 - 0.19}]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set cap sky130_fd_pr__cap_mim_m3_1
set pitch 2.86
set outx 8.6

# mirror units over their self-cascodes
# stack, unit row y, cascode row y, 1 with the cascodes below, first unit x, roles
set stacks {
    top    14.15 12.85  1 4.68 {dummy load ref boost dummy}
    middle 10.31 11.61 -1 3.25 {dummy load load load load dummy}
    bottom  8.67  7.37  1 3.25 {dummy load load load load dummy}
}
foreach {stack yunit ycas s x0 roles} $stacks {
    if {$s > 0} {
        set unitgate {topc 1 botc 0}
        set casgate {topc 0 botc 1}
    } else {
        set unitgate {topc 0 botc 1}
        set casgate {topc 1 botc 0}
    }
    set actives {}
    set loads {}
    set drains {}
    for {set k 0} {$k < [llength $roles]} {incr k} {
        set role [lindex $roles $k]
        set xunit [expr {$x0 + $k * $pitch}]
        set xcas [expr {$xunit + 1.365}]
        device ${stack}_unit$k $pfet 0 $xunit $yunit w 1 l 2 {*}$unitgate
        device ${stack}_cascode$k $pfet 0 $xcas $ycas w 0.6 l 0.15 {*}$casgate

        # unit drain to cascode source
        rect m1 [expr {$xunit + 1.03}] [expr {min($yunit - $s*0.5, $ycas + $s*0.3)}] [expr {$xunit + 1.26}] [expr {max($yunit - $s*0.5, $ycas + $s*0.3)}]
        via 1 [expr {$xunit - 1.145}] $yunit

        # dummies tied to vdda
        if {$role eq "dummy"} {
            via 1 [expr {$xunit + 1.145}] $yunit
            rect m1 [expr {$xunit - 1.26}] [expr {min($yunit + $s*0.4, $yunit + $s*0.935)}] [expr {$xunit - 0.9}] [expr {max($yunit + $s*0.4, $yunit + $s*0.935)}]
            rect m1 [expr {$xcas - 0.335}] [expr {min($ycas + $s*0.3, $ycas + $s*0.53)}] [expr {$xcas + 0.335}] [expr {max($ycas + $s*0.3, $ycas + $s*0.53)}]
            rect m1 [expr {$xcas - 0.335}] [expr {min($ycas - $s*0.3, $ycas - $s*0.735)}] [expr {$xcas - 0.04}] [expr {max($ycas - $s*0.3, $ycas - $s*0.735)}]
            continue
        }
        lappend actives $k
        switch $role {
            load {
                via 1 [expr {$xunit + 1.145}] [expr {$yunit - $s*0.5}]
                via 1 [expr {$xcas + 0.22}] $ycas
                lappend loads [expr {$xunit + 1.145}]
                lappend drains [expr {$xcas + 0.22}]
            }
            ref {
                # diode, drain onto the gate line
                rect m1 [expr {$xcas + 0.04}] [expr {min($ycas - $s*0.3, $ycas - $s*0.735)}] [expr {$xcas + 0.335}] [expr {max($ycas - $s*0.3, $ycas - $s*0.735)}]
            }
            boost {
                # bst along the row to its spine
                via 1 [expr {$xcas + 0.22}] $ycas
                rect m2 [expr {$xcas + 0.22}] [expr {$ycas - 0.13}] 19.75 [expr {$ycas + 0.13}]
                via 1 19.75 $ycas
            }
        }
    }

    # gate lines to the ib_csa spine
    set first [expr {$x0 + [lindex $actives 0] * $pitch}]
    set last [expr {$x0 + [lindex $actives end] * $pitch}]
    set ygate [expr {$yunit + $s*0.82}]
    rect m1 [expr {$first - 0.98}] [expr {$ygate - 0.115}] [expr {$last + 0.98}] [expr {$ygate + 0.115}]
    via 1 $first $ygate
    rect m2 1.35 [expr {$ygate - 0.13}] $first [expr {$ygate + 0.13}]
    via 1 1.35 $ygate
    set ygate [expr {$ycas - $s*0.635}]
    rect m1 [expr {$first + 1.22}] [expr {$ygate - 0.1}] [expr {$last + 1.51}] [expr {$ygate + 0.1}]
    via 1 [expr {$first + 1.365}] $ygate
    rect m2 1.35 [expr {$ygate - 0.13}] [expr {$first + 1.365}] [expr {$ygate + 0.13}]
    via 1 1.35 $ygate

    # vdda, load_mid and out tracks
    rect m2 [expr {$x0 - 1.145}] [expr {$yunit - 0.13}] 20.4 [expr {$yunit + 0.13}]
    via 1 20.4 $yunit
    set ymid [expr {$yunit - $s*0.5}]
    rect m2 0.8 [expr {$ymid - 0.13}] [lindex $loads end] [expr {$ymid + 0.13}]
    via 1 0.8 $ymid
    rect m2 [expr {min([lindex $drains 0], $outx)}] [expr {$ycas - 0.07}] [expr {max([lindex $drains end], $outx)}] [expr {$ycas + 0.07}]
    via 2 $outx $ycas
}

# spines and the out strap
rect m1 0.65 7.91 0.95 13.78
rect m1 1.2 6.6 1.5 15.1
rect m1 19.6 1.87 19.9 12.98
rect m3 [expr {$outx - 0.15}] 2.8 [expr {$outx + 0.15}] 12.99

# bias diode and tail, ib_fb line on top
set yft 5.6
device fb_diode $pfet 0 4.6 $yft w 0.42 l 4 topc 1 botc 0
device tail $pfet 0 9.46 $yft w 0.42 l 4 topc 1 botc 0
rect m1 2.62 6.045 11.44 6.245
rect m1 6.63 5.7 6.86 6.1
rect m1 6.45 5.85 6.86 6.1
via 1 2.455 $yft
via 1 7.315 $yft
rect m2 2.455 [expr {$yft - 0.13}] 20.4 [expr {$yft + 0.13}]
via 1 20.4 $yft
rect m1 11.49 4.6 11.72 5.5
via 1 11.605 4.75

# discharge pair, common orientation, tail above it
set yd 3.9
device discharge_a $pfet_lvt 0 6.585 $yd w 0.42 l 6 topc 0 botc 1
device discharge_b $pfet_lvt 0 13.445 $yd w 0.42 l 6 topc 0 botc 1
rect m1 3.325 4.0 3.555 4.9
rect m1 10.185 4.0 10.415 4.9
via 1 3.44 4.75
via 1 10.3 4.75
rect m2 3.44 4.62 11.605 4.88
via 1 9.73 $yd
via 1 16.59 $yd
rect m2 16.46 3.71 17.04 4.09
rect m2 16.59 3.77 21.5 4.03
via 1 21.5 $yd

# input, cascode and booster devices
set yn 1.35
device input $nfet 90 5.44 $yn w 8 l 0.3
device cascode $nfet_lvt 90 5.44 2.45 w 4 l 0.15
device booster $nfet_lvt 90 14.64 $yn w 8 l 0.5

# drain_in to cascode and booster
rect m1 3.44 1.53 7.44 2.345
rect m1 8.9 1.53 9.44 1.99
rect m1 8.9 1.76 10.45 1.99
rect m1 10.25 1.2 10.45 1.99

# in down to the input gate
rect m2 9.67 1.35 9.93 3.9
via 1 9.8 $yn

# cascode drain to the out strap
rect m1 7.0 2.555 7.44 3.05
rect m1 7.0 2.82 [expr {$outx + 0.15}] 3.05
via 1 $outx 2.935
via 2 $outx 2.935

# pads on gate contacts below the met1.6 area
rect m1 0.8 1.205 1.28 1.495
rect m1 2.7 2.305 3.28 2.595
rect m1 7.6 2.305 8.2 2.595

# booster drain to the bst spine
rect m1 17.5 1.63 18.64 2.1
rect m1 17.5 1.87 19.9 2.1

# sources to the ring
rect m1 2.0 0.3 9.0 1.17
rect m1 11.0 0.3 18.0 1.07

# booster capacitor over the booster, bottom plate on vssa
set capb [magic::gencell_makecell sky130::$cap {*}[dict merge [sky130::${cap}_defaults] {w 2.1 l 2.1}]]
box values 0 0 0 0
getcell $capb child 0 0 parent 16.5um 1.5um
identify booster_cap
select clear
rect m4 16.0 2.3 16.6 3.45
rect m4 16.0 3.05 19.95 3.45
rect m3 19.45 2.95 20.05 3.55
via 3 19.75 3.25
via 2 19.75 3.25
via 1 19.75 3.25
via 2 17.3 0.45
via 1 17.3 0.3

# feedback capacitor alone in a vssa guard 1.4 um from the capm (capm.11), open where fb leaves
# gencell_makecell skips the kit's check, which would round the 1.58 um plate up to 2 um (capm.1 allows 1 um)
set capf [magic::gencell_makecell sky130::$cap {*}[dict merge [sky130::${cap}_defaults] {w 1.58 l 1.58}]]
box values 0 0 0 0
getcell $capf child 0 0 parent 13.0um 6.38um
identify feedback_cap
select clear
rect m3 9.78 3.89 12.55 4.19
rect m3 13.45 3.89 15.32 4.19
rect m3 9.78 8.57 15.32 8.87
rect m3 9.78 3.89 10.08 8.87
rect m3 15.02 3.89 15.32 8.87
rect m3 15.02 3.95 17.1 4.25
via 2 16.9 4.1

# fb and in routes
rect m3 12.85 3.2 13.15 5.5
via 2 13.0 3.355
via 1 13.0 3.355
rect m4 9.5 6.2 12.2 6.6
rect m4 9.5 2.9 10.1 6.6
rect m3 9.5 2.9 10.1 3.5
via 3 9.8 3.2
via 2 9.8 3.2

# substrate ring on vssa
set width 21.75
set height 16.85
tap psd psc 0 0 $width 0.5
tap psd psc 0 [expr {$height - 0.5}] $width $height
tap psd psc 0 0 0.5 $height
tap psd psc [expr {$width - 0.5}] 0 $width $height

# n-well with its vdda taps
rect nwell 1.78 3.2 20.79 15.9
tap nsd nsc 2.0 15.3 20.61 15.72
tap nsd nsc 20.19 3.6 20.61 15.72

# ports
pin in metal2 9.67 2.0 9.93 2.2
pin out metal3 8.45 5.0 8.75 5.2
pin fb metal1 14.0 3.255 14.3 3.455
pin bst metal1 19.6 8.0 19.9 8.2
pin cg metal1 3.05 2.35 3.25 2.55
pin vbl metal1 5.0 3.255 5.3 3.455
pin ib_csa metal1 1.2 10.0 1.5 10.2
pin ib_fb metal1 4.0 6.045 4.3 6.245
pin vdda metal1 20.3 10.0 20.5 10.2
pin vssa metal1 0.2 8.0 0.3 8.2

file mkdir build/layout
gds write build/layout/bodix_csa.gds
quit -noprompt
