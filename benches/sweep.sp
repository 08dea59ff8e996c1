Kemflux sweep: mission mode, vtune staircase 0.1 to 1.0 V in 0.05 V steps
.include $ROOT/ip/kf_osc.spice

* supplies: bench sources behind 0.1 ohm (package and on-chip grid)
Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Vtst vtsts 0 {vtest}
Rtst vtsts vtest 0.1

* bias current from the bench: 100 uA with 10 Mohm output resistance
Ibias vdd ibias 100u
Rbias vdd ibias 10meg

* enables: CMOS levels through 1 kohm with 50 ps edges; en rises at 0.5 ns
Ven ens 0 pwl(0 0 0.5n 0 0.55n {vdd})
Ren ens en 1k
Vten tens 0 0
Rten tens test_en 1k

* vtune staircase through the loop filter's 2 kohm
* A behavioural source, not a pwl: a pwl breakpoint stopped the run at ss_cold.
Btune vts 0 V = 0.1 + 0.5e9 * (
+ uramp(time-8n)-uramp(time-8.1n) + uramp(time-12n)-uramp(time-12.1n) + uramp(time-16n)-uramp(time-16.1n) +
+ uramp(time-20n)-uramp(time-20.1n) + uramp(time-24n)-uramp(time-24.1n) + uramp(time-28n)-uramp(time-28.1n) +
+ uramp(time-32n)-uramp(time-32.1n) + uramp(time-36n)-uramp(time-36.1n) + uramp(time-40n)-uramp(time-40.1n) +
+ uramp(time-44n)-uramp(time-44.1n) + uramp(time-48n)-uramp(time-48.1n) + uramp(time-52n)-uramp(time-52.1n) +
+ uramp(time-56n)-uramp(time-56.1n) + uramp(time-60n)-uramp(time-60.1n) + uramp(time-64n)-uramp(time-64.1n) +
+ uramp(time-68n)-uramp(time-68.1n) + uramp(time-72n)-uramp(time-72.1n) + uramp(time-76n)-uramp(time-76.1n) )
Rtune vts vtune 2k

* the oscillator as in ip/kemflux.spice
xosc  p n lop lon divp divn vtune vg1 vg2 vg3 vg1 vg2 vg3 ibias en enc enc test_en idiv vdd 0 kf_osc

* the divider's input network, as in kf_div: its stages are idle in mission mode and cost
* the run more than the oscillator does; div_idle holds their voltages at every corner
XCI1 divp ck1 cap_cmim w=8.2u l=8.2u
XCI2 divn ck1b cap_cmim w=8.2u l=8.2u
XRI1 ck1 vcb 0 rppd w=0.5u l=3.8u b=0
XRI2 ck1b vcb 0 rppd w=0.5u l=3.8u b=0
XRV1 vtest vcb 0 rppd w=0.5u l=17.5u b=0
XRV2 vcb 0 0 rppd w=0.5u l=20.2u b=0

* mixer inputs: 40 fF per side, kit MIM (5.16 um square)
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u

* the tank's off-state level with a 50 mV kick: starting p/n at 1.2 V, a vdd-tapped tank's
* level, jolted the core's gate line through the tail's Cgd and slowed its settling by 8 ns
.ic v(p)=0.05 v(n)=0

* trap at 0.5 ps: at 1 ps it read f 0.1 to 0.15% low, which moved a level across the
* band's edge at ff_cold; gear reads f 0.5% low at 1 ps (doc/ci_time.md)
.options method=trap
.tran 0.5p 80n 0 0.5p
.save v(p) v(n) v(lop) v(lon) i(vdd) i(vtst) v(vg1) v(vg2) v(vg3)
.control

* every sg13_lv device of the oscillator from the en edge on, from ngspice's expanded netlist: the run script
* saves their nodes and runs the transient, the max script prints the largest voltages
listing e > lvstress.lst
shell python3 $ROOT/meas/lvstress.py lvstress.lst --under xosc --lv lv_max_v:0.5e-9:80e-9 --lv-channel lv_channel_max_v:0.5e-9:80e-9
source lvstress_run.ctl
let vd = v(p) - v(n)
let vlo = v(lop) - v(lon)
let isup = -i(vdd)
let itst = -i(vtst)

* largest drain-source voltage across the core pair, whose sources are at vss
let vdsa = v(p) * 1
let vdsb = v(n) * 1
wrdata sweep.dat vd vlo isup itst vdsa vdsb v(vg1) v(vg2) v(vg3)
source lvstress_max.ctl
.endc
.end
