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
target. The 16 runs took about 1 min 50 s of wall time two at once on an otherwise idle machine. The run below was
made with `make -j3 crossings` beside other simulations and was not timed.

## Results

Every figure below comes from one `make -j3 crossings` on the schematic netlists built by xschem (CSA at 4.05 uA,
comparator with its 250 kohm threshold resistor, the synthesised bodix_code reading the comparators), simulated in
ngspice with the kit's models. Nothing is extracted from a layout and nothing comes from a model.

| Crossing | Bench | Figures | Rows |
|---|---|---|---|
| ff_low_hot | channel | 4 codes correct, 20.098 mV/ke for the steps | codes met |
| ff_low_hot | sensitivity | 20.098 mV/ke, leakage change 0.32242 %, out_top_margin_v 0.49037 V | sensitivity, leakage and headroom met |
| ff_low_hot | stability | CSA 80.798 deg, booster 69.403 deg, leak loop 59.891 deg | all three margins met |
| ff_low_hot | startup | 3.3312 mV at 0 nA, 3.7645 mV at 10 nA | startup met |
| ss_low_hot | channel | 3 codes correct, 20.785 mV/ke for the steps | codes missed |
| ss_low_hot | sensitivity | 20.785 mV/ke, leakage change 0.016358 %, out_top_margin_v 0.40112 V | sensitivity, leakage and headroom met |
| ss_low_hot | stability | CSA 81.18 deg, booster 68.624 deg, leak loop 66.412 deg | all three margins met |
| ss_low_hot | startup | 3.6034 mV at 0 nA, 4.2133 mV at 10 nA | startup met |
| ss_cold_rc_low | channel | 2 codes correct, 27.666 mV/ke for the steps | codes missed |
| ss_cold_rc_low | sensitivity | 27.666 mV/ke, leakage change 0.043977 %, out_top_margin_v 0.10978 V | sensitivity, leakage and headroom met |
| ss_cold_rc_low | stability | CSA 82.737 deg, booster 64.827 deg, leak loop 58.131 deg | all three margins met |
| ss_cold_rc_low | startup | 1.6191 mV at 0 nA, 1.202 mV at 10 nA | startup met |
| ff_hot_rc_high | channel | 1 code correct, 16.646 mV/ke for the steps | codes missed |
| ff_hot_rc_high | sensitivity | 16.646 mV/ke, leakage change 0.20185 %, out_top_margin_v 0.82564 V | sensitivity, leakage and headroom met |
| ff_hot_rc_high | stability | CSA 80.192 deg, booster 70.945 deg, leak loop 56.764 deg | all three margins met |
| ff_hot_rc_high | startup | 3.0709 mV at 0 nA, 3.8501 mV at 10 nA | startup met |

The CSA, leak loop and buffer meet their rows at every crossing. The smallest headroom is at ss_cold_rc_low, where
the low feedback capacitor raises the step on out to 31.314 mV/ke, and the smallest leak-loop margin is at
ff_hot_rc_high.

The codes row is missed at three crossings, and the front-end figures at the same crossings are within their rows,
so the misses lie in the comparators. They stand in the pending list under the codes row.

- ss_low_hot: 1600 e reads code 0 after an empty and after a 7000 e cycle, because comparator 1 does not fire.
- ss_cold_rc_low: 1600 e reads code 0 after either cycle, and 3600 e reads code 1 after a 7000 e cycle.
- ff_hot_rc_high: every test charge reads code 3 after either cycle, so all three comparators fire below their
  thresholds, even for 800 e.

The codes are those that the channel bench prints for each case, with valid asserted and no bubble in every case.
The misses at ff_hot_rc_high lie in the direction of a threshold step that is not complete at the sampling edge,
which the high resistor corner gives through the 250 kohm threshold resistor and C2. This cause was not probed at
that crossing.
