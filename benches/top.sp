Kemflux top: the whole IP in test mode at vtune 0.1, 0.55 and 1.0 V
* The kemflux top cell, every block as transistors, en = 1 and test_en = 1: the LO drives
* the mixer's 40 fF per side and the divider gives div_out = f_LO / 128 to the counter's
* input (a CMOS gate). vtune steps through 0.1, 0.55 and 1.0 V, 30 ns each, through 2 kohm;
* the post script measures, over the last 20 ns of each level (at least three periods of
* div_out at 172 MHz), the LO's frequency and
* peak differential swing at the mixer and div_out's frequency, and prints lo_min_mv
* (least LO swing of the three) and ratio_err (largest |f_LO / f_div - 128|).
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice
.include $ROOT/ip/kemflux.spice

Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Vtst vtsts 0 {vtest}
Rtst vtsts vtest 0.1
Ibias vdd ibias 100u
Rbias vdd ibias 10meg
Ven ens 0 pwl(0 0 0.5n 0 0.55n {vdd})
Ren ens en 1k
* test_en is high from the operating point: the tester sets test mode before it reads, and the
* divider's bias lines (about 2 pF of mirror gates each, from 100 uA) take about 20 ns to come up
Vten tens 0 dc {vdd}
Rten tens test_en 1k
Vtune vts 0 pwl(0 0.1 30n 0.1 30.1n 0.55 60n 0.55 60.1n 1.0 90n 1.0)
Rtune vts vtune 2k

xi vdd 0 vtest vtune ibias en test_en lop lon div_out kemflux
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u
XCdo div_out 0 cparasitic c=5f

.ic v(xi.p)=1.25 v(xi.n)=1.15
.control
save v(lop) v(lon) v(div_out) i(vdd) i(vtst)
tran 1p 90n 0 1p
let vlo = v(lop) - v(lon)
let isup = -i(vdd)
let itst = -i(vtst)
wrdata top.dat vlo v(div_out) isup itst
.endc
.end
