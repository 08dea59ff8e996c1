* kf_osc: the mission-mode oscillator, kemflux less the divider; a parent, .include'd
* Ports: p n the tank, lop lon the LO, divp divn B2's outputs to the divider, vtune, the
* segmenter's outputs vs1..vs3 and the switches' gate inputs vg1..vg3 apart (kemflux joins
* them by name; a bench may put probes between them), ibias, en (kf_bias and the enable
* resistor), enc (the enable resistor's far end, the buffer's enable), cen (the core's
* enable; kemflux joins it to enc), test_en, idiv (kf_bias's divider current), vdd, vss.
.subckt kf_osc p n lop lon divp divn vtune vs1 vs2 vs3 vg1 vg2 vg3 ibias en enc cen test_en idiv vdd vss
* The cw_* wire loads are estimated routes between blocks; a leaf keeps none of its own.
xbias ibias en test_en icore ibuf iseg idiv vdd vss kf_bias
xseg  vtune vs1 vs2 vs3 iseg vdd vss kf_seg
xcore p n ct s1a s1b s2a s2b s3a s3b vg1 vg2 vg3 icore cen vdd vss kf_core

* en slowed to about 0.5 ns: a fast edge pulled the core's reference source 23 mV below vss
* at ff_cold (1.34 V on XMenr) and kicked the buffer's enable inverter 30 mV above vdd
XRenc en enc vss rppd w=0.5u l=9.3u b=0
* ~5 uA bleed: enc's high level sits ~25 mV under en, so the inverters' gate-drain voltage
* stays under 1.32 V when their outputs ring below vss
XMbl enc vdd vss vss sg13_lv_nmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
* the primary's centre tap, fed by the core's tail
xtank p n ct s1a s1b s2a s2b s3a s3b vss kf_tank
xbuf  p n lop lon divp divn ibuf enc vdd vss kf_buf

* tank trim 10.1 fF: besides centring the band on the drawn core, it sets how far into s1's
* window 22.5 GHz falls, and the swing peaks where s1 enters (0.88 V at 22.5 GHz at ss with
* fast passives, the worst case)
XCtrim p n cap_cmim w=2.6u l=2.6u

* estimated wire loads, 0.05 fF/um
* core to the primary and B1, ~60 um
xcw_p p vss cparasitic c=3f
xcw_n n vss cparasitic c=3f

* switches to the secondaries, ~40 um
xcw_s1a s1a vss cparasitic c=2f
xcw_s1b s1b vss cparasitic c=2f
xcw_s2a s2a vss cparasitic c=2f
xcw_s2b s2b vss cparasitic c=2f
xcw_s3a s3a vss cparasitic c=2f
xcw_s3b s3b vss cparasitic c=2f

* segmenter to the switch gates, ~150 um (on the gates' side of vs/vg)
xcw_vg1 vg1 vss cparasitic c=10f
xcw_vg2 vg2 vss cparasitic c=10f
xcw_vg3 vg3 vss cparasitic c=10f

* B3 to the mixer, ~100 um
xcw_lop lop vss cparasitic c=6f
xcw_lon lon vss cparasitic c=6f

* B2 to the divider, ~80 um
xcw_divp divp vss cparasitic c=4f
xcw_divn divn vss cparasitic c=4f
.ends kf_osc
