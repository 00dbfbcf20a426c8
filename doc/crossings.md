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
target. The 16 runs take about 1 min 50 s of wall time, two at once (1 min 49 s in the run below).

## Results

Every figure below comes from one `make -j2 crossings` on the schematic netlists built by xschem (CSA at 4.5 uA,
comparator with its 250 kohm threshold resistor), simulated in ngspice with the kit's models. Nothing is extracted
from a layout and nothing comes from a model.

| Crossing | Bench | Figures | Rows |
|---|---|---|---|
| ff_low_hot | channel | 4 codes correct, 20.074 mV/ke for the steps | codes met |
| ff_low_hot | sensitivity | 20.074 mV/ke, leakage change 0.29789 %, out_top_margin_v 0.49098 V | sensitivity, leakage and headroom met |
| ff_low_hot | stability | CSA 81.645 deg, booster 69.288 deg, leak loop 59.894 deg | all three margins met |
| ff_low_hot | startup | 3.3235 mV at 0 nA, 3.7666 mV at 10 nA | startup met |
| ss_low_hot | channel | 3 codes correct, 20.771 mV/ke for the steps | codes missed |
| ss_low_hot | sensitivity | 20.771 mV/ke, leakage change 0.015887 %, out_top_margin_v 0.40165 V | sensitivity, leakage and headroom met |
| ss_low_hot | stability | CSA 82.002 deg, booster 68.501 deg, leak loop 66.412 deg | all three margins met |
| ss_low_hot | startup | 3.5692 mV at 0 nA, 4.1445 mV at 10 nA | startup met |
| ss_cold_rc_low | channel | 2 codes correct, 27.552 mV/ke for the steps | codes missed |
| ss_cold_rc_low | sensitivity | 27.552 mV/ke, leakage change 0.042344 %, out_top_margin_v 0.1108 V | sensitivity, leakage and headroom met |
| ss_cold_rc_low | stability | CSA 83.478 deg, booster 64.602 deg, leak loop 58.126 deg | all three margins met |
| ss_cold_rc_low | startup | 1.532 mV at 0 nA, 1.2896 mV at 10 nA | startup met |
| ff_hot_rc_high | channel | 1 code correct, 16.672 mV/ke for the steps | codes missed |
| ff_hot_rc_high | sensitivity | 16.672 mV/ke, leakage change 0.18414 %, out_top_margin_v 0.82599 V | sensitivity, leakage and headroom met |
| ff_hot_rc_high | stability | CSA 81.039 deg, booster 70.877 deg, leak loop 56.768 deg | all three margins met |
| ff_hot_rc_high | startup | 3.0682 mV at 0 nA, 3.8533 mV at 10 nA | startup met |

The CSA, leak loop and buffer meet their rows at every crossing. The smallest headroom is at ss_cold_rc_low, where
the low feedback capacitor raises the step on out to 31.211 mV/ke, and the smallest leak-loop margin is at
ff_hot_rc_high.

The codes row is missed at three crossings, and the front-end figures at the same crossings are within their rows,
so the misses lie in the comparators. They stand in the pending list under the codes row.

- ss_low_hot: 1600 e reads 000 after an empty and after a 7000 e cycle, because comparator 1 does not fire.
- ss_cold_rc_low: 1600 e reads 000 after either cycle, and 3600 e reads 001 after a 7000 e cycle.
- ff_hot_rc_high: comparators 1 and 2 fire below their thresholds. 800 e reads 011 after an empty cycle and 001
  after a 7000 e cycle, 1600 e reads 011 after either cycle, and 3600 e reads 111 after either cycle.

The codes are those that the channel bench prints for each case (q3 q2 q1). The misses at ff_hot_rc_high lie in
the direction of a threshold step that is not complete at the sampling edge, which the high resistor corner gives
through the 250 kohm threshold resistor and C2. This cause was not probed at that crossing.
