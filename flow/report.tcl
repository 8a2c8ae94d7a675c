# ---------------------------------------------------------------------------
# report.tcl  Timing, clear pulse, power and area of the routed logic
# ---------------------------------------------------------------------------

# Each report follows a line '=== NAME', which run.py splits on.
proc section { name } {
    puts "=== $name"
    flush stdout
}

proc note { text } {
    puts $text
    flush stdout
}

proc load_final { liberty } {
    foreach file $liberty {
        read_liberty $file
    }
    read_db $::env(RESULTS_DIR)/6_final.odb
    read_sdc $::env(SDC_FILE)
    set_propagated_clock [all_clocks]
    read_spef $::env(RESULTS_DIR)/6_final.spef
}

proc pin_names { path } {
    set names {}
    foreach point [get_property $path points] {
        lappend names [get_full_name [get_property $point pin]]
    }
    return $names
}

# The part of a path from a register's output on
proc from_output { names register } {
    set start [lsearch -exact $names $register/Q]
    if { $start < 0 } {
        error "path does not leave $register/Q: $names"
    }
    return [lrange $names $start end]
}

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

proc timing_reports { corner } {
    section units
    report_units

    section setup
    report_checks -path_delay max -group_path_count 1 -format end -no_line_splits
    section hold
    report_checks -path_delay min -group_path_count 1 -format end -no_line_splits

    report_checks -path_delay min_max -group_path_count 1 -fields {slew cap input_pin} \
        -digits 3 > $::env(REPORTS_DIR)/signoff_${corner}_paths.rpt
}

# ---------------------------------------------------------------------------
# Clear pulse
# ---------------------------------------------------------------------------

# The loop runs from EN's clear pin through EN's register, the CLK domain's
# reset of FINISH and back to the clear pin. Its pins come from the two
# recovery paths, found while the clear arcs are still off.
proc clear_pulse_reports { } {
    set enable [all_registers -clock din -cells]
    if { [llength $enable] != 1 } {
        error "expected one register on DIN, found [llength $enable]"
    }
    set enable [get_full_name $enable]
    set clear $enable/RESET_B

    # Path ends last only until the next search, so their pins are read at once.
    set into_clear [find_timing_paths -path_delay min -to [get_pins $clear]]
    if { [llength $into_clear] != 1 } {
        error "no timed path into $clear"
    }
    set finish [get_full_name [get_cells -of_objects [get_property $into_clear startpoint]]]
    set to_clear [from_output [pin_names $into_clear] $finish]

    set into_reset [find_timing_paths -path_delay min -from [get_cells $enable] \
                        -to [get_pins $finish/RESET_B]]
    if { [llength $into_reset] != 1 } {
        error "no timed path from $enable into $finish/RESET_B"
    }
    set to_reset [from_output [pin_names $into_reset] $enable]

    set loop [concat [list $clear] $to_reset $to_clear]
    if { [lindex $loop end] ne $clear } {
        error "loop does not close on $clear: $loop"
    }

    # The clear arcs are turned on here only. OpenSTA then cuts the loop at
    # one arc, which report_edges still lists with its delay.
    set ::sta_preset_clear_arcs_enabled 1
    section loop_cut
    report_disabled_edges

    section clear_loop
    foreach from [lrange $loop 0 end-1] to [lrange $loop 1 end] {
        note "hop $from $to"
        report_edges -from [get_pins $from] -to [get_pins $to] -digits 4
    }

    section clear_width
    note "hop $clear $clear"
    report_edges -from [get_pins $clear] -to [get_pins $clear] -digits 4
}

# ---------------------------------------------------------------------------
# Power and area
# ---------------------------------------------------------------------------

proc typical_reports { } {
    section power
    report_power -digits 6

    section cell_usage
    report_cell_usage

    section area
    set block [ord::get_db_block]
    set micron [$block getDbUnitsPerMicron]
    foreach {name box} [list core_area_um2 [$block getCoreArea] die_area_um2 [$block getDieArea]] {
        note [format "%s %.2f" $name [expr {double([$box dx]) * [$box dy] / $micron / $micron}]]
    }
}

# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

switch $::env(REPORT_CORNER) {
    slow {
        load_final $::env(SLOW_LIB_FILES)
        timing_reports slow
    }
    fast {
        load_final $::env(FAST_LIB_FILES)
        timing_reports fast
        clear_pulse_reports
    }
    typical {
        load_final $::env(LIB_FILES)
        typical_reports
    }
    default {
        error "unknown corner $::env(REPORT_CORNER)"
    }
}
section end
