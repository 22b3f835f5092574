# Synthesis could not see the kit cells' pins

The first synthesis script mapped the control logic with dfflibmap and abc against the tt Liberty of sky130_fd_sc_hd, and `check -assert` then reported all eleven outputs (chg, dis, rstc, ready, code) as undriven and stopped. Yosys knew the mapped cells only by name, without port directions, so it could not tell which pin of a cell drives its net. The script now reads the same Liberty with `read_liberty -lib` before the design, and the mapped netlist passes the check with 82 cells, 22 of them flip-flops.
