# run from build/layout/ as `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# ../../layout/jamtank_oscillator.tcl`; the Makefile then adds EXTBlock and the rhigh nSD (scripts/gds_resistor_layers.py)
#
# Floorplan, bottom to top, left to right:
#   L  (left):    bank bias switches, enables, reference and bias legs, the gate-line filter resistors beside the
#                 charge-return capacitors, and on top the tail filter capacitors
#   SL (spines):  Metal4 spines of the nets shared between rows of L and C
#   C  (centre):  the tank column about its axis A: the two fixed capacitor halves, the seven bank branches, the
#                 three varactor segments, the core pair, the four tail quarters and the tail switch on top.
#                 tankp and tankn run as matched 4 um TopMetal1 lines at A -/+ 12 um from the coil pins at the
#                 bottom edge up to the core. The tankp half of each bank branch and varactor segment sits left of
#                 the axis.
#   SR (spines):  spines shared between C and R
#   R  (right):   varactor tap filters, tap string, the varactor settle inverter, the bank bias divider and on top
#                 the tail capacitors, whose tail track continues that of the upper tail quarters
# Each row of devices has a channel of Metal3 tracks below (drains, sources, bulks, plates) and one above (gates),
# reached by Metal4 drops. vdd and vss have wide spines in every spine column, joined by wide straps along the
# bottom and the top edge.

# device sizes, keyed by the schematic's instance path. MOS: w is the finger width, nf the fingers
# (the schematic's w is w * nf). Resistors and capacitors: the schematic's w and l.
array set SIZE {
  core.xm1a          {sg13_lv_pmos w 6 l 0.2 nf 16}
  core.xm1b          {sg13_lv_pmos w 6 l 0.2 nf 16}
  core.xm2a          {sg13_lv_pmos w 6 l 0.2 nf 16}
  core.xm2b          {sg13_lv_pmos w 6 l 0.2 nf 16}
  core.xdum1         {sg13_lv_pmos w 6 l 0.2 nf 2}
  core.xdum2         {sg13_lv_pmos w 6 l 0.2 nf 2}

  tail.xbip          {sg13_lv_pmos w 1 l 0.13 nf 1}
  tail.xbin          {sg13_lv_nmos w 0.5 l 0.13 nf 1}
  tail.xcip          {sg13_lv_pmos w 1 l 0.13 nf 1}
  tail.xcin          {sg13_lv_nmos w 0.5 l 0.13 nf 1}
  tail.xsip          {sg13_lv_pmos w 1 l 0.13 nf 1}
  tail.xsin          {sg13_lv_nmos w 0.5 l 0.13 nf 1}
  tail.xrefrs        {sg13_lv_pmos w 5 l 0.13 nf 4}
  tail.xref          {sg13_lv_pmos w 10 l 1 nf 10}
  tail.xrefsw        {sg13_lv_nmos w 5 l 0.13 nf 2}
  tail.xrefup        {sg13_lv_pmos w 1 l 0.13 nf 1}
  tail.xrfilt_1      {rhigh w 0.5 l 50}
  tail.xrfilt_2      {rhigh w 0.5 l 50}
  tail.xbypn         {sg13_lv_nmos w 5 l 0.13 nf 8}
  tail.xbypp         {sg13_lv_pmos w 5 l 0.13 nf 8}
  tail.xgateup       {sg13_lv_pmos w 1 l 0.13 nf 1}
  tail.xtailsw       {sg13_lv_pmos w 5 l 0.13 nf 48}
  tail.xtail_a       {sg13_lv_pmos w 10 l 1 nf 30}
  tail.xtail_b       {sg13_lv_pmos w 10 l 1 nf 30}
  tail.xtail_c       {sg13_lv_pmos w 10 l 1 nf 30}
  tail.xtail_d       {sg13_lv_pmos w 10 l 1 nf 30}
  tail.xleg_buf      {sg13_lv_pmos w 10 l 1 nf 2}
  tail.xleg_var      {sg13_lv_pmos w 8 l 1 nf 8}

  bank.xrtop_1       {rppd w 0.5 l 23}
  bank.xrtop_2       {rppd w 0.5 l 23}
  bank.xrtop_3       {rppd w 0.5 l 23}
  bank.xrtop_4       {rppd w 0.5 l 23}
  bank.xrtop_5       {rppd w 0.5 l 23}
  bank.xrbot_1       {rppd w 0.5 l 23}
  bank.xrbot_2       {rppd w 0.5 l 23}
  bank.xrbot_3       {rppd w 0.5 l 23}
  bank.xrbot_4       {rppd w 0.5 l 23}
  bank.xrbot_5       {rppd w 0.5 l 23}
  bank.xfoot         {sg13_lv_nmos w 1 l 0.13 nf 1}
  bank.xbias.xup     {sg13_lv_pmos w 0.5 l 0.13 nf 1}
  bank.xbias.xdown   {sg13_lv_nmos w 0.5 l 0.13 nf 1}
  bank.xu.xc         {cap_cmim w 6.9 l 6.9}
  bank.xu.xsw        {sg13_lv_nmos w 3 l 0.13 nf 8 guard 0}
  bank.xu.xrd_a      {rppd w 0.5 l 19 guard 0}
  bank.xu.xrd_b      {rppd w 0.5 l 19 guard 0}
  bank.xu.xrs_a      {rppd w 0.5 l 19 guard 0}
  bank.xu.xrs_b      {rppd w 0.5 l 19 guard 0}

  var.xsip           {sg13_lv_pmos w 1 l 0.13 nf 1}
  var.xsin           {sg13_lv_nmos w 0.5 l 0.13 nf 1}
  var.xrtap_hi       {rppd w 2 l 11.5}
  var.xrtap_lo       {rppd w 2 l 11.5}
  var.xrf_hi         {rhigh w 0.5 l 50.71}
  var.xrf_mid        {rhigh w 0.5 l 50.71}
  var.xbyp_hin       {sg13_lv_nmos w 4 l 0.13 nf 1}
  var.xbyp_hip       {sg13_lv_pmos w 4 l 0.13 nf 1}
  var.xbyp_midn      {sg13_lv_nmos w 4 l 0.13 nf 1}
  var.xbyp_midp      {sg13_lv_pmos w 4 l 0.13 nf 1}
  var.xcf            {cap_cmim w 28 l 28}
  var.xcs0           {cap_cmim w 19 l 19}
  var.xcs1           {cap_cmim w 7.5 l 7.5}
  var.xcs2           {cap_cmim w 11.6 l 11.6}
  var.xv0            {sg13_lv_pmos w 2 l 0.5 nf 18}
  var.xv1            {sg13_lv_pmos w 2 l 0.5 nf 7}
  var.xv2            {sg13_lv_pmos w 2 l 0.5 nf 16}
  var.xrg            {rppd w 1 l 11.5}

  tail.xcfilt        {cap_cmim w 29 l 29}
  tail.xctail        {cap_cmim w 26 l 26}
  tail.xcomp         {cap_cmim w 24 l 24}
  xcfix              {cap_cmim w 11.55 l 11.55}
}
# Repeated instances (tail.xcfilt0..15, tail.xctail0..1, tail.xcomp0..1, bank.xu0..xu2d, var.xcf_hi0..4,
# var.xv0p/n, xcfixp/n, bank.xu0.xcp/n ...) take the size of their family above, so that one edit changes every
# copy.

set AXIS_GAP 12.0      ;# tank lines at A -/+ this
set TANK_W 4.0         ;# width of the tank lines (TopMetal1)

# wire widths of the supplies and the tail current path
# The kit's process specification (libs.doc/doc/SG13G2_os_process_spec.pdf, 2.15 Maximum Current Densities)
# allows 1 mA/um on Metal1, 2 mA/um on Metal2-5, 15 mA/um on TopMetal1, 0.4 mA a Via1-4 and 1.4 mA a TopVia1
# for 11 years at 105 C. Halve them for 125 C (Black's equation, 0.9 eV, n = 2) and keep a margin of two. The tail
# current then runs in halves of 1.5 mA on 4 um of Metal3 and Metal4 with 64 cuts at each via array, the whole
# 3 mA on the 6 um vdd strap, the core's drains on 3 um, and each 0.75 mA tail quarter on 2 um.
array set TRACK_WIDTH {vdd 1.0 vss 1.0 tail 4.0 tailsource 4.0}
array set TRACK_WIDTH_ROW {
  C_sw,down,vdd 4.0 C_core,down,tankp 3.0 C_core,down,tankn 3.0 bottom,down,vdd 3.0 bottom,down,vss 3.0
  C_t3,down,tail 2.0 C_t3,down,tailsource 2.0 C_t2,down,tail 2.0 C_t2,down,tailsource 2.0 R9,down,tail 2.0
}
array set SPINE_WIDTH {vdd 3.0 vss 3.0}
array set STRAP_WIDTH {vdd 6.0 vss 3.0}
# tail nets, kept off the spines
set LOCAL {tail tailsource}
# devices whose every drain and source stripe gets its own stub
set STUB {core.xdum1 core.xm1a core.xm2a core.xm2b core.xm1b core.xdum2
          tail.xtailsw tail.xtail_a tail.xtail_b tail.xtail_c tail.xtail_d}

# Metal4 bars of the tail current path in the centre column {net x_from_axis width rows to_top_strap}
set BARS {}
foreach side {-1 1} {
  lappend BARS [list tail [expr {$side * 8.0}] 4.0 {C_core C_t3 C_t2} 0]
  lappend BARS [list tailsource [expr {$side * 23.5}] 4.0 {C_t3 C_t2 C_sw} 0]
  lappend BARS [list vdd [expr {$side * 5.0}] 4.0 {C_sw} 1]
}

# geometry helpers
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
  if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
  box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
}
proc clear {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
  if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
  box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  erase $layer
}
# Snap the centre, not the edges, or a via square can come out 5 nm short and lose its cut.
proc sq {layer x y h} {
  set x [g $x]; set y [g $y]
  rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# metal names by level: 1..5 Metal1-5, 6 TopMetal1
proc mname {i} { return [lindex {x metal1 metal2 metal3 metal4 metal5 metal6} $i] }
proc vname {i} { return [lindex {x via1 via2 via3 via4 via5} $i] }

# a via stack at (x, y) from metal level lo to hi, with pads that meet the minimum areas
proc stack {x y lo hi} {
  for {set i $lo} {$i <= $hi} {incr i} {
    if {$i == 6} { sq metal6 $x $y 0.9 } elseif {$i == 5 && $hi == 6} { sq metal5 $x $y 0.45 } \
    elseif {$i == 1} { sq metal1 $x $y 0.2 } else { sq [mname $i] $x $y 0.2 }
  }
  for {set i $lo} {$i < $hi} {incr i} {
    if {$i == 5} { sq via5 $x $y 0.31 } else { sq [vname $i] $x $y 0.1 }
  }
}

# a via stack over a rectangle, for the wide wires; Magic fills each via rectangle with cuts
proc stack_rect {x1 y1 x2 y2 lo hi} {
  for {set i $lo} {$i <= $hi} {incr i} { rect [mname $i] $x1 $y1 $x2 $y2 }
  for {set i $lo} {$i < $hi} {incr i} {
    set inset [expr {$i == 5 ? 0.45 : 0.06}]
    rect [vname $i] [expr {$x1+$inset}] [expr {$y1+$inset}] [expr {$x2-$inset}] [expr {$y2-$inset}]
  }
}

proc track_w {row dir net} {
  global TRACK_WIDTH TRACK_WIDTH_ROW
  if {[info exists TRACK_WIDTH_ROW($row,$dir,$net)]} { return $TRACK_WIDTH_ROW($row,$dir,$net) }
  if {[info exists TRACK_WIDTH($net)]} { return $TRACK_WIDTH($net) }
  return 0.3
}
# The core's sources meet the tail from above, over the gate strip, so that tail and tank stubs never run
# side by side below the pair.
proc stub_dir {path net} {
  if {[string match core.* $path] && $net eq "tail"} { return up }
  return down
}
proc spine_w {net} {
  global SPINE_WIDTH
  if {[info exists SPINE_WIDTH($net)]} { return $SPINE_WIDTH($net) }
  return 0.4
}

# devices: each placed device records its pins {net x y dir lowest_metal}; dir is down (channel below the
# row) or up (channel above)
proc size_of {path} {
  global SIZE
  if {[info exists SIZE($path)]} { return $SIZE($path) }
  # families: strip a trailing instance index or p/n side
  foreach pat {{^(.*\.xc(filt|tail|omp))[0-9]+$} {^(bank)\.xu[0-9a-d]+(\.xc)[pn]$} {^(bank)\.xu[0-9a-d]+(\..*)$}
               {^(var\.xcf)_(hi|mid)[0-9]$}
               {^(var\.xrg)[0-9][pn]$} {^(var\.x(cs|v)[0-9]?)[pn]$} {^(var\.xrf_(hi|mid))_[0-9]+$}
               {^(xcfix)[pn]$}} {
    if {[regexp $pat $path all a b]} {
      if {$a eq "bank"} { set key "bank.xu$b" } else { set key $a }
      if {[info exists SIZE($key)]} { return $SIZE($key) }
    }
  }
  regsub {\.xbias[0-9]} $path {.xbias} key
  if {[info exists SIZE($key)]} { return $SIZE($key) }
  error "no size for $path"
}

proc dev_kind {path} {
  if {[regexp {^bank\.xu[0-9a-d]+$} $path]} { return branch }
  return [lindex [size_of $path] 0]
}
proc dev_par {path name {def ""}} {
  set p [lrange [size_of $path] 1 end]
  if {[dict exists $p $name]} { return [dict get $p $name] }
  return $def
}

# footprint: {left right bottom top} about the placement point (x = centre, y = row base)
proc footprint {path} {
  set k [dev_kind $path]
  if {$k eq "branch"} {
    global capx
    set yr [lindex [bank_levels $path] 1]
    set half [expr {$capx + [dev_par $path.xcp w] + 1.2}]
    return [list $half $half -1.2 [expr {$yr + [dev_par $path.xrd_a l] + 1.06}]]
  }
  set guard [dev_par $path guard 1]
  if {[string match sg13_lv_* $k]} {
    set w [dev_par $path w]; set l [dev_par $path l]; set nf [dev_par $path nf]
    set hx [expr {$nf * ($l + 0.38) / 2.0}]
    if {$guard} { return [list [expr {$hx + 1.5}] [expr {$hx + 1.0}] -1.2 [expr {$w + 1.1}]] }
    return [list [expr {$hx + 1.5}] [expr {$hx + 0.4}] -1.2 [expr {$w + 0.6}]]
  } elseif {$k eq "rppd" || $k eq "rhigh"} {
    set w [dev_par $path w]; set l [dev_par $path l]
    if {$guard} { return [list [expr {$w/2 + 0.8}] [expr {$w/2 + 1.1}] -1.2 [expr {$l + 1.8}]] }
    return [list [expr {$w/2 + 0.4}] [expr {$w/2 + 0.4}] -1.2 [expr {$l + 1.8}]]
  } elseif {$k eq "cap_cmim"} {
    set w [dev_par $path w]
    return [list [expr {$w/2 + 0.6}] [expr {$w/2 + 0.6}] -1.2 [expr {$w + 3.5}]]
  }
  error "footprint $path"
}

# a bank branch's switch centre and the lower ends of its resistors, above the row base
proc bank_levels {path} {
  set hx [expr {[dev_par $path.xsw nf] * ([dev_par $path.xsw l] + 0.38) / 2.0}]
  set ys [expr {$hx + 2.55}]
  return [list $ys [expr {$ys + $hx + 0.96}]]
}

set PINS {}            ;# list of {row net x y dir lowest}
proc pin {row net x y dir lo} { global PINS; lappend PINS [list $row $net [g $x] [g $y] $dir $lo] }

set TANKLINE(tankp) 0
set TANKLINE(tankn) 0

# A tank line meets either plate of a capacitor through the same pair of tabs, one of TopMetal1 and one of
# Metal5 joined by TopVia1 under the line, so that tankp and tankn see the same wiring. The tab on the joined
# plate's layer runs 1 um onto the plate, the other stops where TopMetal1 keeps 1.64 um from the top plate.
proc tank_tab {plate xl x yc w} {
  set dir [expr {$xl > $x ? 1 : -1}]
  set edge [expr {$w / 2.0 + 0.6}]
  set onto [expr {$x + $dir * ($edge - 1.0)}]
  set short [expr {$x + $dir * ($edge + 0.84)}]
  set far [expr {$xl + $dir * 1.6}]
  if {$plate eq "top"} { set xtm $onto; set xm5 $short } else { set xtm $short; set xm5 $onto }
  rect metal6 $xtm [expr {$yc-1.2}] $far [expr {$yc+1.2}]
  rect metal5 $xm5 [expr {$yc-1.2}] $far [expr {$yc+1.2}]
  rect via5 [expr {$xl-1.15}] [expr {$yc-0.75}] [expr {$xl+1.15}] [expr {$yc+0.75}]
}

# one device at centre x, row base y0; conn is a dict of terminal -> net
proc place {row path x y0 conn} {
  global TANKLINE STUB TRACKY TRX
  set x [expr {round($x * 100) / 100.0}]
  set y0 [expr {round($y0 * 100) / 100.0}]
  set k [dev_kind $path]
  if {$k eq "branch"} { bank_branch $row $path $x $y0 $conn; return }
  set inst [string map {. _} $path]
  set guard [dev_par $path guard 1]
  if {[string match sg13_lv_* $k]} {
    set w [dev_par $path w]; set l [dev_par $path l]; set nf [dev_par $path nf]
    set p [expr {$l + 0.38}]
    set hx [expr {$nf * $p / 2.0}]
    set yc [expr {$y0 + $w / 2.0}]
    if {$guard} {
      set rx [expr {$hx + 0.51}]; set ry [expr {$w / 2.0 + 0.59}]
      box [g [expr {$x - $rx}]]um [g [expr {$yc - $ry}]]um [g [expr {$x - $rx}]]um [g [expr {$yc - $ry}]]um
      magic::gencell sg13g2::$k $inst w $w l $l nf $nf guard 1 conn_gates 1 viagate 0 glc 0 full_metal 0
    } else {
      set rx [expr {$hx + 0.15}]; set ry [expr {$w / 2.0 + 0.37}]
      box [g [expr {$x - $rx}]]um [g [expr {$yc - $ry}]]um [g [expr {$x - $rx}]]um [g [expr {$yc - $ry}]]um
      magic::gencell sg13g2::$k $inst w $w l $l nf $nf guard 0 conn_gates 1 viagate 0
    }
    # drains on even stripes, sources on odd
    set x0 [expr {$x - $hx}]
    if {[lsearch -exact $STUB $path] >= 0} {
      # every stripe of a current carrying device runs on Metal2 to its own wide track
      for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x0 + $i * $p}]
        set net [dict get $conn [expr {$i % 2 ? "S" : "D"}]]
        set dir [stub_dir $path $net]
        set ty $TRACKY($row,$dir,$net)
        set hw [expr {[track_w $row $dir $net] / 2.0}]
        if {$dir eq "down"} {
          rect metal2 [expr {$xi-0.1}] [expr {$y0+0.1}] [expr {$xi+0.1}] [expr {$ty-$hw}]
        } else {
          rect metal2 [expr {$xi-0.1}] [expr {$y0+$w-0.1}] [expr {$xi+0.1}] [expr {$ty+$hw}]
        }
        rect via2 [expr {$xi-0.1}] [expr {$ty-$hw+0.06}] [expr {$xi+0.1}] [expr {$ty+$hw-0.06}]
        lappend TRX($row,$dir,$net) $xi
      }
    } else {
      # strap both below the device on Metal3
      set dsel [dict exists $conn pick] ; set pick [expr {$dsel ? [dict get $conn pick] : 0}]
      set dxs {}; set sxs {}
      for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x0 + $i * $p}]
        if {$i % 2 == 0} {
          lappend dxs $xi
          rect metal2 [expr {$xi-0.1}] [expr {$y0+0.1}] [expr {$xi+0.1}] [expr {$y0-0.45}]
          sq via2 $xi [expr {$y0-0.25}] 0.1
        } else {
          lappend sxs $xi
          rect metal2 [expr {$xi-0.1}] [expr {$y0+0.1}] [expr {$xi+0.1}] [expr {$y0-1.15}]
          sq via2 $xi [expr {$y0-0.95}] 0.1
        }
      }
      rect metal3 [expr {[lindex $dxs 0]-0.1}] [expr {$y0-0.4}] [expr {[lindex $dxs end]+0.1}] [expr {$y0-0.1}]
      rect metal3 [expr {[lindex $sxs 0]-0.1}] [expr {$y0-1.1}] [expr {[lindex $sxs end]+0.1}] [expr {$y0-0.8}]
      set di [expr {2 * ($pick / 2)}]
      if {$di > $nf} { set di 0 }
      pin $row [dict get $conn D] [expr {$x0 + $di * $p}] [expr {$y0-0.25}] down 3
      pin $row [dict get $conn S] [expr {$x0 + ($di+1) * $p}] [expr {$y0-0.95}] down 3
    }
    # gate: the generator's Metal1 gate strip on top, carried left past the guard ring
    if {$nf == 1} {
      # the lone bottom gate contact's Metal1 is under the minimum area (M1.d): widen it
      rect metal1 [expr {$x-0.36}] [expr {$y0-0.30}] $x [expr {$y0-0.14}]
    }
    set gy [expr {$y0 + $w + 0.22}]
    set gx [expr {$x0 - 1.2}]
    rect metal1 $gx [expr {$gy-0.08}] $x [expr {$gy+0.08}]
    pin $row [dict get $conn G] $gx $gy up 1
    if {$guard} {
      set bx [expr {$x + $rx + 0.12}]
      rect metal1 [expr {$x + $rx - 0.08}] [expr {$yc-0.2}] [expr {$x + $rx + 0.32}] [expr {$yc+0.2}]
      set n [dict get $conn B]
      pin $row $n $bx $yc [stub_dir $path $n] 1
    }
  } elseif {$k eq "rppd" || $k eq "rhigh"} {
    set w [dev_par $path w]; set l [dev_par $path l]
    set yc [expr {$y0 + $l / 2.0 + 0.3}]
    if {$guard} {
      set rx [expr {$w / 2.0 + 0.56}]; set ry [expr {$l / 2.0 + 0.99}]
      box [g [expr {$x - $rx}]]um [g [expr {$yc - $ry}]]um [g [expr {$x - $rx}]]um [g [expr {$yc - $ry}]]um
      magic::gencell sg13g2::$k $inst w $w l $l bar 0 vias 0 guard 1 gtc 0 gbc 0 full_metal 0
      set bx [expr {$x + $rx + 0.12}]
      rect metal1 [expr {$x + $rx - 0.08}] [expr {$yc-0.2}] [expr {$x + $rx + 0.32}] [expr {$yc+0.2}]
      pin $row [dict get $conn B] $bx $yc down 1
    } else {
      set rx [expr {$w / 2.0}]; set ry [expr {$l / 2.0 + 0.43}]
      box [g [expr {$x - $rx}]]um [g [expr {$yc - $ry}]]um [g [expr {$x - $rx}]]um [g [expr {$yc - $ry}]]um
      magic::gencell sg13g2::$k $inst w $w l $l bar 0 vias 0 guard 0
    }
    set ct [expr {$l / 2.0 + 0.28}]
    rect metal1 [expr {$x-0.15}] [expr {$yc + $ct}] [expr {$x+0.15}] [expr {$yc + $l/2.0 + 1.3}]
    rect metal1 [expr {$x-0.15}] [expr {$yc - $ct}] [expr {$x+0.15}] [expr {$yc - $l/2.0 - 1.3}]
    pin $row [dict get $conn R1] $x [expr {$yc + $l/2.0 + 1.3}] up 1
    pin $row [dict get $conn R2] $x [expr {$yc - $l/2.0 - 1.3}] down 1
  } elseif {$k eq "cap_cmim"} {
    set w [dev_par $path w]
    set yb [expr {$y0 + 2.3}]
    set h [expr {$w / 2.0 + 0.6}]
    set yc [expr {$yb + $h}]
    box [g [expr {$x - $h}]]um [g $yb]um [g [expr {$x - $h}]]um [g $yb]um
    magic::gencell sg13g2::cap_cmim $inst w $w l $w
    set c1 [dict get $conn C1]; set c2 [dict get $conn C2]
    set side [expr {[dict exists $conn side] ? [dict get $conn side] : 1}]
    # top plate (TopMetal1)
    if {[info exists TANKLINE($c1)] && $TANKLINE($c1) != 0} {
      tank_tab top $TANKLINE($c1) $x $yc $w
    } else {
      set px [expr {$x - $side * $w / 4.0}]
      rect metal6 [expr {$px-1.0}] [expr {$yb+1.6}] [expr {$px+1.0}] [expr {$yb-3.4}]
      stack $px [expr {$yb-2.5}] 4 6
      pin $row $c1 $px [expr {$yb-2.5}] down 4
    }
    # bottom plate (Metal5)
    if {[info exists TANKLINE($c2)] && $TANKLINE($c2) != 0} {
      tank_tab bottom $TANKLINE($c2) $x $yc $w
    } else {
      set px [expr {$x + $side * $w / 4.0}]
      rect metal5 [expr {$px-0.4}] [expr {$yb+0.5}] [expr {$px+0.4}] [expr {$yb-1.5}]
      sq via4 $px [expr {$yb-1.2}] 0.1
      sq metal4 $px [expr {$yb-1.2}] 0.2
      pin $row $c2 $px [expr {$yb-1.2}] down 4
    }
  } elseif {$k eq "tie"} {
    # substrate tie strip across x, w long and h high: pSD tap with contacts and Metal1, tied down at both ends
    set w [dev_par $path w]; set h [dev_par $path h]
    rect psubdiff [expr {$x-$w/2.0}] $y0 [expr {$x+$w/2.0}] [expr {$y0+$h}]
    rect psubdiffcont [expr {$x-$w/2.0+0.1}] [expr {$y0+0.12}] [expr {$x+$w/2.0-0.1}] [expr {$y0+$h-0.12}]
    rect metal1 [expr {$x-$w/2.0+0.05}] [expr {$y0+0.05}] [expr {$x+$w/2.0-0.05}] [expr {$y0+$h-0.05}]
    foreach end {-1 1} { pin $row [dict get $conn B] [expr {$x + $end * ($w/2.0 - 0.5)}] [expr {$y0 + $h/2.0}] down 1 }
  }
}

# One bank branch about the axis at x. The switch is turned a quarter, so that its drains end in a strap on the
# tankp side and its sources in one on the tankn side, each running straight up into its bias resistors and
# across to its capacitor; only the gate, the bias and the tie go to the channels, whose tracks would otherwise
# run beside the drain and the source.
proc bank_branch {row path x y0 conn} {
  global CONN TANKLINE capx
  lassign [bank_levels $path] ys yr
  set ys [expr {$y0 + $ys}]; set yr [expr {$y0 + $yr}]
  set inst [string map {. _} $path]
  set sw $path.xsw
  set w [dev_par $sw w]; set l [dev_par $sw l]; set nf [dev_par $sw nf]
  set p [expr {$l + 0.38}]
  set hx [expr {$nf * $p / 2.0}]
  box [g [expr {$x - $w/2.0 - 0.37}]]um [g [expr {$ys - $hx - 0.15}]]um [g [expr {$x - $w/2.0 - 0.37}]]um [g [expr {$ys - $hx - 0.15}]]um
  magic::gencell sg13g2::[dev_kind $sw] ${inst}_xsw w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 \
    viadrn +40 viasrc -40
  select cell ${inst}_xsw
  rotate 90
  # Flatten the switch and keep each drain stripe's contacts on its left half and each source stripe's on its
  # right half: contacted along their whole length, neighbouring stripes face each other on Metal1 0.21 um apart
  # and couple about 4 fF across the open switch.
  flatten -nolabels -doinplace ${inst}_xsw
  set sx [expr {$w/2.0 + 1.25}]
  set xe [expr {$w/2.0 - 0.05}]
  for {set i 0} {$i <= $nf} {incr i} {
    set yi [expr {$ys + $hx - $i * $p}]
    set side [expr {$i % 2 ? 1 : -1}]
    clear ndc [expr {$x + $side * 0.2}] [expr {$yi-0.08}] [expr {$x - $side * $xe}] [expr {$yi+0.08}]
    rect ndiff [expr {$x + $side * 0.2}] [expr {$yi-0.08}] [expr {$x - $side * $xe}] [expr {$yi+0.08}]
    clear metal1 [expr {$x + $side * 0.13}] [expr {$yi-0.2}] [expr {$x - $side * $xe}] [expr {$yi+0.2}]
    rect metal1 [expr {$x + $side * 0.3}] [expr {$yi-0.15}] [expr {$x + $side * 0.13}] [expr {$yi+0.15}]
    rect metal2 [expr {$x + $side * ($w/2.0 - 0.2)}] [expr {$yi-0.1}] [expr {$x + $side * ($sx + 0.2)}] [expr {$yi+0.1}]
  }
  # gate strips joined below
  set gy [expr {$ys - $hx - 0.71}]
  foreach side {-1 1} {
    rect metal1 [expr {$x + $side * ($w/2.0 + 0.14)}] [expr {$ys - $hx}] [expr {$x + $side * ($w/2.0 + 0.3)}] [expr {$gy - 0.15}]
  }
  rect metal1 [expr {$x - $w/2.0 - 0.3}] [expr {$gy - 0.15}] [expr {$x + $w/2.0 + 0.3}] [expr {$gy + 0.15}]
  pin $row [dict get $conn G] $x $gy down 1
  place $row $path.tie $x [expr {$gy - 1.64}] [list B [dict get $conn B]]
  # bias resistor pairs, the switch's ends below
  set bias [dict get $conn bias]
  set rw [dev_par $path.xrd_a w]; set rl [dev_par $path.xrd_a l]
  set yc [expr {$yr + $rl/2.0 + 0.43}]
  set ylo [expr {$yc - $rl/2.0 - 0.28}]
  set yhi [expr {$yc + $rl/2.0 + 0.28}]
  set xb [expr {$sx - 1.8}]
  foreach side {-1 1} near {xrd_a xrs_a} far {xrd_b xrs_b} {
    foreach r [list $near $far] rx [list $sx $xb] {
      set xr [expr {$x + $side * $rx}]
      box [g [expr {$xr - $rw/2.0}]]um [g [expr {$yc - $rl/2.0 - 0.43}]]um [g [expr {$xr - $rw/2.0}]]um [g [expr {$yc - $rl/2.0 - 0.43}]]um
      magic::gencell sg13g2::[dev_kind $path.$r] ${inst}_$r w $rw l $rl bar 0 vias 0 guard 0
    }
    rect metal1 [expr {$x + $side * ($sx + 0.23)}] [expr {$yhi - 0.15}] [expr {$x + $side * ($xb - 0.23)}] [expr {$yhi + 0.15}]
    set xs [expr {$x + $side * $sx}]
    rect metal1 [expr {$xs - 0.15}] [expr {$ylo - 0.45}] [expr {$xs + 0.15}] [expr {$ylo + 0.08}]
    sq via1 $xs [expr {$ylo - 0.3}] 0.1
    rect metal2 [expr {$xs - 0.2}] [expr {$ys - $hx - 0.1}] [expr {$xs + 0.2}] [expr {$ylo - 0.15}]
  }
  rect metal1 [expr {$x - $xb - 0.23}] [expr {$ylo - 0.15}] [expr {$x + $xb + 0.23}] [expr {$ylo + 0.15}]
  pin $row $bias $x $ylo up 1
  # capacitors, bottom plates joined by Metal4 level with the switch's centre
  set wc [dev_par $path.xcp w]; set lc [dev_par $path.xcp l]
  set yb [expr {$ys - 1.5}]
  foreach side {-1 1} c {xcp xcn} {
    set xs [expr {$x + $side * $sx}]
    stack_rect [expr {$xs - 0.2}] [expr {$ys - 0.4}] [expr {$xs + 0.2}] [expr {$ys + 0.4}] 2 4
    set xv [expr {$x + $side * ($capx - 1.1)}]
    rect metal4 $xs [expr {$ys - 0.3}] [expr {$xv + $side * 0.2}] [expr {$ys + 0.3}]
    rect metal5 [expr {$x + $side * ($capx - 1.5)}] [expr {$ys - 0.5}] [expr {$x + $side * ($capx + 0.5)}] [expr {$ys + 0.5}]
    rect metal4 [expr {$xv - 0.25}] [expr {$ys - 0.45}] [expr {$xv + 0.25}] [expr {$ys + 0.45}]
    rect via4 [expr {$xv - 0.1}] [expr {$ys - 0.35}] [expr {$xv + 0.1}] [expr {$ys + 0.35}]
    set xm [expr {$x + $side * ($capx + $wc/2.0 + 0.6)}]
    box [g [expr {$xm - $wc/2.0 - 0.6}]]um [g $yb]um [g [expr {$xm - $wc/2.0 - 0.6}]]um [g $yb]um
    magic::gencell sg13g2::cap_cmim ${inst}_$c w $wc l $lc
    tank_tab top $TANKLINE([dict get $CONN($path.$c) C1]) $xm [expr {$yb + $lc/2.0 + 0.6}] $wc
  }
}

# connectivity from the schematic
proc mos {d g s b} { return [list D $d G $g S $s B $b] }
proc res {r1 r2} { return [list R1 $r1 R2 $r2 B vss] }
proc cap {c1 c2} { return [list C1 $c1 C2 $c2] }

array set CONN {}
# core: common-centroid pair A B B A with a dummy at each end, wells at the tail node
set CONN(core.xdum1) [mos tail tail tail tail]
set CONN(core.xm1a)  [concat [mos tankp tankn tail tail] pick 8]
set CONN(core.xm2a)  [concat [mos tankn tankp tail tail] pick 8]
set CONN(core.xm2b)  [concat [mos tankn tankp tail tail] pick 8]
set CONN(core.xm1b)  [concat [mos tankp tankn tail tail] pick 8]
set CONN(core.xdum2) [mos tail tail tail tail]
# tail
set CONN(tail.xbip)   [mos bias_n bias_en vdd vdd]
set CONN(tail.xbin)   [mos bias_n bias_en vss vss]
set CONN(tail.xcip)   [mos core_n core_en vdd vdd]
set CONN(tail.xcin)   [mos core_n core_en vss vss]
set CONN(tail.xsip)   [mos t_settle_n settle vdd vdd]
set CONN(tail.xsin)   [mos t_settle_n settle vss vss]
set CONN(tail.xrefrs) [mos refsource vss vdd vdd]
set CONN(tail.xref)   [mos diode diode refsource vdd]
set CONN(tail.xrefsw) [mos diode bias_en iref vss]
set CONN(tail.xrefup) [mos diode bias_en vdd vdd]
set CONN(tail.xrfilt_1) [res diode rf1]
set CONN(tail.xrfilt_2) [res gate rf1]
set CONN(tail.xbypn)  [mos diode settle gate vss]
set CONN(tail.xbypp)  [mos diode t_settle_n gate vdd]
for {set i 0} {$i < 16} {incr i} { set CONN(tail.xcfilt$i) [cap gate vdd] }
set CONN(tail.xgateup) [mos gate bias_en vdd vdd]
set CONN(tail.xtailsw) [mos tailsource core_n vdd vdd]
foreach s {a b c d} { set CONN(tail.xtail_$s) [mos tail gate tailsource vdd] }
foreach i {0 1} { set CONN(tail.xctail$i) [cap tail vss] }
foreach i {0 1} { set CONN(tail.xcomp$i) [cap gate core_n] }
set CONN(tail.xleg_buf) [mos ibuf gate vdd vdd]
set CONN(tail.xleg_var) [mos ivar diode vdd vdd]
# bank
set CONN(bank.xrtop_1) [res vdd rt1]
set CONN(bank.xrtop_2) [res rt2 rt1]
set CONN(bank.xrtop_3) [res rt2 rt3]
set CONN(bank.xrtop_4) [res rt4 rt3]
set CONN(bank.xrtop_5) [res rt4 divider]
set CONN(bank.xrbot_1) [res divider rb1]
set CONN(bank.xrbot_2) [res rb2 rb1]
set CONN(bank.xrbot_3) [res rb2 rb3]
set CONN(bank.xrbot_4) [res rb4 rb3]
set CONN(bank.xrbot_5) [res rb4 foot]
set CONN(bank.xfoot) [mos foot bias_en vss vss]
foreach i {0 1 2} {
  set CONN(bank.xbias$i.xup)   [mos bias$i b$i divider divider]
  set CONN(bank.xbias$i.xdown) [mos bias$i b$i vss vss]
}
foreach {u bit} {u0 0 u1a 1 u1b 1 u2a 2 u2b 2 u2c 2 u2d 2} {
  # the branch's gate, bias and tie nets; its drain, source and resistor middles are drawn in place
  set CONN(bank.x$u)     [list G b$bit bias bias$bit B vss]
  set CONN(bank.x$u.xcp) [cap tankp drain_$u]
  set CONN(bank.x$u.xcn) [cap tankn source_$u]
}
# varactor
set CONN(var.xsip) [mos v_settle_n settle vdd vdd]
set CONN(var.xsin) [mos v_settle_n settle vss vss]
set CONN(var.xrtap_hi) [res ivar string_mid]
set CONN(var.xrtap_lo) [res string_mid vss]
set prev ivar
for {set i 1} {$i <= 10} {incr i} {
  set next [expr {$i == 10 ? "tap_hi" : "h$i"}]
  if {$i % 2} { set CONN(var.xrf_hi_$i) [res $prev $next] } else { set CONN(var.xrf_hi_$i) [res $next $prev] }
  set prev $next
}
set prev string_mid
for {set i 1} {$i <= 10} {incr i} {
  set next [expr {$i == 10 ? "tap_mid" : "m$i"}]
  if {$i % 2} { set CONN(var.xrf_mid_$i) [res $prev $next] } else { set CONN(var.xrf_mid_$i) [res $next $prev] }
  set prev $next
}
set CONN(var.xbyp_hin)  [mos ivar settle tap_hi vss]
set CONN(var.xbyp_hip)  [mos ivar v_settle_n tap_hi vdd]
set CONN(var.xbyp_midn) [mos string_mid settle tap_mid vss]
set CONN(var.xbyp_midp) [mos string_mid v_settle_n tap_mid vdd]
for {set i 0} {$i < 5} {incr i} {
  set CONN(var.xcf_hi$i)  [cap tap_hi vss]
  set CONN(var.xcf_mid$i) [cap tap_mid vss]
}
foreach {s tap} {0 vss 1 tap_mid 2 tap_hi} {
  set CONN(var.xcs${s}p) [cap tankp gate${s}p]
  set CONN(var.xcs${s}n) [concat [cap tankn gate${s}n] side -1]
  set CONN(var.xv${s}p)  [mos vtune gate${s}p vtune vtune]
  set CONN(var.xv${s}n)  [mos vtune gate${s}n vtune vtune]
  set CONN(var.xrg${s}p) [res $tap gate${s}p]
  set CONN(var.xrg${s}n) [res $tap gate${s}n]
}
set CONN(xcfixp) [cap tankp tankn]
set CONN(xcfixn) [cap tankn tankp]

# rows: name, region (L, C or R) and devices. L and R place left to right with a 2 um gap, C at the given
# offset from the axis.
set ROWS {}
proc row {name region devs} { global ROWS; lappend ROWS [list $name $region $devs] }

# left region, bottom to top; the filter capacitors end level with the tail
row L1 L {bank.xfoot bank.xbias0.xup bank.xbias0.xdown bank.xbias1.xup bank.xbias1.xdown bank.xbias2.xup
          bank.xbias2.xdown}
row L2 L {tail.xbip tail.xbin tail.xcip tail.xcin tail.xsip tail.xsin tail.xrefup tail.xgateup tail.xleg_buf}
row L3 L {tail.xref tail.xrefrs tail.xrefsw tail.xbypn tail.xbypp tail.xleg_var}
row L_filter L {tail.xrfilt_1 tail.xrfilt_2 tail.xcomp0 tail.xcomp1}
for {set i 0} {$i < 16} {incr i 2} { row L_cf$i L [list tail.xcfilt$i tail.xcfilt[expr {$i + 1}]] }
# centre column: offsets from the axis; the tankp half left, the tankn half right
set capx [expr {$AXIS_GAP + $TANK_W/2 + 2.5}]
# the fixed capacitor's halves one above the other, each the other's mirror image about the axis
row C0 C [list xcfixp 0]
row C1 C [list xcfixn 0]
foreach u {u0 u1a u1b u2a u2b u2c u2d} { row C_$u C [list bank.x$u 0] }
foreach s {2 1 0} {
  set nf [dev_par var.xv$s nf]
  set wc [dev_par var.xcs$s w]
  set xr 2.2
  set xv [expr {$xr + 1.6 + $nf * 0.88 / 2 + 1.5}]
  set xcs [expr {max($capx, $xv + $nf * 0.88 / 2 + 1.0 + 2.0) + $wc/2 + 0.6}]
  row C_v$s C [list var.xcs${s}p [expr {-$xcs}] var.xv${s}p [expr {-$xv}] var.xrg${s}p [expr {-$xr}] \
                    var.xrg${s}n $xr var.xv${s}n $xv var.xcs${s}n $xcs]
}
row C_core C {core.xdum1 -31.0 core.xm1a -21.3 core.xm2a -7.1 core.xm2b 7.1 core.xm1b 21.3 core.xdum2 31.0}
row C_t3 C {tail.xtail_a -23.5 tail.xtail_b 23.5}
row C_t2 C {tail.xtail_c -23.5 tail.xtail_d 23.5}
row C_sw C {tail.xtailsw 0}
# right region
row R0 R {var.xcf_hi0 var.xcf_hi1}
row R1 R {var.xcf_hi2 var.xcf_hi3}
row R2 R {var.xcf_hi4 var.xcf_mid0}
row R3 R {var.xcf_mid1 var.xcf_mid2}
row R4 R {var.xcf_mid3 var.xcf_mid4}
row R5 R {var.xrtap_hi var.xrtap_lo var.xsip var.xsin var.xbyp_hin var.xbyp_hip var.xbyp_midn var.xbyp_midp}
row R6 R {var.xrf_hi_1 var.xrf_hi_2 var.xrf_hi_3 var.xrf_hi_4 var.xrf_hi_5 var.xrf_hi_6 var.xrf_hi_7
          var.xrf_hi_8 var.xrf_hi_9 var.xrf_hi_10}
row R7 R {var.xrf_mid_1 var.xrf_mid_2 var.xrf_mid_3 var.xrf_mid_4 var.xrf_mid_5 var.xrf_mid_6
          var.xrf_mid_7 var.xrf_mid_8 var.xrf_mid_9 var.xrf_mid_10}
row R8 R {bank.xrtop_1 bank.xrtop_2 bank.xrtop_3 bank.xrtop_4 bank.xrtop_5 bank.xrbot_1 bank.xrbot_2
          bank.xrbot_3 bank.xrbot_4 bank.xrbot_5}
row R9 R {tail.xctail0 tail.xctail1}

# the tie strips under the bank switches span the switch
array set SIZE {bank.xu.tie {tie w 4.0 h 0.4}}

# pass 1: nets of each channel
proc row_devs {r} {
  set region [lindex $r 1]; set devs [lindex $r 2]
  set out {}
  if {$region eq "C"} { foreach {d x} $devs { lappend out $d } } else { set out $devs }
  return $out
}
proc term_dirs {path} {
  global CONN
  set k [dev_kind $path]
  set c $CONN($path)
  set out {}
  if {[string match sg13_lv_* $k]} {
    foreach t {D S} { set n [dict get $c $t]; lappend out $n [stub_dir $path $n] }
    lappend out [dict get $c G] up
    if {[dev_par $path guard 1]} { set n [dict get $c B]; lappend out $n [stub_dir $path $n] }
  } elseif {$k eq "rppd" || $k eq "rhigh"} {
    lappend out [dict get $c R1] up [dict get $c R2] down
    if {[dev_par $path guard 1]} { lappend out vss down }
  } elseif {$k eq "cap_cmim"} {
    foreach t {C1 C2} { set n [dict get $c $t]; if {$n ne "tankp" && $n ne "tankn"} { lappend out $n down } }
  } elseif {$k eq "branch"} {
    lappend out [dict get $c G] down [dict get $c B] down [dict get $c bias] up
  }
  return $out
}

set PORTS {vdd vss iref vtune b0 b1 b2 bias_en settle core_en tankp tankn ibuf}
array set CHNETS {}    ;# "row,dir" -> nets
array set NETREG {}    ;# net -> regions
foreach r $ROWS {
  set name [lindex $r 0]; set region [lindex $r 1]
  set CHNETS($name,down) {}; set CHNETS($name,up) {}
  foreach d [row_devs $r] {
    foreach {n dir} [term_dirs $d] {
      if {[lsearch -exact $CHNETS($name,$dir) $n] < 0} { lappend CHNETS($name,$dir) $n }
      if {![info exists NETREG($n)] || [lsearch -exact $NETREG($n) $region] < 0} { lappend NETREG($n) $region }
    }
  }
}
# which nets need spines: in more than one channel, or a port
array set NCH {}
foreach key [array names CHNETS] { foreach n $CHNETS($key) { incr NCH($n) } }
array set SPCOLS {}
foreach n [lsort [array names NCH]] {
  if {$n eq "tankp" || $n eq "tankn" || [lsearch -exact $LOCAL $n] >= 0} continue
  if {$NCH($n) < 2 && [lsearch -exact $PORTS $n] < 0} continue
  if {$n eq "vdd" || $n eq "vss"} { set SPCOLS($n) {LL LC RC RR}; continue }
  set regs $NETREG($n)
  set cols {}
  if {[lsearch $regs L] >= 0} { lappend cols LL }
  if {[lsearch $regs C] >= 0} {
    if {[lsearch $regs L] >= 0 || [lsearch $regs R] < 0} { lappend cols LC } else { lappend cols RC }
  }
  if {[lsearch $regs R] >= 0} { lappend cols RR }
  set SPCOLS($n) $cols
}
# order channel tracks: tank nets farthest from the row
foreach key [array names CHNETS] {
  set a {}; set b {}
  foreach n $CHNETS($key) { if {$n eq "tankp" || $n eq "tankn"} { lappend b $n } else { lappend a $n } }
  if {[string match C_core,up $key]} {
    # the core's wide tail track between its two gate tracks, so that both couple to it alike
    set CHNETS($key) [concat tankn $a tankp]
  } else {
    set CHNETS($key) [concat $a [lsort $b]]
  }
}

# pass 2: x extents of regions, y of rows
set GAP 2.0
proc region_width {region} {
  global ROWS GAP
  set wmax 0
  foreach r $ROWS {
    if {[lindex $r 1] ne $region} continue
    set w 0
    foreach d [lindex $r 2] { set f [footprint $d]; set w [expr {$w + [lindex $f 0] + [lindex $f 1] + $GAP}] }
    set wmax [expr {max($wmax, $w)}]
  }
  return $wmax
}
set WL [region_width L]
set WR [region_width R]
set HALFC 46.5
array set SPX {}
array set NCOL {LL 0.3 LC 0.3 RC 0.3 RR 0.3}
foreach n [lsort [array names SPCOLS]] {
  foreach c $SPCOLS($n) {
    set SPX($c,$n) [expr {$NCOL($c) + [spine_w $n] / 2.0}]
    set NCOL($c) [expr {$NCOL($c) + [spine_w $n] + 0.6}]
  }
}
set X0(LL) [expr {$WL + 3.0}]
set X0(LC) [expr {$X0(LL) + $NCOL(LL) + 1.7}]
set XA     [expr {$X0(LC) + $NCOL(LC) + 2.7 + $HALFC}]
set X0(RC) [expr {$XA + $HALFC + 3.0}]
set X0(RR) [expr {$X0(RC) + $NCOL(RC) + 1.7}]
set XR     [expr {$X0(RR) + $NCOL(RR) + 2.7}]
foreach key [array names SPX] { lassign [split $key ,] c n; set SPX($key) [expr {$X0($c) + $SPX($key)}] }
set TANKLINE(tankp) [expr {$XA - $AXIS_GAP}]
set TANKLINE(tankn) [expr {$XA + $AXIS_GAP}]

# nets of the bottom channel: spines in both columns
set BOT {}
foreach n [lsort [array names SPCOLS]] { if {[llength $SPCOLS($n)] > 1} { lappend BOT $n } }
set YBOT 2.0
array set BOTY {}
set yb [expr {$YBOT - 0.15}]
foreach n $BOT {
  set tw [track_w bottom down $n]
  set BOTY($n) [expr {$yb + $tw / 2.0}]
  set yb [expr {$yb + $tw + 0.5}]
}
set Y0 [expr {$yb + 2.15}]

load jamtank_oscillator -silent
box 0 0 0 0

array set YCUR {L 0 C 0 R 0}
set YCUR(L) $Y0; set YCUR(C) $Y0; set YCUR(R) $Y0
array set TRACKY {}    ;# "row,dir,net" -> y
array set TRX {}       ;# "row,dir,net" -> x of everything that lands on the track
array set TANK_SPAN {}     ;# tank tracks: "row,dir,net" -> x extent about the axis
array set ROWY {}
foreach r $ROWS {
  set name [lindex $r 0]; set region [lindex $r 1]
  set down_height 0; foreach n $CHNETS($name,down) { set down_height [expr {$down_height + [track_w $name down $n] + 0.5}] }
  set up_height 0; foreach n $CHNETS($name,up) { set up_height [expr {$up_height + [track_w $name up $n] + 0.5}] }
  set top 0; set bot 0
  foreach d [row_devs $r] { set f [footprint $d]; set top [expr {max($top, [lindex $f 3])}] }
  if {$name eq "C0"} {
    set y0 [expr {$YCUR(C) + 1.0}]
  } else {
    set y0 [expr {$YCUR($region) + ($down_height > 0 ? $down_height + 2.0 : 0) + 1.5}]
  }
  if {$name eq "R9"} {
    # Lift the tail capacitors' row until its tail track lies level with that of C_t2, so that one straight
    # Metal3 track joins the capacitors to the tail quarters across the spines.
    set aligned [expr {$TRACKY(C_t2,down,tail) + 1.85 + [track_w $name down tail] / 2.0}]
    if {$aligned < $y0} { error "R9 lies above the tail track of C_t2" }
    set y0 $aligned
  }
  set ROWY($name) $y0
  set yt [expr {$y0 - 1.85}]
  foreach n $CHNETS($name,down) {
    set tw [track_w $name down $n]
    set TRACKY($name,down,$n) [expr {$yt - $tw / 2.0}]
    set yt [expr {$yt - $tw - 0.5}]
  }
  set yb [expr {$y0 + $top + 1.35}]
  foreach n $CHNETS($name,up) {
    set tw [track_w $name up $n]
    set TRACKY($name,up,$n) [expr {$yb + $tw / 2.0}]
    set yb [expr {$yb + $tw + 0.5}]
  }
  set YCUR($region) [expr {$y0 + $top + ($up_height > 0 ? 1.5 + $up_height : 0) + 1.0}]
}

# supply straps along the top edge, vdd below vss
set YTOP [expr {max($YCUR(L), $YCUR(C), $YCUR(R)) + 1.0}]
set STRAP_Y(vdd) [expr {$YTOP + $STRAP_WIDTH(vdd) / 2.0}]
set STRAP_Y(vss) [expr {$YTOP + $STRAP_WIDTH(vdd) + 0.6 + $STRAP_WIDTH(vss) / 2.0}]

# pass 3: place and wire
foreach r $ROWS {
  set name [lindex $r 0]; set region [lindex $r 1]; set devs [lindex $r 2]
  set y0 $ROWY($name)
  if {$region eq "C"} {
    foreach {d dx} $devs { place $name $d [expr {$XA + $dx}] $y0 $CONN($d) }
  } else {
    set x [expr {$region eq "L" ? 1.0 : $XR}]
    foreach d $devs {
      set f [footprint $d]
      set x [expr {$x + [lindex $f 0]}]
      place $name $d $x $y0 $CONN($d)
      set x [expr {$x + [lindex $f 1] + $GAP}]
    }
  }
}

# tank lines: TopMetal1 from the coil pins at the bottom edge to the core, clear of the tail above it
set YLINES 0
foreach key [array names TRACKY C_core,*,tank*] { set YLINES [expr {max($YLINES, $TRACKY($key) + 1.5)}] }
foreach n {tankp tankn} {
  set xl $TANKLINE($n)
  rect metal6 [expr {$xl - $TANK_W/2}] 0 [expr {$xl + $TANK_W/2}] $YLINES
}

# channels: Metal4 drops from the pins, Metal3 tracks, spines
array set SPY {}
proc spine_of {region n} {
  global SPX
  foreach c [dict get {L {LL} C {LC RC} R {RR}} $region] { if {[info exists SPX($c,$n)]} { return [list $c $SPX($c,$n)] } }
  return ""
}
# via3 where a Metal4 spine or bar of width xw crosses a Metal3 track or strap of width yw
proc via34 {x y xw yw} {
  set hx [expr {max(0.1, $xw / 2.0 - 0.1)}]
  set hy [expr {max(0.1, $yw / 2.0 - 0.1)}]
  rect via3 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}
array set REGION_OF {}
foreach r $ROWS { set REGION_OF([lindex $r 0]) [lindex $r 1] }
foreach p $PINS {
  lassign $p row net x y dir lo
  set ty $TRACKY($row,$dir,$net)
  if {$lo < 4} { stack $x $y $lo 3 ; sq via3 $x $y 0.1 }
  if {$dir eq "down"} { rect metal4 [expr {$x-0.1}] [expr {$y+0.15}] [expr {$x+0.1}] [expr {$ty-0.15}] } \
  else { rect metal4 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$ty+0.15}] }
  sq via3 $x $ty 0.1
  lappend TRX($row,$dir,$net) $x
}

# tail capacitors onto the C_t2 tail track
lappend TRX(C_t2,down,tail) {*}$TRX(R9,down,tail)
unset TRX(R9,down,tail)

# bars of the tail current path across the tracks of their rows
foreach bar $BARS {
  lassign $bar net dx bw rows totop
  set x [expr {$XA + $dx}]
  set ys {}
  foreach row $rows {
    foreach dir {down up} {
      if {![info exists TRACKY($row,$dir,$net)]} continue
      set ty $TRACKY($row,$dir,$net)
      set tw [track_w $row $dir $net]
      lappend ys [expr {$ty - $tw / 2.0}] [expr {$ty + $tw / 2.0}]
      lappend TRX($row,$dir,$net) [expr {$x - $bw / 2.0 + 0.15}] [expr {$x + $bw / 2.0 - 0.15}]
      via34 $x $ty $bw $tw
    }
  }
  if {$totop} {
    lappend ys [expr {$STRAP_Y($net) - $STRAP_WIDTH($net) / 2.0}] [expr {$STRAP_Y($net) + $STRAP_WIDTH($net) / 2.0}]
    via34 $x $STRAP_Y($net) $bw $STRAP_WIDTH($net)
  }
  set ys [lsort -real $ys]
  rect metal4 [expr {$x - $bw / 2.0}] [lindex $ys 0] [expr {$x + $bw / 2.0}] [lindex $ys end]
}

foreach key [array names TRX] {
  lassign [split $key ,] row dir net
  set ty $TRACKY($row,$dir,$net)
  set tw [track_w $row $dir $net]
  set xs $TRX($key)
  set region $REGION_OF($row)
  if {$net eq "tankp" || $net eq "tankn"} {
    set xl $TANKLINE($net)
    if {$tw > 1.0} {
      stack_rect [expr {$xl-1.2}] [expr {$ty-$tw/2.0}] [expr {$xl+1.2}] [expr {$ty+$tw/2.0}] 3 6
      lappend xs [expr {$xl-1.05}] [expr {$xl+1.05}]
    } else {
      # inside the line, clear of the core's bulk drops
      set xstack [expr {$xl + ($xl < $XA ? 1.0 : -1.0)}]
      stack $xstack $ty 3 6
      lappend xs $xstack
    }
    set xs [lsort -real $xs]
    set TANK_SPAN($key) [list [expr {[lindex $xs 0] - $XA}] [expr {[lindex $xs end] - $XA}]]
    continue
  } else {
    set sp [spine_of $region $net]
    if {$sp ne ""} {
      lassign $sp col sx
      lappend xs $sx
      via34 $sx $ty [spine_w $net] $tw
      sq metal4 $sx $ty 0.2
      lappend SPY($col,$net) $ty
    }
  }
  set xs [lsort -real $xs]
  rect metal3 [expr {[lindex $xs 0]-0.15}] [expr {$ty-$tw/2.0}] [expr {[lindex $xs end]+0.15}] [expr {$ty+$tw/2.0}]
}

# tankp and tankn tracks of a channel reach as far as each other's mirror image
foreach key [array names TANK_SPAN] {
  lassign [split $key ,] row dir net
  set other [expr {$net eq "tankp" ? "tankn" : "tankp"}]
  lassign $TANK_SPAN($key) x1 x2
  if {[info exists TANK_SPAN($row,$dir,$other)]} {
    lassign $TANK_SPAN($row,$dir,$other) o1 o2
    set x1 [expr {min($x1, -$o2)}]; set x2 [expr {max($x2, -$o1)}]
  }
  set ty $TRACKY($key)
  set tw [track_w $row $dir $net]
  rect metal3 [expr {$XA+$x1-0.15}] [expr {$ty-$tw/2.0}] [expr {$XA+$x2+0.15}] [expr {$ty+$tw/2.0}]
}

# bottom channel and top straps
foreach n $BOT {
  set ty $BOTY($n)
  set tw [track_w bottom down $n]
  set xs {}
  foreach col $SPCOLS($n) {
    lappend SPY($col,$n) $ty; lappend xs $SPX($col,$n)
    via34 $SPX($col,$n) $ty [spine_w $n] $tw
    sq metal4 $SPX($col,$n) $ty 0.2
  }
  set xs [lsort -real $xs]
  rect metal3 [expr {[lindex $xs 0]-[spine_w $n]/2.0}] [expr {$ty-$tw/2.0}] [expr {[lindex $xs end]+[spine_w $n]/2.0}] [expr {$ty+$tw/2.0}]
}
foreach n {vdd vss} {
  set ty $STRAP_Y($n)
  set xs {}
  foreach col $SPCOLS($n) { lappend SPY($col,$n) $ty; lappend xs $SPX($col,$n); via34 $SPX($col,$n) $ty [spine_w $n] $STRAP_WIDTH($n) }
  set xs [lsort -real $xs]
  rect metal3 [expr {[lindex $xs 0]-[spine_w $n]/2.0}] [expr {$ty-$STRAP_WIDTH($n)/2.0}] [expr {[lindex $xs end]+[spine_w $n]/2.0}] [expr {$ty+$STRAP_WIDTH($n)/2.0}]
}

# spines, and the port labels
foreach key [array names SPX] {
  lassign [split $key ,] col n
  if {![info exists SPY($col,$n)]} { set SPY($col,$n) [list $YBOT] }
  set ys [lsort -real $SPY($col,$n)]
  set x $SPX($key)
  set hw [expr {[spine_w $n] / 2.0}]
  set ext [expr {$n eq "vdd" || $n eq "vss" ? $STRAP_WIDTH($n) / 2.0 : 0.3}]
  set y1 [expr {[lindex $ys 0] - max(0.3, [track_w bottom down $n] / 2.0)}]
  set y2 [expr {max([lindex $ys end] + $ext, $y1 + 1.0)}]
  rect metal4 [expr {$x-$hw}] $y1 [expr {$x+$hw}] $y2
}
foreach n $PORTS {
  if {$n eq "tankp" || $n eq "tankn"} {
    set x $TANKLINE($n); set y 1.0; set lay metal6
  } elseif {$n eq "vdd" || $n eq "vss"} {
    set x $XA; set y $STRAP_Y($n); set lay metal3
  } else {
    set col [lindex $SPCOLS($n) 0]
    set x $SPX($col,$n); set y [expr {[lindex [lsort -real $SPY($col,$n)] 0]}]; set lay metal4
  }
  box [g [expr {$x-0.1}]]um [g [expr {$y-0.1}]]um [g [expr {$x+0.1}]]um [g [expr {$y+0.1}]]um
  label $n c $lay
  port make
}

select top cell
puts "jamtank_oscillator: bbox [box values]"
gds write jamtank_oscillator.gds
quit -noprompt
