* kf_bias: reference mirrors and enables
.subckt kf_bias ibias en test_en icore ibuf iseg idiv vdd vss
* icore, ibuf and iseg flow whenever vdd is up, since the core and the buffer switch their
* own tails with en and their gate lines must not recharge at enable. en is unused here.
* The receiving diodes sit at 0.45 to 0.7 V, so each PMOS output must stay saturated up to
* about 0.7 V at 1.08 V.
* input diode and its copy
* L = 2u: pg sits about 0.1 V above the diode, which then moves the copy by under 2%
XMn0 ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=9.4u ps=17.4u
XMn1 pg ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=9.4u ps=17.4u

* icore 200 uA, drawn from the core's PMOS reference
XMnc icore ibias vss vss sg13_lv_nmos w=16u l=2u ng=4 ad=2.72p as=2.72p pd=18.8u ps=18.8u

* PMOS reference and outputs
* 32u/1u: Vsd,sat ~ 0.15 V leaves compliance to ~0.75 V at 1.08 V. At L = 0.5u the outputs
* copied 15% low at ss_cold (bias_dc), at 1u 5 to 10% low.
XMp0 pg pg vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=4.76p as=6.12p pd=37.4u ps=45.4u

XMps iseg pg vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=4.76p as=6.12p pd=37.4u ps=45.4u
XMpb ibuf pg vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=4.76p as=6.12p pd=37.4u ps=45.4u
XMpd xd pg vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=4.76p as=6.12p pd=37.4u ps=45.4u

* idiv switch, ~10 mV drop when on
XMsd idiv tenb xd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.04p pd=9.4u ps=14u

* test_en inverter
XMit1 tenb test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMit2 tenb test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends kf_bias
