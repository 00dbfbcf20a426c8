# Design notes

Failures met while building the transistor-level channel, with their cause and the fix that was kept. Figures come
from block testbenches on the xschem netlists unless a channel bench is named. Notes on earlier cuts that no longer
describe the circuit are kept under History at the end.

## Charge-sensitive amplifier

**Slow CSA from the leakage amplifier's input.** A 2.52/4 um input device of the leakage amplifier put about 25 fF
on out. The CSA crossover fell to 42 MHz and the output had settled to only 87 % at the decision edge. Unit devices of
0.42/0.5 um restored 54 MHz and 99 %.

**Discharge pair without headroom.** A low-Vt PMOS pair at L = 1 um with its body on the tail put the tail below in
at ff_hot, so the pair could not discharge. A regular-Vt pair put the tail at vdda at ss_cold. A low-Vt pair at
L = 6 um with its bodies on vdda works at both corners.

**Booster margin.** The regulated-cascode booster loop had 36 to 41 degrees of margin. A 10 fF MiM capacitor on bst
raised it to 69 degrees.

**Load headroom at ss_cold.** The booster's cascode load ran in triode at 1.6 V and -20 C (54 mV across it). A
low-Vt, wider cascode device lowered bst, and load units of 1/2 and 0.6/0.15 um restored saturation.

**Feedback capacitor spread.** The 6 fF MiM capacitor measures 7.43 fF at ss_cold and 4.76 fF at ff_hot, about
+-22 % instead of the +-11 % of large MiM capacitors, because the edge term dominates at this size. It sets most of
the sensitivity spread from corner to corner (19.5 to 27 mV/ke at buf).

**Power at tt.** The channel took 42.8 uW against 40 uW with 5.5 uA in M_IN, two clkinv_2 drivers for phi and phib
and 25 fF of estimated clock wire. M_IN now runs at 4.5 uA (nine load units instead of eleven), phi and phib come from
clkinv_1 drivers, and the clock wires are estimated from the floorplan's lengths (4, 4 and 3 fF for phi, phib and
clkd), which gives 38.5 uW (power bench, `signoff sim signoff/bodix.toml power --corner tt`). The slower CSA costs one
code at ff_hot, where 1600 e after an empty cycle now reads 000 because comparator 1 is late. ENC rises to 122.7 e
at ff_hot, and every other front-end row holds at the three corners.

**Power with the code logic.** The synthesised bodix_code in place of the three registers raised the channel to
40.21 uW at tt against 40 uW. Its fourth register (valid), clocked every cycle, costs 0.82 uW (the same bench with
that register removed from a copy of the netlist read 39.39 uW), and the decoding gates and their loads on the
registered bits about 0.9 uW more for the one hit of the bench. The CSA reference is now 0.45 uA instead of 0.5 uA,
so M_IN runs at 4.05 uA (gm 89 uS against 98 uS) and the channel takes 39.23 uW. ENC at ff_hot rises from 122.1 to
125.8 e, the channel still reads 4, 2 and 4 codes at tt, ss_cold and ff_hot, and both loop margins at ss_cold hold
(`signoff sim signoff/bodix.toml power --corner tt`, and the channel, noise and stability benches at the corners
named). The slower front end costs elsewhere. Comparator 1's 50 % point at tt moves from 1289 to 1336 e, the
dispersion at ss_cold from 119.9 to 126.0 e, and the stretch pile-up figure at tt from 1 to 0, because a lone 1200 e
hit no longer reaches comparator 1 set at 1000 e (pileup bench at tt: 1 with bodix_code and the 0.5 uA reference, 0
with 0.45 uA; the other figures from `signoff run signoff/bodix.toml --only spec` on the same circuits).

### CSA layout

The drawn CSA is 21.99 by 17.11 um (376 um², `bodix_csa.area_um2`), against the 20 by 15 um aimed at in the area
budget. `layout/bodix_csa.tcl` places every device with the kit's Magic generators and joins them by drawn
coordinates. The 1/2 um mirror units sit in three stacks over their 0.6/0.15 um self-cascodes, with a dummy at each
end of every row and the reference and booster units in the middle of the top stack. The discharge pair lies in one
row with common orientation, the bias diode and the tail lie above it, and the input, cascode and booster
transistors lie on the substrate side at the bottom. C_F sits over the discharge pair inside a metal3 guard on vssa,
and C_BST over the booster. A p+ ring on vssa closes the cell, and an n+ row and column tie the well to vdda. The
schematic no longer carries the estimated wire loads C_WIN and C_WOUT. Without them the schematic channel
(`signoff run signoff/bodix.toml --only spec`) reads 2 codes at ss_cold, where 3600 e after an empty cycle reads 111,
and the dispersion is 136.0 e. Every other row keeps its status.

The main loop's margin and crossover on the extracted CSA (`signoff run signoff/bodix_csa.toml`) and on the
schematic (`signoff sim signoff/bodix_csa.toml stability --corner C --schematic`), both at 0 nA of leakage:

| Corner | Schematic margin | Extracted margin | Schematic crossover | Extracted crossover |
|---|---|---|---|---|
| tt | 80.84 deg | 84.33 deg | 44.7 MHz | 35.0 MHz |
| ss_cold | 81.16 deg | 83.85 deg | 56.2 MHz | 44.4 MHz |
| ff_hot | 81.82 deg | 85.94 deg | 33.4 MHz | 26.2 MHz |

Magic extracts 84.9 fF of wiring (`bodix_csa.wiring_fF`), of which 8.1 fF is on out, 4.6 fF on fb and 2.7 fF on in.
out and fb are joined in the channel, so the output carries about 12.7 fF of wire, where the schematic had 2 fF. This
lowers the crossover by about 22 % and raises the margin. Magic also extracts 0.47 fF between in and fb, and 0.33 fF
of that appears on a lone C_F cell, so the feedback capacitance reads about 8 % high.

With the extracted CSA in the channel (a configuration outside the project that only adds the CSA's layout key),
the channel bench reads 3 of 4 codes at every corner, and the sensitivity at tt falls from 22.2 to 18.6 mV/ke. At tt
and ss_cold 1600 e after a 7000 e cycle reads 000, and at ff_hot 1600 e after an empty cycle reads 000, as on the
schematic. On the schematic at tt, 0.33 fF between in and fb alone loses the code at 1600 e after a 7000 e cycle
(21.2 mV/ke), while 8.1 fF on out with 4.6 fF on fb alone keeps all four (19.7 mV/ke).

**Devices off their rows.** The first run had 182 Magic errors, most of them diffusion, poly and local-interconnect
spacing between the unit and cascode rows. The generator centres each cell on its poly, so a transistor with a
single gate contact sits 0.18 um off the cell origin, away from the contact. The script moves such a cell back by
0.18 um.

**MiM spacing to unrelated metal3.** A metal3 guard 0.3 um from C_F broke capm.11 in Magic (1.34 um from the capm to
any metal3 of another net) and capm.2b_a in the KLayout deck (1.2 um from the bottom plate). The guard now keeps
1.4 um from the capm, and it is open only where fb leaves.

**Small metal.** The generator's gate contacts on the 0.15 and 0.3 um gates are 0.07 um² of metal1, under the
0.083 um² of met1.6, so the cascode's and the input transistor's contacts carry pads. A 0.05 um metal1 notch at the
bias diode's drain-to-gate tie, a 0.04 um metal2 notch between two via landings at the discharge drain and a via
landing 0.125 um from the ib_csa spine were filled or moved. The top n+ row started 0.17 um inside the well edge,
where diff/tap.10 needs 0.18 um, and was shortened.

**Feedback capacitor below the generator's minimum.** The generator's check rounds a MiM plate up to 2 um, so C_F
(1.58 by 1.58 um) is drawn by the kit's draw procedure without that check. The rules allow a 1 um plate (capm.1), and
both decks pass.

**Output wiring.** In the first cut, out ran to a spine at the cell's edge beside the load_mid spine and carried
13.6 fF, with crossovers of 32.1, 40.9 and 24.1 MHz at tt, ss_cold and ff_hot. out now runs on a metal3 strap
through the middle of the mirror, and the load_mid tracks sit 0.54 um from the out tracks.

**LVS.** The netlists matched at the first run. xschem writes m=9 beside mult=9 for M_LD1 and M_LD2, and the LVS
multiplies by m, so the nine drawn units of each match the schematic as it stands.

## Leakage loop

**Amplifier offset from width ratios.** Ratioing a narrow device against a wide one left out 34 to 63 mV above vbl.
Equal unit devices removed it.

**Mirror error at short length.** At L = 2 um, drain-induced barrier lowering moved the unit currents by 20 % with
their drain voltage and saturated the amplifier (out 161 mV above vbl). Units of L = 8 um fixed it.

**vbl too high at ss_cold.** Two regular-Vt NMOS diodes gave 1.16 V. A low-Vt 3/1 um diode over a regular one gives
0.863 V.

**Start-up relaxation at ss_cold.** During the 10 us supply ramp the 1 pF bias line of ib_leak couples the pin to
vdda, the leakage mirrors carry many times their current and the filter is driven to ground. M_L then pushes in up
by about 1 V and out sits at 0 V. The filter rose at 3 nA but fell at only 0.5 nA net, so each overshoot took 60 to
100 us to recover and the loop relaxed with a 45 us period (18.6 mV off at 0 nA and 719 mV off at 10 nA, 100 us
after the ramp). A minimum-size low-Vt cascode, M_UPC, now sits between the pull-up and the filter with its gate on
out. When out rails near vdda it cuts the pull-up and the filter falls at the full 3.5 nA tail. A 10000 e hit keeps
out at least 0.38 V below vdda, so M_UPC stays a plain cascode in operation. A wide cascode (4/0.5 um) had been tried
first. It ran in triode at ff_hot, coupled out into the filter and cut the leakage-loop margin to 41 degrees at 10 nA.

**Undershoot after a large hit.** A 10000 e hit charges the filter, and M_L then carries 0.45 to 0.73 nA too much
when out returns, so out undershoots by 36 to 44 mV at 10 nA. The CSA stays in saturation (at ff_hot the lowest out
is 0.52 V against a cascode limit of 0.42 V), and a 1200 e hit 0.5 to 3 us later loses at most 5.5 % of its step at
tt (recovery bench), most of it the 0.5 nA discharge acting during the window.

## Comparator

**Kicks when the switches open.** With one switch and half-size dummies per stage, S1 moved d1 by about +10 mV and S2
moved d2 by up to -100 mV when phi fell. The first stage's kick reaches g2 through C3 after S2 has opened, so it is
stored as an offset of the second stage, and d2, a high-impedance node, recovers slowly. Dummies on both sides of
each switch, driven by a local inverter of phi so that they turn on after the switch opens, cut the d2 kick to about
-25 mV. A dummy driven by phib had turned on while the switch was still closed, because the kit clock inverters make
phib lead phi.

**Clamped stages and a clocked inverter.** The present cut clamps each stage only in the direction that the
threshold drives it: the first stage's NMOS diode limits d1 when the gate falls, and the second stage is a PMOS
common source whose weak PMOS diode limits d2 when it falls, while a hit drives d2 freely towards vdda. The first
inverter is clocked: x is precharged while phi is high and discharged through M19, whose gate is coupled to d2 and
reset just under its threshold. With the first sizes comparator 1's 50 % point was still about 3200 e at tt.

**Mirror ratios of narrow devices.** The second stage's sink (0.42/0.5 um from a 0.42/4 um diode) gave 0.26 uA
instead of 0.8 uA, and the first stage's source 2.16 uA instead of 1.2 uA, because narrow short devices do not follow
their W/L. The sink is now 2.52/0.5 um and the source 0.42/0.5 um.

**NMOS auto-zero switch without drive.** On g2 and d2, at about 1.0 to 1.1 V, an NMOS S2 had almost no gate drive,
and after a hit d2 ended the auto-zero 41 mV away from g2. S2 is a PMOS switch driven by phib, with a PMOS dummy.

**Kick on the precharge level.** M17's gate pulled pre, a 0.1 uA node, down by about 100 mV when it opened, and p
followed, so p sat 40 to 70 mV under pre at the decision. An 8 fF MiM capacitor holds pre, M17 is wider, and a
half-size dummy sits on p.

**The early dip.** One to two nanoseconds after the clock falls, the gate drops by 15 to 25 mV (its own threshold
step and the buffer kick of all three steps, about -34 mV on buf), while the signal arrives over the next 5 ns. A
250 kohm xhigh_po resistor in series with C2 now delays the threshold towards the signal's rise, which moved the
50 % points at tt from 2115 and 2582 e to 1224 and 1402 e (after an empty and after a 7000 e cycle). The threshold
is then a few per cent short of its final value at the sampling edge, and the resistor is the kit device whose
temperature coefficient ngspice drops.

**Open at ss_cold: the second stage's auto-zero.** At ss_cold g2 and d2 rest at 0.61 V, so a regular PMOS switch S2
has only 0.61 V of drive. After a 7000 e cycle g2 was still at 0.86 V and d2 at 0.34 V when the clock fell, and
comparator 1's 50 % point moved to about 4200 e. A low-Vt PMOS switch (0.84/0.35 um, the shortest length of the
device) cuts the gap to 0.65 and 0.45 V and the 50 % point to about 2560 e, which is still too late for the 1600 e
case. A transmission gate settled within 1.6 mV, but its minimum-width NMOS dummy cannot be half of the switch, and
the kicks it left cost tt its 1600 e case after a 7000 e cycle.

**Open at ss_cold: the threshold resistor recovers slowly.** A hit drags thd up through C2, and R_TH (about 250 kohm
at the high resistance corner) lets it drift at about 4.5 mV/ns through the next auto-zero. The drift current flows
through S1 and moves the stored gate voltage about 7 mV towards no hit, and comparator 3's threshold reaches only
about 70 % of its step at the sampling edge, so it fires for 3600 e.

**x drooped, and hid a late comparator.** At 70 C M19 conducted with p near pre, and in an empty cycle x fell from
1.9 V to 1.1 to 1.23 V by the sampling edge, so the output inverter rested near its switching point. The same droop
(to 1.22 V at tt and 1.15 V at ss_cold) had been lending the comparator sensitivity. A keeper now holds x: a PMOS
switch gated by out in series with a 0.2 uA source copied from ib_cmp1, so the keeper follows the bias rather than
the corner and lets go once out rises, which adds positive feedback. The pre diode is twice M19, so M19 at pre stays
well under the keeper current. Holding x honestly moved comparator 1's 50 % point up by 150 to 450 e, and a larger C4
and a low-Vt S2 won most of it back. x now stays at 1.57 V or more in an empty cycle at every corner. A long PMOS
keeper gated by out alone (0.42/8 um) held x but left the 50 % point near 1850 e.

**First-stage speed.** The plan asks for a first stage with a gain of 10 to 30 and a time constant of at most 2 ns.
The present first stage has a gain of about 6.6 (M1 4.2/0.25 um against a 0.42/0.5 um diode at 1.1 uA) and a time
constant of about 4 ns, because d1 carries about 10 fF. The threshold resistor makes up for part of the difference
by keeping the threshold step from arriving far ahead of the signal.

**Supply current and spread.** Averaged over an empty clocked cycle in a transient, a comparator takes 2.96 uA at tt,
2.63 uA at ss_cold and 3.35 uA at ff_hot, so the channel takes 42.8 uW at tt against 40 uW (power bench). The
threshold spread at ss_cold is 132 e over 30 samples (dispersion bench, `signoff run signoff/bodix.toml`), against
90 e. It was 129 e while each sample took its steps from its own sensitivity, and every sample now gets the steps of
the nominal sensitivity.

## Comparator without the threshold resistor

The threshold resistor R_TH delays the step on C2 so that it meets the slow rise of the signal, but its kit body
keeps its 27 C value in ngspice, only 72 to 78 % of the step has reached C2 by the sampling edge (comparators 1 and
3 at tt), and its slow recovery costs codes at ss_cold. The comparator was therefore redesigned without it, as two
common-source stages of gain 4 to 5 and 1 to 1.5 ns each, clamped in the direction that the threshold drives them,
with gains set by diodes drawn from the input devices' own units. Three attempts were made. None of them keeps the
locked typical-corner codes row with the power row, so the channel still carries the comparator with R_TH, and the
codes, threshold_accuracy and dispersion rows stand pending.

### Stage budget

The budget was written before the first run, from gm = (gm/I)·I, A = gm_in/(gm_diode + Σgds) and τ = C_node/(gm_diode
+ Σgds). The temperature moves gm/I by about +18 % at -20 C and -13 % at 70 C, while the unit ratio holds the gain.

| Stage | Current | gm of the input device | Diode and gds | Gain | Node capacitance | τ (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|---|
| 1, M1 six units against a one-unit NMOS diode | 1.2 uA, 1.03 uA in M1 | 21 uS at 20 /V | 3.4 + 1 uS | 4.8 | 7 fF (C3 against g2 4 fF, drains and switches 3 fF) | 1.6, 1.4, 1.85 ns |
| 2, M2 six PMOS units against a one-unit diode | 1.5 uA, 1.29 uA in M2 | 19 uS at 15 /V | 3.2 + 0.8 uS | 4.7 | 6.5 fF (C4 against p 4 fF, sink and switch 2.5 fF) | 1.6, 1.4, 1.85 ns |

The stage bench of the first attempt (the comparator alone, driven from a stiff source, a 1 mV step 4 ns after the
auto-zero opens) measured:

| Corner | Stage 1 current, gain, τ | Stage 2 current, gain, τ |
|---|---|---|
| tt | 1.35 uA, 4.93, 1.77 ns | 1.53 uA, 4.58, 2.37 ns |
| ss_cold | 1.27 uA, 4.68, 1.69 ns | 1.43 uA, 3.71, 2.03 ns |
| ff_hot | 1.35 uA, 4.81, 1.80 ns | 1.59 uA, 5.09, 2.62 ns |

The gains are as budgeted, but the nodes carry 9.4 fF (d1) and 11 fF (d2) instead of 7 and 6.5 fF. Most of the
excess on d2 is the drain area of the sink, which was fourteen separate 0.42/1 um units, and on d1 the two switches
and the source. Stage gains first scattered from 3.5 to 6.6 over the corners with M1 drawn as one six-finger device,
because a multi-finger device is not a copy of the single-finger diode in the kit's models; separate unit instances
hold the ratio.

### Attempts

All three were simulated in the channel with the real CSA, buffer and threshold lines, by bisection of the 50 % points
in the same form as the thresholds bench (7 steps from 0.5 to 1.5 times each threshold, after an empty and after a
7000 e cycle).

1. Stages as budgeted (stage 1 at 1.35 uA, stage 2 at 1.5 uA), C3 37 fF, the pre replica and the keeper at 0.1 uA
   each, no R_TH. At tt comparators 1 and 2 did not fire at 1.5 times their thresholds, and comparator 3 switched at
   8180 and 7992 e against 6000 e.
2. Stage gains of about 4 (five and four units against one), the sink as six 0.42/1 um fingers from a 0.42/4 um
   diode, which cut d2 to about 7 fF. With C4 of 2.0 by 2.0 um the stage bench gave time constants of 1.35 to
   1.53 ns and 0.91 to 1.94 ns over the three corners, but comparator 1 still did not fire at 1800 e and comparator
   3 switched at 7711 e. With C4 of 1.5 by 1.5 um and the keeper at a third of the replica current, so that x starts
   to fall at p = pre, comparator 1 switched at 1448 e and comparator 3 at 7289 e after an empty cycle. A member of
   this family with the replica and the keeper at 0.3 uA took 46.2 uW with the 5.5 uA CSA.
3. As 2, with C3 18 fF and a 0.6 um dummy on d1, the keeper at half the replica current, and a faster front end
   (Cf of 2.0 by 2.0 um and a 3 uA buffer). At tt the six points were 1102 and 1439, 3340 and 3551, 6773 and
   6773 e, which puts each test charge on the right side of every threshold. At ss_cold comparator 1 switched at 1636 e after an empty cycle and not below
   1800 e after a 7000 e cycle, and at ff_hot it fired at 600 e. The channel then took 51.4 uW, and ENC rose to
   139.5 e at tt. With the present front end the same comparator switched at 905 and 1542 e (comparator 1) and
   7102 e (comparator 3).

### Cause

The gate does not see a settled signal. The CSA and the buffer settle with about 2.7 ns, so the gate of comparator 3
crosses its zero only 3 to 4 ns before the sampling edge for a charge 17 % above the threshold. The stages then lag
by about 2.4 ns, and the clocked inverter needs another 2 to 3.4 ns after p passes pre, because x integrates the
excess current of M19 over the keeper while p slews at 25 to 35 mV/ns (at 7700 e p passed pre at 35.4 ns and x
fell through 0.9 V at 38.80 ns, so out rose 0.02 ns after the register clock). With a stiff input the same comparator needs only
4.6 % (comparator 3) and 12 % (comparator 1) of overdrive. A keeper below the replica current moves the decision
earlier but makes it depend on temperature and on the swing of the previous cycle. After a 7000 e cycle the gate was
still 2.5 mV from its zero when S1 opened, because the charge that g2 returns through C3 while S2 settles lands on
the gate. Comparator 1 switched more than 600 e later after a 7000 e cycle than after an empty one, and 340 e later
once C3 was halved. A faster front end helps at the cost of the power row: with the comparator of attempt 2, a
feedback capacitor of 2.2 by 2.2 um moved comparator 3 from 7195 to 6867 e, and a 4 uA buffer to 7008 e. The lag
estimate in the Operation section of the BODIX architecture (5 to 11 % for two stages of 1 to 1.5 ns) assumes a
settled step at the gate and an instant decision, and neither holds here.

## Threshold dispersion

The spread of comparator 1 follows its late decision. At ss_cold its mean 50 % point over the samples is about
1520 e, some 320 e above the 1200 e threshold, because the two stages (5.4 and 5.6 ns) have made only part of their
step by the sampling edge. The auto-zero removes each device's own offset, but a sample whose stage gain or time
constant differs needs a different overdrive at the edge, so the spread grows with the late part. Three attempts were
made on the comparator with R_TH, each a 30-sample run at ss_cold (`signoff sim CONFIG dispersion --corner ss_cold
--samples 30` on a copy of the channel configuration whose comparator netlist carried the change; the copies are not
kept).

| Attempt | Change | Sigma | Mean 50 % point |
|---|---|---|---|
| 1 | M19 and its precharge diode M26 at four times the area (1.68/0.3 and 3.36/0.3 um), C4 of 2.6 by 2.6 um to keep the coupling onto p | 139.4 e | 1521 e |
| 2 | the first stage's diode M3 and source M4 at four times the area (0.84/1 um) | no figure: 14 of 30 samples did not fire at 2200 e, the top of the bracket | about 2000 e |
| 3 | as 1, with the first stage's source and the second stage's sink 1.5 times wider | 102.7 e | 1325 e |

The third attempt confirms the mechanism, since more current in the stages moved the mean and the spread together,
but it took 44.4 uW at tt (power bench) against the 40 uW row, read 2 of 4 codes at ss_cold (channel bench) and
left the error at tt at 29.3 % (thresholds bench). The landed comparator keeps its sizes and its
141.6 e, and the row stands pending until the comparator decides on a settled signal.
## Comparator layout

The comparator is drawn by layout/bodix_comparator.tcl with the kit's Magic generators. It measures 24.85 by
16.45 um (408.8 um², the area figure of `signoff run`), more than three times the 12 by 10 um that the floorplan
allows. The transistors sit in one NMOS row and one PMOS row with met2 tracks between them, the threshold resistor
lies as five 7.02 um xhigh_po segments in series under the C1 and C2 array, and the L = 4 um mirrors of ib_cmp1 and
ib_cmp2 are rows of rotated devices with a dummy at each end, beside the resistor. C1 and C2 are two 2.58 by 2.58 um
units each, cross-coupled in a 2 by 2 array, and the schematic carries the same units and segments. From the kit's
model equations at the typical corner a pair of units gives 30.55 fF against 30.50 fF for the former 3.72 um square,
and the five segments 257.8 kohm against 257.9 kohm.

**MiM spacing to unrelated metal3.** The first array had 0.44 um between bottom plates. Magic's rules keep any
metal3 that is not a capacitor's own plate 1.34 um from its MiM layer, and the KLayout deck keeps bottom plates
1.2 um apart. The units are now 1.54 um apart, C1's plates are joined on met4 around the array and C2's on met2
under it, and each top plate reaches the circuit through a metal3 island at least 1.34 um from every capacitor. A
via2 must also stay 0.1 um from the MiM layer, so the bottom-plate vias sit in the plate margin.

**Stacked mirror.** The five L = 4 um PMOS devices of the ib_cmp1 mirror were first stacked at a 1.0 um pitch, which
broke the poly spacing and the poly contact to diffusion rules. At a legal pitch the stack reached the vssa track,
so the devices are now a row of rotated transistors with 0.85 um between each gate contact and the next diffusion.

**Diffusion to the ring.** M3 and the NMOS mirror were 0.24 to 0.26 um from the p+ substrate ring, against 0.27 um,
and were moved inwards.

**Metal spacing at vias.** Via pads and stubs of different nets came 0.04 to 0.135 um apart in seven places (for
example the d2 via of M2 against the vdda track, the late and out vias on one met2 track, and the pre link against
M17's drain). The vias were moved, or the two shapes merged where they share a net.

**Metal3 islands.** A lone via2 or via3 leaves 0.11 um² of metal3, under the 0.24 um² minimum area, so every island
is 0.5 by 0.5 um.

**LVS.** The label th first sat on the resistor's own metal1, inside the generated cell, and signoff reads ports only
from shapes of the top cell, so a top-cell strip now carries it. The first extraction then split g in two, because the
switch-side bridge and the link to M1's gate had no via between them.

**Junction area of shorted dummies.** Magic gives the terminal of a dummy whose source and drain share a net the
diffusion area of the whole net (M6 on d1 gets as = 1.827 um², the sum of every d1 junction), so the extracted netlist
counts the junctions of d1, g, p and g2 twice. Setting those areas to the dummies' own did not change any decision.

### Extracted decisions

`signoff run signoff/bodix_comparator.toml` simulates the decision bench on the extracted netlist. The schematic
figures come from `signoff sim signoff/bodix_comparator.toml comparator --corner C --schematic` with the split units.

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 2 | 4 |
| ss_cold | 2 | 3 |
| ff_hot | 2 | 4 |

On the extracted netlist 1600 e is missed at every corner, after an empty and after a 7000 e cycle, and at tt even
2100 e is missed. The extraction adds 5.5 fF of wiring to d1, 7.0 fF to d2, 3.9 fF to p and 6.8 fF to g (4.5 fF of
it is coupling from the top plates to in and thd), where the schematic now carries none and first carried estimates
of 0.3 to 1 fF. In the first routing g also ran 8 um beside phi on the next met2 track (1.0 fF), which turns a phi
edge into about 25 mV on g, so g is now joined at the switch and reaches M1's gate within the row. With every
extracted wiring capacitance removed, the extracted devices give 4 decisions at tt. With half of it they give 2 and with
a quarter 3. The wiring of d1 alone costs both 1600 e cases, and that of d2 or of p alone the case after a 7000 e
cycle. The decision needs a faster comparator or a far smaller layout, not a local change of routing.

## Channel on the extracted core

Each drawn cell lost its estimated wire loads from its schematic, so that LVS can match it. The channel's rows were
then run with the extracted cells in place of the schematics (scratch configurations that add the cells' layout keys
to the channel configuration, `signoff sim CONFIG channel --corner C`), and the locked typical-corner codes row
failed. The channel configuration therefore still simulates both cells as schematics, now without wire loads, and
the extracted core stands pending with these figures.

| Extracted cells | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator | 2 of 4 codes | not run | 1 of 4 |
| CSA (from the CSA layout runs above) | 3 of 4 | 3 of 4 | 3 of 4 |
| CSA and comparator, attempt 2 | 2 of 4 | 1 of 4 | 1 of 4 |
| CSA and comparator, attempt 3 | 2 of 4 | 1 of 4 | 1 of 4 |

Three attempts were made on the extracted core.

1. g joined at the switch instead of running beside phi (comparator layout, above): 2 of 4 decisions at every
   corner in the comparator bench.
2. C_F drawn at 1.52 um so that, with the 0.47 fF that the extraction adds between in and fb, the feedback capacitor
   comes back to its schematic value, and the keeper of the clocked inverter halved (0.42/4 um) so that x falls with
   less overdrive: the sensitivity at tt rose only from 18.6 to 19.8 mV/ke, and 1600 and 3600 e read 000.
3. C_F at 1.52 um with the first stage's source 1.5 times wider (0.63/0.5 um), to speed up d1 against its 5.5 fF of
   wiring: 2, 1 and 1 codes, and 3600 e after an empty cycle read 001. A wider second-stage sink did not fit the
   drawn row without shorting phi to the substrate net.

The cause is the comparator's speed, as in the dispersion and threshold rows. Its stages already decide late on the
schematic, and 4 to 7 fF of wiring on d1, d2, p and g move the 50 % points beyond the test charges. Neither change was
kept.

Without the wire-load estimates the schematic channel reads 4, 2 and 4 codes at tt, ss_cold and ff_hot (3 at
ss_cold and ff_hot with them), and its dispersion at ss_cold is 119.9 e instead of 141.6 e (`signoff run
signoff/bodix.toml` in CI). These figures are more favourable than the extracted ones above.

## Model

**Comparator 1's point.** The first model bench drove each comparator from a buffer of its own, fed the CSA output
recorded in the front-end run from a stiff source, with the other two comparators' input networks as load. At tt
it put comparator 1's 50 % point at 1410.9 e against the channel's 1289.1 e, 121.9 e apart against the 100 e of the
model_agreement row (1457.8 against 1335.9 e after the CSA reference moved to 0.45 uA). Giving each slice its own
sensor, CSA and leak loop in place of the stiff source made it worse, 1467.2 e for comparator 1, and the bench no
longer finished within its 10 minutes. Runs of single decks by hand then showed where the difference lies. The
slice deck with slices 2 and 3 idle still put comparator 1 at 1439 e, and with those slices removed at 1355 e, while
the channel with comparators 2 and 3 replaced by their input networks gave 1336 e against 1317 e for the whole
channel (these hand runs had no .spiceinit, so they compare only with each other). Two more comparators on phi and
phib slow the switch edges and raise the point, and in the channel their switch kicks land on the same buf and
lower it again, which separate buffers cannot show. The model's comparator block is now the buffer with the three
comparators on it, each with its threshold line and register, fed the recorded CSA output, and each comparator is
searched with charge at its own threshold only. With that block the model meets the row (`signoff sim
signoff/bodix.toml model --corner tt`, README, Model). The model was not fitted to the channel's answer.

## Code logic flow

**Core too small for the power grid.** A 30 by 30 um core stopped the stock flow at the power-grid step (PDN-0185),
because the met5 straps had no room. A 40 by 40 um core in a 50 by 50 um die routes with no violation.

## Testbenches

**Mismatch switched back on.** `.csparam` is evaluated again at every reset, so a vector made from mc_mm_switch read
0 after the nominal runs, and setting the switch back from it left both mismatch samples nominal (1350.4 e and the
same gate voltage in each, `signoff sim signoff/bodix.toml dispersion --corner ss_cold --samples 2`). The dispersion
bench copies the setting into a plain vector before the first reset.

**CI time with the code logic.** With bodix_code in the channel, `bash .ci/run` in a fresh clone took 32 min 45 s,
1166 s of it in the zero_threshold_step fault, whose 30 dispersion samples `signoff` runs two at a time. A sample
now takes 10 transients instead of 14. The nominal sensitivity comes from one run, with the empty first cycle's
sampling edge as the baseline (1.2 uV from the second cycle's empty baseline at ss_cold, 18.5312 against 18.5308
mV/ke), the repeat check reuses the first midpoint, a bracket end is simulated only when the bisection never moved
it, and the bisection stops at 7.8 e instead of 3.9 e. Two samples at ss_cold took 58 s instead of 86 s and gave
1297.7 and 1305.5 e against 1295.7 and 1303.5 e (`signoff sim signoff/bodix.toml dispersion --corner ss_cold
--samples 2 -j 2`).

**Sensor capacitance in a loop.** The first noise bench with a sensor sweep stopped with a syntax error, because
`alterparam sensor_cap = ${cap}f` is not substituted, and `echo enc_${cap}ff_e` printed the name unsubstituted. The
capacitance is now computed into a vector before alterparam, and each figure is printed as enc_e_25 to enc_e_150.

**Mismatch seed.** The corner header carries its own `.option seed=1`, and a later seed option is ignored, so every
block-level mismatch sample drew the same devices until the header's seed line was removed.

**Vectors lost between runs.** A vector that ngspice creates after an analysis belongs to that analysis' plot and is
gone once the next run starts, so the sensitivity measured first was lost before the thresholds were set. Every
value that a bench carries across runs is now created before the first analysis, in the constant plot.

**Loop phase at low frequency.** With the leakage loop closed, the CSA loop gain at 1 Hz reads negative, and a phase
taken relative to its low-frequency value gave a margin of 443 degrees. The margin is now the angle left to -1 at the
last unity crossing.

**Neighbouring comparators in the decision bench.** With only the other two comparators' C1 on buf, their far
plates held at a fixed level, the schematic fired for 800 e after a 7000 e cycle at tt, because the threshold steps
of comparators 2 and 3 no longer kicked buf. The comparator bench carries comparators 2 and 3 whole, with their
threshold lines at 3000 and 6000 e.

**A behavioural CSA in the decision bench.** The first decision bench fed the buffer from a behavioural CSA (an
integrator on 6 fF with a fitted 3 ns settling and a tanh discharge), which is an ideal stand-in between two of the
channel's blocks. The bench now carries the sensor, the CSA and the leak loop as schematics with the channel's
stimulus. The decisions are unchanged: 2, 2 and 2 at tt, ss_cold and ff_hot on the extracted comparator, and 4, 3
and 4 on the schematic (`signoff sim signoff/bodix_comparator.toml comparator --corner C`, with `--schematic` for the
second set).

**Parallel runs of one bench.** `signoff sim` empties the bench's run folder first, so two corners of the same bench
started together leave one of them without a log. Corners of one bench are run one after the other.

## History

Notes on the first cuts of the comparator, kept for their figures. None of them describes the present circuit.

**PMOS diode load of the first stage.** The first stage's output rests at the V_GS of M1, about 0.5 V, so a PMOS
diode from vdda would be biased at 1.3 V. The diode that sets the stage gain is an NMOS beside M1.

**Half-size dummies on the gate.** The kit clock inverters make phib lead phi, so a dummy on the gate turned on while
S1 was still closed. The kick on the first stage's output was stored on the coupling capacitor when S2 opened on the
same edge, which gave about 1200 e of error. A full-size NMOS dummy on the first stage's output, driven by phib,
replaced the NMOS dummy on the gate.

**Integrating second stage.** In the first cut the second stage had a current-source load, so it integrated the
signal minus the threshold over the window, and its first inverter tripped 0.2 to 0.3 V away from the second
stage's auto-zero level. The threshold came out 8800 e late at tt, the comparator never fired at ff_hot, and at
ss_cold it was right only because the first inverter rested past its switching point. The spread was about 1000 e.

**Two diode-loaded stages and a starved inverter.** With an NMOS diode beside each input transistor both stages had
a finite gain of about 5.6, but time constants of 4 to 6 ns instead of 2 ns, because d1 carries about 10 fF and d2
about 7 fF at some 0.5 uA. The threshold pulls the gate down for about 3 ns before the signal arrives, the second
stage's output then recovers through its diode's share of the current only, and the diode also limits the rise of d2
for a hit to about 80 mV, which left the current-starved inverter too slow. No 50 % point was found below 14 ke at
tt, and a fourfold bias current still left it 880 e late.
