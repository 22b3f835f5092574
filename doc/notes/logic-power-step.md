# Kit-cell power run too slow at a 20 ps step

The first power run of the synthesised logic as kit cells used `.tran 20p`, which also capped the step at 20 ps, and took 353 CPU s for 206.5 ns (10972 time points) at tt. With the cap at 100 ps the run took 92 CPU s (3053 points), and the idle and counting power moved by 1.1 % and 1.0 % against the 20 ps run, while a 50 ps cap took 142 CPU s and moved them by 0.1 % and 0.2 %. The step control still resolves every edge, and the average is taken over whole clock periods. The power command now uses the 100 ps cap.
