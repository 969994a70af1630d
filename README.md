# BioIsoLink receiver

BioIsoLink is the receive side of the optical isolation barrier of a patient-monitor chip. It carries ECG and SpO2
data out of the patient-connected domain at 100 Mb/s. An on-chip photodiode (1 pF) drives an inductorless
transimpedance front end in SKY130, and two StrongARM latches slice its output. A 4-bit DAC trims the dark level,
and a 3-bit current injector lets an on-chip sequencer test the whole chain from one tester pin.

```
            photodiode                                       vthm  vthh   clk
             1 pF, I(t)                                        |     |     |
   pd  ------+---->[ rgc_input ]--n1-->[ mirror_stage ]--out--+-->[ window_comparator ]--> data
             |      M1..M4, M6, R1      M8:M9, M10..M12,      |     2 x strongarm      --> above
             |      feedforward RGC     CC, RA || RB          |          ^ en_hi
             |                                                +--[ monitor ]--> mon
        [ injector ]<-- inj[2:0] --+              [ trim_dac ]<-- u[15:1]     ^ mon_en
         10 uA units               |               unary, vref/Rset units
                                   |                     ^ vref
   iref -->[ bias_dist ]--> nbias, pbias --> [ reference ]     [ rx_logic ]<-- st, rst_n, clk, trim[3:0]
                                               bandgap          sequencer, --> st_done, st_pass
                                                                  decoder  --> inj[2:0], en_hi, u[15:1]
```

The input stage is a feedforward modified regulated cascode. M1 is a common-source booster with local feedback
through R1, M2 is an NMOS level-shift diode from x down to the booster output and M3 is the combined CS/CG device
whose source is the input node. M2 runs at the current density of M3 in its own isolated p-well, so the booster
output sits at the level of `in`, R1 carries no DC current, and the 60 uA of M6 sets the booster current at every
corner. The current of M3 reaches a level-shifted PMOS mirror (M8, M9, follower M10 with sink M11, compensation
CC), and M9 copies it into a poly load (RA to vss, RB to vdd) that sets the transimpedance. M12 takes back the dark
current of M9, so the dark level of `out` is 0.30 of the supply plus the DAC current times RA || RB. `reference`
is a bandgap on the kit's PNP that gives `vref` (0.183 V), and the DAC's converter turns it into a fixed offset
current and 15 unary unit currents on the load's poly, so 0.70 of the level and the step hold against the supply
and the resistor corner. Each unit is steered by a cascode to `out` or a dump to vss, so only the cascodes' drains
sit on `out` and the bandwidth holds at every code. The units' and the offset's gate filters sit near 60 and
40 kHz for low noise, and a timer of the DAC's own shorts them for 8 to 12 us after the bias appears, and again
after any loss of the bias or gross error of the DAC's converter. Light raises `out` by about 3.6 kOhm times the photocurrent. A test switch (`monitor`)
joins `out` to the pin `mon` while `mon_en` is high, and the trim is read there. Every analog block is a
hand-written SPICE subcircuit in `spice/` on nfet_01v8, pfet_01v8 and res_high_po (and the kit's vertical PNP in
`reference`, and pfet_01v8_lvt, res_xhigh_po and cap_mim_m3_1 in `trim_dac`), with junction areas, and with estimated wire loads until the block is drawn (rgc_input and
mirror_stage are drawn). The sequencer and the DAC's thermometer decoder are SystemVerilog in `rtl/`, taken
through the kit's stock OpenROAD flow (sky130hd) as one block, `rx_logic`, and the transistors of its routed
netlist are simulated with the rest. A Verilog-A model of the front end (`model/afe_model.va`) is fitted to the drawn blocks
at each corner. The datasheet is `doc/datasheet.rst`.

## Results

Every figure below comes from the sign-off run `signoff run signoff/bioisolink.toml --release`
(`runs/release/result.txt`, with its table in `runs/release/table.md`), which runs the same benches as `make test`
and whose figures the CI run on a clean clone repeats, with rgc_input and mirror_stage extracted from their layout
(capacitance only) and every other block as its schematic, at the corners tt (1.8 V, 27 C), slow_cold (ss,
1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). For the rows of the amplifier core the
figure in parentheses is the same bench on the schematics of both blocks, which carry no wire-load estimates
once drawn (`signoff sim signoff/bioisolink.toml ac loop mirror noise --schematic`). The sign-off command labels
every row "on the schematic" even where the layout keys put the extracted netlists into the deck; the decks of
this run include the netlists that Magic extracted.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| trim code found by the search through `mon` | | 8 (7) | 13 (13) | 3 (2) | printed |
| DC transimpedance (dBOhm) | at least 68 | 71.23 (71.18) | 72.01 (71.97) | 70.16 (70.11) | met |
| -3 dB bandwidth, 1 pF photodiode (MHz) | at least 60 (stretch 90) | 279 (317) | 273 (317) | 275 (309) | met |
| bandwidth at trim codes 0 and 15 (MHz) | printed, aim within 10% | 284 and 272 | 283 and 271 | 277 and 266 | -4.1, -4.2, -3.8% |
| peaking (dB) | at most 1.5 | 0 (0.06) | 0 (0) | 0.38 (0.43) | met |
| RGC loop phase margin, 0 and 40 uA (deg) | at least 45 | 53.7 (55.2) | 57.3 (58.0) | 59.5 (61.6) | met |
| RGC loop DC gain, the lower of 0 and 40 uA (dB) | at least 6 | 9.41 (9.42) | 10.10 (10.28) | 7.79 (7.72) | met |
| mirror loop phase margin, 0 and 40 uA (deg) | at least 45 | 59.3 (61.4) | 59.3 (61.2) | 61.3 (63.5) | met |
| input-referred noise, 1 kHz to 60 MHz, .noise estimate (nA) | at most 150, aim 85 | 82.2 (81.6) | 80.4 (80.7) | 84.9 (84.2) | met |
| least saturation margin, code 7 and 40 uA (mV) | at least 0 | 283 (283) | 19.8 (23.9) | 205 (205) | met |
| PRBS7 errors at 100 Mb/s, 0 to 40 uA | 0 | 0 | 0 | 0 | met |
| vertical eye opening (mV) | at least 60 | 146 | 154 | 129 | met |
| comparator error at the decision instant (mV) | printed | 3.7 | 4.4 | 4.6 | printed |
| supply power while receiving (mW) | at most 1.1 | 0.959 | | | met |
| self-test from the st pin | passes | passes | passes | passes | met |
| level after trim, 40 mismatch samples (mV) | within 15 of 0.9 V | -6.3 to 6.9 | -5.5 to 7.0 | -6.4 to 7.0 | met |
| level after trim, ff at 1.62 V 85 C, 40 samples (mV) | within 15 of 0.9 V | | | -6.1 to 7.1 | met |
| level before trim (code 7), 40 mismatch samples (mV) | printed | -33 to 10 | -106 to -58 | 41 to 80 | printed |
| trim DAC span (mV) | at least 240 | 201 | 194 | 203 | not met, out of reach, pending |
| largest trim DAC step (mV) | at most 16 | 13.39 | 12.97 | 13.58 | met |
| largest trim DAC step, 40 mismatch samples (mV) | at most 16 | 13.07 to 14.14 | 12.63 to 13.88 | 13.25 to 14.25 | met |
| trim DAC loop phase margin, codes 0 and 15 (deg) | at least 45 | 75.8 | 74.4 | 76.9 | met |
| trim DAC output 4 us after the supply ramp, code 15 (mV) | within 1 | -0.04 | -0.10 | -0.01 | met |
| trim DAC output 24 us after the supply ramp, filter bypass released (mV) | within 1 | 0.002 | 0.005 | 0.001 | met |
| trim DAC output 4 us after iref returns from 8 us of absence (mV) | within 1 | 0.034 | 0.046 | 0.020 | met |
| filter bypass armed again at the end of that absence | armed | armed | armed | armed | met |
| trim DAC output 4 us after iref returns from 2.5 us of absence (mV) | within 1 | 0.028 | 0.036 | 0.016 | met |
| trim DAC output 4 us after 3 us of supply at 1.0 V (mV) | within 1 | -0.005 | -0.018 | -0.003 | met |
| reference loop phase margin (deg) | at least 45 | 68.2 | 57.7 | 73.6 | met |
| vref 20 us after a 100 us supply ramp, 40 samples (mV) | within 1 | within 0.0005 | within 0.0005 | within 0.0005 | met |
| injector transimpedance against the photodiode, read at `mon` (%) | within 5 | -0.41 | -0.98 | -0.41 | met |
| PRBS7 errors, trimmed at 1.8 V, supply at 1.62 V and 1.98 V | 0 | 0 and 0 | | | met |
| self-test, trimmed at 1.8 V, supply at 1.62 V and 1.98 V | passes | passes at both | | | met |
| start-up, distance from the trimmed operating point 3 us after the supply ramp (mV) | at most 2 | 0.18 | 0.39 | 0.18 | met |
| start-up, `data` in the dark over the 20 clock cycles before the check | stays low | low | low | low | met |
| model bandwidth against the extracted core (%) | within 10 | -1.3 | -1.7 | -0.6 | met |
| trim decoder outputs off their rail, 16 codes, routed netlist and RTL | 0 | 0 | | | met |
| sequencer bench failures (125 checks, 13 cases) | 0 | 0 | | | met |
| unknown outputs after reset, RTL and routed netlist | 0 | 0 | | | met |
| logic routing violations | 0 | 0 | | | met |
| logic setup and hold slack, slow corner, 5% derate (ns) | at least 0 | 0.30 and 0.56 | | | met |
| logic setup and hold slack, fast corner, 5% derate (ns) | at least 0 | 1.02 and 0.16 | | | met |

The trim search of every bench reads `mon` through the test switch, so the code of the schematic run (in
parentheses) can differ from that of the extracted one. The noise aim of 85 nA at the three corners and 100 nA at
the crossings is the project's own, and the noise by block before and after the quiet DAC is in
`runs/noise_budget` (`make noise-budget`) and in the datasheet. The benches at the crossings of supply,
transistor and resistor corners, with ss 1.62 V 85 C high R and C among them, are recorded in
`runs/crossings/results.txt`: every row holds there but the span, the noise stays at or below 95.0 nA, and the
bandwidth at code 15 within 6.8% of that at code 0.

![PRBS7 eye at tt](doc/plots/eye_tt.png)

The eye above is from `make plots` (the `prbs` bench at tt in the run of the Results, core extracted), and `make
eye` draws the same from a `signoff sim` of that bench. The comparator's error at the decision instant, in the
direction of a wrong decision, is 3.7, 4.4 and 4.6 mV at tt, slow_cold and fast_hot (`prbs`, kick_decision_mv).
The model rows come from the `model` bench, which fits the Verilog-A model to the drawn blocks at each corner and
runs it against the `ac` deck on the extracted core. The sequencer rows come from the `seq` bench (the RTL in
Icarus through d_cosim, around the Verilog-A front end and window models in ngspice, and a reset test of the RTL
and of the routed netlist), the decoder row from the `decoder` bench (the routed logic at every trim code), and
the slack rows from the `flow` bench (the stock OpenROAD flow at 10 ns, timed at the kit's slow and fast
corners). The whole of `.ci/run` took 1210 s on a clean clone on 8 cores with every row and fault in place, the
configurations side by side and the Python tests beside them (the receiver's rows 897 s, its four planted faults
265 s), with the same figures as the release run.

`make selftest-coverage` was run again on the quiet DAC, with the patch of the low load re-based onto it: six of
the seven defects are seen and a dead injector bit 0 is missed, as before (`runs/selftest_coverage`).
`make selftest-mismatch` was run again too: 40 of 40 samples pass at each of fast_hot, ff 1.98 V 85 C high R and
ss 1.62 V -40 C low R, with least margins of 18.5 mV (latch B, code 0, ff 1.98 V 85 C high R) and 16.3 mV (latch B,
code 2, ss 1.62 V -40 C low R) (`runs/selftest_mismatch`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| pd | analog in | photodiode cathode (the node `in`), anode on vss |
| iref | analog in | 10 uA reference current into the receiver |
| vthm | analog in | data threshold, 0.97 V at the supply of the trim |
| vthh | analog in | self-test threshold, 0.935 V at the supply of the trim |
| clk | in | 100 MHz sampling clock |
| trim0..trim3 | in | static dark-level trim code |
| st, rst_n | in | self-test start (tester pin) and reset |
| data | out | sliced data, valid after the rising clock edge |
| st_done, st_pass | out | self-test finished and its result |
| mon | analog out | the transimpedance output `out` through the test switch, for the trim; open or on vss otherwise, never driven above `out` |
| mon_en | in | closes the test switch while high, and makes `st` hold injector code 4; low in operation |

The tester trims the part with the photodiode dark and `rst_n` low: it raises `mon_en`, reads `mon` with a DC
meter at every code, keeps the code nearest 0.9 V and lowers `mon_en` again. Every bench that needs a trimmed part
does the same (`benches/trim_search.inc`). The dark level then follows 0.30 of any later supply change at every
code, so vthm and vthh must follow 0.30 of the same change (for example from a divider between the supply and a
reference). The photodiode must be dark during self-test. The tester screens the 68 dBOhm limit itself: with
`mon_en` high, `st` holds injector code 4, and two readings of `mon` with a DC meter of 1 GOhm or more, at `st` low
and high, give the transimpedance as their difference over 40 uA (pass at 2.72 kOhm or more, the limit plus three
times the injector's mismatch sigma of 2.7%).

## Self-test

Raising `st` starts the sequence and lowering it returns to idle. `st` is synchronised in two flops. The sequencer
enables latch B (`en_hi`) and sets the injector to codes 0, 2 and 4 in turn. For each code it waits 16 cycles and
samples on 4 cycles: `data` and `above` must read (0, 0) at code 0, `above` must read 1 at code 2, and both must
read 1 at code 4. `st_done` then rises, and `st_pass` is high only if every sample matched. Outside self-test the
injector is off and latch B is idle. With `mon_en` high, `st` holds code 4 instead, for the tester's transimpedance
step.

`vthh` sits 35 mV above the dark level, so latch B weighs injector bit 1 at code 2 and latch A (70 mV) weighs bit 2
at code 4. `data` is not read at code 2, where it lies within the margin budget of `vthm` for some good parts. The
window has no upper edge. A part fails for certain below 1.22, 1.24 and 1.21 kOhm (61.7, 61.8 and 61.6 dBOhm) at
tt, slow_cold and fast_hot, and every part above 2.86 kOhm passes, with every term of the margin budget at its
worst. The self-test screens gross loss of gain, while the 68 dBOhm limit is the tester's step above. No threshold
can weigh bit 0 with margin in every good part, so the sequence never sets it, and a dead bit 0 goes unseen. The
datasheet gives the budget of each decision and the coverage.

Besides `pass`, the `selftest` bench prints the margin of each decision that the sequencer reads (margin_a0_mv,
margin_b0_mv, margin_b2_mv, margin_a4_mv, margin_b4_mv). A margin is `out` minus the latch's copied threshold at
the instant the latch decides, signed so that it is positive on the side the latch must read, and the smallest of
the four samples is printed. A sample that fails with positive margins points at the latch's own offset, and one
with a negative margin at the level of `out`. `make selftest-mismatch` runs the bench over 40 mismatch samples at
fast_hot, ff 1.98 V 85 C high R and ss 1.62 V -40 C low R, and writes the pass count, every failing sample and the
range of each margin into `runs/selftest_mismatch/`. `make selftest-coverage` plants seven defects in copies of
the design (`runs/selftest_coverage/coverage.toml`) and records which of them the self-test sees at tt in
`runs/selftest_coverage/results.txt`.

## Layout

mirror_stage and rgc_input are drawn. `make layout` runs `layout/amp_core.tcl` in Magic, which places the kit's
device generators by hand and writes one GDS for each block into `build/layout`. `make layout-plot` draws the
plots below.

In mirror_stage, M8 and M9 share one row of ten fingers in the order D 9 8 8 9 9 8 8 9 D, with the dummies (D)
shorted to `out`. RA (1.41/25.15 um) and RB (two halves of 1.41/30.16 um) lie in rows at the foot of the cell. M10 sits in a deep n-well ring on vdd, with its own p-well ring on `g`. The n-well ring of the
mirror row is on vdd, and every other ring is on vss.

![mirror_stage layout](doc/plots/mirror_stage_layout.png)

In rgc_input, M2 and M3 sit side by side in the same orientation inside one deep n-well on vdd. Each has its own
p-well ring, M2 on b and M3 on `in`, and an n-well strip splits the two p-wells. M1 sits at the foot of R1, which
stands upright on the left as one straight segment, so b runs from R1 through M1 to M2 in short tracks. M4 sits
under M3, and M6 spans the top, with its n-well joined to the n-well ring of the deep n-well. The rings of M1, M4
and R1 are on vss. The inner nets b and x are labelled in the top cell, where the `ac` bench probes them.

![rgc_input layout](doc/plots/rgc_input_layout.png)

Each block has a configuration of kind analog whose row simulates the drawn block with the rest of the front end
as schematics. Both end in SIGNOFF PASS in the CI run of the Results, with no DRC error in the KLayout deck or in
Magic. The figures below come from that run.

| Figure | mirror_stage | rgc_input |
|---|---|---|
| LVS (netgen) | 8 devices and 6 ports match | 6 devices and 7 ports match |
| extracted wiring capacitance | 104 fF | 184 fF |
| area | 1019 um2 | 859 um2 |
| sign-off row | mirror loop phase margin | RGC loop phase margin |
| row at tt, slow_cold, fast_hot (deg) | 60.3, 59.8, 62.3 | 52.4, 56.5, 58.2 |

The layout fault of mirror_stage (one finger of M9 wired as M8) is caught by its LVS. The receiver's configuration
plants four faults. The drain shared by two M9 fingers wired to vdd, so that M9 is drawn at half the width of M8,
is caught by the DC transimpedance row (64.2 to 66.1 dBOhm). R1 drawn at a tenth of its length moves the model's
g1 and a0 and is caught by the RGC loop's DC gain (-31.5 to -26.8 dB). These figures come from the release run. A
sequencer that expects `above` low at injector code 2 is caught by the sequencer bench (5 failures), and an
injector whose bit 1 is open by the self-test at tt (row selftest_tt, which reruns one corner and so keeps the
fault check short).

`signoff/bioisolink.toml` simulates both blocks as extracted in every row, and the Results table gives the
schematic figures of the core beside the extracted ones. The design notes show where the loop margin goes.

## Use

Two commands set up and check a fresh clone:

```
make eye     # the receiver's PRBS7 eye at the typical corner, into doc/plots/eye_tt.png
make test    # the Python tests, the layout, every configuration in signoff/, then the pending list
```

The project needs the sign-off command `signoff`, which is installed on the design machines with ngspice, OpenVAF,
Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout and the SKY130
kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending` with its reason, and `make test` prints that list.
`make gmid` writes the gm/ID tables of the kit's devices into `build/gmid`, and `python3 -m bioisolink.headroom`
prints the slow-corner stacks from them. `make logic` runs the stock flow on the receiver logic (`flow/run_flow.sh`)
and rebuilds its routed transistor netlist `spice/rx_logic.spice` from the flow's `write_cdl`, and `make stimulus`
rebuilds the PRBS7 source `benches/prbs7.inc`. Both are generated and committed. `make plots` redraws the
datasheet's curves and the layout plots from the sign-off run that `make test` leaves in `build/signoff`. The GDS
stays in `build/layout`. Longer runs are make targets whose records stay in `runs/`: `make model-prbs` (a
32,767-bit PRBS15 with input noise on the model at the three corners, `runs/model_prbs`), `make
selftest-mismatch` and `make selftest-coverage`.

The `prbs` and `selftest` benches start from the operating point of their trim search, with the supply flat at
its final value and the sequencer in reset. The clock has ten rising edges before the PRBS pattern and nine before
`st` rises, and reset is released half a cycle after the sixth. The `startup` bench shows the way to that
operating point: the supply ramps from 0 V in 1 us, the clock starts 20 cycles before the check at 4 us, and reset
is released half a cycle after its sixth rising edge. It compares `out`, `nbias` and `pbias` with the operating point and checks that
`data` stays low in the dark. In a CI run before the quiet DAC, with eight runs side by side, a `prbs` run took 7.2 to 8.2 minutes, a `selftest` run 5.0 to
6.0 and a `startup` run 2.4 (from the times of each run's deck and log).

| Folder | Contents |
|---|---|
| spice | one subcircuit a block, and the levels afe, window_comparator and receiver |
| benches | ngspice decks of the sign-off benches |
| rtl | the receiver logic: the sequencer and the trim DAC's thermometer decoder |
| flow, scripts | the logic's stock OpenROAD flow and the step from its CDL to SPICE |
| model | Verilog-A models of the front end and of the window comparator |
| layout | the layout script of the amplifier core and its plot |
| bioisolink | gm/ID tables, the RGC equations, the eye measurement, the model fit, the sequencer and decoder benches and the plots |
| signoff | the configurations, the locked limits and the pending list |
| tests | pytest tests, test inputs (cases) and planted faults |
| doc | design notes, the design-review table and plots |
| runs | records of runs outside CI |

The design is described in `doc/design_notes.rst` and its review in `doc/design_review.rst`. The equations of the
regulated cascode follow "A Simulated 45 nm MOSFET Channel Process in Transimpedance Amplifier Design for
Optoelectronics Applications" (Alsheikhjader and Issa, Jordan Journal of Physics 17(2)), Sections 2.2 and 2.4,
rewritten for this topology.
