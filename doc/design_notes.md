# Design notes

Failures met while building the first transistor-level channel, with their cause and the fix that was kept.
Figures come from block testbenches on the xschem netlists unless a channel bench is named.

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

## Testbenches

**Mismatch switched back on.** `.csparam` is evaluated again at every reset, so a vector made from mc_mm_switch read
0 after the nominal runs, and setting the switch back from it left both mismatch samples nominal (1350.4 e and the
same gate voltage in each, `signoff sim signoff/bodix.toml dispersion --corner ss_cold --samples 2`). The dispersion
bench copies the setting into a plain vector before the first reset.

**Mismatch seed.** The corner header carries its own `.option seed=1`, and a later seed option is ignored, so every
block-level mismatch sample drew the same devices until the header's seed line was removed.

**Vectors lost between runs.** A vector that ngspice creates after an analysis belongs to that analysis' plot and is
gone once the next run starts, so the sensitivity measured first was lost before the thresholds were set. Every
value that a bench carries across runs is now created before the first analysis, in the constant plot.

**Loop phase at low frequency.** With the leakage loop closed, the CSA loop gain at 1 Hz reads negative, and a phase
taken relative to its low-frequency value gave a margin of 443 degrees. The margin is now the angle left to -1 at the
last unity crossing.
