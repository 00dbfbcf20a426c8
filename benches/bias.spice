.param ibias_csa = 0.45u
.param ibias_fb = 1n
.param ibias_leak = 2n
.param ibias_sf = 0.25u
.param ibias_cmp1 = 0.3u
.param ibias_cmp2 = 0.3u
