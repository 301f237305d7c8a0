# libcalmbias

libcalmbias is a low-noise constant-gm bias IP for the LNA, VCO and mixer of a SKY130 2.4 GHz receiver. It delivers four matched 20 uA currents, trimmed at 27 C and 1.8 V by four static pins, a fifth output for the mixer at 0.5, 1, 1.5 or 2 times that current set by two pins, and a current proportional to absolute temperature (about 10 uA at 27 C). One pin powers the whole IP down. It runs from 1.62 to 1.98 V over -40 to 85 C, and each output drives 20 pF of line into a cascode load held at 0.9 V. The IP is judged on the .noise of each output branch and on the phase margin of its V-to-I loop with the lines attached, not only on a DC current at typical. Its core and mirror bank carry enough gate area that the worst branch reads 9.47 pA/rtHz at 1 kHz at tt, under the 10.3 pA/rtHz that the design review measured on a plain beta-multiplier bias of the same current whose gate line drives four 533 um2 pfet_01v8_lvt copies. The trim pins may change while the IP runs.

A K = 16 beta-multiplier sets a core voltage vr = I·Rs. A folded-cascode OTA and an nfet pass device force vr across a 4-bit trimmed res_high_po string, and a wide-swing cascoded pfet_01v8 bank copies that reference current 1:1 to the four outputs and through 2 to 8 units to the mixer output. The OTA's only load is a MIM capacitor with a series resistor on the pass gate. That capacitor sets the loop's dominant pole and filters the OTA's output noise (capacitive-load compensation). The PTAT output has a generator of its own, a weak-inversion pair across a res_high_po, because a copy of the core's current rises only about as T^0.7.

The datasheet, `doc/datasheet.md`, gives every figure with its conditions, limit, margin and source, on the schematics and on the extracted leaves, with the main curves. A Verilog-A model of the whole IP (`model/calmbias.va`, compiled by OpenVAF) carries every output and mode, with its noise composed at its own operating point, from parameters that the `model` bench takes from block runs at each corner.

```
 vdd ─┬───────────┬──────────────────────┬──────────────────────────┬──────────────┐
 ┌────┴────┐ ┌────┴─────┐  pb, nb  ┌─────┴──────────┐  gate  ┌──────┴────────────┐ ┌┴─────────┐
 │ startup │▶│  core    │─────────▶│ ota            │───────▶│ vtoi              │ │ ptat     │
 │         │◀│ K = 16   │── vr ───▶│ +:vr  -:fb     │        │ pass nfet_01v8    │ │ own pair │
 └────┬────┘ │ Rs       │◀─ fb ────┼────────────────┼────────│ Cf + Rz, string   │ │ and Rs   │──▶ iptat
      │      └──┬───┬───┘          └────────────────┘        └──┬───────┬────────┘ └─┬────────┘
 ┌────┴──────┐  │   │ pcas, nb                           trim[3:0]  iref (pass drain) │
 │ control   │──┴───┼──── enb to core, startup, vtoi, ptat ─────────────┼─────────────┘
 │ en, mix   │      │                                                   │
 └────┬──────┘ ┌────┴───────────────────────────────────────────────────┴──────────────────┐
      └───────▶│ mirror_bank: pfet_01v8 mains, lvt cascodes, ref + 4 outputs + mixer units │
   mix0b, mix1b└──┬──────────┬──────────┬──────────┬──────────┬──────────────────────────────┘
               iout1      iout2      iout3      iout4       imix ── 20 pF line ── load at 0.9 V
```

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| en | input | static level; high runs the IP, low powers it down |
| trim0 .. trim3 | input | static trim code, trim3 the most significant bit; a higher code gives more current |
| mix0, mix1 | input | static mixer code (mix1 mix0): 00, 01, 10 and 11 give 10, 20, 30 and 40 uA on imix |
| iout1 .. iout4 | output | 20 uA after trim, sourced into a load near 0.9 V |
| imix | output | (N/4) times the mean of iout1 .. iout4, N = 2, 4, 6 or 8 units, into a load near 0.9 V |
| iptat | output | about 10 uA at 27 C, proportional to absolute temperature, untrimmed, into a load near 0.9 V |

Every static pin is a CMOS level. The benches drive each one from the supply through 1 kohm, with the pins following the supply on a ramp.

## Results

Every figure in this table comes from `make record` (2026-12-25, signoff 1.6c, ngspice 45, OpenVAF, sky130A), simulated on commit 2f308cc and written to `doc/runs/` on commit 6f4b1de, whose leaves draw the same shapes and extract to the same netlists: `signoff run signoff/calmbias.toml --only spec` at the five corners of the locked limits, with every leaf simulated from its extracted layout (`layout` key, parasitics "c") and the estimated loads of the wiring between leaves in `spice/calmbias.spice`. The same record also holds every row on the schematics, which the datasheet shows beside it. Worst is the worst corner, named beside it. Every row is met in both records. The locked rows run with en high, mixer code 11 and imix and iptat loaded, the heaviest case for iref and the supply. Mismatch rows are sigmas or every sample over 30 fixed-seed samples at tt.

| row | limit | worst | where | source |
|---|---|---|---|---|
| output noise at 1 kHz, worst branch | <= 40 pA/rtHz | 9.69 pA/rtHz | ss_rlow | extracted leaves |
| stretch: output noise at 1 kHz | <= 20 pA/rtHz | 9.69 pA/rtHz | ss_rlow | extracted leaves |
| output noise at 1 kHz under a plain beta-multiplier bias's 10.3 (project row) | <= 10 pA/rtHz | 9.47 pA/rtHz | tt | extracted leaves |
| output noise at 100 kHz, worst branch | <= 8 pA/rtHz | 5.24 pA/rtHz | ss_rlow | extracted leaves |
| error from 20 uA after trim, 27 C, 1.62-1.98 V | <= 5 % | 1.17 % | ff_rhigh, 1.62 V | extracted leaves |
| replica gm over -40 to 85 C | <= 15 % | 5.30 % | ff_rhigh, 1.98 V | extracted leaves |
| branch mismatch sigma, untrimmed | <= 1 % | 0.32 % | tt, 30 samples | extracted leaves |
| V-to-I loop phase margin | >= 55 deg | 88.9 deg | ss_rlow | extracted leaves |
| V-to-I loop unity-gain frequency (project row) | 0.3 to 3 MHz | 0.453 to 0.861 MHz | ss_cold, ss_rlow | extracted leaves |
| V-to-I loop gain margin over every -180 deg crossing (project row) | >= 10 dB | 30.4 dB | ff_hot | extracted leaves |
| V-to-I loop DC gain (project row) | >= 60 dB | 72.3 dB | ff_hot | extracted leaves |
| loop gain at ten times the crossover (project row) | <= -10 dB | -17.8 dB | ff_rhigh | extracted leaves |
| settling of all six outputs after a 10 us supply ramp | <= 50 us | 36.8 us | ss_cold | extracted leaves |
| supply current less the delivered outputs, with the pins' drivers | <= 100 uA | 73.9 uA | tt | extracted leaves |
| the same at every corner (project row) | <= 100 uA | 98.4 uA | ss_rlow | extracted leaves |
| noise contributions rank as budgeted | = 1 | 1 | tt | extracted leaves |
| core injection current once started | <= 20 nA | 0.0013 nA | ff_hot | extracted leaves |
| whole IP from power-up, error from 20 uA | <= 5 % | 0.35 % | tt | extracted leaves |
| whole IP from power-up, error from vr/R_string | <= 2 % | 0.047 % | ff_rhigh | extracted leaves |
| live trim: worst wrong-way excursion of iout1..4 (project row) | <= 0.2 uA | 0.130 uA | ss_rlow, 0 to 15 | extracted leaves |
| supply current with en low, with the pins' drivers (project row) | <= 1 uA | 0.029 uA | ff_hot | extracted leaves |
| each output with en low (project row) | <= 10 nA | 0.063 nA | ff_hot | extracted leaves |
| en low, every trim and mixer pin at mid-supply (project row) | <= 1 uA | 0.012 uA | ff_hot | extracted leaves |
| en open through 1 kohm: supply current (project row) | <= 1 uA | 0.018 uA | ff_hot | extracted leaves |
| en open through 1 kohm: each output (project row) | <= 10 nA | 0.47 nA | ff_hot | extracted leaves |
| en rising from a settled power-down to every output within 1 % (project row) | <= 20 us | 15.0 us | ss_cold | extracted leaves |
| imix against (N/4)·mean(iout1..4), worst code, after trim (project row) | <= 1 % | 0.25 % | ff_hot | extracted leaves |
| iout1..4 while the mixer code steps 00 to 11 and back (project row) | <= 1 % of 20 uA | 0.64 % | ff_hot | extracted leaves |
| imix noise at 1 kHz, worst code (project row) | <= 40 pA/rtHz | 18.6 pA/rtHz | ss_rlow | extracted leaves |
| imix/2 against iout1, sigma, code 11, untrimmed (project row) | <= 1 % | 0.25 % | tt, 30 samples | extracted leaves |
| iptat against the PTAT law over -40 to 85 C, each supply (project row) | <= 5 % | 3.56 % | ss_rlow, 1.98 V | extracted leaves |
| the same, every sample (project row) | <= 5 % | 3.78 % | tt, 1.98 V, sample 21 | extracted PTAT leaf |
| iptat at 27 C and 1.8 V (project row) | 7 to 13 uA | 8.65 to 11.70 uA | ff_rhigh, ss_rlow | extracted leaves |
| the same, every sample (project row) | 7 to 13 uA | 9.82 to 10.05 uA | tt, 30 samples | extracted PTAT leaf |
| iptat sigma/mean (project row) | <= 0.01 | 0.0055 | tt, 30 samples | extracted PTAT leaf |
| PTAT injection current once started (project row) | <= 20 nA | 0.0072 nA | ff_hot | extracted PTAT leaf |
| model noise at 1 kHz against transistors, worst branch | <= 2 dB | 0.039 dB | ss_cold | model against extracted leaves |
| model's own noise at 1 kHz, worst branch (project row) | <= 40 pA/rtHz | 9.67 pA/rtHz | ss_rlow | model from block runs of the extracted leaves |
| model's output current against transistors (project row) | <= 1 % | 0.061 % | ff_rhigh | model against extracted leaves |
| replica gm on the model's output against transistors (project row) | <= 1 % | 0.039 % | ff_rhigh | model against extracted leaves |
| model's imix against transistors, every code (project row) | <= 1 % | 0.28 % | ff_hot | model against extracted leaves |
| model's iptat off its fit grid, -10 and 55 C and both other supplies (project row) | <= 1 % | 0.055 % | ss_rlow | model against extracted leaves |
| model's outputs off its fit grid (project row) | <= 1 % | 0.14 % | ss_cold | model against extracted leaves |
| model's 1 kHz noise off its fit grid (project row) | <= 2 dB | 0.091 dB | ss_cold | model against extracted leaves |

The trimmed code is 9 at tt, 13 at ss_cold and ff_rhigh, and 3 at ff_hot and ss_rlow. At tt the 1 kHz noise splits as core 6.26, mirrors 5.33, OTA 4.41 and trim string 1.62 pA/rtHz, the order of `doc/noise-budget.md`, which gives the measured split beside its allocations. The supply current is the supply's less the six delivered outputs, plus what every pin's driver sources, with the PTAT generator and the mixer at code 11; at ss_rlow it is 98.4 uA, 1.6 uA inside its row, after the PTAT generator's branches rose from 0.39 to 2 uA. The datasheet gives every mode's figures at every corner.

Eight patches plant the faults: eight `[[fault]]` entries in `signoff/calmbias.toml` come from seven of them, and two in `signoff/mirror_bank.toml` from the eighth. In the CI run of 2026-12-25 (`bash .ci/run` on a clean clone with an empty HOME, on commit ea45d06, which differs from this one only in documents) every entry was caught and `signoff run` ended SIGNOFF PASS on all eight configurations: calmbias on the extracted leaves with 43 rows at their corners in 800 s and 8 fault entries in 437 s, and each drawn leaf with its DRC, LVS and row. The whole of CI took 1245 s. `signoff run --release` ended SIGNOFF PASS on all eight in a clean clone of commit 28c26e1, whose circuits and whole-IP benches are the same; only the V-to-I leaf's own bench changed since, and its row reads the same there. `signoff/pending` is empty.

| patch | what it plants | row it fails |
|---|---|---|
| `tests/faults/cf_tenth.patch` | Cf drawn at a tenth of its area | loop_ugf (3.45 to 6.08 MHz) and phase_margin (46.8 to 64.3 deg, under 55 at ff_hot and ss_rlow) |
| `tests/faults/injector_dead.patch` | the injector's sense copy on vdd, so it never fires | settling (the core stays dead) |
| `tests/faults/core_area.patch` | core M1 and M2 at a tenth of W and L | model_noise_1k, through the core's block run (52.2 pA/rtHz at tt) |
| `tests/faults/injector_en.patch` | the injectors' enable on vss, so they fire while en is low | pd_supply (53.4 uA at tt, 82.4 uA at ff_hot) |
| `tests/faults/mix_bit1.patch` | the mixer's bit-1 group on two units instead of four | mix_ratio (33 % at code 10) |
| `tests/faults/mix_ungated.patch` | the mixer pin buffers without their en gating | pd_pins (4.74 uA at ff_hot) |
| `tests/faults/ptat_injector_on.patch` | the PTAT injectors' sense net on vss, so they never turn off | ptat_injector_off (11.8 uA at tt) |
| `tests/faults/bank_strap.patch` | one unit of iout2 strapped to iout3 in the bank's layout | lvs and copy_error (25 %) |

Every slip in a drawn leaf is planted in its schematic and in its layout script alike, so that the patched leaf still matches its schematic and the row sees the slip on the extracted leaf. The figures in the last column come from `signoff sim` of the row's bench on a patched copy of the tree with every leaf extracted, 2026-12-25 (mix_bit1's and bank_strap's from the runs made when the bank was drawn); CI reports only whether each entry is caught.

### Longer runs

These runs are outside CI. Each page or file is written by its make target and committed, and `doc/datasheet.md` is generated from them and from the records in `doc/runs/`.

| target | page | result |
|---|---|---|
| `make record` | `doc/runs/` | every row's bench at every corner on the extracted leaves (`signoff run --only spec`) and on the schematics, with signoff's own tables and the corners, simulated on commit 2f308cc and written on 6f4b1de (the same drawn shapes): every row met in both |
| `make crossings` | `doc/crossings.md` | each block bench and every row's bench but the mismatch and model benches at eight crossings of process, supply, temperature and passives, every leaf extracted (the block benches of core, OTA, V-to-I, bank and PTAT on their schematics), 2026-12-25, on commit 30fd70e: every row met but function_typical and noise_1k_low, which hold at tt only (function_typical's 20 uA holds at 27 C, and noise_1k_low reads 10.1 pA/rtHz at tt, 1.62 V, 85 C with high resistors, where noise_1k's 40 pA/rtHz is the limit). DC loop gain at least 68.1 dB (ff, 1.62 V, 85 C, low resistors), phase margin at least 89.1 deg, 100 kHz noise at most 5.85 pA/rtHz, supply current at most 97.6 uA, settling at most 31.9 us, wake at most 15.7 us, live trim at most 0.129 uA, PTAT law at most 3.56 %. At 26 uA the bank's mains keep at least 145 mV beyond Vdsat, and its output cascodes 7.1 mV at ff, 1.62 V, 85 C with low resistors, where the copy error is 0.039 %. |
| `make ramps` | `doc/ramps.md` | whole IP on a 1 ms supply ramp and through a 5 us brown-out to 0.8 V, every leaf extracted, 2026-12-25, on commit 30fd70e: the outputs start 882 us (ss_cold) and 718 us (ff_rhigh) into the ramp, are settled when it ends, recover within 12.4 us of the supply's return, and the start-up leaf held at the settled nodes injects 1.6e-5 and 2.4e-5 nA. |
| `make mismatch-corners` | `doc/mismatch.md`, `doc/sweeps/pairs.csv` | every pair, 300 samples, every leaf extracted, on commit 30fd70e: sigma 0.30-0.33 % at tt, 0.39-0.44 % at ss_cold and 0.40-0.44 % at ff_rhigh (0.29-0.31, 0.38-0.41 and 0.39-0.41 % with the bank alone extracted. The extraction's added devices change which draw each unit takes, and two sigmas of 300 independent draws differ by about 6 % at one standard error.) |
| `make curves` | `doc/sweeps/spectrum.csv`, `noise_integrated.csv`, `loop.csv`, `startup.csv`, `compliance.csv`, `zout.csv`, `mix_step.csv`, `ptat.csv` | transistors with every leaf extracted, on commit 8b22db3: noise from 10 Hz to 1 MHz integrates to 3.93 nA rms at tt and 4.10 nA at ss_rlow, output resistance 29.6 Mohm (ss_rlow) to 150 Mohm (ff_rhigh) at 0.9 V, every output within 1 % of its 0.9 V current from 0 V up to 1.27 V (ss_rlow) or more, the mixer's step waveform at tt, ff_hot and ss_rlow, and iptat at six temperatures and three supplies at every corner. |
| `make codes` | `doc/sweeps/codes_transistor.csv`, `doc/sweeps/codes.md` | all 16 codes at every corner, 27 C, 1.8 V, every leaf extracted, on commit d92abca: monotonic at every corner, steps 2.80-4.82 %, code 0 to 15 spanning 12.49-18.47 uA to 21.72-32.00 uA. |
| `make model-sweeps` | `doc/sweeps/temperature.csv`, `codes.csv`, `gm.csv` | the model from -40 to 85 C and at all 16 codes at every corner, with the transistor points that check it, every leaf extracted, on commit d92abca: the model is within 0.08 % of the transistors in current against temperature and 0.11 % at every code. |

## Power-down

While en is low the IP carries no current, whatever level its other pins sit at. In the core, MPD holds pb at vdd and MDN and MDC hold nb and ncas at vss, so the core, the OTA (biased from pb and nb) and the bank's pcas sinks are off. In the V-to-I block, MDG holds the pass gate at vss, so Cf is empty when en rises. The bank's MPD pulls iref to vdd, so no output copies the pass device's leakage. In the start-up block, MEN opens the injectors' supply and MEA holds the sense node at vss, so the injectors stay off against the held-down nb and ncas and fire at full drive as soon as en rises. The core then starts as on a supply ramp. The PTAT generator has the same switches of its own, and MEO holds its output units' drains at vss, so their subthreshold leakage flows to vss and not out of iptat.

The pin buffers (`control`) make enb from en, and every trim and mixer pin goes through a gate with en and then inverters, so that no level on those pins draws current while en is low. Each gated output then rests where its load is off or harmless:

| pins | buffer | rest while en is low | load |
|---|---|---|---|
| mix0, mix1 | NOR with enb, inverter | mixNg high, mixNb low: the group on | the bank's gate-line switches; the group's sink is off, and its gate line stays near its running level, so imix wakes sooner |
| trim0 .. trim3 | NAND with en, then like inverters for the switch and its dummies | trimNg low, trimNb high: the switch off, its dummies on | the string, which carries no current |

An open en reads as off. A keeper (MNK, 0.5/4, gate on enb) holds en low once it is low, and a 0.8 pF MIM capacitor from en to vss keeps en low while the supply ramps, against the pfet gates on en that would couple it up to about 0.4 vdd. The en inverter is skewed high (4/0.5 over 0.5/4) for the same reason. An always-on pull-down is not used, since a 0.5/20 nfet would draw about 4.25 uA from the en driver at ff and 1.98 V.

The `pd` bench starts from an operating point with en low, so the wake is timed from a settled power-down, raises en at 2 us and lowers it again at 42 us. `pd_pins` holds every trim and mixer pin at mid-supply through 1 kohm with en low, and brings a second copy of the IP up with en open through 1 kohm. Every supply figure counts what the pins' drivers source as well as vdd. The datasheet gives these figures at every corner.

## Trim pins while running

A code change while the IP runs moves no output the wrong way by more than 1 % of 20 uA. Each of the string's 80/0.15 switches has 40/0.15 dummies beside it, one on each side node (one for the bit-0 switch, whose source is on vss), with the gate on the complement, which take back the switch's channel and overlap charge (about 4.8 fC) that would otherwise kick fb. The switch and its dummies are driven by like inverters whose delays are matched, with edges under 1 ns, so every bit changes within a fraction of a nanosecond and a change of opposing bits (8 to 7) does not rest in the code with both switches on or both off. A unary string was not chosen, since it needs 15 switches and a decoder whose own races pass through the codes between.

The pass current still steps within a few nanoseconds of a change, and the bank's mains draw part of their added channel charge from their drains as iref moves, which pulls the output cascodes' sources down and moves the outputs the wrong way for about 10 ns. That charge grows with the mains' gate area. Eight 20/20 pfet_01v8_lvt gate capacitors on iref in the V-to-I block (about 26 pF) slow iref enough to keep it under the row. `trim_live` starts from an operating point at code 7 and steps through 8, 7, 3, 4, 3, 12, 11, 0, 15 and 8, each code held 3 us, with the pins through 1 kohm, 0.5 ns edges and a 1 ns time step, and takes the worst excursion of iout1..4 against the direction of any change (`measure::wrong_way`).

## Mixer output

imix copies iref through 2, 4, 6 or 8 more main units of the bank (pfet_01v8, W = 27.2, L = 6.4, as the others), whose gates are on iref. The base group of two units is always on, group 0 (two units) follows mix0 and group 1 (four units) follows mix1. The switches sit in the cascodes' gate lines, out of the current path. The base group's lvt cascode takes its gate from pcasm, the mixer's own copy of pcas (a diode of W/L = 2/8 on a 0.25 uA sink on nb). Each switched group's cascode gate has a line of its own with a diode like pcasm's, a 0.25 uA sink on nb reached through a switch while the group is on, a 0.25 uA pull-up to vdd while it is off, and 3.0 pF of MIM capacitance, so the line ramps over about 13 us and the gate charge of the units that enter or leave saturation reaches iref slowly. The capacitors did not grow with the units' gate charge: at 5.6 pF the wake at ss_cold reached 27.5 us from a settled power-down, over its 20 us row, so 3.0 pF trades a larger step (mix_step) against the wake. At ff_hot the off groups' lvt cascodes, whose gate and source are both at vdd, leak into imix, which sets that corner's ratio at code 00.

## PTAT output

iptat comes from a generator of its own (`xschem/ptat.sch`). M1 and eight unit copies of it (240/2 each, K = 8) work in weak inversion with their bulks on vss. The voltage across Rs is then UT ln 8 times the ratio of the slope factor to the body factor, about 1.17 in the kit's models (65 mV at 27 C, tt), and each branch carries vr/Rs, 2 uA at tt. Rs is 42 short res_high_po segments (1.41/0.52) in series with a body of seven pieces (1.41/8.59), 32 kohm in all, with a third of it in the 49 heads. The layout interleaves them, each body piece between head segments in a column of its own. The kit's simulation card gives the heads no temperature coefficient, so the heads dilute the body's +0.51e-3/K but do not cancel it, which leaves the law about 3.5 % from ideal. The pfet mirror works in strong inversion, each of its units two 13.2/8 pfet_01v8_lvt devices in series, because at a single device's 8 um a unit's offset hardly falls with width. iptat is five units (a 1 : 5 copy) behind a 40/1 lvt cascode, five times the mirror's, so the output units see the mirror's Vds and keep their copy ratio down to 0.9 V at 1.62 V. A weak-sink injector like the core's starts the generator and ends fully off. Its supply is a port of the leaf (vinj), tied to vdd in `spice/calmbias.spice`, so that a bench of the leaf alone reads the injection current from an ammeter. iptat is not trimmed, and its absolute value follows Rs, so it is given as a band.

The `ptat` bench runs the whole IP at -40, -15, 0, 27, 50 and 85 C at each supply. `ptat_alone` runs the generator and the pin inverters alone, which share only vdd and en with the rest of the IP, over 30 fixed-seed mismatch samples at tt, and `ptat_start` brings them up on the 10 us supply ramp and reads the injectors' supply port once iptat has settled. Both probe ports only, so they hold once the leaves are extracted.

## Layout

Every leaf is drawn by a Magic script of its own in `layout/`, run in batch on the kit's tech file, which places the kit's own device generators and draws the straps between them (`make layout` writes `build/layout/LEAF.gds`; the pictures come from `make layout-png`). Each script lists its rows of devices in the order that their matching needs and the track of every net beside each row, and joins a net's tracks with a straight bus. `layout/primitives.tcl` holds the paint primitives that the scripts share. Every port is labelled on metal in the leaf's top cell, in the schematic's port order, so the extraction drops into the top in place of the schematic. Subcells carry the leaf's name. The leaves are not placed together yet: the macro, which places them and replaces the estimated wire loads in `spice/calmbias.spice`, is not drawn.

| leaf | area (um2) | devices in LVS | matching |
|---|---|---|---|
| `core` | 63162 | 41 | M1 in the middle of a row of its 16 M2 units (67.2/12.8), a dummy at each end and a row of short dummies above and below; the lvt mirror interdigitated ABBA ABBA between dummies; Rs as four 1/5.25 units side by side between dummies; MPD, MDN and MDC beside the nodes they pull |
| `startup` | 3227 | 8 | compact; the injectors in an n-well of their own on their supply (inj) |
| `ota` | 26569 | 21 | the input pair as 12 + 12 units of 25/3, ABBA in one row and BAAB in the next, dummies at the row ends; folding sinks and load mirror as units in ABBA between dummies; R1 and R2 interleaved, R3 and R4 as chains of units between dummies |
| `vtoi` | 16225 | 44 | the string's 16 units (2.85/7.25) side by side with a dummy at each end, each trim switch and its dummies over its own segment; Cf as one 4 x 2 array of MIM units with Rz beside it; the pass device's 20 fingers under wide fb and iref straps; the eight gate capacitors in a well of their own under Cf |
| `mirror_bank` | 52390 | 56 | the 28 main units in two rows of fourteen in common centroid, dummies round them, cascodes and mixer rows above (described below) |
| `ptat` | 50597 | 93 | M1 in the middle of its eight 240/2 units (each four fingers of 60/2), dummies at the ends; Rs in seven like columns, each a body piece between head segments, a dummy column at each end; the mirror stacks crossed and the five output stacks about the same centre |
| `control` | 10022 | 64 | compact; nfets in a row by bit, pfets in one well above them |

<p>
<img src="doc/layout/core.png" width="400" alt="core">
<img src="doc/layout/ptat.png" width="300" alt="ptat">
<img src="doc/layout/mirror_bank.png" width="400" alt="mirror bank">
<img src="doc/layout/vtoi.png" width="300" alt="vtoi">
<img src="doc/layout/ota.png" width="150" alt="ota">
<img src="doc/layout/control.png" width="300" alt="control">
<img src="doc/layout/startup.png" width="120" alt="startup">
</p>

Each leaf has a configuration of kind analog of its own, `signoff/LEAF.toml`, which includes the locked corners of `signoff/drawn.limits.toml` and judges DRC (the KLayout deck and Magic's full rules), LVS and one row on the leaf alone, loaded by its next stage, on its extraction. In `signoff/calmbias.toml` every leaf has its `layout` key with parasitics "c", so every row of the IP runs on the extracted leaves.

| configuration | bench | row | limit | range over the five corners |
|---|---|---|---|---|
| `signoff/core.toml` | `benches/blocks/core_alone.sp`: a 10 us supply ramp with the start-up leaf, the OTA's input and the bank's and OTA's bias gates | vr once started | 60 to 250 mV | 98.7 to 156.3 mV |
| `signoff/startup.toml` | `benches/blocks/startup_alone.sp`: the leaf held at the nodes of a running core, en high | injection into nb and ncas | <= 20 nA | 0.0016 to 0.0035 nA |
| `signoff/ota.toml` | `benches/blocks/ota_alone.sp`: the pass gate, Rz and Cf on the output, the loop closed at DC | DC gain | >= 60 dB | 78.5 to 80.7 dB |
| `signoff/vtoi.toml` | `benches/blocks/vtoi_alone.sp`: the OTA closing the loop from a 126 mV vr, the pin buffers on the trim pins, the bank's reference diode on iref | largest trim step | <= 5 % | 4.71 to 4.89 % |
| `signoff/mirror_bank.toml` | `benches/blocks/mirror_bank_copy.sp` (below) | copy error, mixer copy | <= 0.5 % each | 0.002 to 0.035 %, 0.001 to 0.273 % |
| `signoff/ptat.toml` | `benches/blocks/ptat_law.sp`: the leaf with iptat on the 20 pF line at 0.9 V, at each supply | PTAT law | <= 5 % | 3.40 to 3.56 % |
| `signoff/control.toml` | `benches/blocks/control_alone.sp`: all 128 states of en, mix and trim, each output loaded by the gates it drives | worst output's distance from its rail | <= 10 mV | 0.00006 to 0.00027 mV |

These figures are from `signoff run signoff/LEAF.toml` on the extracted leaves, 2026-12-25, on commit 2f308cc. Every leaf's run ends SIGNOFF PASS.

### Mirror bank

The bank's 28 main units (pfet_01v8, W = 27.2, L = 6.4) sit in two rows of fourteen, in the order `mix0 mix1 R 4 3 2 1 1 2 3 4 R mix1 mixa` (upper row, y up in the GDS) over `mixa mix1 1 2 3 4 R R 4 3 2 1 mix1 mix0` (lower row). The four units of every output and of the reference, and those of the mixer's group 1, have two units a row mirrored about the centre, and the mixer's base group (mixa) and group 0 have one unit in each row at mirrored places. The centroid of every branch and every mixer group is therefore the centre of the array. A dummy unit ends each row, and a dummy row lies above and below, with gate, drain and source on vdd. The five lvt cascodes and the pcas diode have a row of their own above the array. Above it, a second row holds the mixer's three lvt cascodes, the pcasm diode, each switched group's gate-line diode, pull-up and switches, and the power-down pull-up of iref. The mixer's nfets sit on the substrate right of the well, each with a tap strip, and the four ramp capacitors (MIM, 28 x 26.8 um) lie above the mixer's row. Each net runs on a straight metal2 strap along each row, a metal1 bus at the left joins the rows, and every branch's drain straps and bus line have the same lengths. An n-well guard ring and a tap strip midway between every two rows tie the well to vdd and keep every p-diffusion within 15 um of a tap.

The bank's bench stands in for the pass device with a 20 uA sink that has 2 Mohm across it, makes nb with a diode of the core's M1 on 15 uA and pcas with a copy of the core's sink, and loads each output and imix with the 20 pF line at 0.9 V. It gives each output's copy error against the measured iref at code 11 (copy_error) and the error of imix against (N/4)·iref at each code (mix_copy, the bank's share of the trim budget).

## Commands

| command | what it does |
|---|---|
| `make` | writes the leaf netlists from the schematics and draws every leaf, then runs the specification's rows at every corner on the extracted leaves (`signoff run ... --only spec`) |
| `make test` | the tcltest suite, then `signoff run`, whole, on every configuration in `signoff/`; CI's command |
| `make layout` | draws every leaf into `build/layout/LEAF.gds`, one Magic run a leaf |
| `make layout-png` | makes a PNG of each drawn leaf in `doc/layout/` from its GDS with the klayout module of `$PYTHON_EXE` |
| `make schematics` | types the bank's sheet out again from its device table (`xschem/mirror_bank.tcl`); the other sheets are drawn by hand |
| `make model` | compiles `model/calmbias.va` with OpenVAF into `build/model/calmbias.osdi`, which signoff loads for every simulation |
| `make record` | the rows' benches at every corner on the extracted leaves and on the schematic, into `doc/runs/` |
| `make crossings` | each block bench and every row's bench but the mismatch and model benches at the crossings of `benches/crossings.toml`, written to `doc/crossings.md` |
| `make ramps` | the whole IP on a 1 ms supply ramp and through a brown-out at ss_cold and ff_rhigh, written to `doc/ramps.md` |
| `make mismatch-corners` | every output pair, 300 samples at tt, ss_cold and ff_rhigh on the extracted leaves, written to `doc/mismatch.md` and `doc/sweeps/pairs.csv` |
| `make curves` | the transistor curves of the datasheet (noise spectra and their integral, loop gain, start-up, compliance, output resistance, the mixer step, iptat against temperature) into `doc/sweeps/` |
| `make codes` | all 16 codes at every corner on the transistors, into `doc/sweeps/codes_transistor.csv` and `doc/sweeps/codes.md` |
| `make model-sweeps` | the model bench at every corner, then the model against temperature and code, with its transistor points, into `doc/sweeps/` |
| `make datasheet` | writes `doc/datasheet.md` and `doc/plots/*.png` from `doc/runs/` and `doc/sweeps/` (installs Debian's gnuplot-nox when missing) |
| `signoff sim signoff/calmbias.toml BENCH --corner CORNER` | one bench at one corner while designing. The block benches are `block_control`, `block_core`, `block_ota`, `block_vtoi`, `block_bank`, `block_ptat` and `block_kit`; `block_core`, `block_ota`, `block_vtoi`, `block_bank` and `block_ptat` probe devices or inner nets of their leaf, which only the schematic keeps, and need `--schematic`. `closed_loop` gives the impedance at fb with the loop closed and open. `model` runs the blocks alone, writes the model's parameters (`model.inc` in its run folder) and compares the model with the transistors |

`.ci/run` installs the Debian packages the project uses and calls `make test`.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45, OpenVAF, xschem, Magic, Netgen, KLayout, tclsh 8.6 with tcltest, make, the sky130A kit under `$PDK_ROOT`, for the layout picture only a Python (`$PYTHON_EXE`) with the klayout module, and for the datasheet's plots Debian's gnuplot-nox. signoff's last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.

## Files

| path | content |
|---|---|
| `xschem/NAME.sch` | the leaves (control, core, startup, ota, vtoi, mirror_bank, ptat) as xschem schematics with the kit's symbols, each size and its reason written beside the device. Every sheet but the bank's is drawn by hand. The bank's sheet, a regular array, is typed out by `xschem/mirror_bank.tcl` with `xschem/typeout.tcl` |
| `model/calmbias.va` | the Verilog-A model of the whole IP, with the IP's ports |
| `spice/calmbias.spice` | the hand-written top, with estimated loads of the wiring between leaves; `calmbias_open` has the loop broken for the loop bench |
| `benches/*.sp` | plain ngspice decks of the rows; `benches/trimmed.tcl` trims each part at 27 C and 1.8 V and runs a deck at its corner with that code, `benches/measure.tcl` holds the figures computed outside ngspice, and `benches/record.tcl` writes the pages of the longer runs |
| `benches/blocks/*.sp` | each leaf alone, loaded by its next stage, the bank's copy bench, and the kit's noise figures |
| `benches/model.tcl`, `benches/modelfit.tcl`, `benches/model/*.sp` | the model bench: block runs, parameter fits, the model's and the transistors' decks at the fit point and the check points |
| `benches/curves/*.sp`, `benches/curves.tcl` | the transistor curves of the datasheet and the code that writes them as CSV |
| `benches/sweeps/` | the model sweeps' decks, their side configuration (16 codes, trimmed points) and `sweeps.tcl`, which writes their CSV and the records |
| `benches/crossings.toml` | the crossings of the ranges, beside the five corners, for `make crossings` |
| `layout/LEAF.tcl`, `layout/primitives.tcl` | the Magic script that draws each leaf, and the paint primitives they share; `layout/png.py` makes a leaf's picture in `doc/layout/` |
| `signoff/` | the configurations (`calmbias.toml` for the whole IP, `LEAF.toml` for each drawn leaf alone), the locked limits and the list of open items |
| `doc/noise-budget.md` | the noise budget, written before the first schematic, with the measured split beside it |
| `doc/design_review.rst` | every review finding, its fix and the run that covers it |
| `doc/failures.md` | design failures met, with cause and fix |
| `doc/datasheet.md`, `doc/datasheet.tcl`, `doc/sheet/*.tcl`, `doc/plots/` | the datasheet, its generator (one file a group of sections) and its plots |
| `doc/crossings.md`, `doc/ramps.md`, `doc/mismatch.md`, `doc/sweeps/`, `doc/runs/` | pages and files written by the longer runs' make targets, each naming the commit or date it ran on |
| `tests/*.test` | tcltest suite for the measurement, model-fit, curve, sweep, record and datasheet code, the compiled model's known answers, and the bank's typed-out schematic |
| `tests/faults/*.patch` | the deliberate test bugs of the table above, which signoff applies to a copy; a slip in a drawn leaf is planted in its schematic and its layout script alike, so that the leaf still extracts and the row sees it |
