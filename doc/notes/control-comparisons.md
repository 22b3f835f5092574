# Comparisons in ngspice control blocks

In the noise bench, `let below = f < 4e6` left no vector behind, and the window integral failed. ngspice's control language reads < and > as redirections of output, so the line wrote to a file instead of comparing. Every comparison in the benches' control blocks now uses lt, gt, le and ge.
