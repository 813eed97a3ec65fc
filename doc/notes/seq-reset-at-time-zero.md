# Unknown flops when EN starts low

In the Icarus bench, EN declared with an initial value of 0 left every flop and READY at X until EN had risen and fallen once. The flops are written with `negedge EN` as their asynchronous reset, and a variable that starts at 0 makes no edge.

The hardware is not affected, since the kit flop resets on the level of RESET_B. A reset test must leave EN unknown at time zero and drive it to 0 afterwards (for example at 0.3 ns), which gives the X to 0 edge that the simulator needs. The reset test in Icarus must be written that way.
