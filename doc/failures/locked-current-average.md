# Locked current averaged from saved points

## Cause

The locked-current figures were first taken as the mean of the saved supply current, by the trapezoid rule over the points of a Gear run. The logic's VDDD current is a train of spikes well under 0.5 ns wide at every SAMPLE_CLK edge, and Gear's current at a time point is not the slope of a straight line between points, so the trapezoid does not return the charge that the simulator moved. Over the same 150 ns of the synthesised logic at tt, runs that differed only in their time points gave the VDDD means below.

| run | trapezoid over saved points | charge meter |
|-----|-----------------------------|--------------|
| reltol 1e-3, Gear, 4 ns maximum step | 43.6 uA | |
| the same with the charge meter added | 45.2 uA | 44.5 uA |
| the same with trtol 20 | 46.5 uA | 45.2 uA |
| reltol 1e-4, Gear, 0.1 ns maximum step | 42.2 uA | 43.2 uA |

The trapezoid moved by 3.7 % when a meter node alone changed the time points, and still read 2.3 % below the meter with a 0.1 ns step. Trapezoidal integration read 48.6 uA from the saved points, and stopped with "timestep too small" at the meter's node once the meter was added.

## Fix

Each supply current is integrated by a charge meter: a current-controlled current source copies the supply's current into a 100 pF capacitor that starts at 0 V. The capacitor is integrated by the same formula as the devices' charges, so its voltage is the charge that the simulator delivered, and the mean current is the change of that charge over the window. With the project's settings the meter reads 3 % above the run with reltol 1e-4 and a 0.1 ns step.
