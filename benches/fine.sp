fine: tank resonance and Q along the segmenter's trajectory, vtune 0.1 to 1.0 V in 5 mV
* A small-signal estimate of the tuning curve, fine enough to see a frequency reversal
* between the sweep bench's 50 mV points. It is an .ac estimate, not the oscillator: the
* core is a fixed capacitance, with no negative conductance and no large-signal swing, so
* it reads the tank's own Im(Z) = 0 frequency with each switch at its small-signal
* resistance. It does not reproduce the whole-IP transient's range or gain: at tt, with
* the segmenter of the first cut, it read 21.92 to 27.14 GHz where the transient sweep
* read 21.94 to 26.77 GHz (there it did not underestimate the range), and with the
* whole-IP study's ideal sigmoid drive it reads a tuning-gain ratio of 5.2 where the
* transient found that drive good. A likely cause (not shown): in the oscillator each
* switch near threshold sees the secondary's swing, which averages its resistance over
* the cycle and smooths the curve. Use its figures for the shape of the curve (reversals,
* where the gain dips and peaks) and to compare drives, not for the band or its rows.
*
* The circuit: kf_seg (fed as in seg_dc: iseg 100 uA from the bias block's supply, vtune
* through a loop filter's 10 kohm) drives the gates of three switches of kf_core's size
* (70u / 0.13u, 28 fingers) across the secondaries of kf_tank; the secondaries' centre tap
* is at 0 V and the primary's at vdd, as in the top cell. On p/n, a fixed capacitance
* stands for what kf_tank does not hold:
*   core pair (2 x 24u/0.13u, 12 fingers, cross-coupled, 0.8 mA each at tt): from the
*     device's operating point, Cgs 19.6 fF (overlap in), Cgd 10.2 fF, Cdb 6.2 fF; in the
*     differential mode (Cgs + Cdb) / 2 + 2 Cgd = 33 fF
*   buffer input B1: ~12 fF per side (its cin bench), 6 fF differential
*   wires on p/n: 3 fF per side as in the top cell, 1.5 fF differential
*   total ~41 fF differential, held as 82 fF from each of p and n to ground (cparasitic),
*   the same at every corner (the real core's capacitance moves with the corner)
* The tank's own winding capacitance (6 fF) is inside kf_tank.
*
* Steps: (1) .dc of the segmenter over vtune, its gate voltages written to fine_seg.dat;
* (2) for each of the 181 tuning points, the operating point at that vtune, a coarse .ac
* (18 to 32 GHz, 100 MHz) that finds the falling zero of Im(Z_pn), then a fine .ac
* (+-30 MHz around it, 1 MHz), appended to fine_ac.dat. meas/fine_post.py interpolates the
* resonance (Im Z = 0) and Q (phase slope: Q = f0/2 |dphi/df|) at each point and prints
* fine_rise_min_mhz, fine_kvco_ratio, f_fine_low_ghz, f_fine_high_ghz.

Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Iseg vdb iseg 100u
Rseg vdb iseg 50k

Vt vts 0 0.1
Rt vts vtune 10k

Xseg vtune vg1 vg2 vg3 iseg vdd 0 kf_seg
Xtank p n vdd s1a s1b s2a s2b s3a s3b 0 kf_tank
* tuning switches as in kf_core (70u / 0.13u, 28 fingers)
XMs1 s1a vg1 s1b 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs2 s2a vg2 s2b 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs3 s3a vg3 s3b 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
* core, buffer input and wires: 41 fF differential (see above), per side to ground
XCp p 0 cparasitic c=82f
XCn n 0 cparasitic c=82f
* the secondaries' wires, as in the top cell
XCs1a s1a 0 cparasitic c=2f
XCs1b s1b 0 cparasitic c=2f
XCs2a s2a 0 cparasitic c=2f
XCs2b s2b 0 cparasitic c=2f
XCs3a s3a 0 cparasitic c=2f
XCs3b s3b 0 cparasitic c=2f
* AC probe: 1 A into n, out of p; Z_pn = v(n) - v(p)
Iac p n dc 0 ac 1

.control
setplot const
let npts = 181
let k = 0
let vv = 0
let f0c = -1
let fa = 0
let fb = 0
let nbad = 0
* ---- 1. the segmenter's gate voltages over the tuning range
save v(vg1) v(vg2) v(vg3)
dc vt 0.1 1.0 0.005
wrdata fine_seg.dat v(vg1) v(vg2) v(vg3)
* ---- 2. the tank at each tuning point
save v(p) v(n) v(vg1) v(vg2) v(vg3)
set wr_singlescale
set appendwrite
shell rm -f fine_ac.dat
while k < npts
  setplot const
  let vv = 0.1 + 0.005 * k
  alter vt dc = $&vv
  ac lin 141 18e9 32e9
  let zi = imag(v(n) - v(p))
  meas ac f0c when zi=0 fall=1
  if f0c < 0
    echo "error: no falling zero of Im(Z_pn) in 18..32 GHz at vtune = $&vv"
    let nbad = nbad + 1
  else
    let fa = f0c - 30e6
    let fb = f0c + 30e6
    ac lin 61 $&fa $&fb
    let zr = real(v(n) - v(p))
    let zi = imag(v(n) - v(p))
    let vtc = zr * 0 + vv
    wrdata fine_ac.dat vtc zr zi
  end
  setplot const
  let f0c = -1
  let k = k + 1
end
echo "fine_points = $&k"
echo "fine_failed = $&nbad"
.endc
.end
