# one table of named figures of a bench: a row a corner (or folder), a column a figure
proc sheet::figure_rows {figures bench folders names} {
    set rows {}
    foreach folder $folders {
        if {![dict exists $figures $bench $folder]} {
            lappend rows [list $folder {*}[lrepeat [llength $names] [missing "$bench figures at $folder"]]]
            continue
        }
        set printed [dict get $figures $bench $folder]
        set row [list $folder]
        foreach name $names {
            if {![dict exists $printed $name]} {
                error "the $bench bench at $folder printed no $name"
            }
            lappend row [number [dict get $printed $name]]
        }
        lappend rows $row
    }
    return $rows
}

proc sheet::figures_source {views} {
    return "Source: [source_text [dict get $views extracted_figures_table] doc/runs/extracted_figures.csv]."
}

proc sheet::section_power_down {figures corners views} {
    set text "## Power-down and wake\n\n"
    append text "With en low the core, the OTA, the pass device, the bank and the PTAT generator carry no current, the start-up injectors are held off, the pass gate is pulled to vss and the bank's reference line to vdd. Every pin buffer is gated by en, so no level on a trim or mixer pin draws current while the IP is off, and a keeper with a small capacitor holds an open en low. When en rises the injector starts the core as on a supply ramp. The supply currents below count the current drawn from every pin's driver as well as from vdd.\n\n"
    append text "The pd bench starts from an operating point with en low, takes en high at 2 us and low again at 42 us. The supply current and the worst output are the worse of the settled power-down before en rises and the last 10 us of the second power-down. The wake is the time from en rising until every output, lines attached, stays within 1 % of its final current. The pd_pins bench holds every trim and mixer pin at mid-supply through 1 kohm with en low, and brings a second IP up on a 10 us supply ramp with en open through 1 kohm.\n\n"
    append text "[table {corner {supply current with en low, uA} {worst output with en low, nA} {wake, us} {en low, pins at mid-supply, uA} {en open, supply current, uA} {en open, worst output, nA}} [merge_rows [figure_rows $figures pd $corners {pd_supply_ua pd_outputs_na wake_us}] [figure_rows $figures pd_pins $corners {pd_pins_ua pd_open_supply_ua pd_open_outputs_na}]]]\n\n"
    append text "[figures_source $views]\n\n"
    return $text
}

# rows of two tables of the same folders, side by side
proc sheet::merge_rows {left right} {
    set rows {}
    foreach a $left b $right {
        if {[lindex $a 0] ne [lindex $b 0]} {
            error "rows of [lindex $a 0] and [lindex $b 0] do not line up"
        }
        lappend rows [list {*}$a {*}[lrange $b 1 end]]
    }
    return $rows
}

proc sheet::section_trim_live {figures corners views} {
    set text "## Trim while running\n\n"
    append text "The trim pins may change while the IP runs. Each pin's buffer drives its string switch and, through a like inverter, half-size dummy switches on both sides of it, so the switches' gate charge cancels, and gate capacitors on iref slow the reference line so that the bank's mains do not kick the outputs the wrong way. The trim_live bench steps the code 7, 8, 7, 3, 4, 3, 12, 11, 0, 15, 8 with 0.5 ns edges through 1 kohm, holds each code 3 us and runs with a time step of 1 ns. The figure is the worst excursion of iout1 .. iout4 away from the direction of the change, in uA, at each change.\n\n"
    set names {}
    set header {corner}
    foreach change {1 2 3 4 5 6 7 8 9 10} label {7-8 8-7 7-3 3-4 4-3 3-12 12-11 11-0 0-15 15-8} {
        lappend names live_change${change}_ua
        lappend header $label
    }
    lappend names trim_live_ua
    lappend header worst
    append text "[table $header [figure_rows $figures trim_live $corners $names]]\n\n"
    append text "[figures_source $views]\n\n"
    return $text
}

proc sheet::section_mixer {figures corners views step} {
    set text "## Mixer output\n\n"
    append text "imix copies the reference with 2, 4, 6 or 8 units of the bank's mirror, against 4 units for each of iout1 .. iout4, at mixer code (mix1 mix0) 00, 01, 10 and 11. The mixer units share the reference's gate line and the switches sit in their cascodes' gate lines, which move on a slow ramp, so a code change hardly moves the other outputs. Each part is trimmed first, at 27 C and 1.8 V. The ratio error is 100·(imix/((N/4)·mean(iout1..4)) - 1) at N units.\n\n"
    append text "imix in uA at each code, with its ratio error in %:\n\n"
    set rows {}
    foreach row [figure_rows $figures mix $corners {imix_ua_2 ratio_pct_2 imix_ua_4 ratio_pct_4 imix_ua_6 ratio_pct_6 imix_ua_8 ratio_pct_8}] {
        set cells [list [lindex $row 0]]
        foreach {current error} [lrange $row 1 end] {
            lappend cells "$current ($error)"
        }
        lappend rows $cells
    }
    append text "[table {corner {code 00} {code 01} {code 10} {code 11}} $rows]\n\n"
    append text "Noise of imix at 1 kHz in pA/rtHz at each code:\n\n"
    append text "[table {corner {code 00} {code 01} {code 10} {code 11}} [figure_rows $figures mix_noise $corners {imix_noise_pa_2 imix_noise_pa_4 imix_noise_pa_6 imix_noise_pa_8}]]\n\n"
    append text "While the code steps from 00 to 11 and back, with a time step of 10 ns at most, iout1 .. iout4 move by at most this much, in % of 20 uA:\n\n"
    append text "[table {corner {peak deviation, %}} [figure_rows $figures mix_step $corners {mix_step_pct}]]\n\n"
    append text "[figures_source $views]\n\n"
    if {$step eq ""} {
        append text "Step waveform: [not_recorded doc/sweeps/mix_step.csv].\n\n"
    } else {
        append text "!\[outputs while the mixer code steps\](plots/mix_step.png)\n\n"
        append text "Source: [source_text $step doc/sweeps/mix_step.csv].\n\n"
    }
    return $text
}

proc sheet::section_ptat {figures corners views ptat} {
    set text "## PTAT output\n\n"
    append text "iptat comes from a generator of its own: a voltage UT·ln N from a pair in weak inversion across a res_high_po of short segments and a body, with its own start-up. Its branches carry about 2 uA through a strong-inversion mirror of stacked units, and iptat is a 1 : 5 copy. The kit's card gives the segment heads no temperature coefficient, so they dilute the body's +0.51e-3/K rather than cancel it. It is not trimmed, so its value at 27 C follows the resistor and is given as a band. The law error is the worst of 100·|I(T)/I(27 C)·300.15/(T + 273.15) - 1| over -40 to 85 C at each supply.\n\n"
    set folders {}
    foreach corner $corners {
        foreach supply {1.62 1.8 1.98} {
            lappend folders ${corner}_vdd_$supply
        }
    }
    set rows [figure_rows $figures ptat $folders {ptat_ua ptat_law_pct}]
    append text "[table {{corner and supply} {iptat at 27 C, uA} {law error, %}} $rows]\n\n"
    append text "The generator's injectors take their supply from a port of their own (vinj, on vdd in the IP), so the ptat_start bench brings the generator and the pin inverters up alone on a 10 us supply ramp and reads the injection current from that port once iptat has settled:\n\n"
    append text "[table {corner {injection once started, nA}} [figure_rows $figures ptat_start $corners {ptat_inject_na}]]\n\n"
    append text "The ptat_alone bench runs the same generator over 30 fixed-seed mismatch samples at tt, and the rows ptat_mismatch (sigma/mean of iptat at 27 C and 1.8 V), ptat_law_samples and ptat_current_samples hold it at every sample (the Figures table).\n\n"
    append text "[figures_source $views]\n\n"
    if {$ptat eq ""} {
        append text "Current against temperature: [not_recorded doc/sweeps/ptat.csv].\n\n"
    } else {
        append text "!\[iptat against temperature\](plots/ptat.png)\n\n"
        append text "The lines are the transistors at 1.8 V and the dashed lines the ideal law through each corner's value at 27 C. Source: [source_text $ptat doc/sweeps/ptat.csv].\n\n"
    }
    return $text
}

proc sheet::section_model {figures corners views} {
    set text "## Model against the transistors\n\n"
    append text "The model bench fits the model at each corner from block runs at -40, 27 and 85 C, then runs the model and the whole IP side by side. At the fit point it compares every output's 1 kHz noise, imix at each mixer code and the replica's current and gm. iptat is compared only away from its fit grid, at -10 and 55 C and at the two other supplies. Away from the fit grid it compares the currents of iout1 .. iout4 and imix, and the 1 kHz noise of iout1 and imix, at -10 and 55 C, at codes four below and four above the trimmed one, and at the two other supplies. Errors are the worst over the points, in % of the transistors' current or in dB of their noise.\n\n"
    append text "[table {corner {noise at the fit point, dB} {imix, %} {iptat, %} {currents off the grid, %} {noise off the grid, dB}} [figure_rows $figures model $corners {noise_err_db mix_err_pct ptat_err_pct check_i_err_pct check_noise_err_db}]]\n\n"
    append text "[figures_source $views]\n\n"
    return $text
}
