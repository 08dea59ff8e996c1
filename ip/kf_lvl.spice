* kf_lvl: HBT domain to LV-CML, AC-coupled and re-biased from vdd
.subckt kf_lvl inp inn outp outn ilvl vtest vdd vss
* The caps block the 1.055 to 1.545 V test-to-main offset, so nothing downstream moves with
* it and no sg13_lv device sees vtest. vtest is unused here.
* coupling 150 fF, 4x the pair's gate: 0.12 V of 0.15 V per side reaches it
XCC1 inp gp cap_cmim w=10u l=10u
XCC2 inn gn cap_cmim w=10u l=10u

* re-bias, 210 MHz corner
XRG1 gp vbl vss rppd w=0.5u l=9.5u b=0
XRG2 gn vbl vss rppd w=0.5u l=9.5u b=0

* gate bias 0.85 vdd: 0.18 V on the tail at 1.08 V, cold, slow; gate peak 1.24 V at 1.32 V
XRB1 vdd vbl vss rppd w=0.5u l=9u b=0
XRB2 vbl vss vss rppd w=0.5u l=51u b=0

* pair at 16 uA/um, fully switched by 0.24 V differential
XM1 outn gp ilvl vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=5.44p pd=34.7u ps=34.7u
XM2 outp gn ilvl vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=5.44p pd=34.7u ps=34.7u

* 500 ohm, 0.5 V as the CML latches; 30 ps with the first CML /2's clock gates
XRL1 vdd outn vss rppd w=1u l=1.65u b=0
XRL2 vdd outp vss rppd w=1u l=1.65u b=0

* neutralisation, about the pair's Cgd: the input's edges no longer kick the outputs over
* their high level (after test mode the outputs' drop fades faster than the HBT input swing)
XCN1 gn outn cap_cmim w=2.6u l=2.6u
XCN2 gp outp cap_cmim w=2.6u l=2.6u
.ends kf_lvl
