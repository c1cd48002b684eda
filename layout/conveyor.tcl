# device table: kind, finger width (um), length (um), fingers, drain gate source
set devices {
  XMB   p 10  1   2   ib   ib  vdd
  XMR   p 10  1   2   nr   ib  vdd
  XMPAY p 10  1   3   spay ib  vdd
  XMPBY p 10  1   3   spby ib  vdd
  XMPAX p 10  1   3   spax ib  vdd
  XMPBX p 10  1   3   spbx ib  vdd
  XMPO  p 10  1   40  spo  ib  vdd
  XPY1  p 5   2   20  vss  y   spay
  XPY2  p 5   2   20  q    ref spby
  XPX1  p 5   2   20  vss  xs  spax
  XPX2  p 5   2   20  q    ref spbx
  XM15  p 6   0.5 10  x    q   spo
  XM16  p 6   0.5 10  z    ref spo
  XMNR  n 3   1   2   nr   nr  vss
  XMNAY n 3   1   3   snay nr  vss
  XMNBY n 3   1   3   snby nr  vss
  XMNAX n 3   1   3   snax nr  vss
  XMNBX n 3   1   3   snbx nr  vss
  XMNO  n 3   1   40  sno  nr  vss
  XNY1  n 4   2   8   vdd  y   snay
  XNY2  n 4   2   8   q    ref snby
  XNX1  n 4   2   8   vdd  xs  snax
  XNX2  n 4   2   8   q    ref snbx
  XM13  n 6   0.5 6   x    q   sno
  XM14  n 6   0.5 6   z    ref sno
}
set soft_devices {
  XPC1  p 10  1   24  ref  ib  vdd
  XPC2  p 10  1   24  z    ib  vdd
  XMTN  n 3   1   8   sn   nr  vss
  XMTP  n 3   1   40  sp   nr  vss
  XMN1  n 5   1   6   ref  z   sn
  XMN2  n 5   1   6   z    zlp sn
  XMP1  n 5   1   30  z    zh  sp
  XMP2  n 5   1   30  ref  zlp sp
}

# resistors (rppd, 0.5 um wide): length (um), segments, ends
set resistors {
  XRPY 30.5 2 spay spby
  XRPX 30.5 2 spax spbx
  XRNY 33.5 2 snay snby
  XRNX 33.5 2 snax snbx
}
set plain_resistors {
  XRZ  96   6  x  xz
}
set soft_resistors {
  XRZ  48   4  x  xz
  XRD1 155.2 8  z  zh
  XRD2 38.8  2  zh zlp
  XRLP 388   16 z  zlp
}

# mim caps: side (um), top plate, bottom plate
set caps {XCC {5 xz q}}
set soft_caps {XCC {9 xz q} XCLP {41 zlp ref}}

set ports {vdd vss y x xs z ref ib}

# routing pitch and clearances (um)
set track 0.7
set wire 0.3
set ringw 0.4
set gap 0.6

proc snap {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
  box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
  paint $layer
}

# via between metal n and n+1, with pads on both
proc via {n x y} {
  set h [expr {$n == 5 ? 0.31 : 0.1}]
  set p [expr {$n == 5 ? 0.65 : 0.15}]
  rect metal$n [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
  rect metal[expr {$n + 1}] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
  rect via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# one instance of a kit generator, origin at x y; one cell per parameter set.
# gencell places a new cell by its bounding box, so the first instance is
# removed again and every unit is placed by getcell at its origin
proc device {gen name x y params} {
  global made
  set p [dict merge [sg13g2::${gen}_defaults] $params]
  if {![info exists made($gen,$p)]} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$p
    set made($gen,$p) [instance list celldef $name]
    select cell $name
    delete
  }
  getcell $made($gen,$p) child 0 0 parent [snap $x]um [snap $y]um
  identify $name
}

proc dev {name field} {
  global table
  dict get $table $name $field
}

# fingers of two devices in ABBA order
proc abba {a b} {
  set out {}
  for {set i 0} {$i < 2 * [dev $a nf]} {incr i} {
    lappend out [expr {$i % 4 == 0 || $i % 4 == 3 ? $a : $b}]
  }
  return $out
}

proc rep {a} {lrepeat [dev $a nf] $a}

# split a finger sequence into diffusion islands that share a strip wherever
# neighbours share a net; each island: w l {strip nets} {gate nets}
proc islands {fingers} {
  set out {}
  set n [llength $fingers]
  for {set i 0} {$i < $n} {incr i} {
    set f [lindex $fingers $i]
    set d [dev $f d]; set s [dev $f s]
    set size [list [dev $f w] [dev $f l]]
    if {$i > 0 && $size eq $prevsize && [lindex $strips end] in [list $d $s]} {
      lappend strips [expr {[lindex $strips end] eq $d ? $s : $d}]
      lappend gates [dev $f g]
    } else {
      if {$i > 0} {lappend out [list {*}$prevsize $strips $gates]}
      set right $d
      if {$i + 1 < $n} {
        set next [lindex $fingers [expr {$i + 1}]]
        if {$s in [list [dev $next d] [dev $next s]] && $d ni [list [dev $next d] [dev $next s]]} {set right $s}
      }
      set strips [list [expr {$right eq $d ? $s : $d}] $right]
      set gates [list [dev $f g]]
    }
    set prevsize $size
  }
  lappend out [list {*}$prevsize $strips $gates]

  # dummies at both ends, every terminal on the end strip
  lassign [lindex $out 0] w l strips gates
  lset out 0 [list $w $l [linsert $strips 0 [lindex $strips 0]] [linsert $gates 0 -]]
  lassign [lindex $out end] w l strips gates
  lset out end [list $w $l [lappend strips [lindex $strips end]] [lappend gates -]]
  return $out
}

# greedy track assignment: points {net x ...}, spans grow to the net's spines
proc tracks {points} {
  global spine
  foreach pt $points {
    lassign $pt net x
    if {![info exists lo($net)]} {set lo($net) $x; set hi($net) $x}
    set lo($net) [expr {min($lo($net), $x)}]
    set hi($net) [expr {max($hi($net), $x)}]
  }
  set order {}
  foreach net [array names lo] {
    if {[dict exists $spine $net]} {
      foreach xs [dict get $spine $net] {
        set lo($net) [expr {min($lo($net), $xs)}]
        set hi($net) [expr {max($hi($net), $xs)}]
      }
    }
    lappend order [list $net $lo($net) $hi($net)]
  }
  set rows {}
  set slot {}
  foreach item [lsort -real -index 1 $order] {
    lassign $item net a b
    set k 0
    while {$k < [llength $rows] && [lindex $rows $k] > $a - 1.0} {incr k}
    if {$k == [llength $rows]} {lappend rows $b} else {lset rows $k $b}
    dict set slot $net [list $k [expr {$a - 0.35}] [expr {$b + 0.35}]]
  }
  return [list [llength $rows] $slot]
}

# draw a channel: tracks from y0 going in direction dir (+1 up, -1 down),
# a metal2 stub and via2 from each point {net x yfrom}; returns the far edge
proc channel {points y0 dir} {
  global track wire routes
  lassign [tracks $points] count slot
  dict for {net s} $slot {
    lassign $s k a b
    set y [expr {$y0 + $dir * (0.45 + $k * $track)}]
    rect metal3 $a [expr {$y - $wire / 2}] $b [expr {$y + $wire / 2}]
    lappend routes [list $net $a $b $y]
    dict set slot $net [list $k $a $b $y]
  }
  foreach pt $points {
    lassign $pt net x yfrom
    set y [lindex [dict get $slot $net] 3]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $yfrom)}] [expr {$x + 0.1}] [expr {max($y, $yfrom)}]
    via 2 $x $y
  }
  return [expr {$y0 + $dir * (0.3 + $count * $track)}]
}

proc ring {kind x1 y1 x2 y2} {
  global ringw
  set diff [expr {$kind eq "p" ? "hvnsubdiff" : "hvpsubdiff"}]
  set cont [expr {$kind eq "p" ? "hvnsubdiffcont" : "hvpsubdiffcont"}]
  set c [expr {$ringw / 2}]
  foreach {a b c2 d} [list $x1 $y1 $x2 [expr {$y1 + $ringw}] $x1 [expr {$y2 - $ringw}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + $ringw}] $y2 [expr {$x2 - $ringw}] $y1 $x2 $y2] {
    rect $diff $a $b $c2 $d
    rect metal1 $a $b $c2 $d
  }
  rect $cont [expr {$x1 + 0.5}] [expr {$y1 + $c - 0.08}] [expr {$x2 - 0.5}] [expr {$y1 + $c + 0.08}]
  rect $cont [expr {$x1 + 0.5}] [expr {$y2 - $c - 0.08}] [expr {$x2 - 0.5}] [expr {$y2 - $c + 0.08}]
  rect $cont [expr {$x1 + $c - 0.08}] [expr {$y1 + 0.5}] [expr {$x1 + $c + 0.08}] [expr {$y2 - 0.5}]
  rect $cont [expr {$x2 - $c - 0.08}] [expr {$y1 + 0.5}] [expr {$x2 - $c + 0.08}] [expr {$y2 - 0.5}]
  if {$kind eq "p"} {rect nwell [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]}
}

# one band of transistor groups of one kind; each group {x0 fingers} gets its
# own ring, gates go to tracks above and strips to tracks below
proc band {kind groups} {
  global top ringw gap track
  set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
  set gen [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]

  # islands and their x positions
  set plan {}
  set gpoints {}
  foreach g $groups {
    lassign $g x0 fingers
    set x [expr {$x0 + $ringw + 0.6}]
    set isl {}
    foreach i [islands $fingers] {
      lassign $i w l strips gates
      set pitch [expr {$l + 0.38}]
      set k [llength $gates]
      set cx [expr {$x + 0.15 + $k * $pitch / 2}]
      lappend isl [list $cx {*}$i]
      set j 0
      foreach net $gates {
        if {$net ne "-"} {lappend gpoints [list $net [expr {$cx + ($j + 0.5 - $k / 2.0) * $pitch}]]}
        incr j
      }
      set x [expr {$cx + $k * $pitch / 2 + 0.15 + $gap}]
    }
    set x1 [expr {$x - $gap + 0.6 + $ringw}]
    lappend plan [list $x0 $x1 $isl]
  }

  # gate channel first, then rows hang from the ring top
  lassign [tracks $gpoints] ngate
  set ringtop [expr {$top - 0.3 - $ngate * $track - 0.4}]
  set yt [expr {$ringtop - $ringw - 0.8}]
  set gstubs {}
  set spoints {}
  set ringbot $yt
  foreach p $plan {
    lassign $p x0 x1 isl
    set wmax 0
    foreach i $isl {
      lassign $i cx w l strips gates
      set wmax [expr {max($wmax, $w)}]
      set pitch [expr {$l + 0.38}]
      set k [llength $gates]
      device $gen M[incr ::count] $cx [expr {$yt - $w / 2.0 + 0.095}] \
        [list w $w l $l nf $k botc 0]
      set j 0
      foreach net $gates {
        set xg [expr {$cx + ($j + 0.5 - $k / 2.0) * $pitch}]
        if {$net ne "-"} {
          lappend gstubs [list $net $xg [expr {$yt + 0.2}]]
        } else {
          # dummy gate to its outer strip, over the top
          set xs [expr {$xg + ($j ? 0.5 : -0.5) * $pitch}]
          set xp [expr {$xg - ($j ? -1 : 1) * ($l / 2 - 0.11)}]
          rect metal2 [expr {$xs - 0.1}] [expr {$yt - 0.1}] [expr {$xs + 0.1}] [expr {$yt + 0.365}]
          rect metal2 [expr {min($xs, $xp)}] [expr {$yt + 0.075}] [expr {max($xs, $xp)}] [expr {$yt + 0.365}]
        }
        incr j
      }
      set j 0
      foreach net $strips {
        lappend spoints [list $net [expr {$cx + ($j - $k / 2.0) * $pitch}] [expr {$yt - $w + 0.2}]]
        incr j
      }
    }
    set rb [expr {$yt - $wmax - 0.6 - $ringw}]
    ring $kind $x0 $rb $x1 $ringtop
    set ringbot [expr {min($ringbot, $rb)}]
    foreach xr [list [expr {$x0 + $ringw / 2}] [expr {$x1 - $ringw / 2}]] {
      via 1 $xr [expr {$rb + $ringw / 2}]
      lappend spoints [list $rail $xr [expr {$rb + $ringw / 2}]]
    }
  }
  channel $gstubs [expr {$ringtop + 0.4}] 1
  set top [expr {[channel $spoints [expr {$ringbot - 0.4}] -1] - 0.3}]
}

# resistor band: each resistor a run of vertical segments joined in metal2,
# both ends at the bottom
proc resband {x0 list} {
  global top ringw
  set seg 0
  set points {}
  set lmax 0
  foreach {name len n a b} $list {set lmax [expr {max($lmax, $len / $n)}]}
  set ringtop [expr {$top - 0.4}]
  set y [expr {$ringtop - $ringw - 1.0 - 0.45 - $lmax / 2}]
  set x [expr {$x0 + $ringw + 1.2}]
  foreach {name len n a b} $list {
    set l [snap [expr {double($len) / $n}]]
    for {set i 0} {$i < $n} {incr i} {
      set xs [expr {$x + $i * 1.5}]
      device rppd ${name}_$i $xs $y [list w 0.5 l $l bar 0 guard 0]
      if {$i > 0} {
        set h [expr {$i % 2 ? 1 : -1}]
        set y1 [expr {$y + $h * ($l / 2 + 0.055)}]
        set y2 [expr {$y + $h * ($l / 2 + 0.425)}]
        rect metal2 [expr {$xs - 1.5 - 0.18}] [expr {min($y1, $y2)}] [expr {$xs + 0.18}] [expr {max($y1, $y2)}]
      }
    }
    lappend points [list $a $x [expr {$y - $l / 2 - 0.2}]]
    lappend points [list $b [expr {$x + ($n - 1) * 1.5}] [expr {$y - $l / 2 - 0.2}]]
    set x [expr {$x + $n * 1.5 + 0.5}]
  }
  set x1 [expr {$x - 0.5 - 1.5 + 1.2 + $ringw + 0.3}]
  set rb [expr {$y - $lmax / 2 - 0.45 - 1.0 - $ringw}]
  ring n $x0 $rb $x1 $ringtop
  foreach xr [list [expr {$x0 + $ringw / 2}] [expr {$x1 - $ringw / 2}]] {
    via 1 $xr [expr {$rb + $ringw / 2}]
    lappend points [list vss $xr [expr {$rb + $ringw / 2}]]
  }
  set top [expr {[channel $points [expr {$rb - 0.4}] -1] - 0.3}]
  return [expr {($ringtop + $rb) / 2}]
}

# mim cap at height y, top plate in TopMetal1 and bottom plate in Metal5, each
# to a spine of its net (the first unless given)
proc mim {name y {xt {}} {xb {}}} {
  global pins spine capsize
  lassign [dict get $capsize $name] side topnet botnet
  if {$xt eq ""} {set xt [lindex [dict get $spine $topnet] 0]}
  if {$xb eq ""} {set xb [lindex [dict get $spine $botnet] 0]}
  set x [expr {$xt - ($xt > $xb ? 1 : -1) * ($side / 2 + 2.0)}]
  device cap_cmim $name $x $y [list w $side l $side wmax 60 lmax 60]
  set s [expr {$xt > $x ? 1 : -1}]
  rect metal6 $x [expr {$y - 1}] [expr {$xt + $s * 1}] [expr {$y + 1}]
  via 5 $xt $y
  rect metal5 [expr {$xt - 0.65}] [expr {$y - 1.6}] [expr {$xt + 0.65}] [expr {$y + 0.65}]
  via 4 $xt [expr {$y - 1.3}]
  rect metal5 $x [expr {$y - 0.5}] [expr {$xb - $s * 0.15}] [expr {$y + 0.5}]
  via 4 $xb $y
  lappend pins [list $topnet $xt [expr {$y - 1.3}]] [list $botnet $xb $y]
}

# metal4 spines join every track of a net
proc spines {extra} {
  global spine routes
  dict for {net xs} $spine {
    foreach xsp $xs {
      set ys {}
      foreach r $routes {
        lassign $r n a b y
        if {$n eq $net && $a <= $xsp && $b >= $xsp} {lappend ys $y; via 3 $xsp $y}
      }
      foreach e $extra {
        lassign $e n xe ye
        if {$n eq $net && abs($xe - $xsp) < 0.01} {lappend ys $ye}
      }
      if {[llength $ys]} {
        rect metal4 [expr {$xsp - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$xsp + 0.15}] [tcl::mathfunc::max {*}$ys]
      }
    }
  }
}

proc conveyor {cell soft} {
  global devices soft_devices resistors plain_resistors soft_resistors caps soft_caps table top routes spine ports pins capsize
  set table {}
  set list $devices
  set res $resistors
  set capsize $caps
  if {$soft} {
    lappend list {*}$soft_devices
    lappend res {*}$soft_resistors
    set capsize [dict merge $caps $soft_caps]
  } else {
    lappend res {*}$plain_resistors
  }
  foreach {name kind w l nf d g s} $list {
    dict set table $name [dict create kind $kind w $w l $l nf $nf d $d g $g s $s]
  }
  load $cell
  set top 0
  set routes {}
  set pins {}

  # pmos: compressor loads, bias mirrors, input pairs and output pair
  if {$soft} {band p [list [list 32 [abba XPC1 XPC2]]]}
  band p [list [list 0 [concat [abba XMPAY XMPBY] [abba XMR XMB] [abba XMPAX XMPBX]]] [list 32 [rep XMPO]]]
  band p [list [list 0 [abba XPY1 XPY2]] [list 120 [abba XM15 XM16]]]
  band p [list [list 0 [abba XPX1 XPX2]]]

  # resistors and the miller cap between the rows
  set y [resband 0 $res]
  mim XCC $y

  # nmos: input pairs, output pair, bias mirrors, then the compressor
  band n [list [list 30 [abba XNX1 XNX2]] [list 120 [abba XM13 XM14]]]
  band n [list [list 30 [abba XNY1 XNY2]]]
  band n [list [list 0 [concat [abba XMNAY XMNBY] [rep XMNR] [abba XMNAX XMNBX]]] [list 32 [rep XMNO]]]
  if {$soft} {
    band n [list [list 0 [abba XMN1 XMN2]] [list 32 [abba XMP1 XMP2]]]
    band n [list [list 0 [concat [rep XMTN] [rep XMTP]]]]
    mim XCLP [expr {$top - 22.5}] {} -3.5
  }

  spines $pins
  foreach net $ports {
    set xs [lindex [dict get $spine $net] 0]
    set ys [lmap r $routes {if {[lindex $r 0] ne $net} continue; lindex $r 3}]
    box values ${xs}um [tcl::mathfunc::max {*}$ys]um ${xs}um [tcl::mathfunc::max {*}$ys]um
    label $net c metal4
    port make
  }
  select top cell
  writeall force $cell
  gds write $cell.gds
}

# metal4 spine columns (um)
set spine {
  vdd -1.5 vss -2.5
  spay 2 spby 3 spax 4 spbx 5 snay 6 snby 7 snax 8 snbx 9
  ib 20 nr 21 y 30 xs 31 ref 33 q 64.5 xz 70 x 76 spo 80 sno 80 z 84
  sn 12 sp 45 zh 72 zlp 88
}
# start from an empty folder, as stale .mag files would be read back
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]
conveyor iccii 0
dict lappend spine ref -3.5
conveyor iccii_soft 1
quit -noprompt
