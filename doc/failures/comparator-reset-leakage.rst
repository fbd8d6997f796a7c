Comparator leakage in reset at ff_hot
=====================================

With the output inverters and the NAND latch drawn at L = 0.15 um, the comparator testbench read 0.14 uA from the supply in reset and 0.21 uA after a decision at ff_hot.
The comparators sit in reset during power-down, so the fifteen of the converter would have drawn about 2 uA, the whole of the analog leakage budget.
Lengthening the tail switch to L = 0.3 um changed nothing, which showed that the tail was not the path.
The leakage was the off devices of the buffers and the latch, so they were redrawn at L = 0.25 um.
The reset current at ff_hot fell to 9 nA, and the delay at 1 mV rose from 0.61 ns to 0.82 ns at ss_cold.
