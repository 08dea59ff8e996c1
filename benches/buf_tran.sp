Kemflux kf_buf: LO and divider drive from the least core swing, 22 and 26 GHz
Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Vdr  vdrs 0 {vdd}
Rdr  vdrs vdr 0.1

* ibuf: 100 uA from the buffer's supply, PMOS-like 50 kohm in parallel
Ibuf vdd ibuf 100u
Rbuf vdd ibuf 50k
Ven  ens 0 {vdd}
Ren  ens en 1k
.param fin=26e9 iamp=1.4m
Rsp vdr inp 300
Csp vdr inp 20f
Rsn vdr inn 300
Csn vdr inn 20f
Ip vdr inp dc 0 sin(0 {iamp} {fin})
In vdr inn dc 0 sin(0 {-iamp} {fin})
xbuf inp inn lop lon divp divn ibuf en vdd 0 kf_buf
XClp lop 0 cap_cmim w=5.16u l=5.16u
XCln lon 0 cap_cmim w=5.16u l=5.16u
xcw_lop lop 0 cparasitic c=6f
xcw_lon lon 0 cparasitic c=6f
XCdp divp 0 cap_cmim w=3.16u l=3.16u
XCdn divn 0 cap_cmim w=3.16u l=3.16u
xcw_divp divp 0 cparasitic c=4f
xcw_divn divn 0 cparasitic c=4f
.save v(inp) v(inn) v(lop) v(lon) v(divp) v(divn) i(vdd)
.control
let lo_min = 1e6
let div_min = 1e6
let vin_min = 1e6
let i_ma = -1
let nok = 0
foreach f 26e9 22e9
  * first pass: nominal drive; second pass: drive scaled to 0.4 V peak differential
  let ia = 1.4e-3
  foreach pass 1 2
    alterparam fin = $f
    alterparam iamp = $&ia
    reset
    tran 0.5p 2.5n 1n
    let vi = v(inp) - v(inn)
    let vo = v(lop) - v(lon)
    let vd = v(divp) - v(divn)
    let vi_pk = -1
    let vi_mn = 1
    let vo_pk = -1
    let vo_mn = 1
    let vd_pk = -1
    let vd_mn = 1
    let idd = 1
    meas tran vi_pk max vi from=1.5n to=2.5n
    meas tran vi_mn min vi from=1.5n to=2.5n
    meas tran vo_pk max vo from=1.5n to=2.5n
    meas tran vo_mn min vo from=1.5n to=2.5n
    meas tran vd_pk max vd from=1.5n to=2.5n
    meas tran vd_mn min vd from=1.5n to=2.5n
    meas tran idd avg i(vdd) from=1.5n to=2.5n
    let vin = (vi_pk - vi_mn) / 2
    if vin > 0.01
      let ia = ia * 0.4 / vin
    else
      let nok = nok + 1
    end
  end
  let lo = (vo_pk - vo_mn) / 2
  let dv = (vd_pk - vd_mn) / 2
  if lo < 0 | dv < 0 | idd > 0
    let nok = nok + 1
  end
  if lo < lo_min
    let lo_min = lo
  end
  if dv < div_min
    let div_min = dv
  end
  if vin < vin_min
    let vin_min = vin
  end
  if $f = 26e9
    let i_ma = -idd * 1e3
  end
  echo "at $f Hz: vin $&vin V, lo $&lo V, div $&dv V, idd $&idd A"
end
if nok > 0
  * a measure did not run: print values that fail every limit
  let lo_min = -1
  let div_min = -1
  let i_ma = 1e3
end
let vin_mv = vin_min * 1e3
let lo_mv = lo_min * 1e3
let div_mv = div_min * 1e3
echo "vin_mv = $&vin_mv"
echo "lo_mv = $&lo_mv"
echo "div_mv = $&div_mv"
echo "i_ma = $&i_ma"
.endc
.end
