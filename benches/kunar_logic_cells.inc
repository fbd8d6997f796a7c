* kunar_logic_cells.inc   kunar_digital as kit cells, drawing its own current

* make rtl writes the netlist with scripts/logic_cells.py
.include ../build/logic/kunar_digital_cells.spice

Vrst   rst_n   0  pwl(0 0 5n 0 5.5n {vdd})
Vrate  rate    0  0

Xlogic clk en rate rst_n D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F3 F2 F1
+      q7 q6 q5 q4 q3 q2 q1 q0 valid vdd 0  kunar_digital
