# The specification of the library's block flows: what every ORFS design
# under flow/ is constrained and timed with, declared once.  The flows must
# agree with it: checks/flow_spec.tcl parses every flow/DESIGN/config.mk,
# flow/DESIGN/constraint.sdc, flow/common/ils.mk, the Liberty headers of
# lib/ and of the kit, and the ORFS platform, and fails on any difference
# (make test: unit_flow_spec).  Never change an entry here so that the check
# passes: the table says what the flows are meant to be; the flows follow it.
#
# Units are the Liberty's: ns and pF (every Liberty below declares them).
#
#   platform NAME {...}      the ORFS platform every design runs on
#       kit_lib C            the kit Liberty corner ORFS itself reads
#                            (LIB_FILES of its config.mk: the flow's own
#                            timing, i.e. the resizer and its reports)
#       rcx_rules F, rcx_models N, rcx_model_index I: the one RC corner
#                            ORFS extracts the routed SPEF with (RCX_RULES
#                            of its config.mk, the rules' model count, the
#                            define_process_corner -ext_model_index of its
#                            final report); set_rc F: the per-layer RC it
#                            estimates with before routing
#       derate               none: no derate file in the platform
#   rc_corner NAME {...}     a named RC corner: platform, rules, model index
#   kit_corners {C ...}      every corner the kit ships a sky130_fd_sc_hd
#                            Liberty at (its _ccsnoise variants aside)
#   liberty ils|kit CORNER {ATTR VALUE ...}   the header of a Liberty: ours
#                            lib/ils_hd__CORNER.lib, the kit's
#                            $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/
#                            sky130_fd_sc_hd__CORNER.lib
#   design NAME {...}
#       clock            the (virtual) clock's name
#       period           its period
#       input_delay, output_delay, load   {PORTS VALUE ...}: "*" stands for
#                        all_inputs / all_outputs, anything else for
#                        get_ports PORTS; a later SDC line for the same ports
#                        overrides an earlier one, as in OpenSTA
#       input_transition, driving_cell   none or {PORTS VALUE ...}
#       derate           none (OpenSTA's 1.0 early and late): no
#                        set_timing_derate in the SDC, the flow's hooks or
#                        the sign-off script
#       setup_slack_margin, hold_slack_margin   ORFS's SETUP_/HOLD_SLACK_MARGIN
#                        (unset: ORFS's default, from its variables.yaml)
#       corners          {{ils C kit K rc R} ...}: each triple the block is
#                        signed off with; kit none: the kit ships no Liberty
#                        at C, its cells in the block cannot be timed there
#       limits           {ils|kit ATTR VALUE ...}: the Liberty header limits
#                        the design relies on, at each of its corners
#       pin_limits       {{CELL PIN ATTR VALUE} ...}: a cell pin's limit the
#                        design relies on (our Liberty, each ils corner)
#       why              the reason for the corners, in words

platform sky130hd {
    kit_lib         tt_025C_1v80
    rcx_rules       rcx_patterns.rules
    rcx_models      1
    rcx_model_index 0
    set_rc          setRC.tcl
    derate          none
}

# ORFS's sky130hd extracts with one rules file holding one model, typical
# metal (no corner name; final_report.tcl defines it as process corner X,
# ext_model_index 0): the only RC corner the flow has
rc_corner nominal {platform sky130hd rules rcx_patterns.rules model_index 0}

# --- the Liberty headers the designs rely on ------------------------------
liberty ils tt_025C_1v80 {
    time_unit 1ns  capacitive_load_unit {1 pf}  voltage_unit 1V
    nom_voltage 1.8  nom_temperature 25  nom_process 1.0
    default_operating_conditions tt_025C_1v80
    default_max_transition 1.5
    slew_lower_threshold_pct_rise 20  slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20  slew_upper_threshold_pct_fall 80
    input_threshold_pct_rise 50  output_threshold_pct_rise 50
    input_threshold_pct_fall 50  output_threshold_pct_fall 50
    slew_derate_from_library 1.0
}
liberty ils ss_100C_1v60 {
    time_unit 1ns  capacitive_load_unit {1 pf}  voltage_unit 1V
    nom_voltage 1.6  nom_temperature 100  nom_process 1.0
    default_operating_conditions ss_100C_1v60
    default_max_transition 1.5
    slew_derate_from_library 1.0
}
liberty ils ff_n40C_1v95 {
    time_unit 1ns  capacitive_load_unit {1 pf}  voltage_unit 1V
    nom_voltage 1.95  nom_temperature -40  nom_process 1.0
    default_operating_conditions ff_n40C_1v95
    default_max_transition 1.5
    slew_derate_from_library 1.0
}
liberty ils tt_025C_0v60 {
    time_unit 1ns  capacitive_load_unit {1 pf}  voltage_unit 1V
    nom_voltage 0.6  nom_temperature 25  nom_process 1.0
    default_operating_conditions tt_025C_0v60
    default_max_transition 6200
    slew_lower_threshold_pct_rise 20  slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20  slew_upper_threshold_pct_fall 80
    input_threshold_pct_rise 50  output_threshold_pct_rise 50
    input_threshold_pct_fall 50  output_threshold_pct_fall 50
    slew_derate_from_library 1.0
}
liberty ils ss_n40C_0v60 {
    time_unit 1ns  capacitive_load_unit {1 pf}  voltage_unit 1V
    nom_voltage 0.6  nom_temperature -40  nom_process 1.0
    default_operating_conditions ss_n40C_0v60
    default_max_transition 4100000
    slew_derate_from_library 1.0
}
# the kit's hd Liberty corners: none below 1.28 V, so none pairs with our
# 0.6 V corners
kit_corners {
    tt_025C_1v80 tt_100C_1v80
    ss_100C_1v40 ss_100C_1v60
    ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 ss_n40C_1v60 ss_n40C_1v76
    ff_100C_1v65 ff_100C_1v95
    ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95
}
# the kit's: the one ORFS reads and the sign-off pairs with ours at tt 1.8 V
liberty kit tt_025C_1v80 {
    time_unit 1ns  capacitive_load_unit {1 pf}  voltage_unit 1V
    nom_voltage 1.8  nom_temperature 25  nom_process 1.0
    default_operating_conditions tt_025C_1v80
    default_max_transition 1.5
    slew_lower_threshold_pct_rise 20  slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20  slew_upper_threshold_pct_fall 80
    input_threshold_pct_rise 50  output_threshold_pct_rise 50
    input_threshold_pct_fall 50  output_threshold_pct_fall 50
    slew_derate_from_library 1.0
}

# --- the designs -----------------------------------------------------------
design ils_adder8 {
    clock vclk  period 10.0
    input_delay  {* 2.0}
    output_delay {* 2.0}
    load         {* 0.005}
    input_transition none  driving_cell none
    derate none
    setup_slack_margin 0  hold_slack_margin 0
    corners {{ils tt_025C_1v80 kit tt_025C_1v80 rc nominal}}
    limits {ils {default_max_transition 1.5} kit {default_max_transition 1.5}}
    pin_limits {}
    why "every cell of the block (ours and the kit's) has a Liberty at tt 1.8 V"
}
design ils_adders {
    clock vclk  period 12.0
    input_delay  {* 2.4}
    output_delay {* 2.4}
    load         {* 0.005}
    input_transition none  driving_cell none
    derate none
    setup_slack_margin 0  hold_slack_margin 0
    corners {{ils tt_025C_1v80 kit tt_025C_1v80 rc nominal}}
    limits {ils {default_max_transition 1.5} kit {default_max_transition 1.5}}
    pin_limits {}
    why "every cell of the block (ours and the kit's) has a Liberty at tt 1.8 V"
}
design ils_tally {
    clock vclk  period 10.0
    input_delay  {* 2.0}
    output_delay {* 2.0}
    load         {* 0.005}
    input_transition none  driving_cell none
    derate none
    setup_slack_margin 0  hold_slack_margin 0
    corners {{ils tt_025C_1v80 kit tt_025C_1v80 rc nominal}}
    limits {ils {default_max_transition 1.5} kit {default_max_transition 1.5}}
    pin_limits {}
    why "the user's path: the README's lines give ORFS our tt 1.8 V Liberty beside the kit's"
}
# wake_n's 80 fF must stay under the max_capacitance of u_wake's smallest
# drive, inv_1 (the resizer sizes it up from there)
design ils_vote {
    clock vclk  period 10.0
    input_delay  {* 2.0}
    output_delay {* 2.0 wake_n 6.9}
    load         {* 0.005 wake_n 0.08}
    input_transition none  driving_cell none
    derate none
    setup_slack_margin 0.1  hold_slack_margin 0
    corners {{ils tt_025C_1v80 kit tt_025C_1v80 rc nominal}}
    limits {ils {default_max_transition 1.5} kit {default_max_transition 1.5}}
    pin_limits {{ils_hd__inv_1 Y max_capacitance 0.137531}}
    why "every cell of the block (ours and the kit's) has a Liberty at tt 1.8 V"
}
design ils_csth {
    clock vclk  period 10000.0
    input_delay  {v[*] 2000.0}
    output_delay {* 2000.0}
    load         {* 0.005}
    input_transition none  driving_cell none
    derate none
    setup_slack_margin 0  hold_slack_margin 0
    corners {{ils tt_025C_0v60 kit none rc nominal}}
    limits {ils {default_max_transition 6200}}
    pin_limits {}
    why "csth3_1 works only at a low supply and has Liberty at 0.6 V alone; the kit has no hd Liberty below 1.28 V, so the block's kit cells (ORFS's taps, decaps and fill; any buffer) cannot be timed at 0.6 V: the block is signed off through its ils_hd cells alone, and fails if a kit cell is on a timed path"
}
