* kf_bias: mirrors the bench's ibias to every block, with the enables
*
* icore (200 uA), ibuf and iseg (100 uA) are sourced whenever vdd is up: the core and the buffer switch their
* own tails with en, so their gate lines never recharge at enable. en is not used here and
* stays in the port list for the top cell's wiring. idiv is sourced with test_en = 1 only.
* Each receiving block sinks its current into its own diode-connected NMOS (about 0.45 to
* 0.7 V), so every output needs its PMOS mirror to stay saturated up to about 0.7 V at 1.08 V.
.subckt kf_bias ibias en test_en icore ibuf iseg idiv vdd vss
* ---- input: NMOS diode and a 1:1 copy that feeds the PMOS reference
* 8u / 2u, 2 fingers: long, so that the copy's drain at pg (about 0.1 V above the diode's)
* moves its current by under 2%
XMn0 ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=9.4u ps=17.4u
XMn1 pg ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=9.4u ps=17.4u
* ---- PMOS reference, XMpc 2:1 and three 1:1 outputs
* 32u / 1u, 8 fingers: Vsd,sat ~ 0.15 V at 100 uA, leaving compliance to ~0.75 V at 1.08 V;
* L = 1u, since at 0.5u the outputs, whose drains sit 0.1 to 0.2 V from the diode's, copied
* 15% low at ss_cold (bias_dc: ibuf 92.5 uA of about 109 uA in); now about 5 to 10% low
XMp0 pg pg vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=4.76p as=6.12p pd=37.4u ps=45.4u
* icore at 200 uA, twice the fingers at the same Vsd,sat: the core's tail gate line is
* driven from its reference's 1/gm, and twice the current makes it settle twice as fast
XMpc icore pg vdd vdd sg13_lv_pmos w=64u l=1u ng=16 ad=9.52p as=12.24p pd=74.8u ps=90.8u
XMps iseg pg vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=4.76p as=6.12p pd=37.4u ps=45.4u
XMpb ibuf pg vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=4.76p as=6.12p pd=37.4u ps=45.4u
XMpd xd pg vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=4.76p as=6.12p pd=37.4u ps=45.4u
* ---- idiv's series switch: PMOS 8u / 0.13u, ~10 mV at 100 uA when on
XMsd idiv tenb xd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.04p pd=9.4u ps=14u
* ---- test_en inverter, minimum CMOS
XMit1 tenb test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMit2 tenb test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends kf_bias
