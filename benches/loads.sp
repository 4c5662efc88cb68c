* The load of the application circuit on each output: one kit buffer.
xload4 load4 D4 VDD 0 sg13g2_buf_1
xload3 load3 D3 VDD 0 sg13g2_buf_1
xload2 load2 D2 VDD 0 sg13g2_buf_1
xload1 load1 D1 VDD 0 sg13g2_buf_1
xload0 load0 D0 VDD 0 sg13g2_buf_1
xloadv loadv VALID VDD 0 sg13g2_buf_1
