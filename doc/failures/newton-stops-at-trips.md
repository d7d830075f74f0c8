# Newton stops at the comparator trips

## Failure

With the direction latch on VDDA, the co-simulated lock runs still stopped now and then with "Timestep too small", naming vrefp, the first free node of the deck. Each stop fell during a comparator trip: at slow, 15.146 us into a lock run (comp_p's output half way up and the first inverter of its kit buffer mid-rail), and 13.696 us into another; at tt, 16.896 us into a lock run and 10.41 us into a re-lock run, each on a DCO_CLK edge. The same decks with the trapezoidal method stopped earlier (1.55 us and 10.1 us at tt), and reltol = 1e-4 doubled the CPU time of a run and failed its operating point at slow.

## Cause

ngspice names the first node that fails Newton's convergence test, so vrefp only says that the whole solution failed to converge while the time step fell to its floor. At the trips the comparator's output stage, its kit buffer and the direction latch move through their high-gain regions together, and at cold some node inside a kit cell sees nothing but devices that are off.

## Fix

The sign-off configuration sets rshunt = 1e12, a 1 TOhm resistor from every node to ground. All four decks above then ran past their stop times: both slow runs to 15 us, the tt lock to 20 us with rshunt of 1e12 and of 1e11. gmin = 1e-10 also carried the slow run through, but it loads every junction a hundred times more. One slow mismatch sample still stopped at 4.29 us with no node named, so the fix is not complete.
