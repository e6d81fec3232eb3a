* Lumped inductor, Q of 10 at 2.44 GHz

.subckt inductor_q10 a b l=1n
* series loss sets Q = 10 at the band centre
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/10}
.ends inductor_q10
