# libcalmbias

libcalmbias is a low-noise constant-gm bias IP for the LNA and VCO of a SKY130 2.4 GHz receiver. It delivers four matched 20 uA currents, trimmed at 27 C and 1.8 V by four static pins, and runs from 1.62 to 1.98 V over -40 to 85 C. Each output drives 20 pF of line into a cascode load held at 0.9 V. The IP is judged on the .noise of each output branch and on the phase margin of its V-to-I loop with the lines attached, not only on a DC current at typical.

A K = 16 beta-multiplier sets a core voltage vr = I·Rs. A folded-cascode OTA and an nfet pass device force vr across a 4-bit trimmed res_high_po string, and a wide-swing cascoded pfet_01v8 bank copies that reference current 1:1 to the four outputs. The OTA's only load is a MIM capacitor with a series resistor on the pass gate. That capacitor sets the loop's dominant pole and filters the OTA's output noise (capacitive-load compensation).

The datasheet, `doc/datasheet.md`, gives every figure with its conditions, limit, margin and source, on the schematic and on the extracted bank, with the main curves. A Verilog-A model of the whole IP (`model/calmbias.va`, compiled by OpenVAF) gives each output I_k = m_k·vr(T)/R(code, T) with its 1/f and white noise, from parameters that the `model` bench takes from block runs at each corner.

```
 vdd ─┬──────────────┬──────────────────────┬───────────────────────────┐
 ┌────┴────┐    ┌────┴─────┐  pb, nb  ┌─────┴────────────┐  gate  ┌───┴──────────────────┐
 │ startup │─nb▶│  core    │─────────▶│ ota              │───────▶│ vtoi                 │
 │         │◀pb─│ K = 16   │── vr ───▶│ +:vr  -:fb       │        │ pass nfet_01v8       │
 └─────────┘    │ Rs       │◀─ fb ────┼──────────────────┼────────│ Cf + Rz, trim string │
                └────┬─────┘          └──────────────────┘        └───┬──────────┬───────┘
                     │ pcas (core sink)                         trim[3:0]   iref (pass drain)
               ┌─────┴────────────────────────────────────────────────────────┴──────┐
               │ mirror_bank: pfet_01v8 mains, pfet_01v8_lvt cascodes, ref + 4 outputs │
               └──┬───────────┬───────────┬───────────┬───────────────────────────────┘
               iout1       iout2       iout3       iout4 ── 20 pF line ── load at 0.9 V
```

## Results

Every figure in this table comes from one run, `signoff run signoff/calmbias.toml` of 2026-12-25 (signoff 1.6c, ngspice 45, OpenVAF, sky130A) on a clean clone, at the five corners of the locked limits. In every row the core, start-up, OTA and V-to-I leaves are simulated from their schematics and the mirror bank from its extracted layout (`layout` key, parasitics "c"); signoff's status column calls this "met on the schematic", since not every leaf is extracted. Worst is the worst corner, named beside it. The verdict of that run is SIGNOFF PASS: every row below is met and the four planted circuit faults are caught. `signoff/pending` is empty, and `signoff run --release` ends SIGNOFF PASS on both configurations.

| row | limit | worst | where | source |
|---|---|---|---|---|
| output noise at 1 kHz, worst branch | <= 40 pA/rtHz | 13.4 pA/rtHz | ff_hot | schematic leaves, extracted bank |
| stretch: output noise at 1 kHz | <= 20 pA/rtHz | 13.4 pA/rtHz | ff_hot | schematic leaves, extracted bank |
| output noise at 100 kHz, worst branch | <= 8 pA/rtHz | 5.28 pA/rtHz | ss_rlow | schematic leaves, extracted bank |
| error from 20 uA after trim, 27 C, 1.62-1.98 V | <= 5 % | 1.30 % | ff_rhigh, 1.62 V | schematic leaves, extracted bank |
| replica gm over -40 to 85 C | <= 15 % | 5.34 % | ss_cold, 1.98 V | schematic leaves, extracted bank |
| branch mismatch sigma, untrimmed | <= 1 % | 0.51 % | tt, 30 samples | schematic leaves, extracted bank |
| V-to-I loop phase margin | >= 55 deg | 89.3 deg | ss_rlow | schematic leaves, extracted bank |
| V-to-I loop unity-gain frequency (project row) | 0.3 to 3 MHz | 0.65 to 1.20 MHz | ss_cold, ss_rlow | schematic leaves, extracted bank |
| V-to-I loop gain margin over every -180 deg crossing (project row) | >= 10 dB | 30.2 dB | ff_hot | schematic leaves, extracted bank |
| V-to-I loop DC gain (project row) | >= 60 dB | 72.1 dB | ff_hot | schematic leaves, extracted bank |
| loop gain at ten times the crossover (project row) | <= -10 dB | -16.5 dB | ff_rhigh | schematic leaves, extracted bank |
| settling after a 10 us supply ramp | <= 50 us | 7.55 us | ss_cold | schematic leaves, extracted bank |
| supply current less outputs | <= 100 uA | 73.2 uA | tt | schematic leaves, extracted bank |
| noise contributions rank as budgeted | = 1 | 1 | tt | schematic leaves, extracted bank |
| injection current once started | <= 20 nA | 8e-5 nA | ff_hot | schematic leaves, extracted bank |
| whole IP from power-up, error from 20 uA | <= 5 % | 0.39 % | tt | schematic leaves, extracted bank |
| whole IP from power-up, error from vr/R_string | <= 2 % | 0.044 % | ff_rhigh | schematic leaves, extracted bank |
| model noise at 1 kHz against transistors, worst branch | <= 2 dB | 0.0034 dB | ff_rhigh | model against schematic leaves, extracted bank |
| model's own noise at 1 kHz, worst branch (project row) | <= 40 pA/rtHz | 13.4 pA/rtHz | ff_hot | model from block runs |
| model's output current against transistors (project row) | <= 1 % | 0.053 % | ff_rhigh | model against schematic leaves, extracted bank |
| replica gm on the model's output against transistors (project row) | <= 1 % | 0.034 % | ff_rhigh | model against schematic leaves, extracted bank |

The trimmed code is 9 at tt, 13 at ss_cold and ff_rhigh, and 3 at ff_hot and ss_rlow. At tt the 1 kHz noise splits as core 9.25, mirrors 7.99, OTA 3.83 and trim string 1.62 pA/rtHz, the order of `doc/noise-budget.md` (the same run). The supply-current row holds at tt only; the `startup` bench at the five corners (`signoff sim signoff/calmbias.toml startup --corner tt,ss_cold,ff_hot,ss_rlow,ff_rhigh`, 2026-12-25) reads 73.2 uA at tt, 55.1 at ss_cold, 96.3 at ff_hot, 98.1 at ss_rlow and 54.5 uA at ff_rhigh, so the IP stays under 100 uA at every corner. In the same CI run, Cf at a tenth (`tests/faults/cf_tenth.patch`) moves the crossover to 4.4-7.4 MHz and the phase margin down to 28-49 deg at every corner, the injector's sense node on vdd (`tests/faults/injector_dead.patch`) leaves the core dead at every corner, and core M1 and M2 at a tenth of W and L (`tests/faults/core_area.patch`) raise the model's own 1 kHz noise to 75.8-80.9 pA/rtHz, because the model bench takes the core's noise from its block run; signoff reports all four fault entries caught.

### Longer runs

These runs are outside CI; each page or file is written by its make target and committed, and `doc/datasheet.md` is generated from them and from the records in `doc/runs/`.

| target | page | result |
|---|---|---|
| `make crossings` | `doc/crossings.md` | each block bench and every row's bench but mismatch at eight crossings of process, supply, temperature and passives, 2026-12-25: every row met but function_typical, whose 20 uA holds at 27 C only (12-17 % away from it at 85 and -40 C, as vr/R moves). DC loop gain at least 68.6 dB (ff, 1.62 V, 85 C, low resistors), phase margin at least 89.1 deg, 1 kHz noise at most 13.6 pA/rtHz, supply current at most 97.0 uA (tt, 1.62 V, 85 C, low resistors). |
| `make ramps` | `doc/ramps.md` | whole IP on a 1 ms supply ramp and through a 5 us brown-out to 0.8 V, 2026-12-25: the outputs start 816 us (ss_cold) and 659 us (ff_rhigh) into the ramp, are settled when it ends, recover within 13.6 us of the supply's return, and the injectors end at 2e-13 and 5e-10 nA. |
| `make mismatch-corners` | `doc/mismatch.md`, `doc/sweeps/pairs.csv` | every pair, 300 samples, extracted bank, 2026-12-25: sigma 0.49-0.53 % at tt, 0.65-0.70 % at ss_cold and 0.66-0.71 % at ff_rhigh, under the 0.8 % at which the bank's main devices would grow. |
| `make curves` | `doc/sweeps/spectrum.csv`, `noise_integrated.csv`, `loop.csv`, `startup.csv`, `compliance.csv`, `zout.csv` | transistors with the extracted bank, on commit 974b2e4: noise from 10 Hz to 1 MHz integrates to 4.63 nA rms at tt and 4.92 nA at ss_rlow, output resistance 30 Mohm (ss_rlow) to 274 Mohm (ff_rhigh) at 0.9 V, every output within 1 % of its 0.9 V current up to 1.27 V (ss_rlow) or more. |
| `make codes` | `doc/sweeps/codes_transistor.csv`, `doc/sweeps/codes.md` | all 16 codes at every corner, 27 C, 1.8 V, on commit 974b2e4: monotonic at every corner, steps 2.78-4.79 %, code 0 to 15 spanning 12.48-18.50 uA to 21.68-32.0 uA. |
| `make model-sweeps` | `doc/sweeps/temperature.csv`, `codes.csv`, `gm.csv` | the model from -40 to 85 C and at all 16 codes at every corner, with the transistor points that check it, on commit 974b2e4: the model is within 0.15 % of the transistors in current and 0.05 % in the replica's gm change. |
| `make record` | `doc/runs/extracted.csv`, `doc/runs/schematic.csv` | every row's bench at every corner with the extracted bank (`signoff run --only spec`) and on the schematic, on commit 974b2e4, for the datasheet's side-by-side columns. |

## Mixer output

imix copies iref through 2, 4, 6 or 8 more main units of the bank (pfet_01v8, W = 18, L = 4, as the others), whose gates are on iref. The base group of two units is always on, group 0 (two units) follows mix0 and group 1 (four units) follows mix1, so imix is (N/4) times each output's current. The switches sit in the cascodes' gate lines, out of the current path. The base group's lvt cascode takes its gate from pcasm, the mixer's own copy of pcas (a diode of W/L = 2/8 on a sink of W/L = 1.4/16 on nb, mb and the core's mic at twice their length, 0.25 uA). Each switched group's cascode gate has a line of its own with a diode like pcasm's, a 0.25 uA sink on nb reached through a switch while the group is on, a 0.25 uA pull-up to vdd while it is off, and 2.3 pF of MIM capacitance. The line therefore ramps over about 10 us, and the gate charge of the units that enter or leave saturation reaches iref slowly. A pfet pulls iref to vdd while en is low, so that no output copies the pass device's leakage in power-down. At code 11 the mixer's bias raises the supply current by about 0.6 uA at tt (73.8 against 73.2 uA) and 0.9 uA at ss_rlow (99.0 against 98.1 uA).

The rows of the mixer are in `signoff/calmbias.toml`. These figures come from `signoff sim` with the mirror bank extracted and the other leaves from their schematics, on 2026-12-25:

| row | limit | tt | ss_cold | ff_hot | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|---|
| mix_ratio: imix against (N/4)·mean(iout1..4), worst code, % | <= 1 | 0.015 | 0.022 | 0.26 | 0.029 | 0.011 |
| mix_step: iout1..4 while the code steps 00 to 11 and back, % of 20 uA | <= 1 | 0.21 | 0.17 | 0.34 | 0.31 | 0.15 |
| mix_noise: imix at 1 kHz, worst code, pA/rtHz | <= 40 | 24.6 | 23.2 | 25.4 | 25.5 | 23.2 |

mix_mismatch (sigma of imix/2 against iout1 at code 11, untrimmed at code 8, 30 samples at tt) reads 0.53% (limit 1%). At ff_hot the off groups' lvt cascodes, whose gate and source are both at vdd, leak into imix, which sets that corner's ratio at code 00. `mix_step` drives mix0 and mix1 together from the supply through 1 kohm with 10 ns edges, steps the code from 00 to 11 at 10 us and back at 80 us, and runs with a time step of at most 10 ns. The planted fault `tests/faults/mix_bit1.patch` wires group 1 to two units in the device table and the layout; `mix_ratio` then reads 33.3% at tt (code 10). The control leaf that makes mix0b and mix1b is not yet in the top, so the mixer's benches drive those two nets from the supply through 1 kohm, as inverses of mix0 and mix1.

## Mirror bank layout

![mirror bank](doc/mirror_bank.png)

The bank is drawn by `layout/mirror_bank.tcl`, a Magic script run in batch on the kit's tech file, which places the kit's own device generators (picture: `make layout-png`). Its 28 main units (pfet_01v8, W = 18, L = 4) sit in two rows of fourteen, in the order `mix0 mix1 R 4 3 2 1 1 2 3 4 R mix1 mixa` (upper row) over `mixa mix1 1 2 3 4 R R 4 3 2 1 mix1 mix0` (lower row). The four units of every output and of the reference, and those of the mixer's group 1, have two units a row mirrored about the centre; the mixer's base group and group 0 have one unit in each row at mirrored places. The centroid of every branch and every mixer group is therefore the centre of the array. A dummy unit ends each row, and a dummy row lies above and below. The dummies have gate, drain and source on vdd. The five lvt cascodes and the pcas diode have a row of their own above the array. Above it, a second row holds the mixer's three lvt cascodes, the pcasm diode, each switched group's gate-line diode, pull-up and switches, and the power-down pull-up of iref. The mixer's nfets (the pcasm sink, the two gate-line sinks and the n halves of the switches) sit on the substrate right of the well, each with a tap strip. The four ramp capacitors (MIM, 24 x 24 um) lie above the mixer's row. Each net runs on a straight metal2 strap along each row, and a metal1 bus at the left joins the rows. Every branch's drain straps and bus line have the same lengths. An n-well guard ring and a tap strip between every two rows tie the well to vdd. Every port is labelled on metal1 in the top cell, the mixer's and the power-down's at the right ends of their tracks. The cell is 36478 um2.

`signoff run signoff/mirror_bank.toml` (kind analog) checks it alone. On the drawn bank with the mixer, `signoff run signoff/mirror_bank.toml --only drc,lvs,pex` found no DRC error (KLayout deck and Magic's full rules), and LVS matched 49 devices and 15 ports. The bank's bench (`benches/blocks/mirror_bank_copy.sp`) stands in for the pass device with a 20 uA sink that has 2 Mohm across it, makes nb with a diode of the core's M1 on 15 uA and pcas with a copy of the core's sink, drives en high and the mixer pins through 1 kohm, and loads each output and imix with the 20 pF line at 0.9 V. It gives each output's copy error against the measured iref at code 11, and the error of imix against (N/4)·iref at each of the four codes (N = 2, 4, 6, 8 units), on the extracted bank (`signoff sim signoff/mirror_bank.toml copy --corner CORNER`):

| corner | tt | ss_cold | ff_hot | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|
| worst output, % (limit 0.5) | 0.011 | 0.029 | 0.0012 | 0.034 | 0.0046 |
| imix, worst code, % (limit 0.5) | 0.0048 | 0.0095 | 0.28 | 0.0070 | 0.0064 |

The 0.5% limit is the bank's share of the trim budget. At ff_hot the worst code is 00, where the off groups' lvt cascodes leak into imix. The bench also prints imix/iref at each code (`mix_ratio_2` to `mix_ratio_8`) for the model. The planted fault `tests/faults/bank_strap.patch` straps one unit of iout2 to iout3. On the redrawn bank LVS refused it (W = 54 against 72 um, and 90 against 72 um), and the copy error read 25.0% at tt.

In `signoff/calmbias.toml` the extraction replaces the schematic bank in every row (the results table above). The wire loads of the top that the extraction now carries, those of the four outputs, are dropped from `spice/calmbias.spice`; the estimated loads of the wiring between blocks, still not drawn, stay.

## Power-down

While en is low the IP carries no current. The pin inverters (`control`) make enb from en. In the core, MPD holds pb at vdd and MDN and MDC hold nb and ncas at vss, so the core, the OTA (biased from pb and nb) and the bank's pcas sink are off. In the V-to-I block, MDG holds the pass gate at vss, so Cf is empty when en rises. In the start-up block, MEN opens the injectors' supply and MEA holds the sense node at vss. The injectors therefore stay off against the held-down nb and ncas, and they fire at full drive as soon as en rises, so the core starts as on a supply ramp. The switches that are off while the IP runs are 1/1 devices, and their leakage is a few pA at ff_hot (under 1e-4 % of the core branch current). The pin inverters leak 15 pA at most.

The `pd` bench powers the IP up on the 10 us ramp with en high, pulls en low at 40 us and high again at 80 us, with 10 ns edges through 1 kohm. It checks that the core runs before en falls and at the end, and prints the supply current and the worst output current averaged over 70-80 us, and the time from en rising until all six outputs stay within 1% of their final currents. A run takes about 15 s.

| corner | tt | ss_cold | ff_hot | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|
| pd_supply_ua (limit 1) | 0.032 | 0.029 | 0.043 | 0.036 | 0.029 |
| pd_outputs_na (limit 10) | 4.39 | 4.42 | 5.09 | 4.89 | 4.38 |
| pd_outputs_na, iref pulled up | 0.012 | 0.012 | 0.018 | 0.019 | 0.013 |
| wake_us over iout1..4, iref pulled up (limit 20) | 3.56 | 6.23 | 2.16 | 3.00 | 4.84 |

The first two lines come from `signoff sim signoff/calmbias.toml pd --corner CORNER`, on schematic leaves with the extracted bank. The bank does not yet pull iref to vdd while en is low, so the reference node decays slowly and every output still copies 4.4-5.1 nA. imix and iptat are not yet driven, and the bench prints no wake_us, because a dead output would settle at once (`measure::wake_time` returns -1). The last two lines come from a copy of the deck with a 1/1 pfet from vdd to iref on en and with iout1 and iout2 written in the imix and iptat columns of the wake waveform. The planted fault `tests/faults/injector_en.patch` ties MEN's gate to vss, so the injectors fire into the held-down core while en is low. The supply current then reads 19-57 uA at the five corners and pd_supply fails.
## PTAT output

iptat comes from a generator of its own (`xschem/ptat.sch`), because a copy of the core's current rises only about as T^0.7. M1 and eight unit copies of it (80/2 each, K = 8) work in weak inversion with their bulks on vss. The voltage across Rs is then UT ln 8 times the ratio of the slope factor to the body factor, which is about 1.17 in the kit's models (63 mV at 27 C, tt). Each branch carries vr/Rs, 0.39 uA at tt. Rs is 48 short segments of res_high_po (0.35/0.5) in series with a body (0.35/90), 160 kOhm in all, with a fifth of it in the segment heads. The kit's simulation card gives the heads no temperature coefficient, so they dilute the body's +0.51e-3/K but cannot cancel it. The mirror, its lvt cascodes and the ncas replica follow the core's circuit. iptat is 26 mirror units behind a 64/1 lvt cascode, so it keeps its copy ratio down to 0.9 V at 1.62 V. A weak-sink injector like the core's starts the generator and ends fully off. iptat is not trimmed, and its absolute value follows Rs.

With en low, MEP lifts pb to vdd, and enb turns off the injectors' supply (MEI) and holds nb, ncas, the sense node and the injectors' supply node at vss. When en rises, the injectors fire at once. The `ptat` leaf takes enb from the `control` leaf.

`block_ptat` (`--schematic`) runs the leaf alone with iptat in the 20 pF line at 0.9 V. In this bench enb is the complement of en, made by the bench. The `ptat` bench runs the whole IP untrimmed at code 8, since iptat does not depend on the trim code, at -40, -15, 0, 27, 50 and 85 C at each supply. It prints `ptat_law_pct`, the worst of 100·|I(T)/I(27 C)·300.15/(T + 273.15) - 1|, and `ptat_ua`, iptat at 27 C. Both benches were run on the schematic at the five corners, with the `ptat_law` row at 1.62, 1.80 and 1.98 V.

| figure | tt | ss_cold | ff_hot | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|
| ptat_law, worst supply, % (limit 5) | 3.36 | 3.63 | 3.17 | 3.70 | 3.04 |
| ptat_current, 27 C, 1.8 V, uA (limit 7 to 13) | 10.12 | 9.24 | 11.39 | 12.35 | 8.51 |
| iptat at -40 / 27 / 85 C, corner supply, uA | 8.12 / 10.12 / 11.74 | 7.42 / 9.23 / 10.70 | 9.14 / 11.40 / 13.25 | 9.92 / 12.33 / 14.29 | 6.82 / 8.52 / 9.91 |
| branch currents M1 / M2, uA | 0.39 / 0.39 | 0.29 / 0.29 | 0.52 / 0.52 | 0.55 / 0.55 | 0.27 / 0.27 |
| generator supply current, uA | 1.06 | 0.68 | 1.53 | 1.28 | 1.01 |
| settling after a 10 us supply ramp, us | 6.3 | 8.7 | 5.6 | 6.3 | 6.2 |
| en rising to iptat within 1 %, us | 7.5 | 8.5 | 6.8 | 6.5 | 8.7 |
| iptat with en low, nA | 0.04 | 0.001 | 5.99 | 0.15 | 0.006 |
| iptat noise at 1 kHz, pA/rtHz | 20.9 | 18.2 | 24.0 | 25.9 | 16.5 |
| tightest Vds - Vdsat (M2), mV | 47 | 36 | 61 | 61 | 37 |

The rows in the first two lines are the project's own (`signoff/calmbias.toml`). The `startup` bench now includes the generator in the supply current: 74.2 uA at tt, 55.8 at ss_cold, 97.8 at ff_hot, 99.4 at ss_rlow and 55.5 uA at ff_rhigh. The `noise` bench at tt reads 12.91 and 5.11 pA/rtHz with and without the generator.

## Commands

| command | what it does |
|---|---|
| `make` | writes the leaf netlists from the schematics and draws the bank, then runs the specification's rows at every corner (`signoff run ... --only spec`) |
| `make test` | the tcltest suite, then `signoff run`, whole, on every configuration in `signoff/`; CI's command |
| `make layout` | draws the mirror bank into `build/layout/mirror_bank.gds` |
| `make layout-png` | makes `doc/mirror_bank.png` from that GDS with the klayout module of `$PYTHON_EXE` |
| `make schematics` | types the bank's sheet out again from its device table (`xschem/mirror_bank.tcl`); the other four sheets are drawn by hand |
| `make crossings` | each block bench and every row's bench but mismatch at the crossings of `benches/crossings.toml`, written to `doc/crossings.md` |
| `make ramps` | the whole IP on a 1 ms supply ramp and through a brown-out at ss_cold and ff_rhigh, written to `doc/ramps.md` |
| `make mismatch-corners` | every output pair, 300 samples at tt, ss_cold and ff_rhigh on the extracted bank, written to `doc/mismatch.md` and `doc/sweeps/pairs.csv` |
| `make model` | compiles `model/calmbias.va` with OpenVAF into `build/model/calmbias.osdi`, which signoff loads for every simulation |
| `make curves` | the transistor curves of the datasheet (noise spectra and their integral, loop gain, start-up, compliance, output resistance) into `doc/sweeps/` |
| `make codes` | all 16 codes at every corner on the transistors, into `doc/sweeps/codes_transistor.csv` and `doc/sweeps/codes.md` |
| `make model-sweeps` | the model bench at every corner, then the model against temperature and code, with its transistor points, into `doc/sweeps/` |
| `make record` | the rows' benches at every corner on the extracted bank and on the schematic, into `doc/runs/` |
| `make datasheet` | writes `doc/datasheet.md` and `doc/plots/*.png` from `doc/runs/` and `doc/sweeps/` (installs Debian's gnuplot-nox when missing) |
| `signoff sim signoff/calmbias.toml BENCH --corner CORNER` | one bench at one corner while designing; block benches are `block_control`, `block_core`, `block_ota`, `block_vtoi`, `block_bank`, `block_kit`; `block_bank` probes the bank's devices by name and needs `--schematic`; `closed_loop` gives the impedance at fb with the loop closed and open; `model` runs the blocks alone, writes the model's parameters (`model.inc` in its run folder) and compares the model with the transistors |
| `signoff sim signoff/calmbias.toml BENCH --corner CORNER` | one bench at one corner while designing; block benches are `block_core`, `block_ota`, `block_vtoi`, `block_bank`, `block_ptat`, `block_kit`; `block_ptat` probes devices and needs `--schematic`; `block_bank` probes the bank's devices by name and needs `--schematic`; `closed_loop` gives the impedance at fb with the loop closed and open; `model` runs the blocks alone, writes the model's parameters (`model.inc` in its run folder) and compares the model with the transistors |

`.ci/run` installs the Debian packages the project uses and calls `make test`.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45, OpenVAF, xschem, Magic, Netgen, KLayout, tclsh 8.6 with tcltest, make, the sky130A kit under `$PDK_ROOT`, for the layout picture only a Python (`$PYTHON_EXE`) with the klayout module, and for the datasheet's plots Debian's gnuplot-nox. signoff's last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| en | input | static level, high to run; low powers the IP down |
| trim0 .. trim3 | input | static trim code, trim3 the most significant bit; a higher code gives more current |
| iout1 .. iout4 | output | 20 uA sourced into a load near 0.9 V |
| mix0, mix1 | input | static mixer code (mix1 the more significant bit): 00, 01, 10 and 11 give 10, 20, 30 and 40 uA on imix |
| imix | output | mixer current, (N/4) times the mean of iout1 .. iout4 with N = 2, 4, 6 or 8 units, into a load near 0.9 V |

## Files

| path | content |
|---|---|
| `xschem/NAME.sch` | the leaves (control, core, startup, ota, vtoi, mirror_bank) as xschem schematics with the kit's symbols, each size and its reason written beside the device. The control, core, startup, ota and vtoi sheets are drawn by hand. The bank's sheet, a regular array, is typed out by `xschem/mirror_bank.tcl` with `xschem/typeout.tcl` |
| `xschem/NAME.sch` | the leaves (core, startup, ota, vtoi, mirror_bank, ptat) as xschem schematics with the kit's symbols, each size and its reason written beside the device. The core, startup, ota, vtoi and ptat sheets are drawn by hand. The bank's sheet, a regular array, is typed out by `xschem/mirror_bank.tcl` with `xschem/typeout.tcl` |
| `model/calmbias.va` | the Verilog-A model of the whole IP, with the IP's ports |
| `spice/calmbias.spice` | the hand-written top, with estimated loads of the wiring between blocks; `calmbias_open` has the loop broken for the loop bench |
| `benches/*.sp` | plain ngspice decks of the rows; `benches/trimmed.tcl` trims each part at 27 C and 1.8 V and runs a deck at its corner with that code, `benches/measure.tcl` holds the figures computed outside ngspice, and `benches/record.tcl` writes the pages of the longer runs |
| `benches/blocks/*.sp` | each leaf alone, loaded by its next stage, the bank's copy bench, and the kit's noise figures |
| `benches/model.tcl`, `benches/modelfit.tcl`, `benches/model/*.sp` | the model bench: block runs, parameter extraction and noise composition, the model's and the transistors' decks |
| `benches/curves/*.sp`, `benches/curves.tcl` | the transistor curves of the datasheet and the code that writes them as CSV |
| `benches/sweeps/` | the model sweeps' decks, their side configuration (16 codes, trimmed points) and `sweeps.tcl`, which writes their CSV and the records |
| `benches/crossings.toml` | the crossings of the ranges, beside the five corners, for `make crossings` |
| `layout/mirror_bank.tcl` | the Magic script that draws the bank; `layout/png.py` makes its picture |
| `signoff/` | the configurations (`calmbias.toml`, `mirror_bank.toml`), the locked limits and the list of open items |
| `doc/noise-budget.md` | the noise budget, written before the first schematic |
| `doc/design_review.rst` | every review finding, its fix and the run that covers it |
| `doc/failures.md` | design failures met, with cause and fix |
| `doc/datasheet.md`, `doc/datasheet.tcl`, `doc/plots/` | the datasheet, its generator and its plots |
| `doc/crossings.md`, `doc/ramps.md`, `doc/mismatch.md`, `doc/sweeps/`, `doc/runs/` | pages and files written by the longer runs' make targets, each naming the commit it ran on |
| `tests/*.test` | tcltest suite for the measurement, model-fit, curve, sweep and datasheet code, the compiled model's known answers, and the bank's typed-out schematic |
| `tests/faults/*.patch` | deliberate test bugs that signoff applies to a copy: Cf at a tenth, the injector's sense on vdd, the injector's enable on vss, core M1 and M2 at a tenth of W and L, one bank unit strapped from iout2 to iout3 |

