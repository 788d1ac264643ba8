* loop_core.spice with its first two ports swapped, so XQA's collector lands on IN
.subckt loop_core B C E S
XQA_1 C B E S npn13G2 Nx=1 le=0.9u we=0.07u
XQB_1 E E S S npn13G2 Nx=1 le=0.9u we=0.07u
.ends
