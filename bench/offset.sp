sense amplifier input offset: the differential at which the latch input sits at half VDDP, found by a DC loop

.param lowpower=0
.param vddp={vdd-0.03}

* supplies and control, each through a source resistance
Vvdd vdd 0 {vdd}
Vvddp vddp_source 0 {vddp}
Rvddp vddp_source vddp 2
Vsaef saef_source 0 {(1-lowpower)*vddp}
Rsaef saef_source saef 300
Vsael sael_source 0 {lowpower*vddp}
Rsael sael_source sael 300
Vlat lat_source 0 {vddp}
Rlat lat_source lat_en 300
Vsel sel_source 0 {vddp}
Rsel sel_source sel0 300
Rselb selb0 0 300
Rsel1 sel1 0 300
Rsel2 sel2 0 300
Rsel3 sel3 0 300
Rselb1 sel_source selb1 300
Rselb2 sel_source selb2 300
Rselb3 sel_source selb3 300

* bias and precharge level
Xbias vbnf vbnl vbc vbo vddp 0 sa_bias
Xvpre vbo vpre vddp 0 vpre_gen

* bitline differential around VPRE plus a common-mode step
* The trip is found by one operating point: a limited high-gain inverting copy of the output
* sets the differential, so the loop settles where the output sits at half VDDP. It spans
* 50 mV first and 200 mV where that finds no trip; a wider first span let a few good samples
* settle on a rail.
Vref ref 0 {vddp/2}
.param span=0.05
Bdiff diff 0 V = -span*tanh(25/span*(v(sense_out)-v(ref)))
Vshift shift 0 0
Ecm cm shift vpre 0 1
Ebl bl_source cm diff 0 0.5
Eblb blb_source cm diff 0 -0.5
Rbl bl_source bl0 300
Rblb blb_source blb0 300
Cbl0 bl0 0 20f
Cblb0 blb0 0 20f
Rbl1 vpre bl1 300
Rbl2 vpre bl2 300
Rbl3 vpre bl3 300
Rblb1 vpre blb1 300
Rblb2 vpre blb2 300
Rblb3 vpre blb3 300

* mux, data lines, sense amplifier and latch
Xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dl dlb sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vddp 0 column_mux
Cwire_dl dl 0 8f
Cwire_dlb dlb 0 8f
Xsense dl dlb sense_out saef sael vbnf vbnl vbc vddp 0 sense_amp
Xlatch sense_out lat_en q vddp 0 data_latch
Cq q 0 10f

* saturation probes: lone devices of the pair's, cascode's and tails' sizes, each biased by copies
* of its device's node voltages, give V_DSsat at the same bias; the drawn cell's devices are
* renumbered by extraction, so they cannot be read directly
Eprobe_x probe_x 0 xsense.x 0 1
Eprobe_y probe_y 0 xsense.y 0 1
Eprobe_cs probe_cs 0 xsense.cs 0 1
Eprobe_t probe_t 0 xsense.t 0 1
Eprobe_df probe_df 0 xsense.df 0 1
Eprobe_dl probe_dl 0 xsense.dl 0 1
Xprobe_p probe_x dl probe_cs 0 sg13_lv_nmos w=4u l=0.5u ng=2
Xprobe_n probe_y dlb probe_cs 0 sg13_lv_nmos w=4u l=0.5u ng=2
Xprobe_cascode probe_cs vbc probe_t 0 sg13_lv_nmos w=10u l=0.5u ng=2
Xprobe_fast probe_df vbnf 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
Xprobe_low probe_dl vbnl 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

.option method=gear reltol=1e-4
.csparam vhalf={vddp/2}
.csparam lowpower={lowpower}

.control
set num_threads=1
op
let miss = abs(v(sense_out) - vhalf)
if miss gt 0.01
  alterparam span = 0.2
  reset
  op
end

* An amplifier that cannot trip within 200 mV reports the span's edge, less its output's
* distance from the trip over the loop's gain of 25, which fails the row as an offset at least
* that large.
let miss = abs(v(sense_out) - vhalf)
let trip_found = miss lt 0.01
let offset = v(diff)*1000
if miss gt 0.01
  let offset = offset - (v(sense_out) - vhalf)*1000/25
end
echo "offset_mv = $&offset"
echo "trip_found = $&trip_found"

* saturation margins at the trip
let pair_margin_p = @n.xprobe_p.nsg13_lv_nmos[vds] - @n.xprobe_p.nsg13_lv_nmos[vdss]
let pair_margin_n = @n.xprobe_n.nsg13_lv_nmos[vds] - @n.xprobe_n.nsg13_lv_nmos[vdss]
let pair_margin = 1000*min(pair_margin_p, pair_margin_n)
let tail_margin_f = @n.xprobe_fast.nsg13_lv_nmos[vds] - @n.xprobe_fast.nsg13_lv_nmos[vdss]
let tail_margin_l = @n.xprobe_low.nsg13_lv_nmos[vds] - @n.xprobe_low.nsg13_lv_nmos[vdss]
let tail_margin = 1000*((1-lowpower)*tail_margin_f + lowpower*tail_margin_l)
let cascode_margin = 1000*(@n.xprobe_cascode.nsg13_lv_nmos[vds] - @n.xprobe_cascode.nsg13_lv_nmos[vdss])
echo "pair_vds_margin_mv = $&pair_margin"
echo "tail_vds_margin_mv = $&tail_margin"
echo "cascode_vds_margin_mv = $&cascode_margin"
echo "vpre_v = $&v(vpre)"
.endc
.end
