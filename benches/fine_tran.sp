Kemflux fine transient: vtune in 5 mV steps across one hand-over, whole IP, mission mode
* run by hand, not in CI
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice
.include $ROOT/ip/kf_osc.spice
.include $ROOT/ip/kemflux.spice
.param vt0=0.1

Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Vtst vtsts 0 {vtest}
Rtst vtsts vtest 0.1
Ibias vdd ibias 100u
Rbias vdd ibias 10meg
Ven ens 0 pwl(0 0 0.5n 0 0.55n {vdd})
Ren ens en 1k
Vten tens 0 0
Rten tens test_en 1k

* 5 mV levels, 100 ps ramps
Vtune vts 0 pwl(0 {vt0} 10n {vt0} 10.1n {vt0+0.005} 13n {vt0+0.005} 13.1n {vt0+0.010}
+ 16n {vt0+0.010} 16.1n {vt0+0.015} 19n {vt0+0.015} 19.1n {vt0+0.020} 22n {vt0+0.020}
+ 22.1n {vt0+0.025} 25n {vt0+0.025} 25.1n {vt0+0.030} 28n {vt0+0.030} 28.1n {vt0+0.035}
+ 31n {vt0+0.035} 31.1n {vt0+0.040} 34n {vt0+0.040} 34.1n {vt0+0.045} 37n {vt0+0.045}
+ 37.1n {vt0+0.050} 40n {vt0+0.050} 40.1n {vt0+0.055} 43n {vt0+0.055} 43.1n {vt0+0.060}
+ 46n {vt0+0.060})
Rtune vts vtune 2k
Vt0 vt0x 0 dc {vt0}

xi vdd 0 vtest vtune ibias en test_en lop lon div_out kemflux
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u
XCdo div_out 0 cparasitic c=5f

.ic v(xi.p)=0.05 v(xi.n)=0
.control
save v(xi.p) v(xi.n) v(vt0x)
tran 1p 46n 0 1p
let vd = v(xi.p) - v(xi.n)
let vt0v = v(vt0x)[0]
wrdata fine_tran.dat vd
echo "ftran_vt0_v = $&vt0v"
.endc
.end
