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
1.48 V at the slow corner in the dark, and M6 keeps 0.14 V. At injector code 7 the first cut left M6 15 mV out
of saturation at the slow corner (22 mV at ss, 1.62 V, -40 C with low resistors). With the NMOS level shift,
the wider M3 and the longer M1 the ``ac`` bench now prints at least 24 mV for M6 at code 7, and it prints the
margin of every device of the signal path at code 7 and at 40 uA of light (sat_min_mv). The layout must draw M3
and M2 in deep n-well.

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

With M2 a PMOS follower, R1 carried (V_GS3 - V_SG2)/R1 at DC. The NMOS and PMOS thresholds do not track, so the
difference ran from -0.17 V at the slow corner to 0 V at the fast one. The booster current spanned 21 to 41 uA,
M3 carried 39 to 62 uA, and the ``loop`` bench gave a DC loop gain of 3.4 dB at tt, 7.8 dB at the slow corner and
-4.4 dB (dark) and -8.6 dB (40 uA) at the fast corner, where the input stage was a plain common gate. At ff,
1.62 V, 85 C it fell to -20.4 dB.

M2 is now an NMOS diode from x down to b, at the current density of M3 in the dark and in its own isolated
p-well with its body on b, so V_GS2 equals V_GS3 and b sits at the level of ``in``. The 60 uA of M6 flows
through M2 into M1, which fixes the booster current, and M5 is gone. R1 carries -3.2 to +2.2 uA over the corners
and crossings, the residue of the drain-voltage difference between M2 and M3.

The diode ties x to b, so the capacitance of x loads the booster output up to gm2/C_x, and the first cut of this
stage (the old M1 and R1) had 1.9 dB of loop gain at ff, 1.62 V, 85 C. Raising R1 alone traded phase margin for
gain. Three changes closed it: M1 is longer (0.25 um), so its output resistance of about 50 kOhm no longer sets
the gain, and small, because its drain is the node whose capacitance costs the most margin (20 fF more at b cost
1.2 degrees, the same at x or 100 fF at ``in`` almost nothing). M6 keeps the 1 um length of the pbias reference:
at 0.5 um the copied current spread from 46 to 112 uA over the corners. M3 is 60 um wide, which lowers x at
injector code 7 and gives back the headroom of M6 that a smaller M1 costs through a higher ``in``.

Supply-scaled dark level
------------------------

Until the release the dark level of ``out`` was

    V_out = a vdd + (I_M9 - I_M12) R_eq + n vdd R_eq/(64 Rset)

with a = 0.451, R_eq = 3.87 kOhm and binary units of vdd/(64 Rset) from a converter that held ``rset`` at a
tap vdd/8. Rset in the width of RA and RB made the step follow the supply and not the resistor corner. With both
blocks extracted the step was 14.30, 12.60 and 15.83 mV at tt, slow_cold and fast_hot, the span 214, 189 and
237 mV, and the trimmed level -6.6..6.0, -14.2..5.2 and -7.1..8.4 mV over 40 samples, with the level at code 6
at -24..2, -126..-95 and 79..103 mV (CI run of that design, both blocks extracted).

Because both the level and the step followed the supply, the code that reached 0.9 V moved from about 14.5 at
slow_cold to 0 at fast_hot: 12.7 of the 15 codes went to the supply range, and the trimmed level kept 0.8 mV to
its limit at slow_cold and 0.1 mV at ff 1.98 V 85 C high R (``runs/crossings/trim_window.txt``). The binary
transition from code 7 to 8 summed the errors of fifteen units, so the largest step reached 17.8 mV at fast_hot
over 40 samples (``runs/trim_step/mismatch.txt``). Larger units traded that row for the trimmed level at
slow_cold (``runs/trim_step/attempt3.txt``). The level also followed 0.53 of any supply change, so the
thresholds had to follow it (SR1). The fix is the design of the next section.

Fixed-current DAC at the crossings
----------------------------------

The first cut had a = 0.33, M9's 40 uA in the load and 9.19/1 unit sources on ``pbias``. Both the step and the
current part of the level followed the resistor corner. The ``dac`` and ``trim`` benches at the crossings gave
steps from 12.1 mV (ss_low_rc) to 19.4 mV (ff_high_rc), 16.04 mV at slow_cold, and a level of -160 mV at code 6
at ss_low_rc, which the trim could only bring to -51.6 mV at code 15. The fix is the design above.

Mismatch at full code
---------------------

The first converter had a diode four units wide, 9.19/1 units, an 8/1 input pair and 4/1 loads. At ss_low_rc
the level at code 15 had a sigma of 7.2 mV over 40 samples against 4.5 mV at code 0, because the diode and the
offset of the amplifier scale the whole DAC. The diode is now eight units wide, the pair 32/1 and the loads 8/2,
and the units and the diode are 2 um long. The sigma at code 15 fell to 5.4 mV.

Centre of the trim window
-------------------------

Drawn, the mirror stage's load resistors extract as res_high_po_1p41 devices, whose heads differ from the
schematic's model, and the dark level fell by about 10 mV while the fast-corner step rose to 15.98 mV. The
trimmed level at slow_cold then reached -22.9 mV. Rset is now 30.18 um (step 15.83 mV at fast_hot) and the
divider was moved twice, to RA 30.14 / RB 36.82 um and then to 30.06 / 36.93 um, until both slow_cold and the
high-resistor crossing held (``runs/crossings/trim_window.txt``).

Bias filters
------------

The bias lines leave ``bias_dist`` through 140 kOhm into 3.4 pF, a corner near 340 kHz rather than the planned
100 kHz. A 100 kHz corner needs a time constant of 1.6 us, and the ``prbs`` bench would have to settle for about
10 us after its supply ramp. With 340 kHz the ``noise`` bench gave 81 to 88 nA against the 150 nA limit. The DAC
units now take their gate from the converter's own filter, and ``pbias`` reaches the DAC only as the tail of its
amplifier. M12 on ``nbias`` cancels most of the reference noise that M4 passes to ``out``, and the bench gives 70
to 80 nA.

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

Logic netlist
-------------

The receiver benches simulate the routed logic. ``flow/run_flow.sh`` takes ``rtl/rx_logic.sv``, which holds the
sequencer (``rtl/selftest_seq.sv``) and the trim DAC's thermometer decoder (``rtl/trim_decoder.sv``), through the
kit's stock OpenROAD flow as one block (sky130hd, 10 ns, slow and fast corners with a 5% derate) and writes the
routed design with ``write_cdl`` and the kit's CDL masters, whose pin order is that of the kit's SPICE cells for
all 437 cells. ``scripts/logic_cdl.py`` then orders the ports, maps bus bits such as ``trim[k]``, ``inj[k]`` and
``u[k]`` to ``trimk``, ``injk`` and ``uk`` and the supplies to ``vdd`` and ``vss``, and turns escaped names such as
``sequencer.regs\[9\]`` into plain ones. It refuses names that would collide, also in case alone, since ngspice
ignores case. The netlist has 124 cells, 30 of them taps, and 973 transistors, against 888 for the sequencer
alone and 124 for the decoder of 19 kit cells and 15 inverters that it replaces. Two clean builds gave the same
bytes.

The decoder's ``u8`` is ``trim3`` itself. Yosys puts a buffer between the two ports, ``remove_buffers`` at global
placement takes it out and leaves an ``assign`` in the routed Verilog, and ``write_cdl`` writes nothing for an
assign, so the first routed netlist left ``u8`` undriven. The ``decoder`` bench stopped there on a singular matrix
at ``u8``. A hook before global placement (``flow/keep_feedthrough.tcl``) marks every buffer between an input and
an output port dont_touch, so that one buffer stays. The decoder's paths are false paths, since the trim pins are
static and the enables steer DC currents. Before the flow, a netlist written from Yosys's JSON in the kit's pin order served, because
Yosys ``write_spice`` joins nets with voltage-source jumpers and uses the Liberty pin order.

A first request for ``6_final.cdl`` alone failed with STA-0340, since the flow's CDL step reads ``6_final.sdc``
without depending on it, and a request for ``6_final.sdc`` first failed on a clean run. The script asks for
``6_final.v``, ``6_final.sdc`` and ``6_final.cdl`` in that order. ``report_worst_slack -corner`` does not exist in
this OpenROAD (STA-0562), so a hook at the end of the flow extracts each corner with its own rules and writes a
``report_checks`` report for each, from which ``bioisolink/flow.py`` reads the worst slack. Without a setup
margin the path from ``above``, which arrives 3.5 ns after the falling edge, kept 0.18 ns at the slow corner, and
``SETUP_SLACK_MARGIN = 0.3`` gave it 0.36 ns. With the present sequence and no port buffers it keeps 0.23 ns
(``flow`` at the slow corner). The platform sets ``CDL_FILE`` after the design configuration, so
the kit's CDL is passed on the make command line. A ``make -j 2`` around the Python tests and the sign-off handed
its job server to the flow's make, which then asked for ``2_1_floorplan.sdc`` before any rule made it and
stopped, so ``make test`` starts the tests in the background of the shell instead.

The routed sequencer sets the run time of ``prbs`` and ``selftest``, which simulate its transistors. The first
netlist of the present sequence had 1,146 transistors against 930 before it (two synchroniser flops for ``mon_en``
and the masks), and ``prbs`` at tt took 652 s against 501 s for three runs side by side. ``mon_en`` is now read as
a static pin like the trim pins, ``en_hi`` and ``st_done`` are decoded from the state, and the flow adds no port
buffers (``DONT_BUFFER_PORTS``), which leaves 888 transistors and 575 s. The clean-clone CI run with the larger
netlist took 2,631 s, most of it because the supply rows of ``prbs`` started late and the self-test's planted
defect ran its three corners on two cores. The own rows with long runs now come first, and that fault runs on a
row at tt alone.

A transistor-level run of the routed netlist alone (tt, 350 ns, reset released at 40 ns, ``st`` dropped at
300 ns) matched Icarus on the RTL in 204 of 204 samples of ``inj``, ``en_hi``, ``st_done`` and ``st_pass``, taken
1 ns before each rising edge.

Equations
---------

The mirror's current gain is T/(1+T) of its own loop, about 0.97 at a loop gain of 30. Cgs3 feeds both ``in`` and
x, and taken as a plain Miller term it put Z_in off by 6% near 500 MHz, so ``bioisolink.rgc`` keeps both paths.
The gm of the kit's model sits behind the diffusion resistance, 1 to 4% high in strong inversion, so the tables
refer gm to the terminals.

Layout of mirror_stage
----------------------

``make layout`` draws the block with the kit's Magic generators (``layout/amp_core.tcl``), and
``signoff run signoff/mirror_stage.toml`` judges it. The figures below come from that run and from ``signoff sim``
of the ``ac`` and ``mirror`` benches, with the extracted block (capacitance only) in the whole front end.

M8 and M9 share one row of ten fingers, D 9 8 8 9 9 8 8 9 D, so both centroids sit on the middle of the row. Each
M9 end finger has a drain of its own next to a dummy. M10 sits in a deep n-well ring on vdd, with its p-well ring
on ``g``. The cell is 918 um2.

Dummies that LVS keeps
~~~~~~~~~~~~~~~~~~~~~~

The first dummies had their gate on vdd, and either both diffusions on ``out`` or the outer one on vdd. Netgen
kept them as one more pfet_01v8 and the match failed. Only a device whose drain, gate and source share one net
is dropped. The bottom gate contact of each dummy is now joined in met1 to its outer column, which carries the
net of the inner column (``out``).

Guard-ring contacts at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With mcon on all four sides of the generator's guard rings (``viagt``, ``viagb``, ``viagl`` and ``viagr`` at
100), the strips met at the corners and gave 32 mcon spacing errors (ct.2, mcon.2) and met1 width errors (m1.1)
in both decks. The rings are now drawn with li only, and a net joins a ring through one short strap in the middle
of a side.

Junction area counted twice on out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic gives one dummy, whose source and drain are both ``out``, the whole diffusion area of ``out`` as its source
(AS = 5.8 um2, PS = 42.9 um) on top of the shares of the M9 fingers. The extracted ``out`` therefore carries about
4 um2 of junction twice. This is not corrected, so the simulated bandwidth is pessimistic.

=============================================================  =========
Extracted netlist at tt (``ac`` bench)                         bw_mhz
=============================================================  =========
as extracted                                                   257.1
dummy source area set to its own column                        262.5
dummies removed                                                271.4
extracted wire capacitors removed                              276.2
schematic without the estimated wire loads                     290.9
=============================================================  =========

The dummies on ``out`` cost about 9 MHz, and the wiring (94 fF over the block) about 15 MHz. With the order
D 8 9 9 8 8 9 9 8 D the dummies would sit on ``n1``, where CC dominates, but no single finger of M9 would then
have a drain of its own.

Isolated p-well on g
~~~~~~~~~~~~~~~~~~~~

The p-well of M10 over the deep n-well gives 21 fF from ``g`` to vdd, against the 5 fF to vss that the schematic
estimated for the whole node. The mirror loop keeps its margin (64.8 degrees at tt, against 66.4 on the
schematic without wire loads).

Device probes after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once mirror_stage has its layout key in ``signoff/bioisolink.toml``, M8 and M9 are fingers under Magic's names,
and the ``ac`` bench failed on ``@m.xafe.xmirror.xm8...[vdsat]`` (no such device). It now prints the source-drain
voltages of M8 and M9 at code 7 (``vsd_m8_mv``, ``vsd_m9_mv``). The circuit fault ``m9_half_width`` patched the
schematic and no longer reached the simulation, so it now wires the shared drain of two M9 fingers to vdd in the
layout. ``zt_dc`` is then 65.0, 66.0 and 63.5 dBOhm at tt, slow_cold and fast_hot.

Net names that follow the geometry
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica devices of the ``ac`` bench probe ``xafe.xmirror.g``. Nothing in the layout was labelled ``g``, and
Magic named the net by its own rule, which happened to give ``g`` in the drawn cell. With the fault ``m9_half_width`` applied
the same net came out as ``well_20_615_17_86``, the replicas hung on a floating node, the operating point failed
at every corner and ``zt_dc`` gave no value, so the fault check of CI failed with no row missed. The layout script
now labels ``g`` on its m2 track, as it labels ``b`` and ``x`` in rgc_input. With the fault applied, ``signoff sim
signoff/bioisolink.toml ac --corner tt`` gives 64.86 dBOhm against 70.77 without it (limit 68).

Magic's exit status
~~~~~~~~~~~~~~~~~~~

Magic ends with status 0 when a Tcl error stops a script, which would leave an old or missing GDS behind a
passing make target. ``layout/amp_core.tcl`` catches the error and exits with 1, and ``make layout`` empties
``build/layout`` first.

Layout of rgc_input
-------------------

``signoff run signoff/rgc_input.toml`` judges the drawn input stage, with the rest of the front end as schematics.
The figures below come from that run, from ``signoff sim`` of its ``loop`` bench on edited copies of the extracted
netlist, and from ``signoff sim`` of ``signoff/bioisolink.toml`` with both blocks extracted.

M2 and M3 share one deep n-well on vdd. Each sits in its own p-well ring, M2 on b and M3 on ``in``, and an n-well
strip splits the two p-wells. The cell is 859 um2.

Two p-wells merged by Magic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut split the p-wells with a strip of the minimum 0.84 um, with the tap rings 0.13 um from the n-well on
either side. The GDS held two separate p-wells and passed both DRC decks, but LVS found b and ``in`` as one net.
Magic builds the p-well on GDS input from the taps and n-diffusion grown by 0.13 um and then closed by 0.42 um, so
it joins two p-wells whose taps are 1.1 um apart or less. The tap rings now keep 0.2 um from the n-well, so the
taps are 1.24 um apart. At 0.13 and 0.15 um Magic also reported "parent and child disagree on CIF" for NWELL
when it wrote the GDS, and at 0.2 um it does not.

R1 in two halves
~~~~~~~~~~~~~~~~

R1 was first drawn as two 8 um halves in series, which LVS merges into the 16 um of the schematic. The kit's model
gives every segment a head resistance of its own, so R1 came out about 6% higher. The loop gained 0.56 dB of DC
gain and lost 1.7 degrees of margin at tt. The generator's folded resistor (``snake``, two 8 um segments) extracts
as one device of 16.99 um, 6% long, so R1 is now one straight segment, upright on the left of the cell. With the
wiring capacitors removed, the extracted block then gives 54.8, 57.9 and 61.0 degrees at tt, slow_cold and
fast_hot, against 54.9, 57.5 and 61.3 on the schematic without wire loads.

Where the loop margin goes
~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts 184 fF of wiring. On the nets of the loop it sits mainly between the interleaved source and drain
columns of M2 and of M3, and between the two p-wells and the deep n-well.

=====  =============  =========================================
Net    Capacitance    Largest parts
=====  =============  =========================================
b      39.2 fF        x 19.9, vdd 10.7, vss 6.1, sense 2.4
in     28.8 fF        n1 11.6, vdd 9.0, x 4.6
x      48.6 fF        b 19.9, vdd 14.0, pbias 8.5, in 4.6
n1     14.0 fF        in 11.6, x 1.5
sense  8.6 fF         vss 5.9, b 2.4
=====  =============  =========================================

When the block was first drawn, its RGC loop margin (``signoff run signoff/rgc_input.toml``) was 52.1, 55.9 and
58.0 degrees at tt, slow_cold and fast_hot, and 54.8, 57.9 and 61.0 without the wiring. Removing groups of
capacitors from the extracted netlist in those runs gives the shares below, in degrees at the three corners. The capacitance between b and x, which x follows through the diode M2, and the
rest on x raise the margin a little.

=========================================================  ===================
Capacitors removed                                         Margin gained
=========================================================  ===================
all on b                                                   1.5, 1.2, 1.6
b to vdd (p-well of M2 over the deep n-well)               0.8, 0.7, 0.9
all on ``in``                                              1.4, 1.0, 1.3
``in`` to n1 (source and drain columns of M3)              1.1, 1.0, 1.1
all on x                                                   -0.5, -0.5, -0.2
=========================================================  ===================

No device size was changed. With the design as it now stands, the CI run of the README's Results gives a block
margin of 52.4, 56.5 and 58.2 degrees, against 55.2, 58.0 and 61.6 for the schematic without wire loads
(``signoff sim signoff/rgc_input.toml loop --schematic``). In the whole front end, with both blocks extracted, the
margin is 53.7, 57.4 and 59.5 degrees, against 55.2, 58.0 and 61.6 on the schematics of both blocks, and the
peaking is 0.04, 0.47 and 0 dB against 0.01, 0.88 and 0 dB.

``make eye`` on a fresh clone
-----------------------------

Once the receiver's configuration took the layout keys of rgc_input and mirror_stage, ``make eye`` on a fresh
clone gave no value: its ``signoff sim`` found no ``build/layout/rgc_input.gds``, because only ``make test`` drew
the core. The cause was a missing prerequisite, and ``make eye`` now draws the core (``make layout``) before the
run. A fresh clone with an empty HOME then made the eye with ``make eye`` alone.

Front-end model
---------------

``model/afe_model.va`` holds the front end as equations, with the ports of ``afe``. The input stage is the node
``in`` with its own capacitance, the booster gain a0/(1 + s/wb) from ``in`` to b (x follows b), M3's
transconductance and R1 from b into ``in``, and M3's gate-source capacitance, which carries a current from x into
``in`` that never reaches n1. The current gain to n1 is then alpha = gm3/(gm3 + g1) at DC. The mirror copies that
current with the gain beta through a pole pair (f_m, q_m) and a zero-pole doublet (f_z, f_p) at g, into R_eq with
the node capacitance c_out. The dark level is k_div vdd + R_eq (i_off + code g_unit vdd), and the injector draws
i_inj a code step. ``bioisolink/model.py`` writes the same equations for the fit.

The ``model`` bench (``bioisolink/model_bench.py``) runs both drawn blocks as extracted at the corner in one deck
of two separate fixtures (``benches/model_blocks.sp``). The input stage sees the photodiode and the injector, with
n1 held by a source at the level where the mirror puts it. The mirror stage is fed by a current source with the
current of M3, with the output capacitance of the input stage at n1 (measured in the same deck), and loaded by the
trim DAC, the comparator and 30 fF as in the core. Both run at 0 and 40 uA. The fit takes the input impedance and
the current gain of the input stage, the output impedance and the transimpedance of the mirror stage, up to
1 GHz. The model then runs in the ``ac`` bench's fixture, with the comparator as transistors, against the
``ac`` deck itself on the extracted core.

Cascade of measured responses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the product of the two blocks' measured responses has a bandwidth of 301.8 MHz at 0 uA, where the core
has 285.8 MHz. In the core n1 is not held, and its swing reaches x through M3's gate-drain capacitance. The model
leaves that coupling out, so it reads 4 to 6% high at every corner (5.7, 5.7 and 3.9% at tt, slow_cold and
fast_hot in ``signoff sim signoff/bioisolink.toml model``).

First forms of the fit
~~~~~~~~~~~~~~~~~~~~~~

The first input stage had no gate-source path. Its fit followed the input impedance but put the peak of the
current gain at 1.48 where the block gives 1.30, and the model's bandwidth came out at 336 MHz for a cascade of
302 MHz. With the gate-source capacitance the residual fell from 0.05 to 0.018 and the peak to 1.33. The first
mirror was a pole pair alone, whose fit gave 179 MHz for a block of 207 MHz, since the block's phase falls well
before its magnitude does. The doublet at g brought the mirror's fit to 208 MHz.

ngspice in the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A vector made by ``let`` after an analysis belongs to that analysis's plot and is gone after the next one, so the
block deck declares its scalars before the first analysis and writes each sweep's data right after it. The core
deck gave 289.3 MHz where the ``ac`` bench gives 285.8 MHz when it ran without sign-off's start-up file
(``ngbehavior=hsa``). Run as a command bench it inherits that file through ``SPICE_USERINIT_DIR``, and the two
agree. A current ``pwl`` source can't read its points from a file in ngspice 45, so the long record feeds its
photocurrent through an XSPICE ``filesource``. For the datasheet's trim curve the ``dac`` bench first wrote its
levels with ``wrdata`` of the composed vector, which gave one point only, because ``wrdata`` takes the scale of the
operating-point plot. The bench now writes the list of levels with ``echo``.

Long PRBS on the model
~~~~~~~~~~~~~~~~~~~~~~

``make model-prbs`` runs ``bioisolink/model_prbs.py`` at the three corners (``runs/model_prbs``). The model, fitted
at the corner, receives 32,767 bits of PRBS15 at 100 Mb/s plus a seeded noise current at ``in`` whose density is
the extracted core's input-referred density from ``.noise`` (the larger of 0 and 40 uA at each frequency, up to
1 GHz). ``out`` is sampled once a bit at the phase of the largest Q. The first band integral of the density
stopped at the last sweep point below 60 MHz and read 9% low, which its test caught, and the band edges are now
interpolated. The noise of the stimulus in the 1 kHz to 60 MHz band comes within 0.5% of the integral of the
density that made it (99.2, 98.6 and 99.0 nA at tt, slow_cold and fast_hot, at the trimmed code), which lies 2.3
to 2.4% above the ``noise`` bench's figure, ngspice's own integral over a sweep that ends at 60 MHz. The Q factor
is 83 to 103, set by the spread that intersymbol interference leaves, not by noise, so the bit error ratio that it
implies is far below any that a record could show.

Sequencer bench
---------------

The ``seq`` bench (``bioisolink/seqbench.py``) runs the RTL in Icarus through ngspice's ``d_cosim``, with one input
vector and one output vector (``benches/seq/seq_cosim.sv``), around the Verilog-A front end and a model of the two
latches as continuous comparators (``model/window_model.va``). ``out`` is settled and still over the four sample
cycles of each code, so the sequencer's own rising-edge sample reads what the clocked latches would decide. Each
part is trimmed first by a search over the 16 codes on the model. Parts outside the window are made by scaling the
mirror gain beta of the model's typical fit (0.9 kOhm, half the lower edge of the model's window, and 5.6 kOhm),
a stuck latch by a parameter of the window model, and a dead injector bit by tying that pin of the model low. The
expected pairs, st_done and st_pass of each case are worked out from out = 0.9 V + Zt x code x 10 uA against
0.97 V and 0.935 V, with the code that a part with a dead bit really receives, and st_done must rise 63 clock
edges after the first edge that sees ``st`` (two synchroniser flops, one idle cycle and three codes of 20 cycles).
A hold case raises ``mon_en`` before ``st`` and checks that the injector holds code 4 with latch B idle and no
result until ``st`` falls.
The reset test drives every input from 0, 1 or x with a fixed seed and counts unknown output bits in reset and
over 32 cycles after it, on the RTL and on the routed netlist of ``make logic`` with the kit's functional cell
models. The cases run the whole of ``rx_logic``, so the trim code that the search finds reaches the model's 15
unit enables through the RTL decoder, while the search itself steps the bench decoder ``benches/thermometer.inc``
on the model.

``above`` is a keyword of Verilog-AMS, so the window model's output for latch B is named ``high``. ngspice exits 0
when ``d_cosim`` can't open its ``.vvp`` file and writes waveforms with the outputs held at 0, so the bench fails
on that message and on any warning. In one run under pytest ngspice hung there instead, using no CPU, so the bench
loads the compiled sequencer with ``vvp -n`` before ngspice starts. Parameters in braces are not expanded inside
``.control``, so the case deck uses a ``.tran`` line and ``run``. The bench makes 125 checks over 13 cases. The
logic fault ``tests/faults/code2_expected_pair.patch`` (the pair of code 0 copied to code 2) makes five fail: st_pass
of the good part, of the high part, of the part with bit 0 dead, of the fresh run after a reset, and of the part
with bit 1 dead, which then passes.

Decoder bench
-------------

The ``decoder`` bench (``bioisolink/decbench.py``) steps the trim pins of the routed netlist through the 16 codes
on the kit's cells at tt and 1.8 V, with the sequencer in reset and ``clk`` low, and reads ``u1`` to ``u15`` at an
operating point for each code. Each enable must lie within a tenth of the supply of the rail that its code asks
for. The same 16 codes run on the RTL in Icarus, where an unknown bit fails the bench. A missing code, a line that
does not parse and any ngspice warning fail it too, since a floating output shows only as a singular matrix.


Absolute dark level and unary trim
----------------------------------

The dark level of ``out`` is

    V_out = a vdd + (I_M9 - I_M12) R_eq + (I_off + n I_unit) R_eq

with a = RA/(RA + RB) = 0.30 and R_eq = RA || RB of about 4.25 kOhm. ``reference`` makes ``vref`` of about
0.183 V from a bandgap core, and the converter of ``trim_dac`` holds ``rset`` at ``vref``. I_unit is vref/(8
Rset) and I_off is four times the current of a second follower into a second set resistor, both on the load's
poly in its width, so (I_off + n I_unit) R_eq depends on ``vref`` and on ratios of like resistors only. The 15
units are unary behind the thermometer decoder of the logic, so a step carries the mismatch of one unit. A test
switch (``monitor``) joins ``out`` to the pin ``mon`` while ``mon_en`` is high, and every trim search reads the
level there with a DC meter (10 MOhm and 2 pF of pad), as a tester does.

An iref times poly share would follow the resistor corner (0.828 to 1.177 over the crossings), and supply and
resistor corner are independent over the crossings, so no blend of the two shrinks the spread of the level below
that of the supply share alone. A share from the reference carries the reference's relative noise into ``out``,
while the supply share carries resistor noise only, so the level keeps a supply share of 0.30 and takes the rest
from the reference. The figures below come from ``signoff sim signoff/bioisolink.toml`` with rgc_input and
mirror_stage extracted, each bench at the code that its own trim search found.

===========================================  ============  ============  ============
Figure                                       tt            slow_cold     fast_hot
===========================================  ============  ============  ============
vref (``ref_start``, operating point)        183.8 mV      182.9 mV      184.2 mV
code found by the trim search                8             13            2
largest step (``dac``)                       13.56 mV      13.18 mV      13.71 mV
span (``dac``)                               203 mV        197 mV        205 mV
largest step, 40 samples (``dac``, mV)       13.39..14.49  13.07..14.28  13.51..14.58
level after trim, 40 samples (``trim``, mV)  -6.2..5.2     -5.7..7.4     -6.4..5.6
level at code 7, 40 samples (``trim``, mV)   -27..9        -100..-59     47..80
codes found over 40 samples (``trim``)       6..9          11..15        1..4
reference loop margin (``ref_loop``)         68.2 deg      57.7 deg      73.6 deg
===========================================  ============  ============  ============

With the trim code held, the level follows about 0.31 of a supply change (k_div of the model fit, 0.307 at tt),
so the thresholds follow 0.30 of the change after the trim and the rule no longer depends on the code. The supply
current at tt rises by about 55 uA against the supply-scaled design (``prbs``: 0.901 mW against 0.807 mW), from
the reference (about 17 uA), the offset leg and its copies, less the smaller RB current.

Reference
~~~~~~~~~

The core is a current-mode bandgap on the kit's vertical PNP, one device against 24, so the PTAT voltage is
83 mV at 27 C. Each CTAT leg is 14 segments and R0 two, which holds vref within 182.5 to 184.5 mV over the
corners and the crossings (schematic). Every resistor is a string of equal 0.35/21.36 um segments. An
NMOS-input amplifier holds the two emitter nodes equal, and the gate capacitor on ``pg`` sets its loop.

Noise of an absolute level
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first plan took the whole level from the reference (no RB, offset current of about 160 uA). With a first
bandgap of 3 uA branches the ``noise`` bench gave 183 nA at tt and 231 nA at ff 1.62 V 85 C low R, against the
150 nA limit and 75 to 80 nA before. Removing the reference's noise with an ideal 1 nF on ``vref`` and on the
offset gate brought it back to 80 nA. The amplifier pair, the core mirror and the offset gate filter's kT/C noise
reach ``out`` in proportion to the level that the reference carries, and the start-up rows leave no room for a
filter below about 400 kHz. The fix is fourfold: a supply share of 0.30, which halves the reference's share of
the level, 24 PNPs instead of 8 (PTAT voltage 83 mV instead of 55 mV, so the amplifier's noise counts 1.5 times
less), a larger amplifier pair with long loads in both amplifiers, and a 7 pF capacitor behind a shorter
resistor on the offset gate. The bench now gives 97 to 98 nA at the three corners at the trimmed code.

Offset current through a switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fixed part of the level was first 20 more copies of the unit behind one always-on switch. The switch was in
triode, so the drains of the 20 units (18.38/2 each) hung on ``out`` through its resistance, and the bandwidth at
tt fell from 277 to 172 MHz at code 8. The offset now comes from its own leg: a second follower and set resistor
into a diode 14/1, with four copies of the diode on ``out``.

Low-current states of the reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first start-up compared a copy of the core current with a small sink and let go once the core carried more.
In the reading of the plan (TR2 in the review table) the core rested at a low current with both emitter nodes
equal after slow supply ramps of 10 us to 1 ms and in 22 of 240 operating points from a low starting guess: below
about 0.75 V at -40 C the NMOS pair is off, and with the PNPs off the two legs are alike, so the amplifier has no
error to act on. A higher threshold on the core current failed too, at ss 1.62 V -40 C low R, where the wrong
state sat at the threshold itself. The start-up now senses whether the amplifier's pair conducts, through a copy
of its load current against a sink from ``nbias``, and pulls the amplifier output down until it does. The PNP
bases sit on a segment to vss (about 0.1 V), which lifts the emitter nodes above the point where the pair turns
off and keeps the amplifier's tail in saturation at 85 C (TR4), while the base node's noise stays common mode.
``ref_start`` ramps the supply over 100 us and finds vref within 0.0005 mV of its operating point at the three
corners over 40 samples, and the crossings record adds a ramp of 1 ms.

Loop of the reference
~~~~~~~~~~~~~~~~~~~~~

The capacitor meant for ``pg`` was first written with its drain on ``pg`` and its gate on vdd, as once before in
the mirror stage. Later, the copy of the core current that the first start-up used had 384 um2 of gate on ``pg``.
When the start-up moved to the amplifier's load current, that gate went too and the loop margin at slow_cold fell
from 61.5 to 48 degrees. The gate capacitor on ``pg`` is now 70/10 (about 6 pF), which gives 57.7 degrees.

Monitor switch
~~~~~~~~~~~~~~

The first switch was a transmission gate with its bodies on the rails. At 1.62 V and -40 C both devices were off
around 0.9 V by body effect, and the 10 MOhm meter read ``mon`` 42 mV below ``out``, so the search picked code 15
and the trimmed level was +25.7 mV (TR1). A single NMOS in its own p-well with the body on ``mon`` conducts with
the 0.7 V of gate drive left there. At 10/0.15 the meter read ``mon`` 0.34 to 1.1 mV below ``out`` over the
corners, crossings and 40 samples each (schematic). The switch is now 16/0.15, and the ``trim`` bench reads it
0.34 to 0.75 mV below ``out`` at the three corners (extracted core).

Kick at the decision instant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the new load on ``out`` (RA || RB of 4.25 kOhm, the offset copies and the switch) the threshold copy of the
latches no longer matched, and ``prbs`` gave kick_decision_mv of 7.9, 6.6 and 7.0 mV at tt, slow_cold and
fast_hot. The copy resistor is now 1.41/17.25 um (R_eq) and its gate capacitor 11.5/2, which gave 2.4, 1.8 and
4.5 mV in the release run. With the self-test's present sequence (vthh at 0.935 V) the clean-clone CI run gives
2.4, 1.8 and 2.9 mV.

The steered DAC took the on units' drains off ``out``, and the copy no longer matched again: kick_decision_mv
rose to 7.0, 5.3 and 8.5 mV at tt, slow_cold and fast_hot with the gate capacitor at 11.5/2. ``prbs`` at tt and
fast_hot on copies of the tree with the gate at 7, 9.5 and 14 um gave 9.3 and 8.1, 3.7 and 4.6, and 10.0 and
12.1 mV, so the error changes sign between 7 and 9.5 um, and the gate is 9.5/2.

Trim search in every bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/trim_search.inc`` holds the tester's search in a ``.control`` section of its own, which ngspice runs
before the deck's, and ``benches/trim_pins.inc`` the drivers, pad and meter that it steps and reads. The 16 operating points of the search came before every other analysis, so ngspice numbered the
later plots differently, and decks that named ``ac1`` or ``noise1`` failed. The decks now keep the name of the
current plot after each analysis. Vectors made by ``let`` after the search belonged to its last operating-point
plot and were gone after the next analysis, so the loop benches keep their accumulators in the constants plot.

Cascade of measured responses at a high code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the part at its trimmed code, slow_cold runs at code 13, and at 40 uA the model's bandwidth came out 10.9%
below the core's (216 against 243 MHz). The block run of the mirror stage had only the capacitance of the input
stage's output on n1, while the core has its whole output admittance there. At code 13 and 40 uA the mirror is slow
(152 MHz alone), and the response is shallow near -3 dB, so the difference moved the -3 dB point by a fifth.
The fit now puts the rest of the measured admittance on n1 by a Norton correction of the mirror's transimpedance
(``model.loaded_transimpedance``). The corrected mirror gives 168 MHz against 167 MHz injected at n1 of the core,
and the model lies within 3.1% of the core at the three corners.

Quiet steered trim DAC
----------------------

The noise of the release came mostly from the reference and the DAC (``runs/noise_budget/before.txt``): at tt the
reference gave 47.6 nA and the DAC 47.7 nA, beside 55.8 nA of the mirror stage and 41.3 nA of the input stage.
The reference reaches ``out`` only through the DAC, as noise on the diode currents that the units and the offset
copies mirror. A degenerated copy still mirrors its diode's current noise one to one, so poly degeneration cuts
only the filter resistors' and the copies' own noise. It was tried first, with 0.2 V on a source resistor of
each unit and of the diode: the noise at tt fell to 87.6 nA with the reference still at 41 nA, and the diode's
drain, which the follower needs above ``vref``, fell under it at ss, 1.62 V, -40 C, where V_SG of the 18.38/2
units is near 1.25 V. The DAC has no degeneration.

Gate filters behind a bypass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unit gate filter (RF, 0.35 MOhm, with the unit gates and the MOS capacitor XCU) and the offset gate filter
(RF2, 0.39 MOhm, with the copies' gates and the MOS capacitors XCO and XCO2) have corners of 56 to 73 kHz and 36
to 45 kHz at tt, slow_cold, fast_hot and ss 1.62 V 85 C high R, eight to ten times below the release. Through
their own resistors they would need some 30 us to settle, so an NMOS switch (0.42/0.18) shorts each of them
while ``byp`` is high. ``byp`` comes from a timer of the DAC's own: a copy of ``pbias`` (1/4, about 0.2 uA)
charges a 26 x 26 um MIM capacitor (about 1.35 pF), and a Schmitt trigger drops ``byp`` as the capacitor passes
its upper threshold. The filters hold the gate voltages that the switches leave on them, so the release must
come after the reference and the converter have settled. Nothing in the part needs the filters settled: with
``byp`` high the DAC works as before, only noisier. Three conditions empty the capacitor and arm the timer again:

* the bias is absent: a weak pull-up (four 0.42/8 PMOS in series) holds ``nob`` high against an NMOS sink that
  mirrors ``pbias``;
* the converter carries under about half its current (``lf``): a copy of the diode's current (XPC1, 2/2)
  against a sink from the same mirror (XNL);
* the converter carries over about 1.6 times its current (``hf``): a second copy (XPC2) against a larger sink
  (XNH).

The ratio of the copied current to the bias copy is 2.65 to 3.5 at the corners and crossings, so ``lf`` fires
under 0.43 to 0.57 of the operating current and ``hf`` over 1.43 to 1.9 times it. ``dac_start`` finds the
release 9.3 to 9.7 us after a 1 us supply ramp at the three corners and ``dac_wake`` 9.0 to 9.7 us after
``iref`` returns from 8 us of absence (7.9 to 11.9 us for both at the crossings), with the level within 0.12 mV
of its operating point 4 us after either and within 0.01 mV at 24 us. The dips, losses and ramps below come
from one-off decks recorded in ``runs/bypass_rearm/results.txt``. A wake from a standby needs the bias and the reference back, and no settling
through the filter resistors.

RF and RF2 are on the load's poly (res_high_po). They were first on the kit's 2 kOhm/sq poly (res_xhigh_po),
whose body the kit models as a resistor with a voltage-dependent value. ngspice counts such a resistor as
noiseless and applies none of its temperature coefficient, so the noise budget left the two resistors out: with
plain resistors of the same value in their place the total at tt was 85.5 nA against 79.2 nA printed. The
filter resistors' own noise is kT/C on the gates, reached through the units' and copies' gm, so the two gate
nodes now carry 6.6 pF MOS capacitors (40/20 PMOS, one on ``ugate`` and two on ``ogate``), and the printed
budget counts the resistors.

Three cuts of the bypass failed. Switches of 2/0.15 kicked both gates 0.25 to 0.3 mV down as they opened, and the
level stood 1.09 mV high at 4 us at slow_cold (``dac_start``, limit 1 mV), so the switches are 0.42 wide, which
puts about a fifth of the charge on the gates. A timer of 1.5 to 2.7 us met every start-up row, but when ``iref``
returned after 8 us of absence, ``vref`` first overshot to 1.9 V, the timer let go 1.65 us later, before the
reference had settled, and the filters held a level 585 mV high at 4 us at fast_hot (18.6 mV at tt). The timer's
charging copy went from 1/1 to 1/4. The first pull-up was two 0.42/20 PMOS, a size whose model bin at ss gives a
negative Pclm, which ngspice reports only with its model check on (the sign-off runs turn it off).

Re-arming the bypass
~~~~~~~~~~~~~~~~~~~~

The timer first armed again on the absence of the bias alone, and ``nob`` rose only once the bias copy had
fallen to a twelfth to a 36th of its value. A supply dip with the bias present never armed it: 3 us at 1.0 V
left the level 216 mV low at slow_cold 4 us after the supply returned (101 mV at tt, ``dac_dip``), and it took
about 40 us to come within 1 mV through the filters. A loss of ``iref`` of 2.2 to 2.9 us let the reference
collapse and overshoot as it restarted while ``pbias`` still held, and left the level 56 mV high at 4 us at
ss 1.62 V 85 C high R (13 mV at slow_cold). At 2.9 us the capacitor was only partly emptied, and ``byp`` let go
1.46 us after ``iref`` returned, 352 mV high. An inverter without hysteresis let ``byp`` fall twice with 20 mV of
supply ripple at 5 to 20 MHz. The converter's current window now arms the timer whenever the reference or the
converter is gross, and the Schmitt trigger keeps one clean fall. ``dac_dip`` holds the level within 0.04 mV
4 us after both cases at the three corners, and the same bench on the previous DAC gives 12.98 and -215.6 mV at
slow_cold.

Two cases stay open. A dip to 1.2 V, under the supply range, with the converter still above half its current,
is not seen at tt, fast_hot and ss 1.62 V 85 C high R: it leaves the level 4 to 56 mV low at 4 us (tt worst,
10 us at 1.2 V) and within 0.33 mV at 24 us. A supply ramp of 50 to 200 us lets go while the reference, at a
supply of 1.25 to 1.45 V, stands 0.3 to 0.48 V high, with the converter short of headroom and inside its window:
the level is up to 11.6 mV off 4 us after the ramp (slow_cold, 50 us) and within 0.06 mV at 24 us. Ramps of 1 to 30 us and of 1 ms stay within 0.6 mV at
4 us. The power-up procedure waits 25 us after the supply reaches its value for that reason. The window can't be
narrower than about half and twice the current, because the ratio it compares spans 2.65 to 3.5 over the corners
before mismatch.

Steered units
~~~~~~~~~~~~~

Each unit (18.38/2) feeds a pair that stays saturated: the cascode K (low threshold, 2/0.5) to ``out`` with its
gate on ``vcas``, and the dump D (2/0.18) to vss with its gate on the unit's enable ``uK``. With ``uK`` low, D
pulls the unit's drain to 0.67 to 1.04 V, under ``vcas`` plus a threshold, and K is off. With ``uK`` high, D is
off and the unit's current leaves through K. Only K's drain sits on ``out``, at every code, and the supply current
is the same at every code. ``vcas`` comes from a third follower on ``ctl`` that sinks about 7 uA (vref across RC3,
0.35/27.5) through RCAS (0.35/45) and the diode DC (a twice-wide K). RCAS sits above DC, so DC's source stands
where the cascodes' sources stand, X = vref RCAS/RC3, about 0.32 V under vdd at every supply, with the same body
effect. The units keep X for their own saturation, and K stays saturated while ``out`` stays below vdd - X less
K's overdrive (about 1.2 V at 1.62 V, against 1.18 to 1.23 V at 70 uA). The low threshold keeps ``vcas``
(0.52 V at slow_cold) well above the follower's source at ``vref``. A first cut with the kit's regular PMOS and
RCAS under the diode put ``vcas`` at 0.31 V at tt, 0.13 V above ``vref``, and left the units 0.14 V.

An off cascode is cut off from its drain side only. Where ``out`` rises above ``vcas`` plus a threshold, ``out``
becomes K's source and the off unit draws current out of ``out`` into the dump: 89 nA at 1.1 V and 614 nA at 1.2 V
per off unit at ss 1.62 V 85 C high R (a DC sweep of ``out`` on the DAC alone, with the dumps at 2/0.15). With code 11 that costs the transimpedance 0.42% at 40 uA and 2.5% at
70 uA there. Driving K's gate to vdd in an off unit removes it, at the cost of a second enable for each unit, and
is left for the drawn DAC. The dumps were 2/0.15, a bin that at ff has A2 above 1 and negative Pdibl1 and Pdibl2
under ngspice's model check, and are 2/0.18.

Every unit draws its current at every code, so the supply power while receiving at tt rose from 0.901 to
0.959 mW (``prbs``). With the unit drains off ``out`` the peaking at fast_hot rose from 0.08 to 0.38 dB and the
bandwidth at the code found from 249 to 279 MHz at tt (``ac``, release run).

A code step that turns units on lifts their drains from the dump's level to the cascodes' source, about 0.65 V,
and their gate-drain capacitance kicks the filtered unit gate. The level then creeps to its value through the
gate filter and comes within 1 mV 3.2 to 4.4 us after a step from code 0 to 15, against a few nanoseconds with
the release's filters (``runs/trim_settle``). Turning units off settles in nanoseconds, because their current
then goes to the dumps. The trim search of the benches reads operating points and does not see it, and the
tester reads ``mon`` 10 us or more after each step.

Decoder in the logic
~~~~~~~~~~~~~~~~~~~~

The thermometer decoder is SystemVerilog (``rtl/trim_decoder.sv``) in one logic block with the sequencer
(``rtl/rx_logic.sv``), so that one run of the stock flow builds both and CI pays for one flow run. ``trim_dac``
keeps only analog devices and takes the 15 unit enables. The receiver's benches (``prbs``, ``selftest``,
``startup``) decode through the routed netlist. The front-end benches, which have no logic, decode through an
ideal thermometer of the bench (``benches/thermometer.inc``), and the decoder bench checks the routed netlist at
all 16 codes.

Self-test window
----------------

The first sequence stepped the injector through codes 0, 4 and 7 against ``vthh`` at 1.085 V, 185 mV above the
dark level, and expected (0, 0), (1, 0) and (1, 1). No code set bit 0 or bit 1 alone, so synthesis drove ``inj0``
and ``inj1`` from one flop, and with bit 0 open code 7 still gave 60 uA, above ``vthh`` at tt. The window passed
2.64 to 4.6 kOhm less the margin budget, while the transimpedance read through the injector spans 2.93 kOhm
(ss 1.62 V -40 C low R) to 4.47 kOhm (ff 1.98 V 85 C high R). At the latter latch B read code 4 above ``vthh``
(-7.6 mV), and a good part failed.

The injector stays absolute, from ``iref``, because injector_zt measures the transimpedance through it. Code k then
lifts ``out`` by k I Zt, and Zt spans a ratio of 1.53 over the crossings. A decision that every good part must
read the same way needs the budget m on both sides of its threshold. A dead bit j turns code k into k - 2^j, and a
fixed threshold V tells the two apart in every good part only if

    k I Zt,min - m >= V >= (k - 2^j) I Zt,max + m

For bit 0 the best case, code 1 against code 0, leaves I Zt,min/2 = 14.6 mV on each side against a budget near
25 mV, so no threshold weighs bit 0. For bit 1 only code 2 against code 0 fits, with V between m and
2 I Zt,min - m, about one unit above the dark level. Bit 2 is weighed by latch A at code 4 against code 0.
``vthm`` stays 70 mV above the dark level for the data path, and codes 2 and 3 lie within its budget for some good
parts, so latch A is not read at code 2. The sequence reads codes 0, 2 and 4 with ``vthh`` at 0.935 V, and its
pairs follow from that window alone. The highest code is now 4, so saturation_margin, which is taken at code 7,
still covers the sequence.

Latch B decides 1.2 to 2.8 ns after latch A's reset, and the rest of that kick still lifts ``out`` by 0.4 to 9.3 mV
at latch B's instant against the settled level (``selftest`` at the corners and crossings). It eats margin at
code 0 and adds to it at code 2, so ``vthh`` sits at 35 mV and not at half of code 2's 58.6 mV at ss 1.62 V -40 C
low R. A first placement at 30 mV left 12.6 mV at code 0 with the supply at 1.98 V after a trim at 1.8 V,
against 26.5 mV at code 2 at ss 1.62 V -40 C low R. At 35 mV the two are 17.6 and 21.6 mV. The budget of every decision is in the datasheet. The two
that bind are latch B at code 0 (4.5 mV left at 1.98 V after trim) and at code 2 (1.2 mV left at ss 1.62 V -40 C
low R), each with every term at its worst at once.

Over 40 samples at ss 1.62 V -40 C low R the injector's code 4 lies -8.7 to +3.4% from the photodiode (sigma
2.7%), which costs code 2 up to 5.1 mV of its budget.

Transimpedance step through the monitor pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 68 dBOhm limit is screened by the tester, from two DC readings of ``mon`` at injector codes 0 and 4, and the
``inject`` bench takes the injector_zt figure the same way. With the 10 MOhm meter of the trim the step came out
16% low at slow_cold (3.37 kOhm against 3.99 kOhm from ``ac``) and 6% low at ss 1.62 V -40 C low R. At 1.62 V and
-40 C the switch runs in weak inversion above about 1 V, and the meter's current sets its drop: 27 mV at 1.06 V
into 10 MOhm and 0.4 mV into 1 GOhm (switch alone, ss, -40 C). The step asks for a meter of 1 GOhm or more, and the
bench reads at 1 GOhm. The tester has no injector pins, so the sequencer holds code 4 while ``mon_en`` and ``st``
are both high, with latch B idle, and the step can be read at the tester's pace.

Coverage of the self-test
~~~~~~~~~~~~~~~~~~~~~~~~~

``make selftest-coverage`` plants seven defects, each a patch in ``tests/faults`` that a configuration of its own
(``runs/selftest_coverage/coverage.toml``) applies to a copy of the design, and runs the ``selftest`` bench at tt.
Injector bits and the latches are patched in their schematics, and the cut at the drain of M3 and the low load in
the layout script, since rgc_input and mirror_stage are simulated from their layout. The low load draws RA, RB and
the DAC's set resistors at 0.17 of their lengths, so the level still trims (code 6, +0.7 mV) while the
transimpedance falls to 0.77 kOhm, below the lower edge. Six defects are seen, and a dead bit 0 is missed, as the
window predicts (``runs/selftest_coverage/defects.txt``). The open bit 1 is also a fault of the receiver's
configuration, on the row selftest_tt (the selftest bench at tt alone), so every CI run shows that the
self-test sees it.
