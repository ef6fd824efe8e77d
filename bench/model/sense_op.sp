Pomra model: sense amplifier at its trip point, device probes and input-referred noise

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param lowpower=0
.param vddp={vdd-0.03}
.param noise_low=1k
.param noise_high=300meg

* supplies and control, each through a source resistance, as in bench/offset.sp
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

* bias and precharge level, with the whole-macro benches' starting guess for their loops
Xbias vbnf vbnl vbc vbo vddp 0 sa_bias
Xvpre vbo vpre vddp 0 vpre_gen
.nodeset v(vbo)=0.27 v(xbias.pref)={vdd-0.48} v(vbnf)=0.3 v(vbnl)=0.2 v(vbc)=0.48 v(vpre)={vdd-0.25}
.nodeset v(xvpre.nr)={vdd-0.5} v(xvpre.vr)={vdd-0.25} v(xvpre.pg)={vdd-0.45}

* bitline differential around VPRE, Vdiff less Vflip; Vdiff is also the noise input, and
* Vflip lets a rising sweep reach negative differentials
Vdiff diff 0 dc 0 ac 1
Vflip flip 0 0
Ecm cm 0 vpre 0 1
Ebl bl_source cm diff flip 0.5
Eblb blb_source cm diff flip -0.5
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

* probes: lone devices biased by copies of the amplifier's node voltages, so their gm, gds
* and current are those of the drawn devices, which extraction renumbers; the runner sizes
* each probe like the devices that it copies, and these are the drawn sizes
.param pair_w=4u pair_l=0.5u pair_ng=2 diode_w=4u diode_l=0.25u diode_ng=2
.param mirror_w=4u mirror_l=0.25u mirror_ng=2 output_w=2u output_l=0.25u output_ng=1
.param sink_fast_w=2.5u sink_fast_l=0.5u sink_fast_ng=1 sink_lowpower_w=2.5u sink_lowpower_l=0.5u sink_lowpower_ng=1
Eprobe_x probe_x 0 xsense.x 0 1
Eprobe_y probe_y 0 xsense.y 0 1
Eprobe_cs probe_cs 0 xsense.cs 0 1
Eprobe_pd probe_pd 0 xsense.pd 0 1
Eprobe_osf probe_osf 0 xsense.osf 0 1
Eprobe_osl probe_osl 0 xsense.osl 0 1
Eprobe_vddp probe_vddp 0 vddp 0 1
Xprobe_pair probe_x dl probe_cs 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
Xprobe_diode probe_y probe_y probe_vddp probe_vddp sg13_lv_pmos w={diode_w} l={diode_l} ng={diode_ng}
Xprobe_mirror probe_x probe_y probe_vddp probe_vddp sg13_lv_pmos w={mirror_w} l={mirror_l} ng={mirror_ng}
Xprobe_output probe_pd probe_x probe_vddp probe_vddp sg13_lv_pmos w={output_w} l={output_l} ng={output_ng}
Xprobe_sink_fast probe_osf vbnf 0 0 sg13_lv_nmos w={sink_fast_w} l={sink_fast_l} ng={sink_fast_ng}
Xprobe_sink_lowpower probe_osl vbnl 0 0 sg13_lv_nmos w={sink_lowpower_w} l={sink_lowpower_l} ng={sink_lowpower_ng}

* KLU breaks .noise, so this deck keeps the default solver
.option method=gear reltol=1e-4
.csparam vhalf={vddp/2}
.csparam lowpower={lowpower}
.csparam noise_low={noise_low}
.csparam noise_high={noise_high}

.control
set num_threads=1

* trip point: the crossing of half VDDP nearest to zero differential, from sweeps that reach
* 300 mV either way, enough for a mirror left at the generator's default size; then a fine
* sweep around it. Each sweep rises from near zero, because an operating point taken at -300 mV
* put VPRE above VDDP. It starts 5 mV back, because meas placed a crossing in a sweep's first
* step with the slope of its second. An amplifier with no crossing is probed at zero.
set found = 0
set center = 0
dc Vflip -5m 300m 1m
let above = v(sense_out) gt vhalf
if vecmax(above) - vecmin(above) gt 0
  meas dc flipped when v(sense_out)=vhalf cross=1
  let below = -flipped
  set found = 1
  set center = "$&below"
end
dc Vdiff -5m 300m 1m
let above = v(sense_out) gt vhalf
if vecmax(above) - vecmin(above) gt 0
  meas dc beyond when v(sense_out)=vhalf cross=1
  set nearer = 1
  if $found gt 0
    if abs(beyond) gt abs($center)
      set nearer = 0
    end
  end
  if $nearer gt 0
    set found = 1
    set center = "$&beyond"
  end
end
echo "trip_found = $found"
let lower = $center - 1m
let upper = $center + 1m
dc Vdiff $&lower $&upper 0.01m
let trip = $center
if $found gt 0
  meas dc trip when v(sense_out)=vhalf
  let systematic_offset_mv = 1000 * trip
  echo "systematic_offset_mv = $&systematic_offset_mv"
end
let before = trip - 0.1m
let after = trip + 0.1m
meas dc x_before find v(xsense.x) at=$&before
meas dc x_after find v(xsense.x) at=$&after
let first_stage_gain = abs(x_after - x_before) / 0.2m
echo "first_stage_gain = $&first_stage_gain"

* operating point at the trip
alter Vdiff dc = $&trip
op
let output_miss_mv = 1000 * abs(v(sense_out) - vhalf)
let pair_gm = @n.xprobe_pair.nsg13_lv_nmos[gm]
let pair_id = @n.xprobe_pair.nsg13_lv_nmos[ids]
let diode_gm = @n.xprobe_diode.nsg13_lv_pmos[gm]
let output_gm = @n.xprobe_output.nsg13_lv_pmos[gm]
let sink_gm = (1 - lowpower) * @n.xprobe_sink_fast.nsg13_lv_nmos[gm] + lowpower * @n.xprobe_sink_lowpower.nsg13_lv_nmos[gm]
echo "output_miss_mv = $&output_miss_mv"
echo "pair_gm = $&pair_gm"
echo "pair_id = $&pair_id"
echo "diode_gm = $&diode_gm"
echo "output_gm = $&output_gm"
echo "sink_gm = $&sink_gm"
echo "vpre_v = $&v(vpre)"

* noise at the output, referred to the differential input, and on the selected tail line,
* where the rppd reference shows directly; neither means anything without a trip. The model
* integrates the spectra itself and checks the output totals against ngspice's.
if $found gt 0
  set wr_vecnames
  set wr_singlescale
  noise v(sense_out) Vdiff dec 20 $&noise_low $&noise_high 1
  let amplifier_noise = onoise_total
  echo "amplifier_noise = $&amplifier_noise"
  setplot previous
  echo "amplifier spectra: $curplotname"
  wrdata $RUN.amplifier.txt inoise_spectrum onoise_spectrum $RPPD_SPECTRA
  if lowpower eq 1
    noise v(vbnl) Vdiff dec 20 $&noise_low $&noise_high 1
  else
    noise v(vbnf) Vdiff dec 20 $&noise_low $&noise_high 1
  end
  let tail_line_noise = onoise_total
  echo "tail_line_noise = $&tail_line_noise"
  setplot previous
  echo "tail line spectra: $curplotname"
  wrdata $RUN.tail_line.txt inoise_spectrum onoise_spectrum $RPPD_SPECTRA
end
.endc
.end
