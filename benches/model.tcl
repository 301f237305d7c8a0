#!/usr/bin/env tclsh
source [file join [file dirname [info script]] modelfit.tcl]
source [file join [file dirname [info script]] decks.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set header [slurp $env(SIGNOFF_HEADER)]
set netlist $env(SIGNOFF_NETLIST)
cd $dir

# one deck at a header, its named figures
proc block {name deck header values names} {
    return [dict get [blocks [list $name $deck $header $values $names]] $name]
}

# decks that do not depend on each other, each at its header, run at once; the named figures
# of each, by name
proc blocks {jobs} {
    global root netlist
    set texts {}
    foreach {name deck header values names} $jobs {
        lappend texts $name [compose [file join $root benches $deck.sp] $header $netlist $values]
    }
    set logs [simulate_together $texts]
    set result {}
    foreach {name deck header values names} $jobs {
        if {[catch {modelfit::figures [dict get $logs $name] $names} figures]} {
            fail "$name: $figures"
        }
        dict set result $name $figures
    }
    return $result
}

proc vr_running {name vr} {
    lassign $measure::vr_range low high
    if {$vr < $low || $vr > $high} {
        fail "$name: the core is not running, vr = $vr V"
    }
}

proc at_supply {header vdd} {
    return [regsub -all -line {^\.param vdd\s*=.*$} $header ".param vdd=$vdd"]
}

proc tag {value} {
    return [string map {- m . p} $value]
}

if {[catch {
    set temp [format %g [modelfit::header_temp $header]]
    regexp -line {^\.param vdd\s*=\s*(\S+)\s*$} $header -> vdd
    set vdd [format %g [measure::number $vdd]]
} message]} {
    fail "header: $message"
}
set fit_temps {-40 27 85}
if {$temp ni $fit_temps} {
    fail "the corner's temperature $temp C is not one of the fit temperatures $fit_temps"
}
set supplies {1.62 1.8 1.98}

# trim code, as the row benches find it at 27 C and 1.8 V
set trim_header [at_supply [modelfit::at_temp $header 27] 1.8]
set log [simulate search [compose [file join $root benches/search.sp] $trim_header $netlist [dict create code 0]]]
if {[catch {measure::search_rows $log} rows]} {
    fail "search: $rows"
}
set code [measure::pick_code $rows 20.0]
if {$code < 0} {
    fail "search: no code runs the core"
}

# core and ptat generator alone at each fit temperature and at the other two supplies, for their
# supply slopes; then the ota and the string at each fit temperature, from the core's nodes
set string_names {in_1k in_100k}
for {set step 0} {$step < 16} {incr step} {
    lappend string_names r${step}_ohm
}
set jobs {}
foreach t $fit_temps {
    set at [modelfit::at_temp $header $t]
    lappend jobs core_[tag $t] model/core $at {} {vr_v pb_v nb_v pcas_v vn_1k vn_100k}
    lappend jobs ptat_[tag $t] model/ptat $at {} {iptat_a inptat_1k inptat_100k}
}
set others [lmap supply $supplies {expr {$supply == $vdd ? [continue] : $supply}}]
foreach supply $others {
    lappend jobs core_[tag $supply]v model/core [at_supply $header $supply] {} {vr_v}
    lappend jobs ptat_[tag $supply]v model/ptat [at_supply $header $supply] {} {iptat_a}
}
set alone [blocks $jobs]

set jobs {}
foreach t $fit_temps {
    set at [modelfit::at_temp $header $t]
    set core($t) [dict get $alone core_[tag $t]]
    set ptat($t) [dict get $alone ptat_[tag $t]]
    set vr($t) [dict get $core($t) vr_v]
    vr_running core_[tag $t] $vr($t)
    lappend jobs ota_[tag $t] model/ota $at [dict create vin $vr($t) vpb [dict get $core($t) pb_v] \
        vnb [dict get $core($t) nb_v]] {out_v fb_v vn_1k vn_100k}
    lappend jobs string_[tag $t] model/string $at [dict create code $code vfb $vr($t)] $string_names
}
set loaded [blocks $jobs]
foreach t $fit_temps {
    set ota($t) [dict get $loaded ota_[tag $t]]
    set string($t) [dict get $loaded string_[tag $t]]
    if {abs([dict get $ota($t) fb_v] - $vr($t)) > 0.01} {
        fail "ota at $t C: loop not settled, fb [dict get $ota($t) fb_v] V against vr $vr($t) V"
    }
}

set vr_at($vdd) $vr($temp)
set iptat_at($vdd) [dict get $ptat($temp) iptat_a]
foreach supply $others {
    set vr_at($supply) [dict get $alone core_[tag $supply]v vr_v]
    vr_running core_[tag $supply]v $vr_at($supply)
    set iptat_at($supply) [dict get $alone ptat_[tag $supply]v iptat_a]
}

# bank alone at the reference current of the trimmed part at 27 C: copy ratios and noise at each
# temperature, then 1.25 times that current at 27 C for the noise's current law
set ifit [expr {$vr(27) / [dict get $string(27) r${code}_ohm]}]
set bank_names {iref_a}
foreach branch {1 2 3 4} {
    lappend bank_names i${branch}_a in_1k_$branch in_100k_$branch
}
foreach mixcode {0 1 2 3} {
    lappend bank_names imix_a_$mixcode inmix_1k_$mixcode inmix_100k_$mixcode
}
set ratio 1.25
set jobs {}
foreach t $fit_temps {
    lappend jobs bank_[tag $t] model/bank [modelfit::at_temp $header $t] [dict create iset $ifit \
        vpcas [dict get $core($t) pcas_v] vnb [dict get $core($t) nb_v]] $bank_names
}
lappend jobs bank_high model/bank [modelfit::at_temp $header 27] [dict create iset [expr {$ratio * $ifit}] \
    vpcas [dict get $core(27) pcas_v] vnb [dict get $core(27) nb_v]] $bank_names
set banks [blocks $jobs]
foreach t $fit_temps {
    set bank($t) [dict get $banks bank_[tag $t]]
}
set bank_high [dict get $banks bank_high]

# parameters
set parameters [dict create tnom 27 vfit $vdd ifit $ifit]
if {[catch {
    lassign [modelfit::quadratic [lmap t $fit_temps {list $t $vr($t)}]] value tc1 tc2
    dict set parameters vr $value
    dict set parameters vr_tc1 $tc1
    dict set parameters vr_tc2 $tc2
    dict set parameters vr_sv [expr {($vr_at(1.98) - $vr_at(1.62)) / (0.36 * $vr_at($vdd))}]

    for {set step 0} {$step < 16} {incr step} {
        lassign [modelfit::quadratic [lmap t $fit_temps {list $t [dict get $string($t) r${step}_ohm]}]] value tc1 tc2
        dict set parameters r$step $value
        dict set parameters rtc1_$step $tc1
        dict set parameters rtc2_$step $tc2
    }

    # core and ota noise on vr, split into flicker and white at each temperature
    foreach t $fit_temps {
        set density {}
        foreach frequency {1e3 1e5} suffix {1k 100k} {
            lappend density $frequency [expr {[dict get $core($t) vn_$suffix] ** 2 + [dict get $ota($t) vn_$suffix] ** 2}]
        }
        lassign [modelfit::flicker_white {*}$density] kv($t) wv($t)
    }
    foreach name {kv wv} {
        lassign [modelfit::quadratic [lmap t $fit_temps {list $t [set ${name}($t)]}]] value tc1 tc2
        dict set parameters $name $value
        dict set parameters ${name}_tc1 $tc1
        dict set parameters ${name}_tc2 $tc2
    }

    # copy ratios at 27 C; the outputs at code 11, imix at each code
    set iref_measured [dict get $bank(27) iref_a]
    foreach branch {1 2 3 4} {
        dict set parameters m$branch [expr {[dict get $bank(27) i${branch}_a] / $iref_measured}]
    }
    foreach mixcode {0 1 2 3} {
        dict set parameters mix_$mixcode [expr {[dict get $bank(27) imix_a_$mixcode] / $iref_measured}]
    }

    # bank noise at 27 C and ifit, its temperature factor from output 1 at 1 kHz, its current law
    foreach branch {1 2 3 4} {
        lassign [modelfit::flicker_white 1e3 [expr {[dict get $bank(27) in_1k_$branch] ** 2}] \
            1e5 [expr {[dict get $bank(27) in_100k_$branch] ** 2}]] kb wb
        dict set parameters kb$branch $kb
        dict set parameters wb$branch $wb
    }
    foreach mixcode {0 1 2 3} {
        lassign [modelfit::flicker_white 1e3 [expr {[dict get $bank(27) inmix_1k_$mixcode] ** 2}] \
            1e5 [expr {[dict get $bank(27) inmix_100k_$mixcode] ** 2}]] kb wb
        dict set parameters kbm_$mixcode $kb
        dict set parameters wbm_$mixcode $wb
    }
    lassign [modelfit::quadratic [lmap t $fit_temps {
        list $t [expr {([dict get $bank($t) in_1k_1] / [dict get $bank(27) in_1k_1]) ** 2}]
    }]] value tc1 tc2
    dict set parameters bank_tc1 $tc1
    dict set parameters bank_tc2 $tc2
    foreach name {af aw} suffix {1k 100k} {
        dict set parameters bank_$name [modelfit::exponent [expr {[dict get $bank(27) in_${suffix}_1] ** 2}] \
            [expr {[dict get $bank_high in_${suffix}_1] ** 2}] $ratio]
    }

    # ptat output and its noise at the corner's temperature
    lassign [modelfit::quadratic [lmap t $fit_temps {list $t [dict get $ptat($t) iptat_a]}]] value tc1 tc2
    dict set parameters iptat0 $value
    dict set parameters iptat_tc1 $tc1
    dict set parameters iptat_tc2 $tc2
    dict set parameters iptat_sv [expr {($iptat_at(1.98) - $iptat_at(1.62)) / (0.36 * $iptat_at($vdd))}]
    lassign [modelfit::flicker_white 1e3 [expr {[dict get $ptat($temp) inptat_1k] ** 2}] \
        1e5 [expr {[dict get $ptat($temp) inptat_100k] ** 2}]] kp wp
    dict set parameters kp $kp
    dict set parameters wp $wp

    set card [modelfit::card $corner $parameters]
} message]} {
    fail "parameters: $message"
}
spill model.inc $card

# check points: the corner itself, temperatures between the fit points, codes away from the
# trimmed one, and the other supplies
set points [list [list center $temp $vdd $code]]
foreach t {-10 55} {
    lappend points [list temp_[tag $t] $t $vdd $code]
}
foreach step [list [expr {max($code - 4, 0)}] [expr {min($code + 4, 15)}]] {
    lappend points [list code_$step $temp $vdd $step]
}
foreach supply $supplies {
    if {$supply != $vdd} {
        lappend points [list supply_[tag $supply] $temp $supply $code]
    }
}

# the transistors at every point at once, then the model at every point at once
set point_names {i1_ua i2_ua i3_ua i4_ua iptat_ua imix_ua_0 imix_ua_1 imix_ua_2 imix_ua_3 in_1k_pa_1}
set checks {}
set models {}
foreach point $points {
    lassign $point name t supply step
    set at [at_supply [modelfit::at_temp $header $t] $supply]
    lappend checks tran_$name model/check $at [dict create code $step] [list vr_mv {*}$point_names inmix_1k_pa]
    lappend models model_$name model/model $at [dict create code $step] \
        [list {*}$point_names in_1k_pa_5 rep_ua gm_us in_1k_pa_2 in_1k_pa_3 in_1k_pa_4 \
            in_100k_pa_1 in_100k_pa_2 in_100k_pa_3 in_100k_pa_4]
}
set checked [blocks $checks]
foreach point $points {
    lassign $point name t supply step
    set tran($name) [dict get $checked tran_$name]
    set currents [lmap branch {1 2 3 4} {dict get $tran($name) i${branch}_ua}]
    if {![measure::running [expr {[dict get $tran($name) vr_mv] / 1000.0}] $currents]} {
        fail "$name: the transistors are not running at code $step, $t C, $supply V"
    }
}
set modelled [blocks $models]
foreach point $points {
    set model([lindex $point 0]) [dict get $modelled model_[lindex $point 0]]
}

# the transistors' noise of every branch at the corner and the trimmed code
set log [simulate noise [compose [file join $root benches/noise.sp] $header $netlist [dict create code $code]]]
set noise_names {vr_mv}
foreach branch {1 2 3 4} {
    lappend noise_names i${branch}_ua in_1k_pa_$branch in_100k_pa_$branch
}
if {[catch {modelfit::figures $log $noise_names} noise]} {
    fail "noise: $noise"
}
set currents [lmap branch {1 2 3 4} {dict get $noise i${branch}_ua}]
if {![measure::running [expr {[dict get $noise vr_mv] / 1000.0}] $currents]} {
    fail "noise: the transistors are not running at code $code, vr [dict get $noise vr_mv] mV, outputs $currents uA"
}
if {[catch {measure::contributions [slurp contributions.txt]} contributions]} {
    fail "noise contributions: $contributions"
}
set replica [block replica model/replica $header [dict create code $code] {vr_mv i1_ua gm_us}]
vr_running replica [expr {[dict get $replica vr_mv] / 1000.0}]

# figures
if {[catch {
    set out [dict create code $code]
    foreach t $fit_temps {
        dict set out vr_mv_[string map {- m} $t] [expr {$vr($t) * 1e3}]
        dict set out ptat_ua_[string map {- m} $t] [expr {[dict get $ptat($t) iptat_a] * 1e6}]
    }
    dict set out vr_sv_pct [expr {[dict get $parameters vr_sv] * 100}]
    dict set out iptat_sv_pct [expr {[dict get $parameters iptat_sv] * 100}]
    set rtrim [modelfit::evaluate [list [dict get $parameters r$code] [dict get $parameters rtc1_$code] \
        [dict get $parameters rtc2_$code]] $temp]
    dict set out r_trim_kohm [expr {$rtrim / 1e3}]
    dict set out ifit_ua [expr {$ifit * 1e6}]
    dict set out bank_af [dict get $parameters bank_af]
    dict set out bank_aw [dict get $parameters bank_aw]
    foreach suffix {1k 100k} {
        dict set out core_vn_${suffix}_nv [expr {[dict get $core($temp) vn_$suffix] * 1e9}]
        dict set out ota_vn_${suffix}_nv [expr {[dict get $ota($temp) vn_$suffix] * 1e9}]
        dict set out string_in_${suffix}_pa [expr {[dict get $string($temp) in_$suffix] * 1e12}]
        dict set out string_thermal_pa [expr {sqrt(4 * 1.380649e-23 * ($temp + 273.15) / $rtrim) * 1e12}]
    }
    foreach branch {1 2 3 4} {
        dict set out m$branch [dict get $parameters m$branch]
    }
    foreach mixcode {0 1 2 3} {
        dict set out mix_$mixcode [dict get $parameters mix_$mixcode]
    }

    # the locked row: every branch at 1 kHz against the transistors' noise bench
    set model_1k {}
    set tran_1k {}
    set model_100k {}
    set tran_100k {}
    foreach branch {1 2 3 4} {
        lappend model_1k [dict get $model(center) in_1k_pa_$branch]
        lappend tran_1k [dict get $noise in_1k_pa_$branch]
        lappend model_100k [dict get $model(center) in_100k_pa_$branch]
        lappend tran_100k [dict get $noise in_100k_pa_$branch]
        dict set out model_in_1k_pa_$branch [dict get $model(center) in_1k_pa_$branch]
        dict set out tran_in_1k_pa_$branch [dict get $noise in_1k_pa_$branch]
    }
    dict set out model_in_1k_pa [lindex [modelfit::worst $model_1k] 1]
    dict set out tran_in_1k_pa [lindex [modelfit::worst $tran_1k] 1]
    dict set out model_in_100k_pa [lindex [modelfit::worst $model_100k] 1]
    dict set out tran_in_100k_pa [lindex [modelfit::worst $tran_100k] 1]
    dict set out noise_err_db [modelfit::error_db $model_1k $tran_1k]
    dict for {group density} $contributions {
        dict set out tran_${group}_pa [expr {$density * 1e12}]
    }

    # replica on output 1
    dict set out model_i_ua [dict get $model(center) rep_ua]
    dict set out tran_i_ua [dict get $replica i1_ua]
    dict set out i_err_pct [modelfit::error_pct [dict get $model(center) rep_ua] [dict get $replica i1_ua]]
    dict set out model_gm_us [dict get $model(center) gm_us]
    dict set out tran_gm_us [dict get $replica gm_us]
    dict set out gm_err_pct [modelfit::error_pct [dict get $model(center) gm_us] [dict get $replica gm_us]]

    # imix at each code, and iptat away from its fit grid: between the fit temperatures and at
    # the other supplies
    set errors {}
    foreach mixcode {0 1 2 3} {
        set error [modelfit::error_pct [dict get $model(center) imix_ua_$mixcode] [dict get $tran(center) imix_ua_$mixcode]]
        dict set out mix_err_pct_$mixcode $error
        lappend errors $error
    }
    dict set out mix_err_pct [lindex [modelfit::worst $errors] 1]
    set errors {}
    foreach point $points {
        set name [lindex $point 0]
        if {![string match temp_* $name] && ![string match supply_* $name]} {
            continue
        }
        set error [modelfit::error_pct [dict get $model($name) iptat_ua] [dict get $tran($name) iptat_ua]]
        dict set out ptat_err_pct_$name $error
        lappend errors $error
    }
    dict set out ptat_err_pct [lindex [modelfit::worst $errors] 1]

    # check points away from the fit grid: every output's current and the 1 kHz noise of iout1 and imix
    set current_errors {}
    set noise_errors {}
    foreach point $points {
        set name [lindex $point 0]
        if {$name eq "center"} {
            continue
        }
        set errors {}
        foreach figure {i1_ua i2_ua i3_ua i4_ua imix_ua_3 iptat_ua} {
            lappend errors [modelfit::error_pct [dict get $model($name) $figure] [dict get $tran($name) $figure]]
        }
        set current [lindex [modelfit::worst $errors] 1]
        set noise_db [modelfit::error_db [list [dict get $model($name) in_1k_pa_1] [dict get $model($name) in_1k_pa_5]] \
            [list [dict get $tran($name) in_1k_pa_1] [dict get $tran($name) inmix_1k_pa]]]
        dict set out check_i_err_pct_$name $current
        dict set out check_noise_err_db_$name $noise_db
        lappend current_errors $current
        lappend noise_errors $noise_db
    }
    dict set out check_i_err_pct [lindex [modelfit::worst $current_errors] 1]
    dict set out check_noise_err_db [lindex [modelfit::worst $noise_errors] 1]
} message]} {
    fail "figures: $message"
}
dict for {name value} $out {
    puts "$name = [format %.6g $value]"
}
