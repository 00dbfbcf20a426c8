# Crossings

The sign-off corners move process, supply, temperature and the passives together, and a block that passes at tt,
ss_cold and ff_hot can still fail where the specification's ranges are crossed. Each block's shortest bench is
therefore run once, outside CI, at four crossings:

- ff_low_hot: ff, 1.6 V, 70 C, typical resistors and capacitors
- ss_low_hot: ss, 1.6 V, 70 C, typical resistors and capacitors
- ss_cold_rc_low: ss, 1.6 V, -20 C, resistors and capacitors low
- ff_hot_rc_high: ff, 1.9 V, 70 C, resistors and capacitors high

vddd follows vdda in each. The crossings are corners of `crossings/bodix_crossings.toml`, which lists the same cells
and benches as the sign-off configuration but holds no rows. It lies outside `signoff/` and is never run by CI. Its
figures are judged here against the rows of the specification and the headroom budget of the BODIX architecture
(Budgets), which asks for a positive out_top_margin_v.

## Running

    make -j2 crossings

runs the channel, sensitivity, stability and startup benches at every crossing with `signoff sim`, keeps each run's
log in `build/crossings/` and collects the figures in `build/crossings/figures.txt`. A run that fails stops the
target. The 16 runs took 1 min 47 s and 1 min 49 s of wall time in two runs of the target, two at once.

## Results

Every figure below comes from `make -j2 crossings` on the schematic netlists built by xschem, simulated in ngspice
with the kit's models. Nothing is extracted from a layout and nothing comes from a model. The channel figures come
from the present comparator, which is being redesigned, and must be run again by `make crossings` on the new one.

| Crossing | Bench | Figures | Rows |
|---|---|---|---|
| ff_low_hot | channel | 4 codes correct, 20.934 mV/ke for the steps | codes met (present comparator) |
| ff_low_hot | sensitivity | 20.934 mV/ke, leakage change 0.2312 %, out_top_margin_v 0.48316 V | sensitivity, leakage and headroom met |
| ff_low_hot | stability | CSA 81.691 deg, booster 70.313 deg, leak loop 59.912 deg | all three margins met |
| ff_low_hot | startup | 3.3195 mV at 0 nA, 3.7623 mV at 10 nA | startup met |
| ss_low_hot | channel | 3 codes correct, 21.679 mV/ke for the steps | codes missed (present comparator) |
| ss_low_hot | sensitivity | 21.679 mV/ke, leakage change 0.017989 %, out_top_margin_v 0.39354 V | sensitivity, leakage and headroom met |
| ss_low_hot | stability | CSA 82.025 deg, booster 69.609 deg, leak loop 66.426 deg | all three margins met |
| ss_low_hot | startup | 3.4809 mV at 0 nA, 4.0491 mV at 10 nA | startup met |
| ss_cold_rc_low | channel | 2 codes correct, 28.558 mV/ke for the steps | codes missed (present comparator) |
| ss_cold_rc_low | sensitivity | 28.558 mV/ke, leakage change 0.036651 %, out_top_margin_v 0.10183 V | sensitivity, leakage and headroom met |
| ss_cold_rc_low | stability | CSA 83.405 deg, booster 65.827 deg, leak loop 58.139 deg | all three margins met |
| ss_cold_rc_low | startup | 1.7402 mV at 0 nA, 0.66816 mV at 10 nA | startup met |
| ff_hot_rc_high | channel | 1 code correct, 17.212 mV/ke for the steps | codes missed (present comparator) |
| ff_hot_rc_high | sensitivity | 17.212 mV/ke, leakage change 0.12918 %, out_top_margin_v 0.82157 V | sensitivity, leakage and headroom met |
| ff_hot_rc_high | stability | CSA 81.179 deg, booster 71.828 deg, leak loop 56.782 deg | all three margins met |
| ff_hot_rc_high | startup | 3.066 mV at 0 nA, 3.8496 mV at 10 nA | startup met |

The CSA, leak loop and buffer meet their rows at every crossing. The smallest headroom is at ss_cold_rc_low, where
the low feedback capacitor raises the step on out to 32.106 mV/ke, and the smallest leak-loop margin is at
ff_hot_rc_high.

The codes row is missed at three crossings, and the front-end figures at the same crossings are within their rows,
so the misses lie in the comparators:

- ss_low_hot: 1600 e reads 000 after an empty and after a 7000 e cycle, because comparator 1 does not fire.
- ss_cold_rc_low: 1600 e reads 000 after either cycle, and 3600 e reads 001 after a 7000 e cycle.
- ff_hot_rc_high: comparators 1 and 2 fire below their thresholds. 800 e reads 011 after an empty cycle and 001
  after a 7000 e cycle, and 1600 e reads 111 and 011.

The codes are those that the channel bench prints for each case (q3 q2 q1).
