# Noise budget

The budget splits the current noise of one output branch among the core, the OTA, the trim string and the mirror bank, at 1 kHz and 100 kHz. It is written at tt (1.8 V, 27 C) and at ss_rlow (1.62 V, 85 C, low resistors), the corner with the largest trimmed current. The specification's limits are 40 pA/rtHz at 1 kHz and 8 pA/rtHz at 100 kHz per branch; the design targets are 25 and 5 pA/rtHz at tt and 34 and 7 pA/rtHz at every corner. A project row (`noise_1k_low`) asks for at most 10 pA/rtHz at 1 kHz at tt, under the 10.3 pA/rtHz of a plain beta-multiplier bias at the same current whose gate line drives four pfet_01v8_lvt copies of 533 um2.

## Kit figures

Gate-referred noise of one device in a diode fed by a noiseless 10 uA source, W = L = 10 um (pfet_01v8_lvt W = 12.5, L = 8), from `signoff sim signoff/calmbias.toml block_kit` (bench `benches/blocks/kit_noise.sp`, schematic devices).

| device | tt 1 kHz | tt 100 kHz | ss_rlow 1 kHz | ss_rlow 100 kHz | ss_cold 1 kHz | ss_cold 100 kHz |
|---|---|---|---|---|---|---|
| nfet_01v8 | 114 | 28.0 | 121 | 32.1 | 106 | 23.4 |
| nfet_01v8_lvt | 79 | 21.3 | 89 | 25.3 | 67 | 16.8 |
| pfet_01v8 | 65 | 21.6 | 70 | 24.8 | 59 | 18.0 |
| pfet_01v8_lvt | 37 | 18.2 | 41 | 21.0 | 34 | 14.5 |
| res_high_po, 6.5 kohm | 10.4 | 10.4 | 10.6 | 10.6 | 9.6 | 9.6 |

Values in nV/rtHz. The flicker part falls as 1/sqrt(WL). The res_high_po model is thermal only (4kTR gives 10.38 nV/rtHz), so the string adds no 1/f noise. At 100 kHz the W/L = 1 devices above are mostly thermal: for nfet_01v8 about 16 of the 28 nV/rtHz is thermal and 23 nV/rtHz is flicker.

## Conversion to the output

Every term referred to the core voltage vr reaches the output as

    dI = dv * I_out / vr

With I_out = 20 uA and vr = 0.13 V this is 0.154 pA per nV. The mirror bank adds the current noise of its reference and output main devices directly, `gm * vn` each, and the string adds its thermal current `sqrt(4kT/R)`. The OTA's input-referred noise adds to vr. The pass device's own noise is divided by the loop gain and is left out.

## Allocations at tt

This is the first budget, with the sizes it assumed. The measured columns are the `noise` bench's contributions of each block at tt, from `make record`, simulated on commit 9e8fe33 (schematic leaves with the drawn bank's extraction). That circuit carries the modes, the OTA at a 10 uA tail, and the bank at 28 units. Each block sum is taken over every device of its instances: the core's includes the start-up injector, and the string's the pass device and Cf's filter.

| block | devices and sizes assumed | 1 kHz | measured 1 kHz | 100 kHz | measured 100 kHz |
|---|---|---|---|---|---|
| core | M1 nfet_01v8 W = 42, L = 8 (336 um2) at 15 uA, 62 nV/rtHz at 1 kHz; M2 = 16 copies (15.6 nV/rtHz); gain g = 1.5 at an inversion coefficient of about 6, so 96 nV/rtHz on vr from the NMOS pair | 14.8 | | 3.5 | |
| core | pfet_01v8_lvt mirror W = 40, L = 8 (320 um2), 21 nV/rtHz; eps = sqrt(2) * gm * vn / I with gm/I = 8 /V; dvr/vr = eps * sqrt(K)/(sqrt(K) - 1), the strong-inversion bound | 6.2 | | 3.0 | |
| core | Rs = 8.7 kohm thermal, 12 nV/rtHz on vr | 1.8 | | 1.8 | |
| **core** | quadrature sum | **16.1** | **9.25** | **5.0** | **3.30** |
| **mirrors** | pfet_01v8 main devices, four units W = 18, L = 4 (288 um2) at 20 uA, gm = 200 uS; 38 nV/rtHz at 1 kHz, 11 nV/rtHz at 100 kHz; reference and output device add | **10.8** | **7.99** | **3.1** | **2.58** |
| **ota** | input-referred <= 65 nV/rtHz at 1 kHz and 16 nV/rtHz at 100 kHz; pfet_01v8_lvt input pair of >= 400 um2 each | **10.0** | **4.41** | **2.5** | **2.89** |
| **string** | 6.5 kohm res_high_po thermal | **1.6** | **1.62** | **1.6** | **1.64** |
| total | quadrature sum | **21.8** | **13.09** | **6.6** | **5.34** |

At 1 kHz the total meets the 25 pA/rtHz target with margin. At 100 kHz the estimate was 6.6 pA/rtHz, over the 5 pA/rtHz target and under the specification's 8 pA/rtHz. The thermal floor sets it: M1's thermal and flicker noise at 100 kHz, Rs, and the bank's `4kT*gamma*gm` cannot be cut without more core current or a larger main-device overdrive, which the 1.62 V headroom does not allow. The circuit measures 5.34 pA/rtHz at 100 kHz at tt, 0.34 pA/rtHz over that target and 2.66 pA/rtHz inside the specification's limit. The OTA's 10 uA tail, set to hold the supply current under 100 uA at every corner with the modes in, adds about 0.23 pA/rtHz of it against the 14 uA tail of the first circuit (5.11 pA/rtHz). At 1 kHz the measured core share is under its allocation because M1 runs nearer weak inversion (an inversion coefficient of about 2.5, gain close to 1) than the budget assumed.

## Allocations at ss_rlow

This is the first budget at ss_rlow. After trim at 27 C the current rises to about 23-26 uA at 85 C, while I_out/vr stays close to its trimmed value (the string's temperature coefficient is +0.51e-3/K). Device noise rises by the ratios of the kit table (nfet +5%, pfet +8%), and the bank's gm by the square root of the current. The measured columns come from the same run as at tt.

| block | 1 kHz | measured 1 kHz | 100 kHz | measured 100 kHz |
|---|---|---|---|---|
| core | 16.9 | 9.69 | 5.5 | 3.49 |
| mirrors | 13.3 | 8.36 | 3.7 | 2.77 |
| ota | 10.8 | 4.07 | 2.7 | 2.66 |
| string | 1.8 | 1.70 | 1.8 | 1.71 |
| total | 24.1 | 13.54 | 7.4 | 5.46 |

Both stay under the specification's limits. At 100 kHz the budget's margin was 0.6 pA/rtHz and the measured margin is 2.54 pA/rtHz.

## Quieter core and bank

The circuit of the first budget read 13.1 pA/rtHz at 1 kHz at tt, 1.27 times the plain bias, because its core and bank have less gate area than the plain bias's mirror. Only the flicker part falls with area. With the cards' flicker exponents (0.84 for nfet_01v8, 1.0 for pfet_01v8) the 1 kHz and 100 kHz contributions of that circuit leave a white floor of about 3.1 pA/rtHz in the core and 2.5 pA/rtHz in the mirrors. Twice the area would give 10.2 pA/rtHz, and 10.0 needs at least 2.14 times, so the core and the bank grow about 2.5 times in area with W and L scaled together. The inversion levels, the overdrives and therefore the headroom stay as they were.

| block | sizes | area against the first circuit |
|---|---|---|
| core | M1 and the 16 units of M2 nfet_01v8 W = 67.2, L = 12.8 (860 um2 each); pfet_01v8_lvt mirror of four units W = 16, L = 12.8 a side (819 um2 a side) | 2.56 |
| mirrors | pfet_01v8 main units W = 27.2, L = 6.4 (174 um2, 696 um2 a branch), the mixer's units alike | 2.42 |

The bank's units stop at W = 27.2, because a wider unit leaves the middle of its diffusion over 15 um from the tap strips between rows. Their W/L is 4.25 against 4.5 before, which raises the overdrive by about 3%.

Each allocation below keeps the white floor and divides the flicker power by the area ratio. The OTA and the string are unchanged. The measured columns are the `noise` bench's contributions from `signoff sim signoff/calmbias.toml noise --corner tt` and `--corner ss_rlow` on commit 410aacf (schematic leaves with the drawn bank's extraction). The allocations at ss_rlow scale the first circuit's measured figures by the same ratios as at tt.

| block | tt 1 kHz | measured tt 1 kHz | measured tt 100 kHz | ss_rlow 1 kHz | measured ss_rlow 1 kHz | measured ss_rlow 100 kHz |
|---|---|---|---|---|---|---|
| core | 6.27 | 6.26 | 3.15 | 6.57 | 6.55 | 3.31 |
| mirrors | 5.48 | 5.33 | 2.46 | 5.73 | 5.60 | 2.64 |
| ota | 4.41 | 4.41 | 2.88 | 4.07 | 4.07 | 2.66 |
| string | 1.62 | 1.62 | 1.63 | 1.70 | 1.70 | 1.70 |
| total | 9.56 | 9.47 | 5.19 | 9.77 | 9.68 | 5.28 |

The worst branch reads 9.47 pA/rtHz at tt, 0.53 pA/rtHz inside the project row, and 9.02 to 9.68 pA/rtHz at the other corners. The core stays ahead of the mirrors at every corner, so the ranking below holds.

With every leaf drawn and extracted (`make record`, simulated on commit 2f308cc) the split is the same to 0.01 pA/rtHz at tt (core 6.26, mirrors 5.33, OTA 4.41, string 1.62 at 1 kHz) and moves by at most 0.01 at ss_rlow (core 6.56, mirrors 5.60, OTA 4.08, string 1.70). The worst branch reads 9.47 pA/rtHz at tt and 9.69 pA/rtHz at ss_rlow.

## Ranking

The `noise` bench groups the .noise contributions at 1 kHz by block instance and compares their order with the line below.

ranking: core > mirrors > ota > string
