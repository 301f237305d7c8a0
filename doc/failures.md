# Design failures

Each entry gives the failure, its cause and the fix. Figures are from block benches on the schematic.

## Core

**Supply sensitivity of vr.** With an uncascoded pfet_01v8_lvt mirror of L = 8, vr moved 0.23-0.33% over 1.62-1.98 V, and 0.33% at ss_rlow broke the 0.3% share of the trim budget. Channel-length modulation at L = 8 was still too large. The mirror was cascoded with self-biased wide-swing lvt cascodes (MQ1, MQ2, biased by the drop across RC), and vr now moves 0.07-0.09%.

**Cascode left the mirror in triode.** The first cascodes (W = 20, L = 1, with a smaller RC) had too large a Vsg and pushed the L = 8 mains into triode, so the supply figure did not improve (0.26%). Wider, shorter cascodes (W = 40, L = 0.5) with I·RC of about 0.13 V leave the mains about 130 mV into saturation at every corner.

**ncas did not track vr.** A single strong-inversion nfet diode for ncas let M2's Vds spread from 0.18 to 0.40 V over corners and ran the ncas pfet and the cascode stack out of headroom at ss_rlow. ncas now comes from a diode at the cascodes' density over a res_high_po (RX), so it tracks vr and M2's Vds stays about 1.4 vr.

**Start-up sink out of the model's range.** An nfet_01v8 of W = 0.42, L = 20 aborts the ss models ("Pclm is not positive"), and one with its gate at vdd drew 3-6 uA. The sink is now W = 0.5 over a diode of the same size, 0.06-0.41 uA.

**Slow start at ss_cold.** During the ramp the sense node coupled up to 0.5-0.6 V while the weak sink could not hold it, so the high-threshold injector barely conducted and the core took 37 us to settle. A 200 fF MIM capacitor from the sense node to vss holds it low, and the core now settles in 3 us.

**Thin start-up sense margin.** With MS at W = 1.5 its saturated current was only 1.37 times the weak sink's at ff, 1.98 V, 85 C with high resistors, and 0.96 times at ff_rhigh (cold), because the sink's gate sits on vdd and its current grows with the supply. MS is now W = 4, and the margin is 2.55 at ff_rhigh and 3.65 at that crossing. MS runs in triode once the core starts and then carries the sink's current, so the supply current is unchanged.

**Slow wake at ss_cold.** In the first power-down circuit the sense node was left to the weak sink while en was low. The sink's diode stops conducting near its threshold, so sns stayed at 0.51 V at ss_cold. When en rose the injectors had 1.1 V of Vsg, about their threshold, and the core took 35 us to start (wake 40 us on iout1..4). MEA now holds sns at vss while en is low, so the injectors fire at full drive when en rises, and the outputs are within 1% in 6.2 us at ss_cold.

## OTA

**Sink noise at 100 kHz.** Undegenerated nfet folding sinks, even large long-L lvt ones, gave 15.9 nV/rtHz each at 100 kHz. The kit's nfet channel noise is about twice the textbook value, and the headroom keeps gm/Id near 10. The sinks now have res_high_po source degeneration with a 0.2 V drop.

**White noise of a 10 uA pair.** pfet_01v8_lvt reaches only 18-19 gm/Id in weak inversion (slope factor about 2), so a 10 uA tail could not meet 16 nV/rtHz at 100 kHz. The tail is 14 uA with a pair of W/L = 200. The OTA's total current stays at 23 uA because the bias branches were trimmed.

**Folding pole pulled down.** Large sinks (W = 60, L = 20) near the edge of saturation put the folding-node pole at 2.4 MHz through their Cgd. The sinks became W = 20, L = 5, and later W = 40 (see the DC loop gain at a crossing).

**Output cascode in triode.** A 0.3 V degeneration drop lifted the folding nodes to 0.54 V, so the output cascode went triode at 0.65 V output (65 dB, lowest output 0.63 V). The drop is now 0.2 V, and vcn comes from R4 and M15, which track the sink drop, holding the folding nodes near 0.38 V.

**p cascode in triode at ff_hot.** With a vcp diode of W/L = 1/8, M8 had -62 mV of saturation margin at ff_hot. The diode is now W/L = 1/5.

## V-to-I converter

**Pass device in strong inversion.** The first pass device (W = 20, L = 0.5) had a Vdsat of 107-128 mV at 26 uA, which the 0.3 V bank reference node cannot afford. It is now W = 200, L = 0.25 in weak inversion, 35-55 mV.

**Typical part off the string's centre.** The string was sized for vr = 0.13 V, but the core gives 0.126 V, so a typical part trimmed to code 10 and the string could fall only 1.24x from there, short of the 1.27x the trim budget asks. Every string unit was shortened from L = 7.5 to 7.25 um (3% less resistance), and a typical part now trims to code 9, with 1.34x up and 1.30x down.

## Benches

**A note split a printed figure.** In a record run the model bench failed at ff_hot and one other corner with "bank_m40: no figure i1_a". The deck runner wrote ngspice's stdout and stderr into one file; stdout is block-buffered there, so a gmin-stepping note on stderr landed inside a printed value ("i1_a = 1.9817739Note: ..." with "113e-05" lines later). stderr now goes to a file of its own, which the runner still scans for error lines, and `tests/decks.test` checks both.

**An error check that never fired.** The first trim driver looked for ngspice errors with the pattern `\b`, which in Tcl's regular expressions is a backspace, not a word boundary, so a failed `.noise` run passed with noise figures of zero. The pattern is now `\y`, and a bench with an ngspice error fails.

**No per-device noise.** ngspice writes per-device noise vectors only when `.noise` is given its points-per-summary argument, and a single-point run makes no summary plot. The noise bench now runs the per-device point last with the argument and prints the plot that the run leaves current.

**nan from an on switch.** At ff_rhigh the channel part of the fully-on trim switches reads -nan in the per-device report, while their totals are numbers. The contribution code skips the parts of a device before it reads a value.

**Block decks left on the old ports.** After the modes merge, `make crossings` found `block_bank` failing at every crossing ("too few parameters for subcircuit type core"), because its core and start-up instances still had the ports of the first circuit; the model bench's core and ptat decks failed too, on the fixture's trim drivers with no `code` parameter and on a ptat deck whose supply had no ac value for `.noise`. The decks now take the leaves' new ports, a code for the fixture and an ac source, and each was rerun: block_bank at the five corners and the crossings, the model bench at the five corners.

## Mirror bank layout

**Every device on the origin.** The kit's device generators draw at the origin whatever the box, so the first script stacked all 54 devices in one place. Each size is now drawn once in its own cell and placed with `getcell`.

**Latch-up spacing.** With taps only in the guard ring, Magic's full rules flagged 80 p-diffusion areas more than 15 um from an n-tap (LU.3) in the 82 um wide array. A contacted n-tap strip now runs between every two rows and joins the ring at both ends.

**Latch-up spacing of the grown units.** With the main units at W = 27.2 and the tap strips 1.65 um above each row in a 3 um gap, the middle of every main unit lay just over 15 um from the nearest tap contact, and Magic flagged 112 points (LU.3). The rows now sit 2.6 um apart with the strip midway between them, and the lowest row 1 um above the guard ring. W stops at 27.2 for the same reason (L = 6.4, W/L 4.25 against 4.5 at 18/4).

**Bus shorted to a dummy.** When L grew from 4 to 6.4, the first column's dummy, whose metal1 covers the whole device, reached the last line of the metal1 bus (n4), so every drain net read as vdd in LVS and Magic flagged metal1 spacing. The array's left edge and its right margin now follow the column pitch, so the dummy keeps its 0.4 um from the bus at any L.

**Record pages stopped on the drawn bank.** `benches/record.tcl` took every netlist name as CELL.VIEW.spice, but signoff names an extracted netlist CELL.spice, so `make mismatch-corners` failed once the bank was drawn. A plain name now counts as extracted only when its first line is Magic's extraction header.

**Device probes on the extracted bank.** `block_bank` reads Vdsat through `@m.xbank.xm1_1...`, and the extracted devices are renumbered, so the bench fails with the layout in place. It runs with `--schematic`, in the crossings target too, and the drawn bank's own row uses a deck without probes (`benches/blocks/mirror_bank_copy.sp`).

## V-to-I converter layout

**A drawing laid over the last one.** The second run of `layout/vtoi.tcl` read back the cells that the first had written to `build/layout`, so every generator drew a second device over the first ("Can't place a cell on an exact copy of itself") and the n-well ring of the first run lay 1 um inside the new one. Magic's full rules flagged 754 errors. The script now deletes the leaf's own `.mag` files before it draws.

**Switch gates beside the resistor heads.** With the switch row 11.5 um above the string's centre, the switches' lower gate poly lay 0.36 um from the string's contact heads, against 0.48 um for poly to a poly resistor (poly.9) and 0.4 um to the precision-resistor implant (rpm.3). The switch rows now sit 12.5 um above and below the centre.

**Tap strips run into the ring.** The tap strips beside the string ran 0.3 um into the guard ring, and their contacts came within 0.19 um of the ring's (mcon.2, licon.2). The strips now end at the ring's inner edge.

**A load leaf without a layout.** The first configuration listed `control` as a second cell, with its schematic and no layout, so that the deck could use the pin buffers. signoff then withheld the row ("control has no layout yet; met on the schematic"). The deck now carries the buffers' output stages (24/0.35 over 2/0.15) as its own subcircuit, and the block is the only cell.

**A gate sweep that stepped gmin at every point.** Measured as `block_vtoi` measures it, by a 651-point sweep of the gate for each code, the schematic took about a minute at each of four corners and 9.5 minutes at ff_rhigh, where every point with a switch on needed gmin stepping. A servo in place of the OTA now holds the pass current at 20 uA, one operating point a code, and the five corners take 3 s with the same figures to five digits.

**vdd cut off from the gate capacitors.** When the gate capacitors moved under Cf, the vdd line to the left edge stopped 0.3 um short of the lower row's strap, and LVS found the well, the sources and the drains on a net of their own. The line now ends on the ring's via.

**Switches a little stronger when drawn.** The extraction gives each switch as eight devices of 10/0.15, against one device of 80/0.15 with nf = 8 in the schematic, and each switch reads about 1.7 ohm less (string 5410.6 against 5417.3 ohm at code 15, ff_rhigh). The largest trim step rises from 4.852% to 4.888%, at code 15 and ff_rhigh, against the 5% limit.

**Cf larger once drawn.** Magic gives the top plates 0.67 pF to vss beside the eight MIM units, about 4.5% of Cf. With the extracted block in the whole IP, `loop` at tt read a unity-gain frequency of 0.610 MHz against 0.638 MHz on the schematic, with the phase margin at 92.8 against 92.6 deg and the gain margin at 31.4 against 31.3 dB. Cf keeps its eight units, since the loop's rows keep wide margins.

**Gate capacitors across the ring with narrow Cf units.** The gate capacitors' n-well was centred under the Cf array, and the ring's right and bottom sides were placed from the array alone. With the `cf_tenth` slip carried into `layout/vtoi.tcl` (units 3 um wide) the array is 23 um wide against the n-well's 87 um, the n-well reached 25 um past the ring's left side, and LVS found the ports vss and iref, and vss and vdd, shorted to the substrate's net. The array and the n-well are now each centred on one floor right of Rz, as wide as the wider of the two, and the ring is placed round both. The drawing at 30 um is unchanged, and units of 3, 10, 20 and 45 um give a leaf that is DRC clean and matches.

**Cf fault closer to the phase margin once extracted.** The top plates' wiring to vss is about 0.1 pF with 3 um units, about 7% of the slipped Cf, against 4.5% at 30 um. With the slipped leaf extracted, `loop` reads a phase margin of 56.97 deg at tt against 54.95 deg on the schematic, so with the `cf_tenth` slip phase_margin is missed at ff_hot (50.2 deg) and ss_rlow (46.8 deg) only, and loop_ugf at every corner (3.45-6.08 MHz).

## V-to-I loop

**Loop gain flat near 0 dB above the zero.** With Rz = 10.7 kOhm, gm_ota·Rz·β was about 1, so above the zero the loop gain lay along 0 dB and the crossover wandered from 1.05 MHz (ss_cold) to 3.4 MHz (ss_rlow), with only 6 dB below 0 dB at ten times the crossover at the cold corners. Rz is now 2.5 kOhm (W = 1.41, L = 9.5), gm_ota·Rz·β is 0.23-0.28 at the five corners, Cf alone sets the crossover (0.62-1.21 MHz in the `loop` bench), and the gain at ten times the crossover is at least 15.7 dB below 0 dB.

**Loop gain climbing back at 100 MHz.** The first loop bench broke the loop with a lone series source and read the gain climbing back to -1.3 dB at 100 MHz at ss_rlow. The series source is exact only while the ota's input impedance stays far above the string's, and the pair's gate capacitance ends that above a few tens of MHz. Double injection at the same break (Middlebrook) shows the gain falling monotonically to -44 dB at 1 GHz, with one -180 deg crossing near 80 MHz.

**DC loop gain of 45.8 dB at ff_hot.** The nfet_01v8_lvt pass device put its gate, the ota's output, at 0.55 V at ff_hot, 88 mV above the folding node, so the output n cascode (M7, Vdsat 72 mV) sat at the edge of triode. The pass device is now nfet_01v8 of the same size, its threshold lifts the gate to 0.67 V (M7 Vds 204 mV), and the `loop` bench gives a DC loop gain of 62.2 dB at ff_hot and 64.8-67.2 dB at the other corners. Its Vds and Vdsat are unchanged, because the source sits at vr and the drain at the bank's reference node.

**DC loop gain of 58.5 dB at a crossing.** At ff, 1.62 V, 85 C with low resistors, a crossing of `make crossings`, the `loop` bench read 58.5 dB of DC gain, against 62.2 dB at ff_hot (1.98 V). The pair's n-well is on vdd, so at 1.62 V its body bias is smaller, its Vsg lower and its source (the tail) only 0.66 V up. The pair (300/1.5) was left with 0.15 V of Vds and 9 uS of gds, the folding sinks were 20 mV beyond their Vdsat, and both loaded the folding nodes. The pair is now 300/3 (gds 3 uS), the sinks W = 40 with their replica M13 W = 10 (Vdsat 0.17 to 0.13 V, 40-60 mV to spare at the hot corners), and the n cascodes L = 3 for their gm/gds. The same crossing now gives 68.6 dB. A pfet_01v8 pair was tried first: it lifts the tail by 0.5 V and leaves the tail source 36 mV of margin at that crossing.

## Supply current

**Over 100 uA at the hot corners.** Every bias branch is a copy of the core current, which rises by about 35% from tt to ss_rlow (vr up, Rs at its low corner), so the supply current less the outputs read 102.8 uA at ff_hot and 105.0 uA at ss_rlow against 78 uA at tt. The ota's vcn and vcp branches and the core's icas sink, with the bank's pcas diode, now run at a quarter of their current with their devices scaled to the same density. The `startup` bench gives 96.4 uA at ff_hot, 98.3 uA at ss_rlow and 73.3 uA at tt. pcas rose by about 35 mV, which moves about 30 mV of headroom from the bank's mains to its cascodes (`block_bank` at ss_rlow, 20 uA: mains 181 mV, output cascodes 158 mV).

**Narrow bias devices moved vcn.** Scaled by width alone, the vcn diode (M15, W = 0.5) and R4 (W = 0.35) raised vcn by 93 mV at ff_hot, from the narrow device's higher threshold and a resistance more than four times R4's old value. The folding nodes rose with it, the output n cascode came close to triode, and the DC loop gain fell to 47.3 dB at ff_hot. M15 is now W = 0.7 and R4 is L = 370, which hold vcn within 20 mV of its old value at every corner.

## Datasheet sweeps

**A temperature loop that voided its run.** A `.control` loop whose variable was named `temp` set the temperature with `option temp=$temp`. Every pass printed "bad type given for option temp", although the operating points came out at the right temperature, and the error voided the sweep. The loop variable of the sweep decks is now `celsius`.

**No room for the modes in the supply current.** The supply current less the outputs read 98.1 uA at ss_rlow and 96.3 uA at ff_hot, and the PTAT generator and the mixer's pcas sink were to add several microamps at every corner. Cutting the OTA's tail alone (14 to 10 uA) saved 0.26 uA, because the folding sinks set the OTA's total: the load mirror simply took what the pair gave up. The tail is now 10 uA (M3 W = 26.7) and the sinks 6.7 uA (M12 W = 4.33, so the replica M13 and the sinks scale with it). At ss_rlow the IP without the modes now draws 92.0 uA, at ff_hot 90.4 uA and at tt 68.9 uA. The sinks keep 100 mV beyond Vdsat at the hot corners (40 mV before), the DC loop gain is at least 72.8 dB, the crossover 0.48 to 0.91 MHz, and the OTA's share of the 1 kHz noise at tt rose from 3.8 to 4.4 pA/rtHz, still third in the ranking.

## Mixer output

**Switching charge pushed into the shared pcasm.** The first gate-line switch joined each group's cascode gate to pcasm through a long transmission gate, with a 0.8 pF MIM capacitor on the line. When a group turned on, the capacitor's charge flowed into pcasm faster than its 0.5 uA sink could take it, pcasm rose from 0.66 to 1.55 V in 0.1 us, the base group's cascode turned off, and its mains' drains rose into triode and drew charge from iref. `mix_step` read 3.2% at tt. Each switched line now has a diode and sink of its own, so its ramp current never passes through pcasm, and a 0.25 uA pull-up copy takes it back to vdd.

**Ramp too fast at ff_hot.** With 1.2 pF a line, the group's current rose within 2 us at ff_hot, where the sinks carry the most current, and `mix_step` read 0.68% against 0.39% at tt. Two 24 x 24 um MIM capacitors a line (2.3 pF) slow the ramp to about 10 us, and the worst corner now reads 0.36%.

**pcasm away from pcas.** A pcasm diode of W/L = 1/4 on a 0.7/8 sink, each at half the width of the core's mb and mic, set pcasm apart from pcas by the narrow devices' threshold shift. The mixer's mains then sat at another Vds than the outputs' mains, and imix read 0.12% high at every code on the schematic. The diode and sinks are now mb and mic at twice their length (2/8 and 1.4/16), and the bank alone reads 0.005% at tt.

**Leakage of the off cascodes at ff_hot.** An off group's lvt cascode has its gate and source both at vdd, and at ff_hot its subthreshold current reaches imix. The bank alone reads 0.28% high at code 00 on the extracted bank at ff_hot, against under 0.01% at the other corners, inside the 0.5% of `mix_copy`.

**Layout coupling into pcas and the outputs' drains.** The first drawing of the mixer's row read 1.25% in `mix_step` at tt on the extracted bank, against 0.22% on the schematic, as a spike of about 10 ns at each code edge. The mixer's drain tracks lay beside iout4's drain track in the main rows (11.6 fF), and the gate-line sink tracks ran next to the cascode row's pcas strap across the whole cell. When a switch closed, a sink line jumped from 0 to 1.8 V and lifted pcas by 4 mV, and every output's cascode source followed it. Removing the pcas couplings from the extracted netlist removed the spike. The mixer's drain tracks now sit at the bottom of each row with a vdd track between them and the reference, the switched lines run at the far side of the mixer's track bank with vdd tracks between them and the quiet lines, and each track spans only its own vias. The extracted bank now reads 0.21% at tt.

**Wake of imix with the grown units.** With the main units at 27.2/6.4 the mixer's units hold about 2.4 times the gate charge of 18/4, and the ramp capacitors were first grown with it to 5.6 pF a line. `mix_step` then stayed at 0.35% at ff_hot, but the lines ramped 2.4 times slower, and at ss_cold the `pd` bench read a wake of 38.7 us, with imix the last output to settle. From an operating point with en low imix took 27.5 us. A linear ramp trades the kick against the ramp time at a fixed gate charge, so the capacitors are 3.0 pF a line (two 28 x 26.8 um), and the start-up injector MI1 is 2.5/1, which starts the core 1.6 us earlier for nb's larger gate area. At ss_cold the wake reads 8.5 us in `pd` and 14.3 us from an operating point with en low (schematic bank), and `mix_step` reads 0.64% at ff_hot.

## Bank headroom bench

**A 26 uA point that never converged.** `block_bank` stepped its ideal reference sink from 20 to 26 uA with `alterparam` and `reset`, so each point started from zero. At ss_cold the 26 uA point landed on a false solution and printed iref_mv_26 = -1.25e6 mV, which stood as a figure. The bench now sweeps the sink from 20 to 30 uA with `dc`, each point starting from the one before, takes nb and pcas from the core and start-up leaves (pcas then carries the core's own sink, 0.26 uA at ss_cold instead of an ideal 0.5 uA), and prints no figure for a point with a node outside the rails or a core that is not running. At ss_cold the mains keep 169, 132 and 110 mV beyond Vdsat at 20, 26 and 30 uA.

## PTAT generator

**vr well above UT ln 8, and sub-PTAT.** The first generator (pair units 20/2, Rs of 13 short segments in series with a long body) gave vr = 69.5 mV at 27 C against UT ln 8 = 53.8 mV, and a law error of 5.5% at -40 C in `block_ptat` at tt. The excess is the ratio of the slope factor to the body factor in the kit's models, which is nearly constant, but vr also ran 3% above proportional at -40 C, and the body's +0.51e-3/K added another 2.3%. Wider pair units (80/2) and a lower branch current bring vr within 1.1% of proportional, and Rs now carries a fifth of its resistance in segment heads.

**Heads without a temperature coefficient.** The kit's simulation card (`combined/continuous/models_resistors.spice`) gives the head resistance no temperature coefficient, unlike the older card's -0.43e-3/K. Short segments therefore dilute the body's coefficient but cannot cancel it, and every head costs a segment instance (717 ohm at W = 0.35).

**Supply current over 100 uA at ss_rlow.** With 1.25 uA branches the generator drew 4.1 uA at ss_rlow, and the `startup` bench read 102.2 uA at ss_rlow and 100.4 uA at ff_hot against 98.1 and 96.3 uA before it. The branches now carry 0.39 uA at tt (0.55 uA at ss_rlow), with Rs at 160 kOhm, RC at 425 kOhm and the ncas replica at an eighth of a branch. The output is 26 mirror units, so iptat is unchanged.

**A law error that came from unmatched widths.** With mirror units of 4/8 and output units of 8/8 the law error fell to 1.5%, because the two widths sit in different parameter bins of pfet_01v8_lvt and their ratio moves with temperature. That gain depends on the model's binning, not on the circuit, so the output units are 8/8 in two fingers of 4 (the model sees 4/8), and the law error is 3.0-3.3%.

**Sense copy too weak at ff_rhigh.** With the sense device at 2/8 and 0.27 uA branches, the weak sink (0.41 uA at ff_rhigh) held the sense node at 1.0 V, the injectors stayed partly on, and the law error rose to 7.1%. The sense device is now three mirror units (6/6).

**Pair pushed towards triode by a low ncas.** Wider ncas diodes (MNC 2/8, 2/4, 4/2) lowered n1 and n2 until M2 lost saturation, and vr fell from 64 to 46, 32 and 14 mV at tt. MNC is 0.5/20, fed by a 0.42/8 copy of pb, which leaves M2 36 mV beyond Vdsat at ss_cold, its tightest corner.

**Slow wake from a heavy pb.** With mirror units of 4/8 the 28 gates on pb came to about 8 pF, which the 0.29 uA branch at ss_cold settled with a time constant near 3 us. iptat needed 13.7 us from en rising to within 1 %, against a 20 us wake row. The units are now 2/6 (the output units 4/6 in two fingers), which quarters the gate area at nearly the same W/L, so the off-state leakage at ff_hot stays at 6 nA. The wake takes 6.5-8.7 us. Units of 2/4 reached 5-7 us, but let 9.9 nA through with en low at ff_hot, at the 10 nA limit.

**Injector supply node below vss in power-down.** When en fell, MES pulled sns from vdd to vss in a few nanoseconds, and the gate charge of MI1 and MI2 drove the floating inj node to -0.79 V at ff_hot. MEJ (1/0.5, gate enb) now holds inj at vss while en is low.

**Supply current in power-down read from a transient.** After an on, off cycle at ff_hot the supply current read 0.3-0.9 uA in the transient with ngspice's default trapezoidal integration, although the drain currents of the devices on vdd stayed in the nanoampere range. With `method=gear` the same run reads 6.95 nA, the leakage that `block_ptat` gives from power-up with en low. The sub-microampere reading is the integration's ringing on the large gate capacitances (M1 and M2, 12 pF), not a current in the circuit, and a transient bench of the power-down supply should use gear integration.

**Long sink out of the model's bins.** An nfet_01v8 of L = 40 for the start-up sink has no model bin ("could not find a valid modelname"). The sink is 0.5/20 over a diode of the same size, as in the core's injector.

**Dead core at -40 C in the ptat bench.** With the generator in the top, the operating point of the whole IP at tt, 1.62 V and -40 C failed gmin and source stepping, fell back to a transient operating point, and settled with the core dead (vr 9.6 mV, outputs 0.04 uA), so the running check withheld the row. The generator alone converges at every point. The bench now gives a first guess for vr (`.nodeset`, 0.12 V), and every point at every corner and supply finds the running core. The running check still applies at each temperature.

**No noise vectors after the operating point.** `block_ptat` saved only its measured nodes, and the `.noise` run that followed left no `onoise_spectrum`. The bench now clears the save list (`delete all`) before `.noise`.

**A dead PTAT generator in one operating point of the ptat bench.** Once the pin inverters drove enb, the ptat bench's operating point at tt, 1.62 V, -40 C failed to converge, and ngspice fell back to a transient op in which the generator stayed off (0.47 uA on iptat), so the law read 94%. The same part starts there in the pd bench's transient (wake 7.8 us, every output live). The record runs then showed the same fallback in other decks at -40 C (gm at ff_rhigh, 1.62 V on the schematic bank read a dead core, and the model bench's check at tt, -40 C read iptat 1.2% low). Every simulation now runs with gmin = 1e-14 (`[spice] options` in `signoff/calmbias.toml`), which converges at each of those points and moves no current by more than about 1 pA. The ptat bench also prints no law unless iptat lies between 2 and 30 uA at every temperature.

**iptat spread by mismatch.** With a 2/6 lvt mirror at 0.39 uA a branch and an output of 26 mirror units, iptat's sigma at 27 C was 3.3 % at ss_rlow over 30 samples and 4.9 % over 300 at ss_cold, so single samples left the 13 uA band and broke the 5 % law. The output copy gave 2.7 %, the mirror 1.8 % and the pair 0.5 %. A larger mirror at that current would have put 4 to 11 times the gate capacitance on pb with no more gm. The branches now carry 2 uA, the output is a 1 : 5 copy of separate units, the pair is 240/2 and Rs is 32 kohm of 1.41 um res_high_po.

**Mirror offset set by length, not width.** The first cut of that repair, single 6.6/8 lvt units, read 1.38 % (30 samples at tt), with the output copy at 0.83 % and the mirror at 1.21 %. At the kit's longest L of 8 um, units of W = 3.3, 6.6 and 13.2 gave the copy 0.84, 0.83 and 0.80 %, because gm/Id rose (4.7 to 8.1 /V) as fast as the threshold offset fell with the area. Each unit is now two 13.2/8 devices in series, an L of 16 um, and iptat reads 0.77 %.

**Cascodes out of saturation at hot corners.** With stacked units of 6.6/8, pb's overdrive and the ncas replica's current (0.42 uA at ff_hot) took the headroom of the cascodes: MC1 sat 18 mV inside triode at ff_hot, MC2 23 mV at ss_rlow, and MQO had 14 mV at ss_rlow. Units of 13.2/8 lower the overdrive and halve the replica's current, and every cascode and main device now keeps 58 mV or more beyond Vdsat.

**Injector half on at cold, high supply.** With the sense copy MS at 1/8 its current was barely above the weak sink's, whose gate sits on vdd. At -40 C and 1.98 V the sense node did not rise fully, the injectors fed nb and ncas, and iptat at -40 C rose 0.47 % over its 1.62 V value. The law read 4.78 % at ff_rhigh, 1.98 V. MS is now 8/8, whose capacity is about four times the sink's at ff_rhigh, and the law reads 3.44 % there. MS runs in triode once the generator runs and then carries the sink's current only.

**iptat leaked with en low.** With en low at ff_hot iptat carried 5.99 nA, the subthreshold current of the lvt output units at Vsg = 0 through the output cascode, whose gate follows pb to vdd. MEO (nfet 1/1, gate enb) now holds the units' drains at vss while en is low. The cascode's source then lies below the pin's 0.9 V, so it blocks, and iptat carries about 2 pA at ff_hot. The units' leakage, about 3 nA at ff_hot, flows to vss instead.

## Pin buffers and live trim

**An open en coupled up through the supply ramp.** With the keeper alone, an open en followed the supply ramp to about 0.4 vdd through the gate capacitance of the pfets on en (0.75 V at ff_hot, 0.68 V at ss_cold). enb never rose, so the keeper stayed off, and the IP started: `pd_pins` read 224 uA at ff_hot and 147 uA at ss_cold with en open. Skewing the en inverter high (MP1 4/0.5, MN1 0.5/4) cured ff_hot but not ss_cold, where the pfet's threshold is highest. The trim NANDs' pfets on en are now 1/0.5, and a 0.8 pF MIM capacitor from en to vss holds it low until enb rises and the keeper takes over. An open en now reads under 1 uV at both corners.

**Short pfets leaking with en low.** The first trim buffers had 4/0.15 pfets. Each leaks about 150 nA at ff_hot with its gate at vdd, and the four inverter pfets that are off while en is low gave 0.60 uA in `pd_pins` at ff_hot. The buffers' pfets are now 0.35 long (about 0.1 pA each), and the row reads 0.015 uA.

**Slow wake with the mixer groups resting off.** When the mixer buffers were NAND gates with en, the groups rested off while en was low and their gate lines rose towards vdd. From a settled power-down at ss_cold, imix then took 17.6 us to come within 1% (wake limit 20 us). The buffers are now NOR gates with enb, so the groups rest on with their sinks off, the lines stay near the level they run at, and the wake is 11.5 us.

**Dummies switching ahead of the switches.** With the dummies' gates taken straight from the NAND and the switches' from the inverter behind it, the dummies switched about 0.25 ns first. The charge cancelled in total but not in time, and the doublet made the turn-on excursions worse (0 to 15 at tt, hold 1.5 us: 0.112 uA without dummies, 0.148 uA with them), although the turn-off ones fell (11 to 0: 0.517 to 0.041 uA). An always-on transmission gate between the NAND and the switch's inverter brought the worst change at tt to 0.125 uA, but once the buffers' pfets were lengthened to 0.35 um the switch's gate rose in 1.2 ns at ss_cold against 0.35 ns for the dummies' fall, and `trim_live` read 0.159 uA at tt and 0.179 uA at ss_cold. The switch and its dummies are now driven by two like inverters (24/0.35 over 2/0.15, rise and fall about 0.4 ns into 0.15 pF at ss_cold), one behind the transmission gate and one behind a small inverter, and the row reads 0.083-0.139 uA over the corners. Most of what is left comes from the step in the pass current itself. It moves the bank's gate line (iref) by about 1 mV/ns, and the mains' gate-drain capacitance pulls the output cascodes' sources with it for a few nanoseconds, so the outputs move the wrong way before they follow.

**A wrong-way figure read against a current.** The first `measure::wrong_way` reused one variable for the end of the last span and for each column's settled current, so the last change's span ended at a current taken as a time. At tt the run failed with an empty window; at corners where the current in amperes exceeded the last change's time it passed by chance. The variables are now apart, and a test with currents far smaller than the times covers it.

**Live trim kick from the grown bank.** With the bank's mains grown to 27.2/6.4, trim_live read 0.27 uA at ff_hot (code 0 to 15), against 0.14 uA before. The switches' charge was no longer the cause. A code change steps the pass current, iref falls at about 0.45 mV/ns, and the mains draw part of their added channel charge from their drains, so n1 to n4 fall and the output cascodes carry less current for about 10 ns before the outputs rise. The charge grows with the mains' gate area. A decoupling capacitor on pcas changed nothing, and an RC between the reference's diode and the other mains' gates (6 kohm) reached 0.16 uA but added about 2 pA/rtHz of thermal noise on every output. Eight 20/20 pfet_01v8_lvt gate capacitors on iref in the V-to-I block (about 26 pF, vdd now a port of the block again) slow iref, and trim_live reads 0.074 to 0.134 uA over the corners, with the loop's figures unchanged.

## OTA, start-up and pin buffer layouts

**Sense capacitor missing in LVS.** The first start-up layout extracted no cap_mim_m3_1, and sns lost its capacitor. The stub from the bottom plate was painted 0.5 um into the plate under capm, and the stub from the top plate 1 um onto its contact, and paint over those types replaces them in Magic. Both stubs now stop at the capacitor's edge, where the abutting metal still connects.

**Top-plate stub beside the bottom plate.** The top plate's metal4 came down to a via3 only 0.6 um under the metal3 bottom plate, so KLayout flagged capm.2b_a (1.2 um to unrelated metal3) and Magic capm.11 (1.34 um from capm). The via3 now sits 1.8 um below the plate.

**P-tap against the n-well.** Once the OTA's well rows were the widest part of the leaf, the outer p+ ring's right side sat 1.4 um from the rows while the n-well reached 1.5 um, and Magic flagged 694 points of diff/tap.11. In every leaf the outer ring's right side now sits 2.5 um beyond the well's own ring, 1.5 um clear of the n-well.

**Start-up row held to the schematic.** The start-up leaf's configuration first listed the core and the pin buffers as cells without a layout, so that its bench could settle the core. signoff then judged the injection row as met on the schematic only and failed it. The two schematics now come in through `[spice] include`, and only the start-up leaf is a cell.

**Resistor dummies open at the head.** The OTA as first redrawn failed LVS with four res_high_po in the layout beyond the schematic's, each with one end on vss and the other on a net of its own. The resistor row had a track above it for r1m only, so the dummies' heads reached no vss track and were left open. The row now has a vss track above it as well as below, and every dummy has both ends on vss.

**Gate stubs on the 0.15 um nfets.** The pin buffer leaf as first redrawn gave 192 points of met1.2 in Magic and 48 of m1.2 in KLayout. Each gate stub began 0.16 um below its gate contact, and at L = 0.15 the source and drain stripes lie only 0.1 um either side of the gate's centre, so the stub reached down between them. Every terminal stub now begins 0.1 um inside its contact.

**Stubs crossing in the pin buffers' shared channel.** With the nfets turned upside down so that their drains and sources share one channel with the pfets', both rows placed their devices at their own pitch from the same edge. A pfet's stub coming down and an nfet's stub coming up then met at the same x in the channel, and LVS found each trim bit's trimNn joined to its strimNt, with 32 points of met1.2 in Magic beside it. Both rows now place their devices in slots of 3.4 um, and the pfets start half a slot to the right, so every stub of one row lies at least 0.86 um from every stub of the other.

## Core layout

**Tap contacts crowded at strip crossings.** The first drawing ran a contacted substrate strip beside every transistor, from the strip under its row to the one above. Where a vertical strip crossed a horizontal one the two contact arrays overlapped, and Magic's full rules flagged 244 contact pairs under 0.17 um apart (licon.2). The vertical strips' contacts now stop 0.8 um short of their ends, and the crossings take the horizontal strips' contacts alone.

## PTAT generator layout

**Head segments under the resistor width rule.** The kit's generator draws a res_high_po of length L with a body of L - 0.16 um between its contact heads, so each 1.41/0.5 head segment had a body of 0.34 um. KLayout's deck passed it, but Magic's full rules flagged all 72 segments, the dummies' too (P+ poly.1a, 0.35 um). The segments are now 1.41/0.52 and the body RB 1.41/57.04, 0.96 um shorter. The total of L + 0.247 over the string and the number of heads are unchanged, so Rs and its temperature coefficient are the same at every corner: `block_ptat` at tt reads vr 64.57 mV against 64.55 mV, iptat 9.935 uA against 9.932 uA, and the same 7.98 and 11.54 uA at -40 and 85 C.

**MIM capacitor beside its own tab.** The sense node's capacitor first sat 1 um above the sns track, and the metal3 island under its top plate's metal4 tab lay 0.7 um from the capacitor, against 1.34 um (capm.11). The capacitor now sits 2 um above the track.

**A stale GDS that passed LVS.** When the body was split into seven pieces, the first run of the new script stopped on a Tcl error before `gds write`. Magic still exited with status 0, so `make` kept the previous `build/layout/ptat.gds`, and `signoff run` passed it against the new schematic, because LVS merges series resistors and the old string's total length (82.0 um) lay within 1% of the new one's. The leaf was rebuilt from a removed GDS and signed off again. The layout rule in the Makefile now removes its target before Magic runs, so a script that stops leaves no GDS and the build fails.

## Whole IP on the extracted leaves

**Faults that no longer reached the rows.** Six planted faults patched only a leaf's schematic. Once the leaf had its `layout` key, the rows simulated its extraction, and a patch of the schematic alone either changed nothing the row could see or left the leaf unmatched, so that it could not be extracted at all. Each fault now makes the same slip in the schematic and in the leaf's layout script (a net taken to another track or bus, a via dropped where two straps cross, a size in the script's table), and its build remakes both. On copies patched this way every leaf still matches its schematic, and the rows fail as before: settling, pd_supply (82.4 uA at ff_hot), pd_pins (4.74 uA), ptat_injector_off (11.8 uA), model_noise_1k (52.2 pA/rtHz) and loop_ugf and phase_margin. The Cf fault first gave a V-to-I leaf whose gate-capacitor well, centred under the smaller Cf array, crossed the substrate ring and shorted vdd and iref to vss; the script now centres the array and the well on one floor as wide as the wider of the two.

**A record that refused its own netlists.** The first record on the extracted leaves ran every bench and then stopped while writing `doc/runs/`, because `sweeps.tcl` knew only the extracted bank and took the extracted core for an unknown netlist. The source of a run is now read from all its netlists (`record::source`): every leaf extracted, the bank alone extracted (the older runs), or the schematics, and any other mix fails.

**CI over its half hour.** The first CI run with every leaf extracted took 1996 s: 997 s for the rows and 991 s for the faults, where core_area reruns the model bench at every corner two at a time and its run of about 3.5 to 6.5 minutes a corner set the pace. The model bench ran its 20 block runs and 14 check points one after another although most do not depend on each other. It now runs each independent group at once, one ngspice process each (`simulate_together`), and takes 87 s at tt instead of about 190 s, with the same figures to the last digit. The leaves' own sign-off runs also run beside the whole IP's, one core each.

**An ideal servo in the V-to-I leaf's bench.** The first bench of the V-to-I leaf alone held the pass current at 20 uA with a controlled source standing in for the OTA, and made the switches' gate levels with controlled-source inverters. That put an ideal amplifier where the IP has its OTA. The bench now closes the loop with the OTA leaf itself from a 126 mV vr and drives the switches through the pin buffer leaf (both as schematics, through `[spice] include`). The largest step reads 4.71 to 4.89 % over the corners, as before to 0.0001 points, since the switches work in their linear region at either current.

**Lines pasted into an expression.** Two continuation lines of the core block bench's save list had also been pasted after the line that sums the mirror units' widths, so the sum took four device currents as further terms. The currents are picoamperes against widths of micrometres, so the sense margin read the same, but the expression was not what it said. The two lines are gone, and the bench prints the same figures.

**Longer runs that did not start in a fresh tree.** `make ramps`, `make crossings` and `make mismatch-corners` depended on the netlists and the layouts but not on the compiled model, which every simulation loads, so in a fresh worktree every run failed at once. They now build the model first.
