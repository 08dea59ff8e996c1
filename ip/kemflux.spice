* kemflux: top cell
* The oscillator's blocks, enable resistor and wire loads are kf_osc's (ip/kf_osc.spice); the
* segmenter's outputs meet the switch gates, and the core's enable the buffer's, here by name.
.subckt kemflux vdd vss vtest vtune ibias en test_en lop lon div_out selft=1
xosc  p n lop lon divp divn vtune vg1 vg2 vg3 vg1 vg2 vg3 ibias en enc enc test_en idiv vdd vss kf_osc
xdiv  divp divn div_out idiv vtest vdd vss kf_div selft={selft}
.ends kemflux
