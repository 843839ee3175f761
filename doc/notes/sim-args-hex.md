# Trim word in the logic's arguments

The supply-current bench passed the trim word to Icarus as hex (`+trim=b098c5`). ngspice parsed the letters in the d_cosim `sim_args` as a parameter name and stopped with "Undefined parameter". The benches now pass the word in decimal.
