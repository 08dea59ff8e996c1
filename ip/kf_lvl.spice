* kf_lvl: HBT domain (vtest) to LV-CML (vdd), AC-coupled and re-biased from vdd.
* Kemflux architecture, section Blocks, kf_div. Ports: inp inn outp outn ilvl vtest vdd vss.
* The cap_cmim pair passes the 2.75 to 3.25 GHz square wave from the third HBT /2
* (0.3 V per side) and blocks the test-to-main supply offset (1.055 to 1.545 V), so
* nothing downstream moves with it; the gates are re-biased from a divider on vdd, so
* no sg13_lv device sees vtest.
* ilvl is the pair's common source: the parent sinks 1 mA from it (sg13_lv mirror).
* vtest is in the port list for the HBT-side reference; no device of this cell uses it.
.subckt kf_lvl inp inn outp outn ilvl vtest vdd vss
* coupling: 10u x 10u = 150 fF, about 4x the pair's gate, so 0.12 V of the 0.15 V
* per side reaches the gates
XCC1 inp gp cap_cmim w=10u l=10u
XCC2 inn gn cap_cmim w=10u l=10u
* re-bias: 5 kohm x 150 fF = 0.75 ns (210 MHz corner, far under 2.75 GHz)
XRG1 gp vbl vss rppd w=0.5u l=9.5u b=0
XRG2 gn vbl vss rppd w=0.5u l=9.5u b=0
* gate bias 0.85 vdd: 4.8 k over 27 k (38 uA at 1.2 V). At 1.08 V, cold and slow, it
* leaves about 0.18 V on the tail; at 1.32 V the gate peaks at 1.12 + 0.12 = 1.24 V
XRB1 vdd vbl vss rppd w=0.5u l=9u b=0
XRB2 vbl vss vss rppd w=0.5u l=51u b=0
* pair: 32u/0.13u, 16 uA/um at balance: low gate-source voltage, full switching
* from the 0.24 V differential at the gates
XM1 outn gp ilvl vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=5.44p pd=34.7u ps=34.7u
XM2 outp gn ilvl vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=5.44p pd=34.7u ps=34.7u
* loads: 500 ohm (1u x 1.65u) at 1 mA: 0.5 V, the CML latches' level; 500 ohm x about
* 60 fF (the first CML /2's two clock gates) = 30 ps, fast enough at 3.25 GHz
XRL1 vdd outn vss rppd w=1u l=1.65u b=0
XRL2 vdd outp vss rppd w=1u l=1.65u b=0
.ends kf_lvl
