# -----------------------------------------------------------------------------
# pocv_chain.tcl
# OpenSTA POCV on four aged inv_1
# -----------------------------------------------------------------------------

# -- Settings ------------------------------------------------------------------
# WEAROUT_POCV_MODE and WEAROUT_POCV_QUANTILE are given to sta before the first
# timing update and WEAROUT_POCV_SWITCH after it. Every setting is optional.

set root [file normalize [file join [file dirname [info script]] .. .. ..]]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set liberty  [setting WEAROUT_POCV_LIBERTY [file join $root liberty wearout_hd__tt_025C_1v80_10y.lib]]
set mode     [setting WEAROUT_POCV_MODE ""]
set quantile [setting WEAROUT_POCV_QUANTILE ""]
set switch   [setting WEAROUT_POCV_SWITCH ""]

# -- Design --------------------------------------------------------------------

set_cmd_units -time ns -capacitance pF
read_liberty $liberty
read_verilog [file join $root tests cases verilog chain4_inv.v]
link_design chain4_inv

set_input_transition 0.1 [all_inputs]
set_load -pin_load 0.01 [all_outputs]

# -- Statistical mode ----------------------------------------------------------

# sta::set_pocv_mode takes an unknown name as scalar without a message.
if {$mode ne ""} {
    sta::set_pocv_mode $mode
    if {[sta::pocv_mode] ne $mode} {
        error "sta set POCV mode [sta::pocv_mode] when $mode was asked for"
    }
}
if {$quantile ne ""} {
    sta::set_pocv_quantile $quantile
}
puts "wearout_pocv mode [sta::pocv_mode] quantile [sta::pocv_quantile]"

# -- Paths ---------------------------------------------------------------------

proc report_chain {} {
    foreach {edge min_max} {rise max fall max rise min fall min} {
        puts "wearout_pocv path $edge $min_max"
        report_checks -unconstrained -${edge}_from [get_ports a] -to [get_ports y] -path_delay $min_max \
            -fields {input_pin cap slew variation} -digits 7
    }
}
report_chain

# OpenSTA 3.1 stops with a segmentation fault when the mode goes from scalar to
# normal after a timing update, so this case is run in a process of its own.
if {$switch ne ""} {
    sta::set_pocv_mode $switch
    puts "wearout_pocv switched mode [sta::pocv_mode]"
    report_chain
}
puts wearout_pocv_done
