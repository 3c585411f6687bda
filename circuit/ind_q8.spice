* Lumped inductor, Q of 8
.subckt ind_q8 A B l=1n

* series loss sets Q = 8 at 1.75 GHz
L1 A core {l}
R1 core B {2*3.14159265*1.75e9*l/8}
.ends ind_q8
