# pre_resize hook (config.mk): repair_design may put a buffer in front of
# u_nc5, the inverter whose only job is to take the weak output of the lp
# cell u_c5 (maji3lp_1, c5_n): when global placement puts the two far apart
# (37 um once, c5_n's slew 1.53 ns over the 1.5 ns limit), the buffer is the
# repair, and a dont_touch load pin forbids it (RSZ-3006).  Only u_nc5 is
# released, and only for repair_design: hook_post_resize.tcl sets it again,
# and the instances check finds any ils_hd cell the resizer changed.
set inst [[ord::get_db_block] findInst u_nc5]
$inst setDoNotTouch 0
puts "ils: dont_touch 0 on u_nc5 for repair_design"
