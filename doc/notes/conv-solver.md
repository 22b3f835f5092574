# KLU moved one trip of the conv bench by 14 ps

With `.option klu` and a 400 ps maximum step, the conv bench at tt gave the same six codes as the default solver with its 100 ps step, but the discharge to the trip of the 7.2 ns conversion lasted 14 ps longer (246.692 against 246.706 ns). The other five moved by at most 4 ps, and the 400 ps step without KLU moved all six by at most 4 ps. The check allows 5 ps.

KLU rounds each solution differently from ngspice's own sparse solver, which moves the time points between which the comparator's slow approach to its trip is integrated. Its saving on this deck was small once the step was coarse (331 against 344 s of analysis time, measured beside different loads), so the conv deck, and with it the model bench's transistor conversions, keeps the default solver with the 400 ps step. A 1 ns step moved the discharge times by up to 10 ps and saved nothing more, because the clock's edges already cut every step at 2 ns.

Runs: `signoff sim signoff/mustra.toml conv --corner tt --samples 0`, the deck of commit a06bc2f against the same deck with each change.
