* kf_core: cross-coupled NMOS core, tail mirror with series enable switch, and the three
* tuning switches (the variable resistors across the transformer's secondaries)
*
* Ports: p n s1a s1b s2a s2b s3a s3b vg1 vg2 vg3 icore en vdd vss
*   p, n      tank primary (DC at vdd through the primary's centre tap)
*   sNa, sNb  secondary N; the secondaries' centre tap is at vss, so each switch sits at 0 V DC
*   vgN       gate drive of switch N, from kf_seg
*   icore     100 uA sourced into this pin by kf_bias while vdd is up
*   en        CMOS enable: closes the tail's series switch
*
* Tail (Kemflux architecture, Blocks/kf_core; design review DR-5, DR-8): the mirror's gate
* stays biased while vdd is up and en only closes a series switch, so start-up is the
* growth of the oscillation, not the re-biasing of a large gate. The tail current is set
* from the tank's measured parallel resistance, so that the differential swing
* (2/pi) I_tail Rp stays inside 0.4 to 0.9 V across the band.
.subckt kf_core p n s1a s1b s2a s2b s3a s3b vg1 vg2 vg3 icore en vdd vss
* ---- cross-coupled pair
* 12 fingers x 2u, L 0.13u: gm ~ 14 mS each at 1.2 mA, loop gain >= 1.8 at the lowest-Q
* tuning (Rp ~ 450 ohm), while adding only ~20 fF differential to the tank
XMa p n tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=7.2p as=7.2p pd=48u ps=48u
XMb n p tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=7.2p as=7.2p pd=48u ps=48u
* ---- tail: series enable switch and mirror
* enable switch: 40u / 0.13u, ~ 30 mV drop at 2.4 mA with en at vdd, leaving the
* mirror its headroom at 1.08 V
XMen tail en tm vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=12p as=12p pd=80u ps=80u
* mirror 117:5 in 2u/0.25u fingers: 100 uA -> 2.34 mA by ratio (about 2.0 mA at ss_hot and
* 2.5 mA at ff_cold in the oscillating core). Set from the swing at the corners, where the
* swing is current-limited: Rp falls from about 1.1 kohm (every switch off) to its least
* at mid-window, so the in-band swing runs from about 0.9 V near 22.5 GHz at ff_cold to
* about 0.42 V at mid-band at ss_hot. A first cut's tail boost (replicas of the switches
* adding current as they turned on) grew 3x from ss_hot to ff_cold and was removed
* (docs/failures.md). L 0.25u, not longer, and no gate filter: the
* tail's gate (~0.5 pF) must settle from the reference's 1/gm within a fraction of a 4 ns
* tuning step and of the start-up (a 0.5u tail behind an RC filter took 5 ns; failures)
XMref icore icore vss vss sg13_lv_nmos w=10u l=0.25u ng=5 ad=3p as=3p pd=20u ps=20u
XMtail tm icore vss vss sg13_lv_nmos w=234u l=0.25u ng=117 ad=70.2p as=70.2p pd=468u ps=468u
* ---- tuning switches: sg13_lv NMOS across each secondary
* 70u / 0.13u, 28 fingers: R_on ~ 12 ohm at 1.08 V gate (0.2 wL2 at 24 GHz), C_off ~ 45 fF,
* off self-resonance with the 0.4 nH secondary above 37 GHz (R_on*C_off ~ 0.55 ps)
XMs1 s1a vg1 s1b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs2 s2a vg2 s2b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs3 s3a vg3 s3b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
.ends kf_core
