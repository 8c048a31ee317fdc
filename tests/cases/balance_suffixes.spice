* hand-written: totals by hand are D1 3.0 fF, D2 3.0 fF, G1 2.5 fF, G2 2.52 fF
.subckt pair D1 D2 G1 G2 S VSS
C0 D1 G1 0.001p
C1 D2 G2 1e-6n
C2 D1 S 2e-9u
C3 D2 S 2e-12m
C4 G1 VSS 0.0015p
C5 G2 VSS 1.52e-6n
.ends
