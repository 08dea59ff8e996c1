* kf_core: cross-coupled NMOS core, top-biased, and tuning switches
.subckt kf_core p n ct s1a s1b s2a s2b s3a s3b vg1 vg2 vg3 icore en vdd vss
* The tail feeds the primary's centre tap from vdd, so ct sits near the pair's Vgs and the
* tank nodes stay below 1.32 V. Its gate stays biased while vdd is up and en closes a series
* switch, so start-up is the oscillation's growth and not the re-biasing of the gate line.
* cross-coupled pair
* 24u: gm 7 to 9 mS at 1.1 mA each; wider pairs gave no more loop gain once the tank was
* re-centred on their capacitance
XMa p n vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=7.2p as=7.2p pd=48u ps=48u
XMb n p vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=7.2p as=7.2p pd=48u ps=48u

* PMOS tail mirror 116:10 from the reference drawn out of icore
* 2.32 mA at 27 C: icore is PTAT, so the tail follows the pair's gm and the coils' loss
* with temperature (ss_hot wants 20% more than tt, ff_cold 10% less)
* 3u fingers, l = 0.25u, ~8 uA/um: Vsg 0.70 V at ss_hot with the boost, so the icore pin stays
* near 0.38 V at 1.08 V, above the 0.25 V that kf_bias's regulated sink needs (2u fingers
* left it 0.23 V)
XMref icore icore rs vdd sg13_lv_pmos w=30u l=0.25u ng=10 ad=9p as=9p pd=50u ps=50u
XMtail ct icore xs vdd sg13_lv_pmos w=348u l=0.25u ng=116 ad=104.4p as=104.4p pd=580u ps=580u

* 2 pF on the gate line: with the reference's 1/gm a pole near 170 MHz for the bias noise
* that the pair mixes down from 2 f0, and only ~20 mV of en kick through the tail's Cgs
XCg icore vdd cap_cmim w=36.5u l=36.5u

* en kick compensation: when the switch closes, xs jumps ~0.5 V and the tail's Cgs lifts the
* gate line, which then took 2.5 ns to recover (startup 3.6 ns at tt). enb falls by vdd at the
* same moment, so 0.2 pF from enb cancels that charge.
XCk icore enb cap_cmim w=11.5u l=11.5u

* enable switch above the tail and its always-on replica above the reference, at the mirror's
* ratio: ~40 mV at 2.9 mA at ss_hot (96u left the tail 0.25 V at ss_cold with no swing)
XMen xs enb vdd vdd sg13_lv_pmos w=232u l=0.13u ng=116 ad=69.6p as=69.6p pd=464u ps=464u
XMenr rs vss vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 ad=6p as=6p pd=40u ps=40u

* en inverted for the switch's 0.35 pF gate
XMi1 enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.2p as=1.2p pd=9.2u ps=9.2u
XMi2 enb en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.2p as=1.2p pd=9.2u ps=9.2u

* enb held ~20 mV under vdd by a ~20 uA leak while en is low: the en edge's Miller kick
* through XMi1/XMi2 lifted it 3 mV over the supply, past 1.32 V at ff_cold
XMl enb vdd vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* centre tap to vss, 0.5 pF with the tail's own drain: more holds ct at its no-swing level
* while the swing grows, lifting p and slowing start-up
XCct ct vss cap_cmim w=18.3u l=18.3u

* tail boost on s2's gate drive, capped
* XMrb, a longer replica of s2's switch with its source at vss, conducts as vg2 enters s2's
* window and draws more from the reference; XMcap above it holds that to a fifth of the
* reference through XMpc and XMnb, so the boost adds at most a quarter to the tail from
* mid-band up. A positive current loop of gain 0.2 at most, with no integrator in it.
* XMcap sits above XMrb because icore is only ~0.38 V at ss_hot: as a follower under it
* XMrb gave almost no boost there.
XMcap icore nb rc vss sg13_lv_nmos w=4.4u l=1u ng=2 ad=1.32p as=1.32p pd=9.6u ps=9.6u
* 4u/0.5u: 8u/1u loaded vg2 with 64 fF, and its driver's slower settling moved f 0.055%
* within a sweep level at ff_cold
XMrb rc vg2 vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.2p as=1.2p pd=9.2u ps=9.2u
XMnb nb nb vss vss sg13_lv_nmos w=5u l=1u ng=2 ad=1.5p as=1.5p pd=11.2u ps=11.2u
XMpc nb icore vdd vdd sg13_lv_pmos w=7.5u l=0.25u ng=2 ad=2.25p as=2.25p pd=12.5u ps=12.5u

* tuning switches
* 70u: R_on ~ 12 ohm at a 1.08 V gate (0.2 wL2), C_off ~ 45 fF, R_on*C_off ~ 0.55 ps, so the
* off self-resonance with the secondary stays above 37 GHz
XMs1 s1a vg1 s1b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs2 s2a vg2 s2b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs3 s3a vg3 s3b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
.ends kf_core
