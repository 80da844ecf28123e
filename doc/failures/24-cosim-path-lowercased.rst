Co-simulation without its register on a clean clone
===================================================

**Seen.** In the clean-clone CI run of commit bbd28b6 the cosim bench gave
codes 00000 after reset and after the load, and a span that did not move, so
cosim_load and cosim_step failed. Its ngspice log began with
"/tmp/tmp.bvl8g1qzph/.../farl_trim_cosim: Unable to open input file", and
d_cosim then warned that the co-simulator had 0 inputs and 0 outputs. Runs
in folders with lower-case names had passed.

**Cause.** ngspice lowercases the netlist it reads, sim_args included, and the
clone's folder (tmp.BvL8G1qZPh) had capitals. The bench read the bridges'
idle outputs as a code of 0 instead of stopping.

**Fix.** The compiled register is named relative to the run folder, where
ngspice runs. The bench also fails when ngspice cannot open a co-simulator
file or d_cosim finds a port count that differs, so a register that is not
there voids the run instead of reading as code 0.
