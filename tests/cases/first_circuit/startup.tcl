source [file join [file dirname [info script]] .. .. .. xschem typeout.tcl]

puts -nonewline [typeout::schematic tests/cases/first_circuit/startup.tcl {vdd vss pb nb ncas} {
    {MS pfet_01v8_lvt 1.5 8 1 {sns pb vdd vdd} {senses core current, 0.56 ua}}
    {MK1 nfet_01v8 0.5 20 1 {sns vdd snk vss} {weak sink, 0.06-0.4 ua}}
    {MK2 nfet_01v8 0.5 20 1 {snk snk vss vss} {diode halves the sink drive}}
    {CS cap_mim_m3_1 10 10 1 {sns vss} {holds sns low on a ramp}}
    {MI1 pfet_01v8 1 1 1 {nb sns vdd vdd} {injector, high vt for a clean off}}
    {MI2 pfet_01v8 1 1 1 {ncas sns vdd vdd} {kicks ncas}}
}]
