* kf_tank: split transformer, lumped coupled-coil model
.subckt kf_tank p n ct s1a s1b s2a s2b s3a s3b sct
* Each secondary, loaded by its switch as a variable resistor, pulls the primary's inductance
* down by up to K^2 ("Magnetic-Tuning Millimeter-Wave CMOS Oscillators", section III.A,
* equations (2) to (5)); three secondaries split the range so that Q_min stays near
* 2N/TR - 1 (section IV, "Magnetic-tuning with split transformer"). s1 has the largest range
* and is tuned first, s3 the smallest and last, at the high end where Q matters most.
*
* Each differential coil is two coupled halves (KH), so the centre taps carry the common
* mode. The coupling matrix is positive definite (smallest eigenvalue 0.22).
*
* L1 0.9 nH differential centres the band on about 55 fF across p/n.
* L2 0.40 nH per secondary: wL2 = 60 ohm at 24 GHz, far from the switch's ~10 ohm on and its off state.
* K1/K2/K3 0.43/0.32/0.24: 0.40/0.30/0.22 tuned only 1.15 to 1.19x once the losses were in.
* KSS 0.04: the split keeps the secondaries apart, never to zero.
* Q = 10 at 24 GHz and 27 C on every coil, as a series R per half.
* tcr 0.002/K: skin-limited top metal, so Q is about 11.6 at -40 C and 9.0 at 85 C
.param l1d=0.9n l2d=0.40n kh=0.5 k1=0.43 k2=0.32 k3=0.24 kss=0.04
.param qcoil=10 fq=24e9 cw1=6f cw2=3f tcr=0.002
.param lh1={l1d/(2*(1+kh))} lh2={l2d/(2*(1+kh))}
.param rh1={2*3.14159265*fq*lh1*(1+kh)/qcoil} rh2={2*3.14159265*fq*lh2*(1+kh)/qcoil}

* primary
Lp1 p xp1 {lh1}
Rp1 xp1 ct {rh1} tc1={tcr}
Lp2 ct xp2 {lh1}
Rp2 xp2 n {rh1} tc1={tcr}
Cwp p n {cw1}

* secondary 1 (largest range, tuned first)
Ls1a s1a xs1a {lh2}
Rs1a xs1a sct {rh2} tc1={tcr}
Ls1b sct xs1b {lh2}
Rs1b xs1b s1b {rh2} tc1={tcr}
Cws1 s1a s1b {cw2}

* secondary 2
Ls2a s2a xs2a {lh2}
Rs2a xs2a sct {rh2} tc1={tcr}
Ls2b sct xs2b {lh2}
Rs2b xs2b s2b {rh2} tc1={tcr}
Cws2 s2a s2b {cw2}

* secondary 3 (smallest range, tuned last)
Ls3a s3a xs3a {lh2}
Rs3a xs3a sct {rh2} tc1={tcr}
Ls3b sct xs3b {lh2}
Rs3b xs3b s3b {rh2} tc1={tcr}
Cws3 s3a s3b {cw2}

* halves of each coil
Kp   Lp1  Lp2  {kh}
Ks1  Ls1a Ls1b {kh}
Ks2  Ls2a Ls2b {kh}
Ks3  Ls3a Ls3b {kh}

* primary to secondaries, crossed halves K*KH
Kp1a Lp1 Ls1a {k1}
Kp1b Lp2 Ls1b {k1}
Kp1c Lp1 Ls1b {k1*kh}
Kp1d Lp2 Ls1a {k1*kh}
Kp2a Lp1 Ls2a {k2}
Kp2b Lp2 Ls2b {k2}
Kp2c Lp1 Ls2b {k2*kh}
Kp2d Lp2 Ls2a {k2*kh}
Kp3a Lp1 Ls3a {k3}
Kp3b Lp2 Ls3b {k3}
Kp3c Lp1 Ls3b {k3*kh}
Kp3d Lp2 Ls3a {k3*kh}

* secondary to secondary
K12a Ls1a Ls2a {kss}
K12b Ls1b Ls2b {kss}
K12c Ls1a Ls2b {kss*kh}
K12d Ls1b Ls2a {kss*kh}
K13a Ls1a Ls3a {kss}
K13b Ls1b Ls3b {kss}
K13c Ls1a Ls3b {kss*kh}
K13d Ls1b Ls3a {kss*kh}
K23a Ls2a Ls3a {kss}
K23b Ls2b Ls3b {kss}
K23c Ls2a Ls3b {kss*kh}
K23d Ls2b Ls3a {kss*kh}
.ends kf_tank
