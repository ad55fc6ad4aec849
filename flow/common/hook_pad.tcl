# PRE_{GLOBAL_PLACE,DETAIL_PLACE,CTS,REPAIR_TIMING_POST_PLACE,GLOBAL_ROUTE}
# hook (config.mk): ILS_PAD_SITES empty sites left and right of every
# ils_hd instance in detailed placement (placement padding is not stored in
# the database, so each stage that legalises sets it again).
#
# Why: the ils_hd cells draw npc (95/20) patches 0.075 um inside their left
# boundary, while the kit cells' npc runs up to their boundary; a kit cell
# abutting an ils_hd cell's left edge gives npc.2 (spacing < 0.27 um) in the
# kit KLayout deck (seen: xnor3_1 | maji3_1).  The gap is filled with
# fill_1/fill_2 cells, which have no npc.  Set ILS_PAD_SITES=0 once the cells
# extend such npc patches to their boundary, as the kit cells do.
set ils_pad [expr {[info exists ::env(ILS_PAD_SITES)] ? $::env(ILS_PAD_SITES) : 1}]
if { $ils_pad > 0 } {
  set ils_pad_insts {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [string match ils_hd__* [[$inst getMaster] getName]] } {
      lappend ils_pad_insts [$inst getName]
    }
  }
  set_placement_padding -instances [get_cells $ils_pad_insts] -left $ils_pad -right $ils_pad
  puts "ils: placement padding $ils_pad sites each side of [llength $ils_pad_insts] ils_hd instances"
}
