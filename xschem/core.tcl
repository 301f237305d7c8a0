source [file join [file dirname [info script]] typeout.tcl]

puts -nonewline [typeout::schematic xschem/core.tcl {vdd vss vr pb nb ncas icas} {
    {MP1a pfet_01v8_lvt 10 8 1 {a1 pb vdd vdd} {lvt mirror unit l=8, 3.75 ua}}
    {MP1b pfet_01v8_lvt 10 8 1 {a1 pb vdd vdd} {mirror unit, as mp1a}}
    {MP1c pfet_01v8_lvt 10 8 1 {a1 pb vdd vdd} {mirror unit, as mp1a}}
    {MP1d pfet_01v8_lvt 10 8 1 {a1 pb vdd vdd} {mirror unit, as mp1a}}
    {MP2a pfet_01v8_lvt 10 8 1 {a2 pb vdd vdd} {pb side, 15 ua per w=40}}
    {MP2b pfet_01v8_lvt 10 8 1 {a2 pb vdd vdd} {mirror unit, as mp1a}}
    {MP2c pfet_01v8_lvt 10 8 1 {a2 pb vdd vdd} {mirror unit, as mp1a}}
    {MP2d pfet_01v8_lvt 10 8 1 {a2 pb vdd vdd} {mirror unit, as mp1a}}
    {MQ1 pfet_01v8_lvt 40 0.5 1 {nb pcg a1 vdd} {cascode, vr flat over supply}}
    {MQ2 pfet_01v8_lvt 40 0.5 1 {pb pcg a2 vdd} {cascode, as mq1}}
    {RC res_high_po 1 26 1 {pb pcg vss} {i*rc 0.13 v keeps mains saturated}}
    {MC1 nfet_01v8 40 1 1 {nb ncas n1 vss} {cascode, m1 diode through it}}
    {MC2 nfet_01v8 40 1 1 {pcg ncas n2 vss} {cascode}}
    {M1 nfet_01v8 42 8 1 {n1 nb vss vss} {ic about 2.5, 336 um2 for 1/f}}
    {M2_0 nfet_01v8 42 8 1 {n2 nb vr vss} {k=16 units of m1}}
    {M2_1 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_2 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_3 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_4 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_5 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_6 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_7 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_8 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_9 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_10 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_11 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_12 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_13 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_14 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {M2_15 nfet_01v8 42 8 1 {n2 nb vr vss} {m2 unit, a copy of m1 for k=16}}
    {RS res_high_po 1 24.5 1 {vr vss vss} {vr = 0.126 v at 15 ua}}
    {MPC pfet_01v8_lvt 5.4 8 1 {ncas pb vdd vdd} {2 ua cascode bias}}
    {MNC nfet_01v8 5.33 1 1 {ncas ncas x vss} {mc density, sets ncas}}
    {RX res_high_po 0.35 150 1 {x vss vss} {tracks rs: m2 vds about 1.4 vr}}
    {MIC nfet_01v8 1.4 8 1 {icas nb vss vss} {m1 density, 0.5 ua}}
}]
