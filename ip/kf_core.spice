* kf_core: cross-coupled NMOS core, tail mirror with series enable switch, and the three
* tuning switches (the variable resistors across the transformer's secondaries)
*
* Ports: p n s1a s1b s2a s2b s3a s3b vg1 vg2 vg3 icore en vdd vss
*   p, n      tank primary (DC at vdd through the primary's centre tap)
*   sNa, sNb  secondary N; the secondaries' centre tap is at vss, so each switch sits at 0 V DC
*   vgN       gate drive of switch N, from kf_seg
*   icore     200 uA sourced into this pin by kf_bias while vdd is up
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
* ---- tail: mirror with its enable switch at the source
* The switch sits under the mirror, not above it. Above it, the pair's sources (floating
* near vdd - Vth while off) shared charge with the mirror's grounded drain at enable and
* kicked the swing to 1.3x its settled value (pair Vds 1.61 V at ff_cold). Here the mirror
* stays in saturation and lets the tail down at its own current, so the swing rises
* without overshoot.
* 40u / 0.13u, ~30 mV at 2.2 to 2.7 mA with en at vdd
XMen xs en vss vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=12p as=12p pd=80u ps=80u
* always-on replica of XMen under the reference and XMcap (4u, 1:10), so the mirror ratio holds
XMenr rs vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.2p as=1.2p pd=9.2u ps=9.2u
* mirror 96:10 in 2u/0.25u fingers (24 a block): 200 uA -> 1.92 mA by ratio (100:10 read 0.901 V of swing
* at ff_cold under the trapezoidal rule, against 0.9 V; gear had read 0.895). Set from the swing at the corners, where it
* is current-limited: Rp is highest near 22.5 GHz (only s1 part-way on) and least at
* mid-band where s2 and s3 are both part-way on; the capped boost below lifts the mid-band.
* L 0.25u and no gate filter: the tail's gate (~0.5 pF) settles from the reference's 1/gm.
* The reference runs at 200 uA with twice the width, so that 1/gm is halved. At 100 uA
* (10u) the enable edge pulled the gate line from 0.57 to 0.41 V through XMtail's channel
* charge and the line took about 2 ns to recover, which set the start-up at the lowest-Q
* tuning (startup, schematic, ss_hot: 3.44 ns, now 2.45 ns).
XMref icore icore rs vss sg13_lv_nmos w=20u l=0.25u ng=10 ad=6p as=6p pd=40u ps=40u
XMtail tail icore xs vss sg13_lv_nmos w=192u l=0.25u ng=96 ad=57.6p as=57.6p pd=384u ps=384u
* ---- capped tail boost on s2's gate drive (mid-band, where the tank's Q is least)
* A replica of s2's switch (4u/1u, long for a gentle knee) conducts as vg2 enters s2's
* window; XMcap, a 4u/0.25u copy of the reference (1:5), caps its current at a fifth of the
* reference, whatever the corner: the mirror XMpb/XMpo adds up to ~50 uA to the reference
* (+25% of tail) from mid-band up, none at the bottom of the band (vg2 below threshold).
* The replica is twice the 2u of the 100 uA reference, so that it reaches the cap at the
* same vg2 as before.
* XMcap's gate is the reference node that the boost feeds: a positive current loop of gain
* 0.2 at most (the cap settles at 200 uA x 0.2 / (1 - 0.2)), with no integrator in it.
XMrb rb vg2 rc vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.2p as=1.2p pd=9.2u ps=9.2u
XMcap rc icore rs vss sg13_lv_nmos w=4u l=0.25u ng=2 ad=1.2p as=1.2p pd=9.2u ps=9.2u
* 1:1 PMOS mirror into the reference; 8u/0.5u, Vsg about 0.5 V at 50 uA
XMpb rb rb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=16u ps=16u
XMpo icore rb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=16u ps=16u
* ---- tuning switches: sg13_lv NMOS across each secondary
* 70u / 0.13u, 28 fingers: R_on ~ 12 ohm at 1.08 V gate (0.2 wL2 at 24 GHz), C_off ~ 45 fF,
* off self-resonance with the 0.4 nH secondary above 37 GHz (R_on*C_off ~ 0.55 ps)
XMs1 s1a vg1 s1b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs2 s2a vg2 s2b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs3 s3a vg3 s3b vss sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
.ends kf_core
