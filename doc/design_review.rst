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

Status: STATUS1

2. A frequency reversal between the 50 mV tuning points
-------------------------------------------------------

The sweep samples vtune every 50 mV, so an entry dip of a secondary (its rising loss lowers
f before its falling inductance raises it) of tens of MHz, narrower than a step, passes the
locked monotonic and gain rows while a PLL would see a sign change of its gain.

Run: ``fine`` (segmenter .dc at 5 mV steps, then the tank with its switches at each step in
.ac: least rise and gain ratio at 5 mV), as project rows.

Status: STATUS2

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

Status: STATUS4
