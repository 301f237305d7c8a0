proc sheet::ranges {corners} {
    set supplies [lmap row [dict get $corners rows] {lindex $row 2}]
    set temps [lmap row [dict get $corners rows] {lindex $row 3}]
    return [list [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$supplies] \
        [tcl::mathfunc::min {*}$temps] [tcl::mathfunc::max {*}$temps]]
}

proc sheet::section_front {corners} {
    variable load_v
    lassign [ranges $corners] low high cold hot
    set text "# libcalmbias datasheet

libcalmbias is a low-noise constant-gm bias for the LNA and VCO of a SKY130 2.4 GHz receiver. A beta-multiplier core (K = 16) sets a voltage vr across its res_high_po resistor. A folded-cascode OTA and an nfet_01v8 pass device force vr across a 4-bit trimmed res_high_po string R, and a wide-swing cascoded pfet_01v8 bank copies the string's current to four matched outputs and to a mixer output whose ratio is set by two pins. Each output carries I = m·vr/R, where m is its copy ratio. Because vr comes from a constant-gm core, an nfet biased by one output holds its gm nearly constant over temperature, while the current itself follows vr/R. The OTA's only load is a MIM capacitor with a series resistor on the pass gate, which sets the loop's dominant pole and filters the OTA's noise. A PTAT generator of its own drives a sixth output, and one pin powers the whole IP down.

The Verilog-A model (`model/calmbias.va`) carries every output. Its noise is composed at its own operating point (code, temperature, mixer code) from the core's and the OTA's noise on vr, the string's thermal noise and the bank's noise, with parameters from block runs at each corner (the `model` bench).

## Pins

| pin | direction | level |
|---|---|---|
| vdd | supply | [format %g $low] to [format %g $high] V |
| vss | supply | ground |
| en | input | static; high runs the IP, low powers it down |
| trim0 .. trim3 | input | static code; trim3 is the most significant bit and a higher code gives more current |
| mix0, mix1 | input | static mixer code (mix1 mix0): 00, 01, 10, 11 give imix = 0.5, 1, 1.5, 2 times iout1 |
| iout1 .. iout4 | output | 20 uA after trim, sourced from vdd into a load near $load_v V |
| imix | output | 10, 20, 30 or 40 uA after trim, sourced from vdd |
| iptat | output | about 10 uA at 27 C, proportional to absolute temperature, untrimmed |

## Operating conditions

The IP runs from [format %g $low] to [format %g $high] V over [format %g $cold] to [format %g $hot] C. Each output drives 20 pF of line (four sections of 25 ohm and 5 pF) into a cascode load held at $load_v V, and every figure below is taken with that load, with en high and mixer code 11, unless its section says otherwise. The static pins are driven from the supply through 1 kohm. The figures are held at these corners:

"
    set rows [lmap row [dict get $corners rows] {
        lassign $row corner process vdd temp passives
        list $corner $process [format %g $vdd] [format %g $temp] $passives
    }]
    append text "[table {corner process {supply, V} {temperature, C} passives} $rows]\n\n"
    append text "Source: [source_text $corners doc/runs/corners.csv], from the headers of the run.\n\n"
    return $text
}

# estimated wire loads of the top, as "name value" pairs
proc sheet::wire_loads {} {
    variable root
    set loads {}
    foreach line [split [sweeps::slurp [file join $root spice calmbias.spice]] \n] {
        if {[regexp {^(cw_\w+)\s+\S+\s+\S+\s+(\S+)} $line -> name value]} {
            lappend loads "$name = $value"
        }
    }
    if {[llength $loads] == 0} {
        error "no estimated wire loads in spice/calmbias.spice"
    }
    return $loads
}

proc sheet::section_limits {views} {
    set sources [dict get $views extracted_rows sources]
    switch -- $sources {
        {{extracted leaves}} {set drawn "Every leaf is drawn, but the leaves are not yet placed together: their extractions carry capacitance only, and the wiring between them is estimated in `spice/calmbias.spice`"}
        {{extracted bank}} {set drawn "Only the mirror bank is drawn. Its extraction carries capacitance only, and the other leaves are simulated from their schematics. The wiring between leaves is estimated in `spice/calmbias.spice`"}
        default {error "the extracted record simulated '[join $sources {, }]'"}
    }
    return "## What the figures leave out

- The kit's res_high_po model carries no 1/f noise, so the noise of the core's resistor, the trim string and the PTAT generator's resistor is thermal only.
- $drawn ([join [wire_loads] {, }]).
- Mismatch is sampled at tt in CI (30 samples) and for every pair by `make mismatch-corners` (`doc/mismatch.md`).
- The model holds from 1.62 to 1.98 V and -40 to 85 C. Its supply dependence is the core voltage's slope and iptat's own slope, and it has no start-up, live-trim, power-down transient or mixer switching transient.

"
}

proc sheet::section_sources {views tables} {
    set rows {}
    foreach view {schematic extracted} {
        foreach suffix {rows figures} key {rows figures_table} {
            set table [dict get $views ${view}_$key]
            lappend rows [list "`doc/runs/${view}_$suffix.csv`" "`make [dict get $table target]`" [dict get $table commit] [join [dict get $table sources] { and }]]
        }
    }
    dict for {name table} $tables {
        if {$table eq ""} {
            lappend rows [list "`doc/sweeps/$name`" "" "" "missing"]
        } else {
            lappend rows [list "`doc/sweeps/$name`" "`make [dict get $table target]`" [dict get $table commit] [join [dict get $table sources] { and }]]
        }
    }
    return "## Sources\n\nEvery figure on this page is read from these files, and none is typed in.\n\n[table {file {made by} commit source} $rows]\n"
}
