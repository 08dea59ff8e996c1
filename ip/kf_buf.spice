* kf_buf: LO buffer, B1 (sg13_lv) on the tank, B2 and B3 (npn13G2) for the divider and mixer
*
* Why B2 and B3 are npn13G2: a resistor-loaded sg13_lv stage at 26 GHz gains about
* gm / (2 pi f C) with the next stage's gate in C, and the lv device's fT is only about
* 65 to 80 GHz with Cgd about a third of Cgg. Sized by search within 14 to 18 mA, three lv
* stages gave at best 0.48 V/V from the tank to the mixer (small signal, 26 GHz), where
* 1 is needed. An npn13G2 pair switches fully on 0.2 V and has about a quarter of the
* lv device's input capacitance for its transconductance.
* Stages are AC-coupled (cap_cmim, bases re-biased to vdd through rppd), so every pair's
* input sits at vdd: at ss_cold (1.08 V, -40 C) the HBT emitters are then near 0.17 V,
* which is all that the tail and its enable switch get. The tail mirror's gate line is
* biased whenever vdd is up (kf_bias sources ibuf without an enable), and en only closes
* a series switch above each tail, so enabling the buffer recharges no gate line.
* B1's gates are coupled to the tank through small cmim caps and held at vdd by rppd. Driven
* directly, B1 took the whole tank swing (0.5 to 0.65 V above vdd per side) and its ON device
* saw up to 1.51 V gate to source, because the tail node cannot follow the peaks at 24 GHz.
* The cmim caps form a divider with B1's own input, so its gates swing about half the tank's,
* which still switches the pair.
* B2 and B3 keep the kit's thermal node. With it off and each junction set warmer by its
* steady P x Rth, the whole-IP sweep stopped with 'timestep too small' in B2 or B3 at a
* tuning step (tt, twice), while with it on the sweep and the startup bench ran.
* B2 and B3 saturate at each peak (internal Vbc about 0.9 V at tt): their bases ride 0.2 V
* above vdd while a collector falls 0.75 V below it. The figures include it.
.subckt kf_buf inp inn lop lon divp divn ibuf en vdd vss
* ---- reference and enable
* ibuf diode: the tail unit, 8u / 0.13u at 100 uA (12.5 uA/um, near weak inversion), so
* that the tails stay saturated on the 0.1 to 0.15 V left under the HBT emitters at ss_cold
XMref ibuf ibuf vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u
* en buffered twice; the second inverter drives the three series switches (about 1 pF)
XMie1 enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMie2 enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMib1 ens enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.4p as=3.4p pd=11.36u ps=11.36u
XMib2 ens enb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=1.7p pd=5.68u ps=5.68u
* ---- coupling tank -> B1
* 2.9u x 2.9u cmim, about 13 fF against B1's 13 to 14 fF: half the tank swing reaches the
* gates. Larger caps raise the gate-source peak (1.30 V at ss_cold with 4.5u), smaller ones
* lose LO at ss_hot on the least swing. The gates stay at vdd so that the tail keeps the
* headroom it had; a bias below vdd bought little stress and starved the tail at ss_cold.
XCi1a inp g1p cap_cmim w=2.9u l=2.9u
XCi1b inn g1n cap_cmim w=2.9u l=2.9u
* gate bias 10 kohm: far above B1's input reactance (about 0.5 kohm at 24 GHz), so its loss
* on the tank is small
XRg1a vdd g1p vss rppd w=0.5u l=19u b=0
XRg1b vdd g1n vss rppd w=0.5u l=19u b=0
* 6.5 kohm rppd across the inputs puts back the tank loss that B1 had when driven directly.
* Through the coupling caps B1 takes about a quarter of it, and the swing at ff_cold rose to
* 0.95 V (0.89 V with 8 kohm here). The gate bias resistors cannot do it: even at 1.6 kohm
* they took off less than 0.02 V.
XRt inp inn vss rppd w=0.5u l=12.42u b=0
* ---- B1: sg13_lv pair, 2.5 mA nominal
* 8u / 0.13u, 4 fingers: 13.1 fF per side with Miller at tt, 14.5 at ff_cold
XM1a o1n g1p t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=5.36u ps=8.04u
XM1b o1p g1n t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=5.36u ps=8.04u
* 1u x 1.085u rppd, 352 ohm: output CM 0.4 V below vdd at tt, B1's Vds >= 0.33 V with
* swing at every corner; B1 gains ~0.7 into B2, which needs only ~0.2 V to switch
XR1a vdd o1n vss rppd w=1u l=1.085u b=0
XR1b vdd o1p vss rppd w=1u l=1.085u b=0
* enable switch 80u, 25 to 30 mV at ss_cold; tail 25 units, 2.5 mA
XMs1 t1 ens m1 vss sg13_lv_nmos w=80u l=0.13u ng=32 ad=13.6p as=13.6p pd=50.88u ps=50.88u
XMt1 m1 ibuf vss vss sg13_lv_nmos w=200u l=0.13u ng=80 ad=34p as=34p pd=127.2u ps=127.2u
* ---- coupling B1 -> B2: 294 fF cmim, passes ~0.9 of B1's swing; bases re-biased to vdd by
* 2.6 kohm. When the tails switch on, B1's output common mode falls 0.4 V and the bases
* follow it down until the coupling caps recharge, starving B2's tail: 2.6 kohm x 0.32 pF
* brings them back within about 1 ns (5.3 kohm gave 2.3 ns of LO start-up at ss_cold).
XCc2a o1p g2p cap_cmim w=14u l=14u
XCc2b o1n g2n cap_cmim w=14u l=14u
XRb2a vdd g2p vss rppd w=0.5u l=4.8u b=0
XRb2b vdd g2n vss rppd w=0.5u l=4.8u b=0
* ---- B2: npn13G2 pair, 5.8 mA nominal; its collectors are divp/divn
* Nx = 3: ~1 mA per emitter unit with the tail all on one side, near peak fT, clear of
* high injection; Nx = 1 or 2 gave less divider swing
XQ2a divn g2p t2 vss npn13G2 Nx=3
XQ2b divp g2n t2 vss npn13G2 Nx=3
* 3u x 1.24u rppd, 131 ohm: ~0.36 V mean drop at tt; the pole with B3, the divider and B2's own
* collectors (~65 fF per side) sits near 19 GHz, so the fully switched current sets the swing
XR2a vdd divn vss rppd w=3u l=1.24u b=0
XR2b vdd divp vss rppd w=3u l=1.24u b=0
* 6 fF cmim from each output to the opposite base: cancels most of B2's Cbc Miller load on B1
XCn2a divp g2p cap_cmim w=2u l=2u
XCn2b divn g2n cap_cmim w=2u l=2u
* enable switch 180u, 25 to 30 mV at ss_cold; tail 58 units, 5.8 mA
XMs2 t2 ens m2 vss sg13_lv_nmos w=180u l=0.13u ng=72 ad=30.6p as=30.6p pd=114.5u ps=114.5u
XMt2 m2 ibuf vss vss sg13_lv_nmos w=464u l=0.13u ng=184 ad=78.9p as=78.9p pd=294.6u ps=294.6u
* ---- coupling B2 -> B3: 103 fF cmim; passes ~0.8 of the divider swing (0.39 V at B3's
* bases, twice what B3 needs to switch) and hides part of B3's input from B2. Re-bias 2.6 kohm.
XCc3a divp g3p cap_cmim w=8.3u l=8.3u
XCc3b divn g3n cap_cmim w=8.3u l=8.3u
XRb3a vdd g3p vss rppd w=0.5u l=4.8u b=0
XRb3b vdd g3n vss rppd w=0.5u l=4.8u b=0
* ---- B3: npn13G2 pair, 6.2 mA nominal, into the mixer's 40 fF per side plus wire
* Nx = 2: ~3 mA per emitter unit when switched; its collectors add ~15 fF to the 46 fF load
XQ3a lon g3p t3 vss npn13G2 Nx=2
XQ3b lop g3n t3 vss npn13G2 Nx=2
* 3u x 1.13u rppd, 121 ohm: ~0.34 V mean drop at tt; with ~60 fF per side the pole is near
* 22 GHz and the switched current gives ~0.5 V peak differential at 26 GHz
XR3a vdd lon vss rppd w=3u l=1.13u b=0
XR3b vdd lop vss rppd w=3u l=1.13u b=0
* 3 fF cmim neutralisation of B3's Cbc, as in B2
XCn3a lop g3p cap_cmim w=1.41u l=1.41u
XCn3b lon g3n cap_cmim w=1.41u l=1.41u
* enable switch 200u, 25 to 30 mV at ss_cold; tail 62 units, 6.2 mA
XMs3 t3 ens m3 vss sg13_lv_nmos w=200u l=0.13u ng=80 ad=34p as=34p pd=127.2u ps=127.2u
XMt3 m3 ibuf vss vss sg13_lv_nmos w=496u l=0.13u ng=200 ad=84.3p as=84.3p pd=316u ps=316u
* ---- estimated wire loads, 0.05 fF/um of upper metal; they go when kf_buf is drawn
* coupling caps to B1's gates and bias, ~10 um
xcw_g1p g1p vss cparasitic c=0.5f
xcw_g1n g1n vss cparasitic c=0.5f
* B1 drains to B2's coupling caps and loads, ~50 um
xcw_o1p o1p vss cparasitic c=2.5f
xcw_o1n o1n vss cparasitic c=2.5f
* coupling caps to B2's bases and re-bias, ~20 um
xcw_g2p g2p vss cparasitic c=1f
xcw_g2n g2n vss cparasitic c=1f
* B2 collectors to their loads and B3's coupling caps, ~40 um (the route to the divider
* is the top cell's)
xcw_c2p divp vss cparasitic c=2f
xcw_c2n divn vss cparasitic c=2f
* coupling caps to B3's bases, ~20 um
xcw_g3p g3p vss cparasitic c=1f
xcw_g3n g3n vss cparasitic c=1f
* B3 collectors to their loads, ~20 um (the route to the mixer is the top cell's)
xcw_c3p lop vss cparasitic c=1f
xcw_c3n lon vss cparasitic c=1f
.ends kf_buf
