* kf_buf: three-stage CML LO buffer
.subckt kf_buf inp inn lop lon divp divn ibuf en vdd vss
* B2 and B3 are npn13G2: three sg13_lv stages, sized by search within 14 to 18 mA, gave at
* best 0.48 V/V from the tank to the mixer at 26 GHz, where 1 is needed.
* Every stage is AC-coupled, B2 and B3 with their bases at vdd, which leaves about 0.17 V under
* the HBT emitters at ss_cold for the tail and its enable switch. The tail gate line stays biased
* while vdd is up, and en closes a series switch above each tail.
* B2 and B3 keep the kit's thermal node: with it off and each junction set warmer by
* P x Rth, the sweep stopped with 'timestep too small' at a tuning step.
* B2 and B3 saturate at each peak (internal Vbc about 0.9 V at tt), which the figures include.
* reference and enable
* near weak inversion, so that the tails stay saturated on the 0.1 to 0.15 V left at ss_cold
XMref ibuf ibuf vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u

* B1 gate level: a PMOS follower on the ibuf line, about 1.05 V at tt. It stays under 1.32 V
* with the 0.24 V gate swing on top, and both gate-source voltages rise at the slow corners,
* where the follower turns off and its current source holds the level at vdd as B1's tail
* needs. A copy of ibuf into rppd was tried first: the short copy moved 16 to 27 uA with its
* drain, the wrong way for both ends.
* a quarter of XMref, about 20 uA
XMgn gm ibuf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgd gm gm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMgc vb1 gm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 32u: 1.07 V at ss_cold, where 6u pressed against vdd and B1's gates peaked at 1.325 V on
* the out-of-band swing at vtune 0.1 V (4u gave 1.075 V at tt)
XMgf vss ibuf vb1 vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=4.8p as=4.8p pd=36u ps=36u

* 0.6 pF holds the level against the gates' common-mode ripple through the 10 kohm
XCgl vb1 vss cap_cmim w=20u l=20u

* en buffered twice, for the switches' 1 pF
XMie1 enb en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMie2 enb en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u

* enb and ens sit ~10 and ~30 mV inside the rails while en is low, held there by leaks
* larger than the en edge's Miller current: at ff_cold vdd is 1.32 V, so a kick of a few mV
* past either rail put 1.32 V across XMie2 or XMib1
XMl enb vdd vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRl vdd ens vss rppd w=0.5u l=29u b=0

* 160u, about 10 ohm: once enabled, the tails settle upwards for some ns and the switches'
* gate-channel capacitance (0.9 pF) carries about 0.3 mA into ens, which held it 6 mV over
* vdd behind 40u at ff_cold (23 mV behind the first 20u, with the 2f ripple on top)
* 1 pF on enb: the en edge's Miller kick through the first inverter lifted it 9 mV over vdd
* at ff_cold, 3 mV with this
XCenb enb vss cap_cmim w=26u l=26u
XMib1 ens enb vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 ad=27.2p as=27.2p pd=90.9u ps=90.9u
* 4u: ~0.4 kohm, so that XRl's 90 uA sets ens's low level
XMib2 ens enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 1 pF against the switches' Cgd at 2f, with the emitter tails' ripple shorted at its source
* (XCt2, XCt3)
XCens ens vss cap_cmim w=26u l=26u

* coupling from the tank
* B1 driven directly saw 1.51 V gate to source. 11 fF against B1's 13 to 14 fF passes 0.46
* of the tank swing: 13 fF lifted the gates to 1.325 V at ss_cold, smaller ones lose LO at ss_hot.
* A gate bias below vdd starved the tail at ss_cold, so the level presses against vdd there.
XCi1a inp g1p cap_cmim w=2.7u l=2.7u
XCi1b inn g1n cap_cmim w=2.7u l=2.7u

* gate bias 10 kohm, far above B1's 0.5 kohm input reactance
XRg1a vb1 g1p vss rppd w=0.5u l=19u b=0
XRg1b vb1 g1n vss rppd w=0.5u l=19u b=0

* 6.5 kohm across the tank puts back the loss that B1 took when driven directly: without it
* the swing at ff_cold rose to 0.95 V. The gate bias resistors cannot do it.
XRt inp inn vss rppd w=0.5u l=12.42u b=0

* B1, sg13_lv
* 8u: 13.1 fF per side with Miller at tt, 14.5 fF at ff_cold
XM1a o1n g1p t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=5.36u ps=8.04u
XM1b o1p g1n t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=5.36u ps=8.04u

* 352 ohm: Vds >= 0.33 V at every corner, gain ~0.7 into B2, which switches on 0.2 V
XR1a vdd o1n vss rppd w=1u l=1.085u b=0
XR1b vdd o1p vss rppd w=1u l=1.085u b=0

* enable switch 25 to 30 mV at ss_cold, tail 2.5 mA
* always-on 60 uA: when ens rises, XMs1's Cgd lifts t1 and cut B1 off, and its loads
* kicked 1 mV over vdd; with this bleed they sit 10 mV under it
XMtb t1 ibuf vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=0.82p as=0.82p pd=5.62u ps=5.62u
XMs1 t1 ens m1 vss sg13_lv_nmos w=80u l=0.13u ng=32 ad=13.6p as=13.6p pd=50.88u ps=50.88u
XMt1 m1 ibuf vss vss sg13_lv_nmos w=200u l=0.13u ng=80 ad=34p as=34p pd=127.2u ps=127.2u

* coupling to B2
* At enable B1's common mode falls 0.4 V and B2's bases follow until the caps recharge,
* starving B2's tail: 2.6 kohm x 0.32 pF recovers in about 1 ns (5.3 kohm gave 2.3 ns of
* LO start-up at ss_cold).
XCc2a o1p g2p cap_cmim w=14u l=14u
XCc2b o1n g2n cap_cmim w=14u l=14u
XRb2a vdd g2p vss rppd w=0.5u l=4.8u b=0
XRb2b vdd g2n vss rppd w=0.5u l=4.8u b=0

* B2, drives B3 and the divider
* Nx = 3: ~1 mA per emitter unit, near peak fT; Nx = 1 or 2 gave less divider swing
XQ2a divn g2p t2 vss npn13G2 Nx=3
XQ2b divp g2n t2 vss npn13G2 Nx=3

* 131 ohm: the pole with ~65 fF per side is near 19 GHz, so the switched current sets the swing
XR2a vdd divn vss rppd w=3u l=1.24u b=0
XR2b vdd divp vss rppd w=3u l=1.24u b=0

* neutralisation of B2's Cbc, its Miller load on B1
XCn2a divp g2p cap_cmim w=2u l=2u
XCn2b divn g2n cap_cmim w=2u l=2u

* tail 5.8 mA
XMs2 t2 ens m2 vss sg13_lv_nmos w=180u l=0.13u ng=72 ad=30.6p as=30.6p pd=114.5u ps=114.5u
XMt2 m2 ibuf vss vss sg13_lv_nmos w=464u l=0.13u ng=184 ad=78.9p as=78.9p pd=294.6u ps=294.6u

* 2 pF, 1.8 ohm at 2f: the emitters' rectified 2f ripple reached ens through XMs2's Cgd
XCt2 t2 vss cap_cmim w=36u l=36u

* coupling to B3, small: 0.8 of B2's swing is twice what B3 needs, and it hides B3's input
XCc3a divp g3p cap_cmim w=8.3u l=8.3u
XCc3b divn g3n cap_cmim w=8.3u l=8.3u
XRb3a vdd g3p vss rppd w=0.5u l=4.8u b=0
XRb3b vdd g3n vss rppd w=0.5u l=4.8u b=0

* B3, drives the mixer
* Nx = 2: its collectors add ~15 fF to the 46 fF load
XQ3a lon g3p t3 vss npn13G2 Nx=2
XQ3b lop g3n t3 vss npn13G2 Nx=2

* 121 ohm: pole near 22 GHz, ~0.5 V peak differential at 26 GHz
XR3a vdd lon vss rppd w=3u l=1.13u b=0
XR3b vdd lop vss rppd w=3u l=1.13u b=0

* neutralisation of B3's Cbc
XCn3a lop g3p cap_cmim w=1.41u l=1.41u
XCn3b lon g3n cap_cmim w=1.41u l=1.41u

* tail 6.2 mA
XMs3 t3 ens m3 vss sg13_lv_nmos w=200u l=0.13u ng=80 ad=34p as=34p pd=127.2u ps=127.2u
XMt3 m3 ibuf vss vss sg13_lv_nmos w=496u l=0.13u ng=200 ad=84.3p as=84.3p pd=316u ps=316u

* 2 pF, as XCt2
XCt3 t3 vss cap_cmim w=36u l=36u

* estimated wire loads, 0.05 fF/um of upper metal
* B1 gates, ~10 um
xcw_g1p g1p vss cparasitic c=0.5f
xcw_g1n g1n vss cparasitic c=0.5f

* B1 drains, ~50 um
xcw_o1p o1p vss cparasitic c=2.5f
xcw_o1n o1n vss cparasitic c=2.5f

* B2 bases, ~20 um
xcw_g2p g2p vss cparasitic c=1f
xcw_g2n g2n vss cparasitic c=1f

* B2 collectors, ~40 um
xcw_c2p divp vss cparasitic c=2f
xcw_c2n divn vss cparasitic c=2f

* B3 bases, ~20 um
xcw_g3p g3p vss cparasitic c=1f
xcw_g3n g3n vss cparasitic c=1f

* B3 collectors, ~20 um
xcw_c3p lop vss cparasitic c=1f
xcw_c3n lon vss cparasitic c=1f
.ends kf_buf
