* a netlist that holds one labelled node of the matrix
.subckt dac_matrix VSS
X0 SRC_A0_0 VBN VSS VSS sg13_lv_nmos w=1.12u l=10u
.ends dac_matrix
