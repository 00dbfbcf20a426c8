Design review
=============

The plan of the channel was broken against its requirements before the circuits were drawn, by working concrete
cases through it at the worst corner. Each row below is a case that failed on the plan, the change that closed it and
the run that now covers it. Runs marked *later* belong to work that has not been built yet and are listed in
``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A first stage with a cascode and current-source load has an output time constant of 50 ns or more, so the
       comparator follows the integral of signal minus threshold over the window. The threshold acts from 1 ns after
       the clock falls and the signal only once it has risen, so the 1600, 3600 and 7000 e hits are decoded wrongly
       at ss_cold.
     - serious
     - First stage with a gain of 10 to 30 and a time constant of at most 2 ns, and an auto-zeroed second stage, so
       the decision follows the gate voltage at the clock edge.
     - channel bench at every corner; dispersion bench mean; the comparator's own row once drawn (*later*)
   * - 2
     - The threshold error terms at 1200 e (0.15 fC injection, 2 mV kick-back, 66 e droop) add to more than the
       200 e allowance and leave the 1600 e hit without overdrive.
     - serious
     - Linear split at 1200 e: injection 0.04 fC at the gate (CMOS switches with dummies), kick-back 1 mV, droop
       35 e (0.5 nA discharge), decision error 75 e.
     - channel bench at every corner; dispersion bench mean; model bench (*later*)
   * - 3
     - With the discharge taking its DC current from the input, out rests at about 0.5 V. The cascode needs about
       0.55 V, the follower then sits at 0 to 0.2 V, and the leakage shift and the low capacitor corner were not in
       the reserve.
     - serious
     - out is regulated to vbl by the discharge pair and the leakage loop, Cf is 6 fF, the follower is a low-Vt
       device in its own p-well, and headroom is budgeted at 1.6 V, ss, -20 C at both capacitor corners.
     - operating levels printed by the sensitivity bench; pileup bench; crossing runs (*later*)
   * - 4
     - With a constant-current discharge the CSA integrates, so the leakage loop has two poles and no zero: 3 degrees
       of margin at 10 nA and a 240 mV undershoot after a 10000 e hit.
     - serious
     - The discharge is a differential pair with a small conductance at the baseline, which gives the leakage loop
       one dominant pole.
     - stability bench (leak_pm_deg, worst of 0 and 10 nA); startup bench
   * - 5
     - With fixed bias currents gm falls with temperature, and the low capacitor corner reduces the feedback factor,
       so the CSA settles 1.4 to 1.8 times slower at ff_hot than at ss_cold and misses the 12.5 ns edge.
     - serious
     - The accuracy budget holds at every corner, with ff_hot taken as the speed corner and ss_cold as the headroom
       corner.
     - channel bench at ff_hot; crossing run at ss, 1.6 V, 70 C (*later*)
   * - 6
     - Three registers, the clock net and six local switch drivers take 11.5 uW against the 8 uW allowed for the
       clock side.
     - minor
     - One pair of kit clock drivers for phi and phib is shared by the three comparators; clock side at most 10 uW.
     - power bench
   * - 7
     - Thirty mismatch samples of nine 100 ns runs take 18 minutes on 8 cores.
     - minor
     - Short runs from the operating point with clk high, one ngspice session per search.
     - dispersion bench run time, recorded in the README
   * - 8
     - A failed sensitivity measurement gives a near-zero threshold step, comparator 1 fires at every probe and the
       spread reads 0. A comparator stuck high counts as a pile-up detection.
     - minor
     - Every dispersion sample must read no hit at the low end of its bracket and a hit at the high end, or the bench
       prints no threshold. The pile-up bench has a lone-hit and a no-charge control.
     - planted fault zero_threshold_step, which must fail the dispersion row
   * - 9
     - A lone 1200 e hit against a 1200 e threshold has no overdrive, so the pile-up row reads 0 with or without the
       large hit before it.
     - minor
     - Comparator 1 is set 200 e below the 1200 e hit in that bench, and the row counts only when both controls pass.
     - pileup bench

Second review
-------------

A second reading of the plan found four more cases. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Every decision bench started from a settled auto-zero. On chip each auto-zero follows a comparison phase that
       leaves M1's drain high (empty cycle) or low (hit), and the gate has 12.5 ns to recover, so the threshold can
       depend on the previous cycle while the benches never see it.
     - serious
     - Every transient bench now runs a full clocked cycle, threshold steps included, before the measured one. The
       channel bench decodes each test charge after an empty cycle and after a 7000 e cycle, and a charge counts only
       when both are right.
     - channel bench; pileup bench
   * - 11
     - If ngspice draws the kit's mismatch again at every reset, each bisection step of the dispersion search meets
       another pixel and the spread is under-reported (about 70 e printed for 100 e true).
     - serious
     - The sign-off tool keeps a sample's mismatch across alterparam and reset. The dispersion bench repeats its first
       trial after a reset and stops with an error unless comparator 1's gate voltage at the edge is the same within
       1 uV.
     - dispersion bench (repeat_error_uv, 0 uV in all 30 samples at ss_cold)
   * - 12
     - A code logic that encodes before it registers lets a comparator still switching at the edge for a charge near
       3000 e change both code bits through different paths, so 00 or 11 can be stored instead of 01 or 10.
     - serious
     - The code logic must register hit[2:0] first and decode code, valid and bubble from the registered bits.
     - logic bench (*later*)
   * - 13
     - The leakage loop carries a large hit's excursion into M_L, which then supplies too much current after the
       hit, and the saturated discharge pair can oppose only 0.5 nA, so out undershoots and a following hit could
       meet the CSA out of saturation.
     - minor
     - The leakage amplifier pulls the filter down by at most 0.5 nA, which bounds the excess. The undershoot after
       a 10000 e hit is 37 to 47 mV, the CSA stays in saturation (lowest out 0.52 V at ff_hot against a cascode
       limit of 0.42 V), and a 1200 e hit 0.5 to 3 us after the large one keeps its step within 5.5 %.
     - recovery bench and its row (at most 10 %), at 0 and 10 nA

Review of the first channel
---------------------------

The first transistor-level channel was measured case by case on its schematic netlists, each with one ngspice run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - The three 50 % points at tt, after an empty cycle, are 1347, 2473 and 4350 e for 1200, 3000 and 6000 e
       (+12, -18 and -27 %). The test charges lie 400 to 1000 e from the thresholds, so the codes pass while 2600,
       4600 and 5400 e read wrongly, and comparator 1's point moves by +125 e after a 7000 e cycle.
     - serious
     - A bench that bisects all six points and a project row of at most 15 %. The comparator without R_TH that
       should meet it was tried three times and is not landed (design notes, Comparator without the threshold
       resistor). The row stands pending.
     - thresholds bench and its row threshold_accuracy
   * - B
     - R_TH × C2 is 8 to 11 ns against the 12.5 ns phase. At ss_cold comparator 3 gets 45 % of its step in the
       window, and 23 to 27 % of the previous step is still on thd when the next auto-zero ends. The kit's
       res_xhigh_po body keeps its 27 C value in ngspice.
     - serious
     - Open. Removing R_TH cost the typical-corner codes within the power row in every attempt. The codes row
       stands pending at ss_cold and ff_hot.
     - channel bench at every corner; crossings
   * - C
     - After a 7000 e cycle at ss_cold, S2 leaves g2 205 mV from d2 at the end of the auto-zero, and pre is pulled
       96 mV low through M17 and recharged by 0.1 uA only.
     - serious
     - Open, with B. The attempts without R_TH settled g2 within 1.8 mV of d2 after a 7000 e cycle at tt, but their
       gate still carried a 2.5 mV residue through C3.
     - thresholds bench (after a 7000 e cycle); channel bench
   * - D
     - Stage 1 has a gain of 7.9 with 4.0 ns at tt (8.8 and 5.4 ns at ss_cold), stage 2 22 with 7.7 ns (17 and
       5.6 ns).
     - serious
     - The stage budget and its comparison with the stage bench are in the design notes. Unit-matched stages of
       gain 4 to 5 reached 1.35 to 1.94 ns, and the thresholds still came out 20 to 50 % high (finding 19).
     - stage budget in the design notes
   * - E
     - Dispersion at ss_cold from a +1σ shift of each device of comparator 1 in turn: M3 and M4 72 e, M19 against
       M26 61 e, S1 and its dummies 49 e, S2 41 e, the stage-2 sink 22 e, M1 12.5 e. Their root sum is 117 e against
       118 e from 10 samples.
     - serious
     - Open. The dispersion row stands pending with its best figure.
     - dispersion bench (30 samples at ss_cold)
   * - F
     - The dispersion bench took each sample's steps from that sample's own sensitivity, which shared threshold
       lines cannot do.
     - minor
     - The bench measures the nominal sensitivity with the kit's mismatch switched off in the same run, and every
       sample gets those steps.
     - dispersion bench
   * - G
     - Power at tt is 42.8 uW: comparators 16.2 uW, the drivers of phi and phib 7.7 uW, registers 2.7 uW, CSA
       11.7 uW, buffer 3.5 uW.
     - serious
     - M_IN at 4.5 uA, clkinv_1 drivers for phi and phib, and the clock wire loads estimated from the floorplan's
       lengths (4, 4 and 3 fF). 38.5 uW at tt. The slower CSA costs the 1600 e code at ff_hot.
     - power bench
   * - H
     - The leaf schematics were written by a script from Python tables, as grids of devices joined by net labels,
       so the tables and not the schematics were the sources.
     - minor
     - The script and its tables are removed. The four schematics are drawn in xschem, wired in their signal flow,
       with each size's reason beside its device, and their netlists were compared with the old ones device by
       device (unchanged).
     - make netlists

Review of the comparator change
-------------------------------

The revised plan was read against the measured first channel. The findings below are those of that reading, with
their state in this design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Gain 10 in 2 ns per stage needs about 5.5 uA per comparator against 1.8 uA, and the gate's auto-zero then
       settles with about 4 ns.
     - serious
     - Stages of gain 4 to 5 at 1 to 1.5 ns, about 1.2 and 1.5 uA, gains set by unit-matched diodes. The stage
       bench met the gains and reached 1.35 to 1.94 ns, and the gate's auto-zero kept a 2.5 mV residue after a
       7000 e cycle until C3 was halved.
     - stage budget in the design notes; thresholds bench; power bench
   * - 15
     - A shaped threshold step spreads its kick into buf over the line's time constant and moves all three points
       by +120 to +200 e.
     - serious
     - The attempts used the plan's fast step with no R_TH. The landed comparator still has R_TH (finding B).
     - thresholds bench; channel bench
   * - 16
     - A shape copied from the CSA at tt does not follow corners, timing or sensor capacitance.
     - serious
     - As 15.
     - thresholds bench at every corner
   * - 17
     - The dispersion split left out S2 (about 63 e with A1·C3 near 36 fF) and the clocked inverter against its
       pre diode (about 45 e), and the keeper gave a mean offset of about +150 e.
     - serious
     - Open. The attempts carried A1·C3 of 70 to 180 fF and a replica at the keeper current, and the decision level
       was found to depend on the keeper's ratio to the replica (finding 19). No mismatch run of them was made.
     - dispersion bench
   * - 18
     - The power split could not be reached with the phi and phib loads and 1.8 uA per comparator.
     - serious
     - 38.5 uW at tt with the landed comparator (finding G). The attempts without R_TH took 46.2 to 51.4 uW.
     - power bench
   * - 19
     - The lag estimate of the plan (5 to 11 % for two stages of 1 to 1.5 ns) assumes a settled step at the gate
       and an instant decision. The CSA and buffer settle with about 2.7 ns, and the clocked inverter needs 2 to
       3.4 ns after p passes pre, so stages that meet their targets still switch 20 to 50 % above the thresholds
       at tt.
     - serious
     - Open. It needs a faster front end within the power row, a decision element that samples at the edge, or a
       threshold path matched to the front end's settling. Recorded with three attempts in the design notes.
     - thresholds bench; channel bench
   * - 20
     - The dispersion split of the plan adds static offsets, which the auto-zero removes. In the landed comparator
       the spread follows the late part of the decision instead: comparator 1's mean 50 % point at ss_cold is
       near 1520 e, and more stage current moved the mean to 1325 e and the sigma from 139 to 103 e.
     - serious
     - Open. Three sizing attempts are recorded in the design notes, the best within the power row being 139.4 e.
     - dispersion bench
   * - 21
     - The floorplan gives the front end 25 by 50 um. The drawn CSA takes 376 um² and one comparator 408.8 um², so
       the CSA and three comparators alone take about 1600 um² against 1250 um² for the whole front end.
     - serious
     - Open. The comparator's MiM spacing to unrelated metal3 (1.34 um) and its five resistor segments set most of
       its area, and the CSA's 1/2 um mirror units most of its width.
     - area figures of `signoff run` on the two analog configurations
   * - 22
     - The estimated wire loads of the comparator (0.3 to 1 fF a node) were far below the extracted ones (5.5 fF on
       d1, 7.0 fF on d2, 3.9 fF on p, 6.8 fF on g), and the extracted comparator makes 2 of its 4 decisions. The
       extracted CSA adds 0.47 fF across C_F and costs the channel a code at tt.
     - critical
     - Open. The channel keeps the schematics of both cells, and the extracted core stands pending with three
       attempts in the design notes.
     - comparator bench on the extracted comparator; channel bench in scratch configurations
   * - 23
     - The power budget of the plan adds about 2 uW for bodix_code to a channel of 38.6 uW, which exceeds the
       40 uW row. With the synthesised bodix_code in place of the three flip-flops the channel took 40.21 uW at
       tt, 0.82 uW of it in the fourth register alone.
     - serious
     - Fixed. The CSA reference is 0.45 uA (M_IN at 4.05 uA), which gives 39.23 uW. ENC at ff_hot rises to
       125.8 e, the dispersion to 126.0 e, and the stretch pile-up figure at tt drops to 0 (design notes, Power
       with the code logic).
     - power bench; noise, dispersion and pileup benches
   * - 24
     - Seven bisection steps left each 50 % point at 6000 e known to 23 e, so the model's 94 e distance lay
       anywhere from 47 to 141 e.
     - serious
     - Fixed. Brackets of at most 3 e.
     - model bench
   * - 25
     - The datasheet omitted the 1 pF bias lines, vddd equal to vdda and S_buf at the sampling edge, and claimed a
       constant 0.5 nA discharge and power met on the drawn cells.
     - serious
     - Fixed in the documents.
     - channel, startup, power benches
