Kemflux seg_loop: loop gain and phase margin of kf_seg's three gate drivers
* xN is reached by its schematic name

Vdd vdd 0 {vdd}

* bias as in the top cell: ibias 100 uA with 10 Mohm into kf_bias, whose iseg feeds kf_seg;
* kf_bias runs from its own copy of the supply so that i_ma is kf_seg's current alone
Vdb vdb 0 {vdd}
Ibias vdb ibias 100u
Rbias vdb ibias 10meg
Xbias ibias vdb 0 icore ibuf iseg idiv vdb 0 kf_bias

* the other outputs into diodes like their blocks' references
XMic icore icore 0 0 sg13_lv_nmos w=20u l=0.25u ng=10 ad=6p as=6p pd=40u ps=40u
XMib ibuf ibuf 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.68u ps=2.68u
XMid idiv idiv 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.68u ps=2.68u

* vtune: DC, set per point by alter, through 2 kohm
Vt vts 0 dc 0.5
Rt vts vtune 2k

Xdut vtune vg1 vg2 vg3 iseg vdd 0 kf_seg

* tuning switches, as in kf_core: source and drain at 0 V
XMs1 0 vg1 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs2 0 vg2 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs3 0 vg3 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u

* gate wires, as in the top cell (cw_vg*)
XCw1 vg1 0 cparasitic c=10f
XCw2 vg2 0 cparasitic c=10f
XCw3 vg3 0 cparasitic c=10f

* threshold probe: one switch finger at 1 uA/um
XMth vth vth 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.7u ps=5.7u
Ith vdd vth 2.5u

* AC probes, 0 A DC: into each gate vgN and into each driver input xN (inner net)
Iv1 0 vg1 dc 0 ac 0
Iv2 0 vg2 dc 0 ac 0
Iv3 0 vg3 dc 0 ac 0
Ix1 0 xdut.x1 dc 0 ac 0
Ix2 0 xdut.x2 dc 0 ac 0
Ix3 0 xdut.x3 dc 0 ac 0

.control
save v(vg1) v(vg2) v(vg3) v(vth) v(xdut.x1) v(xdut.x2) v(xdut.x3)

* vectors used across plots live in const, defined before the analyses
setplot const
let nbad = 0
let npts = 0
let vtp = vector(9) * 0 - 99
let lvv = vector(9) * 0 - 99
let vt_at_level = -99
let idx = 0
let vv = 0
let lvk = 0
let vgop = -99

* ---- 1. the tuning points: .dc from -0.3 V (as seg_dc), vtune where vgN first rises
* through Vth + 0.04 / + 0.215 / + 0.39 V
dc vt -0.3 1.0 0.005
let vthv = v(vth)[0]
let lv = vector(3)
let lv[0] = vthv + 0.04
let lv[1] = vthv + 0.215
let lv[2] = vthv + 0.39
foreach n 1 2 3
  foreach k 0 1 2
    let vt_at_level = -99
    let lvk = lv[$k]
    meas dc vt_at_level when v(vg$n)=$&lvk rise=1
    let idx = 3 * ($n - 1) + $k
    let const.vtp[idx] = vt_at_level
    let const.lvv[idx] = lvk
    if vt_at_level < -90
      echo "error: seg_loop: vg$n does not reach $&lvk V in the .dc (point $k)"
      let const.nbad = const.nbad + 1
    end
  end
end

* ---- 2. at each point: operating point (checked), then the two .ac runs
set wr_singlescale
set appendwrite
shell rm -f seg_loop_ac.dat
foreach n 1 2 3
  foreach k 0 1 2
    setplot const
    let idx = 3 * ($n - 1) + $k
    let vv = vtp[idx]
    let lvk = lvv[idx]
    if vv > -90
      alter vt dc = $&vv
      let const.vgop = -99
      op
      let const.vgop = v(vg$n)
      setplot const
      if abs(vgop - lvk) > 0.01
        echo "error: seg_loop: vg$n = $&vgop V at vtune $&vv V, expected $&lvk V (point $k)"
        let nbad = nbad + 1
      else
        alter iv$n acmag = 1
        ac dec 20 1e6 1e11
        set pa = $curplot
        let zvv = v(vg$n)
        let zxv = v(xdut.x$n)
        alter iv$n acmag = 0
        alter ix$n acmag = 1
        ac dec 20 1e6 1e11
        alter ix$n acmag = 0
        let zvx = v(vg$n)
        let zxx = v(xdut.x$n)
        let one = real(zvx) * 0 + 1
        let c_drv = one * $n
        let c_pt = one * $k
        let c_vt = one * const.vv
        let c_vg = one * const.vgop
        let zvv_r = real({$pa}.zvv)
        let zvv_i = imag({$pa}.zvv)
        let zxv_r = real({$pa}.zxv)
        let zxv_i = imag({$pa}.zxv)
        let zvx_r = real(zvx)
        let zvx_i = imag(zvx)
        let zxx_r = real(zxx)
        let zxx_i = imag(zxx)
        wrdata seg_loop_ac.dat c_drv c_pt c_vt c_vg zvv_r zvv_i zxv_r zxv_i zvx_r zvx_i zxx_r zxx_i
        let const.npts = const.npts + 1
      end
    end
  end
end
setplot const
let seg_loop_points = npts
let seg_loop_failed = nbad
print seg_loop_points seg_loop_failed
.endc
.end
