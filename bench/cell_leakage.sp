* bitcell leakage from VDD, both stored states, bitlines at the precharge level
.param vpre=0.75

vddq1 vddq1 0 {vdd}
vddq0 vddq0 0 {vdd}
vpre pre 0 {vpre}
rpre pre blpre 500
vwl wlsrc 0 0
rwl wlsrc wl 500

xq1 blpre blpre wl vddq1 0 bitcell
xq0 blpre blpre wl vddq0 0 bitcell
.ic v(xq1.q)={vdd} v(xq1.qb)=0 v(xq0.q)=0 v(xq0.qb)={vdd}

.option method=gear reltol=1e-4
.save i(vddq1) i(vddq0) v(xq1.q) v(xq1.qb) v(xq0.q) v(xq0.qb)
.csparam vdd_param={vdd}

.control
set num_threads=1
tran 100p 200n uic

* average over the last 100 ns, after the .ic transient has settled
meas tran iq1 avg i(vddq1) from=100n to=200n
meas tran iq0 avg i(vddq0) from=100n to=200n
meas tran q1_kept find v(xq1.q) at=200n
meas tran q0_kept find v(xq0.qb) at=200n
if (q1_kept < 0.9*vdd_param) or (q0_kept < 0.9*vdd_param)
  echo "error: a cell lost its state while leaking"
else
  let q1 = -iq1*1e9
  let q0 = -iq0*1e9
  let worst = q1
  if q0 > q1
    let worst = q0
  end
  let array = 256*worst*1e-3
  echo "cell_leakage_q1_na = $&q1"
  echo "cell_leakage_q0_na = $&q0"
  echo "array_leakage_ua = $&array"
end
.endc
.end
