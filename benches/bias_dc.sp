Kemflux kf_bias: output currents in each mode, and the enables' settling
Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Ib   vdd ibias 100u
Rb   vdd ibias 50k
Ven  ens 0 pwl(0 0 20n 0 20.1n {vdd})
Ren  ens en 1k
Vten tens 0 pwl(0 0 60n 0 60.1n {vdd})
Rten tens test_en 1k
xbias ibias en test_en icore lb iseg idiv vdd 0 kf_bias
Vmc icore lc 0
Vmb lb lbd 0
Vms iseg ls 0
Vmd idiv ld 0
* icore sinks from the core's PMOS reference and its always-on enable replica
XMlc lc lc xr vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=6.8p as=8.16p pd=42.72u ps=51.26u
XMle xr 0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMlb lbd lb 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMlg 0 lb 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMls ls ls 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMld ld ld 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.save i(vmc) i(vmb) i(vms) i(vmd) v(lb) v(ld)
.control
let nok = 0
tran 20p 100n
foreach nm i_core_ua i_seg_ua i_buf_off_ua i_div_off_ua i_buf_on_ua i_div_on_ua t_idiv_ns
  let $nm = -1e6
end
meas tran ic avg i(vmc) from=17n to=19n
meas tran is avg i(vms) from=17n to=19n
meas tran ibo avg i(vmb) from=17n to=19n
meas tran ido avg i(vmd) from=17n to=19n
meas tran ibn avg i(vmb) from=57n to=59n
meas tran idn avg i(vmd) from=97n to=99n
let i_core_ua = -ic * 1e6
let i_seg_ua = is * 1e6
let i_buf_off_ua = ibo * 1e6
let i_div_off_ua = ido * 1e6
let i_buf_on_ua = ibn * 1e6
let i_div_on_ua = idn * 1e6
let td95 = 0.95 * idn
meas tran td when i(vmd)=$&td95 rise=1 from=60n
let t_idiv_ns = (td - 60.05n) * 1e9
echo "i_core_ua = $&i_core_ua"
echo "i_seg_ua = $&i_seg_ua"
echo "i_buf_off_ua = $&i_buf_off_ua"
echo "i_div_off_ua = $&i_div_off_ua"
echo "i_buf_on_ua = $&i_buf_on_ua"
echo "i_div_on_ua = $&i_div_on_ua"
echo "t_idiv_ns = $&t_idiv_ns"
.endc
.end
