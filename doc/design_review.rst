Design review
=============

The architecture was reviewed against the requirements before design work (DR rows), again in a second reading
(SR rows), then the first whole receiver was read and run at the corners and crossings (RV rows), and the changed
plan of the input stage, the output level and the trim DAC was read by a reviewer with no part in it (CR rows).
The release's plan of the absolute dark level, the unary trim and the monitor switch was read and run the same
way (TR rows). A case met while the self-test's sequence and its tester step were built is an ST row.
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
       ss_low_rc, with least margins of 18.6 mV for latch B at code 0 at ff_high_rc and 16.4 mV at code 2 at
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
