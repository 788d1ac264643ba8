* one capacitor between P and Q in each notation
.subckt suffixes P Q VSS
C0 P Q 1f
C1 P Q 0.002p
C2 Q P 3e-15
C3 P Q 4fF
C4 P Q c=5e-15
C5 P VSS 6000a
.ends suffixes
