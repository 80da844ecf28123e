Reset test failing on known codes
=================================

**Seen.** The first run of the reset testbench
(benches/logic/farl_trim_reset_tb.sv under Icarus 13, a scratch run in
/tmp/farl_scratch/reg/first) counted 16 failures in 32 checks on a register
that was right. Every one was "unknown output" with codes printed as 10000,
00000 or another known value.

**Cause.** The check read ``$isunknown({span_code, v0_code})``. In Icarus 13
that call gives 1 for a concatenation of two different variables whatever
their bits, and 0 for each variable alone, for a 10-bit vector holding the
same bits, and for a concatenation of a variable with itself. A scratch
module (u2.sv in the same folder) showed it with two 5-bit variables at 10000
and 00000, at 00000 and 00000, and both at 11111.

**Fix.** The testbench tests each code alone, through a small function, and
says why beside it. The taps' model already tested each code alone. The run
then gave 32 checks and no failures, and a scratch register without a reset
on its codes was still caught, with 9 reset failures (scratch
codes_without_reset in the register record).
