# Column mux: four transmission gates on each of BL and BLB
source layout/rows.tcl

# name  kind  W    L     fingers  D     G       S
foreach column {0 1 2 3} {
    set n [expr {4 * $column}]
    device M[expr {$n + 1}] nmos 1.0 0.13 1 BL$column  SEL$column  DL
    device M[expr {$n + 2}] pmos 2.4 0.13 2 DL         SELB$column BL$column
    device M[expr {$n + 3}] nmos 1.0 0.13 1 BLB$column SEL$column  DLB
    device M[expr {$n + 4}] pmos 2.4 0.13 2 DLB        SELB$column BLB$column
}

start_cell column_mux

# The DL gates stand left of the DLB gates, so the two data lines neither run
# side by side nor cross the whole cell. The PMOS row faces the NMOS row, and
# each NMOS sits below its PMOS.
row nmos {tap {M1} {M5} {M9} {M13} {M3} {M7} {M11} {M15} tap} pitch 2.1
row pmos {tap {M2 M2} {M6 M6} {M10 M10} {M14 M14} {M4 M4} {M8 M8} {M12 M12} {M16 M16} tap} flipped pitch 2.1

finish {BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 DL DLB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDDP VSS}
write_gds
quit -noprompt
