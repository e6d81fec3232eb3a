* lna_trim_reg, gate-level netlist on the SG13G2 standard cells
* Generated from rtl/lna_trim_reg.sv by `python3 scripts/synth_trim_reg.py`; do not edit by hand.
* The cells come from the kit's sg13g2_stdcell.spice, pins connected by name.

.subckt lna_trim_reg sclk sdata sload rst_n b2 b1 b0 vdd vss
x1 net1 shift_1 vdd vss sg13g2_inv_1
x2 b2 net2 vdd vss sg13g2_inv_1
x3 net4 net3 vdd vss sg13g2_buf_1
x4 shift_0 sclk sdata rst_n vdd vss sg13g2_dfrbpq_1
x5 shift_1 sclk shift_0 rst_n vdd vss sg13g2_dfrbpq_1
x6 net3 sclk net1 rst_n vdd vss sg13g2_dfrbpq_1
x7 b0 sload shift_0 rst_n vdd vss sg13g2_dfrbpq_1
x8 b1 sload shift_1 rst_n vdd vss sg13g2_dfrbpq_1
x9 net2 sload net4 rst_n vdd vss sg13g2_dfrbpq_1
.ends lna_trim_reg
