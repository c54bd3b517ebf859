# T/H self-heating tail

With every HBT at Nx=2, a -400 mV to +400 mV step settled in 5 ps but came to rest 8.6 mV (0.23 LSB) short at the output, and crept up over several nanoseconds. With self-heating switched off in a copy of the cell the error was gone. The transistors that carry more current after the step are still cold, so their Vbe is too high until the thermal time constant (about 5 ns) has passed.

Taken one group at a time, the input pair left 9.6 mV, the output pair 6.3 mV and the followers -5.7 mV, the last with the opposite sign. We raised the input and output pairs to Nx=8, which lowers their thermal resistance by about 3.5, and kept the followers at Nx=2 so that their tail cancels most of the rest. The tail is now 0.6 mV between 1 ns and 5 ns after the step at tt.
