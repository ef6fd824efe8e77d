sense amplifier resolve time for 50 mV in fast mode, tails biased from diodes

.param vddp={vdd-0.03}
.param vpre={vdd-0.28}
.param split=50m

Vvdd vdd 0 {vdd}
Vvddp vddp_source 0 {vddp}
Rvddp vddp_source vddp 2

* tail and sink lines: 0.5 uA into a twentieth of the fast tail, 0.25 uA into a
* quarter of the low-power one, as in sa_bias
Ifast vddp vbnf 0.5u
Xdiode_fast vbnf vbnf 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
Cfast vbnf 0 500f
Ilow vddp vbnl 0.25u
Xdiode_low vbnl vbnl 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1
Clow vbnl 0 500f

* cascode line: wide-swing diode stack, as in sa_bias
Icascode vddp vbc 0.25u
Xdiode_cascode vbc vbc nc 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
Xdiode_stack nc vbc 0 0 sg13_lv_nmos w=0.15u l=6.5u ng=1
Ccascode vbc 0 300f

* data lines at VPRE split by 50 mV, through 300 Ohm onto the line load
Vinp inp_source 0 {vpre+split/2}
Vinn inn_source 0 {vpre-split/2}
Rinp inp_source inp 300
Rinn inn_source inn 300
Cinp inp 0 20f
Cinn inn 0 20f

* sense enable at 1 ns through 300 Ohm onto 30 fF; low-power enable held off
Vsaef saef_source 0 pwl(0 0 1n 0 1.05n {vddp})
Rsaef saef_source saef 300
Csaef saef 0 30f
Vsael sael_source 0 0
Rsael sael_source sael 300

Xsense inp inn out saef sael vbnf vbnl vbc vddp 0 sense_amp
Cout out 0 5f

.option method=gear reltol=1e-4
.csparam half={vddp/2}

.control
set num_threads=1
save v(saef) v(out)
tran 5p 6n
meas tran enable when v(saef)=half rise=1
meas tran resolved when v(out)=half rise=1
let resolve = (resolved - enable) * 1e9
echo "resolve_ns = $&resolve"
.endc
.end
