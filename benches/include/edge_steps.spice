* TIMESTEP BREAKPOINTS AFTER EACH CLK EDGE
* The kit's MOS model has no Newton limiting, and a step of several ns across a chopper phase edge
* can overshoot to a bias where it returns NaN; the run then stops with a timestep too small. These
* unconnected sources put a breakpoint every 5 ns for 55 ns after each clk edge, which holds the step
* near 2 ns there. They start at the first edge after the supply ramp, because on the ramp they moved
* a repeated run onto a new stop (chop at tt, sample 5, 7.28 us).
vedge1 edge1 0 pulse(0 1 12.5u 5n 5n 5n 1.25u)
vedge2 edge2 0 pulse(0 1 12.52u 5n 5n 5n 1.25u)
vedge3 edge3 0 pulse(0 1 12.54u 5n 5n 5n 1.25u)
redge1 edge1 0 1meg
redge2 edge2 0 1meg
redge3 edge3 0 1meg
