Kemflux: cases from the second review of the plan
=================================================

Four cases were found by reading the plan and the specification, with nothing simulated.
Each is entered here in our own words, with the shortest run that shows it and where it
stands. The project's own review table of the first review (findings DR-1 to DR-11) is
in docs/review.md.

1. Middle tap of the segmenter starves a tailed pair at slow and cold
---------------------------------------------------------------------

At ss_cold (1.08 V, -40 C) an NMOS pair with a tail needs its inputs above about 0.6 V and a
PMOS pair below about 0.48 V, so a tap near the middle of the tuning range suits neither,
and the plan's complementary pair is the same two starved pairs in parallel. s2's drive
would stall mid-window and the tuning gain collapse in band, at corners only.

Run: ``seg_dc`` at ss_cold (segmenter .dc, 5 mV steps, loaded by three switches).

Status: already handled. The segmenter has no tailed pair at any tap: each stage is a
tail-less, source-degenerated pseudo-differential transconductor (a device on vtune and its
twin on the tap, each with its own rppd source resistor), summed into a shunt-feedback gate
driver. ``seg_dc`` at ss_cold (schematic) gives s2's drive current a least slope of 51 uA/V
through its window and at least 29 uA of input current, and no gate steps down between
5 mV points. Kept as the project rows ``seg_s2_continuous`` and ``seg_gate_monotonic``.

2. A frequency reversal between the 50 mV tuning points
-------------------------------------------------------

The sweep samples vtune every 50 mV, so an entry dip of a secondary (its rising loss lowers
f before its falling inductance raises it) of tens of MHz, narrower than a step, passes the
locked monotonic and gain rows while a PLL would see a sign change of its gain.

Run: ``fine`` (segmenter .dc at 5 mV steps, then the tank with its switches at each step in
.ac: least rise and gain ratio at 5 mV), as project rows.

Status: still open, and listed. The ``fine`` bench found a reversal of -3.5 MHz at vtune
0.1 V at ss_cold (s1's entry dip, with its gate only just above threshold there); s1's
gate now starts about 40 mV above threshold, and the CI run gives a least rise of 0.6 to
2.2 MHz at the four corners. Under mismatch (10 samples at tt) the dip returns at the
first 5 mV step in 4 samples (worst -1.77 MHz): ``kemflux:spec:fine_monotonic_mc`` stands
in signoff/pending, with the fix tried and reverted in docs/failures.md. Kept as the project rows ``fine_monotonic`` (every corner),
``fine_monotonic_mc`` (10 mismatch samples) and ``fine_kvco_ratio`` (printed: the .ac
gain ratio is small-signal and reads higher than the oscillator's own, which the sweep
judges). Not run: a fine transient sweep across the worst hand-over (listed in
signoff/pending as ``fine_transient``).

3. The counter can report an old count when div_clk has stopped
---------------------------------------------------------------

If the divider or oscillator dies, the start pulse cannot cross into the div_clk domain,
count keeps its last good value and valid may stay high (or never rise); a synchronous reset
given while div_clk is stopped never reaches the div_clk flops. A dead part could then read
as a good one, which test mode exists to catch.

Rule for the counter when it is built: start clears valid and count in the ref_clk domain;
a timeout without div_clk raises valid with count 0; reset acts asynchronously in the
div_clk domain; both are tested with div_clk stopped.

Status: not built yet. The counter is not built; the rule stands in its pending row
(``counter`` in signoff/pending).

4. HBT stress with the divider off and the test supply up
---------------------------------------------------------

In mission mode vtest may stay at 2.625 V with every divider tail off. If the lower clock
pair's base bias came from idiv, those bases would fall to 0 V and the upper emitters and
collectors would leave about 2.2 V across the lower HBTs, above 1.5 V, for the life of the
part; the locked hbt_vce row runs only with the divider working.

Run: ``div_idle`` (kf_div in mission mode at vtest 2.625 V, idiv stepped off and on through a
test_en edge): largest collector-emitter voltage of every HBT and largest voltage across any
sg13_lv device, as project rows.

Status: fixed. The clock bases of every HBT stage are held from vtest whatever idiv does
(a resistor divider on vtest for the first stage's bases, and bleeds on the emitter
followers' outputs for the later ones), so with every tail off the HBTs' collector-emitter
voltages stay near 1.3 V. ``div_idle`` (vtest 2.625 V, mission mode with test_en edges):
largest HBT collector-emitter voltage at most 1.36 V over the four corners (CI run). Kept as the
project rows ``idle_hbt_vce`` and ``idle_lv_max``; the latter misses at ff_cold (1.349 V,
switching overshoot of the CML outputs above vdd = 1.32 V in test mode, not exposure to
vtest) and stands in signoff/pending.
