# Dead-loop trace

logic.vcd was recorded from the co-simulated logic (ngspice with the logic in
Icarus through d_cosim) with DCO_CLK held low, as a dead DCO gives. The logic
stays in warm-up, A keeps its reset value of 16.0 and the bench sequencer steps
the replica after 144 reference periods. The lock measurement must print no
figure for it.
