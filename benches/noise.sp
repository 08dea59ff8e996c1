Kemflux noise: Leeson estimate of phase noise at 10 MHz offset, mid-band (vtune 0.55 V)
* An ESTIMATE, not a simulation of phase noise: ngspice has no periodic noise analysis and
* its devices are silent in transient. The mission-mode oscillator is built as the top
* cell builds it, with the tank nodes p/n brought out.
* 1. en = 0: .ac of the loaded tank gives f0 (Im(Z) = 0), Rp and Q (3 dB bandwidth), and
*    .noise the tank's own noise current density (its losses and the switches).
* 2. en = 1, at the operating point (the balanced core): .noise and .ac at f0 (1 + 1e-3)
*    give the total noise current density across p/n, core included: F = S_on / S_off.
* 3. A 6 ns transient gives the settled swing A; the post script forms
*    L(10 MHz) = 10 log10( 2 F k T / Ps * (f0 / (2 Q 10 MHz))^2 ),  Ps = A^2 / (2 Rp).
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice

Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Vtst vtsts 0 {vtest}
Rtst vtsts vtest 0.1
Ibias vdd ibias 100u
Rbias vdd ibias 10meg
Ven ens 0 dc {vdd}
Ren ens en 1k
Rten 0 test_en 1k
Vtune vts 0 dc 0.55
Rtune vts vtune 2k

* ---- the top cell's blocks and wire loads (as in ip/kemflux.spice)
xbias ibias en test_en icore ibuf iseg idiv vdd 0 kf_bias
xseg  vtune vg1 vg2 vg3 iseg vdd 0 kf_seg
xcore p n s1a s1b s2a s2b s3a s3b vg1 vg2 vg3 icore en vdd 0 kf_core
xtank p n vdd s1a s1b s2a s2b s3a s3b 0 kf_tank
xbuf  p n lop lon divp divn ibuf en vdd 0 kf_buf
xdiv  divp divn div_out idiv vtest vdd 0 kf_div
xcw_p p 0 cparasitic c=3f
xcw_n n 0 cparasitic c=3f
xcw_s1a s1a 0 cparasitic c=2f
xcw_s1b s1b 0 cparasitic c=2f
xcw_s2a s2a 0 cparasitic c=2f
xcw_s2b s2b 0 cparasitic c=2f
xcw_s3a s3a 0 cparasitic c=2f
xcw_s3b s3b 0 cparasitic c=2f
xcw_vg1 vg1 0 cparasitic c=10f
xcw_vg2 vg2 0 cparasitic c=10f
xcw_vg3 vg3 0 cparasitic c=10f
xcw_lop lop 0 cparasitic c=6f
xcw_lon lon 0 cparasitic c=6f
xcw_divp divp 0 cparasitic c=4f
xcw_divn divn 0 cparasitic c=4f
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u
XCdo div_out 0 cparasitic c=5f
Iac p n dc 0 ac 1
.ic v(p)=1.25 v(n)=1.15

.control
let vddv = 0
op
let vddv = v(vdd)
setplot const
let f0c = 0
let rpc = 0
let q = 0
let fa = 0
let fb = 0
let s_off = 0
let s_von = 0
let s_on = 0
* ---- 1. core off
alter Ven dc = 0
ac lin 801 15e9 35e9
let zm = mag(v(n) - v(p))
let zi = imag(v(n) - v(p))
let rp = vecmax(zm)
let zlim = rp / sqrt(2)
meas ac f0 when zi=0 cross=1
meas ac flo when zm=zlim cross=1
meas ac fhi when zm=zlim cross=2
let f0c = f0
let rpc = rp
let q = f0 / (fhi - flo)
let fa = f0 * 1.0005
let fb = f0 * 1.0015
noise v(n,p) Iac lin 3 $&fa $&fb
let s_off = onoise_total^2 / (fb - fa) / rpc^2
* ---- 2. core on, at its operating point
alter Ven dc = $&vddv
noise v(n,p) Iac lin 3 $&fa $&fb
let s_von = onoise_total^2 / (fb - fa)
ac lin 3 $&fa $&fb
let zon = mag(v(n) - v(p))
let s_on = s_von / zon[1]^2
echo "f0_hz = $&f0c"
echo "rp_ohm = $&rpc"
echo "q_tank = $&q"
echo "s_off_a2_hz = $&s_off"
echo "s_on_a2_hz = $&s_on"
* ---- 3. swing, core on
save v(p) v(n)
tran 1p 6n 0 1p
let vd = v(p) - v(n)
wrdata noise_swing.dat vd
.endc
.end
