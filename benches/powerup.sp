Kemflux power-up: vdd ramped with en low, until the bias lines and gate drives settle
* the segmenter's bandgap takes microseconds to start, so the record is 40 us
.include $ROOT/ip/kf_osc.spice

* vdd from 0 over 100 ns; ibias follows it from the bench
.param tramp=100n
Vdd  vdds 0 pwl(0 0 {tramp} {vdd})
Rdd  vdds vdd 0.1
Vtst vtsts 0 {vtest}
Rtst vtsts vtest 0.1
Ibias vdd ibias 100u
Rbias vdd ibias 10meg
Ven ens 0 0
Ren ens en 1k
Rten 0 test_en 1k
Vtune vts 0 dc 0.55
Rtune vts vtune 2k

xosc  p n lop lon divp divn vtune vg1 vg2 vg3 vg1 vg2 vg3 ibias en enc enc test_en idiv vdd 0 kf_osc
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u
XCI1 divp ck1 cap_cmim w=8.2u l=8.2u
XCI2 divn ck1b cap_cmim w=8.2u l=8.2u
XRI1 ck1 vcb 0 rppd w=0.5u l=3.8u b=0
XRI2 ck1b vcb 0 rppd w=0.5u l=3.8u b=0
XRV1 vtest vcb 0 rppd w=0.5u l=17.5u b=0
XRV2 vcb 0 0 rppd w=0.5u l=20.2u b=0

.options method=gear
.tran 1n 40u 0 5n
.save v(xosc.icore) v(xosc.xbias.gp) v(xosc.ibuf) v(vg1) v(vg2) v(vg3) i(vdd)
.control
run
let isup = -i(vdd)
wrdata powerup.dat v(xosc.icore) v(xosc.xbias.gp) v(xosc.ibuf) v(vg1) v(vg2) v(vg3) isup
.endc
.end
