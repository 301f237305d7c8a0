# Design review

The plan was reviewed before any circuit. The table keeps each finding, its severity, the fix and the test or run that covers it, with that run's result. "CI run" is `signoff run signoff/calmbias.toml` of 2026-12-24 on the schematic at the five corners. Block runs are `signoff sim signoff/calmbias.toml BENCH --corner CORNER --schematic` on the same schematics.

| id | failing case | severity | fix | test or run, result |
|---|---|---|---|---|
| R1 | Benches at the untrimmed mid code judge currents that a trimmed part never carries: at code 8 about 12 uA at ff_rhigh and 33 uA at ss_rlow, so noise at ss_rlow reads over 40 pA/rtHz and the pass device and bank go triode. | high | Every bench except mismatch trims first at 27 C and 1.8 V (`benches/trimmed.tcl`), then measures at its corner with that code; the budget is written at tt and ss_rlow. | CI run: `noise`, `loop` and `startup` print the code at every corner (9 at tt, 13 at ss_cold and ff_rhigh, 3 at ff_hot and ss_rlow); noise at ss_rlow is 13.8 pA/rtHz. Closed. |
| R2 | K = 4 forces strong inversion, whose 2:1 spread the trim cannot reach: ss_rlow needs R_trim x1.38 while the string reaches x1.26-1.31. | high | K = 16 (M2 as 16 unit copies of M1); the string reaches x1.34 up and x1.29 down from code 9, with steps of 4.7-4.9%. | CI run, `trim` at every corner and supply: codes 3 to 13, none at 0 or 15; worst error 1.24% (ff_rhigh, 1.62 V). Block run `block_vtoi` at five corners: ratios 1.34 and 1.29 about code 9, largest step 4.86%; after the string units were shortened by 3% to bring a typical part to code 9 it was run again at ff_rhigh: 1.34, 1.30 and 4.85%. Closed; the high-resistor corners keep 2 codes of range. |
| R3 | pcas needs about 0 V at 1.62 V with pfet_01v8 cascodes, so the mains go triode; the pass drain has 20-50 mV to spare. | high | Bank cascodes are pfet_01v8_lvt; pass device nfet_01v8_lvt in weak inversion with Vdsat <= 0.06 V; vr <= 0.15 V. | Block runs at ss_cold, ss_rlow, ff_hot. `block_bank` (Vds - Vdsat at 20 uA): mains 240, 208, 335 mV; output cascodes 193, 130, 355 mV. `block_vtoi`: pass margin at 26 uA 100, 246, 628 mV (Vdsat 36-55 mV). `block_core`: M2 106, 143, 167 mV. Closed. The pass margin at ss_cold with 26 uA is at the 100 mV goal; a trimmed part carries about 20 uA there (127 mV). |
| R4 | The mismatch budget was a pair figure written as a device figure: 0.99% a pair at tt, 1.4-1.5% at the cold corners. | medium | Pair sigma <= 0.7% at tt and <= 1% cold: each main device, the reference's too, 288 um2 in four separate units. | CI run, `mismatch` at tt with 30 samples: 0.41%. The recorded 30-sample runs at ss_cold and ff_rhigh are not run yet, so this stays open. |
| R5 | An injector that senses nb can be fooled by a dead core and may stay partly on at ff_rhigh. | high | The injector senses a pfet copy of the core current from pb against a weak sink, kicks nb and ncas, and ends fully off; locked row injector_off. | CI run, `startup` at every corner: injection at most 8e-5 nA (ff_hot), settling at most 6.8 us (ss_cold). The 1 ms ramp and the brown-out (vdd to 0.8 V for 5 us) were run once at ss_cold and ff_rhigh on the core and injector alone, in decks that were not kept: start at 813 and 655 us into the ramp, recovery within 0.23 us. The same runs on the whole IP are not done yet, so this stays open. |
| R6 | A dead or half-started core passes the noise rows, and relative figures pass a partly started core. | high | Every bench checks that the core runs (vr 0.06-0.25 V, outputs 8-45 uA) and prints no figure of its rows otherwise. | tcltest `running-*`, `pick-5` and `pick-6` in `tests/measure.test`: pass. The planted fault `injector_dead` (the sense net labelled vdd) leaves the core dead at every corner, so `startup` prints no settle_us and settling fails (`signoff run signoff/calmbias.toml --only faults`: caught). Closed. |
| R7 | The core's PMOS-mirror noise gain was overstated 1.5-2.4x, skewing the ranking that .noise must match. | medium | Gains corrected to eps·sqrt(K)/(sqrt(K)-1) in strong and eps/ln K in weak inversion; core allocation re-split. | CI run, `noise` at tt: core 9.2, mirrors 8.1, OTA 4.9, string 1.6 pA/rtHz against the budget's 16.1, 10.8, 10.0, 1.6; ranking_match = 1 at every corner. Closed. |
| R8 | An uncascoded core mirror sees the supply one-for-one and needs lambda <= 0.015/V. | medium | Core mirror pfet_01v8_lvt L = 8 with self-biased wide-swing cascodes. | CI run, `trim` at 1.62, 1.8 and 1.98 V at every corner: err_pct moves at most 0.25 points over supply. Block run `block_core`: vr moves 0.07-0.09% over 1.62-1.98 V at the five corners. Closed. |
| D5 | Thirty samples understate the bank's mismatch: 300 samples give about 0.54% at tt and 0.7% at ss_cold and ff_rhigh on the schematic. | medium | The corner runs take 300 samples on the extracted bank, and the main devices grow if a cold corner reads above 0.8%. | `signoff sim signoff/calmbias.toml mismatch --corner ss_cold --samples 300 -j 2` on the extracted bank (2026-12-24): pair sigma 0.66 to 0.73% over the six pairs, worst 1-4, so the 18/4 units stay. The same at tt gives 0.50 to 0.56%. ff_rhigh and the recorded page (`make mismatch-corners`) are not run yet, so this stays open. |
| D2 | The loop gain lay flat near 0 dB above the Rz zero (gm_ota·Rz·β about 1), so the crossover wandered from 1.05 to 3.2 MHz. | high | Rz cut from 10.7 to 2.5 kOhm: gm_ota·Rz·β 0.23-0.28 at the five corners, the zero 3-4x above the crossover. | Bench runs, `loop` at five corners: crossover 0.62-1.21 MHz, gain at ten times the crossover 15.7-17.1 dB below 0 dB (row loop_atten). Closed. |
| D3 | The lone series source read the loop wrong above about 30 MHz, and the gain margin came from the first -180 deg crossing only. | high | `loop` breaks the loop at the ota's inverting input by double injection (Middlebrook), and takes the gain margin as the worst over every -180 deg crossing up to 1 GHz; `closed_loop` measures the impedance at fb. | tcltest `inject-*` and `loop-*` in `tests/measure.test`. Bench runs, `loop` at five corners: one -180 deg crossing, gain margin 30.9-35.2 dB, phase margin 93.0-95.0 deg. `closed_loop` at ss_rlow: no impedance peak (1.41 kOhm at 17.8 MHz against 1.42 kOhm open-loop at DC), and \|zclosed/zopen\| peaks at +0.15 dB near 18 MHz, against +0.25 dB near 21 MHz for 1/\|1 + T\| from the `loop` bench at the same corner, so both show no peaking. Closed. |
| D4 | The DC loop gain fell to 45.8 dB at ff_hot, the pass gate near the low end of the ota's output range. | medium | Pass device nfet_01v8 in place of nfet_01v8_lvt, same size: the gate rises about 0.12 V. | Bench runs, `loop` at five corners: DC gain 62.2 dB (ff_hot) to 67.2 dB (row loop_dc_gain). Closed. |
| D7 | The supply current less the outputs passed 100 uA at ff_hot and ss_rlow (103-105 uA). | low | The ota's vcn and vcp branches and the core's pcas bias at a quarter of their current. | Bench runs, `startup` at five corners: 73.3 uA at tt, 96.4 uA at ff_hot, 98.3 uA at ss_rlow. Closed. |
| P1 | Cf at a tenth need not fail phase_margin once the loop is repaired. | medium | Rows loop_ugf, loop_gain_margin, loop_dc_gain and loop_atten at every corner; fault `cf_tenth`. | Fault `cf_tenth` by hand at five corners: crossover 4.6-8.0 MHz misses loop_ugf everywhere, and the phase margin falls to 50.4 deg (ff_hot) and 45.9 deg (ss_rlow), so the fault names phase_margin (`signoff run ... --only faults`: caught). Closed. |
