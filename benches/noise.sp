Kemflux noise: phase noise estimate at 10 MHz, core and tank (Leeson) and segmenter (FM)
* An estimate only, since ngspice has no periodic noise analysis
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice
.include $ROOT/ip/kf_osc.spice

Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Vtst vtsts 0 {vtest}
Rtst vtsts vtest 0.1
Ibias vdd ibias 100u
Rbias vdd ibias 10meg
Ven ens 0 dc {vdd}
Ren ens en 1k
Rten 0 test_en 1k

* the core's own enable
Vcen cens 0 dc {vdd}
Rcen cens cen 1k
Vtune vts 0 dc 0.1
Rtune vts vtune 2k noisy=0

* ---- the oscillator and the divider as in ip/kemflux.spice, but with 0 V probes from the
* segmenter's outputs vs1..vs3 to the switch gates vg1..vg3 and the core on its own enable
xosc  p n lop lon divp divn vtune vs1 vs2 vs3 vg1 vg2 vg3 ibias en enc cen test_en idiv vdd 0 kf_osc
Vp1 vg1 vs1 dc 0
Vp2 vg2 vs2 dc 0
Vp3 vg3 vs3 dc 0
xdiv  divp divn div_out idiv vtest vdd 0 kf_div
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u
XCdo div_out 0 cparasitic c=5f
Iac p n dc 0 ac 1
.ic v(p)=0.05 v(n)=0

.control
setplot const
let vddv = 0
let vpts = vector(3)
let vpts[0] = 0.1
let vpts[1] = 1.0
let vpts[2] = -1
let ceffs = vector(3)
let vv = 0
let fosc = -1
let ta = -1
let tb = -2
let fa = 0
let fb = 0
let ceff = 0
let fz = -1
let fplus = 0
let kvg = 0
let sv = 0
let s_off = 0
let s_on = 0
let nbad = 0
let qmin = 1e9
let vqmin = -1
let vq = 0
let cq = 0
let kq = 0
let qk = 1e9
op
let const.vddv = v(vdd)
setplot const
foreach kp 0 1 2
  setplot const
  * ---- the lowest-Q vtune, once both ends are known (3 dB bandwidth with C_eff)
  if $kp = 2
    let kq = 0
    while kq < 19
      setplot const
      let vq = 0.1 + 0.05 * kq
      let cq = ceffs[0] + (ceffs[1] - ceffs[0]) * (vq - 0.1) / 0.9
      alter vtune dc = $&vq
      alter vcen dc = 0
      ac lin 281 16e9 30e9
      let zq = 1 / (1 / (v(n) - v(p)) + j(2 * pi * real(frequency) * const.cq))
      let zm = mag(zq)
      let above = zm gt (vecmax(zm) / sqrt(2))
      let fr = real(frequency)
      let nab = mean(above) * length(above)
      let const.qk = 1e9
      if nab > 2
        let const.qk = (mean(fr * above) / mean(above)) / ((nab - 1) * 50e6)
      end
      setplot const
      if qk > 0.5 & qk < qmin
        let qmin = qk
        let vqmin = vq
      end
      let kq = kq + 1
    end
    let vpts[2] = vqmin
    echo "vt_qmin_v = $&vqmin"
    if vqmin < 0
      echo "error: noise: the Q scan found no resonance"
      let nbad = nbad + 1
      let vpts[2] = 0.55
    end
  end
  let vv = vpts[$kp]
  echo "pt{$kp}_vt_v = $&vv"
  alter vtune dc = $&vv
  * ---- 1. the running oscillator
  alter vcen dc = $&vddv
  save v(p) v(n)
  tran 1p 6n 0 1p
  let vd = v(p) - v(n)
  set wr_singlescale
  wrdata noise_swing{$kp}.dat vd
  meas tran ta when vd=0 rise=1 td=4n
  meas tran tb when vd=0 rise=41 td=4n
  let const.fosc = 40 / (tb - ta)
  setplot const
  * after a transient the next operating point can converge to a false state: reset, and
  * drop the save list so that .noise keeps its results
  reset
  delete all
  alter vtune dc = $&vv
  if fosc < 15e9
    echo "error: noise: no oscillation at vtune = $&vv"
    let nbad = nbad + 1
    let fosc = 24e9
  end
  * ---- 2. the rest of the circuit near f_osc, core off
  alter vcen dc = 0
  let fa = fosc - 100e6
  let fb = fosc + 100e6
  ac lin 201 $&fa $&fb
  let zr = real(v(n) - v(p))
  let zi = imag(v(n) - v(p))
  let yc = 1 / (v(n) - v(p))
  let const.ceff = -imag(yc[100]) / (2 * pi * const.fosc)
  wrdata noise_ac{$kp}.dat zr zi
  setplot const
  let ceffs[$kp] = ceff
  * ---- df/dvgN: +-5 mV on one gate, core off
  foreach ng 1 2 3
    setplot const
    let fplus = 0
    foreach sg 1 -1
      let vstep = 0.005 * $sg
      alter vp$ng dc = $&vstep
      ac lin 201 $&fa $&fb
      let yi = imag(1 / (v(n) - v(p))) + 2 * pi * real(frequency) * const.ceff
      let const.fz = -1
      meas ac fz when yi=0 rise=1
      let const.fz = fz
      setplot const
      if fz < 0
        echo "error: noise: resonance outside the scan, vg$ng step $sg at vtune $&vv"
        let nbad = nbad + 1
      end
      let fplus = fplus + fz * $sg
    end
    alter vp$ng dc = 0
    let kvg = fplus / 0.01
    echo "pt{$kp}_kvg{$ng}_hz_per_v = $&kvg"
  end
  * ---- 3. noise current across p/n near f_osc, core off then on
  let fa = fosc * 1.0005
  let fb = fosc * 1.0015
  noise v(n,p) Iac lin 3 $&fa $&fb
  let const.sv = onoise_total^2 / (const.fb - const.fa)
  ac lin 3 $&fa $&fb
  let zoff = mag(v(n) - v(p))
  let const.s_off = const.sv / zoff[1]^2
  setplot const
  alter vcen dc = $&vddv
  noise v(n,p) Iac lin 3 $&fa $&fb
  let const.sv = onoise_total^2 / (const.fb - const.fa)
  ac lin 3 $&fa $&fb
  let zon = mag(v(n) - v(p))
  let const.s_on = const.sv / zon[1]^2
  setplot const
  echo "pt{$kp}_fosc_hz = $&fosc"
  echo "pt{$kp}_ceff_f = $&ceff"
  echo "pt{$kp}_s_off_a2_hz = $&s_off"
  echo "pt{$kp}_s_on_a2_hz = $&s_on"
  * ---- 4. the gates' noise at 10 MHz, and of each pair's difference
  foreach ng 1 2 3
    noise v(vg$ng) Iac lin 3 9.99e6 10.01e6
    let const.sv = onoise_total^2 / 2e4
    setplot const
    echo "pt{$kp}_sv{$ng}{$ng}_v2_hz = $&sv"
  end
  noise v(vg1,vg2) Iac lin 3 9.99e6 10.01e6
  let const.sv = onoise_total^2 / 2e4
  setplot const
  echo "pt{$kp}_sd12_v2_hz = $&sv"
  noise v(vg1,vg3) Iac lin 3 9.99e6 10.01e6
  let const.sv = onoise_total^2 / 2e4
  setplot const
  echo "pt{$kp}_sd13_v2_hz = $&sv"
  noise v(vg2,vg3) Iac lin 3 9.99e6 10.01e6
  let const.sv = onoise_total^2 / 2e4
  setplot const
  echo "pt{$kp}_sd23_v2_hz = $&sv"
end
setplot const
echo "noise_failed = $&nbad"
.endc
.end
