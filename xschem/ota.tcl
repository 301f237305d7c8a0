source [file join [file dirname [info script]] typeout.tcl]

puts -nonewline [typeout::schematic xschem/ota.tcl {vdd vss inp inn out pb nb} {
    {M1 pfet_01v8_lvt 300 1.5 15 {f1 inp tail vdd} {pair: w/l 200 for weak inversion, 450 um2 for 1/f}}
    {M2 pfet_01v8_lvt 300 1.5 15 {f2 inn tail vdd} {pair}}
    {M3 pfet_01v8_lvt 37.333 8 1 {tail pb vdd vdd} {tail 14 uA, 3.7 pb units: the pair's white noise sets it}}
    {M4 nfet_01v8_lvt 20 5 1 {f1 vbn s1 vss} {sink 8.4 uA; r1 takes its noise, short l keeps cgd off f1}}
    {M5 nfet_01v8_lvt 20 5 1 {f2 vbn s2 vss} {folding sink}}
    {M6 nfet_01v8_lvt 20 2 1 {mg vcn f1 vss} {n cascode, weak inversion}}
    {M7 nfet_01v8_lvt 20 2 1 {out vcn f2 vss} {n cascode}}
    {M8 pfet_01v8_lvt 20 2 1 {mg vcp ml vdd} {p cascode}}
    {M9 pfet_01v8_lvt 20 2 1 {out vcp mr vdd} {p cascode}}
    {M10 pfet_01v8_lvt 2.5 5 1 {ml mg vdd vdd} {load: vov 0.3 V for low gm, 12.5 um2 keeps the mirror pole near 10 MHz}}
    {M11 pfet_01v8_lvt 2.5 5 1 {mr mg vdd vdd} {load mirror}}
    {M12 pfet_01v8_lvt 5.667 8 1 {vbn pb vdd vdd} {2.1 uA pb copy}}
    {M13 nfet_01v8_lvt 5 5 1 {vbn vbn s3 vss} {sink replica, 1/4}}
    {M14 pfet_01v8_lvt 1.333 8 1 {vcn pb vdd vdd} {0.5 uA pb copy; bias branches at a quarter keep iq under 100 uA hot}}
    {M15 nfet_01v8_lvt 0.7 4.5 1 {vcn vcn s4 vss} {vcn: r4 drop plus vgs puts f1, f2 near 0.38 V}}
    {M16 nfet_01v8 1.4 8 1 {vcp nb vss vss} {0.5 uA nb copy}}
    {M17 pfet_01v8_lvt 0.42 8 1 {vcp vcp vdd vdd} {vcp: w/l 1/19 at 0.5 uA keeps m8 and m10 saturated at ff and ss}}
    {R1 res_high_po 1.41 110 1 {s1 vss vss} {0.2 V drop: its 4kT/R is below the sink channel noise}}
    {R2 res_high_po 1.41 110 1 {s2 vss vss} {sink degeneration}}
    {R3 res_high_po 1.41 440 1 {s3 vss vss} {4x r1 length, sets the sink replica drop}}
    {R4 res_high_po 0.35 370 1 {s4 vss vss} {at a quarter of the current its drop tracks the sink drop}}
}]
