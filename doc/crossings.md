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

| corner | running | vr_mv | icore_ua | settle_us | inject_na | m2_margin_mv | sense_margin |
|---|---|---|---|---|---|---|---|
| ss_cold_rtyp | 1 | 103 | 12.8 | 4.57 | 1.3e-13 | 108 | 21.6 |
| ff_low_hot | 1 | 155 | 20.8 | 2.07 | 6.4e-06 | 162 | 13.6 |
| tt_rhigh_cold | 1 | 99 | 10.7 | 3.41 | 2.23e-13 | 112 | 13.3 |
| tt_rhigh_hot | 1 | 142 | 14.4 | 1.41 | 4.68e-06 | 144 | 11.9 |
| tt_rlow_cold | 1 | 108 | 15.6 | 4.89 | 2.09e-13 | 117 | 19.3 |
| tt_rlow_hot | 1 | 156 | 21.2 | 2.15 | 4.34e-06 | 152 | 17.5 |
| ss_rlow_cold | 1 | 108 | 15.8 | 5.57 | 1.27e-13 | 112 | 26.6 |
| ff_rhigh_hot | 1 | 141 | 14.2 | 0 | 1.64e-05 | 157 | 3.65 |

## block_ota

| corner | gain_db | ugf_mhz | pm_deg | out_v |
|---|---|---|---|---|
| ss_cold_rtyp | 80.4 | 0.739 | 90.3 | 0.785 |
| ff_low_hot | 76.8 | 0.592 | 87.8 | 0.637 |
| tt_rhigh_cold | 80.3 | 0.673 | 92.9 | 0.767 |
| tt_rhigh_hot | 77.2 | 0.479 | 91.4 | 0.637 |
| tt_rlow_cold | 80 | 0.831 | 88.1 | 0.777 |
| tt_rlow_hot | 79.5 | 0.6 | 87.6 | 0.651 |
| ss_rlow_cold | 80.2 | 0.824 | 87.8 | 0.791 |
| ff_rhigh_hot | 74.2 | 0.481 | 91.9 | 0.617 |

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
| ss_cold_rtyp | 0.0309 | 0.0468 | 142 | 255 |
| ff_low_hot | 0.025 | 0.0321 | 259 | 11.6 |
| tt_rhigh_cold | 0.0213 | 0.0287 | 196 | 194 |
| tt_rhigh_hot | 0.0232 | 0.0363 | 168 | 116 |
| tt_rlow_cold | 0.0192 | 0.025 | 218 | 172 |
| tt_rlow_hot | 0.0216 | 0.0311 | 202 | 81.6 |
| ss_rlow_cold | 0.0278 | 0.0406 | 155 | 242 |
| ff_rhigh_hot | 0.00117 | 0.00262 | 238 | 404 |

## block_control

| corner | levels_ok | leak_high_na | leak_low_na |
|---|---|---|---|
| ss_cold_rtyp | 1 | 0.00035 | 4.86e-05 |
| ff_low_hot | 1 | 0.00162 | 0.00834 |
| tt_rhigh_cold | 1 | 0.000344 | 4.88e-05 |
| tt_rhigh_hot | 1 | 0.00163 | 0.00561 |
| tt_rlow_cold | 1 | 0.000344 | 4.88e-05 |
| tt_rlow_hot | 1 | 0.00163 | 0.00561 |
| ss_rlow_cold | 1 | 0.00035 | 4.86e-05 |
| ff_rhigh_hot | 1 | 0.00454 | 0.00869 |

## block_ptat

| corner | iptat_ua | supply_ua | settle_us | inject_na | m2_margin_mv | wake_us |
|---|---|---|---|---|---|---|
| ss_cold_rtyp | 8.46 | 0.766 | 8.27 | 1.3e-13 | 38.8 | 7.83 |
| ff_low_hot | 13.2 | 1.29 | 7.63 | 6.48e-06 | 58.6 | 6.9 |
| tt_rhigh_cold | 7.1 | 0.686 | 8.55 | 2.26e-13 | 35.5 | 8.55 |
| tt_rhigh_hot | 10.3 | 0.99 | 7.33 | 4.61e-06 | 49.9 | 7.74 |
| tt_rlow_cold | 9.5 | 0.89 | 7.73 | 2.12e-13 | 42.6 | 7.23 |
| tt_rlow_hot | 13.7 | 1.28 | 6.73 | 4.33e-06 | 60.4 | 6.69 |
| ss_rlow_cold | 9.92 | 0.888 | 7.87 | 1.27e-13 | 43.2 | 7.13 |
| ff_rhigh_hot | 9.9 | 1.24 | 6.07 | 1.69e-05 | 50.8 | 7.94 |

## trim

| row | where | value | unit | netlist |
|---|---|---|---|---|
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.62 | 0.311 | % | schematic |
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.8 | 0.415 | % | schematic |
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.98 | 0.495 | % | schematic |
| trim_accuracy | ff_low_hot temp=27 vdd=1.62 | 1.04 | % | schematic |
| trim_accuracy | ff_low_hot temp=27 vdd=1.8 | 0.97 | % | schematic |
| trim_accuracy | ff_low_hot temp=27 vdd=1.98 | 0.918 | % | schematic |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.62 | 0.609 | % | schematic |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.8 | 0.507 | % | schematic |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.98 | 0.432 | % | schematic |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.62 | 0.609 | % | schematic |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.8 | 0.507 | % | schematic |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.98 | 0.432 | % | schematic |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.62 | 0.176 | % | schematic |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.8 | 0.0881 | % | schematic |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.98 | 0.0223 | % | schematic |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.62 | 0.176 | % | schematic |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.8 | 0.0881 | % | schematic |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.98 | 0.0223 | % | schematic |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.62 | 0.711 | % | schematic |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.8 | 0.812 | % | schematic |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.98 | 0.89 | % | schematic |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.62 | 1.3 | % | schematic |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.8 | 1.22 | % | schematic |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.98 | 1.16 | % | schematic |

- row trim_accuracy, met on the schematic: 1.29734 % (at most 5) at ff_rhigh_hot temp=27 vdd=1.62; 24 values from 0.022256 to 1.2973

## noise

| row | where | value | unit | netlist |
|---|---|---|---|---|
| noise_1k | ss_cold_rtyp | 12.2 | pA/rtHz | schematic |
| noise_1k | ff_low_hot | 13.5 | pA/rtHz | schematic |
| noise_1k | tt_rhigh_cold | 12.4 | pA/rtHz | schematic |
| noise_1k | tt_rhigh_hot | 13.8 | pA/rtHz | schematic |
| noise_1k | tt_rlow_cold | 12 | pA/rtHz | schematic |
| noise_1k | tt_rlow_hot | 13.6 | pA/rtHz | schematic |
| noise_1k | ss_rlow_cold | 12 | pA/rtHz | schematic |
| noise_1k | ff_rhigh_hot | 13.8 | pA/rtHz | schematic |
| noise_1k_stretch | ss_cold_rtyp | 12.2 | pA/rtHz | schematic |
| noise_1k_stretch | ff_low_hot | 13.5 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rhigh_cold | 12.4 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rhigh_hot | 13.8 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rlow_cold | 12 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rlow_hot | 13.6 | pA/rtHz | schematic |
| noise_1k_stretch | ss_rlow_cold | 12 | pA/rtHz | schematic |
| noise_1k_stretch | ff_rhigh_hot | 13.8 | pA/rtHz | schematic |
| noise_100k | ss_cold_rtyp | 4.7 | pA/rtHz | schematic |
| noise_100k | ff_low_hot | 5.47 | pA/rtHz | schematic |
| noise_100k | tt_rhigh_cold | 4.95 | pA/rtHz | schematic |
| noise_100k | tt_rhigh_hot | 6.06 | pA/rtHz | schematic |
| noise_100k | tt_rlow_cold | 4.42 | pA/rtHz | schematic |
| noise_100k | tt_rlow_hot | 5.47 | pA/rtHz | schematic |
| noise_100k | ss_rlow_cold | 4.41 | pA/rtHz | schematic |
| noise_100k | ff_rhigh_hot | 6.05 | pA/rtHz | schematic |
| noise_ranking | ss_cold_rtyp | 1 |  | schematic |
| noise_ranking | ff_low_hot | 1 |  | schematic |
| noise_ranking | tt_rhigh_cold | 1 |  | schematic |
| noise_ranking | tt_rhigh_hot | 1 |  | schematic |
| noise_ranking | tt_rlow_cold | 1 |  | schematic |
| noise_ranking | tt_rlow_hot | 1 |  | schematic |
| noise_ranking | ss_rlow_cold | 1 |  | schematic |
| noise_ranking | ff_rhigh_hot | 1 |  | schematic |

- row noise_1k, met on the schematic: 13.7886 pA/rtHz (at most 40) at ff_rhigh_hot; 8 values from 11.96 to 13.789
- row noise_1k_stretch, met on the schematic: 13.7886 pA/rtHz (at most 20) at ff_rhigh_hot; 8 values from 11.96 to 13.789
- row noise_100k, met on the schematic: 6.06057 pA/rtHz (at most 8) at tt_rhigh_hot; 8 values from 4.4105 to 6.0606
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
| gm_tracking | ff_rhigh_hot vdd=1.98 | 5.35 | % | schematic |

- row gm_tracking, met on the schematic: 5.34607 % (at most 15) at ff_rhigh_hot vdd=1.98; 24 values from 4.6622 to 5.3461

## loop

| row | where | value | unit | netlist |
|---|---|---|---|---|
| phase_margin | ss_cold_rtyp | 92.1 | deg | schematic |
| phase_margin | ff_low_hot | 91.6 | deg | schematic |
| phase_margin | tt_rhigh_cold | 92.9 | deg | schematic |
| phase_margin | tt_rhigh_hot | 93.3 | deg | schematic |
| phase_margin | tt_rlow_cold | 91.3 | deg | schematic |
| phase_margin | tt_rlow_hot | 91.5 | deg | schematic |
| phase_margin | ss_rlow_cold | 91.1 | deg | schematic |
| phase_margin | ff_rhigh_hot | 93.5 | deg | schematic |
| loop_ugf | ss_cold_rtyp | 0.63 | MHz | schematic |
| loop_ugf | ff_low_hot | 0.833 | MHz | schematic |
| loop_ugf | tt_rhigh_cold | 0.469 | MHz | schematic |
| loop_ugf | tt_rhigh_hot | 0.487 | MHz | schematic |
| loop_ugf | tt_rlow_cold | 0.866 | MHz | schematic |
| loop_ugf | tt_rlow_hot | 0.884 | MHz | schematic |
| loop_ugf | ss_rlow_cold | 0.879 | MHz | schematic |
| loop_ugf | ff_rhigh_hot | 0.483 | MHz | schematic |
| loop_gain_margin | ss_cold_rtyp | 33.5 | dB | schematic |
| loop_gain_margin | ff_low_hot | 29.4 | dB | schematic |
| loop_gain_margin | tt_rhigh_cold | 33.3 | dB | schematic |
| loop_gain_margin | tt_rhigh_hot | 30.3 | dB | schematic |
| loop_gain_margin | tt_rlow_cold | 32.6 | dB | schematic |
| loop_gain_margin | tt_rlow_hot | 29.7 | dB | schematic |
| loop_gain_margin | ss_rlow_cold | 33 | dB | schematic |
| loop_gain_margin | ff_rhigh_hot | 29.8 | dB | schematic |
| loop_dc_gain | ss_cold_rtyp | 75.5 | dB | schematic |
| loop_dc_gain | ff_low_hot | 68.7 | dB | schematic |
| loop_dc_gain | tt_rhigh_cold | 74.3 | dB | schematic |
| loop_dc_gain | tt_rhigh_hot | 74.5 | dB | schematic |
| loop_dc_gain | tt_rlow_cold | 76.3 | dB | schematic |
| loop_dc_gain | tt_rlow_hot | 74.6 | dB | schematic |
| loop_dc_gain | ss_rlow_cold | 76.7 | dB | schematic |
| loop_dc_gain | ff_rhigh_hot | 73.1 | dB | schematic |
| loop_atten | ss_cold_rtyp | 17.3 | dB | schematic |
| loop_atten | ff_low_hot | 17.3 | dB | schematic |
| loop_atten | tt_rhigh_cold | 16.9 | dB | schematic |
| loop_atten | tt_rhigh_hot | 16.5 | dB | schematic |
| loop_atten | tt_rlow_cold | 17.6 | dB | schematic |
| loop_atten | tt_rlow_hot | 17.3 | dB | schematic |
| loop_atten | ss_rlow_cold | 17.8 | dB | schematic |
| loop_atten | ff_rhigh_hot | 16.4 | dB | schematic |

- row phase_margin, met on the schematic: 91.09815 deg (at least 55) at ss_rlow_cold; 8 values from 91.098 to 93.503
- row loop_ugf, met on the schematic: 0.4694217 MHz (at least 0.3, at most 3) at tt_rhigh_cold; 8 values from 0.46942 to 0.88421
- row loop_gain_margin, met on the schematic: 29.3942 dB (at least 10) at ff_low_hot; 8 values from 29.394 to 33.515
- row loop_dc_gain, met on the schematic: 68.68241 dB (at least 60) at ff_low_hot; 8 values from 68.682 to 76.661
- row loop_atten, met on the schematic: 16.44737 dB (at least 10) at ff_rhigh_hot; 8 values from 16.447 to 17.75

## startup

| row | where | value | unit | netlist |
|---|---|---|---|---|
| settling | ss_cold_rtyp | 7.93 | us | schematic |
| settling | ff_low_hot | 3.33 | us | schematic |
| settling | tt_rhigh_cold | 7.55 | us | schematic |
| settling | tt_rhigh_hot | 3.82 | us | schematic |
| settling | tt_rlow_cold | 7.27 | us | schematic |
| settling | tt_rlow_hot | 3.36 | us | schematic |
| settling | ss_rlow_cold | 8.1 | us | schematic |
| settling | ff_rhigh_hot | 1.95 | us | schematic |
| supply_current | ss_cold_rtyp | 59.4 | uA | schematic |
| supply_current | ff_low_hot | 92.2 | uA | schematic |
| supply_current | tt_rhigh_cold | 52.7 | uA | schematic |
| supply_current | tt_rhigh_hot | 70.9 | uA | schematic |
| supply_current | tt_rlow_cold | 68.4 | uA | schematic |
| supply_current | tt_rlow_hot | 93.1 | uA | schematic |
| supply_current | ss_rlow_cold | 69.1 | uA | schematic |
| supply_current | ff_rhigh_hot | 70.9 | uA | schematic |
| injector_off | ss_cold_rtyp | 1.3e-13 | nA | schematic |
| injector_off | ff_low_hot | 6.4e-06 | nA | schematic |
| injector_off | tt_rhigh_cold | 2.23e-13 | nA | schematic |
| injector_off | tt_rhigh_hot | 4.68e-06 | nA | schematic |
| injector_off | tt_rlow_cold | 2.09e-13 | nA | schematic |
| injector_off | tt_rlow_hot | 4.34e-06 | nA | schematic |
| injector_off | ss_rlow_cold | 1.27e-13 | nA | schematic |
| injector_off | ff_rhigh_hot | 1.64e-05 | nA | schematic |
| function_typical | ss_cold_rtyp | 16.1 | % | schematic |
| function_typical | ff_low_hot | 12.5 | % | schematic |
| function_typical | tt_rhigh_cold | 16.6 | % | schematic |
| function_typical | tt_rhigh_hot | 12.7 | % | schematic |
| function_typical | tt_rlow_cold | 16.9 | % | schematic |
| function_typical | tt_rlow_hot | 13.5 | % | schematic |
| function_typical | ss_rlow_cold | 16.2 | % | schematic |
| function_typical | ff_rhigh_hot | 12 | % | schematic |
| function_corners | ss_cold_rtyp | 0.0354 | % | schematic |
| function_corners | ff_low_hot | 0.00471 | % | schematic |
| function_corners | tt_rhigh_cold | 0.0174 | % | schematic |
| function_corners | tt_rhigh_hot | 0.0136 | % | schematic |
| function_corners | tt_rlow_cold | 0.0211 | % | schematic |
| function_corners | tt_rlow_hot | 0.0188 | % | schematic |
| function_corners | ss_rlow_cold | 0.0341 | % | schematic |
| function_corners | ff_rhigh_hot | 0.0522 | % | schematic |
| supply_current_corners | ss_cold_rtyp | 59.4 | uA | schematic |
| supply_current_corners | ff_low_hot | 92.2 | uA | schematic |
| supply_current_corners | tt_rhigh_cold | 52.7 | uA | schematic |
| supply_current_corners | tt_rhigh_hot | 70.9 | uA | schematic |
| supply_current_corners | tt_rlow_cold | 68.4 | uA | schematic |
| supply_current_corners | tt_rlow_hot | 93.1 | uA | schematic |
| supply_current_corners | ss_rlow_cold | 69.1 | uA | schematic |
| supply_current_corners | ff_rhigh_hot | 70.9 | uA | schematic |

- row settling, met on the schematic: 8.100181 us (at most 50) at ss_rlow_cold; 8 values from 1.95 to 8.1002
- row supply_current, met on the schematic: 93.0983 uA (at most 100) at tt_rlow_hot; 8 values from 52.687 to 93.098
- row injector_off, met on the schematic: 1.64027e-05 nA (at most 20) at ff_rhigh_hot; 8 values from 1.2717e-13 to 1.6403e-05
- row function_typical, missed on the schematic: 16.9416 % (at most 5) at tt_rlow_cold; 8 values from 12.041 to 16.942, 8 outside
- row function_corners, met on the schematic: 0.0522258 % (at most 2) at ff_rhigh_hot; 8 values from 0.0047058 to 0.052226
- row supply_current_corners, met on the schematic: 93.0983 uA (at most 100) at tt_rlow_hot; 8 values from 52.687 to 93.098

## pd

| row | where | value | unit | netlist |
|---|---|---|---|---|
| pd_supply | ss_cold_rtyp | 0.0115 | uA | schematic |
| pd_supply | ff_low_hot | 0.0292 | uA | schematic |
| pd_supply | tt_rhigh_cold | 0.0115 | uA | schematic |
| pd_supply | tt_rhigh_hot | 0.019 | uA | schematic |
| pd_supply | tt_rlow_cold | 0.0114 | uA | schematic |
| pd_supply | tt_rlow_hot | 0.0189 | uA | schematic |
| pd_supply | ss_rlow_cold | 0.0115 | uA | schematic |
| pd_supply | ff_rhigh_hot | 0.0299 | uA | schematic |
| pd_outputs | ss_cold_rtyp | 0.0143 | nA | schematic |
| pd_outputs | ff_low_hot | 5.93 | nA | schematic |
| pd_outputs | tt_rhigh_cold | 0.0179 | nA | schematic |
| pd_outputs | tt_rhigh_hot | 0.944 | nA | schematic |
| pd_outputs | tt_rlow_cold | 0.0178 | nA | schematic |
| pd_outputs | tt_rlow_hot | 0.944 | nA | schematic |
| pd_outputs | ss_rlow_cold | 0.0142 | nA | schematic |
| pd_outputs | ff_rhigh_hot | 5.99 | nA | schematic |
| wake | ss_cold_rtyp | 7.75 | us | schematic |
| wake | ff_low_hot | 6.95 | us | schematic |
| wake | tt_rhigh_cold | 8.48 | us | schematic |
| wake | tt_rhigh_hot | 7.88 | us | schematic |
| wake | tt_rlow_cold | 7.14 | us | schematic |
| wake | tt_rlow_hot | 6.79 | us | schematic |
| wake | ss_rlow_cold | 7.04 | us | schematic |
| wake | ff_rhigh_hot | 8.05 | us | schematic |

- row pd_supply, met on the schematic: 0.0298636 uA (at most 1) at ff_rhigh_hot; 8 values from 0.01139 to 0.029864
- row pd_outputs, met on the schematic: 5.98652 nA (at most 10) at ff_rhigh_hot; 8 values from 0.014233 to 5.9865
- row wake, met on the schematic: 8.481164 us (at most 20) at tt_rhigh_cold; 8 values from 6.7862 to 8.4812

## mix

| row | where | value | unit | netlist |
|---|---|---|---|---|
| mix_ratio | ss_cold_rtyp | 0.0197 | % | schematic |
| mix_ratio | ff_low_hot | 0.231 | % | schematic |
| mix_ratio | tt_rhigh_cold | 0.0144 | % | schematic |
| mix_ratio | tt_rhigh_hot | 0.0526 | % | schematic |
| mix_ratio | tt_rlow_cold | 0.0123 | % | schematic |
| mix_ratio | tt_rlow_hot | 0.0492 | % | schematic |
| mix_ratio | ss_rlow_cold | 0.0174 | % | schematic |
| mix_ratio | ff_rhigh_hot | 0.263 | % | schematic |

- row mix_ratio, met on the schematic: 0.262645 % (at most 1) at ff_rhigh_hot; 8 values from 0.012328 to 0.26265

## ptat

| row | where | value | unit | netlist |
|---|---|---|---|---|
| ptat_law | ss_cold_rtyp vdd=1.62 | 3.52 | % | schematic |
| ptat_law | ss_cold_rtyp vdd=1.8 | 3.59 | % | schematic |
| ptat_law | ss_cold_rtyp vdd=1.98 | 3.66 | % | schematic |
| ptat_law | ff_low_hot vdd=1.62 | 3.05 | % | schematic |
| ptat_law | ff_low_hot vdd=1.8 | 3.11 | % | schematic |
| ptat_law | ff_low_hot vdd=1.98 | 3.17 | % | schematic |
| ptat_law | tt_rhigh_cold vdd=1.62 | 3.17 | % | schematic |
| ptat_law | tt_rhigh_cold vdd=1.8 | 3.25 | % | schematic |
| ptat_law | tt_rhigh_cold vdd=1.98 | 3.31 | % | schematic |
| ptat_law | tt_rhigh_hot vdd=1.62 | 3.17 | % | schematic |
| ptat_law | tt_rhigh_hot vdd=1.8 | 3.25 | % | schematic |
| ptat_law | tt_rhigh_hot vdd=1.98 | 3.31 | % | schematic |
| ptat_law | tt_rlow_cold vdd=1.62 | 3.29 | % | schematic |
| ptat_law | tt_rlow_cold vdd=1.8 | 3.35 | % | schematic |
| ptat_law | tt_rlow_cold vdd=1.98 | 3.41 | % | schematic |
| ptat_law | tt_rlow_hot vdd=1.62 | 3.29 | % | schematic |
| ptat_law | tt_rlow_hot vdd=1.8 | 3.35 | % | schematic |
| ptat_law | tt_rlow_hot vdd=1.98 | 3.41 | % | schematic |
| ptat_law | ss_rlow_cold vdd=1.62 | 3.56 | % | schematic |
| ptat_law | ss_rlow_cold vdd=1.8 | 3.63 | % | schematic |
| ptat_law | ss_rlow_cold vdd=1.98 | 3.7 | % | schematic |
| ptat_law | ff_rhigh_hot vdd=1.62 | 2.91 | % | schematic |
| ptat_law | ff_rhigh_hot vdd=1.8 | 2.98 | % | schematic |
| ptat_law | ff_rhigh_hot vdd=1.98 | 3.04 | % | schematic |
| ptat_current | ss_cold_rtyp vdd=1.8 | 10.5 | uA | schematic |
| ptat_current | ff_low_hot vdd=1.8 | 11.4 | uA | schematic |
| ptat_current | tt_rhigh_cold vdd=1.8 | 8.87 | uA | schematic |
| ptat_current | tt_rhigh_hot vdd=1.8 | 8.87 | uA | schematic |
| ptat_current | tt_rlow_cold vdd=1.8 | 11.9 | uA | schematic |
| ptat_current | tt_rlow_hot vdd=1.8 | 11.9 | uA | schematic |
| ptat_current | ss_rlow_cold vdd=1.8 | 12.3 | uA | schematic |
| ptat_current | ff_rhigh_hot vdd=1.8 | 8.51 | uA | schematic |

- row ptat_law, met on the schematic: 3.69651 % (at most 5) at ss_rlow_cold vdd=1.98; 24 values from 2.9066 to 3.6965
- row ptat_current, met on the schematic: 12.3461 uA (at least 7, at most 13) at ss_rlow_cold vdd=1.8; 8 values from 8.506 to 12.346

Netlists as simulated: block_core: control (schematic), core (schematic), startup (schematic); block_ota: ota (schematic); block_vtoi: control (schematic), vtoi (schematic); block_bank: core (schematic), mirror_bank (schematic), startup (schematic); block_control: control (schematic); block_ptat: ptat (schematic); trim: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); noise: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); gm: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); loop: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); startup: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); pd: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); mix: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); ptat: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic).

Generated by `make crossings` (`signoff sim benches/crossings.toml BENCH --corner ss_cold_rtyp,ff_low_hot,tt_rhigh_cold,tt_rhigh_hot,tt_rlow_cold,tt_rlow_hot,ss_rlow_cold,ff_rhigh_hot` for each bench, then `tclsh benches/record.tcl`) on 2026-12-25. Do not edit by hand.

