* Two cells in the form of the kit's standard-cell netlist, for tests of scripts/spice_netlist.py.
* nand_pair has one node inside the cell (mid) between its series NMOS.
.subckt nand_pair Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
XP1 Y B VDD VDD sg13_lv_pmos w=1u l=130n
XN0 Y A mid VSS sg13_lv_nmos w=1u l=130n
XN1 mid B VSS VSS sg13_lv_nmos w=1u l=130n
.ends nand_pair
.subckt plain_inv Y A VDD VSS
XP0 Y A vdd vdd sg13_lv_pmos w=1u l=130n
XN0 Y A vss vss sg13_lv_nmos w=1u l=130n
.ends plain_inv
