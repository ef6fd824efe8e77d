* column slice with 16 cells on each of its four columns: write 1 and 0 into r5c1, read each back
.include $ROOT/spice/column_slice.sp

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd-0.03}

* sense bias, fast mode, and precharge level
vlp lp_src 0 0
rlp lp_src lp 300
xbias lp vbn vbc vbo vddp 0 sa_bias
xvpre vbo vpre vddp 0 vpre_gen

* The operating point does not converge at ss without a hint on the regulator output.
.nodeset v(vpre)=0.75

* controls through 300 ohm, 100 ps edges, 200 MHz clock from 10 ns
* write 1 at 10 ns, read at 20 ns, write 0 at 30 ns, read at 40 ns
vpreb preb_src 0 pulse(0 {vdd-0.03} 10n 100p 100p 4.9n 10n)
rpreb preb_src pre_b 300
vwl wl_src 0 pulse(0 {vdd-0.03} 10.3n 100p 100p 2.1n 10n)
rwl wl_src wl5 300
vwde wde_src 0 pwl(0 0 10.2n 0 10.3n {vdd-0.03} 12.6n {vdd-0.03} 12.7n 0
+ 30.2n 0 30.3n {vdd-0.03} 32.6n {vdd-0.03} 32.7n 0)
rwde wde_src wde 300
vd d_src 0 pwl(0 {vdd-0.03} 20n {vdd-0.03} 20.1n 0)
rd d_src d 300
vsae sae_src 0 pulse(0 {vdd-0.03} 22.5n 100p 100p 2.5n 20n)
rsae sae_src sae 300
vlat lat_src 0 pulse(0 {vdd-0.03} 22.5n 100p 100p 2.3n 20n)
rlat lat_src lat_en 300
vsel sel_src 0 {vdd-0.03}
rsel1 sel_src sel1 300
rselb0 sel_src selb0 300
rselb2 sel_src selb2 300
rselb3 sel_src selb3 300
rsel0 sel0 0 300
rsel2 sel2 0 300
rsel3 sel3 0 300
rselb1 selb1 0 300
rwloff wloff 0 300
Cwire_pre_b pre_b 0 30f
Cwire_sae sae 0 30f
Cwire_wl5 wl5 0 8f
Cq q 0 10f

* slice under test
xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ pre_b vpre d wde sae lat_en vbn vbc q vddp 0 column_slice

* bitline wire
Cwire_bl0 bl0 0 9f
Cwire_bl1 bl1 0 9f
Cwire_bl2 bl2 0 9f
Cwire_bl3 bl3 0 9f
Cwire_blb0 blb0 0 9f
Cwire_blb1 blb1 0 9f
Cwire_blb2 blb2 0 9f
Cwire_blb3 blb3 0 9f

* cells, r5 on the driven wordline, every other row held off
Xr0c0 bl0 blb0 wloff vdd 0 bitcell
Xr0c1 bl1 blb1 wloff vdd 0 bitcell
Xr0c2 bl2 blb2 wloff vdd 0 bitcell
Xr0c3 bl3 blb3 wloff vdd 0 bitcell
Xr1c0 bl0 blb0 wloff vdd 0 bitcell
Xr1c1 bl1 blb1 wloff vdd 0 bitcell
Xr1c2 bl2 blb2 wloff vdd 0 bitcell
Xr1c3 bl3 blb3 wloff vdd 0 bitcell
Xr2c0 bl0 blb0 wloff vdd 0 bitcell
Xr2c1 bl1 blb1 wloff vdd 0 bitcell
Xr2c2 bl2 blb2 wloff vdd 0 bitcell
Xr2c3 bl3 blb3 wloff vdd 0 bitcell
Xr3c0 bl0 blb0 wloff vdd 0 bitcell
Xr3c1 bl1 blb1 wloff vdd 0 bitcell
Xr3c2 bl2 blb2 wloff vdd 0 bitcell
Xr3c3 bl3 blb3 wloff vdd 0 bitcell
Xr4c0 bl0 blb0 wloff vdd 0 bitcell
Xr4c1 bl1 blb1 wloff vdd 0 bitcell
Xr4c2 bl2 blb2 wloff vdd 0 bitcell
Xr4c3 bl3 blb3 wloff vdd 0 bitcell
Xr5c0 bl0 blb0 wl5 vdd 0 bitcell
Xr5c1 bl1 blb1 wl5 vdd 0 bitcell
Xr5c2 bl2 blb2 wl5 vdd 0 bitcell
Xr5c3 bl3 blb3 wl5 vdd 0 bitcell
Xr6c0 bl0 blb0 wloff vdd 0 bitcell
Xr6c1 bl1 blb1 wloff vdd 0 bitcell
Xr6c2 bl2 blb2 wloff vdd 0 bitcell
Xr6c3 bl3 blb3 wloff vdd 0 bitcell
Xr7c0 bl0 blb0 wloff vdd 0 bitcell
Xr7c1 bl1 blb1 wloff vdd 0 bitcell
Xr7c2 bl2 blb2 wloff vdd 0 bitcell
Xr7c3 bl3 blb3 wloff vdd 0 bitcell
Xr8c0 bl0 blb0 wloff vdd 0 bitcell
Xr8c1 bl1 blb1 wloff vdd 0 bitcell
Xr8c2 bl2 blb2 wloff vdd 0 bitcell
Xr8c3 bl3 blb3 wloff vdd 0 bitcell
Xr9c0 bl0 blb0 wloff vdd 0 bitcell
Xr9c1 bl1 blb1 wloff vdd 0 bitcell
Xr9c2 bl2 blb2 wloff vdd 0 bitcell
Xr9c3 bl3 blb3 wloff vdd 0 bitcell
Xr10c0 bl0 blb0 wloff vdd 0 bitcell
Xr10c1 bl1 blb1 wloff vdd 0 bitcell
Xr10c2 bl2 blb2 wloff vdd 0 bitcell
Xr10c3 bl3 blb3 wloff vdd 0 bitcell
Xr11c0 bl0 blb0 wloff vdd 0 bitcell
Xr11c1 bl1 blb1 wloff vdd 0 bitcell
Xr11c2 bl2 blb2 wloff vdd 0 bitcell
Xr11c3 bl3 blb3 wloff vdd 0 bitcell
Xr12c0 bl0 blb0 wloff vdd 0 bitcell
Xr12c1 bl1 blb1 wloff vdd 0 bitcell
Xr12c2 bl2 blb2 wloff vdd 0 bitcell
Xr12c3 bl3 blb3 wloff vdd 0 bitcell
Xr13c0 bl0 blb0 wloff vdd 0 bitcell
Xr13c1 bl1 blb1 wloff vdd 0 bitcell
Xr13c2 bl2 blb2 wloff vdd 0 bitcell
Xr13c3 bl3 blb3 wloff vdd 0 bitcell
Xr14c0 bl0 blb0 wloff vdd 0 bitcell
Xr14c1 bl1 blb1 wloff vdd 0 bitcell
Xr14c2 bl2 blb2 wloff vdd 0 bitcell
Xr14c3 bl3 blb3 wloff vdd 0 bitcell
Xr15c0 bl0 blb0 wloff vdd 0 bitcell
Xr15c1 bl1 blb1 wloff vdd 0 bitcell
Xr15c2 bl2 blb2 wloff vdd 0 bitcell
Xr15c3 bl3 blb3 wloff vdd 0 bitcell

* every cell starts at 0
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd} v(xr0c1.q)=0 v(xr0c1.qb)={vdd} v(xr0c2.q)=0 v(xr0c2.qb)={vdd} v(xr0c3.q)=0 v(xr0c3.qb)={vdd}
.ic v(xr1c0.q)=0 v(xr1c0.qb)={vdd} v(xr1c1.q)=0 v(xr1c1.qb)={vdd} v(xr1c2.q)=0 v(xr1c2.qb)={vdd} v(xr1c3.q)=0 v(xr1c3.qb)={vdd}
.ic v(xr2c0.q)=0 v(xr2c0.qb)={vdd} v(xr2c1.q)=0 v(xr2c1.qb)={vdd} v(xr2c2.q)=0 v(xr2c2.qb)={vdd} v(xr2c3.q)=0 v(xr2c3.qb)={vdd}
.ic v(xr3c0.q)=0 v(xr3c0.qb)={vdd} v(xr3c1.q)=0 v(xr3c1.qb)={vdd} v(xr3c2.q)=0 v(xr3c2.qb)={vdd} v(xr3c3.q)=0 v(xr3c3.qb)={vdd}
.ic v(xr4c0.q)=0 v(xr4c0.qb)={vdd} v(xr4c1.q)=0 v(xr4c1.qb)={vdd} v(xr4c2.q)=0 v(xr4c2.qb)={vdd} v(xr4c3.q)=0 v(xr4c3.qb)={vdd}
.ic v(xr5c0.q)=0 v(xr5c0.qb)={vdd} v(xr5c1.q)=0 v(xr5c1.qb)={vdd} v(xr5c2.q)=0 v(xr5c2.qb)={vdd} v(xr5c3.q)=0 v(xr5c3.qb)={vdd}
.ic v(xr6c0.q)=0 v(xr6c0.qb)={vdd} v(xr6c1.q)=0 v(xr6c1.qb)={vdd} v(xr6c2.q)=0 v(xr6c2.qb)={vdd} v(xr6c3.q)=0 v(xr6c3.qb)={vdd}
.ic v(xr7c0.q)=0 v(xr7c0.qb)={vdd} v(xr7c1.q)=0 v(xr7c1.qb)={vdd} v(xr7c2.q)=0 v(xr7c2.qb)={vdd} v(xr7c3.q)=0 v(xr7c3.qb)={vdd}
.ic v(xr8c0.q)=0 v(xr8c0.qb)={vdd} v(xr8c1.q)=0 v(xr8c1.qb)={vdd} v(xr8c2.q)=0 v(xr8c2.qb)={vdd} v(xr8c3.q)=0 v(xr8c3.qb)={vdd}
.ic v(xr9c0.q)=0 v(xr9c0.qb)={vdd} v(xr9c1.q)=0 v(xr9c1.qb)={vdd} v(xr9c2.q)=0 v(xr9c2.qb)={vdd} v(xr9c3.q)=0 v(xr9c3.qb)={vdd}
.ic v(xr10c0.q)=0 v(xr10c0.qb)={vdd} v(xr10c1.q)=0 v(xr10c1.qb)={vdd} v(xr10c2.q)=0 v(xr10c2.qb)={vdd} v(xr10c3.q)=0 v(xr10c3.qb)={vdd}
.ic v(xr11c0.q)=0 v(xr11c0.qb)={vdd} v(xr11c1.q)=0 v(xr11c1.qb)={vdd} v(xr11c2.q)=0 v(xr11c2.qb)={vdd} v(xr11c3.q)=0 v(xr11c3.qb)={vdd}
.ic v(xr12c0.q)=0 v(xr12c0.qb)={vdd} v(xr12c1.q)=0 v(xr12c1.qb)={vdd} v(xr12c2.q)=0 v(xr12c2.qb)={vdd} v(xr12c3.q)=0 v(xr12c3.qb)={vdd}
.ic v(xr13c0.q)=0 v(xr13c0.qb)={vdd} v(xr13c1.q)=0 v(xr13c1.qb)={vdd} v(xr13c2.q)=0 v(xr13c2.qb)={vdd} v(xr13c3.q)=0 v(xr13c3.qb)={vdd}
.ic v(xr14c0.q)=0 v(xr14c0.qb)={vdd} v(xr14c1.q)=0 v(xr14c1.qb)={vdd} v(xr14c2.q)=0 v(xr14c2.qb)={vdd} v(xr14c3.q)=0 v(xr14c3.qb)={vdd}
.ic v(xr15c0.q)=0 v(xr15c0.qb)={vdd} v(xr15c1.q)=0 v(xr15c1.qb)={vdd} v(xr15c2.q)=0 v(xr15c2.qb)={vdd} v(xr15c3.q)=0 v(xr15c3.qb)={vdd}

.csparam vdd_param={vdd}
.option method=gear reltol=1e-3
.save v(q) v(sae) v(wl5) v(xslice.dl) v(xslice.dlb) v(xr5c1.q) v(xr5c0.q) v(xr5c2.q) v(xr5c3.q)
+ v(xr4c1.q) v(xr6c1.q) v(bl1) v(blb1) v(vpre)

.control
set num_threads=1
tran 20p 51n

let half = vdd_param/2
let halfp = (vdd_param-0.03)/2

* writes: wordline rise to cell flip, and flip to wordline fall
meas tran wl_rise1 when v(wl5)=halfp rise=1
meas tran wl_fall1 when v(wl5)=halfp fall=1
meas tran flip1 when v(xr5c1.q)=half rise=1
meas tran wl_rise3 when v(wl5)=halfp rise=3
meas tran wl_fall3 when v(wl5)=halfp fall=3
meas tran flip3 when v(xr5c1.q)=half fall=1
let write_time_ns = max(flip1-wl_rise1, flip3-wl_rise3)*1e9
let write_margin_ns = min(wl_fall1-flip1, wl_fall3-flip3)*1e9

* reads: data line split when SAE rises, latched output after the read
meas tran sae_rise1 when v(sae)=halfp rise=1
meas tran sae_rise2 when v(sae)=halfp rise=2
let split = v(xslice.dl)-v(xslice.dlb)
meas tran split1 find split when v(sae)=halfp rise=1
meas tran split2 find split when v(sae)=halfp rise=2
meas tran q_read1 find v(q) at=29n
meas tran q_read2 find v(q) at=49n
meas tran q_fall2 when v(q)=halfp fall=1 from=40n
let bitline_differential_mv = min(split1, -split2)*1e3
let sense_to_q_ns = (q_fall2-sae_rise2)*1e9

* precharge: worst distance from VPRE at the end of each precharge cycle after a full swing
* Every meas in a loop is preset to a failing value, because a failed meas keeps the last one.
let precharge_error_mv = 0
foreach node bl1 blb1 xslice.dl xslice.dlb
  let distance = abs(v($node)-v(vpre))
  let settled1 = 1
  let settled2 = 1
  meas tran settled1 find distance at=30n
  meas tran settled2 find distance at=50n
  let precharge_error_mv = max(precharge_error_mv, max(settled1, settled2)*1e3)
end

meas tran vpre_v avg v(vpre) from=5n to=10n

* read-back and disturb errors
let errors = 0
if q_read1 < halfp
  let errors = errors + 1
end
if q_read2 > halfp
  let errors = errors + 1
end
foreach node xr5c0.q xr5c2.q xr5c3.q xr4c1.q xr6c1.q
  let held = vdd_param
  meas tran held find v($node) at=49n
  if held > half
    let errors = errors + 1
  end
end

echo "errors = $&errors"
echo "bitline_differential_mv = $&bitline_differential_mv"
echo "write_time_ns = $&write_time_ns"
echo "write_margin_ns = $&write_margin_ns"
echo "sense_to_q_ns = $&sense_to_q_ns"
echo "precharge_error_mv = $&precharge_error_mv"
.endc
.end
