Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and its fix. Figures come from
``signoff sim`` runs of the schematics (kind models, estimated wire loads) unless another run is named.

Slow-corner stacks
------------------

``python3 -m bioisolink.headroom`` reads the gm/ID tables of ``make gmid`` at ss, 1.62 V, -40 C.

=============================================  ===========
Figure                                         Value
=============================================  ===========
\|VTP\| at L = 0.15 um                         0.926 V
\|VTP\| at L = 0.5, 1 and 2 um                 1.110, 1.139, 1.149 V
V_SG of a 40/0.5 PMOS diode at 80 and 110 uA   1.245, 1.274 V
V_DS3 left by a plain PMOS diode on n1         -0.175, -0.204 V
V_GS3 at 80 uA, 20/0.15, V_SB = 0 and 0.55 V   0.777, 0.863 V
node x with body effect                        1.413 V
V_SD6 left (0.1 V saturation voltage)          0.207 V
=============================================  ===========

The tables confirm DR1: a plain PMOS diode on ``n1`` drives M3 out of saturation at the slow corner, so the
level-shifted diode M10/M11 is needed. They also show that the first fix of DR2 falls short. At 20 um M3 is
already near weak inversion and body effect adds 86 mV, so more width helps only logarithmically (x is 1.353 V at
80 um).

The input node sits at a threshold, not below 0.55 V
----------------------------------------------------

The budget had M1 long and in weak inversion so that ``in`` stays at or below 0.55 V. At ss and -40 C the
threshold of nfet_01v8 is 0.60 V even at L = 2 um, and weak inversion at 20 uA would need several hundred square
microns of gate on the input node. The first cut had ``in`` at 0.70 V and x at 1.54 V at the slow corner, which
left M6 in triode. The fix is twofold. M1 is short and wide (32/0.15), which keeps its gate near 20 fF. M3 sits in
an isolated p-well with its body on ``in``, which removes about 90 mV of body effect from V_GS3. Node x is then
1.48 V at the slow corner in the dark, and M6 keeps 0.14 V. At injector code 7 the ``ac`` bench prints an M6
margin of -15 mV at the slow corner, so M6 is just out of saturation at 70 uA there, and the bandwidth row still
holds. The layout must draw M3 in deep n-well.

The level shift of the mirror collapses at the fast corner
----------------------------------------------------------

With M10 on the common p-well, V_SG8 - V_GS10 was 0.15 V at ff, 1.98 V, 85 C, because \|VTP\| falls much more
than the body-affected V_GS10. M8 left saturation, Zt fell to 69.0 dBOhm and the bandwidth to 122 MHz. M10 now
sits in an isolated p-well with its body on ``g`` and is wide and long (32/1). The M8 margin at code 7 is then
212 mV at the fast corner and 385 mV at the slow one.

Compensation capacitor on the wrong pin
---------------------------------------

CC was first written with its drain on ``n1`` and its gate on vss, so it added only junction capacitance. The
mirror loop had 42 degrees of margin at tt and 27 at the slow corner, with a crossover of 480 MHz. With the gate
on ``n1`` the margin is 66 degrees at tt and 63 at the slow corner.

Booster pole next to the input pole
-----------------------------------

The first booster had a 20 uA follower and a 10 kOhm R1. Node b, loaded by two wide current sources, had its
pole near 200 MHz against an input pole near 170 MHz at the slow corner, and the loop had 32 degrees of margin.
M6 now carries about 40 uA, M2 is wider and R1 is 7.5 kOhm. The ``loop`` bench gives 57 degrees at the slow
corner and 105 at tt, at 0 and 40 uA of photocurrent.

DC current in R1
----------------

R1 carries (V_GS3 - V_SG2)/R1 at DC. The NMOS and PMOS thresholds do not track, so the difference runs from
-0.17 V at the slow corner to 0 V at the fast one (dark, operating point of the committed design). The booster
current then spans 21 to 41 uA and M3 carries 39 to 62 uA, and the booster gain follows. At the fast corner the RGC loop gain is below unity (-4.4 dB), so the booster barely acts
there, and the bandwidth (173 MHz) rests on M3 alone. This is not fixed in the first cut. The effect on the dark
level partly cancels the corner offsets, and the trim absorbs the rest.

Dark level and DAC step
-----------------------

With the planned divider and a 3.55 uA unit the dark level at code 6 was 39 mV high and the step was 11.7 mV at
tt, because R_eq and the unit current came out lower than budgeted. RB is now 52 um long (a divider of 0.33 of the
supply, R_eq near 3.9 kOhm) and the unit source is 9.19/1. The steps are 15.7, 15.9 and 14.7 mV at tt, slow and
fast, and the nominal code 6 is within 11 mV of 0.9 V at every corner. The span is then 219 to 237 mV, so the span
row stays open, as the budget predicted.

Bias filters
------------

The bias lines leave ``bias_dist`` through 140 kOhm into 3.4 pF, a corner near 340 kHz rather than the planned
100 kHz. A 100 kHz corner needs a time constant of 1.6 us, and the ``prbs`` bench would have to settle for about
10 us after its supply ramp. With 340 kHz the ``noise`` bench gives 81 to 88 nA against the 150 nA limit.

Even at 340 kHz most of a ``prbs`` run (22 minutes at tt) and of a ``selftest`` run (16 minutes) went on the 1 us
supply ramp and on the wait for the filters, because the 100 ps step limit held through both. The two benches now
start from the operating point of their trim search, a ``tran`` without ``uic`` with the supply flat at its final
value and the sequencer in reset, and take 9.5 and 7.4 minutes at tt. The ``startup`` bench keeps the ramp and
shows the settling. At 4 us, 3 us after the ramp, ``out`` is 0.30, 1.04 and 0.10 mV from the operating point at
tt, slow_cold and fast_hot, and at slow_cold it is still 2.7 mV off at 3.5 us.

Trim search and the sequencer
-----------------------------

The first ``prbs`` bench searched its trim code by ``op`` with the sequencer out of reset. The operating point
left the sequencer's flops in arbitrary states, and at the slow and fast corners the injector was on during the
search. The bench chose code 0 and made 64 errors at the fast corner. The tester now holds ``rst_n`` low through
the search and the ramp.

Comparator
----------

The first latch B fired on the raw falling edge. The reset of latch A kicked ``out`` by about 40 mV while latch B
decided, and the other way round, and neither threshold copy sees the other latch's kick. Latch A read a 1 with
5 mV below its threshold. Latch B's clock now passes four kit delay buffers (sky130_fd_sc_hd__clkdlybuf4s50_1)
after the gate, so it fires 1.2 to 2.8 ns after the falling edge. The delay cell sky130_fd_sc_hd__dlygate4sd3_1
could not serve, because its high-threshold PMOS fails the model's parameter check at ss and -40 C.

Driving the NAND latch straight from op and on loaded them by an amount that depends on the held state, which
gave 2.4 mV of hysteresis. Two small inverters per side now sit between them.

With 1.44 um2 of input gate and minimum-length cross-coupled devices the offset sigma was 6.1 mV, because the
kit scales threshold mismatch up for small devices. The input pair has 2.24 um2 each and the NMOS cross pair is
0.3 um long, which gives 4.3 mV over 40 samples at tt.

The threshold copy was first sized for 55 fF of other load on ``out`` and a 1 um wide resistor. In the whole
front end ``out`` carries about 105 fF behind 4 kOhm of 1.41 um wide resistors, and in the dark the differential
error at the decision instant of latch A was 11 to 20 mV. The copy resistor now has the width and value of R_eq,
and its gate capacitor is 8.5/2. The ``prbs`` bench prints kick_decision_mv, the largest excursion of ``out``
against the copied threshold at the decision instant in the direction of a wrong decision. It is 3.6 mV at tt,
10.1 mV at the slow corner and 3.4 mV at the fast corner, against a budget of 5 mV there. The rest at the slow
corner comes from the input level: with 70 to 80 mV between the gates the input pair draws its kick unequally.

A transient step of 200 ps let the trapezoidal method ring across the clock edge of latch B. At the slow corner
latch B then read ``above`` high at code 4 with ``out`` 27 mV under ``vthh``, and self-test failed. At 100 ps and
below it decides correctly, so the ``selftest`` and ``prbs`` benches keep their largest step at 100 ps.

Benches from the operating point
--------------------------------

In the first ``prbs`` deck that started from the operating point, ``data`` and its complement both sat at 0.85 V
at time zero, and latch B held ``above`` high. While a StrongARM precharges, both inputs of its NAND latch are
high and the latch only holds, so a midpoint is as good a solution of the operating point as either state. Latch
A settles on its first decision in the lead-in, but latch B never fires in ``prbs``, and a midpoint there would
draw crossbar current inside the power window. The ``prbs`` and ``selftest`` decks now give ``.nodeset`` guesses
of 0 V for ``data`` and ``above``, the dark state, and both latches start decided at every corner.

A failed operating point would silently become a transient one. The logs of the runs at tt, slow_cold and
fast_hot show that each ``tran`` of ``prbs`` and ``selftest`` found its operating point directly. The only gmin
stepping, in the first search ``op`` at slow_cold and in the start of the ``startup`` bench at 0 V at fast_hot,
completed.

The first ``startup`` deck compared the transient with vectors made after its ``op``. Those belong to the ``op``
plot and are out of reach once ``tran`` has made its own plot, so ngspice stopped with "RHS invalid". The values
are now kept as control variables.

That deck also ran the clock from the end of the ramp. Even at a 1 ns step latch A's decisions held about 38 time
points per cycle, and a run took 10 minutes at tt. The clock now starts 20 cycles before the check, so no latch
decides through the ramp and most of the settling, and a run takes 2 minutes. The same deck with a 100 ps step
gave the same figures within 0.011 mV and took 18 minutes. Latch A decides right after the breakpoints of the
clock edges, where the steps are short anyway, and latch B stays idle.

At the mid-edge crossing of the clock, ``out`` already carried 8 mV of latch A's kick at tt, because the kick
starts with the edge. The ``startup`` bench therefore reads ``out`` 0.5 ns before a rising edge.

The baseline ``prbs`` run for the timing above ran while ``benches/prbs7.inc`` was regenerated for the new start.
Its post script reads the stimulus when the run ends and failed with "the clock sampled 0 of the 127 bits".
The eye of that run was measured again against the earlier stimulus (``git show``), which gave 0 errors and
137.4 mV.

Sequencer netlist
-----------------

Yosys ``write_spice`` joins nets with voltage-source jumpers and uses the Liberty pin order. The netlist is
written from the Yosys JSON by ``scripts/seq_netlist.py``, in the pin order of the kit's SPICE cells.

Equations
---------

The mirror's current gain is T/(1+T) of its own loop, about 0.97 at a loop gain of 30. Cgs3 feeds both ``in`` and
x, and taken as a plain Miller term it put Z_in off by 6% near 500 MHz, so ``bioisolink.rgc`` keeps both paths.
The gm of the kit's model sits behind the diffusion resistance, 1 to 4% high in strong inversion, so the tables
refer gm to the terminals.
