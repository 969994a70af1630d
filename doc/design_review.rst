Design review
=============

The architecture was reviewed against the requirements before design work (DR rows), again in a second reading
(SR rows), then the first whole receiver was read and run at the corners and crossings (RV rows), and the changed
plan of the input stage, the output level and the trim DAC was read by a reviewer with no part in it (CR rows).
The release's plan of the absolute dark level, the unary trim and the monitor switch was read and run the same
way (TR rows). A case met while the self-test's sequence and its tester step were built is an ST row. The
quiet steered DAC's plan (its gate filters and their bypass, the steering pair and the decoder's place) was read
and run by a reviewer with no part in it (QR rows), and a case met while it was built is a QD row.
A statement of the datasheet or README found wider than the receiver is a DC row.
Each row is a case that broke the design, with the fix that the design carries, or the reason for none, and the
row or run that covers it. Figures of the RV and CR rows come from ``signoff sim`` runs with rgc_input and
mirror_stage extracted (capacitance only) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Slow corner, M3 at 80 to 110 uA. A plain PMOS diode on ``n1`` (V_SG8 of 1.25 to 1.27 V) leaves V_DS3
       negative, so M3 leaves saturation and the RGC loop opens.
     - high
     - M8's diode is level-shifted by the follower M10 with its sink M11, with CC on ``n1`` for the new loop.
       M10 sits in an isolated p-well so that the shift holds at the fast corner too.
     - ``ac`` prints the saturation margin of every signal-path device at injector code 7 and at 40 uA (row
       saturation_margin). ``mirror`` holds mirror_loop_pm at every corner. ``python3 -m bioisolink.headroom`` prints the stacks from the gm/ID tables.
   * - DR2
     - Slow corner, M3 at 80 uA. Body effect puts node x near 1.4 V and squeezes M6, and a slow M2 drives DC
       current through R1.
     - medium
     - M3 is wide and sits in an isolated p-well with its body on ``in``. M6 is sized for about 0.1 V of
       saturation voltage. M2 is short-channel. R1 still carries up to 20 uA at the slow corner, because the
       PMOS and NMOS thresholds do not track.
     - ``ac`` prints the M6 margin at code 7 (-15 mV at the slow corner), ``trim`` the dark level.
   * - DR3
     - Crossings of resistors against transistors. The planned divider and DAC unit miss the level or the step
       at low resistors and cold, and at high resistors and hot.
     - high
     - The divider and the DAC unit were set from simulation: steps of 15.7, 15.9 and 14.7 mV at tt, slow and
       fast.
     - ``dac`` and ``trim`` at every corner, and the crossings in ``runs/crossings`` (see RV2 and RV4).
   * - DR4
     - Slow corner, booster gain near 5. The signal transfer is not T/(1+T), so 50 to 60 degrees of margin still
       allowed 1.8 to 2 dB of peaking, and node x was left out of the loop.
     - medium
     - The booster and follower currents were set so that the booster pole is well above the input pole. The
       ``ac`` bench shows no peaking at any corner.
     - ``ac`` (peaking) and ``loop`` (loop_pm) at every corner.
   * - DR5
     - Self-test at the fast corner, code 7. Kickback of a StrongARM dips ``out`` by 19 to 36 mV at the decision
       instant, and both latches on one edge double it.
     - high
     - Each threshold enters its latch through an RC copy of the source impedance of ``out``, and latch B fires
       after the falling edge, delayed by kit buffers. The error at the decision instant towards a wrong
       decision is 3.4 mV at the fast corner (budget 5 mV), 3.6 mV at tt and 10.1 mV at the slow corner.
     - ``prbs`` prints errors, the eye and kick_decision_mv at every corner. ``selftest`` at every corner.
   * - DR6
     - The self-test window was stated as 1.75 to 4.75 kOhm, but code 7 against ``vthh`` sets its lower edge at
       2.64 kOhm.
     - low
     - The window is stated as 2.64 to 4.6 kOhm, above the 68 dBOhm limit.
     - ``selftest``, and the README.
   * - DR7
     - The noise budget left out the bias-line noise copied into M4 and the DAC, and flicker.
     - low
     - Both bias lines are filtered. The corner is near 340 kHz, not the planned 100 kHz, to keep the start-up
       of the receiver short.
     - ``noise`` at every corner, at 0 and 40 uA (81 to 88 nA). ``startup`` at every corner (1.04 mV from the
       operating point at slow_cold, 3 us after the supply ramp).
   * - DR8
     - The longest run is ``prbs``, not ``selftest``.
     - low
     - None needed at the time. Both later grew past 20 minutes a run, which RV7 below mends.
     - The CI log.
   * - SR1
     - A part trimmed at 1.8 V with a fixed ``vthm`` sees its dark level move by 0.39 (0.53 since RV2) of any later supply change,
       so at 1.98 V the dark level meets the threshold.
     - high
     - The thresholds must follow the supply share of the dark level after trim, as the pins table states: 0.53
       until the release, 0.30 since (RV8). The benches apply that rule.
     - The own rows prbs_supply_drift and selftest_supply_drift: ``prbs`` and ``selftest`` with the code found
       at 1.8 V and the supply at 1.62 and 1.98 V. With fixed thresholds ``prbs`` made 52 errors at 1.98 V
       (``runs/review_sr1_fixed_thresholds.txt``).
   * - SR2
     - Under 40 uA of light gm3 and gm8 rise, so the RGC and mirror loops lose margin that a dark bench does not
       see.
     - medium
     - ``ac``, ``loop`` and ``mirror`` run at 0 and 40 uA and report the worse figure. The RGC loop loses 6
       degrees under light, the mirror loop 3 to 4.
     - ``ac``, ``loop`` and ``mirror`` at every corner.
   * - SR3
     - Latch B decides shortly after latch A's reset kicks ``out`` on the falling edge, so part of that kick reaches
       latch B's decision.
     - medium
     - Latch B's clock passes four kit delay buffers after the gate, so it decides 1.2 to 2.8 ns after the falling
       edge, when the kick has decayed.
     - ``selftest`` prints the margin of latch B at each code (margin_b0_mv, margin_b4_mv, margin_b7_mv): at least
       21.2, 49.5 and 23.2 mV at slow_cold, fast_hot and tt in the release run, and 27.8 mV over 40 samples at
       fast_hot (``runs/selftest_mismatch/fast_hot.txt``).
   * - SR4
     - The bias filters (about 0.47 us) must settle after power-up before the pattern or the self-test, or the
       dark level and the injector currents are still moving.
     - medium
     - The ``prbs`` and ``selftest`` benches start from the trimmed operating point, and the ``startup`` bench shows
       that a supply ramp reaches that point.
     - The own rows startup_settled and startup_dark at every corner: out, nbias and pbias within 0.36 mV of the
       operating point 3 us after a 1 us ramp (0.35 mV since the release), and ``data`` low in the dark
       throughout.
   * - RV1
     - R1 carried (V_GS3 - V_SG2)/R1 at DC, so the booster current followed the NMOS/PMOS threshold difference. The
       DC loop gain was 3.4 dB at tt, 7.8 dB at slow_cold, -4.4/-8.6 dB at fast_hot and -20.4 dB at ff 1.62 V
       85 C, where the input stage was a plain common gate.
     - high
     - M2 is an NMOS diode from x to b at M3's current density, in its own isolated p-well, so b sits at the level
       of ``in`` and the 60 uA of M6 sets the booster current. M1 is 36/0.25, R1 8.5 kOhm, M3 60 um wide.
     - The own row loop_dc_gain (at least 6 dB): 9.4, 10.1 and 7.8 dB at tt, slow_cold and fast_hot, 6.7 to 10.3 dB
       at the crossings (``runs/crossings``). loop_pm 53.7, 57.4, 59.5 deg and peaking at most 0.47 dB in the CI
       run of the README's Results, with the core extracted.
   * - RV2
     - At ff 1.62 V 85 C with low resistors every sample trimmed to code 15 and the level reached -44.6 mV. The
       dark level spread more over supply, resistor and device corners than fifteen steps reach.
     - high
     - M12 takes back M9's dark current, the divider share is 0.451, and the DAC unit is vdd/(8 Rset) on the load's
       poly, so the step follows the supply only and the level holds no share of a fixed current times R.
     - The own row trimmed_level_low_supply (40 samples, fast_hot at 1.62 V): -5.9 to +5.8 mV. The crossings with
       40 samples in ``runs/crossings/trim_window.txt``: every case within 15 mV, with 0.8 mV of margin at
       slow_cold and 0.1 mV at ff 1.98 V 85 C high R (CR4).
   * - RV3
     - M6 left saturation at injector code 7: -15 mV at slow_cold and -22 mV at ss 1.62 V -40 C low R.
     - medium
     - With the NMOS level shift, M3 60 um wide and M1 0.25 um long, ``in`` and x sit lower. ``ac`` prints the
       margin of M1, M2, M3, M4, M6, M8, M9, M10 and M11 at code 7 and at 40 uA, through replica devices that copy
       each device's terminal voltages, since extracted devices carry no names.
     - The own row saturation_margin (at least 0 mV): 283, 19.8 and 205 mV at tt, slow_cold and fast_hot, 23.1 mV
       at ss 1.62 V -40 C low R.
   * - RV4
     - The DAC step rode on the poly corner: 19.4 mV at ff 1.98 V 85 C high R, 11.9 mV at ss 1.62 V -40 C low R.
     - medium
     - The unit current was vdd/(8 Rset) with Rset of the load's poly and width, so the step was vdd R_eq/(64
       Rset). Since the release it is vref/(8 Rset), so the step follows neither the poly corner nor the supply.
     - trim_step: 13.56, 13.18 and 13.71 mV at tt, slow_cold and fast_hot. At the crossings 13.1 to 14.5 mV
       over 40 samples (``runs/crossings``), which a row cannot hold because ``at`` cannot set the resistor corner.
   * - RV5
     - No run showed a good part passing its self-test under mismatch at fast_hot, where code 7 sat about 20 mV
       above vthh.
     - medium
     - With the booster acting at the fast corner the transimpedance there rose to 3.0 kOhm, and since the
       release to 3.3 kOhm (70.16 dBOhm), so code 7 sits about 55 mV above vthh. ``make selftest-mismatch`` runs
       40 samples and records the pass count and each failing sample with its margins.
     - ``runs/selftest_mismatch/fast_hot.txt`` (recorded again for the release): 40 of 40 samples pass. Latch B's
       least margin is 44.4 mV at code 7 and 27.8 mV at code 4, with trim residuals up to 6.4 mV.
   * - RV6
     - The table lacked the third and fourth cases of the second reading of the plan.
     - low
     - Rows SR3 and SR4 above.
     - SR3 and SR4.
   * - RV7
     - ``.ci/run`` took 36.5 minutes on 8 cores: ten ``prbs`` and ``selftest`` runs of 16 to 23 minutes each, most
       of it the supply ramp and the bias filters' settling at the 100 ps step limit.
     - low
     - ``prbs`` and ``selftest`` start from the trimmed operating point with ten clock edges of lead-in, and the
       ``startup`` bench alone keeps the ramp, with a 1 ns step limit and the clock only in its last cycles. No row
       or corner was dropped.
     - The CI log of the clean clone (``.ci/run``, ``make test``) with both blocks of the core extracted: 513 s
       and 675 s in two runs on 8 cores, 451 s and 611 s of it the receiver's rows; a ``prbs`` run took 4 to 5
       minutes.
   * - CR1
     - The self-test window with a fixed vthh (1.085 V) and fixed 10 uA units passes 2.64 to 4.6 kOhm, while the
       transimpedance spans 2.8 kOhm (ss 1.62 V -40 C low R) to 4.2 kOhm (ff 1.98 V 85 C high R). At those
       crossings code 7 and code 4 sit within a few mV of vthh, and a trim residual or a latch offset fails a good
       part: latch B's margin at code 4 is -1.8 mV at ff 1.98 V 85 C high R and +12.6 mV at code 7 at ss 1.62 V
       -40 C low R in the nominal sample.
     - high
     - Fixed by RV11. Until then the self-test failed at ff 1.98 V 85 C high R (latch B's margin at code 4
       -7.6 mV since the release's R_eq of 4.25 kOhm, RV12).
     - selftest at the three corners, ``runs/crossings/results.txt`` (the self-test and its margins at every
       crossing) and ``runs/selftest_mismatch`` (see RV11).
   * - CR2
     - With mismatch the DAC step exceeds 16 mV at 1.98 V: 17.8 mV in the worst of 40 samples at fast_hot, with
       15.8 mV nominal.
     - medium
     - None in that design: units of four times the area met this row at 15.98 mV, but the smaller step left the
       trimmed level at slow_cold at -21.2 mV (``runs/trim_step/attempt3.txt``). Fixed since by RV8.
     - The own row trim_step_mismatch, met since the release (14.58 mV worst of 40 at fast_hot).
   * - CR3
     - The dark level's share of a supply change depends on the code (about 0.48 at code 0, 0.53 at code 6, 0.61
       at code 15), so the rule that thresholds follow 0.53 of a supply change holds only for a code near 6.
     - medium
     - Fixed by RV8: the step no longer follows the supply, so the share (0.30) holds at every code.
     - prbs_supply_drift and selftest_supply_drift at tt. The same runs at slow_cold and fast_hot (``signoff sim``
       of both benches) gave 0 errors and a pass at 1.62 and 1.98 V.
   * - CR4
     - The trim reach is used up at both ends: the fast corners trim to code 0 and the slow ones to 13 to 15, and
       the margin to the 15 mV limit is 0.8 mV at slow_cold and 0.1 mV at ff 1.98 V 85 C high R. M9 copies more
       current than M12 takes back at the fast corners (drain voltages of M8 and M9, CLM at 0.5 um).
     - low
     - None kept in that design. M8 and M9 at 1 um length cut the mirror margin by 7 degrees and lifted the
       peaking at slow_cold to 1.37 dB on the schematic. Since RV8 the codes found over 40 samples are 11 to 15 at
       slow_cold and 1 to 4 at fast_hot, with the trimmed level within 7.4 mV everywhere.
     - trimmed_level at the three corners, ``runs/crossings/results.txt`` (release) and
       ``runs/crossings/trim_window.txt`` (before it).
   * - CR5
     - The span row misses at every corner, and the changed plan did not say so.
     - low
     - The row stays out of reach, with its figure, in ``signoff/pending``.
     - trim_span.
   * - RV8
     - The trim range was spent on the supply. At code 0 the level was 0.451 of the supply and the step followed
       the supply, so the codes that reached 0.9 V were about 14.5, 6.6 and 0 at slow_cold, tt and fast_hot, and
       the binary code 7 to 8 summed fifteen unit errors (17.8 mV worst of 40 at fast_hot).
     - high
     - Fixed. ``reference`` (a bandgap on the kit's PNP) gives vref, the converter turns it into unit and offset
       currents on the load's poly, so the step and 0.70 of the level no longer follow the supply or the resistor
       corner, and the 15 units are unary behind a thermometer decoder. The supply share is 0.30.
     - trim_step_mismatch (met, 14.58 mV worst of 40 at fast_hot, limit 16), trim_step, trimmed_level and
       trimmed_level_low_supply, ``runs/crossings``. Codes found: 6 to 9 at tt, 11 to 15 at slow_cold, 1 to 4 at
       fast_hot over 40 samples. trim_span stays out of reach (197 mV at slow_cold).
   * - RV9
     - The trim search read ``out`` with an ideal meter while ``out`` was listed as a pin. 0.5 pF on ``out``
       cuts the bandwidth at tt to 71.5 MHz.
     - high
     - Fixed. ``monitor`` joins ``out`` to the pin ``mon`` while ``mon_en`` is high. Every bench that needs a
       trimmed part runs ``benches/trim_search.inc``: ``mon_en`` high, a 10 MOhm meter and 2 pF of pad on
       ``mon``, the code nearest 0.9 V kept, ``mon_en`` low. The off switch loads ``out`` in every other bench.
     - ``trim``, ``ac``, ``loop``, ``mirror``, ``noise``, ``inject``, ``prbs``, ``selftest``, ``startup`` and the
       block benches of rgc_input and mirror_stage; TR1.
   * - RV10
     - ``ac``, ``loop``, ``mirror`` and ``noise`` judged an untrimmed part at code 6.
     - medium
     - Fixed. Those benches, ``inject`` and the block benches search the code first and take every figure at
       it. The ``model`` bench fits and runs the model at the code that the ``ac`` deck found.
     - The same benches; the codes appear as trim_code in every run.
   * - RV11
     - The self-test read codes 0, 4 and 7 against vthh at 1.085 V. No code set bit 0 or bit 1 alone, so
       synthesis drove ``inj0`` and ``inj1`` from one flop, and with bit 0 open code 7 still gave 60 uA, above vthh
       at tt: a part with a dead bit passed. The window passed 2.64 to 4.6 kOhm less the margin budget while the
       transimpedance spans 2.93 to 4.47 kOhm over the crossings (read through the injector), so at ff 1.98 V 85 C
       high R latch B read code 4 above vthh (-7.6 mV) and a good part failed.
     - high
     - Fixed. The sequence reads codes 0, 2 and 4 with vthh at 0.935 V, 35 mV above the dark level: latch B weighs
       bit 1 at code 2, latch A weighs bit 2 at code 4, and latch A is not read at code 2, where ``vthm`` lies
       within the budget of some good parts. The window has no upper edge. Bit 0 stays unweighed, because a fixed
       threshold between code 1 and code 0 keeps at most 14.6 mV on each side against a budget of about 25 mV.
       The self-test screens a transimpedance below 1.21 to 1.24 kOhm (61.6 to 61.8 dBOhm) at the corners, and the
       68 dBOhm row is a tester step: two DC readings of ``mon`` with ``st`` holding code 4 (ST1). The margin
       budget of each decision is in the datasheet.
     - selftest at the three corners and selftest_supply_drift; ``runs/crossings/results.txt`` (every crossing,
       with its margins); ``runs/selftest_mismatch`` (40 of 40 samples pass at each of fast_hot, ff_high_rc and
       ss_low_rc, with least margins of 18.5 mV for latch B at code 0 at ff_high_rc and 16.3 mV at code 2 at
       ss_low_rc); ``runs/selftest_coverage`` (seven planted defects, six seen, injector bit 0 open missed); the
       fault ``injector_bit1_open.patch`` on the row selftest_tt of ``signoff/bioisolink.toml``; the ``seq`` bench's
       cases with a dead bit.
   * - RV12
     - Thin margins: DC transimpedance 1.62 dB over its limit at fast_hot (0.87 dB at ss 1.62 V -40 C low R), RGC
       loop margin 8.7 degrees at tt (6.4 at ff 1.98 V 85 C high R), M6 19.8 mV from saturation at slow_cold.
     - medium
     - Partly fixed. R_eq rose to 4.25 kOhm, which gives 70.16 dBOhm at fast_hot (2.16 dB). At the low-resistor
       crossings 2 dB would need about 8% more R_eq, which put injector code 4 within about 12 mV of vthh at
       slow_cold under the old self-test window. The window of RV11 has no upper edge, so a higher R_eq no longer
       costs the self-test, but R_eq is not changed here. The loop margin (53.7 degrees at
       tt) and M6 (19.8 mV) are set inside rgc_input, which this release does not change; both still miss the
       aim at the crossings named.
     - zt_dc, loop_pm, saturation_margin; ``runs/crossings/results.txt``.
   * - RV13
     - Noise. The input-referred noise at tt rose from 74.7 to 97.0 nA with the release, and at ff 1.62 V 85 C low R
       from 80.1 to 120.2 nA, at the code found. By block at tt the reference gave 47.6 nA and the DAC 47.7 nA
       (``runs/noise_budget/before.txt``), most of the rise.
     - medium
     - Fixed. The units' and the offset's gate filters sit at 56 to 73 and 36 to 45 kHz, behind a bypass that a
       timer of the DAC's own opens 7.9 to 11.9 us after the bias appears (corners and crossings) and that arms again whenever the bias is
       absent or the converter's current leaves its window (QR1, QR2). The filter resistors are on res_high_po,
       whose noise ngspice counts (QR5), with 6.6 pF MOS capacitors on the gates. Noise at the code found:
       82.2, 80.4 and 84.9 nA at tt, slow_cold and fast_hot, and 95.0, 88.0, 79.5 and 86.0 nA at ff 1.62 V 85 C low R, ss 1.62 V
       -40 C low R, ff 1.98 V 85 C high R and ss 1.62 V 85 C high R. By block at tt: mirror_stage 55.8 (55.9
       before), rgc_input 41.3 (41.3), trim_dac 39.5 (47.7), reference 17.0 (47.6) nA. startup_settled,
       dac_start and ref_start hold (0.39, -0.10 and 0.0005 mV at worst), and the load divider that sets the
       supply share (0.30) is unchanged. A wake needs the bias and the reference back and no settling through
       the filters: 4 us after ``iref`` returns from 8 us of absence the level is within 0.05 mV (dac_wake).
     - noise (the three corners), ``runs/noise_budget/after.txt`` (``make noise-budget``, seven corners, by
       block), ``runs/crossings/results.txt``; dac_start, dac_release, dac_wake, dac_rearm, startup_settled,
       ref_start.
   * - RV14
     - The bandwidth falls with the trim code. Each unit was switched by a PMOS in triode between its drain and
       ``out``, so every unit that was on hung its drain capacitance on ``out``. At ss 1.62 V 85 C high R the
       bandwidth fell from 244 MHz at code 0 to 135 MHz at code 15 (extracted core, release circuit), and from
       283 to 155 MHz at tt.
     - medium
     - Fixed. Each unit is steered by a saturated pair: a low-threshold cascode on ``vcas`` to ``out`` and a dump
       to vss on the unit's enable, so only the cascodes' drains sit on ``out`` at every code. From code 0 to
       code 15 the bandwidth now falls 4.1, 4.2 and 3.8% at tt, slow_cold and fast_hot (283.9 to 272.2,
       283.0 to 271.2 and 276.5 to 265.9 MHz) and 3.9 to 6.8% at the crossings (5.1% at ss 1.62 V 85 C high R, 244.2 to 231.7 MHz), against an aim of
       10%. The ``ac``
       bench prints the bandwidth at codes 0 and 15 beside the figure at the code found. The off cascodes
       still conduct from ``out`` at 1.62 V (QR4).
     - bandwidth (``ac`` prints bw_code0_mhz, bw_code15_mhz and bw_code_change_pct), ``runs/crossings``.
   * - ST1
     - The tester's transimpedance step reads ``mon`` at injector codes 0 and 4. With the trim's 10 MOhm meter the
       step came out 16% low at slow_cold (3.37 kOhm against 3.99 kOhm from ``ac``) and 6% low at ss 1.62 V -40 C
       low R, because above about 1 V the switch runs in weak inversion at 1.62 V and -40 C and the meter's
       0.1 uA sets its drop.
     - medium
     - The step asks for a meter of 1 GOhm or more, which leaves 0.4 mV of drop at 1.06 V. The sequencer holds
       code 4 while ``mon_en`` and ``st`` are high, so the tester can read it at its own pace.
     - injector_zt (``inject`` reads ``mon`` at 1 GOhm): -0.98% at slow_cold and -1.00% at ss 1.62 V -40 C low R
       (``runs/crossings/results.txt``).
   * - ST2
     - Found by reading the routed netlist, not simulated. ``st_done`` decodes the state (DONE is 10, HOLD 11)
       through one and2b cell, and the two state flops sit on different leaves of the clock tree. When ``st``
       falls after a tester step, HOLD goes to IDLE (00) with both bits falling, and if bit 0 falls first
       ``st_done`` passes through DONE for the difference of the two flops' clock arrival and clock-to-Q delays.
     - low
     - The state order is now IDLE, RUN, HOLD, DONE (00, 01, 10, 11), taken with the decoder's move into the
       logic. HOLD to IDLE and RUN to DONE are one-bit changes, and DONE to IDLE passes through no DONE, so
       ``st_done`` can't pulse. ``en_hi`` can still pulse as DONE returns to IDLE, but the gate of latch B passes
       it only while ``clk`` is low, and the state changes on the rising edge.
     - By construction of the encoding. The ``seq`` bench's hold case runs the RTL, which has no such pulse, and
       the self-test's records of ``runs/`` come from the netlist before it.
   * - TR1
     - The monitor switch was a transmission gate with its bodies on the rails. At 1.62 V, -40 C both devices are
       off around 0.9 V, the meter read ``mon`` 42 mV low, the search picked code 15 and the trimmed level was
       +25.7 mV at slow_cold (+44.3 mV worst of 40).
     - high
     - One NMOS 16/0.15 in its own p-well with the body on ``mon``. The pad must not be driven above ``out``.
     - ``trim`` (trim_residual_mv against level_error_mv: ``mon`` 0.34 to 0.75 mV below ``out``), trimmed_level.
   * - TR2
     - The reference had stable low-current states with its start-up released: supply ramps of 3 us to 1 ms left
       vref at 28 to 55 mV, and operating points from a low starting guess stuck in 22 of 240 cases.
     - high
     - The start-up senses whether the amplifier's pair conducts and pulls the amplifier output down until it
       does, and the PNP bases sit about 0.1 V above vss, which keeps the pair on near the working point.
     - The own row ref_start (100 us ramp, 40 samples, every corner) and ``runs/crossings`` (ramps of 100 us and
       1 ms).
   * - TR3
     - The injector, the reference's amplifier and start-up and the DAC's amplifier take their bias from the
       ``iref`` pin, so the injector's current follows it one to one.
     - medium
     - None for the injector: its current is meant to be absolute, from the bias reference of the
       specification, and injector_zt measures the transimpedance through it. The reference and the DAC use
       ``iref`` only to bias their amplifiers: ``iref`` at 8 and 12 uA moves vref by -0.08 and +0.07 mV and the
       level at code 6 by -0.86 and +0.83 mV at tt (schematic).
     - injector_zt.
   * - TR4
     - The reference amplifier's tail left saturation (-36 mV at tt, -90 mV at 85 C), because the PNP emitters
       sat at 0.59 V at 85 C, too low for an NMOS pair.
     - medium
     - The PNP bases sit on a resistor segment to vss, which lifts the emitters by about 0.1 V. The offset
       leg's follower is wider.
     - ``ref_loop`` and ``ref_start`` at every corner.
   * - TR5
     - 2 dB of transimpedance margin missed at ssl, fhls and fast_hot (68.78 to 69.71 dBOhm).
     - medium
     - See RV12: 2 dB at the three corners, not at the low-resistor crossings.
     - zt_dc; ``runs/crossings/results.txt``.
   * - TR6
     - The level window of the plan used the tt span, and over 40 samples the span fell to 187.4 mV at slow_cold.
     - low
     - The step was raised slightly (span 197 mV at slow_cold). Over 40 samples the trimmed level holds within
       7.4 mV at the corners, with the codes 11 to 15 at slow_cold and 1 to 4 at fast_hot.
     - trimmed_level; ``runs/crossings``.
   * - TR7
     - The plan quoted noise at code 6, while it rises with the code (129 nA at ff 1.62 V 85 C low R at code 13).
     - low
     - Every noise figure is now taken at the trimmed code.
     - noise; ``runs/crossings/results.txt``.
   * - TR8
     - The plan's power budget was wrong: the static current at tt rose by 90 uA, not 52.
     - low
     - Restated from ``prbs``: 0.901 mW at tt against 0.807 mW before.
     - supply_power.
   * - TR9
     - The RGC loop margin at ff 1.98 V 85 C high R stays near 53 degrees on the schematic, so the extracted
       figure misses the 8 degree aim there.
     - low
     - Not fixed; see RV12.
     - ``runs/crossings/results.txt``.
   * - QR1
     - A supply dip with the bias present never armed the bypass, since the timer armed on the bias alone: 3 us at
       1.0 V left the level 216 mV low 4 us after the supply returned at slow_cold (101 mV at tt), and it took
       about 40 us to come within 1 mV through the filters.
     - high
     - Fixed. A copy of the converter's current against two sinks from the bias arms the timer while the
       converter runs under about half or over about 1.6 times its current. Dips to 1.0 V and below now leave
       at most 0.03 mV at 4 us. A dip to 1.2 V, under the supply range, with the converter still above half its
       current, is not seen at tt, fast_hot and ss 1.62 V 85 C high R: 4 to 56 mV low at 4 us, within 0.33 mV at
       24 us. Not fixed, since a narrower window would trip on the spread of the ratio it compares (2.65 to 3.5
       over the corners) and on mismatch.
     - The own row dac_dip (3 us at 1.0 V, every corner); ``runs/bypass_rearm/results.txt`` for dips of 0.3 to
       1.2 V and 1 to 10 us.
   * - QR2
     - A loss of ``iref`` of 2.2 to 2.9 us collapsed the reference while the bias copy still held the timer, and
       the level stood 56 mV high at 4 us at ss 1.62 V 85 C high R (13 mV at slow_cold). At 2.9 us the timer's
       capacitor was only partly emptied and ``byp`` let go 1.46 us after ``iref`` returned, 352 mV high. Losses
       of 1 to 2 us left 1.2 to 3.3 mV at 4 us at every corner.
     - high
     - Fixed by the converter's window (QR1). Losses of 1 to 8 us leave at most 0.07 mV at 4 us at ss 1.62 V 85 C
       high R, slow_cold, tt and tt at 1.62 V, and 0.5 us leaves 0.44 mV.
     - The own row dac_short_loss (2.5 us, every corner; 12.98 mV at slow_cold on the previous DAC); dac_wake
       (8 us); ``runs/bypass_rearm/results.txt`` for 0.5 to 8 us.
   * - QR3
     - Slow supply ramps. The timer let go during a 30 us ramp at slow_cold with ``vref`` at 0.48 V, 14.1 mV off
       4 us after the ramp. The datasheet's wait of 3 us rested on a 1 us ramp.
     - medium
     - Partly fixed. The window holds the timer while the reference overshoots with the converter in its
       headroom, so ramps of 1 to 30 us and of 1 ms stay within 0.6 mV at 4 us. Ramps of 50 to 200 us still let
       go at a supply of 1.25 to 1.45 V with ``vref`` 0.3 to 0.48 V high and the converter short of headroom
       inside its window: up to 11.6 mV off at 4 us (slow_cold, 50 us), within 0.06 mV at 24 us. The power-up
       procedure waits 25 us after the supply reaches its value.
     - ``runs/bypass_rearm/results.txt`` (ramps of 10 us to 1 ms at slow_cold, ss 1.62 V 85 C high R and tt);
       dac_start and startup_settled for the 1 us ramp.
   * - QR4
     - An off cascode is cut off from its drain side only. Where ``out`` rises above ``vcas`` plus a threshold
       at 1.62 V, the off unit draws current out of ``out``: 89 nA at 1.1 V and 614 nA at 1.2 V per unit at ss
       1.62 V 85 C high R, which costs the transimpedance 0.42% at 40 uA and 2.5% at 70 uA at code 11.
     - low
     - Not fixed. Driving K's gate to vdd in an off unit removes it and needs a second enable for each unit; it is
       left for the drawn DAC.
     - zt_dc and injector_zt at the corners and crossings (the loss stays within their margins).
   * - QR5
     - ngspice counts the kit's 2 kOhm/sq poly (res_xhigh_po) as noiseless, because the kit models its body as a
       resistor of voltage-dependent value, and applies none of its temperature coefficient. The printed budget
       left out RF and RF2: 85.5 nA at tt with plain resistors of the same value against 79.2 nA printed.
     - medium
     - Fixed. RF and RF2 are on res_high_po (0.35/350 and 0.35/390 um), and the gate nodes carry 6.6 pF MOS
       capacitors so that the resistors' kT/C stays small (RF2 13.7 nA at tt).
     - noise; ``runs/noise_budget/after.txt``.
   * - QR6
     - The design notes disagreed with the netlist: the filter corners (42 to 62 and 28 to 40 kHz measured, not
       17 and 25), the timer's current (0.19 to 0.22 uA), an off unit's drain (0.67 to 1.04 V) and ``out`` at
       70 uA and 1.62 V (1.18 to 1.23 V).
     - low
     - Fixed. The notes give the figures of the present circuit.
     - By reading.
   * - QR7
     - ``byp`` fell twice 30 to 100 ns apart with 20 mV of supply ripple at 5 to 20 MHz at tt, because the
       inverter had a gain of 77 to 145 and no hysteresis.
     - low
     - Fixed. A Schmitt trigger drops ``byp``: one fall with 20 to 100 mV of ripple at 1 to 20 MHz at tt.
     - ``runs/bypass_rearm/results.txt``.
   * - QR8
     - Under ngspice's model check, which the sign-off runs turn off, the dumps (2/0.15) at ff had A2 above 1 and
       negative Pdibl1 and Pdibl2, and the bypass switches (0.42/0.15) a negative Eta0 at ss.
     - low
     - Partly fixed. The dumps are 2/0.18 and the switches 0.42/0.18, clean at ss, tt and slow_cold. At ff the
       switches' bin still gives Eta0 = -0.0056, and the units and the diode (pfet_01v8 at L = 2, as in the
       release) give Eta0 = -0.00037. Waived as small negative values of a DIBL term.
     - A model-check run at tt, slow_cold, fast_hot and ss 1.62 V 85 C high R (``runs/bypass_rearm/results.txt``).
   * - QR9
     - ``dac_start`` and ``dac_wake`` measured at the transient's last point, so under ``--at t_on=...`` the
       measure failed and the rows read "not measured".
     - low
     - Fixed. Both run 100 ns past the late check, as ``dac_dip`` does.
     - dac_start, dac_wake.
   * - QR10
     - Layout readiness: the units are single 18.38 um fingers against the diode's sixteen fingers of 9.19 um,
       and the filter resistors are long.
     - low
     - Open for the drawn DAC: units as two fingers of 9.19 um in a common-centroid array with dummies, each pair
       beside its unit, the resistors folded.
     - The drawn DAC's LVS and rows.
   * - QR11
     - Margins found holding: the units keep 0.28 to 0.33 V across them against 0.09 to 0.12 V of saturation
       voltage; an off unit leaks at most 0.9 nA into ``out``; a code step of 7 to 8 and back overshoots by at
       most 0.4 mV and settles in 1.3 to 4.3 ns; the held gates sit within 1.3 uV of their diodes at 85 C;
       the converter loop keeps 74 to 77 degrees.
     - low
     - None needed.
     - dac_loop_pm, trim_step, ``runs/trim_settle``.
   * - QD1
     - With only the cascodes' drains on ``out``, the latches' threshold copy no longer matched the source
       impedance of ``out``: ``prbs`` gave kick_decision_mv of 7.0, 5.3 and 8.5 mV at tt, slow_cold and fast_hot
       against 2.4, 1.8 and 2.9 mV before, with 0 errors and an eye of at least 128.9 mV.
     - medium
     - Fixed. The copy's gate capacitor went from 11.5/2 to 9.5/2, the best of 7, 9.5, 11.5 and 14 um in ``prbs``
       at tt and fast_hot (3.7 and 4.6 mV at 9.5 um).
     - ``prbs`` (kick_decision_mv) at the corners and crossings; the selftest margins.
   * - QD2
     - A trim code step from 0 to 15 lifts the fifteen unit drains from the dump's level (about 0.85 V) to the
       cascodes' source (about 0.3 V under vdd), and their gate-drain capacitance kicks the filtered unit gate.
       The level then creeps up through the gate filter and comes within 1 mV 3.2 to 4.4 us after the step at
       the three corners. The step from 15 to 0 settles in 3.6 to 5.4 ns, since the units' current then goes to
       the dumps.
     - low
     - Not fixed. The trim is static, and the tester reads ``mon`` at its own pace (the datasheet asks for 10 us
       after a code step). Dump gates driven to ``vcas`` instead of vss would hold the off drains where the on
       drains sit, and are left for the drawn DAC with QR4.
     - ``runs/trim_settle`` (20 us at each code; its own limit of 1 us for the step up is missed).
   * - DC1
     - The 2.64 kOhm screen ignored injector mismatch (sigma 2.7%); ``data``, said low from the first clock
       edge, reads high at fast_hot after a discharged start.
     - medium
     - 2.72 kOhm screen; power-up text narrowed.
     - ``inject`` over 40 samples; discharged start not run.
