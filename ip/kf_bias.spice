* kf_bias: reference mirrors and enables
.subckt kf_bias ibias en test_en icore ibuf iseg idiv vdd vss
* icore, ibuf and iseg flow whenever vdd is up, since the core and the buffer switch their
* own tails with en and their gate lines must not recharge at enable. en is unused here.
* Every mirror is a wide-swing cascode: this kit's sg13_lv NMOS loses 30 to 100 %/V of drain
* current even at L = 2u, so the single copies moved by 20 %/V over the supply range.
* NMOS input
* The pin is the NMOS cascode line: 100 uA over 1.5 kohm sets the mains' Vds at 0.25 to 0.33 V
* over the corners, out of their knee, and leaves the copies' cascodes 0.24 V under gp at
* ss_hot, 1.08 V (with these cascodes 2 kohm left them 0.2 V, in triode there).
* L = 4u mains and cascodes: with 2u mains and 1u cascodes the PMOS reference current, which
* every output copies, moved 1.25 to 1.66 %/V, because xn1 followed gp by 40 mV/V.
XRn ibias gn vss rppd w=1u l=6u b=0
XMn0c gn ibias xn0 vss sg13_lv_nmos w=128u l=4u ng=8 ad=21.76p as=27.2p pd=130.7u ps=163.4u
XMn0 xn0 gn vss vss sg13_lv_nmos w=32u l=4u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50.04u

* NMOS copies: PMOS reference 100 uA, Widlar reference 25 uA, PMOS cascode line 25 uA
XMn1c gp ibias xn1 vss sg13_lv_nmos w=128u l=4u ng=8 ad=21.76p as=27.2p pd=130.7u ps=163.4u
XMn1 xn1 gn vss vss sg13_lv_nmos w=32u l=4u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50.04u
XMn2c ga ibias xn2 vss sg13_lv_nmos w=32u l=4u ng=2 ad=5.44p as=10.88p pd=32.68u ps=65.36u
XMn2 xn2 gn vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* The cascode line's own current is cascoded too: uncascoded it moved 22 to 28 %/V, which moved
* vcp against vdd and with it the Widlar output's Vsd.
XMn3c vcp ibias xn3 vss sg13_lv_nmos w=32u l=4u ng=2 ad=5.44p as=10.88p pd=32.68u ps=65.36u
XMn3 xn3 gn vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* PMOS cascode line
* the cascodes' own density over 0.2 V of rppd: the mains run at Vsd near 0.2 V
* Every PMOS cascode is L = 1u: at 0.5u the 25 uA copy moved 0.35 %/V more than the reference.
XRpl vdd xpl vss rppd w=1u l=30u b=0
XMpl vcp vcp xpl vdd sg13_lv_pmos w=64u l=1u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u

* PMOS reference
* W/L 128 keeps Vsg near 0.55 V at ss_cold, so gp leaves the NMOS copy its 0.5 V
XMp0 yp gp vdd vdd sg13_lv_pmos w=128u l=1u ng=16 ad=21.76p as=24.48p pd=133.4u ps=150.1u
XMp0c gp vcp yp vdd sg13_lv_pmos w=256u l=1u ng=32 ad=43.52p as=46.24p pd=266.9u ps=283.6u

* PMOS outputs, 100 uA each
* The receiving diodes and the ladder top sit at 0.39 to 0.64 V, 0.25 V under the mains' drains
* at 1.08 V.
XMps yps gp vdd vdd sg13_lv_pmos w=128u l=1u ng=16 ad=21.76p as=24.48p pd=133.4u ps=150.1u
XMpsc iseg vcp yps vdd sg13_lv_pmos w=256u l=1u ng=32 ad=43.52p as=46.24p pd=266.9u ps=283.6u
XMpb ypb gp vdd vdd sg13_lv_pmos w=128u l=1u ng=16 ad=21.76p as=24.48p pd=133.4u ps=150.1u
XMpbc ibuf vcp ypb vdd sg13_lv_pmos w=256u l=1u ng=32 ad=43.52p as=46.24p pd=266.9u ps=283.6u
XMpd ypd gp vdd vdd sg13_lv_pmos w=128u l=1u ng=16 ad=21.76p as=24.48p pd=133.4u ps=150.1u
XMpdc xd vcp ypd vdd sg13_lv_pmos w=256u l=1u ng=32 ad=43.52p as=46.24p pd=266.9u ps=283.6u

* idiv switch, ~10 mV drop when on
XMsd idiv tenb xd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* test_en inverter
* test_en through 5 kohm with a ~5 uA bleed, so its high level inside sits ~25 mV under the
* pin: at ff_cold the pin is at 1.32 V, and tenb rings a fraction of a mV under vss when
* the divider's current switches on
XRte test_en tei vss rppd w=0.5u l=9.3u b=0
XMbt tei vdd vss vss sg13_lv_nmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMit1 tenb tei vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMit2 tenb tei vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* icore = 4 x (25 uA copy + 25 uA PTAT), 200 uA at 27 C rising about 900 ppm/K
* copy of ibias, 4 of 16 fingers
XMpa ypa gp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50.04u
XMpac vcs vcp ypa vdd sg13_lv_pmos w=64u l=1u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u

* PTAT: Widlar from the 25 uA copy, eight times the density difference across XRw (about
* 90 mV). Its log term halves the 1/T slope, so the PTAT share is half of the sum.
* Made from ibias, it needs no start-up.
XMa ga ga vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRw vdd xw vss rppd w=1u l=12u b=0
XMb xb ga xw vdd sg13_lv_pmos w=320u l=0.5u ng=64 ad=54.4p as=56.1p pd=341.8u ps=352.4u

* wide, so that its source sits 0.15 V under xw
XMbc vcs vcp xb vdd sg13_lv_pmos w=256u l=1u ng=32 ad=43.52p as=46.24p pd=266.9u ps=283.6u

* sum and icore, 1:4
* L = 2u cascodes: 1u gave 1 %/V more.
XRs vcs gs vss rppd w=1u l=8u b=0
XMsc gs vcs xs vss sg13_lv_nmos w=192u l=2u ng=24 ad=32.64p as=35.36p pd=200.2u ps=216.8u
XMs xs gs vss vss sg13_lv_nmos w=48u l=2u ng=12 ad=8.16p as=9.52p pd=52.08u ps=60.76u
XMoc icore casc xo vss sg13_lv_nmos w=768u l=2u ng=96 ad=130.6p as=133.3p pd=800.6u ps=817.3u
XMo xo gs vss vss sg13_lv_nmos w=192u l=2u ng=48 ad=32.64p as=34p pd=208.3u ps=217u

* icore cascode regulation
* The core's PMOS reference carries the pin with vdd one to one (0.39 to 0.73 V), and the plain
* cascode let icore move 2 %/V with it. A PMOS pair, whose inputs work at xo's 0.15 to 0.2 V,
* holds xo at xs through XMoc's gate, so the output holds its current within 0.1 % from
* 0.25 V on the pin. The loop has about 26 dB of gain, a unity gain of 3.5 to 5.3 MHz and a
* phase margin near 90 degrees, because XMoc's gate is its only slow node.
* tail, two of the reference's fingers (about 13 uA)
XMrt tail gp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
* pair in its own well, L = 2u for gain
XMr1 casc xo tail tail sg13_lv_pmos w=16u l=2u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
XMr2 mirror xs tail tail sg13_lv_pmos w=16u l=2u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
* 2u/2u puts the mirror's gate within 15 mV of casc, so xo sits within 1 mV of xs
XMr3 mirror mirror vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMr4 casc mirror vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends kf_bias
