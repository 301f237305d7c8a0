# libcalmbias

libcalmbias is a low-noise constant-gm bias IP for the LNA and VCO of a SKY130 2.4 GHz receiver. It delivers four matched 20 uA currents, trimmed at 27 C and 1.8 V by four static pins, and runs from 1.62 to 1.98 V over -40 to 85 C. Each output drives 20 pF of line into a cascode load held at 0.9 V. The IP is judged on the .noise of each output branch and on the phase margin of its V-to-I loop with the lines attached, not only on a DC current at typical.

A K = 16 beta-multiplier sets a core voltage vr = I·Rs. A folded-cascode OTA and an nfet pass device force vr across a 4-bit trimmed res_high_po string, and a wide-swing cascoded pfet_01v8 bank copies that reference current 1:1 to the four outputs. The OTA's only load is a MIM capacitor with a series resistor on the pass gate. That capacitor sets the loop's dominant pole and filters the OTA's output noise (capacitive-load compensation).

```
 vdd ─┬──────────────┬──────────────────────┬───────────────────────────┐
 ┌────┴────┐    ┌────┴─────┐  pb, nb  ┌─────┴────────────┐  gate  ┌───┴──────────────────┐
 │ startup │─nb▶│  core    │─────────▶│ ota              │───────▶│ vtoi                 │
 │         │◀pb─│ K = 16   │── vr ───▶│ +:vr  -:fb       │        │ pass nfet_01v8       │
 └─────────┘    │ Rs       │◀─ fb ────┼──────────────────┼────────│ Cf + Rz, trim string │
                └────┬─────┘          └──────────────────┘        └───┬──────────┬───────┘
                     │ icas (sinks pcas)                        trim[3:0]   iref (pass drain)
               ┌─────┴────────────────────────────────────────────────────────┴──────┐
               │ mirror_bank: pfet_01v8 mains, pfet_01v8_lvt cascodes, ref + 4 outputs │
               └──┬───────────┬───────────┬───────────┬───────────────────────────────┘
               iout1       iout2       iout3       iout4 ── 20 pF line ── load at 0.9 V
```

## Results

Every figure below comes from the schematic, with the bank not yet drawn, and from one run, `signoff run signoff/calmbias.toml` of 2026-12-24 (signoff 1.6c, ngspice 45, sky130A), at the five corners of the locked limits. Worst is the worst corner, named beside it. The verdict of that run is SIGNOFF OPEN: every row below is met, and the model row and the parts listed in `signoff/pending` are open.

| row | limit | worst | where | source |
|---|---|---|---|---|
| output noise at 1 kHz, worst branch | <= 40 pA/rtHz | 13.8 pA/rtHz | ss_rlow | schematic bank |
| stretch: output noise at 1 kHz | <= 20 pA/rtHz | 13.8 pA/rtHz | ss_rlow | schematic bank |
| output noise at 100 kHz, worst branch | <= 8 pA/rtHz | 5.21 pA/rtHz | ss_rlow | schematic bank |
| error from 20 uA after trim, 27 C, 1.62-1.98 V | <= 5 % | 1.24 % | ff_rhigh, 1.62 V | schematic |
| replica gm over -40 to 85 C | <= 15 % | 5.36 % | ff_rhigh, 1.98 V | schematic |
| branch mismatch sigma, untrimmed | <= 1 % | 0.41 % | tt, 30 samples | schematic bank |
| V-to-I loop phase margin | >= 55 deg | 133.6 deg | ss_cold | schematic |
| settling after a 10 us supply ramp | <= 50 us | 6.79 us | ss_cold | schematic |
| supply current less outputs | <= 100 uA | 78.0 uA | tt | schematic |
| noise contributions rank as budgeted | = 1 | 1 | tt | schematic |
| injection current once started | <= 20 nA | 8e-5 nA | ff_hot | schematic |
| whole IP from power-up, error from 20 uA | <= 5 % | 0.33 % | tt | schematic |
| whole IP from power-up, error from vr/R_string | <= 2 % | 0.22 % | ff_hot | schematic |
| model noise at 1 kHz against transistors | <= 2 dB | not measured | | model not built |

At tt the trimmed code is 9. The chosen codes are 13 at ss_cold and ff_rhigh and 3 at ff_hot and ss_rlow. At tt the 1 kHz noise splits as core 9.2, mirrors 8.1, OTA 4.9 and trim string 1.6 pA/rtHz, the order of `doc/noise-budget.md`. The V-to-I loop was repaired after that run (Rz, pass device, bias currents). Single bench runs on the schematic after the repair (`signoff sim signoff/calmbias.toml BENCH --corner CORNER`) give a loop unity-gain frequency of 0.62 MHz (ss_cold) to 1.21 MHz (ss_rlow), 93-95 deg of phase margin, 31-35 dB of gain margin over every -180 deg crossing, 62.2-67.2 dB of DC loop gain and 73.3 uA of supply current at tt (98.3 uA at ss_rlow).

## Mirror bank layout

![mirror bank](doc/mirror_bank.png)

The bank is drawn by `layout/mirror_bank.tcl`, a Magic script run in batch on the kit's tech file, which places the kit's own device generators (picture: `make layout-png`). Its 20 main units (pfet_01v8, W = 18, L = 4) sit in two rows of ten, in the order `1 2 3 4 R R 4 3 2 1` over `R 4 3 2 1 1 2 3 4 R`, so the centroid of every branch is the centre of the array. A dummy unit ends each row, and a dummy row lies above and below. The dummies have gate, drain and source on vdd. The five lvt cascodes and the pcas diode have a row of their own above the array. Each net runs on a straight metal2 strap along each row, and a metal1 bus at the left joins the rows. Every branch's drain straps and bus line have the same lengths, and the extracted drain nodes carry 62 to 65 fF each. An n-well guard ring and a tap strip between every two rows tie the well to vdd. The cell is 82.8 x 109.4 um (9058 um2).

`signoff run signoff/mirror_bank.toml` (kind analog) checks it alone. In the run of 2026-12-24 DRC (KLayout deck and Magic's full rules) found no error, LVS matched 26 devices and 7 ports, and extraction gave 1403 fF of wiring, most of it the n-well's capacitance to the substrate. The bank's bench (`benches/blocks/mirror_bank_copy.sp`) stands in for the pass device with a 20 uA sink that has 2 Mohm across it, and loads each output with the 20 pF line at 0.9 V. It gives this copy error against the measured iref on the extracted bank:

| corner | tt | ss_cold | ff_hot | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|
| worst output, % (limit 0.5) | 0.0087 | 0.021 | 0.0011 | 0.024 | 0.0039 |

The 0.5% limit is the bank's share of the trim budget. The planted fault `tests/faults/bank_strap.patch` straps one unit of iout2 to iout3. LVS refuses it (W = 54 against 72 um), and the copy error reads 25%.

In `signoff/calmbias.toml` the extraction replaces the schematic bank in every row. These runs on the extracted bank were made with `signoff sim` on 2026-12-24:

| bench | corner | result |
|---|---|---|
| `noise` | tt | 13.3 pA/rtHz at 1 kHz and 5.03 at 100 kHz, worst branch; core 9.2, mirrors 8.1, OTA 4.9, string 1.6; ranking_match 1 |
| `mismatch`, 30 samples | tt | pair sigma 0.59% |
| `mismatch`, 300 samples | tt | pair sigma 0.50-0.56% over the six pairs |
| `mismatch`, 300 samples | ss_cold | pair sigma 0.66-0.73% over the six pairs |

## Commands

| command | what it does |
|---|---|
| `make` | writes the leaf netlists from the schematics and draws the bank, then runs the specification's rows at every corner (`signoff run ... --only spec`) |
| `make test` | the tcltest suite, then `signoff run`, whole, on every configuration in `signoff/` |
| `make layout` | draws the mirror bank into `build/layout/mirror_bank.gds` |
| `make schematics` | types the leaf schematics out again from their device tables (`xschem/*.tcl`) |
| `signoff sim signoff/calmbias.toml BENCH --corner CORNER` | one bench at one corner while designing; block benches are `block_core`, `block_ota`, `block_vtoi`, `block_bank`, `block_kit`; `block_bank` probes the bank's devices by name and needs `--schematic`; `closed_loop` gives the impedance at fb with the loop closed and open |

`.ci/run` installs the Debian packages the project uses and calls `make test`.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45, xschem, tclsh 8.6 with tcltest, make, and the sky130A kit under `$PDK_ROOT`. signoff's last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| trim0 .. trim3 | input | static trim code, trim3 the most significant bit; a higher code gives more current |
| iout1 .. iout4 | output | 20 uA sourced into a load near 0.9 V |

## Files

| path | content |
|---|---|
| `xschem/NAME.sch` | the five leaves (core, startup, ota, vtoi, mirror_bank) as xschem schematics with the kit's symbols, each size and its reason written beside the device. The core, startup, ota and vtoi sheets are drawn by hand. The bank's sheet, a regular array, is typed out by `xschem/mirror_bank.tcl` with `xschem/typeout.tcl` |
| `spice/calmbias.spice` | the hand-written top, with estimated wire loads; `calmbias_open` has the loop broken for the loop bench |
| `benches/*.sp` | plain ngspice decks of the rows; `benches/trimmed.tcl` trims each part at 27 C and 1.8 V and runs a deck at its corner with that code, and `benches/measure.tcl` holds the figures computed outside ngspice |
| `benches/blocks/*.sp` | each leaf alone, loaded by its next stage, and the kit's noise figures |
| `layout/mirror_bank.tcl` | the Magic script that draws the bank; `layout/png.py` makes its picture |
| `signoff/` | the configurations, the locked limits and the list of open items |
| `doc/noise-budget.md` | the noise budget, written before the first schematic |
| `doc/review.md` | the design review's findings and the runs that close them |
| `doc/failures.md` | design failures met, with cause and fix |
| `tests/` | tcltest suite for the measurement code and the bank's typed-out schematic, and in `tests/cases/first_circuit/` the first circuit's device tables, against which `make compare-schematics` checks the drawn leaves with netgen |

The Verilog-A model, the circuit faults and the datasheet are not built yet, and each stands in `signoff/pending`.
