# Mirror testbench lost its operating-point vectors

The first mirror testbench computed its compliance figures from vectors made after the `op` analysis, but every later analysis (`dc`, `tran`) opens a new plot, so those vectors were gone and the figures came out empty. `$&{...}` expressions inside `echo` are not expanded either. The testbench now copies the mid-swing currents and VDD into shell variables with `set` before the sweep, and makes every printed figure with `let` first.
