# The stability bench's tracking sweeps run through gmin stepping

Under signoff the stability deck at tt took 188 s of analysis time. About 150 s of it went into the three tracking sweeps (`dc vcap 0.30 0.85 0.01`), where Newton's iteration failed at nearly every point and each point was solved by dynamic gmin stepping, 113 times in one run. The same run deck, started by hand in its run folder with ngspice's default compatibility mode, took 29.5 s in all, about 1 s a sweep, and printed the same phase margins, tracking errors and DUMP figures to their last digit. With `set ngbehavior=hsa` in its init, as signoff runs it, the gmin stepping came back.

An iteration limit of 500 (`.option itl2=500`) and a shunt of 1e15 ohm on every node (`.option rshunt=1e15`) left it in place. KLU made it slower. Its run was stopped after seven and a half minutes in the third sweep, where the default solver had finished the whole deck in 195 s, so the stability deck keeps the default solver. The cause inside the compatibility mode was not found, and the sweeps are unchanged.

Runs: `signoff sim signoff/mustra.toml stability --corner tt --samples 0` on commit a06bc2f, and copies of its run deck with `rusage time` after each analysis.
