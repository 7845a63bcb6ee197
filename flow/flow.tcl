# The logic through the kit's stock ORFS flow, and its figures at the slow and fast corners.

set flow_dir [file dirname [file normalize [info script]]]
set derate_early 0.95
set derate_late 1.05

# Under OpenROAD, from the flow's `run` target, on the final design
proc write_timing_report {path} {
    # The SDC carries the derate already; it is set here again so that the figures never
    # depend on what the flow wrote back.
    set_timing_derate -early $::derate_early
    set_timing_derate -late $::derate_late

    set text "derate early $::derate_early late $::derate_late\n"
    sta::redirect_string_begin
    report_clock_properties
    append text [sta::redirect_string_end]
    foreach scene $::env(CORNERS) {
        foreach {check delay} {setup max hold min} {
            append text "$check $scene\n"
            sta::redirect_string_begin
            report_checks -scenes $scene -path_delay $delay -format slack_only -digits 3
            append text [sta::redirect_string_end]
        }
    }

    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# figures
proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {word} {
    return [expr {[string is double -strict $word] && ![string match -nocase *n* $word]}]
}

# Every line of the timing report must be one of its known forms, and every corner must give
# a setup and a hold slack for at least one path group.
proc parse_timing {path} {
    set period ""
    set derate ""
    set section ""
    set slack [dict create]
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set where "$path:$number"
        if {[llength $words] == 0 || [regexp {^-+$} [lindex $words 0]]} {
            continue
        }
        if {[regexp {^derate early (\S+) late (\S+)$} [join $words] -> early late]} {
            if {![is_number $early] || ![is_number $late]} {
                fail "$where: unreadable derate: $line"
            }
            set derate [list $early $late]
        } elseif {$words eq {Clock Period Waveform}} {
            set section clocks
        } elseif {[regexp {^(setup|hold) (\S+)$} [join $words] -> check scene]} {
            set section [list $check $scene]
        } elseif {$words eq {Group Slack}} {
            if {[llength $section] != 2} {
                fail "$where: a slack table outside a setup or hold section"
            }
        } elseif {$section eq "clocks" && [llength $words] == 4} {
            lassign $words clock clock_period rise fall
            foreach value [list $clock_period $rise $fall] {
                if {![is_number $value]} {
                    fail "$where: unreadable clock line: $line"
                }
            }
            if {$clock eq "clk_div"} {
                set period $clock_period
            }
        } elseif {[llength $section] == 2 && [llength $words] == 2} {
            lassign $words group value
            if {![is_number $value]} {
                fail "$where: unreadable slack: $line"
            }
            dict lappend slack $section $value
        } else {
            fail "$where: unparsed line: $line"
        }
    }

    if {$derate ne [list $::derate_early $::derate_late]} {
        fail "$path: the report is not derated by 5 % (derate '$derate')"
    }
    if {$period eq ""} {
        fail "$path: no period for clk_div"
    }
    foreach check {setup hold} {
        set worst ""
        foreach scene {slow fast} {
            if {![dict exists $slack [list $check $scene]]} {
                fail "$path: no $check slack at the $scene corner"
            }
            foreach value [dict get $slack [list $check $scene]] {
                if {$worst eq "" || $value < $worst} {
                    set worst $value
                }
            }
        }
        dict set result $check $worst
    }
    dict set result period $period
    return $result
}

# The detailed router's last count, from a log that ends its routing.
proc parse_route {path} {
    set count ""
    set complete 0
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $line -> count]} {
                fail "$path:$number: unparsed line: $line"
            }
            set complete 0
        } elseif {[string match {*DRT-0198*Complete detail routing*} $line]} {
            set complete 1
        }
    }
    if {$count eq ""} {
        fail "$path: no violation count from the detailed router"
    }
    if {!$complete} {
        fail "$path: detailed routing did not complete after its last count"
    }
    return $count
}

proc print_figures {timing_report route_log} {
    set timing [parse_timing $timing_report]
    set violations [parse_route $route_log]
    puts "period_ns = [dict get $timing period]"
    puts "router_violations = $violations"
    puts "setup_slack_ns = [dict get $timing setup]"
    puts "hold_slack_ns = [dict get $timing hold]"
}

# CPU seconds of the finished child processes, from /proc
proc children_cpu_seconds {} {
    set stat [read_text /proc/self/stat]
    set fields [regexp -all -inline {\S+} [string range $stat [string last ")" $stat]+2 end]]
    return [expr {double([lindex $fields 13] + [lindex $fields 14]) / [exec getconf CLK_TCK]}]
}

# The whole run, from the project's root: the stock flow in a fresh folder under build/,
# then the derated report through the flow's own `run` target.
proc run_flow {} {
    global flow_dir
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize [file join $::env(SIGNOFF_DIR) orfs]]
    } else {
        set work [file normalize build/flow]
    }
    file delete -force $work
    file mkdir $work

    set ::env(TMPDIR) /tmp
    set ::env(NUM_CORES) 2
    set make [list make -f $::env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$work]
    set log $work/flow.log
    set start [clock milliseconds]

    if {[catch {exec {*}$make finish >& $log}]} {
        puts stderr [exec tail -40 $log]
        fail "the stock flow failed (log $log)"
    }
    set reports $work/reports/sky130hd/dll_logic/base
    set logs $work/logs/sky130hd/dll_logic/base
    set timing_report $reports/7_derated_timing.rpt

    set ::env(DERATED_TIMING_REPORT) $timing_report
    if {[catch {exec {*}$make run RUN_SCRIPT=[file normalize [info script]] >& $work/timing.log}]} {
        puts stderr [exec tail -40 $work/timing.log]
        fail "the derated timing run failed (log $work/timing.log)"
    }

    print_figures $timing_report $logs/5_2_route.log
    puts "cpu_minutes = [format %.2f [expr {[children_cpu_seconds] / 60.0}]]"
    puts "wall_minutes = [format %.2f [expr {([clock milliseconds] - $start) / 60000.0}]]"
}

if {[llength [info commands read_db]]} {
    source $::env(SCRIPTS_DIR)/load.tcl
    load_design 6_final.odb 6_final.sdc
    read_spef $::env(RESULTS_DIR)/6_final.spef
    write_timing_report $::env(DERATED_TIMING_REPORT)
} elseif {[lindex $argv 0] eq "figures" && [llength $argv] == 3} {
    print_figures [lindex $argv 1] [lindex $argv 2]
} elseif {[llength $argv] == 0} {
    run_flow
} else {
    fail "usage: tclsh flow/flow.tcl \[figures TIMING_REPORT ROUTE_LOG\]"
}
