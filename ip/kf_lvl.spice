* kf_lvl: HBT domain (vtest) to LV-CML (vdd), AC-coupled and re-biased from vdd.
* Kemflux architecture, section Blocks, kf_div. Ports: inp inn outp outn ilvl vtest vdd vss.
* The cap_cmim pair passes the 6.5 GHz square wave from the second HBT /2 and blocks
* the test-to-main supply offset (1.055 to 1.545 V), so nothing downstream moves with
* it; the gates are re-biased from a divider on vdd, so no sg13_lv device sees vtest.
* ilvl is the pair's common source: the parent sinks 400 uA from it (sg13_lv mirror).
* vtest is in the port list for the HBT-side reference; no device of this cell uses it.
.subckt kf_lvl inp inn outp outn ilvl vtest vdd vss
* coupling: 8.2u x 8.2u = 100 fF, about 10x the pair's gate load, little loss
XCC1 inp gp cap_cmim w=8.2u l=8.2u
XCC2 inn gn cap_cmim w=8.2u l=8.2u
* re-bias: 5 kohm x 100 fF = 0.5 ns (320 MHz corner, far under 5.5 to 6.5 GHz)
XRG1 gp vbl vss rppd w=0.5u l=9.5u b=0
XRG2 gn vbl vss rppd w=0.5u l=9.5u b=0
* gate bias 0.7 vdd: 6 k over 14 k (20 kohm, 60 uA at 1.2 V), leaves 0.3 V on the tail
XRB1 vdd vbl vss rppd w=0.5u l=11.5u b=0
XRB2 vbl vss vss rppd w=0.5u l=27u b=0
* pair: 8u/0.13u, low Vgs keeps its 400 uA tail out of triode at 0.7 vdd gate bias
XM1 outn gp ilvl vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.4u ps=9.4u
XM2 outp gn ilvl vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.4u ps=9.4u
* loads: 1 kohm for 0.4 V, the CML latches' own level
XRL1 vdd outn vss rppd w=1u l=4u b=0
XRL2 vdd outp vss rppd w=1u l=4u b=0
.ends kf_lvl
