* three nets split into pieces, as an rc extraction names them
.subckt pieces A B x1/n VSS
X0 A__label0xt0 B__label1xt0 VSS npn13g2 nx=1
X1 x1_n B VSS VSS npn13g2 nx=1
Rw0 A A__label0xt0 12.5
Rw1 B B__label1xt0 3.2
Cw0 A B 2f
Cw1 A__label0xt0 B 0.5f
Cw2 B__label1xt0 A__label0xn1 1.5e-15
Cw3 A VSS 4f
Cw4 B x1_n 0.25f
Cw5 x1_n VSS
+ 0.75f
Cw6 AB A 9f
.ends pieces
