import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
THRESHOLDS_E = (1200.0, 3000.0, 6000.0)
REFERENCE_CHARGES_E = (0, 1200, 3000, 6000)
EDGE = "38.75n"
READ = "40.5n"

SUPPLIES = """vsupa vdda 0 {vdd}
vgnda vssa 0 0
vsupd vddd 0 {vddd}
vgndd vssd 0 0
vreset rst_n 0 {vddd}
"""

CLOCK = """vclk clk_source 0 pulse({vddd} 0 1n 0.5n 0.5n 12n {tcycle})
rclk clk_source clk 200
xclkbuf clk vssd vssd vddd vddd clkd sky130_fd_sc_hd__clkbuf_1
xphib clkd vssd vssd vddd vddd phib sky130_fd_sc_hd__clkinv_1
xphi phib vssd vssd vddd vddd phi sky130_fd_sc_hd__clkinv_1
cw_phi phi vssd 4f
cw_phib phib vssd 4f
cw_clkd clkd vssd 3f
"""

# input network of a comparator that is not simulated: C1, C2 and the threshold resistor
# as drawn. The gate is held by 1 Gohm rather than a switch, because a lone switch without
# the comparator's own dummies kicks buf by tens of millivolts when it opens.
C1_LOAD = """.subckt c1_load in th vssa
xc1a g in sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58 MF=1 m=1
xc1b g in sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58 MF=1 m=1
xc2a g thd sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58 MF=1 m=1
xc2b g thd sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58 MF=1 m=1
xr_th1 net1 th vssa sky130_fd_pr__res_xhigh_po W=0.35 L=7.02 mult=1 m=1
xr_th2 net2 net1 vssa sky130_fd_pr__res_xhigh_po W=0.35 L=7.02 mult=1 m=1
xr_th3 net3 net2 vssa sky130_fd_pr__res_xhigh_po W=0.35 L=7.02 mult=1 m=1
xr_th4 net4 net3 vssa sky130_fd_pr__res_xhigh_po W=0.35 L=7.02 mult=1 m=1
xr_th5 thd net4 vssa sky130_fd_pr__res_xhigh_po W=0.35 L=7.02 mult=1 m=1
rhold g vssa 1g
.ends c1_load
"""


def bias_line(name, node, value, pushed):
    source = f"ib{name} {'vdda ' + node if pushed else node + ' vssa'} {value}"
    line = f"cb{name} {'vdda ' + node if pushed else node + ' vssa'} 1p"
    return f"{source}\n{line}\n"


def threshold_line(name, node, step):
    return (f"v{name} {node}_source 0 pulse(0.9 {{0.9 - {step}}} 2n 0.5n 0.5n 12n {{tcycle}})\n"
            f"r{name} {node}_source {node} 2k\n")


def front_end(kit):
    lines = [
        "BODIX model: CSA, leak loop and buffer alone, gain at buf and noise",
        kit,
        f".include {ROOT}/benches/bias.spice",
        ".param electron = 1.602e-19 qe = 0 tcycle = 25n",
        SUPPLIES,
        bias_line("csa", "ib_csa", "{ibias_csa}", False),
        bias_line("fb", "ib_fb", "{ibias_fb}", False),
        bias_line("leak", "ib_leak", "{ibias_leak}", True),
        bias_line("sf", "ib_sf", "{ibias_sf}", True),
        "* thresholds held, as for the sensitivity",
        "".join(threshold_line(f"th{k}", f"th{k}", 0) for k in (1, 2, 3)),
        "* sensor",
        "csensor in vssa 50f",
        "ihit in vssa pulse(0 {qe*electron/1n} {3n + tcycle} 0.1n 0.1n 0.9n 1)",
        "inoise in vssa dc 0 ac 1",
        "* front end with the channel's wire loads",
        "xcsa in out out bst bst vbl ib_csa ib_fb vdda vssa bodix_csa",
        "xleak out in vbl ib_leak vdda vssa bodix_leak",
        "xbuf out buf ib_sf vdda vssa bodix_buffer",
        "cw_out out vssa 3f",
        "cw_buf buf vssa 8f",
        C1_LOAD,
        "".join(f"xload{k} buf th{k} vssa c1_load\n" for k in (1, 2, 3)),
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "save out buf",
    ]
    for charge in REFERENCE_CHARGES_E:
        lines += [
            f"alterparam qe = {charge}",
            "reset",
            "tran 20p 41n",
            f"meas tran buf_at_edge find v(buf) at={EDGE}",
            f"echo buf_edge_{charge} = $&buf_at_edge",
            f"wrdata out_{charge}.txt v(out)",
        ]
    lines += [
        "alterparam qe = 0",
        "reset",
        "op",
        "let out_rest = v(out)",
        "echo out_rest = $&out_rest",
        "noise v(buf) inoise dec 200 100 30g",
        "setplot previous",
        "wrdata noise_buf.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pwl(times, base, deltas):
    """out as recorded without charge, plus scale_k times the recorded change for threshold k"""
    def value(i):
        terms = "".join(f"+scale{k}*{d[i]:.6e}" for k, d in zip((1, 2, 3), deltas))
        return f"{{{base[i]:.6e}{terms}}}"
    points = [f"{t:.4e} {value(i)}" for i, t in enumerate(times)]
    rows = [" ".join(points[i:i + 3]) for i in range(0, len(points), 3)]
    return "pwl(\n+ " + "\n+ ".join(rows) + ")"


def comparator_block(kit, title, params, source, control):
    """the buffer and the three comparators as in the channel, each with its threshold line and
    register, fed from a voltage source in place of the CSA"""
    lines = [
        title, kit,
        f".include {ROOT}/benches/bias.spice",
        params,
        SUPPLIES,
        bias_line("sf", "ib_sf", "{ibias_sf}", True),
        bias_line("cmp1", "ib_cmp1", "{ibias_cmp1}", False),
        bias_line("cmp2", "ib_cmp2", "{ibias_cmp2}", True),
        "".join(threshold_line(f"th{k}", f"th{k}", f"vstep{k}") for k in (1, 2, 3)),
        CLOCK,
        f"vfront out 0 {source} ac 1",
        "cw_out out vssa 3f",
        "xbuf out buf ib_sf vdda vssa bodix_buffer",
        "cw_buf buf vssa 8f",
    ]
    for k in (1, 2, 3):
        lines += [f"xcmp{k} buf th{k} phi phib hit{k} ib_cmp1 ib_cmp2 vdda vssa bodix_comparator",
                  f"cw_hit{k} hit{k} vssd 2f",
                  f"xreg{k} clkd hit{k} rst_n vssd vssd vddd vddd q{k} sky130_fd_sc_hd__dfrtp_1"]
    lines += [".control", "set noaskquit", "set wr_singlescale", control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparators(kit, times, base, deltas, control):
    params = (".param tcycle = 25n scale1 = 0 scale2 = 0 scale3 = 0\n"
              ".param vstep1 = 0 vstep2 = 0 vstep3 = 0")
    title = "BODIX model: the comparators behind the buffer, fed the recorded CSA output"
    return comparator_block(kit, title, params, pwl(times, base, deltas), control)


def gate_noise(kit, out_rest):
    """the gates' noise with the auto-zero switches closed, the buffer fed from a quiet source
    at the resting CSA output, so the CSA's own noise is left out"""
    control = "\n".join(f"noise v(xcmp{k}.g) vfront dec 100 100 300g\nsetplot previous\n"
                         f"wrdata noise_gate{k}.txt onoise_spectrum" for k in (1, 2, 3))
    params = ".param tcycle = 25n vstep1 = 0 vstep2 = 0 vstep3 = 0"
    title = "BODIX model: gate noise of the comparators behind the buffer"
    return comparator_block(kit, title, params, f"dc {out_rest:.6e}", control)


def transient(scales):
    lines = [f"alterparam scale{k} = {scale:.6g}" for k, scale in zip((1, 2, 3), scales)]
    return lines + ["reset", "tran 20p 41n"]


def halvings(low, high, bracket):
    """bisection steps that narrow [low, high] to at most bracket"""
    if not (bracket > 0 and low < high):
        raise ValueError(f"no bisection from {low} to {high} down to {bracket}")
    return max(0, math.ceil(math.log2((high - low) / bracket)))


def bisection(name, low, high, steps, run, fired):
    """search for the charge at which `fired` turns true, between a low end that must not fire and a
    high end that must, and print the middle and the width of the last bracket. run(charge) gives the
    lines that simulate at the charge held in that vector"""
    lines = [f"let low = {low:.6g}", f"let high = {high:.6g}"]
    lines += run("low")
    lines += [f"if {fired}\n  echo search failed: {name} fires at $&low e\n  quit 2\nend"]
    lines += run("high")
    lines += [f"if ({fired}) eq 0\n  echo search failed: {name} does not fire at $&high e\n  quit 2\nend"]
    lines += ["let bisection = 0", f"while bisection lt {steps}",
              "  let middle = (low + high)/2"]
    lines += ["  " + line for line in run("middle")]
    lines += [f"  if {fired}\n    let high = middle\n  else\n    let low = middle\n  end",
              "  let bisection = bisection + 1", "end",
              "let point = (low + high)/2", f"echo {name}_e = $&point",
              "let bracket = high - low", f"echo {name}_bracket_e = $&bracket"]
    return lines


SEARCH_VECTORS = ["let low = 0", "let high = 0", "let middle = 0", "let point = 0", "let bracket = 0",
                  "let bisection = 0"]


def comparator_search(steps_v, low_e, high_e, halvings_each, with_gain):
    """bisection of one comparator after the other, each with charge at its own threshold only"""
    lines = ["save q1 q2 q3 vddd xcmp1.g xcmp2.g xcmp3.g",
             "* results kept across runs live in the constant plot",
             "let scale = 0"] + SEARCH_VECTORS
    lines += [f"let {name}{k} = 0" for name in ("gate_zero", "gate_per_e") for k in (1, 2, 3)]
    if with_gain:
        lines += ["* signal at each gate for 3000 e, no threshold step"]
        lines += transient((0, 0, 0))
        lines += [f"meas tran gate_empty{k} find v(xcmp{k}.g) at={EDGE}" for k in (1, 2, 3)]
        lines += [f"let gate_zero{k} = gate_empty{k}" for k in (1, 2, 3)]
        lines += transient((0, 1, 0))
        for k in (1, 2, 3):
            lines += [f"meas tran gate_full{k} find v(xcmp{k}.g) at={EDGE}",
                      f"let gate_per_e{k} = (gate_full{k} - gate_zero{k})/{THRESHOLDS_E[1]:g}",
                      f"echo gate_per_e{k} = $&gate_per_e{k}"]
    lines += [f"alterparam vstep{k} = {steps_v[k - 1]:.6e}" for k in (1, 2, 3)]

    for k in (1, 2, 3):
        def run(charge):
            return [f"let scale = {charge}/{THRESHOLDS_E[k - 1]:g}", f"alterparam scale{k} = $&scale",
                    "reset", "tran 20p 41n", f"meas tran level find v(vddd) at={READ}",
                    f"meas tran qlevel find v(q{k}) at={READ}"]

        lines += [f"* comparator {k}, the other two without charge"]
        lines += [f"alterparam scale{j} = 0" for j in (1, 2, 3) if j != k]
        lines += bisection(f"point{k}", low_e[k - 1], high_e[k - 1], halvings_each[k - 1], run,
                           "qlevel gt level/2")
    return "\n".join(lines)


def channel(kit, low_e, high_e, halvings_each):
    """the transistors' own 50 % points after an empty cycle, in the thresholds bench's form"""
    def run(charge):
        return [f"alterparam qe = $&{charge}", "reset", "tran 20p 41n",
                f"meas tran code1level find v(code1) at={READ}",
                f"meas tran code0level find v(code0) at={READ}"]

    lines = ["set noaskquit", "save v(xdut.buf) code1 code0 vddd",
             "* results kept across runs live in the constant plot",
             "let buf_empty = 0", "let level = 0", "let sens_mv_per_ke = 0", "let step = 0"] + SEARCH_VECTORS
    lines += ["", "* sensitivity at this corner", "alterparam qe = 0", "reset", "tran 20p 41n",
              f"meas tran buf_at_edge find v(xdut.buf) at={EDGE}",
              f"meas tran level_now find v(vddd) at={READ}",
              "let buf_empty = buf_at_edge", "let level = level_now",
              "alterparam qe = 3000", "reset", "tran 20p 41n",
              f"meas tran buf_at_edge find v(xdut.buf) at={EDGE}",
              "let sens_mv_per_ke = (buf_at_edge - buf_empty)*1000/3",
              "echo channel_gain_mv_per_ke = $&sens_mv_per_ke"]
    lines += ["", "* threshold steps, C1 = C2"]
    for k, threshold in zip((1, 2, 3), THRESHOLDS_E):
        lines += [f"let step = {threshold / 1000:g}*sens_mv_per_ke/1000", f"alterparam vstep{k} = $&step"]
    for k in (1, 2, 3):
        lines += ["", f"* comparator {k} after an empty cycle"]
        fired = f"2*(code1level gt level/2) + (code0level gt level/2) ge {k}"
        lines += bisection(f"channel_point{k}", low_e[k - 1], high_e[k - 1], halvings_each[k - 1], run, fired)
    return "\n".join([
        "BODIX model: the channel's own 50 % points after an empty cycle",
        kit,
        f".include {ROOT}/spice/bodix_channel.spice",
        f".include {ROOT}/benches/bias.spice",
        f".include {ROOT}/benches/stimulus.spice",
        ".control", *lines, ".endc", ".end",
    ]) + "\n"


def decimate(times, curves, tolerance):
    """indices of the points that keep every curve within tolerance of its linear interpolation;
    every PWL corner is a breakpoint of the transient, so fewer points run faster"""
    curves = np.atleast_2d(curves)
    keep = [0]
    start = 0
    last = len(times) - 1
    while start < last:
        end = start + 1
        while end < last:
            trial = end + 1
            span = slice(start, trial + 1)
            weight = (times[span] - times[start]) / (times[trial] - times[start])
            line = curves[:, start:start + 1] + weight * (curves[:, trial:trial + 1] - curves[:, start:start + 1])
            if np.max(np.abs(curves[:, span] - line)) > tolerance:
                break
            end = trial
        keep.append(end)
        start = end
    return np.array(keep)
