* ============================================================================
* kit_cells.spice   port lines of five kit cells, for the tests
* ============================================================================
* The .subckt lines of sg13g2_stdcell.spice, with one device each so that
* the file reads as SPICE; gate_netlist.py takes only the port order.

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
XP0 L_HI VSS VDD VDD sg13_lv_pmos w=660.00n l=130.00n
.ends

.subckt sg13g2_tielo L_LO VDD VSS
XN0 L_LO VDD VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
