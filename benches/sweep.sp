Kemflux sweep: mission mode, vtune staircase 0.1 to 1.0 V in 0.05 V steps
* The whole IP (kemflux top, every block as transistors, estimated wire loads) in mission
* mode: en = 1, test_en = 0, so the divider's tails are off and only its input coupling
* loads the buffer's second stage. The mixer's inputs are 40 fF per side (kit MIM).
* vtune comes from the PLL loop filter: a staircase through 2 kohm, 100 ps ramps, each
* level held 4 ns (the first 8 ns, for start-up, the buffer's enable and the core's amplitude to settle); the post script measures frequency and
* swing over the last 2 ns of each level and checks that the two halves of that window
* agree (settled); the three switch gate drives are recorded with each level. Figures: f_low_ghz, f_high_ghz, rise_min_mhz, kvco_ratio,
* swing_min_v, swing_max_v (across 22.5 to 25.5 GHz), p_mw, lo_min_mv, vds_pair_max_v, and the
* largest voltage across any sg13_lv device, lv_max_v, and across its gate, drain and
* source alone, lv_channel_max_v.
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice
.include $ROOT/ip/kemflux.spice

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
* tuning voltage: loop filter output through 2 kohm
* The staircase is a behavioural source, the same ramps as a pwl but with no breakpoints:
* at ss_cold the run stopped at a pwl breakpoint ('timestep too small' in B2's XQ2b, which
* saturates at every peak).
Btune vts 0 V = 0.1 + 0.5e9 * (
+ uramp(time-8n)-uramp(time-8.1n) + uramp(time-12n)-uramp(time-12.1n) + uramp(time-16n)-uramp(time-16.1n) +
+ uramp(time-20n)-uramp(time-20.1n) + uramp(time-24n)-uramp(time-24.1n) + uramp(time-28n)-uramp(time-28.1n) +
+ uramp(time-32n)-uramp(time-32.1n) + uramp(time-36n)-uramp(time-36.1n) + uramp(time-40n)-uramp(time-40.1n) +
+ uramp(time-44n)-uramp(time-44.1n) + uramp(time-48n)-uramp(time-48.1n) + uramp(time-52n)-uramp(time-52.1n) +
+ uramp(time-56n)-uramp(time-56.1n) + uramp(time-60n)-uramp(time-60.1n) + uramp(time-64n)-uramp(time-64.1n) +
+ uramp(time-68n)-uramp(time-68.1n) + uramp(time-72n)-uramp(time-72.1n) + uramp(time-76n)-uramp(time-76.1n) )
Rtune vts vtune 2k

* selft = 0: the divider is idle and no HBT carries current, so its thermal nodes are
* switched off exactly (13% of the run)
xi vdd 0 vtest vtune ibias en test_en lop lon div_out kemflux selft=0
* mixer inputs: 40 fF per side, kit MIM (5.16 um square)
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u
* the counter's input on div_out: a CMOS gate, ~5 fF
XCdo div_out 0 cparasitic c=5f

.ic v(xi.p)=1.25 v(xi.n)=1.15
* Trapezoidal integration: with gear at this 1 ps step the frequency read 0.5% and the
* swing 1.2% low (gear at 0.5 ps and trap at 0.5 ps agree with trap at 1 ps within 0.12%),
* and trap takes a sixth less time (the CI time notes)
.options method=trap
.tran 1p 80n 0 1p
.save v(xi.p) v(xi.n) v(lop) v(lon) v(xi.xcore.tail) i(vdd) i(vtst) v(xi.vg1) v(xi.vg2) v(xi.vg3)
.control
* every sg13_lv device of the IP from the en edge on, from ngspice's expanded netlist: the run script
* saves their nodes and runs the transient, the max script prints the largest voltages
listing e > lvstress.lst
shell python3 $ROOT/meas/lvstress.py lvstress.lst --under xi --lv lv_max_v:0.5e-9:80e-9 --lv-channel lv_channel_max_v:0.5e-9:80e-9
source lvstress_run.ctl
let vd = v(xi.p) - v(xi.n)
let vlo = v(lop) - v(lon)
let isup = -i(vdd)
let itst = -i(vtst)
* largest drain-source voltage across the core pair (drains swing above vdd)
let vdsa = v(xi.p) - v(xi.xcore.tail)
let vdsb = v(xi.n) - v(xi.xcore.tail)
wrdata sweep.dat vd vlo isup itst vdsa vdsb v(xi.vg1) v(xi.vg2) v(xi.vg3)
source lvstress_max.ctl
.endc
.end
