#!/usr/bin/env tclsh
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] decks.tcl]

lassign $argv deck post
if {$deck eq "" || ![file readable $deck]} {
    fail "no deck '$deck'"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set deck [file normalize $deck]
set dir $env(SIGNOFF_DIR)
set header [slurp $env(SIGNOFF_HEADER)]
cd $dir

# trim point: the corner's process and passives, at 27 C and 1.8 V
set trim_header [regsub -all -line {^\.temp .*$} $header ".temp 27"]
set trim_header [regsub -all -line {^\.param vdd\s*=.*$} $trim_header ".param vdd=1.8"]
set log [simulate search [compose [file join $root benches/search.sp] $trim_header $env(SIGNOFF_NETLIST) [dict create code 0]]]
if {[catch {measure::search_rows $log} rows]} {
    fail "search: $rows"
}
set code [measure::pick_code $rows 20.0]
if {$code < 0} {
    puts "running = 0"
    exit 0
}
puts "code = $code"

set log [simulate run [compose $deck $header $env(SIGNOFF_NETLIST) [dict create code $code]]]
if {[catch {measure::figures $log} figures]} {
    fail "run: $figures"
}

# running check before any figure of the rows
foreach name {vr_mv i1_ua i2_ua i3_ua i4_ua} {
    if {![dict exists $figures $name]} {
        fail "run printed no $name"
    }
}
set currents [lmap name {i1_ua i2_ua i3_ua i4_ua} {dict get $figures $name}]
if {![measure::running [expr {[dict get $figures vr_mv] / 1000.0}] $currents]} {
    puts "running = 0"
    foreach name {vr_mv i1_ua i2_ua i3_ua i4_ua} {
        puts "$name = [dict get $figures $name]"
    }
    exit 0
}
puts "running = 1"
dict for {name value} $figures {
    puts "$name = $value"
}

# the start-up leaf alone at the nodes that the run printed as PREFIXpb_v and so on; nA
proc held_injection {figures prefix name} {
    global root header env
    set values [dict create]
    foreach node {pb nb ncas enb} {
        if {![dict exists $figures ${prefix}${node}_v]} {
            fail "run printed no ${prefix}${node}_v"
        }
        dict set values hold_$node [dict get $figures ${prefix}${node}_v]
    }
    set log [simulate $name [compose [file join $root benches/startup_held.sp] $header $env(SIGNOFF_NETLIST) $values]]
    if {[catch {measure::injection [measure::figures $log]} injection]} {
        fail $injection
    }
    return $injection
}

switch -- $post {
    "" {}
    noise {
        if {[catch {
            set sums [measure::contributions [slurp contributions.txt]]
            set sums_100k [measure::contributions [slurp contributions_100k.txt]]
            set budget [measure::budget_ranking [slurp [file join $root doc/noise-budget.md]]]
        } message]} {
            fail "noise contributions: $message"
        }
        dict for {block density} $sums {
            puts "contrib_${block}_pa = [expr {$density * 1e12}]"
        }
        dict for {block density} $sums_100k {
            puts "contrib_${block}_100k_pa = [expr {$density * 1e12}]"
        }
        puts "ranking_match = [measure::ranking_match $budget $sums]"
    }
    startup {
        if {[catch {
            set rows [measure::waveform [slurp outputs.txt]]
            if {[llength [lindex $rows end]] != 7} {
                error "startup waveform has [expr {[llength [lindex $rows end]] - 1}] outputs, not 6"
            }
            set settle [measure::wake_time $rows 10e-6 0.01 1e-6]
        } message]} {
            fail "startup waveform: $message"
        }
        # a dead output settles at once, so the figure stands only when all six start on the ramp
        puts "outputs_live = [expr {$settle >= 0}]"
        if {$settle >= 0} {
            puts "settle_us = [expr {$settle * 1e6}]"
        }

        # devices of extracted leaves are renumbered, so the pass current comes from the string's
        # block run at the settled v(fb), and the injection from the start-up leaf alone, held
        # at the nodes that the whole ip settled to
        foreach name {fb_mv pb_v nb_v ncas_v enb_v} {
            if {![dict exists $figures $name]} {
                fail "run printed no $name"
            }
        }
        set vfb [expr {[dict get $figures fb_mv] / 1000.0}]
        set log [simulate string [compose [file join $root benches/model/string.sp] $header $env(SIGNOFF_NETLIST) [dict create code $code vfb $vfb]]]
        if {[catch {
            set string [measure::figures $log]
            if {![dict exists $string r${code}_ohm]} {
                error "string run printed no r${code}_ohm"
            }
            set transfer [measure::transfer [expr {[dict get $figures vr_mv] / 1000.0}] $vfb [dict get $string r${code}_ohm] $currents]
        } message]} {
            fail "transfer: $message"
        }
        dict for {name value} $transfer {
            puts "$name = $value"
        }
        puts "inject_na = [held_injection $figures {} inject]"
    }
    loop {
        if {[catch {
            set voltage [measure::spectra [slurp voltage.txt] 2]
            set current [measure::spectra [slurp current.txt] 1]
            set loop [measure::loop_figures [measure::loop_gain $voltage $current]]
        } message]} {
            fail "loop gain: $message"
        }
        dict for {name value} $loop {
            puts "$name = $value"
        }
    }
    ramps {
        if {[catch {
            set rows [measure::waveform [slurp outputs.txt]]
            foreach name {ramp_end_us dip_start_us dip_end_us} {
                set $name [expr {[dict get $figures $name] * 1e-6}]
            }
            set outputs [lmap row $rows {lrange $row 0 4}]
            set before [measure::window $outputs 0 $dip_start_us]
            set after [measure::window $outputs $dip_start_us [lindex $outputs end 0]]
            set held [lrange [lindex $before end] 1 end]
            set start [measure::first_reach $before $held 0.5]
            set settle [measure::settle_time $before $ramp_end_us 0.01]
            set recover [measure::settle_time $after $dip_end_us 0.01]
            set dip_vr [lindex [measure::at_time $rows [expr {$dip_end_us - 1e-6}]] 5]
        } message]} {
            fail "ramps waveform: $message"
        }
        puts "start_us = [expr {$start * 1e6}]"
        puts "settle_us = [expr {$settle * 1e6}]"
        puts "recover_us = [expr {$recover * 1e6}]"
        puts "dip_vr_mv = [expr {$dip_vr * 1e3}]"
        puts "inject_held_na = [held_injection $figures dip_ inject_dip]"
        puts "inject_na = [held_injection $figures end_ inject_end]"
    }
    pd {
        if {[catch {
            foreach name {supply_off_ua outputs_off_na en_low_mv en_rise_us en_fall_us} {
                if {![dict exists $figures $name]} {
                    error "run printed no $name"
                }
            }
            set rise [expr {[dict get $figures en_rise_us] * 1e-6}]
            set fall [expr {[dict get $figures en_fall_us] * 1e-6}]
            set rows [measure::waveform [slurp wake.txt]]
            if {[llength [lindex $rows end]] != 7} {
                error "wake waveform has [expr {[llength [lindex $rows end]] - 1}] outputs, not 6"
            }
            set awake [measure::window $rows 0 [expr {$fall - 0.1e-6}]]
            set wake [measure::wake_time $awake $rise 0.01 1e-6]
        } message]} {
            fail "pd waveform: $message"
        }
        # en low figures stand only with en really low; the run above ran the core before en fell
        if {[dict get $figures en_low_mv] > 100} {
            puts "en_held_low = 0"
            exit 0
        }
        puts "en_held_low = 1"
        puts "pd_supply_ua = [dict get $figures supply_off_ua]"
        puts "pd_outputs_na = [dict get $figures outputs_off_na]"
        # a dead output settles at once, so wake stands only when all six deliver current
        puts "outputs_live = [expr {$wake >= 0}]"
        if {$wake >= 0} {
            puts "wake_us = [expr {$wake * 1e6}]"
        }
    }
    pd_pins {
        foreach name {mid_supply_ua mid_outputs_na mid_en_mv open_supply_ua open_outputs_na open_vdd_mv} {
            if {![dict exists $figures $name]} {
                fail "run printed no $name"
            }
        }
        # the first ip's figures stand only with its en really low, the second's once its supply is up
        if {[dict get $figures mid_en_mv] <= 100} {
            puts "pd_pins_ua = [dict get $figures mid_supply_ua]"
        }
        if {[dict get $figures open_vdd_mv] >= 0.99e3 * $env(SIGNOFF_VDD)} {
            puts "pd_open_supply_ua = [dict get $figures open_supply_ua]"
            puts "pd_open_outputs_na = [dict get $figures open_outputs_na]"
        }
    }
    trim_live {
        if {[catch {
            foreach name {live_start_us live_hold_us live_changes} {
                if {![dict exists $figures $name]} {
                    error "run printed no $name"
                }
            }
            set start [expr {[dict get $figures live_start_us] * 1e-6}]
            set hold [expr {[dict get $figures live_hold_us] * 1e-6}]
            set changes {}
            for {set index 0} {$index < int([dict get $figures live_changes])} {incr index} {
                lappend changes [expr {$start + $index * $hold}]
            }
            set rows [measure::waveform [slurp live.txt]]
            if {[llength [lindex $rows end]] != 5} {
                error "live waveform has [expr {[llength [lindex $rows end]] - 1}] outputs, not 4"
            }
            set excursions [measure::wrong_way $rows $changes]
        } message]} {
            fail "trim_live waveform: $message"
        }
        set index 0
        foreach excursion $excursions {
            puts "live_change[incr index]_ua = [expr {$excursion * 1e6}]"
        }
        puts "trim_live_ua = [expr {[tcl::mathfunc::max {*}$excursions] * 1e6}]"
    }
    default {
        fail "unknown post step '$post'"
    }
}
