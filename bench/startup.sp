bias and precharge level start-up from a VDDP ramp, in either mode

.param ramp_ns=10
.param lowpower=0
.param vddp={vdd-0.03}
.param tstop={ramp_ns*1.2e-9 + 3e-6}

* supply ramp through the header's on resistance
Vvddp vddp_source 0 pwl(0 0 {ramp_ns*1e-9} {vddp})
Rvddp vddp_source vddp 20
Cvddp vddp 0 20p

* the mode's enable follows VDDP, the other one is held low
Esaef saef_source 0 vddp 0 {1-lowpower}
Rsaef saef_source saef 300
Esael sael_source 0 vddp 0 {lowpower}
Rsael sael_source sael 300

Xbias vbnf vbnl vbc vbo vddp 0 sa_bias
Xvpre vbo vpre vddp 0 vpre_gen
Cline vpre 0 1.04p

* four sense amplifiers and the replica on the bias lines, inputs at VPRE
Rinp0 vpre inp0 300
Rinn0 vpre inn0 300
Xsense0 inp0 inn0 out0 saef sael vbnf vbnl vbc vddp 0 sense_amp
Xsense1 vpre vpre out1 saef sael vbnf vbnl vbc vddp 0 sense_amp
Xsense2 vpre vpre out2 saef sael vbnf vbnl vbc vddp 0 sense_amp
Xsense3 vpre vpre out3 saef sael vbnf vbnl vbc vddp 0 sense_amp
Xreplica vpre vpre resolved saef sael vbnf vbnl vbc vddp 0 sense_replica

* tail current probes: lone devices of the tails' size on the bias lines, their drains on copies
* of the first amplifier's tail drains; the drawn cell's own devices are renumbered by extraction
Eprobe_df probe_df 0 xsense0.df 0 1
Eprobe_dl probe_dl 0 xsense0.dl 0 1
Xprobe_fast probe_df vbnf 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
Xprobe_low probe_dl vbnl 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

.option method=gear reltol=1e-3 klu
.csparam ramp={ramp_ns*1e-9}
.csparam tstop={tstop}
* step bound: 1 ns on the fast ramp, 5 ns on the slow one, where nothing moves faster
.csparam tmax={max(1e-9, ramp_ns*0.5e-12)}
.csparam v90={0.9*vddp}
.csparam lowpower={lowpower}

.control
set num_threads=1
save v(vddp) v(vpre) @n.xprobe_fast.nsg13_lv_nmos[ids] @n.xprobe_low.nsg13_lv_nmos[ids]
+ @n.xvpre.xm6.nsg13_lv_pmos[vds]
tran $&tmax $&tstop
let tail = 1e6*((1-lowpower)*@n.xprobe_fast.nsg13_lv_nmos[ids] + lowpower*@n.xprobe_low.nsg13_lv_nmos[ids])
let last = length(time) - 1
let tail_final = tail[last]
let vpre_final = v(vpre)[last]
let headroom = 1000*(v(vddp)[last] - vpre_final)
meas tran t90 when v(vddp)=v90 rise=1
let off = (abs(tail - tail_final) gt 0.05*tail_final) or (abs(v(vpre) - vpre_final) gt 0.01)
* last time point out of tolerance
let t_out = time * off
let t_last = vecmax(t_out)
let settle = (t_last - t90)*1e9
if settle lt 0
  let settle = 0
end
echo "settle_ns = $&settle"
let feed = 1000*abs(@n.xvpre.xm6.nsg13_lv_pmos[vds][last])
echo "replica_feed_vds_mv = $&feed"
echo "tail_final_ua = $&tail_final"
echo "vpre_final_v = $&vpre_final"
echo "vpre_headroom_mv = $&headroom"
.endc
.end
