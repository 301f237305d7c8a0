source [file join [file dirname [info script]] typeout.tcl]

puts -nonewline [typeout::schematic xschem/vtoi.tcl {vdd vss gate fb iref trim0 trim1 trim2 trim3} {
    {M1 nfet_01v8 200 0.25 20 {iref gate fb vss} {pass: weak inversion, vdsat 55 mV at 26 uA and 85 C; its threshold lifts the gate into the ota's high-gain range}}
    {R1 res_high_po 1.41 9.5 1 {gate rz vss} {rz 2.5 kohm: gm·rz·beta 0.23-0.28 over corners, so cf alone sets ugf and the zero sits 3-4x above it}}
    {C1 cap_mim_m3_1 30 30 1 {rz vss} {cf unit 1.8 pF, bottom plate on vss}}
    {C2 cap_mim_m3_1 30 30 1 {rz vss} {cf, 8 units make 14.5 pF}}
    {C3 cap_mim_m3_1 30 30 1 {rz vss} {cf unit, as c1}}
    {C4 cap_mim_m3_1 30 30 1 {rz vss} {cf unit, as c1}}
    {C5 cap_mim_m3_1 30 30 1 {rz vss} {cf unit, as c1}}
    {C6 cap_mim_m3_1 30 30 1 {rz vss} {cf unit, as c1}}
    {C7 cap_mim_m3_1 30 30 1 {rz vss} {cf unit, as c1}}
    {C8 cap_mim_m3_1 30 30 1 {rz vss} {cf unit, as c1}}
    {R2 res_high_po 2.85 7.25 1 {fb b1 vss} {base, 5 units of 1 kohm}}
    {R3 res_high_po 2.85 7.25 1 {b1 b2 vss} {base}}
    {R4 res_high_po 2.85 7.25 1 {b2 b3 vss} {base}}
    {R5 res_high_po 2.85 7.25 1 {b3 b4 vss} {base}}
    {R6 res_high_po 2.85 7.25 1 {b4 n3 vss} {base}}
    {R7 res_high_po 2.85 7.25 1 {n3 m3 vss} {bit 3, 2 kohm}}
    {R8 res_high_po 2.85 7.25 1 {m3 n2 vss} {bit 3}}
    {M2 nfet_01v8 80 0.15 8 {n3 trim3 n2 vss} {bit 3 switch, ron about 10 ohm}}
    {R9 res_high_po 2.85 7.25 1 {n2 n1 vss} {bit 2, 1 kohm}}
    {M3 nfet_01v8 80 0.15 8 {n2 trim2 n1 vss} {bit 2 switch}}
    {R10 res_high_po 2.85 7.25 1 {n1 n0 vss} {bit 1, 500 ohm}}
    {R11 res_high_po 2.85 7.25 1 {n1 n0 vss} {bit 1}}
    {M4 nfet_01v8 80 0.15 8 {n1 trim1 n0 vss} {bit 1 switch}}
    {R12 res_high_po 2.85 7.25 1 {n0 vss vss} {bit 0, 250 ohm}}
    {R13 res_high_po 2.85 7.25 1 {n0 vss vss} {bit 0}}
    {R14 res_high_po 2.85 7.25 1 {n0 vss vss} {bit 0}}
    {R15 res_high_po 2.85 7.25 1 {n0 vss vss} {bit 0}}
    {M5 nfet_01v8 80 0.15 8 {n0 trim0 vss vss} {bit 0 switch; bits sit at the vss end so switch sources stay under 70 mV}}
}]
