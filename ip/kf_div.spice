* kf_div: test-mode divide-by-128
.subckt kf_div inp inn div_out idiv vtest vdd vss selft=1
* Three HBT /2, not two: no sg13_lv CML latch toggled at 5.5 to 6.5 GHz at 1.08 V, slow
* and cold, so the vdd domain starts at 2.75 to 3.25 GHz (doc/failures.md, divider chain).
* Every tail mirrors idiv, so in mission mode no HBT carries current. With the tails off
* the followers' bleeds hold the later clock bases one Vbe under vtest.
* bias
* unit of every sg13_lv tail; Vgs ~0.5 V leaves kf_bias's PMOS its headroom
XMD idiv idiv vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.4u ps=9.4u

* hv cascode at vdd keeps the lv copy's drain below vdd - Vth whatever vtest does;
* wide, to leave the copy 0.2 V at ss_cold
XMN1 pc idiv vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.4u ps=9.4u
XMNC pb vdd pc vss sg13_hv_nmos w=48u l=0.45u ng=6 ad=8.16p as=8.16p pd=27.4u ps=27.4u

* hv mirror from vtest: an lv mirror on vdd left the hv diode 0.2 V at ss_cold.
* Output 1.25x, since the HBT tails at 0.4 to 0.5 V Vds copy only ~80% at ss_cold.
XMP1 pb pb vtest vtest sg13_hv_pmos w=16u l=1u ng=2 ad=2.72p as=2.72p pd=9.4u ps=9.4u
XMP2 nbh pb vtest vtest sg13_hv_pmos w=20u l=1u ng=2 ad=3.4p as=3.4p pd=11.4u ps=11.4u

* hv diode, reference of every HBT tail and follower sink
XMDH nbh nbh vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.9p as=2.9p pd=14u ps=14u

* input coupling from B2
* 100 fF, 3x the clock bases
XCI1 inp ck1 cap_cmim w=8.2u l=8.2u
XCI2 inn ck1b cap_cmim w=8.2u l=8.2u

* base bias 2 kohm, 0.8 GHz corner
XRI1 ck1 vcb vss rppd w=0.5u l=3.8u b=0
XRI2 ck1b vcb vss rppd w=0.5u l=3.8u b=0

* vcb = 0.54 vtest, defined with the tails off too, so the clock pair's Vce stays 1.2 V
XRV1 vtest vcb vss rppd w=0.5u l=17.5u b=0
XRV2 vcb vss vss rppd w=0.5u l=20.2u b=0

* first HBT /2, 22 to 26 GHz
XD1 ck1 ck1b q1 q1b nbh vtest vss kf_div2_hbt selft={selft}

* followers put the next clock one Vbe down, under its data pair; Vce ~1.0 V
XQF1 vtest q1 ck2 vss npn13G2 Nx=1 selft={selft}
XQF2 vtest q1b ck2b vss npn13G2 Nx=1 selft={selft}

* follower sinks 0.6 mA, sg13_hv: they see 2.3 V with idiv = 0
XMF1 ck2 nbh vss vss sg13_hv_nmos w=72u l=0.45u ng=8 ad=17.3p as=17.3p pd=81u ps=81u
XMF2 ck2b nbh vss vss sg13_hv_nmos w=72u l=0.45u ng=8 ad=17.3p as=17.3p pd=81u ps=81u

* bleeds keep each follower just on with the sinks off
XRF1 ck2 vss vss rppd w=0.5u l=77u b=0
XRF2 ck2b vss vss rppd w=0.5u l=77u b=0

* second HBT /2, 11 to 13 GHz
XD2 ck2 ck2b q2 q2b nbh vtest vss kf_div2_hbt selft={selft}

* followers and bleeds
XQF3 vtest q2 ck3 vss npn13G2 Nx=1 selft={selft}
XQF4 vtest q2b ck3b vss npn13G2 Nx=1 selft={selft}

* sinks 0.3 mA, 5 ps into the next clock bases
XMF3 ck3 nbh vss vss sg13_hv_nmos w=36u l=0.45u ng=4 ad=8.6p as=8.6p pd=40.5u ps=40.5u
XMF4 ck3b nbh vss vss sg13_hv_nmos w=36u l=0.45u ng=4 ad=8.6p as=8.6p pd=40.5u ps=40.5u
XRF3 ck3 vss vss rppd w=0.5u l=77u b=0
XRF4 ck3b vss vss rppd w=0.5u l=77u b=0

* third HBT /2, 5.5 to 6.5 GHz
XD3 ck3 ck3b q3 q3b nbh vtest vss kf_div2_hbt selft={selft}

* local rail vdl of the vdd-domain stages
* Their edges overshoot their high level by up to 35 mV (gate-drain feed-through), so
* in test mode the rail sits 30 to 40 mV under vdd, and in mission mode it is switched off.
* switch gate: an idiv copy pulls it low in test mode
XMG ng idiv vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.4u ps=9.4u

* 10 kohm up, 200 kohm down: at rest ng sits at 0.95 vdd, where its own kicks stay under vdd
XRG vdd ng vss rppd w=0.5u l=19u b=0
XRH ng vss vss rhigh w=0.5u l=62u b=0

* rail switch, 4 ohm with ng at 0.45 V (ff_cold) and 5 ohm with ng at 0.15 V (ss_cold)
XMR vsw ng vdd vdd sg13_lv_pmos w=600u l=0.13u ng=60 ad=102p as=102p pd=651u ps=651u

* 3 ohm more: 37 mV under vdd at ff_cold, 41 mV at ss_cold, from the stages' 5.5 mA
XRR vsw vdl vss rppd w=80u l=0.65u b=0
XCR vdl vss cap_cmim w=25u l=25u

* 100 kohm holds the idle rail near 0.3 V. Left at 0 V, the rail was pulled 22 mV below
* vss by the switch's gate edge through its Cgd, over the switch's own 1.32 V.
XRU vdd vdl vss rhigh w=0.5u l=31u b=0

* to the vdd domain
XLV q3 q3b c4 c4b ilvl vtest vdl vss kf_lvl

* kf_lvl tail 1 mA
XMTL ilvl idiv vss vss sg13_lv_nmos w=80u l=0.5u ng=20 ad=13.6p as=13.6p pd=86.8u ps=86.8u

* four CML /2, 2.75 to 3.25 GHz down to 340 to 410 MHz
XD4 c4 c4b c5 c5b idiv vdl vss kf_div2_cml
XD5 c5 c5b c6 c6b idiv vdl vss kf_div2_cml
XD6 c6 c6b c7 c7b idiv vdl vss kf_div2_cml
XD7 c7 c7b c8 c8b idiv vdl vss kf_div2_cml

* to CMOS, 172 to 203 MHz
XCC c8 c8b div_out ic2c vdl vss kf_cml2cmos

* kf_cml2cmos tail 100 uA
XMTC ic2c idiv vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.4u ps=9.4u

* estimated wire loads, 0.1 fF/um
* input lines, 20 um
xcw_ck1 ck1 vss cparasitic c=2f
xcw_ck1b ck1b vss cparasitic c=2f

* first /2 to the followers, 20 um
xcw_q1 q1 vss cparasitic c=2f
xcw_q1b q1b vss cparasitic c=2f

* followers to the second /2, 20 um
xcw_ck2 ck2 vss cparasitic c=2f
xcw_ck2b ck2b vss cparasitic c=2f

* second /2 outputs to the followers, 20 um
xcw_q2 q2 vss cparasitic c=2f
xcw_q2b q2b vss cparasitic c=2f

* followers to the third /2, 20 um
xcw_ck3 ck3 vss cparasitic c=2f
xcw_ck3b ck3b vss cparasitic c=2f

* third /2 to kf_lvl, 30 um
xcw_q3 q3 vss cparasitic c=3f
xcw_q3b q3b vss cparasitic c=3f

* kf_lvl to the first CML /2, 20 um
xcw_c4 c4 vss cparasitic c=2f
xcw_c4b c4b vss cparasitic c=2f

* CML /2 to the next, 20 um each
xcw_c5 c5 vss cparasitic c=2f
xcw_c5b c5b vss cparasitic c=2f
xcw_c6 c6 vss cparasitic c=2f
xcw_c6b c6b vss cparasitic c=2f
xcw_c7 c7 vss cparasitic c=2f
xcw_c7b c7b vss cparasitic c=2f

* last CML /2 to kf_cml2cmos, 20 um
xcw_c8 c8 vss cparasitic c=2f
xcw_c8b c8b vss cparasitic c=2f
.ends kf_div
