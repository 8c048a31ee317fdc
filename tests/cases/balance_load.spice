* hand-written: each coupling of X1 and of Y1 equals its partner's, so both arrays are balanced
.subckt load X1 X2 Y1 Y2 VBP VDD VSS
C0 X1 VDD 2.0f
C1 X2 VDD 2.0f
C2 X1 VBP 1.0f
C3 X2 VBP 1.0f
C4 Y1 VSS 3.0f
C5 Y2 VSS 3.0f
C6 X1 Y1 0.2f
C7 X2 Y1 0.2f
C8 X1 Y2 0.2f
C9 X2 Y2 0.2f
C10 VDD VSS 5.0f
.ends
