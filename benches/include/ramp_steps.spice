* TIMESTEP BREAKPOINTS THROUGH THE SUPPLY RAMP
* The same overshoot can stop a run while the supplies ramp; a breakpoint every 5 ns through the
* first 12 us holds the step near 2 ns there.
vramp ramp 0 pulse(0 1 0 5n 5n 5n 20n 600)
rramp ramp 0 1meg
