* kemflux: top of the Kemflux K-band LO (parent; .include'd by the benches)
*
* Ports: vdd vss vtest vtune ibias en test_en lop lon div_out
*   vdd     main supply, 1.08 to 1.32 V       vtest   test supply, 2.375 to 2.625 V
*   vtune   tuning voltage, 0.1 to 1.0 V, from the PLL loop filter (reaches gates only)
*   ibias   100 uA into the pin from the bench
*   en      CMOS enable of core and buffer    test_en CMOS enable of the divider
*   lop/lon LO to the mixer (40 fF per side)  div_out f_LO / 128, CMOS, to the counter
*
* Block diagram: Kemflux architecture, first figure. Wire loads are estimates of the routes
* between blocks (named cw_*), drawn from the kit's parasitic capacitor; they live here,
* never in a leaf, and a leaf's own go when it is drawn and extracted.
.subckt kemflux vdd vss vtest vtune ibias en test_en lop lon div_out selft=1
xbias ibias en test_en icore ibuf iseg idiv vdd vss kf_bias
xseg  vtune vg1 vg2 vg3 iseg vdd vss kf_seg
xcore p n s1a s1b s2a s2b s3a s3b vg1 vg2 vg3 icore enc vdd vss kf_core
* core and buffer enable through 5 kohm: with XMen's ~90 fF of gate, an edge of about
* 0.5 ns. A fast edge drops xs at once and pulled the reference's source rs 23 mV below vss
* (ff_cold), so that the replica XMenr, gate at vdd, saw 1.34 V from gate to drain; in the
* buffer it kicked the first enable inverter's output 30 mV above vdd through its Cgd
XRenc en enc vss rppd w=0.5u l=9.3u b=0
xtank p n vdd s1a s1b s2a s2b s3a s3b vss kf_tank
xbuf  p n lop lon divp divn ibuf enc vdd vss kf_buf
xdiv  divp divn div_out idiv vtest vdd vss kf_div selft={selft}
* tank trim: 6.0 fF across p/n (kit MIM). The drawn core's extraction puts less capacitance
* on p/n than the schematic's per-device estimate, and B1 loads p/n through its coupling caps
* (about 7.6 fF per side against 12 to 14.5 fF driven directly). With it the band's top is
* at least 0.68 GHz above 25.5 GHz (ss_hot) and its bottom at least 0.66 GHz below 22.5 GHz
* (ff_cold) in the CI run of 466b0c7.
XCtrim p n cap_cmim w=1.95u l=1.95u
* ---- estimated wire loads
* core drains to the primary and to B1's gates: ~60 um of top metal each side, 0.05 fF/um
xcw_p p vss cparasitic c=3f
xcw_n n vss cparasitic c=3f
* switch drains to the secondaries: ~40 um each end
xcw_s1a s1a vss cparasitic c=2f
xcw_s1b s1b vss cparasitic c=2f
xcw_s2a s2a vss cparasitic c=2f
xcw_s2b s2b vss cparasitic c=2f
xcw_s3a s3a vss cparasitic c=2f
xcw_s3b s3b vss cparasitic c=2f
* segmenter to switch gates: ~150 um each
xcw_vg1 vg1 vss cparasitic c=10f
xcw_vg2 vg2 vss cparasitic c=10f
xcw_vg3 vg3 vss cparasitic c=10f
* B3 to the mixer's inputs: ~100 um each side
xcw_lop lop vss cparasitic c=6f
xcw_lon lon vss cparasitic c=6f
* B2 to the divider's input coupling: ~80 um each side
xcw_divp divp vss cparasitic c=4f
xcw_divn divn vss cparasitic c=4f
.ends kemflux
