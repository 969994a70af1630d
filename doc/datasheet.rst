BioIsoLink receiver
===================

BioIsoLink is the receive side of an optical isolation barrier in SKY130. An on-chip photodiode of 1 pF drives
an inductorless transimpedance front end, and two StrongARM latches clocked at 100 MHz slice its output into
100 Mb/s data. A 4-bit current DAC referred to an on-chip bandgap trims the dark level of the output, and a 3-bit
current injector at the input lets an on-chip sequencer check the whole chain from one tester pin. The receiver runs from one supply of 1.62 V
to 1.98 V and takes its bias from a 10 uA reference current.

.. code-block:: text

              photodiode                                       vthm  vthh   clk
               1 pF, I(t)                                        |     |     |
     pd  ------+---->[ rgc_input ]--n1-->[ mirror_stage ]--out--+-->[ window_comparator ]--> data
               |      regulated          level-shifted          |     latch A, latch B   --> above
               |      cascode            mirror, poly load      +--[ monitor ]--> mon     ^ en_hi
          [ injector ]<-- inj[2:0] --+              [ trim_dac ]<-- u[15:1]      ^ mon_en
           10 uA units               |               unary, vref/Rset units
                                     |                     ^ vref
     iref -->[ bias_dist ]--> nbias, pbias --> [ reference ]   [ rx_logic ]<-- st, rst_n, clk, trim[3:0]
                                                 bandgap        sequencer, --> st_done, st_pass
                                                                  decoder  --> inj[2:0], en_hi, u[15:1]

The input stage is a feedforward regulated cascode whose booster lowers the input impedance, so the 1 pF
photodiode does not set the bandwidth. A PMOS mirror with a level-shifted diode copies the current into a poly
load. The load's divider gives 0.30 of the supply, and the DAC adds an offset current and 0 to 15 unit currents,
all referred to a bandgap and to a resistor on the load's poly, so that the dark level of ``out`` can be set near
0.9 V at every corner. Light raises ``out`` by about 3.6 kOhm times the photocurrent. A test switch joins ``out``
to the pin ``mon`` for the trim. Latch A compares ``out`` with ``vthm`` on the rising clock edge and
gives ``data``. Latch B compares ``out`` with ``vthh`` after the falling edge and gives ``above`` to the
sequencer, and runs only in self-test.

Pins
----

=====================  ===========  ============================================================================
Pin                    Type         Function
=====================  ===========  ============================================================================
vdd, vss               supply       1.62 V to 1.98 V
pd                     analog in    photodiode cathode (node ``in``), anode on vss
iref                   analog in    10 uA reference current into the receiver
vthm                   analog in    data threshold, 0.97 V at the trim supply
vthh                   analog in    self-test threshold, 0.935 V at the trim supply
mon_en                 in           closes the test switch from ``out`` to ``mon`` while high, and makes
                                    ``st`` hold injector code 4
clk                    in           100 MHz sampling clock
trim0 to trim3         in           static dark-level trim code, trim0 the least significant bit
st                     in           self-test start, active high, may change at any time
rst_n                  in           asynchronous reset of the sequencer, active low
data                   out          sliced data, valid after the rising clock edge
st_done, st_pass       out          self-test finished, and its result
mon                    analog out   ``out`` through the test switch, for the trim; open or on vss otherwise
=====================  ===========  ============================================================================

Operating conditions
--------------------

=================================  ======================================================================
Condition                          Value
=================================  ======================================================================
supply                             1.62 V to 1.98 V
temperature                        -40 C to 85 C
reference current                  10 uA into ``iref``
clock                              100 MHz, 50% duty cycle, edges of 100 ps or faster through 50 Ohm
photodiode                         1 pF, 0 uA (dark) to 40 uA (light) at 100 Mb/s
load on ``out``                    the window comparator, the open test switch and 30 fF
thresholds                         ``vthm`` 0.97 V and ``vthh`` 0.935 V at the trim supply, each driven
                                   through 1 kOhm or less, and following 0.30 of any later supply change
``mon``                            a DC meter of 10 MOhm or more (1 GOhm or more for the transimpedance
                                   step) and up to 2 pF while ``mon_en`` is high, never driven above ``out``
=================================  ======================================================================

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three sign-off corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). Typical is tt. Every figure is taken at the trim code
that the part's own search through ``mon`` finds. The source column says which netlist
made each figure and which bench. "Extracted" is the receiver with rgc_input and mirror_stage extracted from
their layout (capacitance only) and every other block as its schematic, in the sign-off run ``signoff run
signoff/bioisolink.toml --release`` (``runs/release/result.txt``), whose figures the CI run of ``make test``
repeats. "Model" is the Verilog-A front end fitted at each corner in the same run. Figures that name a folder of
``runs/`` come from that record. Rows with 40 samples give the range over 40 fixed mismatch samples. Two rows
come from runs before the quiet DAC, whose blocks they do not involve: ``vref`` and the drop from ``out`` to
``mon`` (the reference, the switch and the level at the code found are unchanged).

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 8 25

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - DC transimpedance, 1 pF photodiode
     - 70.16
     - 71.23
     - 72.01
     - dBOhm
     - extracted, ``ac``
   * - -3 dB bandwidth, 1 pF photodiode, 0 and 40 uA
     - 273
     - 279
     - 279
     - MHz
     - extracted, ``ac``
   * - change of the bandwidth from trim code 0 to 15
     - -4.2
     - -4.1
     - -3.8
     - %
     - extracted, ``ac``
   * - peaking of the transimpedance
     - 0
     - 0
     - 0.38
     - dB
     - extracted, ``ac``
   * - input-referred noise, 1 kHz to 60 MHz (estimate from ``.noise``)
     - 80.4
     - 82.2
     - 84.9
     - nA rms
     - extracted, ``noise``
   * - phase margin of the regulated-cascode loop, 0 and 40 uA
     - 53.7
     - 53.7
     - 59.5
     - deg
     - extracted, ``loop``
   * - DC gain of the regulated-cascode loop
     - 7.79
     - 9.41
     - 10.10
     - dB
     - extracted, ``loop``
   * - phase margin of the mirror loop, 0 and 40 uA
     - 59.3
     - 59.3
     - 61.3
     - deg
     - extracted, ``mirror``
   * - PRBS7 errors at 100 Mb/s, 0 to 40 uA
     -
     - 0
     - 0
     - bits
     - extracted, ``prbs``
   * - vertical eye opening at the slicer input
     - 129
     - 146
     - 154
     - mV
     - extracted, ``prbs``
   * - supply power while receiving
     -
     - 0.959
     -
     - mW
     - extracted, ``prbs``
   * - dark level of ``out`` after trim, 40 samples
     - -6.4
     -
     - 7.0
     - mV from 0.9 V
     - extracted, ``trim``
   * - dark level of ``out`` before trim (code 7), 40 samples
     - -106
     -
     - 80
     - mV from 0.9 V
     - extracted, ``trim``
   * - trim DAC step, largest
     - 12.97
     - 13.39
     - 13.58
     - mV
     - extracted, ``dac``
   * - trim DAC step, largest over 40 samples
     - 12.63
     -
     - 14.25
     - mV
     - extracted, ``dac``
   * - trim DAC span, code 0 to 15
     - 194
     - 201
     - 203
     - mV
     - extracted, ``dac``
   * - ``vref``
     - 182.9
     - 183.8
     - 184.2
     - mV
     - extracted, ``ref_start`` before the quiet DAC (the reference is unchanged)
   * - settling of ``out`` to 1 mV after a code step of 0 to 15
     - 3.2
     - 4.2
     - 4.4
     - us
     - extracted, ``runs/trim_settle``
   * - settling of ``out`` to 1 mV after a code step of 15 to 0
     - 3.6
     - 4.2
     - 5.4
     - ns
     - extracted, ``runs/trim_settle``
   * - drop from ``out`` to ``mon`` into a 10 MOhm meter
     - 0.34
     - 0.39
     - 0.75
     - mV
     - extracted, ``trim`` before the quiet DAC
   * - injector transimpedance at code 4 against the photodiode, read at ``mon``
     - -0.98
     - -0.41
     - -0.41
     - %
     - extracted, ``inject``
   * - distance from the operating point 3 us after a 1 us supply ramp
     -
     - 0.18
     - 0.39
     - mV
     - extracted, ``startup``
   * - model bandwidth against the extracted core
     - -1.7
     - -1.3
     - -0.6
     - %
     - model, ``model``
   * - model DC transimpedance against the extracted core
     - -0.97
     - -0.95
     - -0.84
     - %
     - model, ``model``
   * - Q factor of a 32,767-bit PRBS15 with input noise
     - 81
     - 91
     - 105
     -
     - model, ``runs/model_prbs``

The self-test passes at the three corners and at every crossing of supply, transistor and resistor corners, and
with a trim found at 1.8 V it passes at 1.62 V and 1.98 V, where PRBS7 also runs free of errors (``selftest``,
``prbs``, extracted, and ``runs/crossings``). The noise figure is an estimate, because
ngspice has no periodic noise analysis and its devices are silent in transient. The Q factor is set by the
spread that intersymbol interference leaves at the decision instant, and the bit error ratio that it implies
lies below 1e-1000 at every corner. The bandwidth at trim code 15 lies within 4.2% of that at code 0 at the three
corners and within 6.8% at every crossing, since the DAC's units are steered and only their cascodes' drains sit
on ``out`` (``ac``, ``runs/crossings``).

One row of the specification is not met. The trim span reaches 194 mV at slow_cold, 201 mV at tt and 203 mV at
fast_hot against 240 mV, because fifteen steps of at most 16 mV reach 240 mV only if every step is exactly 16 mV,
and the step is set near 13.6 mV so that the largest step over 40 mismatch samples, a row of the project's own
(at most 16 mV), stays under 15 mV. The trimmed level holds within 7.5 mV of 0.9 V at every corner and crossing
over 40 samples.

The receiver logic (the sequencer and the trim decoder), through the stock OpenROAD flow at a 10 ns clock
(``flow``), routes with no violation, with a worst setup slack of 0.30 ns and hold slack of 0.56 ns at the slow
corner and 1.02 ns and 0.16 ns at the fast corner,
each with a 5% derate. The drawn blocks take 858.8 um2 (rgc_input) and 1018.6 um2 (mirror_stage).

Noise budget
~~~~~~~~~~~~

The input-referred noise in the dark, 1 kHz to 60 MHz, summed by block in quadrature from each device's
contribution to ``.noise`` at the code that the part's own search finds (``make noise-budget``,
``runs/noise_budget/after.txt``, with rgc_input and mirror_stage extracted and the rest as schematics). The release
before the quiet DAC is in ``runs/noise_budget/before.txt``. The reference reaches ``out`` only through the DAC's
gate filters, and the DAC's own noise is mostly that of its four offset copies and the filter resistors' kT/C.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - Total
     - mirror_stage
     - rgc_input
     - trim_dac
     - reference
     - Total before
   * - tt
     - 81.8
     - 55.8
     - 41.3
     - 39.5
     - 17.0
     - 97.0
   * - slow_cold
     - 79.7
     - 52.4
     - 39.5
     - 41.5
     - 17.3
     - 96.3
   * - fast_hot
     - 84.9
     - 59.8
     - 43.3
     - 37.9
     - 16.7
     - 96.8
   * - ff 1.62 V 85 C low R
     - 95.0
     - 61.7
     - 43.4
     - 51.1
     - 26.2
     - 120.2
   * - ss 1.62 V -40 C low R
     - 88.0
     - 55.2
     - 40.3
     - 49.6
     - 24.3
     - 114.8
   * - ff 1.98 V 85 C high R
     - 78.0
     - 56.6
     - 42.3
     - 30.9
     - 11.0
     - 85.4
   * - ss 1.62 V 85 C high R
     - 85.6
     - 57.5
     - 42.5
     - 42.8
     - 18.8
     - 102.9

Figures are nA rms. bias_dist adds 4 to 6 nA, and the rest less than 0.2 nA. With 40 uA of light the totals
differ by at most 1.3 nA, and the noise row takes the larger of the two (82.2, 80.4 and 84.9 nA at the three
corners). ngspice counts no noise in the kit's 2 kOhm/sq poly, so the DAC's filter resistors are on the
load's poly, whose noise it counts.

Typical curves
--------------

.. figure:: plots/transimpedance.png

   Transimpedance against frequency in the dark at the three corners, with the core extracted (``ac``).

.. figure:: plots/noise_density.png

   Input-referred noise density in the dark at the three corners, with the core extracted (``noise``).

.. figure:: plots/eye_tt.png

   PRBS7 eye at the slicer input at tt, 0 to 40 uA at 100 Mb/s, with the core extracted (``prbs``).

.. figure:: plots/trim_levels.png

   Dark level of ``out`` against the trim code at the three corners, with the core extracted (``dac``).

Thresholds
----------

``vthm`` must lie between the dark level and the light level of ``out``. ``vthh`` sits 35 mV above the dark
level, about one injector unit, where latch B can tell code 2 of the injector from code 0 in every good part. The dark level follows 0.30 of any supply change after the trim,
at every code, so both thresholds must follow 0.30 of the same change, for example from a divider between the
supply and a reference. The rest of the level and the trim step are referred to the on-chip bandgap and do not
follow the supply.

Tester procedure
----------------

Power-up
~~~~~~~~

Hold ``rst_n`` low and ``st`` low, keep the photodiode dark, and start the clock. After the supply reaches its
value, wait at least 25 us. 3 us after a supply ramp of 1 us the operating point lies within 0.39 mV of its final
value at every corner (``startup``), while the DAC's gate filters are still bypassed. A timer of the DAC lets the
bypass go 7.9 to 11.9 us after the bias appears (``dac_start``, corners and crossings), which moves the level by
less than 0.01 mV. Ramps of 50 to 200 us can let the bypass go while the reference still stands high at a low
supply, and leave the level up to 11.6 mV off 4 us after the ramp and within 0.06 mV at 24 us
(``runs/bypass_rearm``), hence the wait of 25 us. The bandgap was shown to start from supply ramps of 1 us,
100 us and 1 ms (``startup``, ``ref_start``, ``runs/crossings``). Hold ``mon_en`` low. ``data`` is valid only
after this wait. From a discharged start, with ``iref`` applied together with a supply ramp of 1 us, ``data``
reads high in the dark for a time after the supply is up at fast_hot, while the reference comes down from its
start-up overshoot with the DAC's filters bypassed. Release ``rst_n`` away from a rising clock edge.

The bypass arms again whenever the bias current is absent, or the DAC's converter runs under about half or over
about 1.6 times its current, as after a dip of the supply or a restart of the reference. The level is then
within 0.12 mV of its operating point 4 us after ``iref`` returns from an absence of 1 to 8 us or the supply
returns from 3 us at 1.0 V (``dac_wake``, ``dac_dip``, corners and crossings, and ``runs/bypass_rearm``), and
within 0.44 mV after an absence of 0.5 us. A dip to about 1.2 V, under the
supply range, that leaves the converter above half its current is not seen, and the level then needs up to
24 us to come within 0.33 mV.

Trim
~~~~

With the photodiode dark and ``rst_n`` low, raise ``mon_en`` and read ``mon`` with a DC meter of 10 MOhm or more.
Set each code from 0 to 15 on ``trim0`` to ``trim3``, read ``mon`` at each, keep the code whose level lies
nearest 0.9 V, and lower ``mon_en``. The switch passes ``out`` to ``mon`` with a drop of at most 1 mV into a
10 MOhm meter. After a code step ``out`` settles within 1 mV in a few nanoseconds when units turn off, and in up
to 4.4 us when units turn on (code 0 to 15, ``runs/trim_settle``), so read ``mon`` 10 us or more after each code
step. Every bench of the sign-off trims the part this way. A part trims to codes 6 to 9 at
1.8 V and 27 C, to 11 to 15 at the slow corner and to 1 to 4 at the fast corner. The code is held afterwards, and
the thresholds then follow the supply as above.

Transimpedance
~~~~~~~~~~~~~~

The tester measures the transimpedance through the injector. With the trim code set, the photodiode dark and
``rst_n`` high, raise ``mon_en`` and read ``mon`` with a DC meter of 1 GOhm or more (V0). ``mon_en`` is read as a
static pin, so it must be high before ``st`` rises and stay high until ``st`` falls. Raise ``st``: with
``mon_en`` high the sequencer holds injector code 4 (40 uA) from the third rising clock edge that sees ``st``,
with latch B idle and no result. Read ``mon`` again (V4), then lower ``st`` and ``mon_en``. The transimpedance is
(V4 - V0)/40 uA, and the part meets the 68 dBOhm limit (2.51 kOhm) if it reads 2.72 kOhm or more, which allows
three sigma for the mismatch of the injector's units against the photodiode (sigma 2.7%, ``inject`` over
40 samples at ss 1.62 V -40 C low R). Good parts read 3.68, 3.97 and 3.28 kOhm at tt, slow_cold
and fast_hot, and 2.93 to 4.47 kOhm over the crossings (``inject``, ``runs/crossings``). A meter of only 10 MOhm
reads the step up to 16% low at 1.62 V and -40 C, where the switch runs in weak inversion above about 1 V.

Self-test
~~~~~~~~~

With the trim code set, the photodiode dark, ``mon_en`` low and ``rst_n`` high, raise ``st`` and hold it. The
sequencer synchronises ``st`` in two flops, raises ``en_hi`` to run latch B, and sets the injector to codes 0, 2
and 4 (0 uA, 20 uA and 40 uA) in turn. For each code it waits 16 cycles and samples ``data`` and ``above`` on the
next 4 cycles. ``st_done`` rises 63 clock cycles after the first rising edge that sees ``st`` high, 630 ns at
100 MHz, and stays high with ``st_pass`` until ``st`` falls. Lowering ``st`` at any time returns the sequencer to
idle, with the injector off, latch B idle and both results low.

====  =========  ====================  ========================  =========================
Code  Injector   ``out``               ``data`` (``vthm``)       ``above`` (``vthh``)
====  =========  ====================  ========================  =========================
0     0 uA       0.9 V                 0                         0
2     20 uA      0.9 V + 20 uA x Zt    not read                  1
4     40 uA      0.9 V + 40 uA x Zt    1                         1
====  =========  ====================  ========================  =========================

``st_pass`` is high only if every sample read its value. ``vthm`` lies 70 mV and ``vthh`` 35 mV above the dark
level. Code 2 must lift ``out`` above ``vthh`` and code 4 above ``vthm``, so the self-test passes a transimpedance
above 1.75 kOhm before margins, and it has no upper edge. ``data`` is not read at code 2, because code 2 lies within
the margin budget of ``vthm`` for some good parts (58 to 91 mV above the dark level over the crossings).

Every decision must keep its distance from the threshold against the trim residual, the latch's offset, its error
at the decision instant, the mismatch of the injector's units and, in the rows with the supply moved after trim,
the share of that move that the thresholds do not follow. The budget below takes each term at its worst over the
corners, the crossings and 40 mismatch samples. The distance is that of a good part with no residual at the
condition where the decision binds.

==========================  =========  ========  ========  ========  ========  =====  ======
Decision                    Distance   Residual  Offset    Instant   Units     Drift  Left
==========================  =========  ========  ========  ========  ========  =====  ======
latch A at code 0, reads 0  70         7.4       9.7       0         0         5.8    47.1
latch B at code 0, reads 0  35         7.4       9.7       9.3       0         0      8.6
same, 1.98 V after trim     35         7.4       9.7       7.6       0         5.8    4.5
latch B at code 2, reads 1  23.6       7.4       9.7       0.2       5.1       0      1.2
latch A at code 4, reads 1  47.2       7.4       9.7       2.9       10.2      0      17.0
latch B at code 4, reads 1  82.2       7.4       9.7       0         10.2      0      54.9
==========================  =========  ========  ========  ========  ========  =====  ======

All figures are in mV. The distance of the decisions at codes 2 and 4 is taken at ss 1.62 V -40 C low R (2.93
kOhm through the injector), and the other terms come from these runs: the residual from ``trim`` over 40 samples at
the corners and crossings, the offset as 2.25 sigma (the expected largest of 40 samples for the sigma of 4.3 mV
over 40 samples at tt), the drift from ``selftest`` at tt with the trim found at 1.8 V, the error at the instant
from ``selftest`` at the corners and crossings (the distance of ``out`` from the copied threshold at the operating
point before the sequence, moved by the code's step from ``inject``, less the margin that the bench prints; taken
as 0 where it adds margin), and the units from ``inject``
over 40 samples at ss 1.62 V -40 C low R (code 4 lies -8.7 to +3.4% from the photodiode). The self-test passes at
the three corners, at every crossing (``runs/crossings``) and in 40 of 40 samples at each of fast_hot,
ff 1.98 V 85 C high R and ss 1.62 V -40 C low R (``runs/selftest_mismatch``). The least margins over those
samples, which hold every term but the latch's offset, are below.

=============================  =========  =========  =========  =========  =========
Condition, 40 samples          A, code 0  B, code 0  B, code 2  A, code 4  B, code 4
=============================  =========  =========  =========  =========  =========
fast_hot                       63.5       22.8       24.9       49.3       88.8
ff 1.98 V 85 C high R          63.1       18.5       52.7       95.5       140.1
ss 1.62 V -40 C low R          64.1       27.0       16.3       33.4       70.2
=============================  =========  =========  =========  =========  =========

The 40-sample margins above come from ``make selftest-mismatch`` on the quiet DAC. The budget and the edges
below were taken before it, with the release's triode-switched units and the latches' threshold copy at 11.5/2,
and were not derived again. With the present DAC and copy the nominal margins at the corners and crossings (``selftest``, ``runs/crossings``) lie
within 13 mV of those before, the largest change at fast_hot, where the trim code found moved from 2 to 3 (a shift
that the residual term covers). The least are 21.2 mV for latch B at code 2 at ss 1.62 V -40 C low R (21.6 mV
before) and 20.1 mV for latch B at code 0 at tt with the supply at 1.98 V after a trim at 1.8 V. The error at
the decision instant is now 3.7, 4.4 and 4.6 mV at tt, slow_cold and fast_hot and at most 7.1 mV at the
crossings (``prbs``, kick_decision_mv).

The self-test screens gross loss of gain, not the 68 dBOhm limit, which the transimpedance step above screens.
Between the least good part (2.93 kOhm) and a part at the limit (2.51 kOhm) code 4 moves ``out`` by only 17 mV,
less than the budget. A part fails for certain when latch A at code 4 reads 0 with every term of the budget against
it (the residual, the offset, the units at +3.4% and the corner's error at the instant, kick_decision_mv of
``prbs``: 2.4, 1.8 and 2.9 mV before the quiet DAC), that is below the lower edge in the table, and every part above 2.86 kOhm passes. A part between the two may
pass or fail. Both edges are given as the transimpedance that the tester's step reads through the injector.

===========  ===========  =============
Corner       Lower edge   Lower edge
===========  ===========  =============
tt           1.22 kOhm    61.7 dBOhm
slow_cold    1.24 kOhm    61.8 dBOhm
fast_hot     1.21 kOhm    61.6 dBOhm
===========  ===========  =============

The self-test sees the defects in the table below, which come from ``make selftest-coverage`` at tt
(``runs/selftest_coverage``), each planted in a copy of the design. A dead injector bit 0 is not seen, because no
threshold between code 1 and code 0 keeps the budget in every good part (half a unit is 14.6 mV at
ss 1.62 V -40 C low R), so no code of the sequence sets bit 0. The tester's transimpedance step does not see it
either, since code 4 does not use bit 0. The self-test does not measure the bandwidth.

=====================================================  ========  ==============================================
Defect                                                 Result    Decision that reads the wrong way
=====================================================  ========  ==============================================
injector bit 0 open                                    missed    none
injector bit 1 open                                    seen      latch B at code 2
injector bit 2 open                                    seen      latch A and latch B at code 4
latch A's output stuck low                             seen      latch A at code 4
latch B's output stuck high                            seen      latch B at code 0
signal path cut at the drain of M3                     seen      latch B at code 2, both latches at code 4
load low, 0.77 kOhm at tt, dark level still trimmed    seen      latch B at code 2, both latches at code 4
=====================================================  ========  ==============================================

Behavioural model
-----------------

``model/afe_model.va`` is a continuous-time Verilog-A model of the front end with the ports of ``afe``. It
compiles with OpenVAF and loads into ngspice as OSDI. Its defaults are the fit at tt, and ``bioisolink/model_bench.py``
fits it to the drawn blocks at any corner and at the trim code that the core's search finds. The model is linear
about its operating point, so the bench fits it at 0 uA and at 40 uA and compares the lower bandwidth of the two
with the core's. Its dark level is k_div vdd + r_eq (i_off + code i_unit), with an offset and a unit current that do
not follow the supply, and ``mon`` follows ``out`` through a conductance while ``mon_en`` is high.

Layout
------

.. figure:: plots/rgc_input_layout.png

   rgc_input, 858.8 um2.

.. figure:: plots/mirror_stage_layout.png

   mirror_stage, 1018.6 um2, with M8 and M9 in one common-centroid row.
