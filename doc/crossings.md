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
| ss_cold_rtyp | 1 | 103 | 12.8 | 11 | 7.63e-14 | 102 | 21.6 |
| ff_low_hot | 1 | 155 | 20.8 | 5.87 | 4.45e-06 | 159 | 13.6 |
| tt_rhigh_cold | 1 | 99 | 10.7 | 8.45 | 1.33e-13 | 104 | 13.3 |
| tt_rhigh_hot | 1 | 141 | 14.4 | 4.53 | 3.22e-06 | 139 | 11.9 |
| tt_rlow_cold | 1 | 108 | 15.6 | 12.3 | 1.24e-13 | 112 | 19.3 |
| tt_rlow_hot | 1 | 155 | 21.2 | 6.01 | 2.97e-06 | 150 | 17.5 |
| ss_rlow_cold | 1 | 108 | 15.8 | 13.7 | 7.44e-14 | 106 | 26.6 |
| ff_rhigh_hot | 1 | 141 | 14.2 | 0.85 | 1.17e-05 | 151 | 3.65 |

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
| ss_cold_rtyp | 0.0363 | 0.0485 | 145 | 249 |
| ff_low_hot | 0.0361 | 0.0391 | 258 | 7.18 |
| tt_rhigh_cold | 0.0294 | 0.0342 | 197 | 190 |
| tt_rhigh_hot | 0.0269 | 0.0368 | 170 | 110 |
| tt_rlow_cold | 0.0282 | 0.0314 | 220 | 167 |
| tt_rlow_hot | 0.0273 | 0.0335 | 204 | 74.9 |
| ss_rlow_cold | 0.0338 | 0.0432 | 159 | 235 |
| ff_rhigh_hot | 0.00207 | 0.00352 | 237 | 400 |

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
| tt_rhigh_hot | 10.1 | 4.32 | 9.61 | 3.97e-06 | 86.4 | 8.03 |
| tt_rlow_cold | 9.33 | 3.96 | 10.4 | 1.88e-13 | 71.7 | 7.41 |
| tt_rlow_hot | 13.5 | 5.71 | 9.69 | 3.84e-06 | 106 | 7.08 |
| ss_rlow_cold | 9.4 | 3.95 | 10.9 | 1.18e-13 | 69.9 | 7.33 |
| ff_rhigh_hot | 10.1 | 4.59 | 7.77 | 8.77e-06 | 89.9 | 7.82 |

## trim

| row | where | value | unit | netlist |
|---|---|---|---|---|
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.62 | 0.29 | % | schematic |
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.8 | 0.395 | % | schematic |
| trim_accuracy | ss_cold_rtyp temp=27 vdd=1.98 | 0.476 | % | schematic |
| trim_accuracy | ff_low_hot temp=27 vdd=1.62 | 1.01 | % | schematic |
| trim_accuracy | ff_low_hot temp=27 vdd=1.8 | 0.932 | % | schematic |
| trim_accuracy | ff_low_hot temp=27 vdd=1.98 | 0.878 | % | schematic |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.62 | 0.603 | % | schematic |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.8 | 0.498 | % | schematic |
| trim_accuracy | tt_rhigh_cold temp=27 vdd=1.98 | 0.421 | % | schematic |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.62 | 0.603 | % | schematic |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.8 | 0.498 | % | schematic |
| trim_accuracy | tt_rhigh_hot temp=27 vdd=1.98 | 0.421 | % | schematic |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.62 | 0.174 | % | schematic |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.8 | 0.0833 | % | schematic |
| trim_accuracy | tt_rlow_cold temp=27 vdd=1.98 | 0.0157 | % | schematic |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.62 | 0.174 | % | schematic |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.8 | 0.0833 | % | schematic |
| trim_accuracy | tt_rlow_hot temp=27 vdd=1.98 | 0.0157 | % | schematic |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.62 | 0.68 | % | schematic |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.8 | 0.783 | % | schematic |
| trim_accuracy | ss_rlow_cold temp=27 vdd=1.98 | 0.861 | % | schematic |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.62 | 1.27 | % | schematic |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.8 | 1.18 | % | schematic |
| trim_accuracy | ff_rhigh_hot temp=27 vdd=1.98 | 1.13 | % | schematic |

- row trim_accuracy, met on the schematic: 1.26891 % (at most 5) at ff_rhigh_hot temp=27 vdd=1.62; 24 values from 0.015705 to 1.2689

## noise

| row | where | value | unit | netlist |
|---|---|---|---|---|
| noise_1k | ss_cold_rtyp | 8.77 | pA/rtHz | schematic |
| noise_1k | ff_low_hot | 9.65 | pA/rtHz | schematic |
| noise_1k | tt_rhigh_cold | 9 | pA/rtHz | schematic |
| noise_1k | tt_rhigh_hot | 10.1 | pA/rtHz | schematic |
| noise_1k | tt_rlow_cold | 8.46 | pA/rtHz | schematic |
| noise_1k | tt_rlow_hot | 9.68 | pA/rtHz | schematic |
| noise_1k | ss_rlow_cold | 8.49 | pA/rtHz | schematic |
| noise_1k | ff_rhigh_hot | 10.1 | pA/rtHz | schematic |
| noise_1k_stretch | ss_cold_rtyp | 8.77 | pA/rtHz | schematic |
| noise_1k_stretch | ff_low_hot | 9.65 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rhigh_cold | 9 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rhigh_hot | 10.1 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rlow_cold | 8.46 | pA/rtHz | schematic |
| noise_1k_stretch | tt_rlow_hot | 9.68 | pA/rtHz | schematic |
| noise_1k_stretch | ss_rlow_cold | 8.49 | pA/rtHz | schematic |
| noise_1k_stretch | ff_rhigh_hot | 10.1 | pA/rtHz | schematic |
| noise_100k | ss_cold_rtyp | 4.54 | pA/rtHz | schematic |
| noise_100k | ff_low_hot | 5.23 | pA/rtHz | schematic |
| noise_100k | tt_rhigh_cold | 4.8 | pA/rtHz | schematic |
| noise_100k | tt_rhigh_hot | 5.85 | pA/rtHz | schematic |
| noise_100k | tt_rlow_cold | 4.23 | pA/rtHz | schematic |
| noise_100k | tt_rlow_hot | 5.24 | pA/rtHz | schematic |
| noise_100k | ss_rlow_cold | 4.23 | pA/rtHz | schematic |
| noise_100k | ff_rhigh_hot | 5.82 | pA/rtHz | schematic |
| noise_ranking | ss_cold_rtyp | 1 |  | schematic |
| noise_ranking | ff_low_hot | 1 |  | schematic |
| noise_ranking | tt_rhigh_cold | 1 |  | schematic |
| noise_ranking | tt_rhigh_hot | 1 |  | schematic |
| noise_ranking | tt_rlow_cold | 1 |  | schematic |
| noise_ranking | tt_rlow_hot | 1 |  | schematic |
| noise_ranking | ss_rlow_cold | 1 |  | schematic |
| noise_ranking | ff_rhigh_hot | 1 |  | schematic |
| noise_1k_low | ss_cold_rtyp | 8.77 | pA/rtHz | schematic |
| noise_1k_low | ff_low_hot | 9.65 | pA/rtHz | schematic |
| noise_1k_low | tt_rhigh_cold | 9 | pA/rtHz | schematic |
| noise_1k_low | tt_rhigh_hot | 10.1 | pA/rtHz | schematic |
| noise_1k_low | tt_rlow_cold | 8.46 | pA/rtHz | schematic |
| noise_1k_low | tt_rlow_hot | 9.68 | pA/rtHz | schematic |
| noise_1k_low | ss_rlow_cold | 8.49 | pA/rtHz | schematic |
| noise_1k_low | ff_rhigh_hot | 10.1 | pA/rtHz | schematic |

- row noise_1k, met on the schematic: 10.1091 pA/rtHz (at most 40) at tt_rhigh_hot; 8 values from 8.4631 to 10.109
- row noise_1k_stretch, met on the schematic: 10.1091 pA/rtHz (at most 20) at tt_rhigh_hot; 8 values from 8.4631 to 10.109
- row noise_100k, met on the schematic: 5.85088 pA/rtHz (at most 8) at tt_rhigh_hot; 8 values from 4.232 to 5.8509
- row noise_ranking, met on the schematic: 1 (at least 1) at ss_cold_rtyp; 8 values from 1 to 1
- row noise_1k_low, missed on the schematic: 10.1091 pA/rtHz (at most 10) at tt_rhigh_hot; 8 values from 8.4631 to 10.109, 2 outside

## gm

| row | where | value | unit | netlist |
|---|---|---|---|---|
| gm_tracking | ss_cold_rtyp vdd=1.62 | 4.98 | % | schematic |
| gm_tracking | ss_cold_rtyp vdd=1.8 | 5.06 | % | schematic |
| gm_tracking | ss_cold_rtyp vdd=1.98 | 5.12 | % | schematic |
| gm_tracking | ff_low_hot vdd=1.62 | 4.69 | % | schematic |
| gm_tracking | ff_low_hot vdd=1.8 | 4.75 | % | schematic |
| gm_tracking | ff_low_hot vdd=1.98 | 4.8 | % | schematic |
| gm_tracking | tt_rhigh_cold vdd=1.62 | 5.2 | % | schematic |
| gm_tracking | tt_rhigh_cold vdd=1.8 | 5.27 | % | schematic |
| gm_tracking | tt_rhigh_cold vdd=1.98 | 5.33 | % | schematic |
| gm_tracking | tt_rhigh_hot vdd=1.62 | 5.2 | % | schematic |
| gm_tracking | tt_rhigh_hot vdd=1.8 | 5.27 | % | schematic |
| gm_tracking | tt_rhigh_hot vdd=1.98 | 5.33 | % | schematic |
| gm_tracking | tt_rlow_cold vdd=1.62 | 4.67 | % | schematic |
| gm_tracking | tt_rlow_cold vdd=1.8 | 4.73 | % | schematic |
| gm_tracking | tt_rlow_cold vdd=1.98 | 4.78 | % | schematic |
| gm_tracking | tt_rlow_hot vdd=1.62 | 4.67 | % | schematic |
| gm_tracking | tt_rlow_hot vdd=1.8 | 4.73 | % | schematic |
| gm_tracking | tt_rlow_hot vdd=1.98 | 4.78 | % | schematic |
| gm_tracking | ss_rlow_cold vdd=1.62 | 4.66 | % | schematic |
| gm_tracking | ss_rlow_cold vdd=1.8 | 4.73 | % | schematic |
| gm_tracking | ss_rlow_cold vdd=1.98 | 4.78 | % | schematic |
| gm_tracking | ff_rhigh_hot vdd=1.62 | 5.23 | % | schematic |
| gm_tracking | ff_rhigh_hot vdd=1.8 | 5.3 | % | schematic |
| gm_tracking | ff_rhigh_hot vdd=1.98 | 5.35 | % | schematic |

- row gm_tracking, met on the schematic: 5.35012 % (at most 15) at ff_rhigh_hot vdd=1.98; 24 values from 4.6552 to 5.3501

## loop

| row | where | value | unit | netlist |
|---|---|---|---|---|
| phase_margin | ss_cold_rtyp | 92.2 | deg | schematic |
| phase_margin | ff_low_hot | 91.6 | deg | schematic |
| phase_margin | tt_rhigh_cold | 93.2 | deg | schematic |
| phase_margin | tt_rhigh_hot | 93.4 | deg | schematic |
| phase_margin | tt_rlow_cold | 91.4 | deg | schematic |
| phase_margin | tt_rlow_hot | 91.4 | deg | schematic |
| phase_margin | ss_rlow_cold | 91.2 | deg | schematic |
| phase_margin | ff_rhigh_hot | 93.6 | deg | schematic |
| loop_ugf | ss_cold_rtyp | 0.63 | MHz | schematic |
| loop_ugf | ff_low_hot | 0.837 | MHz | schematic |
| loop_ugf | tt_rhigh_cold | 0.471 | MHz | schematic |
| loop_ugf | tt_rhigh_hot | 0.488 | MHz | schematic |
| loop_ugf | tt_rlow_cold | 0.871 | MHz | schematic |
| loop_ugf | tt_rlow_hot | 0.886 | MHz | schematic |
| loop_ugf | ss_rlow_cold | 0.88 | MHz | schematic |
| loop_ugf | ff_rhigh_hot | 0.486 | MHz | schematic |
| loop_gain_margin | ss_cold_rtyp | 33.5 | dB | schematic |
| loop_gain_margin | ff_low_hot | 29.3 | dB | schematic |
| loop_gain_margin | tt_rhigh_cold | 33.3 | dB | schematic |
| loop_gain_margin | tt_rhigh_hot | 30.2 | dB | schematic |
| loop_gain_margin | tt_rlow_cold | 32.6 | dB | schematic |
| loop_gain_margin | tt_rlow_hot | 29.6 | dB | schematic |
| loop_gain_margin | ss_rlow_cold | 33 | dB | schematic |
| loop_gain_margin | ff_rhigh_hot | 29.7 | dB | schematic |
| loop_dc_gain | ss_cold_rtyp | 75.4 | dB | schematic |
| loop_dc_gain | ff_low_hot | 68.6 | dB | schematic |
| loop_dc_gain | tt_rhigh_cold | 74.2 | dB | schematic |
| loop_dc_gain | tt_rhigh_hot | 74.4 | dB | schematic |
| loop_dc_gain | tt_rlow_cold | 76.2 | dB | schematic |
| loop_dc_gain | tt_rlow_hot | 74.6 | dB | schematic |
| loop_dc_gain | ss_rlow_cold | 76.5 | dB | schematic |
| loop_dc_gain | ff_rhigh_hot | 73 | dB | schematic |
| loop_atten | ss_cold_rtyp | 17.3 | dB | schematic |
| loop_atten | ff_low_hot | 17.3 | dB | schematic |
| loop_atten | tt_rhigh_cold | 16.9 | dB | schematic |
| loop_atten | tt_rhigh_hot | 16.5 | dB | schematic |
| loop_atten | tt_rlow_cold | 17.6 | dB | schematic |
| loop_atten | tt_rlow_hot | 17.3 | dB | schematic |
| loop_atten | ss_rlow_cold | 17.8 | dB | schematic |
| loop_atten | ff_rhigh_hot | 16.4 | dB | schematic |

- row phase_margin, met on the schematic: 91.15675 deg (at least 55) at ss_rlow_cold; 8 values from 91.157 to 93.596
- row loop_ugf, met on the schematic: 0.470867 MHz (at least 0.3, at most 3) at tt_rhigh_cold; 8 values from 0.47087 to 0.88644
- row loop_gain_margin, met on the schematic: 29.26037 dB (at least 10) at ff_low_hot; 8 values from 29.26 to 33.512
- row loop_dc_gain, met on the schematic: 68.57401 dB (at least 60) at ff_low_hot; 8 values from 68.574 to 76.541
- row loop_atten, met on the schematic: 16.40835 dB (at least 10) at ff_rhigh_hot; 8 values from 16.408 to 17.764

## startup

| row | where | value | unit | netlist |
|---|---|---|---|---|
| settling | ss_cold_rtyp | 32.1 | us | schematic |
| settling | ff_low_hot | 12.1 | us | schematic |
| settling | tt_rhigh_cold | 32.3 | us | schematic |
| settling | tt_rhigh_hot | 19 | us | schematic |
| settling | tt_rlow_cold | 25.1 | us | schematic |
| settling | tt_rlow_hot | 13.3 | us | schematic |
| settling | ss_rlow_cold | 28.7 | us | schematic |
| settling | ff_rhigh_hot | 13.3 | us | schematic |
| supply_current | ss_cold_rtyp | 61.9 | uA | schematic |
| supply_current | ff_low_hot | 96.6 | uA | schematic |
| supply_current | tt_rhigh_cold | 55 | uA | schematic |
| supply_current | tt_rhigh_hot | 74.2 | uA | schematic |
| supply_current | tt_rlow_cold | 71.5 | uA | schematic |
| supply_current | tt_rlow_hot | 97.5 | uA | schematic |
| supply_current | ss_rlow_cold | 72 | uA | schematic |
| supply_current | ff_rhigh_hot | 74.3 | uA | schematic |
| injector_off | ss_cold_rtyp | 7.63e-14 | nA | schematic |
| injector_off | ff_low_hot | 4.45e-06 | nA | schematic |
| injector_off | tt_rhigh_cold | 1.33e-13 | nA | schematic |
| injector_off | tt_rhigh_hot | 3.22e-06 | nA | schematic |
| injector_off | tt_rlow_cold | 1.24e-13 | nA | schematic |
| injector_off | tt_rlow_hot | 2.97e-06 | nA | schematic |
| injector_off | ss_rlow_cold | 7.44e-14 | nA | schematic |
| injector_off | ff_rhigh_hot | 1.17e-05 | nA | schematic |
| function_typical | ss_cold_rtyp | 16.1 | % | schematic |
| function_typical | ff_low_hot | 12.5 | % | schematic |
| function_typical | tt_rhigh_cold | 16.6 | % | schematic |
| function_typical | tt_rhigh_hot | 12.6 | % | schematic |
| function_typical | tt_rlow_cold | 16.9 | % | schematic |
| function_typical | tt_rlow_hot | 13.5 | % | schematic |
| function_typical | ss_rlow_cold | 16.2 | % | schematic |
| function_typical | ff_rhigh_hot | 12 | % | schematic |
| function_corners | ss_cold_rtyp | 0.0424 | % | schematic |
| function_corners | ff_low_hot | 0.0139 | % | schematic |
| function_corners | tt_rhigh_cold | 0.0274 | % | schematic |
| function_corners | tt_rhigh_hot | 0.016 | % | schematic |
| function_corners | tt_rlow_cold | 0.0313 | % | schematic |
| function_corners | tt_rlow_hot | 0.0229 | % | schematic |
| function_corners | ss_rlow_cold | 0.0418 | % | schematic |
| function_corners | ff_rhigh_hot | 0.0518 | % | schematic |
| supply_current_corners | ss_cold_rtyp | 61.9 | uA | schematic |
| supply_current_corners | ff_low_hot | 96.6 | uA | schematic |
| supply_current_corners | tt_rhigh_cold | 55 | uA | schematic |
| supply_current_corners | tt_rhigh_hot | 74.2 | uA | schematic |
| supply_current_corners | tt_rlow_cold | 71.5 | uA | schematic |
| supply_current_corners | tt_rlow_hot | 97.5 | uA | schematic |
| supply_current_corners | ss_rlow_cold | 72 | uA | schematic |
| supply_current_corners | ff_rhigh_hot | 74.3 | uA | schematic |

- row settling, met on the schematic: 32.26995 us (at most 50) at tt_rhigh_cold; 8 values from 12.13 to 32.27
- row supply_current, met on the schematic: 97.4727 uA (at most 100) at tt_rlow_hot; 8 values from 54.973 to 97.473
- row injector_off, met on the schematic: 1.17252e-05 nA (at most 20) at ff_rhigh_hot; 8 values from 7.439e-14 to 1.1725e-05
- row function_typical, missed on the schematic: 16.9168 % (at most 5) at tt_rlow_cold; 8 values from 12.033 to 16.917, 8 outside
- row function_corners, met on the schematic: 0.0518022 % (at most 2) at ff_rhigh_hot; 8 values from 0.013923 to 0.051802
- row supply_current_corners, met on the schematic: 97.4727 uA (at most 100) at tt_rlow_hot; 8 values from 54.973 to 97.473

## pd

| row | where | value | unit | netlist |
|---|---|---|---|---|
| pd_supply | ss_cold_rtyp | 0.0127 | uA | schematic |
| pd_supply | ff_low_hot | 0.0275 | uA | schematic |
| pd_supply | tt_rhigh_cold | 0.0127 | uA | schematic |
| pd_supply | tt_rhigh_hot | 0.02 | uA | schematic |
| pd_supply | tt_rlow_cold | 0.0127 | uA | schematic |
| pd_supply | tt_rlow_hot | 0.0198 | uA | schematic |
| pd_supply | ss_rlow_cold | 0.0127 | uA | schematic |
| pd_supply | ff_rhigh_hot | 0.0286 | uA | schematic |
| pd_outputs | ss_cold_rtyp | 0.04 | nA | schematic |
| pd_outputs | ff_low_hot | 0.076 | nA | schematic |
| pd_outputs | tt_rhigh_cold | 0.0491 | nA | schematic |
| pd_outputs | tt_rhigh_hot | 0.0706 | nA | schematic |
| pd_outputs | tt_rlow_cold | 0.0491 | nA | schematic |
| pd_outputs | tt_rlow_hot | 0.0705 | nA | schematic |
| pd_outputs | ss_rlow_cold | 0.04 | nA | schematic |
| pd_outputs | ff_rhigh_hot | 0.064 | nA | schematic |
| wake | ss_cold_rtyp | 12 | us | schematic |
| wake | ff_low_hot | 7.62 | us | schematic |
| wake | tt_rhigh_cold | 12.1 | us | schematic |
| wake | tt_rhigh_hot | 15.8 | us | schematic |
| wake | tt_rlow_cold | 7.83 | us | schematic |
| wake | tt_rlow_hot | 9.37 | us | schematic |
| wake | ss_rlow_cold | 9.41 | us | schematic |
| wake | ff_rhigh_hot | 10.1 | us | schematic |

- row pd_supply, met on the schematic: 0.028633 uA (at most 1) at ff_rhigh_hot; 8 values from 0.012671 to 0.028633
- row pd_outputs, met on the schematic: 0.0760052 nA (at most 10) at ff_low_hot; 8 values from 0.039978 to 0.076005
- row wake, met on the schematic: 15.75821 us (at most 20) at tt_rhigh_hot; 8 values from 7.6234 to 15.758

## pd_pins

| row | where | value | unit | netlist |
|---|---|---|---|---|
| pd_pins | ss_cold_rtyp | 2.44e-06 | uA | schematic |
| pd_pins | ff_low_hot | 0.0112 | uA | schematic |
| pd_pins | tt_rhigh_cold | 2.55e-06 | uA | schematic |
| pd_pins | tt_rhigh_hot | 0.00292 | uA | schematic |
| pd_pins | tt_rlow_cold | 2.55e-06 | uA | schematic |
| pd_pins | tt_rlow_hot | 0.00292 | uA | schematic |
| pd_pins | ss_rlow_cold | 2.44e-06 | uA | schematic |
| pd_pins | ff_rhigh_hot | 0.0117 | uA | schematic |
| pd_open_supply | ss_cold_rtyp | 8.28e-05 | uA | schematic |
| pd_open_supply | ff_low_hot | 0.0123 | uA | schematic |
| pd_open_supply | tt_rhigh_cold | 0.000435 | uA | schematic |
| pd_open_supply | tt_rhigh_hot | 0.00518 | uA | schematic |
| pd_open_supply | tt_rlow_cold | 0.000435 | uA | schematic |
| pd_open_supply | tt_rlow_hot | 0.00519 | uA | schematic |
| pd_open_supply | ss_rlow_cold | 8.28e-05 | uA | schematic |
| pd_open_supply | ff_rhigh_hot | 0.0129 | uA | schematic |
| pd_open_outputs | ss_cold_rtyp | 0.00646 | nA | schematic |
| pd_open_outputs | ff_low_hot | 0.482 | nA | schematic |
| pd_open_outputs | tt_rhigh_cold | 0.104 | nA | schematic |
| pd_open_outputs | tt_rhigh_hot | 0.455 | nA | schematic |
| pd_open_outputs | tt_rlow_cold | 0.104 | nA | schematic |
| pd_open_outputs | tt_rlow_hot | 0.46 | nA | schematic |
| pd_open_outputs | ss_rlow_cold | 0.00646 | nA | schematic |
| pd_open_outputs | ff_rhigh_hot | 0.466 | nA | schematic |

- row pd_pins, met on the schematic: 0.0116663 uA (at most 1) at ff_rhigh_hot; 8 values from 2.4385e-06 to 0.011666
- row pd_open_supply, met on the schematic: 0.0128647 uA (at most 1) at ff_rhigh_hot; 8 values from 8.2787e-05 to 0.012865
- row pd_open_outputs, met on the schematic: 0.48235 nA (at most 10) at ff_low_hot; 8 values from 0.0064632 to 0.48235

## trim_live

| row | where | value | unit | netlist |
|---|---|---|---|---|
| trim_live | ss_cold_rtyp | 0.0899 | uA | schematic |
| trim_live | ff_low_hot | 0.133 | uA | schematic |
| trim_live | tt_rhigh_cold | 0.0739 | uA | schematic |
| trim_live | tt_rhigh_hot | 0.0857 | uA | schematic |
| trim_live | tt_rlow_cold | 0.112 | uA | schematic |
| trim_live | tt_rlow_hot | 0.133 | uA | schematic |
| trim_live | ss_rlow_cold | 0.115 | uA | schematic |
| trim_live | ff_rhigh_hot | 0.0858 | uA | schematic |

- row trim_live, met on the schematic: 0.1334908 uA (at most 0.2) at tt_rlow_hot; 8 values from 0.07394 to 0.13349

## mix

| row | where | value | unit | netlist |
|---|---|---|---|---|
| mix_ratio | ss_cold_rtyp | 0.0118 | % | schematic |
| mix_ratio | ff_low_hot | 0.221 | % | schematic |
| mix_ratio | tt_rhigh_cold | 0.00194 | % | schematic |
| mix_ratio | tt_rhigh_hot | 0.0242 | % | schematic |
| mix_ratio | tt_rlow_cold | 0.00164 | % | schematic |
| mix_ratio | tt_rlow_hot | 0.0261 | % | schematic |
| mix_ratio | ss_rlow_cold | 0.0133 | % | schematic |
| mix_ratio | ff_rhigh_hot | 0.251 | % | schematic |

- row mix_ratio, met on the schematic: 0.251063 % (at most 1) at ff_rhigh_hot; 8 values from 0.001644 to 0.25106

## ptat

| row | where | value | unit | netlist |
|---|---|---|---|---|
| ptat_law | ss_cold_rtyp vdd=1.62 | 3.46 | % | schematic |
| ptat_law | ss_cold_rtyp vdd=1.8 | 3.48 | % | schematic |
| ptat_law | ss_cold_rtyp vdd=1.98 | 3.5 | % | schematic |
| ptat_law | ff_low_hot vdd=1.62 | 3.51 | % | schematic |
| ptat_law | ff_low_hot vdd=1.8 | 3.53 | % | schematic |
| ptat_law | ff_low_hot vdd=1.98 | 3.54 | % | schematic |
| ptat_law | tt_rhigh_cold vdd=1.62 | 3.4 | % | schematic |
| ptat_law | tt_rhigh_cold vdd=1.8 | 3.42 | % | schematic |
| ptat_law | tt_rhigh_cold vdd=1.98 | 3.44 | % | schematic |
| ptat_law | tt_rhigh_hot vdd=1.62 | 3.4 | % | schematic |
| ptat_law | tt_rhigh_hot vdd=1.8 | 3.42 | % | schematic |
| ptat_law | tt_rhigh_hot vdd=1.98 | 3.44 | % | schematic |
| ptat_law | tt_rlow_cold vdd=1.62 | 3.52 | % | schematic |
| ptat_law | tt_rlow_cold vdd=1.8 | 3.53 | % | schematic |
| ptat_law | tt_rlow_cold vdd=1.98 | 3.55 | % | schematic |
| ptat_law | tt_rlow_hot vdd=1.62 | 3.52 | % | schematic |
| ptat_law | tt_rlow_hot vdd=1.8 | 3.53 | % | schematic |
| ptat_law | tt_rlow_hot vdd=1.98 | 3.55 | % | schematic |
| ptat_law | ss_rlow_cold vdd=1.62 | 3.52 | % | schematic |
| ptat_law | ss_rlow_cold vdd=1.8 | 3.54 | % | schematic |
| ptat_law | ss_rlow_cold vdd=1.98 | 3.56 | % | schematic |
| ptat_law | ff_rhigh_hot vdd=1.62 | 3.4 | % | schematic |
| ptat_law | ff_rhigh_hot vdd=1.8 | 3.42 | % | schematic |
| ptat_law | ff_rhigh_hot vdd=1.98 | 3.44 | % | schematic |
| ptat_current | ss_cold_rtyp vdd=1.8 | 10 | uA | schematic |
| ptat_current | ff_low_hot vdd=1.8 | 11.5 | uA | schematic |
| ptat_current | tt_rhigh_cold vdd=1.8 | 8.72 | uA | schematic |
| ptat_current | tt_rhigh_hot vdd=1.8 | 8.72 | uA | schematic |
| ptat_current | tt_rlow_cold vdd=1.8 | 11.6 | uA | schematic |
| ptat_current | tt_rlow_hot vdd=1.8 | 11.6 | uA | schematic |
| ptat_current | ss_rlow_cold vdd=1.8 | 11.7 | uA | schematic |
| ptat_current | ff_rhigh_hot vdd=1.8 | 8.65 | uA | schematic |

- row ptat_law, met on the schematic: 3.56254 % (at most 5) at ss_rlow_cold vdd=1.98; 24 values from 3.3982 to 3.5625
- row ptat_current, met on the schematic: 11.7014 uA (at least 7, at most 13) at ss_rlow_cold vdd=1.8; 8 values from 8.6524 to 11.701

## ptat_start

| row | where | value | unit | netlist |
|---|---|---|---|---|
| ptat_injector_off | ss_cold_rtyp | 0.000508 | nA | schematic |
| ptat_injector_off | ff_low_hot | 0.00612 | nA | schematic |
| ptat_injector_off | tt_rhigh_cold | 0.000478 | nA | schematic |
| ptat_injector_off | tt_rhigh_hot | 0.00395 | nA | schematic |
| ptat_injector_off | tt_rlow_cold | 0.000346 | nA | schematic |
| ptat_injector_off | tt_rlow_hot | 0.00385 | nA | schematic |
| ptat_injector_off | ss_rlow_cold | 0.000328 | nA | schematic |
| ptat_injector_off | ff_rhigh_hot | 0.00685 | nA | schematic |

- row ptat_injector_off, met on the schematic: 0.00685213 nA (at most 20) at ff_rhigh_hot; 8 values from 0.00032775 to 0.0068521

Netlists as simulated: block_core: control (schematic), core (schematic), startup (schematic); block_ota: ota (schematic); block_vtoi: control (schematic), vtoi (schematic); block_bank: core (schematic), mirror_bank (schematic), startup (schematic); block_control: control (schematic); block_ptat: control (schematic), ptat (schematic); trim: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); noise: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); gm: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); loop: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); startup: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); pd: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); pd_pins: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); trim_live: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); mix: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); ptat: control (schematic), core (schematic), mirror_bank (extracted), ota (schematic), ptat (schematic), startup (schematic), vtoi (schematic); ptat_start: control (schematic), ptat (schematic).

Generated by `make crossings` (`signoff sim benches/crossings.toml BENCH --corner ss_cold_rtyp,ff_low_hot,tt_rhigh_cold,tt_rhigh_hot,tt_rlow_cold,tt_rlow_hot,ss_rlow_cold,ff_rhigh_hot` for each bench, then `tclsh benches/record.tcl`) on 2026-12-25. Do not edit by hand.

