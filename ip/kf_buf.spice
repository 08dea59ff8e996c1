* kf_buf: LO buffer, three CML stages with rppd loads: B1 (sg13_lv NMOS) on the tank,
* B2 and B3 (npn13G2) for the divider and the mixer
*
* Ports: inp inn lop lon divp divn ibuf en vdd vss
*   inp, inn    tank nodes p/n; DC at vdd (primary centre tap), 0.2 to 0.45 V peak per side
*   lop, lon    LO to the mixer, 40 fF per side; at vdd with en = 0
*   divp, divn  B2's outputs, to the divider's AC-coupled input (about 15 fF per side)
*   ibuf        100 uA sourced into this pin by kf_bias while en = 1
*   en          CMOS enable: with en = 0 the tails' common gate is pulled to vss
*
* Kemflux architecture, sections Blocks/kf_buf and Budgets; design review DR-4. B1 keeps
* the tank's load small, B2 feeds B3 and the divider, B3 drives the mixer alone.
* Why B2 and B3 are npn13G2: a resistor-loaded sg13_lv stage at 26 GHz gains about
* gm / (2 pi f C) with the next stage's gate in C, and the lv device's fT is only about
* 65 to 80 GHz with Cgd about a third of Cgg. Sized by search within 14 to 18 mA, three lv
* stages gave at best 0.48 V/V from the tank to the mixer (small signal, 26 GHz), where
* 1 is needed. An npn13G2 pair switches fully on 0.2 V and has about a quarter of the
* lv device's input capacitance for its transconductance.
* Stages are AC-coupled (cap_cmim, bases re-biased to vdd through rppd), so every pair's
* input sits at vdd: at ss_cold (1.08 V, -40 C) the HBT emitters are then near 0.15 V,
* which is what the tails get. Tails: one common gate from the ibuf diode; 2u / 0.13u
* units of 100 uA (25 : 58 : 62); at ss_cold they run near the triode edge, by design.
* HBT base-collector junctions reach 0.55 V (ss_hot) to 0.72 V (ff_cold) forward at the
* swing's peaks. That is soft saturation, and the figures include it. Vce stays below 0.9 V.
.subckt kf_buf inp inn lop lon divp divn ibuf en vdd vss
* ---- reference, enable and tail gate line
* ibuf diode, 2u / 0.13u: L 0.13u keeps the tails' gate area small (charged by 100 uA at
* enable: 95% in ~3 ns, bias_dc); pin at 0.69 V at tt, 0.75 V at ss_cold (kf_bias: 92 uA)
XMref ibuf ibuf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.68u ps=2.68u
* en = 0: pull the tail gate line to vss (kf_bias also stops ibuf), so every tail is off
XMpd ibuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.68u ps=1.68u
* enable inverter, minimum CMOS
XMie1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMie2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
* ---- B1: sg13_lv pair on the tank, 2.5 mA nominal
* 8u / 0.13u, 4 fingers: 13.3 fF per side on the tank with Miller at tt, 14.6 at ff_cold
* (buf_cin; limit 15 fF)
XM1a o1n inp t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=5.36u ps=8.04u
XM1b o1p inn t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=5.36u ps=8.04u
* 1u x 1.085u rppd, 352 ohm: output CM 0.4 V below vdd at tt, B1's Vds >= 0.33 V with
* swing at every corner; B1 gains ~0.7 into B2, which needs only ~0.2 V to switch
XR1a vdd o1n vss rppd w=1u l=1.085u b=0
XR1b vdd o1p vss rppd w=1u l=1.085u b=0
* 25 units: 2.5 mA
XMt1 t1 ibuf vss vss sg13_lv_nmos w=50u l=0.13u ng=20 ad=8.5p as=9.35p pd=31.8u ps=35u
* ---- coupling B1 -> B2: 294 fF cmim, passes ~0.9 of B1's swing; bases re-biased to vdd by
* 5.3 kohm (corner ~100 MHz, far below 22 GHz)
XCc2a o1p g2p cap_cmim w=14u l=14u
XCc2b o1n g2n cap_cmim w=14u l=14u
XRb2a vdd g2p vss rppd w=0.5u l=9.92u b=0
XRb2b vdd g2n vss rppd w=0.5u l=9.92u b=0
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
* 58 units: 5.8 mA
XMt2 t2 ibuf vss vss sg13_lv_nmos w=116u l=0.13u ng=46 ad=19.72p as=20.58p pd=73.6u ps=76.8u
* ---- coupling B2 -> B3: 103 fF cmim; passes ~0.8 of the divider swing (0.39 V at B3's
* bases, twice what B3 needs to switch) and hides part of B3's input from B2. Re-bias 5.3 kohm.
XCc3a divp g3p cap_cmim w=8.3u l=8.3u
XCc3b divn g3n cap_cmim w=8.3u l=8.3u
XRb3a vdd g3p vss rppd w=0.5u l=9.92u b=0
XRb3b vdd g3n vss rppd w=0.5u l=9.92u b=0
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
* 62 units: 6.2 mA
XMt3 t3 ibuf vss vss sg13_lv_nmos w=124u l=0.13u ng=50 ad=21.08p as=21.92p pd=79u ps=82.2u
.ends kf_buf
