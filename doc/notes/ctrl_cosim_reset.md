# Logic reset lost at time zero in d_cosim

In the first run of ctrl_cosim, rst_n was low from time zero. pd_a behaved, but valid and rst_force went unknown at the first completed conversion and stayed so. The capclk flip-flops and the toggle copy in the clk domain had never been reset. ivlng writes 0 to every input of the Verilog module before its processes wait on their edges, so the fall of rst_n from unknown to 0 happens before any `negedge rst_n` is watched. pd_a was cleared only because its clear goes through a continuous assignment (`clear_n`), which propagates a little later.

The RTL is correct and the kit flip-flops reset on the level. The bench now starts rst_n high and pulls it low at 0.5 ns, so the reset is seen as an edge. Every bench that runs jontra_ctrl through d_cosim must do the same, or it starts with unknown capture registers.
