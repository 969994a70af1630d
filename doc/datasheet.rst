BioIsoLink receiver
===================

BioIsoLink is the receive side of an optical isolation barrier in SKY130. An on-chip photodiode of 1 pF drives
an inductorless transimpedance front end, and two StrongARM latches clocked at 100 MHz slice its output into
100 Mb/s data. A 4-bit current DAC trims the dark level of the output, and a 3-bit current injector at the input
lets an on-chip sequencer check the whole chain from one tester pin. The receiver runs from one supply of 1.62 V
to 1.98 V and takes its bias from a 10 uA reference current.

.. code-block:: text

              photodiode                                       vthm  vthh   clk
               1 pF, I(t)                                        |     |     |
     pd  ------+---->[ rgc_input ]--n1-->[ mirror_stage ]--out--+-->[ window_comparator ]--> data
               |      regulated          level-shifted          |     latch A, latch B   --> above
               |      cascode            mirror, poly load      |          ^ en_hi
          [ injector ]<-- inj[2:0] --+              [ trim_dac ]<-- trim[3:0]
           10 uA units               |               4-bit, vdd/Rset units
                                     |
     iref -->[ bias_dist ]--> nbias, pbias           [ selftest_seq ]<-- st, rst_n, clk
                                                      kit cells     --> st_done, st_pass

The input stage is a feedforward regulated cascode whose booster lowers the input impedance, so the 1 pF
photodiode does not set the bandwidth. A PMOS mirror with a level-shifted diode copies the current into a poly
load, and the load's divider and the DAC current set the dark level of ``out`` near 0.9 V. Light raises ``out``
by about 3.5 kOhm times the photocurrent. Latch A compares ``out`` with ``vthm`` on the rising clock edge and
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
vthh                   analog in    window threshold, 1.085 V at the trim supply
clk                    in           100 MHz sampling clock
trim0 to trim3         in           static dark-level trim code, trim0 the least significant bit
st                     in           self-test start, active high, may change at any time
rst_n                  in           asynchronous reset of the sequencer, active low
data                   out          sliced data, valid after the rising clock edge
st_done, st_pass       out          self-test finished, and its result
out                    analog out   transimpedance output, for observation and trim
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
load on ``out``                    the window comparator and 30 fF
thresholds                         ``vthm`` 0.97 V and ``vthh`` 1.085 V at the trim supply, each driven
                                   through 1 kOhm or less, and following 0.53 of any later supply change
=================================  ======================================================================

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three sign-off corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). Typical is tt. The source column says which netlist
made each figure and which bench. "Extracted" is the receiver with rgc_input and mirror_stage extracted from
their layout (capacitance only) and every other block as its schematic, in the sign-off run ``signoff run
signoff/bioisolink.toml --release`` (``runs/release/result.txt``), whose figures the CI run of ``make test``
repeats. "Model" is the Verilog-A front end fitted at each corner in the same run. Figures that name a folder of
``runs/`` come from that record.
Rows with 40 samples give the range over 40 fixed mismatch samples.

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
     - 69.62
     - 70.77
     - 71.65
     - dBOhm
     - extracted, ``ac``
   * - -3 dB bandwidth, 1 pF photodiode, 0 and 40 uA
     - 261
     - 286
     - 301
     - MHz
     - extracted, ``ac``
   * - peaking of the transimpedance
     - 0
     - 0.04
     - 0.47
     - dB
     - extracted, ``ac``
   * - input-referred noise, 1 kHz to 60 MHz (estimate from ``.noise``)
     - 69.9
     - 74.7
     - 80.1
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
     - 122
     - 138
     - 145
     - mV
     - extracted, ``prbs``
   * - supply power while receiving
     -
     - 0.807
     -
     - mW
     - extracted, ``prbs``
   * - dark level of ``out`` after trim, 40 samples
     - -14.2
     -
     - 8.4
     - mV from 0.9 V
     - extracted, ``trim``
   * - dark level of ``out`` before trim (code 6), 40 samples
     - -126
     -
     - 103
     - mV from 0.9 V
     - extracted, ``trim``
   * - trim DAC step, largest
     - 12.6
     - 14.3
     - 15.8
     - mV
     - extracted, ``dac``
   * - trim DAC span, code 0 to 15
     - 189
     - 214
     - 237
     - mV
     - extracted, ``dac``
   * - settling of ``out`` to 1 mV after a code step of 0 to 15 or back
     -
     - 3.0
     - 3.2
     - ns
     - extracted, ``runs/trim_settle``
   * - injector transimpedance at code 4 against the photodiode
     - -0.99
     - -0.41
     - -0.40
     - %
     - extracted, ``inject``
   * - distance from the operating point 3 us after a 1 us supply ramp
     -
     - 0.14
     - 0.36
     - mV
     - extracted, ``startup``
   * - model bandwidth against the extracted core
     - 3.9
     - 5.7
     - 5.7
     - %
     - model, ``model``
   * - model DC transimpedance against the extracted core
     - 0.65
     - 0.71
     - 0.94
     - %
     - model, ``model``
   * - Q factor of a 32,767-bit PRBS15 with input noise
     - 87
     - 91
     - 99
     - 
     - model, ``runs/model_prbs``

The self-test passes at the three corners, and with a trim found at 1.8 V it passes at 1.62 V and 1.98 V, where
PRBS7 also runs free of errors (``selftest``, ``prbs``, extracted). The noise figure is an estimate, because
ngspice has no periodic noise analysis and its devices are silent in transient. The Q factor is set by the
spread that intersymbol interference leaves at the decision instant, and the bit error ratio that it implies
lies below 1e-1000 at every corner.

Two rows of the specification are not met. The trim span reaches 189 mV at slow_cold, 214 mV at tt and 237 mV at
fast_hot against 240 mV, because the step that holds the 16 mV limit at 1.98 V is smaller at 1.62 V. Over 40
mismatch samples the largest step reaches 17.8 mV at fast_hot against 16 mV. The trimmed level holds its 15 mV
limit at every corner in spite of both.

The sequencer, through the stock OpenROAD flow at a 10 ns clock (``flow``), routes with no violation, with a worst
setup slack of 0.36 ns and hold slack of 0.64 ns at the slow corner and 1.04 ns and 0.16 ns at the fast corner,
each with a 5% derate. The drawn blocks take 858.8 um2 (rgc_input) and 1016.1 um2 (mirror_stage).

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

``vthm`` must lie between the dark level and the light level of ``out``, and ``vthh`` above the level that code
4 of the injector gives and below that of code 7. The dark level follows 0.53 of any supply change after the trim
at a code near 6, so both thresholds must follow 0.53 of the same change, for example from a divider between the
supply and a reference. A part trimmed at one supply and run with fixed thresholds at another makes errors: at
1.98 V after a trim at 1.8 V the PRBS7 bench made 52 errors with fixed thresholds. The share of the supply is
about 0.48 at code 0 and 0.61 at code 15, so a part that trims to a code far from 6 must be trimmed at the supply
that it runs at.

Tester procedure
----------------

Power-up
~~~~~~~~

Hold ``rst_n`` low and ``st`` low, keep the photodiode dark, and start the clock. After the supply reaches its
value, wait at least 3 us: the bias lines are filtered at about 350 kHz, and 3 us after a supply ramp of 1 us
the operating point lies within 0.36 mV of its final value at every corner (``startup``). ``data`` stays low in
the dark from the first clock edge. Release ``rst_n`` away from a rising clock edge.

Trim
~~~~

With the photodiode dark, set each code from 0 to 15 on ``trim0`` to ``trim3``, measure ``out`` at each, and
keep the code whose level lies nearest 0.9 V. ``out`` settles within 1 mV in 3.2 ns after a code step, so one
measurement per code at the tester's own pace serves. A part trims to a code from 6 to 8 at 1.8 V, and to codes
near 0 at fast corners and near 15 at slow corners of a supply at either end of its range. The code is held
afterwards, and the thresholds then follow the supply as above.

Self-test
~~~~~~~~~

With the trim code set, the photodiode dark and ``rst_n`` high, raise ``st`` and hold it. The sequencer
synchronises ``st`` in two flops, raises ``en_hi`` to run latch B, and sets the injector to codes 0, 4 and 7
(0 uA, 40 uA and 70 uA) in turn. For each code it waits 16 cycles and samples ``data`` and ``above`` on the next
4 cycles. ``st_done`` rises 63 clock cycles after the first rising edge that sees ``st`` high, 630 ns at
100 MHz, and stays high with ``st_pass`` until ``st`` falls. Lowering ``st`` at any time returns the sequencer to
idle, with the injector off, latch B idle and both results low.

====  =========  ====================  ======================
Code  Injector   ``out``               (``data``, ``above``)
====  =========  ====================  ======================
0     0 uA       0.9 V                 (0, 0)
4     40 uA      0.9 V + 40 uA x Zt    (1, 0)
7     70 uA      0.9 V + 70 uA x Zt    (1, 1)
====  =========  ====================  ======================

``st_pass`` is high only if all twelve samples gave their pair. With the thresholds at 0.97 V and 1.085 V the
window accepts a transimpedance Zt from (1.085 - 0.9)/70 uA = 2.64 kOhm to (1.085 - 0.9)/40 uA = 4.6 kOhm, which
lies wholly above the 68 dBOhm limit (2.51 kOhm). A fail means that the transimpedance lies outside that window,
that a latch or the injector does not work, or that the dark level was not trimmed. The self-test does not
measure the bandwidth.

Behavioural model
-----------------

``model/afe_model.va`` is a continuous-time Verilog-A model of the front end with the ports of ``afe``. It
compiles with OpenVAF and loads into ngspice as OSDI. Its defaults are the fit at tt, and ``bioisolink/model_bench.py``
fits it to the drawn blocks at any corner. The model is linear about its operating point, so the bench fits it at
0 uA and at 40 uA and compares the lower bandwidth of the two with the core's.

Layout
------

.. figure:: plots/rgc_input_layout.png

   rgc_input, 858.8 um2.

.. figure:: plots/mirror_stage_layout.png

   mirror_stage, 1016.1 um2, with M8 and M9 in one common-centroid row.
