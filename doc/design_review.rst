Design review
=============

Every finding of the reviews, of the plan (R1 to R8), of the first circuit (D1 to D7), of
the revised plan (P1 to P3), of the signed-off IP (E1 to E3 and its lesser points) and of the
modes plan (M1 to M3), of the modes as built (B1 to B5) and of the repairs plan (S1 to S3),
and the rows that moved when every leaf was drawn (L), with its failing case, its severity, the fix or the reason for none,
and the test or run that covers it with that run's result.

"CI run" is ``signoff run signoff/calmbias.toml`` of 2026-12-25 on a clean clone (signoff 1.6c),
at the five corners. The rows above L1 cite CI runs with the leaves from their schematics and
the mirror bank from its extracted layout; the CI runs on commits 28c26e1 and ea45d06 have every
leaf extracted, and every row and fault passed there. "Bench runs" are ``signoff sim signoff/calmbias.toml BENCH --corner
tt,ss_cold,ff_hot,ss_rlow,ff_rhigh`` of 2026-12-25 on the same netlists; ``block_bank`` takes
``--schematic``. "Record run" is ``make record``, simulated on commit 9e8fe33, with every leaf
but the bank from its schematic and the bank from its extracted layout, the modes in and the
benches at mixer code 11. "Repairs record run" is the same target on commit e4ac17d, with the
modes repaired and the core and bank grown. "Drawn record run" is the same target simulated on
commit 2f308cc, with every leaf drawn and its extraction in every row, beside the same rows on
the schematics (``doc/runs/``). The make targets write the pages
named beside them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 38

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - R1
     - Benches at the untrimmed mid code judge currents that a trimmed part never carries:
       about 12 uA at ff_rhigh and 33 uA at ss_rlow, so noise at ss_rlow read over
       40 pA/rtHz and the pass device and bank went triode.
     - high
     - Every bench but mismatch trims first at 27 C and 1.8 V (``benches/trimmed.tcl``), then
       measures at its corner with that code.
     - CI run: codes 9 at tt, 13 at ss_cold and ff_rhigh, 3 at ff_hot and ss_rlow; 1 kHz
       noise at most 13.4 pA/rtHz (ff_hot). Closed.
   * - R2
     - K = 4 forces strong inversion, whose 2:1 spread the trim cannot reach: ss_rlow needs
       R_trim x1.38 while the string reached x1.26-1.31.
     - high
     - K = 16; the string reaches x1.34 up and x1.29 down from code 9 in steps under 5%.
     - CI run, ``trim``: worst error 1.30% (ff_rhigh, 1.62 V), codes 3 to 13. Bench runs,
       ``block_vtoi``: x1.339-1.344 up and x1.289-1.296 down from code 9, largest step
       4.85%. Closed.
   * - R3
     - pcas needs about 0 V at 1.62 V with pfet_01v8 cascodes, so the mains go triode; the
       pass drain has 20-50 mV to spare.
     - high
     - Bank cascodes pfet_01v8_lvt; pass device in weak inversion (Vdsat <= 0.06 V);
       vr <= 0.16 V.
     - Bench runs at 20 uA, ss_cold / ss_rlow / ff_hot: ``block_bank`` (pcas from the
       core's own sink, reference swept up from 20 uA, mixer code 11) mains 169 / 188 /
       321 mV beyond Vdsat, output cascodes 264 / 150 / 369 mV; at 26 uA the mains keep
       132 / 141 / 273 mV and at 30 uA 110 / 113 / 244 mV. ``block_vtoi`` pass margin at
       26 uA 105 / 246 / 627 mV; ``block_core`` M2 106 / 143 / 167 mV. Closed.
   * - R4
     - The mismatch budget was a pair figure written as a device figure: 0.99% a pair at
       tt, 1.4-1.5% cold.
     - medium
     - Each main device, the reference's too, 288 um2 in four units.
     - CI run, ``mismatch`` at tt, 30 samples: 0.51%. ``make mismatch-corners``
       (``doc/mismatch.md``): 0.49-0.53% at tt, 0.65-0.70% at ss_cold, 0.66-0.71% at
       ff_rhigh over the six pairs. Closed.
   * - R5
     - An injector that senses nb can be fooled by a dead core and may stay partly on at
       ff_rhigh.
     - high
     - The injector senses a pfet copy of the core current against a weak sink, kicks nb
       and ncas, and ends fully off; locked row injector_off.
     - CI run, ``startup``: injection at most 8e-5 nA (ff_hot), settling at most 7.55 us
       (ss_cold). ``make ramps`` (``doc/ramps.md``), whole IP at ss_cold and ff_rhigh:
       start 816 and 659 us into a 1 ms ramp, recovery 13.6 and 8.8 us after a 5 us dip to
       0.8 V, injection at the end 2e-13 and 5e-10 nA. Closed.
   * - R6
     - A dead or half-started core passes the noise rows, and relative figures pass a
       partly started core.
     - high
     - Every bench checks that the core runs (vr 0.06-0.25 V, outputs 8-45 uA) and prints
       no figure of its rows otherwise.
     - tcltest ``running-*``, ``pick-5``, ``pick-6`` in ``tests/measure.test``: pass. CI
       run, fault ``injector_dead``: the core stays dead at every corner, ``startup``
       prints no settling time, and settling fails: caught. Closed.
   * - R7
     - The core's PMOS-mirror noise gain was overstated 1.5-2.4x, skewing the ranking.
     - medium
     - Gains corrected; core allocation re-split.
     - CI run, ``noise`` at tt: core 9.25, mirrors 7.99, OTA 3.83, string 1.62 pA/rtHz;
       ranking_match 1. Closed.
   * - R8
     - An uncascoded core mirror sees the supply one-for-one and needs lambda <= 0.015/V.
     - medium
     - Core mirror pfet_01v8_lvt L = 8 with self-biased wide-swing cascodes.
     - Bench runs, ``block_core``: vr moves 0.071-0.093% over 1.62-1.98 V. CI run,
       ``trim`` at three supplies: worst 1.30%. Closed.
   * - D1
     - Four leaf sheets were typed out onto a grid joined by net labels only; the
       cascodes, mirrors and loop could not be read.
     - medium
     - ``core``, ``startup``, ``ota`` and ``vtoi`` drawn by hand in xschem, wired, with
       branch currents, ratios and each size's reason beside the device; the bank stays
       typed out.
     - Before any repair, netgen compared each drawn sheet's netlist with the first
       circuit's (``make compare-schematics``): all four matched. The target and its first
       circuit were dropped once the repairs changed the circuit. Closed.
   * - D2
     - The loop gain lay flat near 0 dB above the Rz zero (gm_ota·Rz·β about 1), so the
       crossover wandered from 1.05 to 3.2 MHz.
     - high
     - Rz 10.7 to 2.5 kOhm: gm_ota·Rz·β 0.23-0.28, the zero 3-4x above the crossover.
     - CI run, ``loop``: crossover 0.65-1.20 MHz (loop_ugf), gain at ten times the
       crossover -16.5 dB or lower (loop_atten). Closed.
   * - D3
     - The lone series source read the loop wrong above about 30 MHz, and the gain margin
       came from the first -180 deg crossing only.
     - high
     - ``loop`` breaks the loop at the OTA's inverting input by double injection
       (Middlebrook) and takes the worst gain margin over every -180 deg crossing up to
       1 GHz; ``closed_loop`` measures the impedance at fb.
     - tcltest ``inject-*``, ``loop-*``: pass. CI run: one -180 deg crossing at each
       corner, gain margin at least 30.2 dB (ff_hot). ``closed_loop`` at ss_rlow, the
       corner of least phase margin (2026-12-25): no resonance, the largest
       impedance 1.46 kOhm at 10.6 MHz against
       1.42 kOhm open-loop at DC; \|zclosed/zopen\| peaks at +0.41 dB near 11 MHz, against
       +0.56 dB near 13 MHz for 1/\|1 + T\| from ``loop``'s two injections at the same
       corner (``measure::loop_gain``). Closed.
   * - D4
     - The DC loop gain fell to 45.8 dB at ff_hot, the pass gate at the low end of the
       OTA's output range; later 58.5 dB at the crossing ff, 1.62 V, 85 C.
     - medium
     - Pass device nfet_01v8 (gate about 0.12 V higher); then the OTA pair 300/3, the
       folding sinks W = 40 and the n cascodes L = 3, for the pair's gds and the sinks'
       headroom at 1.62 V.
     - CI run, ``loop``: DC gain 72.1 dB (ff_hot) to 76.2 dB (loop_dc_gain). ``make
       crossings`` (``doc/crossings.md``): at least 68.6 dB. Closed.
   * - D5
     - Thirty samples understate the bank's mismatch: about 0.54% at tt and 0.7% cold with
       300 samples on the schematic.
     - medium
     - The corner runs take 300 samples on the extracted bank; the mains grow if a cold
       corner reads above 0.8%.
     - ``make mismatch-corners``: at most 0.70% at ss_cold and 0.71% at ff_rhigh, so the
       18/4 units stay. Closed.
   * - D6
     - The planned core-area fault (M1 and M2 at a tenth of their area) leaves the total
       near 31 pA/rtHz, under every limit.
     - medium
     - The fault takes W and L both a tenth; the project's row on the model's own 1 kHz
       noise catches it.
     - CI run, fault ``core_area`` (``tests/faults/core_area.patch``): the core's noise on vr
       rises from 58.5 to 538 nV/rtHz at 1 kHz (tt), and the model bench, which takes it from
       the core's block run, reads 75.8-80.9 pA/rtHz at every corner against the
       model_noise_1k row's 40; caught. Closed.
   * - D7
     - The supply current less the outputs passed 100 uA at ff_hot and ss_rlow
       (103-105 uA).
     - low
     - The OTA's vcn and vcp branches and the core's pcas sink at a quarter of their
       current.
     - CI run, tt: 73.2 uA. Bench runs, ``startup``: 55.1-98.1 uA, highest at ss_rlow.
       ``make crossings``: at most 97.0 uA. ``doc/datasheet.md`` gives it at every corner
       from ``make record`` (commit 974b2e4). Closed.
   * - P1
     - Cf at a tenth need not fail phase_margin once the loop is repaired.
     - medium
     - Rows loop_ugf, loop_gain_margin, loop_dc_gain and loop_atten at every corner;
       faults ``cf_tenth`` (phase_margin) and ``cf_tenth_ugf`` (loop_ugf).
     - CI run: with Cf at a tenth the crossover is 4.4-7.4 MHz and the phase margin
       28-49 deg at every corner; both caught. Closed.
   * - P2
     - The noise ranking has little room: core 9.2, mirrors 8.1 pA/rtHz at tt.
     - medium
     - No repair may flip the order; the split is shown beside the budget.
     - CI run, ``noise`` at tt after every repair: core 9.25, mirrors 7.99, OTA 3.83,
       string 1.62 pA/rtHz, ranking_match 1. The OTA repair for D4 lowered the OTA's share
       from 4.9 and widened the gap. Closed.
   * - P3
     - The model had no data for its temperature and code sweeps.
     - medium
     - The model bench runs the core and the string alone at -40, 27 and 85 C, the string
       at all 16 codes, and the model interpolates.
     - CI run, ``model`` at the five corners: the model's 1 kHz noise within 0.0034 dB of
       the transistors' (ff_rhigh), its current within 0.053% and the replica's gm within
       0.034%. ``make model-sweeps`` (``doc/sweeps/temperature.csv``, ``codes.csv``,
       ``gm.csv``, commit 974b2e4): the model's curves from the block tables lie within 0.15%
       of the transistor points at -40, 27 and 85 C and at all 16 codes. Closed.
   * - E1
     - ``block_bank`` printed iref_mv_26 = -1.25e6 mV at ss_cold, a 26 uA point that never
       converged, and biased pcas from an ideal 0.5 uA where the IP's sink carries 0.26 uA.
     - medium
     - The reference sink is swept up from 20 uA with ``dc``, so each point starts from the
       one before; nb and pcas come from the core and start-up leaves; a point with a node
       outside the rails or a core that is not running prints no figure.
     - ``signoff sim signoff/calmbias.toml block_bank --corner ss_cold --schematic``: copy
       error 0.034 / 0.053 / 0.072% and mains 169 / 132 / 110 mV beyond Vdsat at 20 / 26 /
       30 uA, pcas sink 0.256 uA; mains at 26 uA 196 / 273 / 141 / 264 mV at tt / ff_hot /
       ss_rlow / ff_rhigh. ``make crossings`` (``doc/crossings.md``): mains at least 142 mV at
       26 uA at every crossing, output cascodes 11.6 mV at ff, 1.62 V, 85 C with low
       resistors, where the copy error is 0.032%. R3 is corrected with these figures. Closed.
   * - M1
     - A hard mixer code change kicks iout1..4 by 15-20% for about 0.2 us.
     - high
     - Each switched group's cascode gate ramps on its own diode, 0.25 uA sink and 0.25 uA
       pull-up with 2.3 pF of MIM capacitance (about 10 us), and the mixer's cascodes take
       their gate from a pcasm line of their own.
     - Record run, ``mix_step`` (00 to 11 and back, 10 ns time step), extracted bank: 0.21 /
       0.17 / 0.34 / 0.31 / 0.15% of 20 uA at tt / ss_cold / ff_hot / ss_rlow / ff_rhigh.
       Closed.
   * - E2
     - The model was checked only at its own fit points, its noise was one constant per
       branch fitted at the trimmed code, and it had no supply dependence.
     - medium
     - The model composes its noise at its own operating point: the core's and the OTA's
       noise on vr (flicker and white, quadratic in temperature) through R(code, T), the
       string's 4kT/R(code, T), and the bank's noise of each output and of imix at each code,
       scaled with temperature and with the reference current by exponents fitted from a
       second bank run at 1.25 times the current. vr carries a supply slope fitted from the
       core alone at 1.62 and 1.98 V. The model bench compares the model with the whole IP at
       -10 and 55 C, at codes four off the trimmed one and at the two other supplies.
     - Record run (``make record``, simulated on commit 9e8fe33), ``model`` at the five corners: outputs
       off the fit grid within 0.46% (ss_cold), 1 kHz noise of iout1 and imix within
       0.091 dB (ss_cold), noise at the fit point within 0.038 dB, rows model_check_current
       and model_check_noise met. Closed.
   * - E3
     - Documents claimed what was not run: the margin of the Cf fault, four planted faults
       from three patches, the bank's row order, and a noise budget with no measured column.
     - low
     - ``tests/faults/cf_tenth.patch`` gives the figures of runs on the patch; the README
       counts entries and patches in a table; the README names the upper and lower rows as
       in the GDS; ``doc/noise-budget.md`` has the measured split beside every allocation at
       tt and ss_rlow, and a sentence on 5.34 pA/rtHz at 100 kHz against its 5 pA/rtHz target.
     - Loop bench on a copy with the Cf patch, five corners: crossover 3.6-6.4 MHz, phase
       margin 44-63 deg. Record run: noise split at tt core 9.25, mirrors 7.99, OTA 4.41,
       string 1.62 pA/rtHz at 1 kHz. Closed.
   * - E (lesser), supply current
     - The supply current read 98.1 uA at ss_rlow and 96.3 uA at ff_hot before the modes,
       which add the PTAT generator and the mixer's bias.
     - medium
     - The OTA's tail from 14 to 10 uA and its folding sinks from 8.4 to 6.7 uA; the PTAT
       generator's branches at 0.39 uA; the project's row supply_current_corners (<= 100 uA,
       every corner).
     - Record run: 70.6 / 53.1 / 92.8 / 94.1 / 53.1 uA at tt / ss_cold / ff_hot / ss_rlow /
       ff_rhigh with the modes in. Closed.
   * - E (lesser), sense margin
     - The start-up sense margin was 1.37 : 1 at ff, 1.98 V, 85 C with high resistors.
     - medium
     - The sense copy MS from W = 1.5 to W = 4; ``block_core`` prints sense_margin.
     - ``signoff sim benches/crossings.toml block_core --corner ff_rhigh_hot --schematic``:
       3.65 : 1; at the five corners 2.55 : 1 (ff_rhigh) or more. Closed.
   * - M2
     - A copy of the core's current is not PTAT: 10.7 to 14.4 uA from -40 to 85 C, which
       misses ptat_law by 6.1-6.6%.
     - high
     - A generator of its own: M1 and eight units in weak inversion (bulk on vss) across a
       160 kohm res_high_po of short segments and a body, its own start-up and power-down,
       branches of 0.39 uA at tt. The kit's card gives the segment heads no temperature
       coefficient, so they dilute the body's but do not cancel it.
     - Record run, ``ptat`` at the five corners and three supplies: law 2.91-3.70%,
       iptat at 27 C and 1.8 V 8.51-12.35 uA. Closed.
   * - M3
     - Extraction renumbers devices, so the ``startup`` and ``ramps`` probes of the pass and
       injection currents will fail once vtoi or startup gets its layout key.
     - high
     - The pass current is v(fb)/R_string, with R_string from the string's block run
       (``benches/model/string.sp``) at the corner, the code and the settled v(fb). The
       injection is read at the ports of the start-up leaf alone (``benches/startup_held.sp``),
       held at the pb, nb, ncas and enb that the whole IP settled to in the same run. Both
       runs take the leaves from ``$SIGNOFF_NETLIST``, so they are extracted once drawn.
     - M3 runs, ``startup`` on the schematic at the five corners before and after the move:
       transfer_err_pct 0.0036 / 0.0434 / 0.0391 / 0.0330 / 0.0463% before and
       0.0040 / 0.0432 / 0.0390 / 0.0330 / 0.0460% after (tt / ss_cold / ff_hot / ss_rlow /
       ff_rhigh). The transient bench has no run-to-run noise, so the 0.0005 points are the
       operating point of the string alone against the transient's last point. inject_na
       reads 9.2e-9 / 7.8e-14 / 8.6e-6 / 2.0e-6 / 1.2e-12 nA before and
       2.2e-5 / 1.6e-5 / 1.3e-3 / 1.3e-3 / 2.4e-5 nA after, because the ports carry the
       drains' junction leakage that the devices' drain currents left out (limit 20 nA).
       Settling, supply current and iout_err_pct are unchanged to the last printed digit.
       ``ramps`` at ss_cold and ff_rhigh (the corners of ``make ramps``) before and after: start,
       settling, recovery and the dip's vr unchanged to the last printed digit; the held
       injection before the dip and at the end 7.8e-14 and 1.2e-12 nA before, 1.6e-5 and
       2.4e-5 nA after, the same junction leakage. The run that puts these rows on extracted
       leaves is in the drawn-leaves row below. Closed.
   * - B1
     - iptat held its band and its law only without mismatch: 3.3% sigma at 27 C
       (ss_rlow, 30 seeds), one seed at 13.005 uA and one with a law error of 5.22%; 4.9% over
       300 samples at ss_cold. The output copy gave 2.7%, the 2/6 lvt mirror at 0.39 uA 1.8%.
     - high
     - Branches at 2 uA, the mirror in strong inversion as two 13.2/8 lvt devices in series
       a unit, a 1 : 5 output copy behind a 40/1 cascode, the pair at 240/2 to stay in weak
       inversion, Rs 32 kohm. Project rows ptat_mismatch (sigma/mean at most 0.01, 30 samples
       at tt, from ``ptat_alone``), ptat_law_samples and ptat_current_samples at every sample.
     - Repairs record run: sigma/mean 0.0074; law 2.87-3.84% and iptat 9.77-10.06 uA over
       the 30 samples; law 3.40-3.56% and iptat 8.65-11.70 uA at the five corners. Bench
       run ``ptat_alone --corner ss_cold --samples 300``: sigma/mean 0.0081, law
       2.72-4.09%. The supply current at ss_rlow rose from 94.1 to 98.3 uA. Closed.
   * - B2
     - No row showed the PTAT generator starting or its injector off: settling read
       iout1..4 only, and injector_off the core's injector only.
     - medium
     - The settling figure takes all six outputs and is withheld unless every one delivers
       current. The PTAT injectors take their supply from a port of the leaf (vinj, on vdd in
       the IP), and ``ptat_start`` reads that port's current from the leaf alone, ports only,
       so the row survives extraction (M3). Project row ptat_injector_off (at most 20 nA) and
       fault ``ptat_injector_on``.
     - Repairs record run: settling 7.69-37.2 us (ss_cold, imix last); ptat_injector_off at
       most 0.0068 nA (ff_hot). The fault reads 11.6 uA at tt and 6.5 uA at ss_cold
       (``signoff sim`` on a patched copy); the CI run holds it as an entry. Closed.
   * - B3
     - The wake was timed from 40 us of power-down; from a settled power-down imix took
       10.97 us at ss_cold where the bench read 6.23 us.
     - medium
     - ``pd`` starts from an operating point with en low, raises en at 2 us and lowers it
       again at 42 us; the mixer's gate lines rest at their on level while en is low.
     - Repairs record run: wake 6.89-15.0 us (ss_cold, imix last), limit 20 us. Closed.
   * - B4
     - With en low, mix0 and mix1 left through 1 kohm drifted to 0.64-0.69 V and the ungated
       inverters drew 2.97 uA at ff_hot; pins held at 0.36 vdd drew 4.77 uA.
     - high
     - Every pin buffer gated by en (mixer pins through a NOR with enb, trim pins through a
       NAND with en), each output resting where its load is off or harmless; a keeper on en
       gated by enb and a 0.8 pF MIM on en, so an open en reads as off; the supply figures
       count every pin driver's current. Project rows pd_pins, pd_open_supply and
       pd_open_outputs; fault ``mix_ungated``.
     - Repairs record run: pd_pins at most 0.0117 uA, en open 0.0129 uA and 0.47 nA at
       worst (ff_hot); pd_supply at most 0.028 uA. ``mix_ungated`` reads 4.66 uA on
       pd_pins at ff_hot. Closed.
   * - B5
     - A trim change while running moved iout1..4 0.48 uA the wrong way (tt, 8 to 0): the
       80 um switches' gate charge kicked fb.
     - high
     - Half-size dummy switches on the complement beside every switch, both driven by like
       inverters with matched delays and edges under 1 ns. Growing the bank (S2) then raised
       the kick to 0.27 uA at ff_hot through the mains' channel charge as iref moves (see
       ``doc/failures.md``), so eight 20/20 lvt gate capacitors (about 26 pF) on iref slow
       it. Project row trim_live.
     - Repairs record run, ``trim_live`` (7, 8, 7, 3, 4, 3, 12, 11, 0, 15, 8, 0.5 ns edges,
       1 ns step): 0.074-0.134 uA (ff_hot, 0 to 15), limit 0.2 uA. Loop figures unchanged:
       phase margin at least 91.2 deg. Closed.
   * - S1
     - Slow trim edges or make-before-break pass a change of opposing bits through the OR
       code (8 to 7 at tt, +30%), break-before-make through the AND code (-20%); B5's cases
       have no opposing bits.
     - high
     - Edges under 1 ns with the charge cancelled (B5); the live-trim bench steps 7 to 8,
       8 to 7, 3 to 4, 4 to 3 and 12 to 11 as well as 11 to 0 and 0 to 15.
     - Repairs record run, ``trim_live``: every change within 0.2 uA at every corner; the
       opposing-bit changes (7 to 8, 8 to 7, 3 to 4, 4 to 3, 12 to 11) read at most 0.031 uA (7 to 8,
       ff_rhigh). Closed.
   * - S2
     - Twice the area does not reach 10 pA/rtHz: only flicker falls with area, and the core
       and the mirrors keep a white floor of 3.0-3.2 and 2.5 pA/rtHz.
     - medium
     - Core M1 and M2 at 67.2/12.8 and its lvt mirror at 16/12.8 (2.56 times), the bank's
       mains and the mixer's units at 27.2/6.4 (2.42 times), the layout redrawn. Project row
       noise_1k_low (at most 10 pA/rtHz at tt).
     - Repairs record run: 9.47 pA/rtHz at tt (core 6.26, mirrors 5.33, OTA 4.41, string
       1.62), 8.97-9.68 over the corners, ranking held; mismatch at tt 0.35% (30 samples);
       ``make mismatch-corners``: pair sigma 0.29-0.31% at tt, 0.38-0.41% at ss_cold and
       ff_rhigh. Closed.
   * - S3
     - A PTAT mirror grown at 0.39 uA would put 4 to 11 times its gate capacitance on pb and
       take the wake to 50-90 us.
     - medium
     - Branches at 2 uA with a strong-inversion mirror and a 1 : 5 output (B1).
     - Repairs record run: settling of all six outputs at most 37.2 us and wake at most
       15.0 us, both at ss_cold with imix the last output. Closed.
   * - S (lesser), mixer ramp
     - The mixer's switching kick grows with its units' gate charge, from 0.34% to about
       0.85% at 2.5 times.
     - low
     - The ramp capacitors go from 2.3 to 3.0 pF a line, not to the 5.6 pF that would keep the
       kick where it was: at 5.6 pF the wake from a settled power-down read 27.5 us at
       ss_cold, over its 20 us row. The two rows trade against each other through the ramp's
       length.
     - Repairs record run: mix_step 0.24-0.64% (ff_hot), limit 1%; wake at most 15.0 us.
       Closed, with the step larger than before.
   * - S (lesser), start-up and iref
     - nb's capacitance doubles with the core, which starts the core later at ss_cold;
       iref's pole falls with the bank's gate area.
     - low
     - The injector into nb (MI1) from 1/1 to 2.5/1; the start-up sense copy MS at 6.4/12.8,
       the mirror's ratio and length.
     - Repairs record run: settling 37.2 us at ss_cold (imix last); injector_off at most
       8.6e-6 nA; phase margin 91.2-93.4 deg. Closed.
   * - S (lesser), power-down
     - iptat leaked 5.99 nA with en low at ff_hot through its lvt output units; the ptat
       block bench drove enb from an ideal complement; model_ptat compared at its own fit
       temperatures and could not fail, and the model's iptat had no supply term.
     - low
     - MEO holds iptat's output units' drains at vss while en is low, so the cascode blocks;
       ``block_ptat`` drives en through the control leaf; the model's iptat gains a supply
       slope fitted from the generator at both supply ends, and model_ptat compares at -10
       and 55 C and at the other two supplies.
     - Repairs record run: pd_outputs at most 0.064 nA (ff_hot); model_ptat at most 0.047%
       (ss_rlow). Closed.
   * - L1
     - The loop's figures move on the extracted leaves (schematic record against the
       extracted one, worst corners): phase margin 91.2 to 88.9 deg (ss_rlow), crossover
       0.473 to 0.453 MHz (ss_cold), gain margin 29.2 to 30.4 dB (ff_hot), attenuation at ten
       times the crossover 16.7 to 17.8 dB (ff_rhigh), DC gain 72.7 to 72.3 dB (ff_hot).
     - low
     - None needed. Magic puts about 0.67 pF between Cf's top plates and vss (4.5% of Cf),
       which lowers the crossover and with it the gain at ten times the crossover, and the
       OTA's and pass device's own wiring moves the non-dominant poles at the pass gate and
       fb. Every figure stays far inside its row.
     - Drawn record run: phase margin at least 88.9 deg (limit 55), crossover 0.453 to
       0.861 MHz (0.3 to 3), gain margin at least 30.4 dB (10), DC gain at least 72.3 dB
       (60). Closed.
   * - L2
     - Trim accuracy moves from 1.24% to 1.17% (ff_rhigh, 1.62 V), function_typical from
       0.388% to 0.352%, and the vtoi leaf's largest trim step from 4.85% to 4.89%.
     - low
     - None needed. The extracted trim switches come out one device a finger, whose
       on-resistance reads about 1.7 ohm under the schematic's single nf = 8 device, so
       each step is slightly larger; the trimmed codes are the same at every corner.
     - Drawn record run; ``signoff run signoff/vtoi.toml``: trim steps 4.71 to 4.89% (limit
       5%). The vtoi row has little margin, so a change of the string or its switches must
       rerun it. Closed.
   * - L3
     - Mismatch figures differ between the views over the same 30 seeds: branch pair 0.266%
       on the schematics against 0.322% extracted, imix/2 against iout1 0.277% against
       0.250%, iptat sigma/mean 0.0073 against 0.0055, the PTAT law over the samples 3.84%
       against 3.78%.
     - low
     - None needed. The extraction splits the OTA's pair, the PTAT generator's pair units and
       the pass device into separate units and fingers, each with its own draw, so the same
       seeds draw other values; the difference is sampling spread, not a shift. ``make
       mismatch-corners`` takes 300 samples a corner.
     - Drawn record run: every mismatch row met in both views. ``make mismatch-corners`` on
       the extracted leaves (commit 30fd70e): pair sigma 0.30-0.33% at tt, 0.39-0.44% at
       ss_cold and 0.40-0.44% at ff_rhigh, against 0.29-0.31, 0.38-0.41 and 0.39-0.41% with
       the bank alone extracted. Closed.
   * - L4
     - Transients and leakage move: settling 36.0 to 36.8 us (ss_cold), wake 14.4 to 15.0 us
       (ss_cold), the mixer step 0.671 to 0.637% and live trim 0.142 to 0.130 uA, the outputs
       with en low 0.032 to 0.063 nA and with en open 0.255 to 0.470 nA (ff_hot). The model's
       iptat check moves from 0.103% (ff_rhigh) to 0.055% (ss_rlow).
     - low
     - None needed. The extracted leaves add their wiring's capacitance to nb, pb, iref and
       the start-up's nodes, which slows the start and the wake a little and slows the steps
       that kick the outputs, and their drains' junctions add to the outputs' leakage. The
       model is refitted from the extracted generator's own block runs, so the residual of
       its fit moves with them.
     - Drawn record run: settling at most 36.8 us (limit 50), wake at most 15.0 us (20),
       mix_step at most 0.64% (1), trim_live at most 0.130 uA (0.2), pd_outputs at most
       0.063 nA (10), pd_open_outputs at most 0.47 nA (10). Every other row moves by less than
       1% of its limit between the views (supply_current_corners 98.36 to 98.44 uA, the
       tightest), and the noise ranking at tt holds (core 6.26, mirrors 5.33, OTA 4.41,
       string 1.62 pA/rtHz). Closed.
