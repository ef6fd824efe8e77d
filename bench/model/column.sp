Pomra model: one read of a bitcell column, wordline pulse and sense enable from the sequencer's chain

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/column_slice.sp

.param lowpower=0
.param vddp={vdd-0.03}
.param start=0.1n
.param read_stop=3n
.param resolve_stop=10n

Vvdd vdd 0 {vdd}
Vvddp vddp_source 0 {vddp}
Rvddp vddp_source vddp 2

* access start; the wordline pulse and sense enable follow from the gates of rtl/sequencer.sv
Vactive active 0 pwl(0 0 {start} 0 {start+50p} {vddp})
Vlp lowpower 0 {lowpower*vddp}
Vlow low 0 0
Xread_gate reading low active vddp 0 sg13g2_nor2b_1
Xpulse_delay pulse_delayed active vddp 0 sg13g2_dlygate4sd1_1
Xpulse_tap pulse_end pulse_delayed active vddp 0 sg13g2_and2_1
Xwrite_branch write_started pulse_end low vddp 0 sg13g2_and2_1
Xwordline_select wordline_cut pulse_end low low vddp 0 sg13g2_mux2_1
Xwordline_gate wl_en wordline_cut active vddp 0 sg13g2_nor2b_1
Xwrite_gate wde low wl_en vddp 0 sg13g2_and2_1
Xdecode_delay decode_delayed pulse_end vddp 0 sg13g2_buf_1
Xdecode_tap sense_start decode_delayed reading vddp 0 sg13g2_and2_1
Xlatch_gate lat_en low sense_start vddp 0 sg13g2_nor2b_1
Xfast_enable saef lowpower lat_en vddp 0 sg13g2_nor2b_2
Xmode_invert fast_mode lowpower vddp 0 sg13g2_inv_1
Xlowpower_enable sael fast_mode lat_en vddp 0 sg13g2_nor2b_2
* the other three data latches on LAT_EN, and its line
Xlatch_load1 low lat_en latch_q1 vddp 0 data_latch
Xlatch_load2 low lat_en latch_q2 vddp 0 data_latch
Xlatch_load3 low lat_en latch_q3 vddp 0 data_latch
Cwire_lat_en lat_en 0 8f
Cwire_saef saef 0 30f
Cwire_sael sael 0 30f

* precharge turns off with the access, well before the wordline rises
Vpre_b pre_b 0 pwl(0 0 {start} 0 {start+100p} {vddp})

* row 0 through the row decoder's path: low predecoder gate, its line to four rows, driver
Xlow_gate0 vddp wl_en low_gate0 vddp 0 nand2
Xlow_gate1 0 wl_en low_gate1 vddp 0 nand2
Xlow_gate2 0 wl_en low_gate2 vddp 0 nand2
Xlow_gate3 0 wl_en low_gate3 vddp 0 nand2
Xlow_out low_gate0 low0 vddp 0 inv
Cwire_low0 low0 0 6f
Xrow0 vddp low0 wlb0 vddp 0 nand2
Xrow4 0 low0 wlb4 vddp 0 nand2
Xrow8 0 low0 wlb8 vddp 0 nand2
Xrow12 0 low0 wlb12 vddp 0 nand2
Xwordline0 wlb0 wl0 0 vddp 0 wl_driver
Cwire_wl0 wl0 0 8f
Vwordline_off wl_off 0 0

* bias and precharge level, with the whole-macro benches' starting guess for their loops
Xbias vbnf vbnl vbc vbo vddp 0 sa_bias
Xvpre vbo vpre vddp 0 vpre_gen
Evpre_copy vpre_copy 0 vpre 0 1
.nodeset v(vbo)=0.27 v(xbias.pref)={vdd-0.48} v(vbnf)=0.3 v(vbnl)=0.2 v(vbc)=0.48 v(vpre)={vdd-0.25}
.nodeset v(xvpre.nr)={vdd-0.5} v(xvpre.vr)={vdd-0.25} v(xvpre.pg)={vdd-0.45}

* the read column: row 0 holds 1 and discharges BLB; the other 15 rows hold 0 and leak into BL
Xcell0 bl0 blb0 wl0 vdd 0 bitcell
Xcell1 bl0 blb0 wl_off vdd 0 bitcell
Xcell2 bl0 blb0 wl_off vdd 0 bitcell
Xcell3 bl0 blb0 wl_off vdd 0 bitcell
Xcell4 bl0 blb0 wl_off vdd 0 bitcell
Xcell5 bl0 blb0 wl_off vdd 0 bitcell
Xcell6 bl0 blb0 wl_off vdd 0 bitcell
Xcell7 bl0 blb0 wl_off vdd 0 bitcell
Xcell8 bl0 blb0 wl_off vdd 0 bitcell
Xcell9 bl0 blb0 wl_off vdd 0 bitcell
Xcell10 bl0 blb0 wl_off vdd 0 bitcell
Xcell11 bl0 blb0 wl_off vdd 0 bitcell
Xcell12 bl0 blb0 wl_off vdd 0 bitcell
Xcell13 bl0 blb0 wl_off vdd 0 bitcell
Xcell14 bl0 blb0 wl_off vdd 0 bitcell
Xcell15 bl0 blb0 wl_off vdd 0 bitcell
Cwire_bl0 bl0 0 9f
Cwire_blb0 blb0 0 9f
.ic v(xcell0.q)={vdd}
.ic v(xcell1.q)=0 v(xcell2.q)=0 v(xcell3.q)=0 v(xcell4.q)=0 v(xcell5.q)=0
.ic v(xcell6.q)=0 v(xcell7.q)=0 v(xcell8.q)=0 v(xcell9.q)=0 v(xcell10.q)=0
.ic v(xcell11.q)=0 v(xcell12.q)=0 v(xcell13.q)=0 v(xcell14.q)=0 v(xcell15.q)=0

* the row's other 15 cells load the wordline; their bitlines are held at VPRE
Xrow_cell1 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell2 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell3 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell4 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell5 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell6 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell7 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell8 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell9 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell10 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell11 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell12 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell13 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell14 vpre_copy vpre_copy wl0 vdd 0 bitcell
Xrow_cell15 vpre_copy vpre_copy wl0 vdd 0 bitcell

* the slice with mux column 0 selected; its other three bitline pairs idle
Vsel sel0 0 {vddp}
Vselb selb0 0 0
Vsel_off sel_off 0 0
Vselb_off selb_off 0 {vddp}
Cwire_bl1 bl1 0 9f
Cwire_blb1 blb1 0 9f
Cwire_bl2 bl2 0 9f
Cwire_blb2 blb2 0 9f
Cwire_bl3 bl3 0 9f
Cwire_blb3 blb3 0 9f
Xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel_off sel_off sel_off selb0 selb_off selb_off selb_off
+ pre_b vpre low wde saef sael lat_en vbnf vbnl vbc q vddp 0 column_slice
Cq q 0 10f

* the other three amplifiers and the replica load the enable and bias lines
Xsense1 vpre_copy vpre_copy out1 saef sael vbnf vbnl vbc vddp 0 sense_amp
Xsense2 vpre_copy vpre_copy out2 saef sael vbnf vbnl vbc vddp 0 sense_amp
Xsense3 vpre_copy vpre_copy out3 saef sael vbnf vbnl vbc vddp 0 sense_amp
Xreplica vpre_copy vpre_copy resolved saef sael vbnf vbnl vbc vddp 0 sense_replica

* Source stepping found the operating point in 231 iterations at tt, gmin stepping in 568.
.option method=trap reltol=1e-3 klu noopiter gminsteps=0
.csparam half={vddp/2}
.csparam lowpower={lowpower}
.csparam read_stop={read_stop}
.csparam resolve_stop={resolve_stop}

.control
set num_threads=1
save v(saef) v(sael) v(wl0) v(xslice.dl) v(xslice.dlb) v(xslice.sense_out)

* The read runs at a 10 ps step. At tt its differential at SAE came out 212 mV at 5 and 10 ps,
* but 244 mV (gear) and 301 mV (trap) at 0.1 ns, which does not resolve the 0.26 ns pulse.
tran 10p $&read_stop
if lowpower eq 1
  meas tran sae_time when v(sael)=half rise=1
else
  meas tran sae_time when v(saef)=half rise=1
end
meas tran dl_at_sae find v(xslice.dl) at=$&sae_time
meas tran dlb_at_sae find v(xslice.dlb) at=$&sae_time
meas tran wordline_rise when v(wl0)=half rise=1
meas tran wordline_fall when v(wl0)=half fall=1
let bitline_differential_mv = 1000 * (dl_at_sae - dlb_at_sae)
let wordline_pulse_ns = 1e9 * (wordline_fall - wordline_rise)
let sae_after_wordline_ns = 1e9 * (sae_time - wordline_fall)
echo "bitline_differential_mv = $&bitline_differential_mv"
echo "wordline_pulse_ns = $&wordline_pulse_ns"
echo "sae_after_wordline_ns = $&sae_after_wordline_ns"

* The resolve time moved by 1% between a 5 ps and a 0.2 ns step, so the long run takes 0.2 ns.
tran 0.2n $&resolve_stop
if lowpower eq 1
  meas tran sae_again when v(sael)=half rise=1
else
  meas tran sae_again when v(saef)=half rise=1
end
meas tran output_rise when v(xslice.sense_out)=half rise=1
let resolve_ns = 1e9 * (output_rise - sae_again)
echo "resolve_ns = $&resolve_ns"
.endc
.end
