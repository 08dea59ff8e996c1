Kemflux kf_buf: B1's input capacitance per side on the tank at 24 GHz
Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Ibuf vdd ibuf 100u
Rbuf vdd ibuf 50k
Ven  ens 0 {vdd}
Ren  ens en 1k
Vip inp 0 dc {vdd} ac 0.5
Vin inn 0 dc {vdd} ac 0.5 180
xbuf inp inn lop lon divp divn ibuf en vdd 0 kf_buf
XClp lop 0 cap_cmim w=5.16u l=5.16u
XCln lon 0 cap_cmim w=5.16u l=5.16u
xcw_lop lop 0 cparasitic c=6f
xcw_lon lon 0 cparasitic c=6f
XCdp divp 0 cap_cmim w=3.16u l=3.16u
XCdn divn 0 cap_cmim w=3.16u l=3.16u
xcw_divp divp 0 cparasitic c=4f
xcw_divn divn 0 cparasitic c=4f
.control
let cin_ff = -1
ac lin 1 24e9 24e9

* current into inp is -i(Vip)
let cin_ff = imag(-i(vip)) / (2 * pi * 24e9 * 0.5) * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end
