# pre_pdn hook (config.mk): see ils_touch.tcl
source [file join [file dirname [info script]] ils_touch.tcl]
ils_dont_touch 0
