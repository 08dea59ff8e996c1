#!/usr/bin/env python3
"""Counter bench: kf_counter (Icarus, through d_cosim) reading the Kemflux model in ngspice."""
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "meas"))
import counter_checks  # noqa: E402

US = 1e-6
REF_PERIOD = 40e-9
MEASURE_LEN = 4.7 * US
TIMEOUT_LEN = 5.2 * US
RESET_LEN = 2.8 * US


def schedule():
    """Phases in time order, with the source levels they need."""
    phases, vtune, gate, start, reset = [], [(0.0, 0.1)], [(0.0, 1)], [], [(0.0, 0), (0.2 * US, 1)]
    t = 0.2 * US

    def measure(name, level, before=True):
        nonlocal t
        vtune.append((t, level))
        phase = {"name": name, "kind": "measure", "start": t + 0.1 * US,
                 "cleared": t + 0.5 * US, "result": t + 4.65 * US}
        if before:
            phase["before"] = t + 0.05 * US
        phases.append(phase)
        start.append(t + 0.1 * US)
        t += MEASURE_LEN

    # four tunings across the range
    measure("vtune 0.1 V", 0.1, before=False)
    for level in (0.4, 0.7, 1.0):
        measure(f"vtune {level} V", level)

    # div_clk stopped before start: the window times out
    gate.append((t, 0))
    phases.append({"name": "time-out", "kind": "timeout", "before": t + 0.05 * US,
                   "cleared": t + 0.5 * US, "result": t + 5.1 * US})
    start.append(t + 0.1 * US)
    t += TIMEOUT_LEN

    # div_clk stopped halfway through a window, then reset
    vtune.append((t, 0.55))
    gate.append((t, 1))
    start.append(t + 0.1 * US)
    gate.append((t + 2.1 * US, 0))
    reset += [(t + 2.3 * US, 0), (t + 2.6 * US, 1)]
    gate.append((t + 2.7 * US, 1))
    phases.append({"name": "reset", "kind": "reset", "stopped": t + 2.25 * US,
                   "in_reset": t + 2.5 * US})
    t += RESET_LEN

    # and a full measurement after it
    measure("vtune 0.55 V after reset", 0.55, before=False)
    return phases, vtune, gate, start, reset, t


def pwl(levels, high, edge=1e-9):
    """PWL text for (time, level) steps with real edges."""
    points = [(0.0, levels[0][1] * high)]
    for t, level in levels[1:]:
        points += [(t, points[-1][1]), (t + edge, level * high)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def pulses(times, high, width=0.2e-6, edge=1e-9):
    steps = [(0.0, 0)]
    for t in times:
        steps += [(t, 1), (t + width, 0)]
    return pwl(steps, high, edge)


def deck(directory, header, vdd):
    phases, vtune, gate, start, reset, stop = schedule()
    threshold = 0.5 * vdd
    bits = " ".join(f"q{bit}" for bit in reversed(range(13)))
    analog = " ".join(f"b{bit}" for bit in reversed(range(13)))
    text = f"""* kf_counter on the Kemflux model, d_cosim with Icarus
.include {header}

* model with its LO off (only the divided output and fmon)
.model kfmodel kemflux_model lo_on=0 vdd={{vdd}}
nmodel vtune lop lon div_out fmon 0 kfmodel
rlop lop 0 1k
rlon lon 0 1k
rdiv div_out 0 100k
rfmon fmon 0 100k

* tuning and the tester's controls, each through 50 ohm into 1 pF
vvtune vtune_src 0 pwl({pwl([(t, v) for t, v in vtune], 1.0, 20e-9)})
rvtune vtune_src vtune 1k
cvtune vtune 0 1p
vref ref_src 0 pulse(0 {{vdd}} 0 1n 1n {REF_PERIOD / 2 - 1e-9:.6g} {REF_PERIOD:.6g})
vstart start_src 0 pwl({pulses(start, vdd)})
vreset rst_src 0 pwl({pwl(reset, vdd)})
vgate gate_src 0 pwl({pwl(gate, vdd)})
rref ref_src ref_clk 50
rstart start_src start 50
rreset rst_src rst_n 50
rgate gate_src gate 50
cref ref_clk 0 1p
cstart start 0 1p
creset rst_n 0 1p
cgate gate 0 1p

* into the digital side; div_out gated on the bench side to stop div_clk
abridge [start rst_n div_out ref_clk gate] [d_start d_rst_n d_div d_ref d_gate] tobit
.model tobit adc_bridge in_low={threshold:.4g} in_high={threshold:.4g} rise_delay=1p fall_delay=1p
agate [d_div d_gate] d_div_clk gate_and
.model gate_and d_and rise_delay=1p fall_delay=1p
acounter [d_start d_rst_n d_div_clk d_ref] [{bits}] counter
.model counter d_cosim simulation="ivlng" sim_args=["{directory}/counter_cosim.vvp"]
aback [{bits}] [{analog}] tovolt
.model tovolt dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p

.control
pre_osdi {directory}/kemflux.osdi
tran 1n {stop:.6g} 0 50p
linearize vtune fmon b11 b10 b12 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9
set wr_singlescale
set wr_vecnames
wrdata {directory}/counter.dat vtune fmon b11 b10 b12 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9
quit
.endc
.end
"""
    return text, phases, stop


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as handle:
            sys.stderr.write(handle.read()[-3000:])
        sys.exit(f"counter: {command[0]} failed (exit {result.returncode}), log {log}")


def main():
    directory = os.path.abspath(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    run(["openvaf", "model/kemflux.va", "-o", f"{directory}/kemflux.osdi"], f"{directory}/openvaf.log")
    run(["iverilog", "-g2012", "-o", f"{directory}/counter_cosim.vvp",
         "rtl/kf_counter.sv", "benches/counter_cosim.sv"], f"{directory}/iverilog.log")

    text, phases, stop = deck(directory, header, vdd)
    with open(f"{directory}/counter.sp", "w") as handle:
        handle.write(text)
    run(["ngspice", "-b", f"{directory}/counter.sp"], f"{directory}/ngspice.log")
    with open(f"{directory}/ngspice.log") as handle:
        log = handle.read()
    if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE) or not os.path.exists(f"{directory}/counter.dat"):
        sys.exit(f"counter: ngspice reported an error or wrote no table, log {directory}/ngspice.log")

    data = counter_checks.load(f"{directory}/counter.dat")
    if data["time"][-1] < 0.999 * stop:
        sys.exit(f"counter: the transient stopped at {data['time'][-1] * 1e6:.3f} us of {stop * 1e6:.3f} us")
    checks, errors = counter_checks.evaluate(data, phases)
    for name, passed, detail in checks:
        print(f"check {'pass' if passed else 'FAIL'}: {name} ({detail})")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"counter: {len(checks)} checks, tools' CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s")
    worst, failures = counter_checks.summary(checks, errors)
    print(f"err_pct = {worst:.4f}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
