# Test-mode counter (kf_counter)

In test mode the tester reads the LO frequency as a count. kf_counter counts the rising
edges of div_clk (the LO divided by 128, 172 to 203 MHz) while a window of exactly 100
ref_clk periods is open. With ref_clk at 25 MHz the window is 4 us, so

    f_LO = count x 128 / 4 us = count x 32 MHz

One count is 32 MHz, 0.13% at 24 GHz. The band from 22.5 to 25.5 GHz reads about 703 to
797. The count saturates at 1023 (32.7 GHz).

The window is opened and closed by ref_clk and passed into the div_clk domain through two
flops, and the div_clk side counts while it sees the window open. Its close is passed back
through two more flops. Only then is the count, which has been still since that close, copied
into the ref_clk domain and valid raised. The RTL is rtl/kf_counter.sv.

## Ports

| port | direction | width | description |
|---|---|---|---|
| ref_clk | in | 1 | tester reference, 25 MHz |
| div_clk | in | 1 | div_out of the IP, f_LO / 128 (CMOS) |
| rst_n | in | 1 | reset, active low, asynchronous assertion in both clock domains |
| start | in | 1 | a rising edge starts a measurement; synchronised to ref_clk inside |
| count | out | 10 | edges of div_clk counted in the window; 0 after a time-out |
| valid | out | 1 | count holds a finished measurement |

count and valid change on rising edges of ref_clk only, so the tester can sample them with
ref_clk.

## Measurement

The tester raises start and holds it high for at least two ref_clk periods, then waits for
valid. The rising edge of start clears valid and count within 3 ref_clk periods. The window
opens one period later and closes 100 periods after that. valid rises 3 ref_clk periods
after the close, with the count. A second rising edge of start during a measurement
restarts it.

| event, after the rising edge of start | ref_clk periods | time at 25 MHz |
|---|---|---|
| valid and count cleared | 2 to 3 | 80 to 120 ns |
| window open | 3 to 4 | 120 to 160 ns |
| window closed | 103 to 104 | 4.12 to 4.16 us |
| valid with the count | 106 to 107 | 4.24 to 4.28 us |
| valid with count 0 after a time-out | 119 to 120 | 4.76 to 4.80 us |

The window's two ends are each taken on the next div_clk edge, so the count is the number of
div_clk periods in 4 us rounded up or down: within one count of f_div x 4 us.

## Time-out and reset

If div_clk does not run, the div_clk side never answers the window. valid then rises with
count 0, 16 ref_clk periods after the window closes. A count of 0 with valid high therefore
means that no div_out reached the counter (test mode off, or the divider stopped). If
div_clk stops in the middle of a window, the same time-out applies.

rst_n clears count and valid at once, and clears the div_clk side at once as well, even with
div_clk stopped. Each domain leaves reset on its own clock two edges after rst_n rises. With
div_clk stopped, its side stays in reset until div_clk runs, and a measurement started
meanwhile times out with count 0.

## Verification

| bench | what it runs |
|---|---|
| reset | Icarus testbench: reset at power-up, during a window with div_clk running, during a window with div_clk stopped, and with both clocks stopped, counting the output bits that are X or Z after each |
| counter | the RTL in ngspice (d_cosim with Icarus) reading the Verilog-A model with its LO off: four tunings, a time-out, a reset with div_clk stopped halfway through a window, and a measurement after it (23 checks) |
| flow | the stock ORFS flow on IHP SG13G2, timed at the slow and fast corners |

The counter bench drives ref_clk, start, rst_n and the bench's gate on div_out from sources
with 1 ns edges through 50 ohm into 1 pF. Each count must lie within one count of fmon x
4 us / 128, with fmon averaged over the window. The figures below are from `signoff sim
signoff/kemflux.toml BENCH --corner tt --samples 0` at commit 6356dc1 (the model's first
cut merged). CPU time is user plus system time of the whole command.

| bench | figure | result | CPU time |
|---|---|---|---|
| reset | output bits unknown after reset (unknown_bits) | 0 | 0.9 s |
| counter | worst error of count x 32 MHz against the model (err_pct) | 0.122 % at vtune 0.1 V (count 681, model 21.819 GHz) | 25 s |
| counter | failed checks (failures) | 0 of 23 | |
| flow | detailed-route DRC plus antenna violations (violations) | 0 | 79 s (69 s wall, 2 cores) |
| flow | worst slack at the slow corner, 1.08 V, 125 C (slack_slow_ns) | 0.276 ns (hold; setup 2.829 ns) | |
| flow | worst slack at the fast corner, 1.32 V, -40 C (slack_fast_ns) | 0.115 ns (hold; setup 4.031 ns) | |

The other tunings read 730 (23.359 GHz), 803 (25.681 GHz), 830 (26.557 GHz) and, after
the reset, 766 (24.503 GHz), all within 0.06 %. The routed block has 232 standard cells
(3961 um2, 46 flip-flops) in a 18742 um2 die.

The stock flow is flow/run.sh with flow/config.mk and flow/kf_counter.sdc. ref_clk is
constrained at 40 ns and div_clk at 4.9 ns (205 MHz, a little above the band's top), as
asynchronous clock groups, because every crossing is a two-flop synchroniser and the count
bus is still for a ref_clk period before it is copied. The flow repairs at both corners
(CORNERS = slow fast). The slacks are then taken from the routed design with one corner's
Liberty loaded at a time, with the parasitics extracted by the flow and a 5% derate (0.95
early, 1.05 late). violations is the detailed router's DRC count plus the antenna checker's
net and pin violations after routing.

The planted logic fault (tests/faults/counter_window_99.patch) closes the window after 99
reference periods. Run by hand at tt (`python3 benches/counter.py` on a patched copy of
commit 6356dc1), the counter bench reads every count 1% low: err_pct 1.072 % and 5 failed
checks, so the counter row catches it.
