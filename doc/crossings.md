# Crossings of the ranges

Beside its five corners, each block's own bench and every row's bench except mismatch ran once at the crossings that the supply and temperature ranges allow. Each part is trimmed at 27 C and 1.8 V first, as in CI.

| crossing | process | supply, V | temperature, C | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rtyp | ss | 1.62 | -40 | typical |
| ff_low_hot | ff | 1.62 | 85 | low |
| tt_rhigh_cold | tt | 1.62 | -40 | high |
| tt_rhigh_hot | tt | 1.62 | 85 | high |
| tt_rlow_cold | tt | 1.62 | -40 | low |
| tt_rlow_hot | tt | 1.62 | 85 | low |
| ss_rlow_cold | ss | 1.62 | -40 | low |
| ff_rhigh_hot | ff | 1.98 | 85 | high |

A figure shown as none was not printed, because the bench's running check found the part dead or a measurement did not complete.

`signoff sim` judges every row at every crossing, also the three rows that the limits hold at tt only: supply_current, noise_ranking and function_typical. function_typical's 20 uA is the specification's current at 27 C, and a trimmed part follows vr/R over temperature (about 16.7 uA at -40 C, `doc/ramps.md`), so at a crossing its verdict is not a limit. The 26 uA columns of block_bank are the largest current a trimmed part carries, at 85 C with low resistors; at -40 C no trimmed part reaches it, so those columns at the cold crossings are outside the IP's use.

## block_core

| corner | running | vr_mv | icore_ua | settle_us | inject_na | m2_margin_mv |
|---|---|---|---|---|---|---|
| ss_cold_rtyp | 1 | 103 | 12.8 | 3.53 | 1.89e-13 | 108 |
| ff_low_hot | 1 | 155 | 20.8 | 0.91 | 1.22e-05 | 162 |
| tt_rhigh_cold | 1 | 99 | 10.7 | 2.43 | 3.94e-13 | 112 |
| tt_rhigh_hot | 1 | 142 | 14.4 | 0.85 | 8.84e-06 | 144 |
| tt_rlow_cold | 1 | 108 | 15.6 | 3.81 | 3.29e-13 | 117 |
| tt_rlow_hot | 1 | 156 | 21.2 | 0.99 | 7.15e-06 | 152 |
| ss_rlow_cold | 1 | 108 | 15.8 | 4.37 | 1.77e-13 | 112 |
| ff_rhigh_hot | 1 | 141 | 14.2 | 0 | 0.000235 | 157 |

## block_ota

| corner | gain_db | ugf_mhz | pm_deg | out_v |
|---|---|---|---|---|
| ss_cold_rtyp | 79.2 | 0.998 | 88 | 0.785 |
| ff_low_hot | 76.7 | 0.781 | 85.6 | 0.637 |
| tt_rhigh_cold | 79.9 | 0.917 | 91.7 | 0.767 |
| tt_rhigh_hot | 76.3 | 0.636 | 90.4 | 0.637 |
| tt_rlow_cold | 79.8 | 1.12 | 85.3 | 0.777 |
| tt_rlow_hot | 78.8 | 0.794 | 85.2 | 0.651 |
| ss_rlow_cold | 79.3 | 1.11 | 84.7 | 0.791 |
| ff_rhigh_hot | 73.8 | 0.639 | 91.1 | 0.617 |

## block_vtoi

| corner | max_step_pct | ratio_up_code9 | ratio_down_code9 | pass_margin26_mv | switch_drift_pct |
|---|---|---|---|---|---|
| ss_cold_rtyp | 4.74 | 1.34 | 1.29 | 104 | 0.0733 |
| ff_low_hot | 4.71 | 1.34 | 1.29 | 267 | 0.0682 |
| tt_rhigh_cold | 4.79 | 1.34 | 1.29 | 115 | 0.04 |
| tt_rhigh_hot | 4.73 | 1.34 | 1.29 | 257 | 0.0664 |
| tt_rlow_cold | 4.73 | 1.34 | 1.29 | 115 | 0.0525 |
| tt_rlow_hot | 4.71 | 1.34 | 1.29 | 256 | 0.0868 |
| ss_rlow_cold | 4.72 | 1.34 | 1.29 | 99.4 | 0.085 |
| ff_rhigh_hot | 4.75 | 1.34 | 1.29 | 628 | 0.0521 |

## block_bank

| corner | copy_err_pct_20 | copy_err_pct_26 | main_margin_mv_26 | casc_margin_mv_26 |
|---|---|---|---|---|
| ss_cold_rtyp | 0.0244 | 46.2 | -2.48e+07 | 220 |
| ff_low_hot | 0.0237 | 0.0313 | 244 | 27.9 |
| tt_rhigh_cold | 0.0182 | 0.0232 | 233 | 157 |
| tt_rhigh_hot | 0.022 | 0.0324 | 190 | 93.7 |
| tt_rlow_cold | 0.0182 | 0.0232 | 233 | 157 |
| tt_rlow_hot | 0.022 | 0.0324 | 190 | 93.7 |
| ss_rlow_cold | 0.0244 | 46.2 | -2.48e+07 | 220 |
| ff_rhigh_hot | 0.00109 | 0.0024 | 255 | 387 |

## trim

| row | where | value | unit | netlist |
|---|---|---|---|---|
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.62 | 0.312 | % | schematic |
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.8 | 0.418 | % | schematic |
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.98 | 0.501 | % | schematic |
| trim_accuracy | ff_low_hot temp=27 vdd=1.62 | 1.04 | % | schematic |
| trim_accuracy | ff_low_hot temp=27 vdd=1.8 | 0.968 | % | schematic |
| trim_accuracy | ff_low_hot temp=27 vdd=1.98 | 0.916 | % | schematic |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.62 | 0.608 | % | schematic |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.8 | 0.505 | % | schematic |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.98 | 0.429 | % | schematic |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.62 | 0.608 | % | schematic |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.8 | 0.505 | % | schematic |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.98 | 0.429 | % | schematic |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.62 | 0.174 | % | schematic |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.8 | 0.0854 | % | schematic |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.98 | 0.0183 | % | schematic |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.62 | 0.174 | % | schematic |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.8 | 0.0854 | % | schematic |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.98 | 0.0183 | % | schematic |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.62 | 0.711 | % | schematic |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.8 | 0.815 | % | schematic |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.98 | 0.896 | % | schematic |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.62 | 1.3 | % | schematic |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.8 | 1.22 | % | schematic |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.98 | 1.17 | % | schematic |

- row trim_accuracy, met on the schematic: 1.29657 % (at most 5) at ff_rhigh_hot temp=27 vdd=1.62; 24 values from 0.018333 to 1.2966

## noise

| row | where | value | unit | netlist |
|---|---|---|---|---|
| noise_1k | ss_cold_rtyp | 12 | pA/rtHz | schematic |
| noise_1k | ff_low_hot | 13.4 | pA/rtHz | schematic |
| noise_1k | tt_rhigh_cold | 12.2 | pA/rtHz | schematic |
| noise_1k | tt_rhigh_hot | 13.5 | pA/rtHz | schematic |
| noise_1k | tt_rlow_cold | 11.8 | pA/rtHz | schematic |
| noise_1k | tt_rlow_hot | 13.4 | pA/rtHz | schematic |
| noise_1k | ss_rlow_cold | 11.8 | pA/rtHz | schematic |
| noise_1k | ff_rhigh_hot | 13.6 | pA/rtHz | schematic |
| noise_1k_stretch | ss_cold_rtyp | 12 | pA/rtHz | schematic |
| noise_1k_stretch | ff_low_hot | 13.4 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rhigh_cold | 12.2 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rhigh_hot | 13.5 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rlow_cold | 11.8 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rlow_hot | 13.4 | pA/rtHz | schematic |
| noise_1k_stretch | ss_rlow_cold | 11.8 | pA/rtHz | schematic |
| noise_1k_stretch | ff_rhigh_hot | 13.6 | pA/rtHz | schematic |
| noise_100k | ss_cold_rtyp | 4.48 | pA/rtHz | schematic |
| noise_100k | ff_low_hot | 5.28 | pA/rtHz | schematic |
| noise_100k | tt_rhigh_cold | 4.7 | pA/rtHz | schematic |
| noise_100k | tt_rhigh_hot | 5.79 | pA/rtHz | schematic |
| noise_100k | tt_rlow_cold | 4.24 | pA/rtHz | schematic |
| noise_100k | tt_rlow_hot | 5.28 | pA/rtHz | schematic |
| noise_100k | ss_rlow_cold | 4.23 | pA/rtHz | schematic |
| noise_100k | ff_rhigh_hot | 5.78 | pA/rtHz | schematic |
| noise_ranking | ss_cold_rtyp | 1 |  | schematic |
| noise_ranking | ff_low_hot | 1 |  | schematic |
| noise_ranking | tt_rhigh_cold | 1 |  | schematic |
| noise_ranking | tt_rhigh_hot | 1 |  | schematic |
| noise_ranking | tt_rlow_cold | 1 |  | schematic |
| noise_ranking | tt_rlow_hot | 1 |  | schematic |
| noise_ranking | ss_rlow_cold | 1 |  | schematic |
| noise_ranking | ff_rhigh_hot | 1 |  | schematic |

- row noise_1k, met on the schematic: 13.575 pA/rtHz (at most 40) at ff_rhigh_hot; 8 values from 11.82 to 13.575
- row noise_1k_stretch, met on the schematic: 13.575 pA/rtHz (at most 20) at ff_rhigh_hot; 8 values from 11.82 to 13.575
- row noise_100k, met on the schematic: 5.79061 pA/rtHz (at most 8) at tt_rhigh_hot; 8 values from 4.2347 to 5.7906
- row noise_ranking, met on the schematic: 1 (at least 1) at ss_cold_rtyp; 8 values from 1 to 1

## gm

| row | where | value | unit | netlist |
|---|---|---|---|---|
| gm_tracking | ss_cold_rtyp vdd=1.62 | 4.99 | % | schematic |
| gm_tracking | ss_cold_rtyp vdd=1.8 | 5.06 | % | schematic |
| gm_tracking | ss_cold_rtyp vdd=1.98 | 5.12 | % | schematic |
| gm_tracking | ff_low_hot vdd=1.62 | 4.7 | % | schematic |
| gm_tracking | ff_low_hot vdd=1.8 | 4.75 | % | schematic |
| gm_tracking | ff_low_hot vdd=1.98 | 4.79 | % | schematic |
| gm_tracking | tt_rhigh_cold vdd=1.62 | 5.21 | % | schematic |
| gm_tracking | tt_rhigh_cold vdd=1.8 | 5.27 | % | schematic |
| gm_tracking | tt_rhigh_cold vdd=1.98 | 5.32 | % | schematic |
| gm_tracking | tt_rhigh_hot vdd=1.62 | 5.21 | % | schematic |
| gm_tracking | tt_rhigh_hot vdd=1.8 | 5.27 | % | schematic |
| gm_tracking | tt_rhigh_hot vdd=1.98 | 5.32 | % | schematic |
| gm_tracking | tt_rlow_cold vdd=1.62 | 4.67 | % | schematic |
| gm_tracking | tt_rlow_cold vdd=1.8 | 4.73 | % | schematic |
| gm_tracking | tt_rlow_cold vdd=1.98 | 4.78 | % | schematic |
| gm_tracking | tt_rlow_hot vdd=1.62 | 4.67 | % | schematic |
| gm_tracking | tt_rlow_hot vdd=1.8 | 4.73 | % | schematic |
| gm_tracking | tt_rlow_hot vdd=1.98 | 4.78 | % | schematic |
| gm_tracking | ss_rlow_cold vdd=1.62 | 4.66 | % | schematic |
| gm_tracking | ss_rlow_cold vdd=1.8 | 4.73 | % | schematic |
| gm_tracking | ss_rlow_cold vdd=1.98 | 4.79 | % | schematic |
| gm_tracking | ff_rhigh_hot vdd=1.62 | 5.23 | % | schematic |
| gm_tracking | ff_rhigh_hot vdd=1.8 | 5.3 | % | schematic |
| gm_tracking | ff_rhigh_hot vdd=1.98 | 5.34 | % | schematic |

- row gm_tracking, met on the schematic: 5.34294 % (at most 15) at ff_rhigh_hot vdd=1.98; 24 values from 4.66 to 5.3429

## loop

| row | where | value | unit | netlist |
|---|---|---|---|---|
| phase_margin | ss_cold_rtyp | 90.9 | deg | schematic |
| phase_margin | ff_low_hot | 90.4 | deg | schematic |
| phase_margin | tt_rhigh_cold | 92.5 | deg | schematic |
| phase_margin | tt_rhigh_hot | 92.9 | deg | schematic |
| phase_margin | tt_rlow_cold | 89.6 | deg | schematic |
| phase_margin | tt_rlow_hot | 89.9 | deg | schematic |
| phase_margin | ss_rlow_cold | 89.1 | deg | schematic |
| phase_margin | ff_rhigh_hot | 93.4 | deg | schematic |
| loop_ugf | ss_cold_rtyp | 0.856 | MHz | schematic |
| loop_ugf | ff_low_hot | 1.09 | MHz | schematic |
| loop_ugf | tt_rhigh_cold | 0.643 | MHz | schematic |
| loop_ugf | tt_rhigh_hot | 0.648 | MHz | schematic |
| loop_ugf | tt_rlow_cold | 1.17 | MHz | schematic |
| loop_ugf | tt_rlow_hot | 1.16 | MHz | schematic |
| loop_ugf | ss_rlow_cold | 1.19 | MHz | schematic |
| loop_ugf | ff_rhigh_hot | 0.646 | MHz | schematic |
| loop_gain_margin | ss_cold_rtyp | 34.1 | dB | schematic |
| loop_gain_margin | ff_low_hot | 30.3 | dB | schematic |
| loop_gain_margin | tt_rhigh_cold | 33.7 | dB | schematic |
| loop_gain_margin | tt_rhigh_hot | 31.5 | dB | schematic |
| loop_gain_margin | tt_rlow_cold | 33.1 | dB | schematic |
| loop_gain_margin | tt_rlow_hot | 30.8 | dB | schematic |
| loop_gain_margin | ss_rlow_cold | 33.7 | dB | schematic |
| loop_gain_margin | ff_rhigh_hot | 30.7 | dB | schematic |
| loop_dc_gain | ss_cold_rtyp | 74.9 | dB | schematic |
| loop_dc_gain | ff_low_hot | 68.6 | dB | schematic |
| loop_dc_gain | tt_rhigh_cold | 74.8 | dB | schematic |
| loop_dc_gain | tt_rhigh_hot | 73.8 | dB | schematic |
| loop_dc_gain | tt_rlow_cold | 76 | dB | schematic |
| loop_dc_gain | tt_rlow_hot | 73.4 | dB | schematic |
| loop_dc_gain | ss_rlow_cold | 75.4 | dB | schematic |
| loop_dc_gain | ff_rhigh_hot | 72.9 | dB | schematic |
| loop_atten | ss_cold_rtyp | 17.9 | dB | schematic |
| loop_atten | ff_low_hot | 17.9 | dB | schematic |
| loop_atten | tt_rhigh_cold | 16.9 | dB | schematic |
| loop_atten | tt_rhigh_hot | 16.5 | dB | schematic |
| loop_atten | tt_rlow_cold | 18.7 | dB | schematic |
| loop_atten | tt_rlow_hot | 18.3 | dB | schematic |
| loop_atten | ss_rlow_cold | 19.1 | dB | schematic |
| loop_atten | ff_rhigh_hot | 16.2 | dB | schematic |

- row phase_margin, met on the schematic: 89.11412 deg (at least 55) at ss_rlow_cold; 8 values from 89.114 to 93.389
- row loop_ugf, met on the schematic: 0.6425476 MHz (at least 0.3, at most 3) at tt_rhigh_cold; 8 values from 0.64255 to 1.1856
- row loop_gain_margin, met on the schematic: 30.29348 dB (at least 10) at ff_low_hot; 8 values from 30.293 to 34.148
- row loop_dc_gain, met on the schematic: 68.60436 dB (at least 60) at ff_low_hot; 8 values from 68.604 to 75.97
- row loop_atten, met on the schematic: 16.21653 dB (at least 10) at ff_rhigh_hot; 8 values from 16.217 to 19.074

## startup

| row | where | value | unit | netlist |
|---|---|---|---|---|
| settling | ss_cold_rtyp | 7.01 | us | schematic |
| settling | ff_low_hot | 2.41 | us | schematic |
| settling | tt_rhigh_cold | 6.93 | us | schematic |
| settling | tt_rhigh_hot | 3.33 | us | schematic |
| settling | tt_rlow_cold | 6.22 | us | schematic |
| settling | tt_rlow_hot | 2.56 | us | schematic |
| settling | ss_rlow_cold | 6.93 | us | schematic |
| settling | ff_rhigh_hot | 1.47 | us | schematic |
| supply_current | ss_cold_rtyp | 61.9 | uA | schematic |
| supply_current | ff_low_hot | 95.8 | uA | schematic |
| supply_current | tt_rhigh_cold | 54.6 | uA | schematic |
| supply_current | tt_rhigh_hot | 73.4 | uA | schematic |
| supply_current | tt_rlow_cold | 71.3 | uA | schematic |
| supply_current | tt_rlow_hot | 97 | uA | schematic |
| supply_current | ss_rlow_cold | 72.2 | uA | schematic |
| supply_current | ff_rhigh_hot | 73.1 | uA | schematic |
| injector_off | ss_cold_rtyp | 1.89e-13 | nA | schematic |
| injector_off | ff_low_hot | 1.22e-05 | nA | schematic |
| injector_off | tt_rhigh_cold | 3.94e-13 | nA | schematic |
| injector_off | tt_rhigh_hot | 8.84e-06 | nA | schematic |
| injector_off | tt_rlow_cold | 3.29e-13 | nA | schematic |
| injector_off | tt_rlow_hot | 7.15e-06 | nA | schematic |
| injector_off | ss_rlow_cold | 1.77e-13 | nA | schematic |
| injector_off | ff_rhigh_hot | 0.000235 | nA | schematic |
| function_typical | ss_cold_rtyp | 16.1 | % | schematic |
| function_typical | ff_low_hot | 12.5 | % | schematic |
| function_typical | tt_rhigh_cold | 16.6 | % | schematic |
| function_typical | tt_rhigh_hot | 12.7 | % | schematic |
| function_typical | tt_rlow_cold | 16.9 | % | schematic |
| function_typical | tt_rlow_hot | 13.5 | % | schematic |
| function_typical | ss_rlow_cold | 16.2 | % | schematic |
| function_typical | ff_rhigh_hot | 12 | % | schematic |
| function_corners | ss_cold_rtyp | 0.0345 | % | schematic |
| function_corners | ff_low_hot | 0.0023 | % | schematic |
| function_corners | tt_rhigh_cold | 0.0153 | % | schematic |
| function_corners | tt_rhigh_hot | 0.0112 | % | schematic |
| function_corners | tt_rlow_cold | 0.0201 | % | schematic |
| function_corners | tt_rlow_hot | 0.0165 | % | schematic |
| function_corners | ss_rlow_cold | 0.0345 | % | schematic |
| function_corners | ff_rhigh_hot | 0.0527 | % | schematic |

- row settling, met on the schematic: 7.012021 us (at most 50) at ss_cold_rtyp; 8 values from 1.47 to 7.012
- row supply_current, met on the schematic: 96.9547 uA (at most 100) at tt_rlow_hot; 8 values from 54.581 to 96.955
- row injector_off, met on the schematic: 0.000235447 nA (at most 20) at ff_rhigh_hot; 8 values from 1.7667e-13 to 0.00023545
- row function_typical, missed on the schematic: 16.9406 % (at most 5) at tt_rlow_cold; 8 values from 12.042 to 16.941, 8 outside
- row function_corners, met on the schematic: 0.0526553 % (at most 2) at ff_rhigh_hot; 8 values from 0.0023048 to 0.052655

Netlists as simulated: block_core: core (schematic), startup (schematic); block_ota: ota (schematic); block_vtoi: vtoi (schematic); block_bank: mirror_bank (schematic); trim: core (schematic), mirror_bank (extracted), ota (schematic), startup (schematic), vtoi (schematic); noise: core (schematic), mirror_bank (extracted), ota (schematic), startup (schematic), vtoi (schematic); gm: core (schematic), mirror_bank (extracted), ota (schematic), startup (schematic), vtoi (schematic); loop: core (schematic), mirror_bank (extracted), ota (schematic), startup (schematic), vtoi (schematic); startup: core (schematic), mirror_bank (extracted), ota (schematic), startup (schematic), vtoi (schematic).

Generated by `make crossings` (`signoff sim benches/crossings.toml BENCH --corner ss_cold_rtyp,ff_low_hot,tt_rhigh_cold,tt_rhigh_hot,tt_rlow_cold,tt_rlow_hot,ss_rlow_cold,ff_rhigh_hot` for each bench, then `tclsh benches/record.tcl`) on 2026-12-25. Do not edit by hand.

