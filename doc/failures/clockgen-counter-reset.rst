Preset counter came out of reset holding a one
==============================================

The first preset counter used a NOR gate with the clear input in both the master and the slave latch of each flip-flop. Forcing the master's NOR output low makes its feedback inverter drive the storage node high, so the master held a one throughout the clear. When EN rose, all three flip-flops already read one and PRE never went high. The master now uses a NAND gate with the active-high enable, which stores a zero during the clear, and the slave keeps its NOR gate. The clockgen testbench reads PRE high for 520.7 ns at tt after EN rises, which is the third CLK rise.
