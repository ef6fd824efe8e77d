VPRE regulator loop gain at each load

.param vddp={vdd-0.03}
.param load=2n
.param lines=0

Vvdd vdd 0 {vdd}
Vvddp vddp_source 0 {vddp}
Rvddp vddp_source vddp 2

Xbias vbnf vbnl vbc vbo vddp 0 sa_bias
Xvpre vbo vpre vddp 0 vpre_gen

* load: DC sink, and the 40 lines (16 BL, 16 BLB at 20 fF, 4 DL, 4 DLB at 45 fF)
Iload vpre 0 {load}
Clines vpre line_switch 1.04p
Rlines line_switch 0 {1/(lines+1e-12)}

* The pass gate is held at its DC value by a large capacitor for the open-loop impedance,
* so the loop gain follows from Blackman's formula, T = Z_open / Z_closed - 1.
Cbreak xvpre.pg gate_hold 1
Rbreak gate_hold 0 {1/(open+1e-12)}
.param open=0
Iprobe 0 vpre dc 0 ac 1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vpre)
foreach amps 2n 35u
  foreach withlines 0 1
    alterparam load = $amps
    alterparam lines = $withlines
    alterparam open = 0
    reset
    ac dec 20 1k 1g
    set closed_plot = $curplot
    alterparam open = 1
    reset
    ac dec 20 1k 1g
    let zopen = v(vpre)
    let loop = zopen/{$closed_plot}.v(vpre) - 1
    let gain_db = db(loop)
    let phase_deg = 180*cph(loop)/pi
    meas ac unity when gain_db=0 fall=1
    meas ac phase_at find phase_deg at=unity
    let margin = 180 + phase_at
    echo "phase_margin_deg = $&margin"
  end
end
.endc
.end
