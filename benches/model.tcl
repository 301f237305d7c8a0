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

# one deck of benches/model at a header, its named figures
proc block {name deck header values names} {
    global root netlist
    set log [simulate $name [compose [file join $root benches model $deck.sp] $header $netlist $values]]
    if {[catch {modelfit::figures $log $names} figures]} {
        fail "$name: $figures"
    }
    return $figures
}

proc vr_running {name vr} {
    lassign $measure::vr_range low high
    if {$vr < $low || $vr > $high} {
        fail "$name: the core is not running, vr = $vr V"
    }
}

if {[catch {modelfit::header_temp $header} temp]} {
    fail "header: $temp"
}
set temp [format %g $temp]
set fit_temps {-40 27 85}
set temps [lsort -real -unique [list {*}$fit_temps $temp]]

# trim code, as the row benches find it at 27 C and 1.8 V
set trim_header [modelfit::at_temp $header 27]
set trim_header [regsub -all -line {^\.param vdd\s*=.*$} $trim_header ".param vdd=1.8"]
set log [simulate search [compose [file join $root benches/search.sp] $trim_header $netlist [dict create code 0]]]
if {[catch {measure::search_rows $log} rows]} {
    fail "search: $rows"
}
set code [measure::pick_code $rows 20.0]
if {$code < 0} {
    fail "search: no code runs the core"
}

# core and string at each temperature
set string_names {in_1k in_100k}
for {set step 0} {$step < 16} {incr step} {
    lappend string_names r${step}_ohm
}
foreach t $temps {
    set tag [string map {- m . p} $t]
    set at [modelfit::at_temp $header $t]
    set core($t) [block core_$tag core $at {} {vr_v pb_v nb_v pcas_v vn_1k vn_100k}]
    set vr($t) [dict get $core($t) vr_v]
    vr_running core_$tag $vr($t)
    set string($t) [block string_$tag string $at [dict create code $code vfb $vr($t)] $string_names]
}
set rtrim [dict get $string($temp) r${code}_ohm]
set iref [expr {$vr($temp) / $rtrim}]

# ota and bank at the corner, biased from the core's voltages
set ota [block ota ota $header [dict create vin $vr($temp) vpb [dict get $core($temp) pb_v] \
    vnb [dict get $core($temp) nb_v]] {out_v fb_v vn_1k vn_100k}]
if {abs([dict get $ota fb_v] - $vr($temp)) > 0.01} {
    fail "ota: loop not settled, fb [dict get $ota fb_v] V against vr $vr($temp) V"
}
set bank_names {iref_a}
foreach branch {1 2 3 4} {
    lappend bank_names i${branch}_a in_1k_$branch in_100k_$branch
}
set bank [block bank bank $header [dict create iset $iref vpcas [dict get $core($temp) pcas_v] \
    vnb [dict get $core($temp) nb_v]] $bank_names]

# parameters
set parameters [dict create tnom 27]
set points {}
foreach t $fit_temps {
    lappend points [list $t $vr($t)]
}
if {[catch {modelfit::quadratic $points} fit]} {
    fail "core: $fit"
}
lassign $fit value tc1 tc2
dict set parameters vr $value
dict set parameters vr_tc1 $tc1
dict set parameters vr_tc2 $tc2
for {set step 0} {$step < 16} {incr step} {
    set points {}
    foreach t $fit_temps {
        lappend points [list $t [dict get $string($t) r${step}_ohm]]
    }
    if {[catch {modelfit::quadratic $points} fit]} {
        fail "string at code $step: $fit"
    }
    lassign $fit value tc1 tc2
    dict set parameters r$step $value
    dict set parameters rtc1_$step $tc1
    dict set parameters rtc2_$step $tc2
}

set iref_measured [dict get $bank iref_a]
set frequencies {1e3 1e5}
foreach branch {1 2 3 4} {
    set m($branch) [expr {[dict get $bank i${branch}_a] / $iref_measured}]
    if {$m($branch) <= 0} {
        fail "bank: output $branch delivers no current"
    }
    dict set parameters m$branch $m($branch)
    if {[catch {
        set densities {}
        foreach frequency $frequencies suffix {1k 100k} {
            lappend densities $frequency [modelfit::density $m($branch) \
                [dict get $core($temp) vn_$suffix] [dict get $ota vn_$suffix] $rtrim \
                [dict get $string($temp) in_$suffix] [dict get $bank in_${suffix}_$branch]]
        }
        modelfit::flicker_white {*}$densities
    } fit]} {
        fail "branch $branch: $fit"
    }
    lassign $fit kf sw
    dict set parameters kf$branch $kf
    dict set parameters sw$branch $sw
}
if {[catch {modelfit::card $corner $parameters} card]} {
    fail "model card: $card"
}
spill model.inc $card

# the model at the corner
set model_names {rep_ua gm_us}
foreach branch {1 2 3 4} {
    lappend model_names i${branch}_ua in_1k_pa_$branch in_100k_pa_$branch
}
set model [block model model $header [dict create code $code] $model_names]

# the transistors at the corner and the same code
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
set replica [block replica replica $header [dict create code $code] {vr_mv i1_ua gm_us}]
vr_running replica [expr {[dict get $replica vr_mv] / 1000.0}]

# figures
if {[catch {
    set out [dict create code $code]
    foreach t $fit_temps {
        dict set out vr_mv_[string map {- m} $t] [expr {$vr($t) * 1e3}]
    }
    dict set out r_trim_kohm [expr {$rtrim / 1e3}]
    dict set out iref_ua [expr {$iref * 1e6}]
    foreach suffix {1k 100k} {
        dict set out core_vn_${suffix}_nv [expr {[dict get $core($temp) vn_$suffix] * 1e9}]
        dict set out ota_vn_${suffix}_nv [expr {[dict get $ota vn_$suffix] * 1e9}]
        dict set out string_in_${suffix}_pa [expr {[dict get $string($temp) in_$suffix] * 1e12}]
        foreach branch {1 2 3 4} {
            dict set out bank_in_${suffix}_pa_$branch [expr {[dict get $bank in_${suffix}_$branch] * 1e12}]
        }
    }
    foreach branch {1 2 3 4} {
        dict set out m$branch $m($branch)
    }

    set model_1k {}
    set tran_1k {}
    set model_100k {}
    set tran_100k {}
    foreach branch {1 2 3 4} {
        lappend model_1k [dict get $model in_1k_pa_$branch]
        lappend tran_1k [dict get $noise in_1k_pa_$branch]
        lappend model_100k [dict get $model in_100k_pa_$branch]
        lappend tran_100k [dict get $noise in_100k_pa_$branch]
        dict set out model_in_1k_pa_$branch [dict get $model in_1k_pa_$branch]
        dict set out tran_in_1k_pa_$branch [dict get $noise in_1k_pa_$branch]
    }
    dict set out model_in_1k_pa [lindex [modelfit::worst $model_1k] 1]
    dict set out tran_in_1k_pa [lindex [modelfit::worst $tran_1k] 1]
    dict set out model_in_100k_pa [lindex [modelfit::worst $model_100k] 1]
    dict set out tran_in_100k_pa [lindex [modelfit::worst $tran_100k] 1]
    dict set out noise_err_db [modelfit::error_db $model_1k $tran_1k]

    # block shares of branch 1 at 1 kHz, beside the transistors' split of the same branch
    dict set out core_share_pa [expr {$m(1) * [dict get $core($temp) vn_1k] / $rtrim * 1e12}]
    dict set out ota_share_pa [expr {$m(1) * [dict get $ota vn_1k] / $rtrim * 1e12}]
    dict set out string_share_pa [expr {$m(1) * [dict get $string($temp) in_1k] * 1e12}]
    dict set out bank_share_pa [expr {[dict get $bank in_1k_1] * 1e12}]
    dict for {group density} $contributions {
        dict set out tran_${group}_pa [expr {$density * 1e12}]
    }

    dict set out model_i_ua [dict get $model rep_ua]
    dict set out tran_i_ua [dict get $replica i1_ua]
    dict set out i_err_pct [modelfit::error_pct [dict get $model rep_ua] [dict get $replica i1_ua]]
    dict set out model_gm_us [dict get $model gm_us]
    dict set out tran_gm_us [dict get $replica gm_us]
    dict set out gm_err_pct [modelfit::error_pct [dict get $model gm_us] [dict get $replica gm_us]]
} message]} {
    fail "figures: $message"
}
dict for {name value} $out {
    puts "$name = [format %.6g $value]"
}
