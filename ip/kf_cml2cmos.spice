* kf_cml2cmos: CML (0.5 V swing from vdd) to rail-to-rail CMOS, 172 to 203 MHz.
* Kemflux architecture, section Cells. Ports: inp inn out ic2c vdd vss.
* A differential pair with a PMOS mirror load gives a single-ended swing near the
* rails; two inverters square it. ic2c is the pair's common source: the parent sinks
* 100 uA from it (sg13_lv mirror), so with idiv = 0 the cell draws no bias current.
.subckt kf_cml2cmos inp inn out ic2c vdd vss
* pair: wide and long enough for gain at 50 uA each, Vgs about 0.45 V
XM1 x inp ic2c vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 y inn ic2c vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* mirror load: 4u/0.26u, Vsg about 0.45 V at 50 uA leaves the pair in saturation
XM3 x x vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4 y x vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* first inverter: small, loads the amplifier output lightly
XM5 z y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM6 z y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output inverter: drives a 10 fF gate load plus wire with edges under 100 ps
XM7 out z vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM8 out z vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends kf_cml2cmos
