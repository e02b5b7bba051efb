# Comparator hysteresis from the SR latch load

Our first comp1 drove a NAND SR latch straight from the StrongARM output nodes. The gate capacitance that a NAND input presents depends on the state of the latch, because the series NMOS below it is either on or off. The output node of the side that had won the last decision was therefore loaded more than the other, and the comparator favoured repeating its last decision. In a slow input ramp at tt the flip point sat 5.5 mV off zero for an otherwise symmetric circuit.

We now buffer each output node with a small inverter and build the latch from NOR gates behind the inverters. The same ramp then flips within 0.1 mV of zero (blk_comp1 at tt, codes 31 and 32 averaged). comp2 uses the same output stage.
