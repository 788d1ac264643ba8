* loop_core of hier_pair.spice: ports named apart from the pair's nets, and two dummies
.subckt loop_core C B E S
XQDUMMY_1 S S S S npn13G2 Nx=1 le=0.9u we=0.07u
XQA_1 C B E S npn13G2 Nx=1 le=0.9u we=0.07u
XQA_2 C B E S npn13G2 Nx=1 le=0.9u we=0.07u
XQB_1 E E S S
+ npn13G2 Nx=1 le=0.9u we=0.07u
XDUMMY_2 S S S S npn13G2 Nx=1 le=0.9u we=0.07u
.ends
