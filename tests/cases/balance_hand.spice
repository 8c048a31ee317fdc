* hand-written: totals by hand are D1 3.0 fF, D2 3.0 fF, G1 2.5 fF, G2 2.53 fF
.subckt pair D1 D2 G1 G2 S VSS
C0 D1 G1 1.0f
C1 D2 G2 1e-15
C2 D1 S 2.0f
C3 D2 S 2000a
C4 G1 VSS 1.5f
C5 G2 VSS 1.53e-15
C6 D1 D1 9f
.ends
