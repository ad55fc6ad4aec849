# ils_dont_touch FLAG: set (1) or clear (0) dont_touch on every ils_hd
# instance of the block.  With dont_touch the resizer neither removes,
# sizes nor swaps our hand-written cells; but global_connect also skips
# dont_touch instances (ODB-0383), which would leave their VPWR/VGND/VPB/VNB
# unconnected in the database: so the flag is cleared for the PDN stage.
proc ils_dont_touch { flag } {
  set names {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [string match ils_hd__* [[$inst getMaster] getName]] } {
      $inst setDoNotTouch $flag
      lappend names [$inst getName]
    }
  }
  puts "ils: dont_touch $flag on [llength $names] ils_hd instances: [lsort $names]"
}
