* kf_core: cross-coupled NMOS core, tail and tuning switches
.subckt kf_core p n s1a s1b s2a s2b s3a s3b vg1 vg2 vg3 icore en vdd vss
* The tail's gate stays biased while vdd is up and en closes a series switch, so start-up
* is the oscillation's growth and not the re-biasing of a 0.5 pF gate.
* cross-coupled pair
* 24u: gm ~ 14 mS, loop gain >= 1.8 at the lowest-Q tuning (Rp ~ 450 ohm), ~20 fF on the tank
XMa p n tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=7.2p as=7.2p pd=48u ps=48u
XMb n p tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=7.2p as=7.2p pd=48u ps=48u

* tail and enable
* The switch sits under the mirror. Above it, the pair's floating sources shared charge with
* the mirror's drain at enable and kicked the swing to 1.3x (pair Vds 1.61 V at ff_cold).
* XMen 40u: ~30 mV at 2.2 to 2.7 mA
XMen xs en vss vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=12p as=12p pd=80u ps=80u

* always-on replica of XMen (1:10), so that the mirror ratio holds
XMenr rs vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.2p as=1.2p pd=9.2u ps=9.2u

* mirror 96:10, 1.92 mA: set by the swing at ff_cold near 22.5 GHz, where Rp is highest
* (100:10 gave 0.901 V against 0.9 V). Mid-band, where Rp is least, the boost below adds.
* Reference at 200 uA: at 100 uA the enable edge pulled the gate line from 0.57 to 0.41 V
* and its 2 ns recovery set the start-up (startup at ss_hot on the schematic: 3.44 ns, 2.45 ns at 200 uA).
XMref icore icore rs vss sg13_lv_nmos w=20u l=0.25u ng=10 ad=6p as=6p pd=40u ps=40u
XMtail tail icore xs vss sg13_lv_nmos w=192u l=0.25u ng=96 ad=57.6p as=57.6p pd=384u ps=384u

* tail boost on s2's gate drive, capped
* XMrb, a long replica of s2's switch, conducts as vg2 enters s2's window, and XMcap (1:5 of
* the reference) caps it, so the boost adds at most a quarter to the tail from mid-band up
* and nothing at the bottom. XMcap's gate is the node that the boost feeds: a positive
* current loop of gain 0.2 at most, with no integrator in it.
XMrb rb vg2 rc vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.2p as=1.2p pd=9.2u ps=9.2u
XMcap rc icore rs vss sg13_lv_nmos w=4u l=0.25u ng=2 ad=1.2p as=1.2p pd=9.2u ps=9.2u

* boost mirror into the reference, Vsg ~ 0.5 V at 50 uA
XMpb rb rb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=16u ps=16u
XMpo icore rb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=16u ps=16u

* tuning switches
* 70u: R_on ~ 12 ohm at a 1.08 V gate (0.2 wL2), C_off ~ 45 fF, R_on*C_off ~ 0.55 ps, so the
* off self-resonance with the secondary stays above 37 GHz
XMs1 s1a vg1 s1b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs2 s2a vg2 s2b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs3 s3a vg3 s3b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
.ends kf_core
