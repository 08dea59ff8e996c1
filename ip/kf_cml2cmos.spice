* kf_cml2cmos: CML to rail-to-rail CMOS
.subckt kf_cml2cmos inp inn out ic2c vdd vss
* pair and mirror load, Vgs ~0.45 V at 50 uA
XM1 x inp ic2c vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 y inn ic2c vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM3 x x vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4 y x vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* inverters
XM5 z y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM6 z y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output edges under 100 ps into 10 fF and wire
XM7 out z vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM8 out z vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends kf_cml2cmos
