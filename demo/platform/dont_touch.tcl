# fix every net of the netlist but the ports, so that the resizer may buffer single-rail ports only
# and never splits a dual-rail pair; cells stay free, because global connections skip a fixed cell
set block [ord::get_db_block]
foreach net [$block getNets] {
  if { [$net getSigType] == "SIGNAL" && ![$net isSpecial] } {
    if { ![regexp {^(A|B|S|S_DCVS|S_CMOS)\[[0-9]+\]$|^(CI|CO)$} [$net getName]] } {
      $net setDoNotTouch 1
    }
  }
}
