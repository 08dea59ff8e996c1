* kf_div2_hbt: divide-by-2 from two kf_latch_hbt (master and slave), on vtest.
* Kemflux architecture, section Cells. Ports: ck ckb q qb nbh vtest vss, parameter selft.
* nbh is the gate line of the sg13_hv tail mirror (its diode in kf_div, 100 uA);
* each tail is 12 times the diode: 1.2 mA. The tails are sg13_hv because with
* idiv = 0 the emitter nodes float up towards the clock bases (about 1.3 to 1.9 V,
* the followers' bleeds holding the later bases one Vbe under vtest).
* The slave's outputs q/qb are the /2 outputs.
.subckt kf_div2_hbt ck ckb q qb nbh vtest vss selft=1
* master tracks on ck, slave on ckb; slave outputs fed back crossed: a toggle
XLM qb q ck ckb mq mqb tm vtest vss kf_latch_hbt selft={selft}
XLS mq mqb ckb ck q qb ts vtest vss kf_latch_hbt selft={selft}
* tails: 144u/0.45u sg13_hv (12 x the 12u diode), Vdsat about 0.2 V fits the 0.45 V
* left under the clock pair at vtest 2.375 V, cold
XMTM tm nbh vss vss sg13_hv_nmos w=144u l=0.45u ng=16 ad=34.6p as=34.6p pd=162u ps=162u
XMTS ts nbh vss vss sg13_hv_nmos w=144u l=0.45u ng=16 ad=34.6p as=34.6p pd=162u ps=162u
* wire loads (estimates, drawn from the kit's parasitic capacitor): 10 um lines at 0.1 fF/um between latches
xcw_mq mq vss cparasitic c=1f
xcw_mqb mqb vss cparasitic c=1f
xcw_q q vss cparasitic c=1f
xcw_qb qb vss cparasitic c=1f
.ends kf_div2_hbt
