# Test cases

| File | What it is |
|---|---|
| tc_line.dat, tc_truncated.dat | tc bench tables with a known box TC, and the same table cut short |
| loop_two_stage.dat, loop_truncated.dat | loop gains with a known output pole and zero, written by `make_loop_cases.py` (run it again to remake them) |
| model_corners.json | synthetic model parameters for tt, slow_cold and fast_hot (exponential npn units, rppd units with a weak temperature and current dependence), written by `make_model_cases.py` (run it again to remake it) |
| noise_parts.txt | a noise bench's device list with known shares, typed in |
| skewed_pair.patch | the input pair skewed 10 % for the start-up review of `make review` |
| tar_small.json | a small Yosys JSON netlist of agref_tar with six cells, typed in |
| tar_cells.spice | `.subckt` lines of those cells in the kit's port order, typed in |
| tar_small.spice | the subcircuit that `agref/tar_spice.py` must write from the two files above |
| edges_ramp.log, edges_dip.log | logs of `signoff sim` for fastramp (70 us ramp) and fastdip (1.7 and 1.8 V, 2 us edges) at tt and 85 C, as `make edges` keeps them |
| edges_failed.log, edges_none.log, edges_empty.log | logs that give no value, typed in: a run that ngspice stopped, figures printed as none, and a `signoff` error before any run |
