* The load of the application circuit on each output: one kit buffer, on a supply of its own, so
* that the power and power-down current rows count only the converter.
vloads load_supply 0 {vdd}
xload4 load4 D4 load_supply 0 sg13g2_buf_1
xload3 load3 D3 load_supply 0 sg13g2_buf_1
xload2 load2 D2 load_supply 0 sg13g2_buf_1
xload1 load1 D1 load_supply 0 sg13g2_buf_1
xload0 load0 D0 load_supply 0 sg13g2_buf_1
xloadv loadv VALID load_supply 0 sg13g2_buf_1
