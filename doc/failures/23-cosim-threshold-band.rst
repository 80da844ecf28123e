Serial word shifted twice per clock in the co-simulation
========================================================

**Seen.** The first cosim run (``signoff sim signoff/farl.toml cosim --corner
tt``, scratch folder run1) loaded span code 11000 and V0 code 01111 after the
word 01100 10011, with every analog pin at the right level at each clock edge.
A copy of the co-simulation wrapper that printed the register's inputs showed
the clock pin going 0, x, 1 at each rising edge.

**Cause.** The adc_bridge that reads the analog pins had a band between 30 and
70 % of the supply, and a level inside it reaches Icarus as an unknown. Verilog
takes both 0 to x and x to 1 as rising edges, so every clock edge shifted the
register twice.

**Fix.** The bridge reads each pin at half the supply with no band (in_low =
in_high), as a CMOS input does. The word now loads as sent and the span moves
by its four steps within 0.0035 % of span (scratch folder run3). The cosim
bench also counts loaded codes that differ from those sent (row cosim_load).
