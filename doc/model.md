# Behavioural model

model/kemflux.va is a Verilog-A model of the Kemflux LO for system and counter simulations.
It gives the oscillator's frequency against vtune from tables made on the transistor-level
blocks at one corner, and produces the LO and the divided clock from one continuous phase.
It compiles with OpenVAF and runs in ngspice through OSDI. It is continuous time, with no
events, so it runs in any analog solver with a bounded time step.

## Use

Compile it and load the result before the netlist is read, for example from .spiceinit:

    openvaf model/kemflux.va -o kemflux.osdi
    echo "osdi $PWD/kemflux.osdi" >> .spiceinit

Instantiate it as an N element with a model card. With no parameters on the card it holds
the typical tables:

    N1 vtune lop lon div_out fmon 0 kfm lo_on=1 vdd=1.2
    .model kfm kemflux_model

A corner's tables come from the model bench (below): each run leaves its model card in
model_params.lib in its run folder, to be included in place of the bare card above.

| port | direction | meaning |
|---|---|---|
| vtune | input | tuning voltage, 0.1 to 1.0 V; draws no current |
| lop, lon | output | LO, lo_cm + lo_amp/2 sin(phase) and lo_cm - lo_amp/2 sin(phase), ideal sources |
| div_out | output | f/128 clock, 0 to vdd |
| fmon | output | instantaneous frequency in GHz, as a voltage (24.0 V is 24 GHz) |
| vss | inout | reference of every output |

| parameter | default | meaning |
|---|---|---|
| lo_on | 1 | 1: LO on lop/lon; 0: lop and lon both held at lo_cm (instance parameter) |
| vdd | 1.2 | high level of div_out, V (instance parameter) |
| lo_amp | 0.4 | LO peak differential amplitude, V |
| lo_cm | 0.9 | LO common mode, V |
| div_sharpness | 20 | k of div_out's tanh; 20 gives edges of about 90 ps at 24 GHz |
| vtune_first, vtune_step | 0.1, 0.025 | table grid, V |
| vg1_k, vg2_k, vg3_k (k = 0 to 36) | tt tables | segmenter gate drives, V |
| leq_k | tt tables | tank series inductance at the resonance, nH |
| q_k | tt tables | tank quality factor at the resonance |
| cap_k | tt tables | total capacitance across p/n, fF |

The LO changes sign about 50 times per nanosecond, so with lo_on = 1 the time step must be
held to about 1 ps (`.tran 1p T 0 1p`). For long runs (the counter's bench) set lo_on = 0
and a maximum step of about 50 ps, which div_out's edges allow.

## Equations

Between table points every table is linear in vtune, and beyond the grid it holds its end
value. At each vtune:

    f_LC = 1 / (2 pi sqrt(L_eq C))
    f    = f_LC / sqrt(1 + 1/Q^2)

L_eq and Q are the series form of the tank at the resonance (Z_tank = R + j w L_eq,
Q = w L_eq / R), so this is the exact resonance of the tank in parallel with C. The phase
is an internal node, in cycles:

    d(phase)/dt = f
    lop - lon   = lo_amp sin(2 pi phase)
    div_out     = vdd/2 (1 + tanh(div_sharpness sin(2 pi phase / 128)))
    fmon        = f / 1e9

The phase source is held off in the operating point, so every run starts at phase 0, with
div_out at vdd/2. The gate-drive tables do not enter f; they are kept so that the
segmenter's trajectory is visible, as the operating-point variables vg1, vg2, vg3 (with leq,
q, cap and freq).

## Tables

The model bench (`signoff sim signoff/kemflux.toml model --corner C`, meas/model_bench.py)
makes the tables at its corner on the same blocks as every other bench, kf_core and kf_seg
from their extraction:

1. The segmenter's .dc, with iseg through kf_bias, gives vg1 to vg3 at the 37 table points.
2. Three .ac scans across p/n at each point, 15 to 35 GHz in 50 MHz steps: the tank with the
   core, the core alone (its pair biased, switches at the same gate drives), and the rest of
   what the top cell puts on p/n (kf_buf with the mixer caps and the divider's input
   coupling, the 6 fF trim, the cw_* wires). Tank less core alone is the tank with its
   three switches; core alone and the rest give C.
3. The core's capacitance at its working swing differs from its small-signal one by -1.9 to
   +0.02 fF over the corners. This figure is taken from the transistor oscillator itself.
   At seven calibration levels (vtune 0.125, 0.225, 0.325, 0.425, 0.525, 0.625 and 0.775 V,
   none of them a comparison level) the running oscillator's frequency is measured, and the
   excess is -Im(Y_p/n(f_osc)) / (2 pi f_osc) there, Y_p/n being the sum of the three scans.
   Between the levels it is linear in vtune, and beyond them it is held.
4. At each point the resonance Im(Y_tank) + 2 pi f C = 0 is found with C taken at 24 GHz,
   C is taken again at that resonance and the resonance found once more. L_eq and Q are
   read there.

The tables in model/kemflux.va are the typical ones, written into its generated block by
`python3 meas/model_bench.py --defaults RUN_FOLDER` from a typical run.

## Accuracy

The bench runs the model at the sweep's 19 tuning levels (0.1 to 1.0 V in 0.05 V steps)
and the transistors at the same levels in the same run. The transistor deck is the
mission-mode oscillator as the top cell builds it without the divider (segmenter, bias,
core, tank, whole buffer with its loads, trim and wires), through a vtune staircase like
the sweep's, with the sweep's settle check. The model's frequency is read from its own LO.

Each corner is one run of `signoff sim signoff/kemflux.toml model --corner C --samples 0`
on commit 69f3842 (run folders build/model_runs/C). CPU is the user and system time of
that command, measured with /usr/bin/time, with at most one other of these runs alongside.

| corner | worst error | at vtune | f(0.1 V) model / transistors | f(1.0 V) model / transistors | kvco_ratio model / transistors | CPU |
|---|---|---|---|---|---|---|
| tt | 0.148% | 0.70 V | 21.853 / 21.837 GHz | 26.557 / 26.573 GHz | 2.59 / 2.33 | 228 s |
| ss_hot | 0.098% | 0.70 V | 21.813 / 21.809 GHz | 26.158 / 26.175 GHz | 2.23 / 2.10 | 190 s |
| ss_cold | 0.149% | 0.70 V | 21.766 / 21.771 GHz | 26.220 / 26.244 GHz | 2.34 / 2.19 | 228 s |
| ff_cold | 0.153% | 0.70 V | 21.850 / 21.837 GHz | 26.657 / 26.660 GHz | 2.91 / 2.59 | 310 s |

The worst level is vtune 0.70 V at every corner, where s3's window is steepest and the
core's swing capacitance lies furthest from the straight line between the calibration
levels at 0.625 and 0.775 V. The model's frequency is within 0.16% everywhere, but its
tuning gain over a 50 mV step can be off by up to about a tenth, because a 0.15% error in
f is 0.04 GHz against steps of 0.2 to 0.5 GHz. Its kvco_ratio therefore reads 0.14 to 0.33 above
the transistors' own and should not stand in for the sweep's. The fmon output and the
frequency read from the model's own LO agree within 0.0003%.

![model against the transistors at typical](model_tt.png)

The model has no amplitude dynamics, start-up or noise: lo_amp is a parameter, not a
table, and the LO and div_out settle at once when vtune moves.
