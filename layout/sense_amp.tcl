# Sense amplifier: NMOS pair with PMOS mirror load, cascode and one tail per mode
source layout/rows.tcl

# name  kind  W    L     fingers  D     G     S
device M1  nmos 4    0.5   2  X     INP   CS
device M2  nmos 4    0.5   2  Y     INN   CS
device M3  pmos 4    0.25  2  Y     Y     VDDP
device M4  pmos 4    0.25  2  X     Y     VDDP
device M5  nmos 10   0.5   2  CS    VBC   T
device M6  nmos 10   0.5   2  DF    VBNF  VSS
device M7  nmos 2    0.13  1  T     SAEF  DF
device M17 nmos 10   0.5   2  DL    VBNL  VSS
device M18 nmos 0.5  0.13  1  T     SAEL  DL
device M8  pmos 2    0.25  1  PD    X     VDDP
device M16 pmos 1    0.13  1  OUT   SAEB  PD
device M9  nmos 2.5  0.5   1  OUT   VBC   OC
device M10 nmos 2.5  0.5   1  OSF   VBNF  VSS
device M11 nmos 0.5  0.13  1  OC    SAEF  OSF
device M19 nmos 2.5  0.5   1  OSL   VBNL  VSS
device M20 nmos 0.5  0.13  1  OC    SAEL  OSL
device M13 pmos 0.3  0.13  1  SN    SAEF  VDDP
device M21 pmos 0.3  0.13  1  SAEB  SAEL  SN
device M14 nmos 0.15 0.13  1  SAEB  SAEF  VSS
device M22 nmos 0.15 0.13  1  SAEB  SAEL  VSS
device M15 nmos 0.15 0.13  1  OUT   SAEB  VSS
device M27 pmos 0.3  0.13  1  SAEON SAEB  VDDP
device M28 nmos 0.15 0.13  1  SAEON SAEB  VSS
device M29 pmos 0.3  0.13  1  X     SAEON Y

start_cell sense_amp

# Bottom up: tails and cascode, then the enable switches and output sinks
# facing them, then the input pair, and the mirror facing the pair so that X
# and Y stay short. X takes the pair's middle strip and the mirror's end
# strips, and Y the other way round, so that both carry about the same wiring.
# The equalizer M29 stands right of the mirror with its X strip nearest.
row nmos {tap {d M5 M5 d} {d M6 M17 M17 M6 d} tap}
row nmos {tap {M7} {M18} {M9} {d M10 M19 d} {M11} {M20} tap} flipped
row nmos {tap {d M2 M1 M1 M2 d} {M15} {M14 M22 M28} tap}
row pmos {tap {d M4 M3 M3 M4 d} {M29} {M8} {M16} {M27 M13 M21} tap} flipped

finish {INP INN OUT SAEF SAEL VBNF VBNL VBC VDDP VSS}
write_gds
quit -noprompt
