* kf_buf: LO buffer, three tapered CML stages with rppd loads (B1 > B2 > B3)
*
* Ports: inp inn lop lon divp divn ibuf en vdd vss
*   inp, inn    tank nodes p/n; DC at vdd (primary centre tap), 0.2 to 0.45 V peak per side
*   lop, lon    LO to the mixer, 40 fF per side; at vdd with en = 0
*   divp, divn  B2's outputs, to the divider's AC-coupled input (about 15 fF per side)
*   ibuf        100 uA sourced into this pin by kf_bias while en = 1
*   en          CMOS enable: closes the series switch in each tail
*
* Kemflux architecture, sections Blocks/kf_buf and Budgets; design review DR-4. B1 keeps
* the tank's load small, B2 feeds B3 and the divider, B3 drives the mixer alone. Stages
* are AC-coupled (cap_cmim, gates re-biased to vdd through rppd), so every pair has its
* gates at vdd like B1 and its tail the most headroom at 1.08 V. Tails: one mirror from
* the ibuf reference, 15 : 40 : 85 (1.5, 4, 8.5 mA by ratio), each with an en switch.
.subckt kf_buf inp inn lop lon divp divn ibuf en vdd vss
* ---- reference and tail mirror (unit 2u / 0.26u: Vdsat ~ 0.15 V leaves the tail its
* headroom with the pairs' gates at vdd = 1.08 V; L 0.26u for some output resistance)
XMref ibuf ibuf vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- B1: 1.5 mA; 8u pair keeps <= 15 fF per side on the tank
* 8u / 0.13u, 4 fingers: ~12 fF per side with Miller; the 0.4 V tank swing all but switches it
XM1a o1n inp t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.4u ps=14u
XM1b o1p inn t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.4u ps=14u
* 1u x 1.5u rppd, 460 ohm: largest load whose pole with B2's input stays near 26 GHz
XR1a vdd o1n vss rppd w=1u l=1.5u b=0
XR1b vdd o1p vss rppd w=1u l=1.5u b=0
* en switch 15u: ~15 mV drop at 1.5 mA
XMs1 t1 en m1 vss sg13_lv_nmos w=15u l=0.13u ng=2 ad=2.55p as=3.83p pd=15u ps=22.5u
* 15 units: 1.5 mA
XMt1 m1 ibuf vss vss sg13_lv_nmos w=30u l=0.26u ng=15 ad=5.1p as=5.1p pd=30u ps=30u
* ---- coupling B1 -> B2: 96 fF cmim (4x B2's input), gates re-biased to vdd by 5.3 kohm
* (corner 310 MHz, far below 22 GHz)
XCc2a o1p g2p cap_cmim w=8u l=8u
XCc2b o1n g2n cap_cmim w=8u l=8u
XRb2a vdd g2p vss rppd w=0.5u l=10u b=0
XRb2b vdd g2n vss rppd w=0.5u l=10u b=0
* ---- B2: 4 mA; outputs divp/divn also feed the divider
* 20u / 0.13u, 8 fingers: 0.1 mA/um, near the lv device's best fT that the headroom allows
XM2a divn g2p t2 vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.4p as=4p pd=22.8u ps=26u
XM2b divp g2n t2 vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.4p as=4p pd=22.8u ps=26u
* 2u x 1.2u rppd, 190 ohm: pole with B3's input and the divider's 15 fF near 26 GHz
XR2a vdd divn vss rppd w=2u l=1.2u b=0
XR2b vdd divp vss rppd w=2u l=1.2u b=0
* en switch 40u: ~15 mV at 4 mA
XMs2 t2 en m2 vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=6.8p as=8p pd=40u ps=48u
* 40 units: 4 mA
XMt2 m2 ibuf vss vss sg13_lv_nmos w=80u l=0.26u ng=40 ad=13.6p as=13.6p pd=80u ps=80u
* ---- coupling B2 -> B3: 216 fF cmim (3x B3's input), re-bias 5.3 kohm to vdd
XCc3a divp g3p cap_cmim w=12u l=12u
XCc3b divn g3n cap_cmim w=12u l=12u
XRb3a vdd g3p vss rppd w=0.5u l=10u b=0
XRb3b vdd g3n vss rppd w=0.5u l=10u b=0
* ---- B3: 8.5 mA into the mixer's 40 fF per side
* 40u / 0.13u, 16 fingers: 0.1 mA/um; its drains add ~25 fF to the 46 fF load
XM3a lon g3p t3 vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6.8p as=8p pd=45.6u ps=50u
XM3b lop g3n t3 vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6.8p as=8p pd=45.6u ps=50u
* 4u x 1u rppd, 82 ohm: ~0.35 V mean drop at 8.5 mA keeps B3 out of deep triode
XR3a vdd lon vss rppd w=4u l=1u b=0
XR3b vdd lop vss rppd w=4u l=1u b=0
* en switch 85u: ~15 mV at 8.5 mA
XMs3 t3 en m3 vss sg13_lv_nmos w=85u l=0.13u ng=8 ad=14.45p as=17p pd=85u ps=102u
* 85 units: 8.5 mA
XMt3 m3 ibuf vss vss sg13_lv_nmos w=170u l=0.26u ng=85 ad=28.9p as=28.9p pd=170u ps=170u
.ends kf_buf
