* a capacitor whose value is no number
.subckt garbled P Q
C0 P Q 1f
C1 P Q 1.2.3f
.ends garbled
