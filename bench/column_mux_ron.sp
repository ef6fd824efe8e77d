column mux on-resistance of each selected path at the precharge level

.param vddp={vdd-0.03}
.param vpre={vdd-0.3}
.param step=20m
.csparam high={vddp}

* supply, and every select line off through a source resistance
Vvdd vdd 0 {vdd}
Vvddp vddp_source 0 {vddp}
Rvddp vddp_source vddp 2
Vsel0 sel0_source 0 0
Vsel1 sel1_source 0 0
Vsel2 sel2_source 0 0
Vsel3 sel3_source 0 0
Vselb0 selb0_source 0 {vddp}
Vselb1 selb1_source 0 {vddp}
Vselb2 selb2_source 0 {vddp}
Vselb3 selb3_source 0 {vddp}
Rsel0 sel0_source sel0 300
Rsel1 sel1_source sel1 300
Rsel2 sel2_source sel2 300
Rsel3 sel3_source sel3 300
Rselb0 selb0_source selb0 300
Rselb1 selb1_source selb1 300
Rselb2 selb2_source selb2 300
Rselb3 selb3_source selb3 300

* bitlines at VPRE, data lines one step below, each through 300 Ohm
Vbl bl_source 0 {vpre}
Vdl dl_source 0 {vpre-step}
Vdlb dlb_source 0 {vpre-step}
Rbl0 bl_source bl0 300
Rbl1 bl_source bl1 300
Rbl2 bl_source bl2 300
Rbl3 bl_source bl3 300
Rblb0 bl_source blb0 300
Rblb1 bl_source blb1 300
Rblb2 bl_source blb2 300
Rblb3 bl_source blb3 300
Rdl dl_source dl 300
Rdlb dlb_source dlb 300

Xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dl dlb sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vddp 0 column_mux

.control
set num_threads=1
foreach column 0 1 2 3
  alter vsel$column dc = $&high
  alter vselb$column dc = 0
  op
  let r_bl = (v(bl$column) - v(dl)) / abs(i(vdl)) / 1000
  let r_blb = (v(blb$column) - v(dlb)) / abs(i(vdlb)) / 1000
  echo "r_on_kohm = $&r_bl"
  echo "r_on_kohm = $&r_blb"
  alter vsel$column dc = 0
  alter vselb$column dc = $&high
end
.endc
.end
