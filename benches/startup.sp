Kemflux start-up: en stepped at vtune 0.1 V, 1.0 V and the lowest-Q tuning
.include $ROOT/ip/kf_osc.spice

Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Vtst vtsts 0 {vtest}
Rtst vtsts vtest 0.1
Ibias vdd ibias 100u
Rbias vdd ibias 10meg
Ven ens 0 pwl(0 0 0.5n 0 0.55n {vdd})
Ren ens en 1k
Rten 0 test_en 1k
Vtune vts 0 dc 0.1
Rtune vts vtune 2k

* ---- the oscillator as in ip/kemflux.spice, p/n brought out
xosc  p n lop lon divp divn vtune vg1 vg2 vg3 vg1 vg2 vg3 ibias en enc enc test_en idiv vdd 0 kf_osc
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u

* the divider's input network, as in kf_div: its stages are idle in mission mode and cost
* the run more than the oscillator does; div_idle holds their voltages at every corner
XCI1 divp ck1 cap_cmim w=8.2u l=8.2u
XCI2 divn ck1b cap_cmim w=8.2u l=8.2u
XRI1 ck1 vcb 0 rppd w=0.5u l=3.8u b=0
XRI2 ck1b vcb 0 rppd w=0.5u l=3.8u b=0
XRV1 vtest vcb 0 rppd w=0.5u l=17.5u b=0
XRV2 vcb 0 0 rppd w=0.5u l=20.2u b=0

* AC probe of the tank (zero in transient) and the start-up noise current
Iac p n dc 0 ac 1

* noise tones: offsets and phases drawn once (Python random, seed 1)
.param inoise_a=1n
Inz01 n p dc 0 sin(0 {inoise_a} 12.134g 0 0 305.1)
Inz02 n p dc 0 sin(0 {inoise_a} 13.764g 0 0 91.8)
Inz03 n p dc 0 sin(0 {inoise_a} 14.495g 0 0 161.8)
Inz04 n p dc 0 sin(0 {inoise_a} 15.652g 0 0 283.9)
Inz05 n p dc 0 sin(0 {inoise_a} 16.094g 0 0 10.2)
Inz06 n p dc 0 sin(0 {inoise_a} 17.836g 0 0 155.8)
Inz07 n p dc 0 sin(0 {inoise_a} 18.762g 0 0 0.8)
Inz08 n p dc 0 sin(0 {inoise_a} 19.445g 0 0 259.8)
Inz09 n p dc 0 sin(0 {inoise_a} 20.229g 0 0 340.3)
Inz10 n p dc 0 sin(0 {inoise_a} 21.901g 0 0 11.0)
Inz11 n p dc 0 sin(0 {inoise_a} 22.025g 0 0 194.9)
Inz12 n p dc 0 sin(0 {inoise_a} 23.939g 0 0 137.2)
Inz13 n p dc 0 sin(0 {inoise_a} 24.217g 0 0 152.0)
Inz14 n p dc 0 sin(0 {inoise_a} 25.029g 0 0 79.8)
Inz15 n p dc 0 sin(0 {inoise_a} 26.438g 0 0 178.5)
Inz16 n p dc 0 sin(0 {inoise_a} 27.233g 0 0 83.1)
Inz17 n p dc 0 sin(0 {inoise_a} 28.219g 0 0 165.5)
Inz18 n p dc 0 sin(0 {inoise_a} 29.290g 0 0 7.7)
Inz19 n p dc 0 sin(0 {inoise_a} 30.838g 0 0 200.3)
Inz20 n p dc 0 sin(0 {inoise_a} 31.642g 0 0 66.9)
Inz21 n p dc 0 sin(0 {inoise_a} 32.993g 0 0 309.6)
Inz22 n p dc 0 sin(0 {inoise_a} 33.121g 0 0 119.8)
Inz23 n p dc 0 sin(0 {inoise_a} 34.721g 0 0 256.0)
Inz24 n p dc 0 sin(0 {inoise_a} 35.936g 0 0 152.0)
Inz25 n p dc 0 sin(0 {inoise_a} 36.830g 0 0 241.3)
Inz26 n p dc 0 sin(0 {inoise_a} 37.303g 0 0 211.5)
Inz27 n p dc 0 sin(0 {inoise_a} 38.882g 0 0 304.6)
Inz28 n p dc 0 sin(0 {inoise_a} 39.505g 0 0 212.0)
Inz29 n p dc 0 sin(0 {inoise_a} 40.035g 0 0 87.4)

* trap: t90 within 0.05 ns of gear, 30 to 45% less time
.options method=trap
.control

* ---- 1. lowest-Q tuning, core off
let qbest = 1e9
let vbest = 0
let fbest = 0
let rbest = 0
foreach vt 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00
  alter vtune dc = $vt
  ac lin 1001 15e9 40e9
  let zm = mag(v(n) - v(p))
  let zi = imag(v(n) - v(p))
  let rpk = vecmax(zm)
  let zlim = rpk / sqrt(2)
  meas ac f0 when zi=0 cross=1
  meas ac flo when zm=zlim cross=1
  meas ac fhi when zm=zlim cross=2
  let q = f0 / (fhi - flo)
  echo "QSCAN vtune=$vt f0=$&f0 rp=$&rpk q=$&q"
  if q < qbest
    let qbest = q
    let vbest = $vt
    let fbest = f0
    let rbest = rpk
  end
end
echo "q_low = $&qbest"
echo "vtune_low_q_v = $&vbest"

* ---- 2. noise current density at that resonance, core off
alter vtune dc = $&vbest
setplot const
let fna = fbest * 0.999
let fnb = fbest * 1.001
noise v(n,p) Iac lin 5 $&fna $&fnb

* the integrated output noise over that 0.2% band, as a density, divided by the tank's
* peak impedance: the equivalent noise current density across p/n (A/sqrt(Hz))
let in_density = sqrt(onoise_total^2 / (fnb - fna)) / rbest

* one tone a 1 GHz bin: its peak carries the bin's noise power
let tone_a = in_density * sqrt(2 * 1e9)
echo "noise_in_pa_rthz = $&in_density"
alterparam inoise_a = $&tone_a

* ---- 3. three start-ups
reset
save v(p) v(n) v(lop) v(lon)
alter vtune dc = 0.1
tran 1p 8n 0 1p
let vd = v(p) - v(n)
let vlo = v(lop) - v(lon)
let vdsa = v(p) * 1
let vdsb = v(n) * 1
wrdata startup_vt0p1.dat vd vlo vdsa vdsb
reset
save v(p) v(n) v(lop) v(lon)
alter vtune dc = $&vbest
tran 1p 8n 0 1p
let vd = v(p) - v(n)
let vlo = v(lop) - v(lon)
let vdsa = v(p) * 1
let vdsb = v(n) * 1
wrdata startup_lowq.dat vd vlo vdsa vdsb
reset
save v(p) v(n) v(lop) v(lon)
alter vtune dc = 1.0
tran 1p 8n 0 1p
let vd = v(p) - v(n)
let vlo = v(lop) - v(lon)
let vdsa = v(p) * 1
let vdsb = v(n) * 1
wrdata startup_vt1p0.dat vd vlo vdsa vdsb
.endc
.end
