* digital buffer model kept in a circuit file
.subckt dly_cell a y vdd gnd
xb1 a m vdd gnd sg13g2_buf_1
xb2 m y vdd gnd sg13g2_buf_1
.ends

* model
.model dly_buf d_buffer(rise_delay = 60p fall_delay = 60p)
