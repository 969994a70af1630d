Design review
=============

The architecture was reviewed against the requirements before design work, and again in a second reading. Each row
is a case that broke it, with the fix that the design carries and the bench or run that shows it. Figures are from
the schematic sign-off run (``make test``) unless another run is named.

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
     - ``ac`` prints the margins of M3 and M6 and the source-drain voltages of M8 and M9 at injector code 7. ``mirror`` holds mirror_loop_pm at
       every corner. ``python3 -m bioisolink.headroom`` prints the stacks from the gm/ID tables.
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
     - ``dac`` and ``trim`` at every corner. The crossings have not been run yet.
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
     - The longest runs are ``prbs`` and ``selftest`` (21.2 and 16.0 minutes at tt on one core), and most of each
       went on the supply ramp and the settling of the bias filters at the 100 ps step limit.
     - medium
     - Both benches start from the operating point of their trim search, with ten and nine clock edges of
       lead-in, and take 9.5 and 7.4 minutes at tt. The ``startup`` bench keeps the ramp, with a 1 ns step limit
       and the clock only in its last 20 cycles, and takes about 2 minutes.
     - ``startup`` (startup_settled, startup_dark) at every corner. The run logs of ``prbs`` and ``selftest``.
   * - SR1
     - A part trimmed at 1.8 V with a fixed ``vthm`` sees its dark level move by 0.39 of any later supply change,
       so at 1.98 V the dark level meets the threshold.
     - high
     - The thresholds must follow 0.39 of any supply change after trim, as the pins table states. The benches
       apply that rule.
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
