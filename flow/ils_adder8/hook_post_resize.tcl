# post_resize hook (config.mk): every ils_hd instance dont_touch again (see
# hook_pre_resize.tcl and ils_touch.tcl)
source [file join [file dirname [info script]] .. common ils_touch.tcl]
ils_dont_touch 1
