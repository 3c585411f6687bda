* Package bond wires
* One wire on each supply, and two down-bonds returning the chip's VSS to the
* board's ground (node 0), where the RF source, the load and the pins refer.
.subckt package VDDA_BOARD VDDD_BOARD VDDA VDDD VSS l_supply=1n r_supply=0.1 l_ground=0.5n r_ground=0.05
LA VDDA_BOARD PA {l_supply}
RA PA VDDA {r_supply}
LD VDDD_BOARD PD {l_supply}
RD PD VDDD {r_supply}
LG VSS PG {l_ground}
RG PG 0 {r_ground}
.ends package
