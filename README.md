# BODIX

BODIX is one channel of a synchronous hybrid-pixel readout chip on SKY130. A charge-sensitive amplifier (CSA)
integrates the sensor charge on a 6 fF feedback capacitor, a source follower buffers its output, and three
auto-zeroed single-transistor comparators turn the buffered step into a thermometer code against thresholds of 1200,
3000 and 6000 e. The code logic stores the comparator outputs on the rising clock edge that ends the hit's cycle
and turns them into a 2-bit code. The channel
is meant for 50 um pixels with a 50 fF sensor, and its headline figure is a threshold dispersion below 90 e rms
without a per-pixel trim.

The channel aims at the dispersion target by construction rather than by trimming. While the 25 ns clock is high, each
comparator's input transistor is diode-connected, and its input capacitor stores the CSA baseline together with that
transistor's own switching point. In the low phase the threshold arrives as a negative step through a second
capacitor, so the signal and the threshold meet at one gate and the transistor's offset cancels.

```
               +------------------------- bodix_leak --------------------------+
               |  filter of out against vbl, M_L supplies the DC current at in |
               v                                                   vbl         |
 sensor --+--> in [ bodix_csa ] out --+----------------------------------------+
  50 fF   |     regulated cascode,    +--> [ bodix_buffer ] buf --+--> [ bodix_comparator ] x3 --> hit1..3 --> [ bodix_code ] --> code[1:0], valid, bubble
          |     Cf and a discharge         low-Vt follower        |      C1 from buf, C2 from th1..th3
  charge -+     pair to vbl                                       |      S1, S2 closed while phi is high
                                                        clk --> [ clkbuf, clkinv ] --> clkd, phib, phi
```

## Blocks

| Cell | Source | Function |
|---|---|---|
| bodix_csa | xschem/bodix_csa.sch | Regulated-cascode gain stage (M_IN 8/0.3 um at 4.05 uA, low-Vt cascode and booster), self-cascoded PMOS load, Cf = 6 fF MiM, and a low-Vt PMOS discharge pair on a 1 nA tail that compares out with vbl |
| bodix_leak | xschem/bodix_leak.sch | vbl reference from ib_leak, a nanoampere transconductor into a 300 fF filter node, M_L that supplies the DC current at in, a 2 nA sink that keeps M_L unidirectional, and a cascode that keeps the loop from relaxing at power-up |
| bodix_buffer | xschem/bodix_buffer.sch | Low-Vt NMOS follower in its own p-well at 2 uA, driving the three C1 plates |
| bodix_comparator | xschem/bodix_comparator.sch | C1 and C2 (30 fF each) with a 250 kohm poly resistor that delays the threshold step, an auto-zeroed single-transistor first stage whose NMOS diode gives a finite gain, an auto-zeroed PMOS second stage, a clocked first inverter and an output inverter |
| bodix_channel | spice/bodix_channel.spice | The leaf cells, the kit clock drivers for phi and phib, the synthesised bodix_code, and estimated wire loads |
| bodix_code | rtl/bodix_code.sv | SystemVerilog code logic: the three comparator outputs registered, decoded to a 2-bit code with a valid and a bubble flag. Its gate-level netlist of kit cells (`make code-netlist`, Yosys and flow/spice_netlist.py) is part of the channel |

The four leaf schematics are the sources. They are drawn in xschem as circuit diagrams, with the reason for each size
beside its device, and `make netlists` writes their netlists into `build/`.

### Channel ports

| Port | Direction | Description |
|---|---|---|
| in | inout | CSA input, sensor and charge injection |
| clk | input | 40 MHz clock, high is auto-zero |
| th1, th2, th3 | input | threshold lines, 0.9 V high, stepping down by V_step while clk is low |
| rst_n | input | code logic reset, active low |
| code1, code0 | output | code[1:0], the number of comparators that fired |
| valid, bubble | output | the code logic's flags |
| ib_csa, ib_fb | inout | bias currents drawn out of PMOS diodes: 0.45 uA and 1 nA, each line with 1 pF to vssa |
| ib_leak, ib_sf | inout | bias currents pushed into NMOS diodes: 2 nA and 0.25 uA, each line with 1 pF to vdda |
| ib_cmp1 | inout | 0.3 uA drawn out of the three comparators' PMOS diodes, with 1 pF to vssa |
| ib_cmp2 | inout | 0.3 uA pushed into the three comparators' NMOS diodes, with 1 pF to vdda |
| vdda, vssa | supply | analog supply, 1.6 to 1.9 V |
| vddd, vssd | supply | supply of the clock drivers and the code logic, equal to vdda |

Each bias pin needs 1 pF per channel to the rail that its current comes from. Without it the clock edges kick the
comparators' shared diodes, so that the 1600 e test charge reads code 0 after an empty cycle, and a bare ib_leak
line, or one returned to vssa, leaves out far from its operating point 100 us after power-up. vddd must equal vdda
over the whole 1.6 to 1.9 V range. phi and phib swing to vddd while the comparators' switches, precharge device and
late inverter sit on vdda, and the channel loses codes when the two supplies differ. These failing cases, and the
ones below for S_buf, power on the drawn cells and the discharge, were seen in runs outside the project's benches,
and no figure of them is recorded.

Each corner's threshold steps are set from the sensitivity that the same bench measures first, V_step = Q_thr ·
S_buf · C1/C2, with C1 = C2. S_buf is buf's step per electron at the 50 % point of the rising clock edge that ends
the hit's cycle (3000 e against no hit, after an empty cycle), not the settled step. The settled step is larger, and
steps set from it make the channel read one code low at ff_hot. The threshold lines are shared by the matrix, so the
dispersion bench measures the nominal sensitivity with the kit's mismatch switched off in the same run, and every
sample gets the same steps.

### Code logic

bodix_code stores hit[2:0] in three flip-flops on the rising clk edge and decodes code, valid and bubble from the
stored bits only. A comparator that is still switching at the edge therefore changes one stored bit, and a charge near
3000 e can only give 001 or 011, never 00 or 11 on the code. Every register has an asynchronous active-low reset.
Yosys maps it onto the kit's typical sky130_fd_sc_hd cells (four dfrtp_1, two xnor2_1, a maj3_1, an a21oi_1, a nor2_1
and a conb_1), and flow/spice_netlist.py writes that netlist as the SPICE subcircuit that the channel instantiates in
place of its former three flip-flops, so every channel bench reads code[1:0].

| Port | Direction | Description |
|---|---|---|
| clk | input | 40 MHz clock, stores on the rising edge |
| rst_n | input | asynchronous reset, active low |
| hit[2:0] | input | comparator outputs, hit[0] for 1200 e and hit[2] for 6000 e |
| code[1:0] | output | number of comparators that fired at the last edge |
| valid | output | 0 in reset, 1 from the first rising edge after reset is released |
| bubble | output | 1 when a comparator fired above one that did not |

| Stored hit[2:0] | code | bubble |
|---|---|---|
| 000 | 0 | 0 |
| 001 | 1 | 0 |
| 011 | 2 | 0 |
| 111 | 3 | 0 |
| 010, 100 | 1 | 1 |
| 101, 110 | 2 | 1 |

A bubble pattern keeps the number of comparators that fired as its code, so a single comparator out of order moves the
code by at most one step. The valid register samples a constant 1, so the first code after reset comes with valid
asserted.

The datasheet is doc/datasheet.md.

## Results

The table holds the figures of `signoff run signoff/bodix.toml` in `bash .ci/run` on a fresh clone of this revision.
The channel's figures come from the schematic netlists built by xschem and simulated in ngspice with the kit's
models at three corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.6 V, -20 C, resistors and capacitors high; ff_hot: ff,
1.9 V, 70 C, resistors and capacitors low). The CSA and the comparator are drawn, and their schematics have lost the
estimated wire loads that LVS would refuse, but the channel still simulates them as schematics, because the channel
on the extracted cells misses the typical-corner codes row (Layout, below). No cell of the channel is extracted in
these figures. The model row compares the Python model with the same transistors. Rows that are not met are listed
in `signoff/pending` with their reason.

| Row | Limit | Worst value | Corner | Source | Bench | Status |
|---|---|---|---|---|---|---|
| function_typical | at least 4 codes | 4 codes | tt | schematic | channel | met |
| codes | at least 4 codes | 2 codes | ss_cold | schematic | channel | missed, pending |
| sensitivity | at least 8 mV/ke | 18.531 mV/ke | ss_cold | schematic | sensitivity | met |
| enc | at most 150 e | 125.80 e | ff_hot | schematic | noise | met |
| dispersion | at most 90 e | 125.83 e | ss_cold, sigma of 30 samples | schematic | dispersion | missed, pending |
| leakage | at most 10 % | 0.36137 % | ff_hot | schematic | sensitivity | met |
| csa_phase_margin | at least 55 deg | 80.825 deg | tt | schematic | stability | met |
| power | at most 40 uW | 39.229 uW | tt | schematic | power | met on the schematics, missed on the drawn cells (pending as channel_extracted) |
| booster_phase_margin | at least 45 deg | 67.6 deg | ff_hot | schematic | stability | met |
| leak_phase_margin | at least 45 deg | 51.468 deg | ss_cold | schematic | stability | met |
| startup | at most 10 mV | 3.8198 mV | ff_hot | schematic | startup | met |
| model_agreement | at most 100 e | 87.89 e (at most 90.82 e within the brackets) | tt | model against schematic | model | met |
| logic_failures | at most 0 failures | 0 failures | none | RTL in Icarus | logic | met |
| logic_checks | at least 100 checks | 344 checks | none | RTL in Icarus | logic | met |
| flow_setup | at least 0 ns | 17.23 ns | slow and fast | routed code logic | flow | met |
| flow_hold | at least 0 ns | 4.3 ns | slow and fast | routed code logic | flow | met |
| flow_route | at most 0 violations | 0 violations | | routed code logic | flow | met |
| pileup (stretch) | at least 1 hit | 0 hits | tt, ss_cold and ff_hot | schematic | pileup | missed, gates nothing |
| recovery (project row) | at most 10 % | 5.5215 % | tt | schematic | recovery | met |
| threshold_accuracy (project row) | at most 15 % | no value at ss_cold (32.4 % at tt, 17.6 % at ff_hot) | ss_cold | schematic | thresholds | missed, pending |

The two drawn blocks are judged on their extracted netlists in their own configurations.

| Configuration | Row | Limit | Worst value | Source | Status |
|---|---|---|---|---|---|
| bodix_csa | csa_phase_margin | at least 55 deg | 83.85 deg at ss_cold | extracted CSA, loads as schematics | met, SIGNOFF PASS |
| bodix_comparator | comparator_decisions | at least 4 decisions | 2 at tt, ss_cold and ff_hot | extracted comparator, buffer as schematic | missed, pending |

The three 50 % points of the thresholds bench, after an empty and after a 7000 e cycle, in electrons:

| Corner | Comparator 1 (1200 e) | Comparator 2 (3000 e) | Comparator 3 (6000 e) |
|---|---|---|---|
| tt | 1336, 1373 | 2496, 2520 | 4477, 4055 |
| ss_cold | above 1800 after 7000 e (no value) | not reached | not reached |
| ff_hot | 1411, 1120 | 3105, 2801 | 5789, 5086 |

At ss_cold the bench stops at comparator 1, which does not fire at 1800 e after a 7000 e cycle.

The channel takes 39.2 uW at tt on the schematics (power bench), which meets the 40 uW row. On the drawn cells the
row is missed: with the extracted CSA and comparators in the channel, the comparators' drawn wiring on phi and phib
adds enough switched capacitance at 40 MHz on vddd to take the channel above 40 uW at tt (channel_extracted in
signoff/pending). By block (`make power-split`, device currents of the power bench's stimulus) the CSA takes 8.9 uW,
the buffer 3.5 uW, the leak loop 0.02 uW and each comparator 5.5 uW (measured on comparator 1), and the bias sources
fed from vdda about 0.7 uW. The clock drivers and the code logic share vddd (9.5 uW). In a hand run of the same deck
with bodix_code on a supply of its own, the code logic took 4.3 uW and the clock drivers 5.2 uW. The code logic's
fourth register and its gates are paid for by a 10 % lower CSA current (Design notes, Power with the code logic).

ENC is an estimate from `.noise`: ngspice has no periodic noise analysis, and its devices are silent in transient.
The CSA and buffer part is the buffer noise weighted by the auto-zero's double sampling 12.5 ns apart
(4 sin²(πfT)), the kT/C part is the noise on comparator 1's gate integrated with the switches closed, and both are
referred to the input with the signal per electron measured at the sampling edge in the same deck. The comparator's
own noise during the decision is not included. At ff_hot the CSA part is 105.4 e and the kT/C part 68.7 e.

The noise bench repeats the estimate with the sensor at 25, 100 and 150 fF (figures enc_e_25 to enc_e_150, printed
only). At tt the ENC is 96.7, 118.3, 170.0 and 225.3 e at 25, 50, 100 and 150 fF (`signoff sim signoff/bodix.toml
noise --corner tt`).

ENC and dispersion added in quadrature give 178 e, against the stretch figure of 126 e (a recorded goal that gates
nothing).

The comparator still carries its 250 kohm threshold resistor. Three designs without it were simulated and none kept
the typical-corner codes within the power row. Their figures and the cause (the front end's 2.7 ns settling and the
clocked inverter's decision time) are recorded in doc/design_notes.md, under Comparator without the threshold
resistor, and three sizing attempts on the dispersion under Threshold dispersion.

## Layout

The CSA and the comparator are drawn by one Magic script each (`layout/bodix_csa.tcl`, `layout/bodix_comparator.tcl`)
with the kit's device generators and hand-placed wiring, and `make layout` writes their GDS into build/layout. The
comparator is drawn once and placed three times. The leak loop and the buffer are not drawn.

| Cell | Size | Area | Matching drawn |
|---|---|---|---|
| bodix_csa | 21.99 × 17.11 um | 376.2 um² | unit PMOS mirrors with end dummies, discharge pair side by side in one orientation, C_F alone in its own guard |
| bodix_comparator | 24.85 × 16.45 um | 408.8 um² | C1 and C2 as two units each in a cross-coupled array, switches beside their dummies, M19 beside its precharge diode, mirror rows with end dummies |

The areas are the figures of `signoff run` on the two analog configurations. The floorplan gives the whole front end
(CSA, leak loop, buffer and three comparators) 25 × 50 um, half of the pixel, and the CSA with three comparators
alone already take about 1600 um² against those 1250 um².

![CSA layout](doc/bodix_csa_layout.png)

![Comparator layout](doc/bodix_comparator_layout.png)

Both pictures are written from the GDS by `make pictures` (layout/picture.py).

Both cells pass DRC in the kit's KLayout and Magic decks and LVS. In scratch configurations that put the extracted
cells into the channel (`signoff sim CONFIG channel --corner C`, run before the code logic joined the channel and
the CSA current was cut), the channel read 2 of 4 codes at tt with the
extracted comparator and 3 with the extracted CSA, because the wiring adds 4 to 7 fF on the comparator's inner nodes
and 0.47 fF across C_F. The channel's rows therefore still run on the schematics, and the extracted core stands
pending with three attempts in doc/design_notes.md (Channel on the extracted core).

## Model

The Python model in `model/` describes the channel by a few terms, each a function of `model/terms.py` with its
equation beside it: the charge gain at buf at the sampling edge (S_buf), the threshold steps
(V_step = Q_thr · S_buf · C1/C2), each comparator's offset residue after auto-zero (the mean shift of its 50 % point
and its mismatch sigma), the CSA and buffer noise after the auto-zero's double sampling, and the gate's kT/C. A
comparator's hit probability is a normal CDF about its 50 % point with the noise as its width, and the code is the
number of comparators that fire, with the CSA noise common to the three and the kT/C their own.

The `model` bench (`python3 -m model.bench`, a command bench) takes every parameter from block simulations that it
runs itself at the corner it is given. The figures below come from `signoff sim signoff/bodix.toml model --corner tt`
on this revision's schematics (`make model`), on the schematics of the CSA and the comparator without their wire
loads.

| Block run | Parameters |
|---|---|
| CSA, leak loop and buffer, buf loaded by three comparator input networks (C1, C2, R_TH), stimulus of every bench | S_buf from 0 and 3000 e at 38.75 ns, out recorded for 0, 1200, 3000 and 6000 e, `.noise` at buf |
| The buffer and the three comparators, each with its threshold line and a dfrtp_1, phi and phib from the kit clock inverters, the buffer driven by the recorded out as a PWL source | 50 % point of each comparator in turn by bisection from 0.5 to 1.5 times the threshold to a last bracket of at most 3 e (9, 10 and 11 steps), with charge at that comparator's threshold only, and the signal per electron at each gate for 3000 e |
| The same block with out held at its resting level by a DC source | `.noise` at each gate with the switches closed, for the kT/C term without the CSA's own noise |
| The comparator block with the kit's mismatch, seeds 1 to 4 | 50 % points by bisection (0.1 to 2 times the nominal point, 6 steps), sigma about the nominal point |
| The whole channel | the transistors' 50 % points after an empty cycle, in the form of the thresholds bench but bisected to the same brackets as the block run |

The replayed out is scaled about the empty waveform by the charge, from the recording at each comparator's own
threshold, and thinned to the points that keep it within 20 uV. The PWL source is an ideal stand-in for the CSA in the
model's own block runs only. The three comparators sit on one buffer as in the channel, because a comparator behind
a buffer of its own missed the switch kicks of the other two and came out up to 131 e away (Design notes, Model).
The front-end run's input networks hold their gates with 1 Gohm instead of a switch. The channel run and the four
mismatch samples run beside the block runs, three ngspice processes at a time, each on one thread.

| Figure (tt) | Comparator 1 | Comparator 2 | Comparator 3 |
|---|---|---|---|
| threshold step | 26.42 mV | 66.04 mV | 132.09 mV |
| model 50 % point, last bracket | 1339.5 e, 2.3 e | 2535.6 e, 2.9 e | 4548.3 e, 2.9 e |
| transistors' 50 % point, last bracket | 1337.1 e, 2.3 e | 2506.3 e, 2.9 e | 4460.4 e, 2.9 e |
| offset residue | +139.5 e (3.1 mV at buf) | -464.4 e (-10.2 mV) | -1451.7 e (-32.0 mV) |
| mismatch sigma, 4 samples | 130.8 e | 216.1 e | 114.4 e |
| kT/C | 55.0 e | 55.0 e | 55.0 e |
| noise (CSA and kT/C) | 124.5 e | 124.5 e | 124.5 e |

S_buf is 22.01 mV/ke in the front-end run and 21.74 mV/ke in the channel, and the CSA and buffer noise is 111.7 e.
Each point is printed as the middle of its last bracket, beside the bracket's width. hit_point_error_e, the largest
distance between the middles, is 87.89 e at comparator 3, and hit_point_error_bound_e, the largest distance that the
brackets allow, is 90.82 e, so the model_agreement row is met. The three gates see the same buffer, so their signal
per electron and their kT/C come out equal. The model is not tuned on the channel's answer. The mismatch sigma rests
on four samples and is no dispersion figure.

The bench ran in 4 min 32 s of wall time in that run, with no other simulation beside it.

### Plots

`make plots` writes three PNGs into doc/ from `model/plots.py` and the parameters that the model bench leaves in
build/. `make hit-rate` prints the rate figures below from `model/hitrate.py`. `make test-model` runs the model's
tests. The plots and the hit-rate figures below come from the parameters of the `make model` run above.

| File | Contents |
|---|---|
| doc/model_scurves.png | s-curves of the three comparators with the noise |
| doc/model_code_map.png | probability of each code against charge, 0 to 13440 e |
| doc/model_matrix_spread.png | 50 % points of an 8 by 4 matrix drawn from the mismatch sigma (seed 1) |

### Hit rate

A hit leaves its charge on Cf, the model's discharge pair returns it at 0.5 nA, and the leak loop follows the mean
hit current with a 10 us time constant within its 10 nA range. The transistors discharge more slowly than 0.5 nA at
tt, ss_cold and ff_hot, so the model's rates below are optimistic. out may rise 360 mV above its baseline, 13440 e
at 26.7 mV/ke. Hits arrive at random cycles (seed 1). The figures are the model's, not a simulation of transistors.

| Figure | Value |
|---|---|
| rate returned by the discharge pair alone, 3000 e hits | 1.04 MHz |
| largest sustained rate at 3000 e with at most 0.1 % of hits above the range, 200000 cycles | 0.68 MHz |
| code error rate at 1 % occupancy | 2.9 % of 1020 hits |
| code error rate at 2 % occupancy | 8.5 % of 2025 hits |
| code error rate at 5 % occupancy | 27 % of 5004 hits |

The code error rates are taken over 100000 cycles with hit charges uniform from 0 to 10000 e, and count the hits
whose code differs from the code of the same hit, with the same noise, in an empty pixel. A hit that arrives while
an earlier one drains loses 6 e to the discharge before it, and the range cuts off what lies above 13440 e of stored
charge. The range sets nearly all of these errors, because a 10000 e hit takes 3.2 us to drain at 0.5 nA.

## Use

The tools that the project needs are ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the flow scripts
under `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, GNU make, Python 3 with NumPy and matplotlib, and `signoff`, the
sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff` means signed off; `SIGNOFF OPEN`
means that every miss is on the pending list.

Build the netlists and run the channel bench at the typical corner:

    make sim

Run everything that CI runs (the netlists, the layouts, the tests of the flow's report reader and of the model, a
whole `signoff run` of every configuration in `signoff/` other than the limits files, and the pending list). It fails unless each configuration exits 0 with a last line of
`SIGNOFF PASS` or `SIGNOFF OPEN`:

    make check

`make netlists` alone writes the leaf cells' netlists from xschem into `build/`, and `make layout` runs each layout
script in `layout/` through Magic into `build/layout/`. One bench at one corner runs with
`signoff sim signoff/bodix.toml BENCH --corner tt`. These targets are run by hand and kept out of CI:

| Target | Runs | Results |
|---|---|---|
| `make -j2 crossings` | channel, sensitivity, stability and startup at the four crossings of `crossings/bodix_crossings.toml` | doc/crossings.md |
| `make pictures` | layout/picture.py on every drawn cell | doc/bodix_csa_layout.png, doc/bodix_comparator_layout.png |
| `make plots`, `make hit-rate` | the model's plots and hit-rate figures from the model bench's parameters | doc/model_*.png, Model below |
| `make power-split` | the power bench's stimulus with each block's supply current summed from its devices (`probes/bodix_probes.toml`, with `--schematic`) | Results below |
| `make code-netlist` | Yosys synthesis of bodix_code on the kit's typical sky130_fd_sc_hd Liberty, written as `build/bodix_code.spice` | a subcircuit with ports clk rst_n hit[2] hit[1] hit[0] code[1] code[0] valid bubble vddd vssd |

`make logic` compiles and runs the code logic's testbench in Icarus, `make flow` runs the OpenROAD flow of
bodix_code, `make test-flow` tests the script that reads the flow's reports, and `make test-model` tests the model's
code.

## Testbenches

Every bench is a plain ngspice deck in `benches/`, starts from the operating point with clk high, and runs two clock
cycles: a first one that is empty or carries a hit, and the measured one. The sensor charge is a 1 ns current pulse
2 ns after clk falls, the threshold steps come 1 ns after clk falls through 2 kohm, the clock has 0.5 ns edges
through 200 ohm, and each bias line is an ideal current source with 1 pF.

| Bench | Figures | Corners |
|---|---|---|
| channel | codes_correct: test charges whose code[1:0] is right, with valid asserted and no bubble, after an empty and after a 7000 e cycle | tt, ss_cold, ff_hot |
| sensitivity | gain_mv_per_ke at buf for 3000 e at the sampling edge, leak_change_pct, operating levels, out_top_margin_v | all |
| noise | enc_csa_e, enc_ktc_e, enc_e with the 50 fF sensor, and enc_e_25 to enc_e_150 at 25, 50, 100 and 150 fF | all |
| stability | csa_pm_deg, booster_pm_deg, leak_pm_deg (Tian's method, worst of 0 and 10 nA) | all |
| startup | baseline_error_mv, 100 us after a 10 us supply ramp with clk high, the worse of 0 and 10 nA of leakage | all |
| power | total_uw over eight cycles with one 3600 e hit, from vdda, vddd, clock and threshold sources | tt |
| dispersion | threshold_e of comparator 1 by bisection from 200 to 2200 e in 8 steps on a non-zero code, one mismatch sample a run, steps from the nominal sensitivity | ss_cold, 30 samples |
| thresholds | point1_empty_e to point3_full_e, the 50 % points of the three comparators after an empty and after a 7000 e cycle (bisection from 0.5 to 1.5 times the threshold in 7 steps, comparator k counted as fired when the code is k or more), and error_pct, the worst distance from the thresholds | all |
| pileup | second_hit_detected | all |
| recovery | second_hit_change_pct and undershoot_mv: a 1200 e hit 0.5 to 3 us after a 10000 e hit | all |
| comparator | decisions_correct: comparator 1 for 800 and 1600 e against 1200 e after an empty and after a 7000 e cycle, driven by the sensor, CSA, leak loop and buffer as schematics with the channel's stimulus, with comparators 2 and 3 on buf and a register on out | tt, ss_cold, ff_hot |
| model | hit_point_error_e and hit_point_error_bound_e, the model's and the transistors' 50 % points with their last brackets, and the model's parameters (Model, above) | tt |

Two benches are commands with no process corner. The logic bench (`make logic`) runs tb/bodix_code_tb.sv in Icarus
around a reference model of the code that is written in the testbench itself. It starts with reset asserted and the
comparator outputs unknown, then applies every pattern after every pattern, 200 random patterns from a fixed seed, and
two asynchronous resets between clock edges. hit moves at the falling edge. Each cycle is checked 1 ns before the
rising edge, where the outputs must still show the stored pattern, and 1 ns after it, and any unknown output is a
failure. It prints failures and checks (one check a cycle), and a compile error or a missing file stops it with no
figures.

The flow bench (`flow/run_flow.sh`) runs the flow of `$FLOW_HOME` on sky130hd through routing and the final report, in
build/flow, with the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty as the corners slow and fast. The clock is 25 ns,
inputs and outputs have 5 ns of external delay, and a 5 % derate applies to early and late paths. The die is
50 × 50 um with a 40 × 40 um core, because a 30 um core left the power grid no room for its met5 straps (PDN-0185).
`flow/flow_figures.py` reads the final report and the router's log and prints setup_slack_ns and hold_slack_ns, the
worst over both corners, and route_violations. It exits non-zero when a report is missing or a line cannot be read.

| Bench | Figures | Corners |
|---|---|---|
| logic | failures, checks | none (RTL) |
| flow | setup_slack_ns, hold_slack_ns, route_violations | slow and fast of the flow |

### Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, with its first lines
saying that it is a deliberate test bug. The results are those of the CI run of this revision.

| Fault | Slip | Configuration | Must fail | Result |
|---|---|---|---|---|
| missing_booster_cap | C_BST left out of the CSA schematic | bodix | booster_phase_margin | caught |
| feedback_cap_size | C_F drawn at 3.16 by 3.16 um, about four times its value | bodix | sensitivity (and the model's gain falls from 22.0 to 6.45 mV/ke) | caught |
| bubble_ignores_101 | the bubble flag compares the wrong bits, so a stored 101 is not flagged | bodix | logic_failures | caught |
| zero_threshold_step | comparator 1's threshold step set to zero | bodix | dispersion | pending, because the dispersion row fails without it |
| c2_one_unit_short | C2 drawn one unit short of C1 in the comparator layout | bodix_comparator | lvs | caught |

The zero_threshold_step fault reruns the 30-sample dispersion bench and takes most of the faults' time in CI.

### Run times

Measured on this machine with `signoff sim ... --corner tt` (wall time, one ngspice thread a run, other simulations
running beside it). Loading the kit's models takes about 1.1 s of each run. The model bench and the CI run were
timed on this revision, the noise bench and the two dispersion samples on the revision that put the code logic into
the channel (with the same circuits), and the other runs on the revision before the code logic joined the channel.

| Run | Wall time |
|---|---|
| one single-cycle transient of the channel (16 ns) | 2.2 s |
| one two-cycle transient of the channel (41 ns), as the benches run it | 3.7 s |
| channel bench (10 runs) | 32 s |
| sensitivity bench | 16 s |
| noise bench (four sensor capacitances) | 58 s |
| stability bench | 5 s |
| startup bench | 3 s |
| power bench | 21 s |
| pileup bench | 17 s |
| recovery bench | 25 s |
| comparator bench on the extracted netlist (6 runs), three corners in the CI run | 24 s |
| thresholds bench (56 runs) | 2 min 55 s |
| model bench (up to three ngspice runs at once, nothing else running) | 4 min 32 s |
| dispersion bench, two samples at ss_cold two at once (`--samples 2 -j 2`) | 58 s |
| dispersion bench, 30 samples at ss_cold on 8 cores | 3 min 53 s |
| `make -j2 crossings` (16 runs, two at once) | 1 min 49 s |
| logic bench | 0.6 s |
| flow bench, synthesis to final report | 57 s |
| `bash .ci/run` in a fresh clone with an empty HOME (three configurations, five planted faults) | 23 min 8 s, of which the channel's rows take 10 min 14 s and its faults 12 min 18 s |

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf-cell schematics and symbols |
| layout/ | layout scripts of the drawn cells and the picture script |
| spice/ | the channel subcircuit |
| benches/ | testbenches, shared stimulus and bias values |
| crossings/ | the configuration of the crossing runs, outside CI |
| probes/ | the configuration of by-hand runs that keep the schematic's device names |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch that is applied to a copy |
| rtl/ | the code logic in SystemVerilog |
| tb/ | the code logic's Icarus testbench |
| flow/ | the OpenROAD flow's design configuration and constraints, its run script, the report reader and its tests, and the SPICE writer of the code netlist |
| doc/ | design review, design notes, the crossing results and the layout pictures |
