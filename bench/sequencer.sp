sequencer as transistors: reset, a write, two fast reads and a low-power read at 200 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/rtl/sequencer.spice

.option method=gear reltol=1e-4
.csparam vdd={vdd}

* supply
vvddp vddp 0 {vdd}

* clock: rising edges cross 50% at 2.55 ns + k * 5 ns
vclk clk_s 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclk clk_s clk 300

* requests, each set at a falling edge
* write 0x2d (D 0xa) at 22.55 ns, fast reads of 0x12 and 0x2d at 32.55 and 42.55 ns,
* low-power read of 0x12 at 52.55 ns
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
vce ce_s 0 pwl(0 0 20n 0 20.1n {vdd} 55n {vdd} 55.1n 0)
vwe we_s 0 pwl(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0)
vlp lp_s 0 pwl(0 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
vaddr_hi addr_hi_s 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
vaddr_lo addr_lo_s 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd})
vdata_hi data_hi_s 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
vdata_lo data_lo_s 0 pwl(0 0 30n 0 30.1n {vdd})

rrst rst_s rst_n 300
rce ce_s ce 300
rwe we_s we 300
rlp lp_s lp 300
ra0 addr_hi_s a0 300
ra1 addr_lo_s a1 300
ra2 addr_hi_s a2 300
ra3 addr_hi_s a3 300
ra4 addr_lo_s a4 300
ra5 addr_hi_s a5 300
rd0 data_lo_s d0 300
rd1 data_hi_s d1 300
rd2 data_lo_s d2 300
rd3 data_hi_s d3 300

xseq clk rst_n ce we lp a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ra0 ra1 ra2 ra3 ca0 ca1
+ dw0 dw1 dw2 dw3 lps pre_b wl_en wde sae lat_en ready vddp 0 sequencer

* line loads
cpre_b pre_b 0 130f
csae sae 0 40f
clat_en lat_en 0 20f
cwl_en wl_en 0 15f
cwde wde 0 20f
cra0 ra0 0 15f
cra1 ra1 0 15f
cra2 ra2 0 15f
cra3 ra3 0 15f
cca0 ca0 0 15f
cca1 ca1 0 15f
cdw0 dw0 0 10f
cdw1 dw1 0 10f
cdw2 dw2 0 10f
cdw3 dw3 0 10f
clps lps 0 5f
cready ready 0 10f

.control
set num_threads=1
save clk a1 pre_b wl_en wde sae lat_en ready lps ra0 ra1 ra3 ca0 ca1 dw0 dw1 dw2 dw3 i(vvddp)
tran 10p 77n

let half = vdd / 2
let errors = 0

* A measure that fails keeps the preset value, which is chosen to count as an error

* reset: every control output low
foreach name rst_max_pre_b rst_max_wl_en rst_max_wde rst_max_sae rst_max_lat_en rst_max_ready w_max_sae w_max_lat_en r_max_wde r_max_ready dw0_late dw2_late
  let $name = 10
end
foreach name w_wde_mid dw1_late dw3_late l_min_sae l_min_lat_en l_min_wl_en l_lps
  let $name = -1
end
meas tran rst_max_pre_b max v(pre_b) from=1n to=10n
meas tran rst_max_wl_en max v(wl_en) from=1n to=10n
meas tran rst_max_wde max v(wde) from=1n to=10n
meas tran rst_max_sae max v(sae) from=1n to=10n
meas tran rst_max_lat_en max v(lat_en) from=1n to=10n
meas tran rst_max_ready max v(ready) from=1n to=10n
if rst_max_pre_b > half | rst_max_wl_en > half | rst_max_wde > half
  let errors = errors + 1
  echo "error: PRE_B, WL_EN or WDE not low in reset"
end
if rst_max_sae > half | rst_max_lat_en > half | rst_max_ready > half
  let errors = errors + 1
  echo "error: SAE, LAT_EN or READY not low in reset"
end

* write captured at 22.55 ns, ends at 27.55 ns
* the request latches pass the address from the falling edge ahead of the accepting edge
let w_pre_rise = -1
let w_wl_rise = -1
let w_wde_rise = -1
let w_ca_rise = -1
let w_ra_rise = -1
let w_wl_fall = -1
let w_wde_fall = -1
let w_pre_fall = -1
meas tran w_pre_rise when v(pre_b)=$&half rise=1 from=22n to=27n
meas tran w_wl_rise when v(wl_en)=$&half rise=1 from=22n to=27n
meas tran w_wde_rise when v(wde)=$&half rise=1 from=22n to=27n
meas tran w_ca_rise when v(ca0)=$&half rise=1 from=19n to=27n
meas tran w_ra_rise when v(ra3)=$&half rise=1 from=19n to=27n
meas tran w_wl_fall when v(wl_en)=$&half fall=1 from=27n to=32n
meas tran w_wde_fall when v(wde)=$&half fall=1 from=27n to=32n
meas tran w_pre_fall when v(pre_b)=$&half fall=1 from=27n to=32n
meas tran w_max_sae max v(sae) from=22n to=32n
meas tran w_max_lat_en max v(lat_en) from=22n to=32n
meas tran w_wde_mid find v(wde) at=27n
if w_pre_rise < 0 | w_wl_rise < 0 | w_wde_rise < 0 | w_ca_rise < 0 | w_ra_rise < 0
  let errors = errors + 1
  echo "error: write start edge missing"
end
if w_wl_fall < 0 | w_wde_fall < 0 | w_pre_fall < 0
  let errors = errors + 1
  echo "error: write end edge missing"
end
if w_wl_rise < w_pre_rise | w_wde_rise < w_pre_rise
  let errors = errors + 1
  echo "error: write drives before PRE_B rises"
end
if w_wde_rise - w_ca_rise < 0.3n | w_wl_rise - w_ra_rise < 0.3n
  let errors = errors + 1
  echo "error: write starts within 0.3 ns of the address"
end
if w_pre_fall < w_wl_fall | w_pre_fall < w_wde_fall | w_wde_mid < half
  let errors = errors + 1
  echo "error: write ends out of order"
end
if w_max_sae > half | w_max_lat_en > half
  let errors = errors + 1
  echo "error: SAE or LAT_EN in a write"
end

* fast read captured at 32.55 ns, falling edge at 35.05 ns, ends at 37.55 ns
let r_pre_rise = -1
let r_wl_rise = -1
let r_ra_fall = -1
let r_ca_rise = -1
let r_sae_rise = -1
let r_lat_rise = -1
let r_lat_fall = -1
let r_wl_fall = -1
let r_sae_fall = -1
let r_pre_fall = -1
let r_ready_rise = -1
meas tran r_pre_rise when v(pre_b)=$&half rise=1 from=32n to=35n
meas tran r_wl_rise when v(wl_en)=$&half rise=1 from=32n to=35n
meas tran r_ra_fall when v(ra1)=$&half fall=1 from=29n to=35n
meas tran r_ca_rise when v(ca1)=$&half rise=1 from=29n to=35n
meas tran r_a_rise when v(a1)=$&half rise=1 from=29n to=35n
meas tran r_sae_rise when v(sae)=$&half rise=1 from=32n to=37.5n
meas tran r_lat_rise when v(lat_en)=$&half rise=1 from=32n to=37.5n
meas tran r_lat_fall when v(lat_en)=$&half fall=1 from=37n to=42n
meas tran r_wl_fall when v(wl_en)=$&half fall=1 from=37n to=42n
meas tran r_sae_fall when v(sae)=$&half fall=1 from=37n to=42n
meas tran r_pre_fall when v(pre_b)=$&half fall=1 from=37n to=42n
meas tran r_ready_rise when v(ready)=$&half rise=1 from=37n to=42n
let r_pre_rise_time = -1
let r_pre_fall_time = -1
let pre_b_low = 0.1 * vdd
let pre_b_high = 0.9 * vdd
meas tran r_pre_rise_time trig v(pre_b) val=$&pre_b_low rise=1 td=32n targ v(pre_b) val=$&pre_b_high rise=1 td=32n
meas tran r_pre_fall_time trig v(pre_b) val=$&pre_b_high fall=1 td=37n targ v(pre_b) val=$&pre_b_low fall=1 td=37n
meas tran r_max_wde max v(wde) from=32n to=42n
meas tran r_max_ready max v(ready) from=33.5n to=37.5n
if r_pre_rise < 0 | r_wl_rise < 0 | r_sae_rise < 0 | r_lat_rise < 0 | r_ra_fall < 0 | r_ca_rise < 0
  let errors = errors + 1
  echo "error: fast read start edge missing"
end
if r_lat_fall < 0 | r_wl_fall < 0 | r_sae_fall < 0 | r_pre_fall < 0 | r_ready_rise < 0
  let errors = errors + 1
  echo "error: fast read end edge missing"
end
if r_wl_rise < r_pre_rise | r_wl_rise - r_ra_fall < 0.3n | r_wl_rise - r_ca_rise < 0.3n
  let errors = errors + 1
  echo "error: wordline enabled before PRE_B or the decodes"
end
if r_sae_rise < 35.05n | r_lat_rise < 35.05n
  let errors = errors + 1
  echo "error: SAE or LAT_EN before the falling edge"
end
if r_wl_fall < r_lat_fall | r_sae_fall < r_lat_fall | r_pre_fall < r_wl_fall | r_pre_fall < r_sae_fall
  let errors = errors + 1
  echo "error: fast read ends out of order"
end
if r_max_wde > half | r_max_ready > half
  let errors = errors + 1
  echo "error: WDE or READY high in a read"
end

* the address lines change only after WL_EN and WDE have fallen
let w_ra_next = -1
let w_ca_next = -1
let r_ra_next = -1
let r_ca_next = -1
meas tran w_ra_next when v(ra3)=$&half fall=1 from=27n to=35n
meas tran w_ca_next when v(ca0)=$&half fall=1 from=27n to=35n
meas tran r_ra_next when v(ra1)=$&half rise=1 from=37n to=45n
meas tran r_ca_next when v(ca1)=$&half fall=1 from=37n to=45n
if w_ra_next < w_wl_fall | w_ca_next < w_wde_fall | r_ra_next < r_wl_fall | r_ca_next < r_wl_fall
  let errors = errors + 1
  echo "error: address changes while WL_EN or WDE is high"
end

* write data holds through reads although D changed at 30 ns
meas tran dw0_late find v(dw0) at=50n
meas tran dw1_late find v(dw1) at=50n
meas tran dw2_late find v(dw2) at=50n
meas tran dw3_late find v(dw3) at=50n
if dw0_late > half | dw1_late < half | dw2_late > half | dw3_late < half
  let errors = errors + 1
  echo "error: DW is not the written 0xa"
end

* low-power read captured at 52.55 ns, sense amplifier on through 67.55 ns
let l_sae_rise = -1
let l_lat_fall = -1
let l_wl_fall = -1
let l_sae_fall = -1
let l_pre_fall = -1
let l_ready_rise = -1
meas tran l_sae_rise when v(sae)=$&half rise=1 from=52n to=57.5n
meas tran l_lat_fall when v(lat_en)=$&half fall=1 from=57n to=72n
meas tran l_wl_fall when v(wl_en)=$&half fall=1 from=57n to=72n
meas tran l_sae_fall when v(sae)=$&half fall=1 from=57n to=72n
meas tran l_pre_fall when v(pre_b)=$&half fall=1 from=57n to=72n
meas tran l_ready_rise when v(ready)=$&half rise=1 from=53n to=72n
meas tran l_min_sae min v(sae) from=56n to=67.5n
meas tran l_min_lat_en min v(lat_en) from=56n to=67.5n
meas tran l_min_wl_en min v(wl_en) from=54.5n to=67.5n
meas tran l_lps find v(lps) at=55n
if l_sae_rise < 55.05n | l_lat_fall < 67.55n | l_ready_rise < 67.55n
  let errors = errors + 1
  echo "error: low-power read shorter than 4 cycles"
end
if l_wl_fall < l_lat_fall | l_sae_fall < l_lat_fall | l_pre_fall < l_wl_fall | l_pre_fall < l_sae_fall
  let errors = errors + 1
  echo "error: low-power read ends out of order"
end
if l_min_sae < half | l_min_lat_en < half | l_min_wl_en < half | l_lps < half
  let errors = errors + 1
  echo "error: low-power read drops SAE, LAT_EN, WL_EN or LPS"
end

* energy of the second fast read, from the falling edge that opens the request latches to the
* one after the access, 40 to 50 ns
meas tran read_charge integ i(vvddp) from=40n to=50n
let sequencer_read_energy_pj = -read_charge * vdd * 1e12
* outputs that rise in that read: PRE_B WL_EN SAE LAT_EN READY RA0 RA1 RA3 CA0
let sequencer_line_energy_pj = (130 + 15 + 40 + 20 + 10 + 3 * 15 + 15) * 1e-15 * vdd * vdd * 1e12

echo "errors = $&errors"
if w_wde_rise > 0 & w_ca_rise > 0
  let wde_after_ca_ns = (w_wde_rise - w_ca_rise) * 1e9
  echo "wde_after_ca_ns = $&wde_after_ca_ns"
end
if r_wl_rise > 0 & r_ra_fall > 0
  let clk_to_wl_en_ns = (r_wl_rise - 32.55n) * 1e9
  let wl_en_after_ra_ns = (r_wl_rise - r_ra_fall) * 1e9
  echo "clk_to_wl_en_ns = $&clk_to_wl_en_ns"
  echo "wl_en_after_ra_ns = $&wl_en_after_ra_ns"
end
if r_a_rise > 0 & r_ca_rise > 0
  let address_to_ca_ns = (r_ca_rise - r_a_rise) * 1e9
  echo "address_to_ca_ns = $&address_to_ca_ns"
end
if r_sae_rise > 0
  let clk_to_sae_ns = (r_sae_rise - 35.05n) * 1e9
  echo "clk_to_sae_ns = $&clk_to_sae_ns"
end
if r_lat_fall > 0 & r_wl_fall > 0 & r_pre_fall > 0
  let lat_en_to_wl_en_fall_ns = (r_wl_fall - r_lat_fall) * 1e9
  let wl_en_to_pre_b_fall_ns = (r_pre_fall - r_wl_fall) * 1e9
  let clk_to_lat_en_fall_ns = (r_lat_fall - 37.55n) * 1e9
  echo "clk_to_lat_en_fall_ns = $&clk_to_lat_en_fall_ns"
  echo "lat_en_to_wl_en_fall_ns = $&lat_en_to_wl_en_fall_ns"
  echo "wl_en_to_pre_b_fall_ns = $&wl_en_to_pre_b_fall_ns"
end
if r_pre_rise_time > 0 & r_pre_fall_time > 0
  let pre_b_rise_ns = r_pre_rise_time * 1e9
  let pre_b_fall_ns = r_pre_fall_time * 1e9
  echo "pre_b_rise_ns = $&pre_b_rise_ns"
  echo "pre_b_fall_ns = $&pre_b_fall_ns"
end
echo "sequencer_read_energy_pj = $&sequencer_read_energy_pj"
echo "sequencer_line_energy_pj = $&sequencer_line_energy_pj"
rusage trantime tranpoints traniter
.endc

.end
