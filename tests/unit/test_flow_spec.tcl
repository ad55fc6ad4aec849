# Unit tests of the flows against their specification (checks/flow_spec.tcl,
# flow/spec.tcl), no tool run: the library's own flows must agree with the
# table, and copies with one setting changed (planted on a copy, never a
# switch in the product) must each fail, naming the design, the setting,
# the declared and the found value.
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set fh  [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set kitdir [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib]
set plat [file join $fh platforms sky130hd]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow_spec_[pid]]
file delete -force $tmp; file mkdir $tmp

# the designs under flow/ (each flow/DESIGN/config.mk)
set ndesigns [llength [glob -directory [file join $root flow] */config.mk]]
proc rd {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc wr {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }
# patch F OLD NEW: replace text in a copied file; the text must be there
proc patch {f old new} {
    set t [rd $f]
    if {[string first $old $t] < 0} { error "patch: '$old' not in $f" }
    file delete $f
    wr $f [string map [list $old $new] $t]
}

# a fresh copy of everything the check reads: flow/ (designs' config.mk,
# constraint.sdc, Verilog; common/ils.mk; spec.tcl), lib/ (our Liberty),
# the kit's Liberty folder (linked), the platform (its config.mk and
# setRC.tcl copied, the RC rules linked), ORFS's scripts it reads, and the
# sign-off script
set ncase 0
proc fresh {} {
    global root tmp kitdir plat fh ncase
    set c [file join $tmp case[incr ncase]]
    file mkdir [file join $c flow common] [file join $c lib] [file join $c kit] [file join $c platform] [file join $c scripts]
    file copy [file join $root flow spec.tcl] [file join $root flow common ils.mk] \
        [file join $c flow]
    file rename [file join $c flow ils.mk] [file join $c flow common ils.mk]
    foreach d [glob -directory [file join $root flow] */config.mk] {
        set d [file dirname $d]; set n [file tail $d]
        file mkdir [file join $c flow $n]
        foreach f [glob -directory $d config.mk constraint.sdc $n.v] { file copy $f [file join $c flow $n] }
    }
    foreach f [glob -directory [file join $root lib] ils_hd__*.lib] { file link -symbolic [file join $c lib [file tail $f]] $f }
    foreach f [glob -directory $kitdir *.lib] { file link -symbolic [file join $c kit [file tail $f]] $f }
    file copy [file join $plat config.mk] [file join $plat setRC.tcl] [file join $c platform]
    file link -symbolic [file join $c platform rcx_patterns.rules] [file join $plat rcx_patterns.rules]
    file copy [file join $fh scripts final_report.tcl] [file join $fh scripts variables.yaml] [file join $c scripts]
    file copy [file join $root checks block_sta.tcl] $c
    # the platform folder keeps its name (the table's platform entry)
    file rename [file join $c platform] [file join $c sky130hd]
    return $c
}
# run CASE -> {rc output}
proc run {c} {
    set rc [catch {exec tclsh [file join $::root checks flow_spec.tcl] --spec [file join $c flow spec.tcl] \
        --flow [file join $c flow] --lib [file join $c lib] --kit-lib [file join $c kit] \
        --platform [file join $c sky130hd] --orfs-scripts [file join $c scripts] --sta [file join $c block_sta.tcl]} out]
    return [list $rc $out]
}
# planted NAME CASE PATTERN...: the case must fail with every line PATTERN
proc planted {name c args} {
    lassign [run $c] rc out
    set ok [expr {$rc == 1 && [regexp "flow spec: $::ndesigns designs, \\d+ settings compared, \[1-9\]\\d* differences" $out]}]
    foreach p $args { if {[string first $p $out] < 0} { set ok 0 } }
    if {!$ok} { incr ::fail; puts "FAIL: $name must fail with: $args\n  got (rc $rc): $out" } else { incr ::pass }
}

# --- the library's own flows agree with the table (the check against the
# real files, not a copy: what make test signs off)
set rc [catch {exec tclsh [file join $root checks flow_spec.tcl]} out]
check "the flows agree with flow/spec.tcl ($out)" {$rc == 0 && [regexp "flow spec: $ndesigns designs, (\\d+) settings compared, 0 differences" $out -> n] && $n >= 100}
# ... and so does an untouched copy (the cases below differ from it by one patch)
lassign [run [fresh]] rc out
check "an untouched copy agrees ($out)" {$rc == 0 && [string match "*0 differences" $out]}

# --- constraints (SDC)
set c [fresh]; patch [file join $c flow ils_adder8 constraint.sdc] "set period 10.0" "set period 11.0"
planted "period changed" $c "flow spec: ils_adder8 period: declared 10.0, found 11.0 (" \
    "flow spec: ils_adder8 input_delay: declared * 2.0, found * 2.2 ("
set c [fresh]; patch [file join $c flow ils_vote constraint.sdc] {[expr {0.8 * $period - 1.1}]} {[expr {0.8 * $period - 1.2}]}
planted "one port's output delay changed" $c "flow spec: ils_vote output_delay: declared * 2.0 wake_n 6.9, found * 2.0 wake_n 6.8"
set c [fresh]; patch [file join $c flow ils_vote constraint.sdc] "set_load 0.08" "set_load 0.15"
planted "a load over the max_capacitance relied on" $c "flow spec: ils_vote load: declared * 0.005 wake_n 0.08, found * 0.005 wake_n 0.15" \
    "flow spec: ils_vote load wake_n: declared at most ils_hd__inv_1 Y max_capacitance 0.137531, found 0.15"
set c [fresh]; patch [file join $c flow ils_adders constraint.sdc] "set_load 0.005" "set_load 0.05"
planted "load changed" $c "flow spec: ils_adders load: declared * 0.005, found * 0.05"
set c [fresh]; patch [file join $c flow ils_csth constraint.sdc] {[get_ports {v[*]}]} {[all_inputs]}
planted "input delay on other ports" $c {flow spec: ils_csth input_delay: declared v[*] 2000.0, found * 2000.0}
set c [fresh]; patch [file join $c flow ils_adder8 constraint.sdc] "set_load 0.005 \[all_outputs\]" "set_load 0.005 \[all_outputs\]\nset_input_transition 0.1 \[all_inputs\]"
planted "input transition added" $c "flow spec: ils_adder8 input_transition: declared none, found * 0.1"
set c [fresh]; patch [file join $c flow ils_vote constraint.sdc] "current_design ils_vote" "current_design ils_vote\nset_timing_derate -late 1.05"
planted "derate in the SDC" $c "flow spec: ils_vote derate: declared none, found set_timing_derate -late 1.05"
set c [fresh]; patch [file join $c block_sta.tcl] "read_sdc \$env(ILS_SDC)" "read_sdc \$env(ILS_SDC)\nset_timing_derate -early 0.95"
planted "derate in the sign-off" $c "flow spec: ils_adder8 derate: declared none, found block_sta.tcl: set_timing_derate"
set c [fresh]; patch [file join $c flow ils_adder8 constraint.sdc] "set period 10.0" "set period \[clock seconds\]"
planted "a period that cannot be read" $c "flow spec: ils_adder8 constraints: declared readable, found '"
set c [fresh]; patch [file join $c flow ils_adders constraint.sdc] "set_load 0.005 \[all_outputs\]" "set_load 0.005 \[all_outputs\]\nset_clock_uncertainty 0.1 vclk"
planted "an SDC command not understood" $c "flow spec: ils_adders constraints: declared readable, found '" "set_clock_uncertainty"
set c [fresh]; patch [file join $c flow ils_adder8 constraint.sdc] "create_clock -name vclk" "create_clock -name clk"
planted "clock renamed" $c "flow spec: ils_adder8 constraints: declared readable" "clock vclk is not the one created"

# --- configuration (config.mk, ils.mk)
set c [fresh]; patch [file join $c flow ils_adder8 config.mk] "include \$(ILS_ROOT)/flow/common/ils.mk" "ILS_CORNER = ss_100C_1v60\ninclude \$(ILS_ROOT)/flow/common/ils.mk"
planted "a config with another corner" $c "flow spec: ils_adder8 corner ils (ILS_CORNER): declared tt_025C_1v80, found ss_100C_1v60 ("
set c [fresh]; patch [file join $c flow common ils.mk] "ILS_CORNER ?= tt_025C_1v80" "ILS_CORNER ?= ff_n40C_1v95"
planted "the shared default corner changed" $c "flow spec: ils_adders corner ils (ILS_CORNER): declared tt_025C_1v80, found ff_n40C_1v95" \
    "flow spec: ils_vote corner ils (ILS_CORNER): declared tt_025C_1v80, found ff_n40C_1v95"
set c [fresh]; patch [file join $c flow ils_csth config.mk] "ILS_KIT_CORNER = none" "ILS_KIT_CORNER = tt_025C_1v80"
planted "ils_csth paired with the kit's 1.8 V Liberty" $c "flow spec: ils_csth corner kit (ILS_KIT_CORNER): declared none, found tt_025C_1v80"
set c [fresh]; patch [file join $c flow ils_csth config.mk] "ILS_CORNER = tt_025C_0v60" "ILS_CORNER = tt_025C_1v80"
planted "ils_csth at 1.8 V" $c "flow spec: ils_csth corner ils (ILS_CORNER): declared tt_025C_0v60, found tt_025C_1v80" \
    "flow spec: ils_csth corner ils tt_025C_1v80: declared ils_hd__csth3_1 in the Liberty, found not there"
set c [fresh]; patch [file join $c flow ils_vote config.mk] "export SETUP_SLACK_MARGIN = 0.1" "export SETUP_SLACK_MARGIN = 0.2"
planted "slack margin changed" $c "flow spec: ils_vote setup_slack_margin: declared 0.1, found 0.2 ("
set c [fresh]; patch [file join $c flow ils_vote config.mk] "export SETUP_SLACK_MARGIN = 0.1" "# (removed)"
planted "slack margin removed (ORFS's default 0)" $c "flow spec: ils_vote setup_slack_margin: declared 0.1, found 0 (unset in"
set c [fresh]; patch [file join $c flow ils_adders config.mk] "export SDC_FILE" "export HOLD_SLACK_MARGIN = \$(MARGIN)\nexport SDC_FILE"
planted "a margin that cannot be read" $c "flow spec: ils_adders hold_slack_margin: declared 0, found '\$(MARGIN)' (not a number)"
set c [fresh]; patch [file join $c flow ils_adder8 config.mk] "export SDC_FILE" "ifeq (\$(X),1)\nexport SDC_FILE"
planted "a config line not understood" $c "flow spec: ils_adder8 settings: declared readable, found '" "not understood: ifeq"
set c [fresh]; patch [file join $c flow ils_adder8 config.mk] "export SDC_FILE" "export RCX_RULES = other.rules\nexport SDC_FILE"
planted "a design's own RC rules" $c "flow spec: ils_adder8 RCX_RULES: declared (the platform's), found other.rules"

# --- designs and table entries
set c [fresh]; file mkdir [file join $c flow ils_new]
file copy [file join $c flow ils_adder8 config.mk] [file join $c flow ils_new config.mk]
planted "a design with no entry" $c "flow spec: ils_new: declared an entry in the table, found a design with none ("
set c [fresh]; file delete -force [file join $c flow ils_vote]
lassign [run $c] rc out
check "an entry with no design fails ($out)" {$rc == 1 && [string match "*flow spec: ils_vote: declared a design, found no *ils_vote/config.mk*" $out]}
set c [fresh]; patch [file join $c flow spec.tcl] "design ils_adder8 \{" "design ils_adder8 \{\n    tolerance 2"
lassign [run $c] rc out
check "a malformed table fails ($out)" {$rc == 1 && [string match "*flow spec: table: declared a readable table, found '*unknown key tolerance*" $out]}

# --- Liberty headers and limits
set c [fresh]; patch [file join $c lib ils_hd__tt_025C_1v80.lib] "default_max_transition : 1.5;" "default_max_transition : 2.0;"
planted "our default_max_transition changed" $c "flow spec: Liberty ils tt_025C_1v80 default_max_transition: declared 1.5, found 2.0" \
    "flow spec: ils_adder8 limit ils tt_025C_1v80 default_max_transition: declared 1.5, found 2.0"
set c [fresh]; patch [file join $c lib ils_hd__tt_025C_0v60.lib] "capacitive_load_unit(1, \"pf\");" "capacitive_load_unit(1, \"ff\");"
planted "a capacitance unit changed" $c "flow spec: Liberty ils tt_025C_0v60 capacitive_load_unit: declared 1 pf, found 1 ff"
set c [fresh]; patch [file join $c lib ils_hd__tt_025C_1v80.lib] "max_capacitance : 0.137531;" "max_capacitance : 0.0701;"
planted "a pin limit changed" $c "flow spec: ils_vote pin limit ils_hd__inv_1 Y max_capacitance at tt_025C_1v80: declared 0.137531, found 0.0701"
set c [fresh]; file copy [file join $c lib ils_hd__tt_025C_1v80.lib] [file join $c lib ils_hd__tt_100C_1v80.lib]
planted "a Liberty with no entry" $c "flow spec: Liberty ils_hd__tt_100C_1v80: declared an entry, found a file with none"
set c [fresh]; file delete [file join $c lib ils_hd__tt_025C_0v60.lib]
planted "a Liberty missing" $c "flow spec: Liberty ils tt_025C_0v60: declared a header, found 'cannot read" \
    "flow spec: ils_csth corner ils tt_025C_0v60: declared a Liberty, found none"
set c [fresh]; set t [rd [file join $c lib ils_hd__tt_025C_0v60.lib]]
regsub {\n    cell \("ils_hd__csth3_1"\)} $t "\n    cell (\"ils_hd__csth3_gone\")" t
file delete [file join $c lib ils_hd__tt_025C_0v60.lib]; wr [file join $c lib ils_hd__tt_025C_0v60.lib] $t
planted "a cell of the design not in its corner's Liberty" $c "flow spec: ils_csth corner ils tt_025C_0v60: declared ils_hd__csth3_1 in the Liberty, found not there"
# the kit: a pair declared none must have no kit Liberty at that corner
set c [fresh]; wr [file join $c kit sky130_fd_sc_hd__tt_025C_0v60.lib] "library (x) {\n}\n"
planted "kit none where the kit has a Liberty" $c "flow spec: ils_csth corner kit: declared none, found the kit's tt_025C_0v60 Liberty exists" \
    "flow spec: kit_corners: declared ff_100C_1v65 ff_100C_1v95 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95 ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 ss_n40C_1v60 ss_n40C_1v76 tt_025C_1v80 tt_100C_1v80, found ff_100C_1v65 ff_100C_1v95 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95 ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 ss_n40C_1v60 ss_n40C_1v76 tt_025C_0v60 tt_025C_1v80 tt_100C_1v80"
set c [fresh]; file delete [file join $c kit sky130_fd_sc_hd__tt_025C_1v80.lib]
planted "the kit's Liberty missing" $c "flow spec: Liberty kit tt_025C_1v80: declared a header, found 'cannot read" \
    "flow spec: ils_adder8 corner kit tt_025C_1v80: declared a kit Liberty, found none"
set c [fresh]; patch [file join $c flow spec.tcl] "corners {{ils tt_025C_1v80 kit tt_025C_1v80 rc nominal}}\n    limits {ils {default_max_transition 1.5} kit {default_max_transition 1.5}}\n    pin_limits {}\n    why \"every cell of the block (ours and the kit's) has a Liberty at tt 1.8 V\"\n\}\ndesign ils_adders" \
    "corners {{ils tt_025C_1v80 kit ss_100C_1v60 rc nominal}}\n    limits {ils {default_max_transition 1.5} kit {default_max_transition 1.5}}\n    pin_limits {}\n    why \"every cell of the block (ours and the kit's) has a Liberty at tt 1.8 V\"\n\}\ndesign ils_adders"
planted "a pair of two corners declared" $c "flow spec: ils_adder8 corner kit (ILS_KIT_CORNER): declared ss_100C_1v60, found tt_025C_1v80" \
    "flow spec: ils_adder8 corner pair: declared tt_025C_1v80, found ss_100C_1v60"

# --- the platform: its kit corner, RC corner, derate
set c [fresh]; patch [file join $c sky130hd config.mk] "sky130_fd_sc_hd__tt_025C_1v80.lib" "sky130_fd_sc_hd__ss_100C_1v60.lib"
planted "the platform reads another kit corner" $c "flow spec: platform sky130hd kit_lib (LIB_FILES): declared tt_025C_1v80, found ss_100C_1v60"
set c [fresh]; set h [open [file join $c sky130hd config.mk] a]; puts $h "export HOLD_SLACK_MARGIN = 0.05"; close $h
planted "a platform hold margin" $c "flow spec: ils_adder8 hold_slack_margin: declared 0, found 0.05 (" "flow spec: ils_csth hold_slack_margin: declared 0, found 0.05 ("
set c [fresh]; wr [file join $c sky130hd derate.tcl] "set_timing_derate -late 1.05\n"
planted "a platform derate" $c "flow spec: platform sky130hd derate: declared none, found derate.tcl"
set c [fresh]; patch [file join $c scripts final_report.tcl] "-ext_model_index 0" "-ext_model_index 1"
planted "another RC model extracted" $c "flow spec: platform sky130hd rcx_model_index (final report): declared 0, found 1"
set c [fresh]; file delete [file join $c scripts variables.yaml]
planted "ORFS's defaults unreadable" $c "flow spec: ils_adder8 setup_slack_margin: declared 0, found 'cannot read"

file delete -force $tmp
unit_done "unit flow_spec"
