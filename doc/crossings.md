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

`signoff sim` judges every row at every crossing, also the rows that the configuration holds at tt only: supply_current, noise_ranking, function_typical, noise_1k_low and the 30-sample rows. function_typical's 20 uA is the specification's current at 27 C, and a trimmed part follows vr/R over temperature (about 16.7 uA at -40 C, `doc/ramps.md`), so at a crossing its verdict is not a limit. noise_1k_low compares the IP with a plain bias at tt; at the hot crossings the trimmed current and the noise rise with temperature, and noise_1k (40 pA/rtHz) is the limit there. The 26 uA columns of block_bank are the largest current a trimmed part carries, at 85 C with low resistors; at -40 C no trimmed part reaches it, so those columns at the cold crossings are outside the IP's use.

## block_core

| corner | running | vr_mv | icore_ua | settle_us | inject_na | m2_margin_mv | sense_margin |
|---|---|---|---|---|---|---|---|
| ss_cold_rtyp | 1 | 103 | 12.8 | 11.1 | 7.64e-14 | 101 | 21.5 |
| ff_low_hot | 1 | 155 | 20.9 | 5.87 | 4.45e-06 | 159 | 13.6 |
| tt_rhigh_cold | 1 | 99 | 10.7 | 8.47 | 1.33e-13 | 104 | 13.2 |
| tt_rhigh_hot | 1 | 142 | 14.5 | 4.49 | 3.21e-06 | 141 | 12 |
| tt_rlow_cold | 1 | 107 | 15.4 | 12.3 | 1.24e-13 | 110 | 19.1 |
| tt_rlow_hot | 1 | 155 | 21.2 | 5.99 | 2.97e-06 | 150 | 17.5 |
| ss_rlow_cold | 1 | 108 | 15.7 | 13.8 | 7.45e-14 | 104 | 26.4 |
| ff_rhigh_hot | 1 | 141 | 14.3 | 0.87 | 1.17e-05 | 153 | 3.68 |

## block_ota

| corner | gain_db | ugf_mhz | pm_deg | out_v |
|---|---|---|---|---|
| ss_cold_rtyp | 80.3 | 0.738 | 90.3 | 0.785 |
| ff_low_hot | 76.7 | 0.593 | 87.8 | 0.637 |
| tt_rhigh_cold | 80.2 | 0.674 | 92.9 | 0.767 |
| tt_rhigh_hot | 77.1 | 0.48 | 91.4 | 0.637 |
| tt_rlow_cold | 79.8 | 0.832 | 88.1 | 0.777 |
| tt_rlow_hot | 79.4 | 0.601 | 87.6 | 0.651 |
| ss_rlow_cold | 80.1 | 0.823 | 87.8 | 0.791 |
| ff_rhigh_hot | 74 | 0.482 | 91.9 | 0.617 |

## block_vtoi

| corner | max_step_pct | ratio_up_code9 | ratio_down_code9 | pass_margin26_mv | switch_drift_pct |
|---|---|---|---|---|---|
| ss_cold_rtyp | 4.74 | 1.34 | 1.29 | 97.3 | 0.0733 |
| ff_low_hot | 4.71 | 1.34 | 1.29 | 251 | 0.0682 |
| tt_rhigh_cold | 4.79 | 1.34 | 1.29 | 108 | 0.04 |
| tt_rhigh_hot | 4.73 | 1.34 | 1.29 | 242 | 0.0664 |
| tt_rlow_cold | 4.73 | 1.34 | 1.29 | 108 | 0.0525 |
| tt_rlow_hot | 4.71 | 1.34 | 1.29 | 241 | 0.0868 |
| ss_rlow_cold | 4.72 | 1.34 | 1.29 | 92.6 | 0.085 |
| ff_rhigh_hot | 4.75 | 1.34 | 1.29 | 613 | 0.0521 |

## block_bank

| corner | copy_err_pct_20 | copy_err_pct_26 | main_margin_mv_26 | casc_margin_mv_26 |
|---|---|---|---|---|
| ss_cold_rtyp | 0.0364 | 0.0486 | 145 | 249 |
| ff_low_hot | 0.0362 | 0.0391 | 259 | 7.1 |
| tt_rhigh_cold | 0.0294 | 0.0342 | 196 | 190 |
| tt_rhigh_hot | 0.0269 | 0.0367 | 170 | 109 |
| tt_rlow_cold | 0.0283 | 0.0314 | 219 | 167 |
| tt_rlow_hot | 0.0273 | 0.0335 | 204 | 74.8 |
| ss_rlow_cold | 0.0339 | 0.0434 | 158 | 236 |
| ff_rhigh_hot | 0.00207 | 0.00352 | 238 | 400 |

## block_control

| corner | levels_ok | leak_high_na | leak_low_na |
|---|---|---|---|
| ss_cold_rtyp | 1 | 0.00255 | 0.00206 |
| ff_low_hot | 1 | 0.548 | 1.49 |
| tt_rhigh_cold | 1 | 0.00241 | 0.00193 |
| tt_rhigh_hot | 1 | 0.194 | 0.502 |
| tt_rlow_cold | 1 | 0.00241 | 0.00193 |
| tt_rlow_hot | 1 | 0.194 | 0.502 |
| ss_rlow_cold | 1 | 0.00255 | 0.00206 |
| ff_rhigh_hot | 1 | 0.72 | 2.02 |

## block_ptat

| corner | iptat_ua | supply_ua | settle_us | inject_na | m2_margin_mv | wake_us |
|---|---|---|---|---|---|---|
| ss_cold_rtyp | 8.04 | 3.39 | 10.7 | 1.2e-13 | 63.3 | 7.88 |
| ff_low_hot | 13.4 | 5.73 | 10.7 | 5.43e-06 | 107 | 7.36 |
| tt_rhigh_cold | 7 | 2.99 | 10.2 | 1.94e-13 | 60.4 | 8.46 |
| tt_rhigh_hot | 10.1 | 4.33 | 9.61 | 3.97e-06 | 86.5 | 8.03 |
| tt_rlow_cold | 9.34 | 3.96 | 10.4 | 1.88e-13 | 71.7 | 7.41 |
| tt_rlow_hot | 13.5 | 5.72 | 9.69 | 3.84e-06 | 106 | 7.08 |
| ss_rlow_cold | 9.41 | 3.95 | 10.9 | 1.18e-13 | 69.9 | 7.33 |
| ff_rhigh_hot | 10.1 | 4.59 | 7.77 | 8.77e-06 | 89.9 | 7.82 |

## trim

| row | where | value | unit | netlist |
|---|---|---|---|---|
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.62 | 0.312 | % | configured |
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.8 | 0.417 | % | configured |
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.98 | 0.499 | % | configured |
| trim_accuracy | ff_low_hot temp=27 vdd=1.62 | 1.09 | % | configured |
| trim_accuracy | ff_low_hot temp=27 vdd=1.8 | 1.01 | % | configured |
| trim_accuracy | ff_low_hot temp=27 vdd=1.98 | 0.953 | % | configured |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.62 | 0.507 | % | configured |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.8 | 0.402 | % | configured |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.98 | 0.324 | % | configured |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.62 | 0.507 | % | configured |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.8 | 0.402 | % | configured |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.98 | 0.324 | % | configured |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.62 | 0.259 | % | configured |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.8 | 0.168 | % | configured |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.98 | 0.1 | % | configured |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.62 | 0.259 | % | configured |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.8 | 0.168 | % | configured |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.98 | 0.1 | % | configured |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.62 | 0.585 | % | configured |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.8 | 0.688 | % | configured |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.98 | 0.767 | % | configured |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.62 | 1.17 | % | configured |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.8 | 1.08 | % | configured |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.98 | 1.03 | % | configured |

- row trim_accuracy, met: 1.16804 % (at most 5) at ff_rhigh_hot temp=27 vdd=1.62; 24 values from 0.10023 to 1.168

## noise

| row | where | value | unit | netlist |
|---|---|---|---|---|
| noise_1k | ss_cold_rtyp | 8.77 | pA/rtHz | configured |
| noise_1k | ff_low_hot | 9.66 | pA/rtHz | configured |
| noise_1k | tt_rhigh_cold | 9.01 | pA/rtHz | configured |
| noise_1k | tt_rhigh_hot | 10.1 | pA/rtHz | configured |
| noise_1k | tt_rlow_cold | 8.46 | pA/rtHz | configured |
| noise_1k | tt_rlow_hot | 9.68 | pA/rtHz | configured |
| noise_1k | ss_rlow_cold | 8.49 | pA/rtHz | configured |
| noise_1k | ff_rhigh_hot | 10.1 | pA/rtHz | configured |
| noise_1k_stretch | ss_cold_rtyp | 8.77 | pA/rtHz | configured |
| noise_1k_stretch | ff_low_hot | 9.66 | pA/rtHz | configured |
| noise_1k_stretch | tt_rhigh_cold | 9.01 | pA/rtHz | configured |
| noise_1k_stretch | tt_rhigh_hot | 10.1 | pA/rtHz | configured |
| noise_1k_stretch | tt_rlow_cold | 8.46 | pA/rtHz | configured |
| noise_1k_stretch | tt_rlow_hot | 9.68 | pA/rtHz | configured |
| noise_1k_stretch | ss_rlow_cold | 8.49 | pA/rtHz | configured |
| noise_1k_stretch | ff_rhigh_hot | 10.1 | pA/rtHz | configured |
| noise_100k | ss_cold_rtyp | 4.55 | pA/rtHz | configured |
| noise_100k | ff_low_hot | 5.24 | pA/rtHz | configured |
| noise_100k | tt_rhigh_cold | 4.81 | pA/rtHz | configured |
| noise_100k | tt_rhigh_hot | 5.85 | pA/rtHz | configured |
| noise_100k | tt_rlow_cold | 4.24 | pA/rtHz | configured |
| noise_100k | tt_rlow_hot | 5.24 | pA/rtHz | configured |
| noise_100k | ss_rlow_cold | 4.24 | pA/rtHz | configured |
| noise_100k | ff_rhigh_hot | 5.82 | pA/rtHz | configured |
| noise_ranking | ss_cold_rtyp | 1 |  | configured |
| noise_ranking | ff_low_hot | 1 |  | configured |
| noise_ranking | tt_rhigh_cold | 1 |  | configured |
| noise_ranking | tt_rhigh_hot | 1 |  | configured |
| noise_ranking | tt_rlow_cold | 1 |  | configured |
| noise_ranking | tt_rlow_hot | 1 |  | configured |
| noise_ranking | ss_rlow_cold | 1 |  | configured |
| noise_ranking | ff_rhigh_hot | 1 |  | configured |
| noise_1k_low | ss_cold_rtyp | 8.77 | pA/rtHz | configured |
| noise_1k_low | ff_low_hot | 9.66 | pA/rtHz | configured |
| noise_1k_low | tt_rhigh_cold | 9.01 | pA/rtHz | configured |
| noise_1k_low | tt_rhigh_hot | 10.1 | pA/rtHz | configured |
| noise_1k_low | tt_rlow_cold | 8.46 | pA/rtHz | configured |
| noise_1k_low | tt_rlow_hot | 9.68 | pA/rtHz | configured |
| noise_1k_low | ss_rlow_cold | 8.49 | pA/rtHz | configured |
| noise_1k_low | ff_rhigh_hot | 10.1 | pA/rtHz | configured |

- row noise_1k, met: 10.1198 pA/rtHz (at most 40) at tt_rhigh_hot; 8 values from 8.4631 to 10.12
- row noise_1k_stretch, met: 10.1198 pA/rtHz (at most 20) at tt_rhigh_hot; 8 values from 8.4631 to 10.12
- row noise_100k, met: 5.84623 pA/rtHz (at most 8) at tt_rhigh_hot; 8 values from 4.2413 to 5.8462
- row noise_ranking, met: 1 (at least 1) at ss_cold_rtyp; 8 values from 1 to 1
- row noise_1k_low, missed: 10.1198 pA/rtHz (at most 10) at tt_rhigh_hot; 8 values from 8.4631 to 10.12, 2 outside

## gm

| row | where | value | unit | netlist |
|---|---|---|---|---|
| gm_tracking | ss_cold_rtyp vdd=1.62 | 4.92 | % | configured |
| gm_tracking | ss_cold_rtyp vdd=1.8 | 5 | % | configured |
| gm_tracking | ss_cold_rtyp vdd=1.98 | 5.06 | % | configured |
| gm_tracking | ff_low_hot vdd=1.62 | 4.63 | % | configured |
| gm_tracking | ff_low_hot vdd=1.8 | 4.69 | % | configured |
| gm_tracking | ff_low_hot vdd=1.98 | 4.73 | % | configured |
| gm_tracking | tt_rhigh_cold vdd=1.62 | 5.15 | % | configured |
| gm_tracking | tt_rhigh_cold vdd=1.8 | 5.22 | % | configured |
| gm_tracking | tt_rhigh_cold vdd=1.98 | 5.27 | % | configured |
| gm_tracking | tt_rhigh_hot vdd=1.62 | 5.15 | % | configured |
| gm_tracking | tt_rhigh_hot vdd=1.8 | 5.22 | % | configured |
| gm_tracking | tt_rhigh_hot vdd=1.98 | 5.27 | % | configured |
| gm_tracking | tt_rlow_cold vdd=1.62 | 4.6 | % | configured |
| gm_tracking | tt_rlow_cold vdd=1.8 | 4.66 | % | configured |
| gm_tracking | tt_rlow_cold vdd=1.98 | 4.71 | % | configured |
| gm_tracking | tt_rlow_hot vdd=1.62 | 4.6 | % | configured |
| gm_tracking | tt_rlow_hot vdd=1.8 | 4.66 | % | configured |
| gm_tracking | tt_rlow_hot vdd=1.98 | 4.71 | % | configured |
| gm_tracking | ss_rlow_cold vdd=1.62 | 4.59 | % | configured |
| gm_tracking | ss_rlow_cold vdd=1.8 | 4.66 | % | configured |
| gm_tracking | ss_rlow_cold vdd=1.98 | 4.72 | % | configured |
| gm_tracking | ff_rhigh_hot vdd=1.62 | 5.18 | % | configured |
| gm_tracking | ff_rhigh_hot vdd=1.8 | 5.25 | % | configured |
| gm_tracking | ff_rhigh_hot vdd=1.98 | 5.3 | % | configured |

- row gm_tracking, met: 5.30049 % (at most 15) at ff_rhigh_hot vdd=1.98; 24 values from 4.5881 to 5.3005

## loop

| row | where | value | unit | netlist |
|---|---|---|---|---|
| phase_margin | ss_cold_rtyp | 90.5 | deg | configured |
| phase_margin | ff_low_hot | 89.7 | deg | configured |
| phase_margin | tt_rhigh_cold | 91.7 | deg | configured |
| phase_margin | tt_rhigh_hot | 91.9 | deg | configured |
| phase_margin | tt_rlow_cold | 89.4 | deg | configured |
| phase_margin | tt_rlow_hot | 89.3 | deg | configured |
| phase_margin | ss_rlow_cold | 89.1 | deg | configured |
| phase_margin | ff_rhigh_hot | 92.1 | deg | configured |
| loop_ugf | ss_cold_rtyp | 0.596 | MHz | configured |
| loop_ugf | ff_low_hot | 0.789 | MHz | configured |
| loop_ugf | tt_rhigh_cold | 0.449 | MHz | configured |
| loop_ugf | tt_rhigh_hot | 0.469 | MHz | configured |
| loop_ugf | tt_rlow_cold | 0.816 | MHz | configured |
| loop_ugf | tt_rlow_hot | 0.837 | MHz | configured |
| loop_ugf | ss_rlow_cold | 0.824 | MHz | configured |
| loop_ugf | ff_rhigh_hot | 0.467 | MHz | configured |
| loop_gain_margin | ss_cold_rtyp | 34.6 | dB | configured |
| loop_gain_margin | ff_low_hot | 30.4 | dB | configured |
| loop_gain_margin | tt_rhigh_cold | 34.3 | dB | configured |
| loop_gain_margin | tt_rhigh_hot | 31.5 | dB | configured |
| loop_gain_margin | tt_rlow_cold | 33.7 | dB | configured |
| loop_gain_margin | tt_rlow_hot | 30.8 | dB | configured |
| loop_gain_margin | ss_rlow_cold | 34.2 | dB | configured |
| loop_gain_margin | ff_rhigh_hot | 31 | dB | configured |
| loop_dc_gain | ss_cold_rtyp | 75.4 | dB | configured |
| loop_dc_gain | ff_low_hot | 68.1 | dB | configured |
| loop_dc_gain | tt_rhigh_cold | 74.1 | dB | configured |
| loop_dc_gain | tt_rhigh_hot | 74.3 | dB | configured |
| loop_dc_gain | tt_rlow_cold | 76.2 | dB | configured |
| loop_dc_gain | tt_rlow_hot | 74.4 | dB | configured |
| loop_dc_gain | ss_rlow_cold | 76.5 | dB | configured |
| loop_dc_gain | ff_rhigh_hot | 72.7 | dB | configured |
| loop_atten | ss_cold_rtyp | 18.6 | dB | configured |
| loop_atten | ff_low_hot | 18.8 | dB | configured |
| loop_atten | tt_rhigh_cold | 17.9 | dB | configured |
| loop_atten | tt_rhigh_hot | 17.6 | dB | configured |
| loop_atten | tt_rlow_cold | 19.3 | dB | configured |
| loop_atten | tt_rlow_hot | 19 | dB | configured |
| loop_atten | ss_rlow_cold | 19.5 | dB | configured |
| loop_atten | ff_rhigh_hot | 17.5 | dB | configured |

- row phase_margin, met: 89.07504 deg (at least 55) at ss_rlow_cold; 8 values from 89.075 to 92.103
- row loop_ugf, met: 0.4492875 MHz (at least 0.3, at most 3) at tt_rhigh_cold; 8 values from 0.44929 to 0.837
- row loop_gain_margin, met: 30.4468 dB (at least 10) at ff_low_hot; 8 values from 30.447 to 34.643
- row loop_dc_gain, met: 68.08163 dB (at least 60) at ff_low_hot; 8 values from 68.082 to 76.499
- row loop_atten, met: 17.49784 dB (at least 10) at ff_rhigh_hot; 8 values from 17.498 to 19.481

## startup

| row | where | value | unit | netlist |
|---|---|---|---|---|
| settling | ss_cold_rtyp | 31.3 | us | configured |
| settling | ff_low_hot | 11.8 | us | configured |
| settling | tt_rhigh_cold | 31.9 | us | configured |
| settling | tt_rhigh_hot | 18.7 | us | configured |
| settling | tt_rlow_cold | 23.9 | us | configured |
| settling | tt_rlow_hot | 12.9 | us | configured |
| settling | ss_rlow_cold | 27.3 | us | configured |
| settling | ff_rhigh_hot | 13.2 | us | configured |
| supply_current | ss_cold_rtyp | 61.8 | uA | configured |
| supply_current | ff_low_hot | 96.8 | uA | configured |
| supply_current | tt_rhigh_cold | 54.9 | uA | configured |
| supply_current | tt_rhigh_hot | 74.6 | uA | configured |
| supply_current | tt_rlow_cold | 71.1 | uA | configured |
| supply_current | tt_rlow_hot | 97.6 | uA | configured |
| supply_current | ss_rlow_cold | 71.6 | uA | configured |
| supply_current | ff_rhigh_hot | 74.7 | uA | configured |
| injector_off | ss_cold_rtyp | 1.57e-05 | nA | configured |
| injector_off | ff_low_hot | 0.00128 | nA | configured |
| injector_off | tt_rhigh_cold | 1.63e-05 | nA | configured |
| injector_off | tt_rhigh_hot | 0.00128 | nA | configured |
| injector_off | tt_rlow_cold | 1.56e-05 | nA | configured |
| injector_off | tt_rlow_hot | 0.00128 | nA | configured |
| injector_off | ss_rlow_cold | 1.54e-05 | nA | configured |
| injector_off | ff_rhigh_hot | 0.0013 | nA | configured |
| function_typical | ss_cold_rtyp | 16.2 | % | configured |
| function_typical | ff_low_hot | 12.5 | % | configured |
| function_typical | tt_rhigh_cold | 16.6 | % | configured |
| function_typical | tt_rhigh_hot | 12.9 | % | configured |
| function_typical | tt_rlow_cold | 17.1 | % | configured |
| function_typical | tt_rlow_hot | 13.5 | % | configured |
| function_typical | ss_rlow_cold | 16.4 | % | configured |
| function_typical | ff_rhigh_hot | 12.3 | % | configured |
| function_corners | ss_cold_rtyp | 0.0425 | % | configured |
| function_corners | ff_low_hot | 0.0112 | % | configured |
| function_corners | tt_rhigh_cold | 0.0263 | % | configured |
| function_corners | tt_rhigh_hot | 0.0158 | % | configured |
| function_corners | tt_rlow_cold | 0.0314 | % | configured |
| function_corners | tt_rlow_hot | 0.0227 | % | configured |
| function_corners | ss_rlow_cold | 0.0424 | % | configured |
| function_corners | ff_rhigh_hot | 0.0542 | % | configured |
| supply_current_corners | ss_cold_rtyp | 61.8 | uA | configured |
| supply_current_corners | ff_low_hot | 96.8 | uA | configured |
| supply_current_corners | tt_rhigh_cold | 54.9 | uA | configured |
| supply_current_corners | tt_rhigh_hot | 74.6 | uA | configured |
| supply_current_corners | tt_rlow_cold | 71.1 | uA | configured |
| supply_current_corners | tt_rlow_hot | 97.6 | uA | configured |
| supply_current_corners | ss_rlow_cold | 71.6 | uA | configured |
| supply_current_corners | ff_rhigh_hot | 74.7 | uA | configured |

- row settling, met: 31.90356 us (at most 50) at tt_rhigh_cold; 8 values from 11.77 to 31.904
- row supply_current, met: 97.6111 uA (at most 100) at tt_rlow_hot; 8 values from 54.93 to 97.611
- row injector_off, met: 0.001298487 nA (at most 20) at ff_rhigh_hot; 8 values from 1.5372e-05 to 0.0012985
- row function_typical, missed: 17.0656 % (at most 5) at tt_rlow_cold; 8 values from 12.255 to 17.066, 8 outside
- row function_corners, met: 0.05418878 % (at most 2) at ff_rhigh_hot; 8 values from 0.011214 to 0.054189
- row supply_current_corners, met: 97.6111 uA (at most 100) at tt_rlow_hot; 8 values from 54.93 to 97.611

## pd

| row | where | value | unit | netlist |
|---|---|---|---|---|
| pd_supply | ss_cold_rtyp | 0.0132 | uA | configured |
| pd_supply | ff_low_hot | 0.0282 | uA | configured |
| pd_supply | tt_rhigh_cold | 0.0132 | uA | configured |
| pd_supply | tt_rhigh_hot | 0.0207 | uA | configured |
| pd_supply | tt_rlow_cold | 0.0131 | uA | configured |
| pd_supply | tt_rlow_hot | 0.0206 | uA | configured |
| pd_supply | ss_rlow_cold | 0.0131 | uA | configured |
| pd_supply | ff_rhigh_hot | 0.0293 | uA | configured |
| pd_outputs | ss_cold_rtyp | 0.0398 | nA | configured |
| pd_outputs | ff_low_hot | 0.0752 | nA | configured |
| pd_outputs | tt_rhigh_cold | 0.0487 | nA | configured |
| pd_outputs | tt_rhigh_hot | 0.0702 | nA | configured |
| pd_outputs | tt_rlow_cold | 0.0487 | nA | configured |
| pd_outputs | tt_rlow_hot | 0.0701 | nA | configured |
| pd_outputs | ss_rlow_cold | 0.0398 | nA | configured |
| pd_outputs | ff_rhigh_hot | 0.0633 | nA | configured |
| wake | ss_cold_rtyp | 12 | us | configured |
| wake | ff_low_hot | 7.59 | us | configured |
| wake | tt_rhigh_cold | 12.1 | us | configured |
| wake | tt_rhigh_hot | 15.7 | us | configured |
| wake | tt_rlow_cold | 7.92 | us | configured |
| wake | tt_rlow_hot | 9.37 | us | configured |
| wake | ss_rlow_cold | 9.39 | us | configured |
| wake | ff_rhigh_hot | 9.94 | us | configured |

- row pd_supply, met: 0.0293131 uA (at most 1) at ff_rhigh_hot; 8 values from 0.013136 to 0.029313
- row pd_outputs, met: 0.0752426 nA (at most 10) at ff_low_hot; 8 values from 0.039781 to 0.075243
- row wake, met: 15.6755 us (at most 20) at tt_rhigh_hot; 8 values from 7.5924 to 15.676

## pd_pins

| row | where | value | unit | netlist |
|---|---|---|---|---|
| pd_pins | ss_cold_rtyp | 3.3e-06 | uA | configured |
| pd_pins | ff_low_hot | 0.0114 | uA | configured |
| pd_pins | tt_rhigh_cold | 3.5e-06 | uA | configured |
| pd_pins | tt_rhigh_hot | 0.00294 | uA | configured |
| pd_pins | tt_rlow_cold | 3.5e-06 | uA | configured |
| pd_pins | tt_rlow_hot | 0.00294 | uA | configured |
| pd_pins | ss_rlow_cold | 3.31e-06 | uA | configured |
| pd_pins | ff_rhigh_hot | 0.0118 | uA | configured |
| pd_open_supply | ss_cold_rtyp | 0.000122 | uA | configured |
| pd_open_supply | ff_low_hot | 0.0155 | uA | configured |
| pd_open_supply | tt_rhigh_cold | 0.000687 | uA | configured |
| pd_open_supply | tt_rhigh_hot | 0.00715 | uA | configured |
| pd_open_supply | tt_rlow_cold | 0.000688 | uA | configured |
| pd_open_supply | tt_rlow_hot | 0.00716 | uA | configured |
| pd_open_supply | ss_rlow_cold | 0.000123 | uA | configured |
| pd_open_supply | ff_rhigh_hot | 0.0177 | uA | configured |
| pd_open_outputs | ss_cold_rtyp | 0.0134 | nA | configured |
| pd_open_outputs | ff_low_hot | 0.483 | nA | configured |
| pd_open_outputs | tt_rhigh_cold | 0.147 | nA | configured |
| pd_open_outputs | tt_rhigh_hot | 0.454 | nA | configured |
| pd_open_outputs | tt_rlow_cold | 0.147 | nA | configured |
| pd_open_outputs | tt_rlow_hot | 0.459 | nA | configured |
| pd_open_outputs | ss_rlow_cold | 0.0134 | nA | configured |
| pd_open_outputs | ff_rhigh_hot | 0.466 | nA | configured |

- row pd_pins, met: 0.0117899 uA (at most 1) at ff_rhigh_hot; 8 values from 3.2989e-06 to 0.01179
- row pd_open_supply, met: 0.0177143 uA (at most 1) at ff_rhigh_hot; 8 values from 0.00012218 to 0.017714
- row pd_open_outputs, met: 0.482944 nA (at most 10) at ff_low_hot; 8 values from 0.013351 to 0.48294

## trim_live

| row | where | value | unit | netlist |
|---|---|---|---|---|
| trim_live | ss_cold_rtyp | 0.0869 | uA | configured |
| trim_live | ff_low_hot | 0.128 | uA | configured |
| trim_live | tt_rhigh_cold | 0.071 | uA | configured |
| trim_live | tt_rhigh_hot | 0.0824 | uA | configured |
| trim_live | tt_rlow_cold | 0.109 | uA | configured |
| trim_live | tt_rlow_hot | 0.129 | uA | configured |
| trim_live | ss_rlow_cold | 0.11 | uA | configured |
| trim_live | ff_rhigh_hot | 0.0819 | uA | configured |

- row trim_live, met: 0.1289208 uA (at most 0.2) at tt_rlow_hot; 8 values from 0.07098 to 0.12892

## mix

| row | where | value | unit | netlist |
|---|---|---|---|---|
| mix_ratio | ss_cold_rtyp | 0.0118 | % | configured |
| mix_ratio | ff_low_hot | 0.221 | % | configured |
| mix_ratio | tt_rhigh_cold | 0.00192 | % | configured |
| mix_ratio | tt_rhigh_hot | 0.0241 | % | configured |
| mix_ratio | tt_rlow_cold | 0.00164 | % | configured |
| mix_ratio | tt_rlow_hot | 0.026 | % | configured |
| mix_ratio | ss_rlow_cold | 0.0133 | % | configured |
| mix_ratio | ff_rhigh_hot | 0.251 | % | configured |

- row mix_ratio, met: 0.250534 % (at most 1) at ff_rhigh_hot; 8 values from 0.0016389 to 0.25053

## ptat

| row | where | value | unit | netlist |
|---|---|---|---|---|
| ptat_law | ss_cold_rtyp vdd=1.62 | 3.46 | % | configured |
| ptat_law | ss_cold_rtyp vdd=1.8 | 3.48 | % | configured |
| ptat_law | ss_cold_rtyp vdd=1.98 | 3.5 | % | configured |
| ptat_law | ff_low_hot vdd=1.62 | 3.51 | % | configured |
| ptat_law | ff_low_hot vdd=1.8 | 3.53 | % | configured |
| ptat_law | ff_low_hot vdd=1.98 | 3.54 | % | configured |
| ptat_law | tt_rhigh_cold vdd=1.62 | 3.4 | % | configured |
| ptat_law | tt_rhigh_cold vdd=1.8 | 3.42 | % | configured |
| ptat_law | tt_rhigh_cold vdd=1.98 | 3.45 | % | configured |
| ptat_law | tt_rhigh_hot vdd=1.62 | 3.4 | % | configured |
| ptat_law | tt_rhigh_hot vdd=1.8 | 3.42 | % | configured |
| ptat_law | tt_rhigh_hot vdd=1.98 | 3.45 | % | configured |
| ptat_law | tt_rlow_cold vdd=1.62 | 3.52 | % | configured |
| ptat_law | tt_rlow_cold vdd=1.8 | 3.53 | % | configured |
| ptat_law | tt_rlow_cold vdd=1.98 | 3.55 | % | configured |
| ptat_law | tt_rlow_hot vdd=1.62 | 3.52 | % | configured |
| ptat_law | tt_rlow_hot vdd=1.8 | 3.53 | % | configured |
| ptat_law | tt_rlow_hot vdd=1.98 | 3.55 | % | configured |
| ptat_law | ss_rlow_cold vdd=1.62 | 3.52 | % | configured |
| ptat_law | ss_rlow_cold vdd=1.8 | 3.54 | % | configured |
| ptat_law | ss_rlow_cold vdd=1.98 | 3.56 | % | configured |
| ptat_law | ff_rhigh_hot vdd=1.62 | 3.4 | % | configured |
| ptat_law | ff_rhigh_hot vdd=1.8 | 3.42 | % | configured |
| ptat_law | ff_rhigh_hot vdd=1.98 | 3.44 | % | configured |
| ptat_current | ss_cold_rtyp vdd=1.8 | 10 | uA | configured |
| ptat_current | ff_low_hot vdd=1.8 | 11.5 | uA | configured |
| ptat_current | tt_rhigh_cold vdd=1.8 | 8.72 | uA | configured |
| ptat_current | tt_rhigh_hot vdd=1.8 | 8.72 | uA | configured |
| ptat_current | tt_rlow_cold vdd=1.8 | 11.6 | uA | configured |
| ptat_current | tt_rlow_hot vdd=1.8 | 11.6 | uA | configured |
| ptat_current | ss_rlow_cold vdd=1.8 | 11.7 | uA | configured |
| ptat_current | ff_rhigh_hot vdd=1.8 | 8.65 | uA | configured |

- row ptat_law, met: 3.56272 % (at most 5) at ss_rlow_cold vdd=1.98; 24 values from 3.3983 to 3.5627
- row ptat_current, met: 11.7044 uA (at least 7, at most 13) at ss_rlow_cold vdd=1.8; 8 values from 8.6545 to 11.704

## ptat_start

| row | where | value | unit | netlist |
|---|---|---|---|---|
| ptat_injector_off | ss_cold_rtyp | 0.000129 | nA | configured |
| ptat_injector_off | ff_low_hot | 0.00588 | nA | configured |
| ptat_injector_off | tt_rhigh_cold | 0.000662 | nA | configured |
| ptat_injector_off | tt_rhigh_hot | 0.00362 | nA | configured |
| ptat_injector_off | tt_rlow_cold | 0.000575 | nA | configured |
| ptat_injector_off | tt_rlow_hot | 0.00375 | nA | configured |
| ptat_injector_off | ss_rlow_cold | 0.000282 | nA | configured |
| ptat_injector_off | ff_rhigh_hot | 0.00718 | nA | configured |

- row ptat_injector_off, met: 0.00717837 nA (at most 20) at ff_rhigh_hot; 8 values from 0.00012854 to 0.0071784

Netlists as simulated: block_core: control (schematic), core (schematic), startup (schematic); block_ota: ota (schematic); block_vtoi: control (schematic), vtoi (schematic); block_bank: core (schematic), mirror_bank (schematic), startup (schematic); block_control: control (extracted); block_ptat: control (schematic), ptat (schematic); trim: control (extracted), core (extracted), mirror_bank (extracted), ota (extracted), ptat (extracted), startup (extracted), vtoi (extracted); noise: control (extracted), core (extracted), mirror_bank (extracted), ota (extracted), ptat (extracted), startup (extracted), vtoi (extracted); gm: control (extracted), core (extracted), mirror_bank (extracted), ota (extracted), ptat (extracted), startup (extracted), vtoi (extracted); loop: control (extracted), core (extracted), mirror_bank (extracted), ota (extracted), ptat (extracted), startup (extracted), vtoi (extracted); startup: control (extracted), core (extracted), mirror_bank (extracted), ota (extracted), ptat (extracted), startup (extracted), vtoi (extracted); pd: control (extracted), core (extracted), mirror_bank (extracted), ota (extracted), ptat (extracted), startup (extracted), vtoi (extracted); pd_pins: control (extracted), core (extracted), mirror_bank (extracted), ota (extracted), ptat (extracted), startup (extracted), vtoi (extracted); trim_live: control (extracted), core (extracted), mirror_bank (extracted), ota (extracted), ptat (extracted), startup (extracted), vtoi (extracted); mix: control (extracted), core (extracted), mirror_bank (extracted), ota (extracted), ptat (extracted), startup (extracted), vtoi (extracted); ptat: control (extracted), core (extracted), mirror_bank (extracted), ota (extracted), ptat (extracted), startup (extracted), vtoi (extracted); ptat_start: control (extracted), ptat (extracted).

Generated by `make crossings` (`signoff sim benches/crossings.toml BENCH --corner ss_cold_rtyp,ff_low_hot,tt_rhigh_cold,tt_rhigh_hot,tt_rlow_cold,tt_rlow_hot,ss_rlow_cold,ff_rhigh_hot` for each bench, then `tclsh benches/record.tcl`) on 2026-12-25. Do not edit by hand.

