# BODIX datasheet

BODIX is a synchronous 2-bit readout channel for one 50 um pixel of a hybrid pixel detector, built on SKY130 at
1.8 V. A charge-sensitive amplifier (CSA) integrates the sensor charge on a 6 fF feedback capacitor, a source follower
buffers its output, and three auto-zeroed single-transistor comparators compare the buffered step with thresholds of
1200, 3000 and 6000 e. The code logic stores the three comparator outputs on the rising clock edge that ends the
hit's cycle and gives a 2-bit code with a valid and a bubble flag.
The thresholds need no per-pixel trim, because each comparator stores its own switching point during the auto-zero.

```
 sensor --+--> in [ CSA ] out --+--------------------------- [ leak loop ] --> in
  50 fF   |                     +--> [ buffer ] buf --+--> [ comparator ] x3 --> hit1..3 --> [ code logic ] --> code[1:0], valid, bubble
  charge -+                                           |      C1 from buf, C2 from th1..th3
                                           clk --> [ clock drivers ] --> phi, phib, clkd
```

## Operation

The clock runs at 40 MHz with a 50 % duty cycle. While clk is high (12.5 ns), the switches S1 and S2 of each
comparator close. The gate of its input transistor then settles where that transistor carries its bias current, and
C1 stores the difference between the buffer's baseline and that switching point. When clk falls, the switches open
and each threshold line steps down by V_step = Q_thr · S_buf · C1/C2 (C1 = C2), so the gate moves by the signal less
the threshold. S_buf is buf's step per electron at the 50 % point of the rising clock edge that ends the hit's cycle
(3000 e against no hit, after an empty cycle), not the settled step. The settled step is larger, and steps set from
it make the channel read one code low at ff_hot. A hit arriving in the low phase switches every comparator whose
threshold it exceeds, and the code logic stores the comparator outputs at the next rising edge of clk, in the same
cycle as the hit, and decodes the code from the stored bits only.

The CSA is not reset. After a hit, a differential pair on the 1 nA tail from ib_fb compares out with the baseline
reference vbl and discharges Cf, returning out towards vbl. The leakage loop filters out against vbl and supplies the
sensor's DC current at in, from 0 to 10 nA.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| in | inout | CSA input, about 0.62 V at tt | sensor and charge injection |
| clk | input | 0 to vddd, 40 MHz, high is auto-zero | the code logic stores on the rising edge |
| th1, th2, th3 | input | 0.9 V high, stepping down by V_step from 1.0 ns after clk falls to 1.0 ns after it rises | thresholds of 1200, 3000 and 6000 e, shared by the matrix |
| rst_n | input | 0 to vddd, active low | asynchronous reset of the code logic |
| code1, code0 | output | 0 to vddd | code[1:0], the number of comparators that fired, read 1.75 ns after the rising edge by every bench |
| valid | output | 0 to vddd | 0 in reset, 1 from the first rising edge after reset is released |
| bubble | output | 0 to vddd | 1 when a comparator fired above one that did not |
| vdda, vssa | supply | 1.6 to 1.9 V | analog supply |
| vddd, vssd | supply | equal to vdda | clock drivers and code logic |

vdda and vddd must be equal, anywhere from 1.6 to 1.9 V. phi and phib swing to vddd while the comparators' switches,
precharge device and late inverter sit on vdda, and the channel loses codes when the two supplies differ.

The test charges arrive 2.0 ns after clk falls as a 1 ns current pulse, and the threshold lines are driven through
2 kohm with 0.5 ns edges. The clock is driven through 200 ohm with 0.5 ns edges.

## Bias currents

| Pin | Current | Direction | Line capacitor, per channel | Use |
|---|---|---|---|---|
| ib_csa | 0.45 uA | drawn out of a PMOS diode | 1 pF to vssa | CSA load and booster, 4.05 uA in the input device |
| ib_fb | 1 nA | drawn out of a PMOS diode | 1 pF to vssa | tail of the discharge pair |
| ib_leak | 2 nA | pushed into an NMOS diode | 1 pF to vdda | vbl reference and leakage loop |
| ib_sf | 0.25 uA | pushed into an NMOS diode | 1 pF to vdda | buffer sink, about 2 uA |
| ib_cmp1 | 0.3 uA | drawn out of the comparators' PMOS diodes | 1 pF to vssa | first stage, precharge replica and keeper |
| ib_cmp2 | 0.3 uA | pushed into the comparators' NMOS diodes | 1 pF to vdda | second-stage sink |

Pins of the same name on the three comparators are joined, so their diodes form one reference.

Each bias pin must have 1 pF per channel to the rail that its current comes from, as every bench gives it. Without
it the clock edges kick the comparators' shared diodes, so that the 1600 e test charge reads code 0 after an empty
cycle, and a bare ib_leak line, or one returned to vssa, leaves out far from its operating point 100 us after
power-up.

## Electrical characteristics

Figures from the `signoff run` of `bash .ci/run` on a fresh clone of this revision, on the schematic netlists of
all four analog blocks (the CSA and the comparator without wire loads), simulated in ngspice with the kit's models.
tt is 1.8 V and 27 C, ss_cold is the slow corner at 1.6 V and -20 C with resistors and capacitors high, and ff_hot
the fast corner at 1.9 V and 70 C with resistors and capacitors low. The min and max columns are the least and
greatest of the three corners.

| Parameter | Min | Typ (tt) | Max | Limit | Bench |
|---|---|---|---|---|---|
| charge sensitivity S_buf, buf's step per electron at the 50 % point of the rising clock edge that ends the hit's cycle (3000 e against no hit, after an empty cycle), not the settled step | 18.53 mV/ke (ss_cold) | 21.74 mV/ke | 24.21 mV/ke (ff_hot) | at least 8 mV/ke | sensitivity |
| sensitivity change with 10 nA of leakage | 0.012 % (tt) | 0.012 % | 0.361 % (ff_hot) | at most 10 % | sensitivity |
| ENC with 50 fF, estimate from .noise | 112.5 e (ss_cold) | 118.3 e | 125.8 e (ff_hot) | at most 150 e | noise |
| CSA phase margin with 50 fF | 80.8 deg (tt) | 80.8 deg | 81.9 deg (ff_hot) | at least 55 deg | stability |
| booster phase margin | 67.6 deg (ff_hot) | 67.8 deg | 69.0 deg (ss_cold) | at least 45 deg | stability |
| leakage-loop phase margin, worst of 0 and 10 nA | 51.5 deg (ss_cold) | 61.9 deg | 62.4 deg (ff_hot) | at least 45 deg | stability |
| baseline error 100 us after a 10 us supply ramp, bias lines with their 1 pF to their own rails | 1.9 mV (ss_cold) | 3.0 mV | 3.8 mV (ff_hot) | at most 10 mV | startup |
| step change 0.5 to 3 us after a 10000 e hit | 4.5 % (ff_hot) | 5.5 % | 5.5 % (tt) | at most 10 % | recovery |
| correct codes of the four test charges | 2 (ss_cold) | 4 | 4 (ff_hot) | 4 at every corner | channel |
| power per channel, clock included, on the schematics (missed on the drawn cells) | | 39.23 uW | | at most 40 uW | power |

The extracted CSA alone, with its loads as schematics, has a phase margin of 83.85 deg at worst (ss_cold, bodix_csa
configuration). The extracted comparator alone makes 2 of its 4 decisions at every corner (bodix_comparator
configuration), and the channel on the extracted cells misses codes at tt, so no channel figure above comes from an
extracted layout.

## Thresholds

The 50 % points of the three comparators, by bisection in the whole channel after an empty and after a 7000 e cycle
(thresholds bench), in electrons:

| Corner | Comparator 1 (1200 e) | Comparator 2 (3000 e) | Comparator 3 (6000 e) |
|---|---|---|---|
| tt | 1336, 1373 | 2496, 2520 | 4477, 4055 |
| ss_cold | above 1800 after 7000 e | not reached | not reached |
| ff_hot | 1411, 1120 | 3105, 2801 | 5789, 5086 |

A comparator counts as fired when the code is at least its number. The worst distance from a threshold is 32.4 % at
tt (17.6 % at ff_hot), against the 15 % that the channel aims at. Comparator 3 switches
low because the 250 kohm resistor in its threshold path has delivered only part of the step by the sampling edge,
and comparator 1 switches high because the comparator decides on a signal that is still rising.

The threshold dispersion at 1200 e, input-referred, without trim, is 125.8 e rms over 30 mismatch samples at
ss_cold (dispersion bench), against 90 e. The ENC at the same corner is 112.5 e, and ENC and dispersion together
give 178 e in quadrature at the worst corners.

## Noise against sensor capacitance

The noise bench repeats its estimate with other sensor capacitances (schematic, `signoff sim signoff/bodix.toml
noise --corner tt`):

| Sensor | ENC at tt |
|---|---|
| 25 fF | 96.7 e |
| 50 fF | 118.3 e |
| 100 fF | 170.0 e |
| 150 fF | 225.3 e |

Above 50 fF the ENC rises by about 1.1 e for each further femtofarad of sensor.

## Power

The channel takes 39.2 uW at tt on the schematics (power bench, eight cycles with one 3600 e hit, from every supply,
bias and clock source), which meets the 40 uW row. On the drawn cells the row is missed: with the extracted CSA and
comparators in the channel, the comparators' drawn wiring on phi and phib adds enough switched capacitance at 40 MHz
on vddd to take the channel above 40 uW at tt. A split by block from the device currents of the same stimulus
(`make power-split`) gives:

| Block | Power |
|---|---|
| CSA | 8.9 uW |
| buffer | 3.5 uW |
| leakage loop | 0.02 uW |
| each comparator | 5.5 uW |
| bias sources from vdda | about 0.7 uW |
| clock drivers and code logic, vddd | 9.5 uW |

A hand run of the same deck with the code logic on a supply of its own put 4.3 uW in the code logic and 5.2 uW in the
clock drivers.

## Model curves

The Python model in model/ gives the hit probability of each comparator against charge and the code against charge.
Its parameters come from block simulations that its own bench runs. At tt (`make model`, model against the
schematics) its 50 % points are 1339.5, 2535.6 and 4548.3 e against the transistors' 1337.1, 2506.3 and 4460.4 e,
each the middle of a bisection bracket of at most 2.9 e. They lie within 87.89 e of each other, and within 90.82 e
wherever in their brackets they fall, against the 100 e that the specification allows. The plots below are model
figures, written by `make plots` from the parameters of `make model` on this revision's schematics.

![s-curves](model_scurves.png)

![code map](model_code_map.png)

![matrix spread](model_matrix_spread.png)

## Hit rate

From the model (`make hit-rate`), with a 0.5 nA discharge, a leakage loop that follows the mean hit current within
its 10 nA range, and an output range of 13440 e above the baseline:

| Figure | Value |
|---|---|
| rate returned by the discharge alone, 3000 e hits | 1.04 MHz |
| largest sustained rate at 3000 e, at most 0.1 % of hits above the range | 0.68 MHz |
| code error rate at 1 % occupancy | 2.9 % |
| code error rate at 2 % occupancy | 8.5 % |
| code error rate at 5 % occupancy | 27 % |

The error rates are taken over 100000 cycles with hit charges uniform from 0 to 10000 e. A 10000 e hit takes 3.2 us
to drain at 0.5 nA, so nearly all errors come from charge piled up past the range. The model assumes the 0.5 nA
discharge, more than the transistors deliver at tt, ss_cold and ff_hot, so these rates are optimistic.

## Layout

| Cell | Size | Area |
|---|---|---|
| bodix_csa | 21.99 × 17.11 um | 376.2 um² |
| bodix_comparator | 24.85 × 16.45 um | 408.8 um² |

Both cells pass DRC in the kit's KLayout and Magic decks and LVS. The CSA and three comparators take about 1600 um²,
above the 1250 um² that half of a 50 × 50 um pixel leaves for the front end. The leakage loop and the buffer are not
drawn.

![CSA layout](bodix_csa_layout.png)

![comparator layout](bodix_comparator_layout.png)

## Open items

The channel is not released. These figures are still missed:

- At ss_cold the channel reads 2 of the 4 test charges correctly. Comparator 1 misses 1600 e after a 7000 e cycle,
  and comparator 3 fires for 3600 e.
- The threshold dispersion is 125.8 e rms against 90 e, and the thresholds lie up to 32.4 % from their values.
- On its extracted layout the comparator makes 2 of its 4 decisions, and the channel on the extracted cells loses
  codes at tt, so the channel is characterised on its schematics. On the drawn cells the channel also takes more
  than 40 uW at tt, and with the extracted CSA the ENC, referred to buf's step at the sampling edge, is above
  150 e at ff_hot. These drawn-cell results, and the failing cases under Operation, Ports, Bias currents and Hit
  rate, were seen in runs outside the project's benches, and no figure of them is recorded.
- At three of the four crossings of the supply, temperature and passive ranges the channel reads 3, 2 and 1 of its
  4 codes (doc/crossings.md).
- The planted fault on the dispersion bench cannot be judged while the dispersion row fails.
- The 1200 e hit in the cycle after a 10000 e hit is missed at every corner (a stretch figure), and a lone 1200 e hit
  is missed too with comparator 1 set at 1000 e.
