Trim register and its logic bench
=================================

The trim register (rtl/farl_trim.sv) holds the two 5-bit codes that drive the
span and V0 trim DACs on the pins span_b4 to span_b0 and v0_b4 to v0_b0. The
column processor loads it over a three-wire serial port. A 10-bit shift
register takes the word in, and a separate pair of code registers copies it
on a load edge, so the codes stay static while the next word is shifted. The
column processor's power-on reset drives rst_n, which puts both codes at
mid-scale (10000), where the circuit is exactly the untrimmed one (DR17). en
is not in the register and acts on the analog part directly.

Generic synthesis with Yosys (``read_slang``, ``synth -top farl_trim``) gives
20 flops and no other cells: the 10 shift flops with an asynchronous clear, 8
code flops with a clear and 2 (the MSB of each code) with a set. Verilator's
``--lint-only -Wall`` is clean. The block is hardened by the flow bench, which
is not part of this record.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - direction
     - width
     - function
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, from the column processor's power-on
       reset
   * - trim_clk
     - in
     - 1
     - serial clock, rising edge active
   * - trim_data
     - in
     - 1
     - serial data, taken on a rising trim_clk with trim_load low
   * - trim_load
     - in
     - 1
     - taken on a rising trim_clk; high copies the shift register to the codes
   * - span_code
     - out
     - 5
     - to span_b4 .. span_b0
   * - v0_code
     - out
     - 5
     - to v0_b4 .. v0_b0

.. list-table:: Registers
   :header-rows: 1

   * - register
     - bits
     - after rst_n
     - rising trim_clk, trim_load low
     - rising trim_clk, trim_load high
   * - shift
     - 10
     - 0000000000
     - shifts left, trim_data into bit 0
     - holds
   * - span_code
     - 5
     - 10000
     - holds
     - takes shift[9:5]
   * - v0_code
     - 5
     - 10000
     - holds
     - takes shift[4:0]

Loading a code
--------------

A word is ten bits, sent MSB first in the order span_code[4] to span_code[0],
then v0_code[4] to v0_code[0]. Each goes in on a rising trim_clk with
trim_load low, so after ten edges the first bit sent sits in the span MSB.
One more rising edge with trim_load high copies the word to both codes at
once. trim_data is not used on that edge, and the shift register keeps the
word, so a second load edge gives the same codes again. Between words
trim_clk rests low and trim_load low.

The timing below is the one the testbenches drive. The register needs far
less. Its setup, hold, recovery and removal times are those of the hardened
block's flops, which the flow bench judges.

.. list-table:: Serial port timing in the testbenches
   :header-rows: 1

   * - signal
     - level or edge
     - testbench
   * - trim_clk
     - period, high time
     - 100 ns, 50 ns
   * - trim_clk
     - between words
     - low
   * - trim_data, trim_load
     - change
     - on the falling trim_clk, 50 ns from either rising edge
   * - trim_load
     - per word
     - low for 10 rising edges, high for 1
   * - rst_n
     - asserted
     - between clock edges, once while trim_clk is high
   * - rst_n
     - released
     - with trim_clk low, 75 ns or more before the next rising edge

rst_n must be released with trim_clk idle. A rising edge within the flops'
recovery time of the release can leave a shift register flop unknown, and a
code register flop too if trim_load is high.

As an example, the span code 10110 (+1.62 % of the mid-scale span) and the V0
code 01101 (-0.59 % of the mid-scale V0) go in as the word 1011001101:

.. list-table:: Loading span 10110 and V0 01101
   :header-rows: 1

   * - rising edge
     - trim_load
     - trim_data
     - shift after the edge
     - span_code, v0_code
   * - 1
     - 0
     - 1 (span_code[4])
     - 0000000001
     - as before
   * - 2
     - 0
     - 0
     - 0000000010
     - as before
   * - 3
     - 0
     - 1
     - 0000000101
     - as before
   * - 4
     - 0
     - 1
     - 0000001011
     - as before
   * - 5
     - 0
     - 0 (span_code[0])
     - 0000010110
     - as before
   * - 6
     - 0
     - 0 (v0_code[4])
     - 0000101100
     - as before
   * - 7
     - 0
     - 1
     - 0001011001
     - as before
   * - 8
     - 0
     - 1
     - 0010110011
     - as before
   * - 9
     - 0
     - 0
     - 0101100110
     - as before
   * - 10
     - 0
     - 1 (v0_code[0])
     - 1011001101
     - as before
   * - 11
     - 1
     - not used
     - 1011001101
     - 10110, 01101

With the testbench's model below, that takes the span from 403.30 to
409.83 mV and V0 from 902.10 to 896.81 mV.

Testbenches
-----------

Both testbenches are under benches/logic and run under Icarus
(``iverilog -g2012``). They drive the port as the column processor would,
with the timing above, and print a FAIL line for every failed check and one
RESULT line with their counts.

farl_trim_tb places the register in front of a behavioural model of the
trimmed taps (farl_taps_model.sv). The model takes the two codes and gives
the span and the six taps:

    span = span_mid x (1 + 0.002698 x (span_code - 16))

    V0 = v0_mid x (1 + 0.001956 x (v0_code - 16))

and each tap at V0 plus its weight over 0.318310 times the span, so w_n318
lies one span below w_0. The steps, 0.2698 % and 0.1956 % of the mid-scale
value a code, are the trim_steps bench's at tt for the NMOS trim DACs. The
trim record on this branch still shows the earlier M-2M DACs and their steps.
span_mid is 403.3 mV and v0_mid 902.1 mV, a sample as it comes before trim. An unknown code gives NaN taps, and every check is written so that NaN
fails.

.. list-table:: farl_trim_tb
   :header-rows: 1

   * - case
     - loads
   * - every span code, V0 at mid-scale
     - 32
   * - every V0 code, span at mid-scale
     - 32
   * - both moving, V0 at the span's complement (00000 with 11111 and so on)
     - 32

Before the loads the codes must read 10000 after reset. Each load then makes
seven checks: the codes hold while the ten bits are shifted, span_code and
v0_code each equal the code sent, the model's span and V0 each lie within
1e-9 % of the step times the code's distance from 16, the six taps are in
order, and a second load edge without shifting leaves both codes as they
were.

farl_trim_reset_tb drives the register alone. A watcher runs from the first
reset to the end and fails on any unknown output, and on any change of an
output while rst_n is high other than at a rising trim_clk with trim_load
high.

.. list-table:: farl_trim_reset_tb
   :header-rows: 1

   * - case
     - expected codes
   * - power-up with the port idle, rst_n unknown and then low
     - 10000, 10000
   * - ten ones and a load edge, with rst_n still low
     - 10000, 10000
   * - rst_n released with trim_clk low
     - 10000, 10000
   * - load edge straight after reset, with no shift
     - 00000, 00000, since reset cleared the shift register
   * - rst_n pulse of 100 ns between clock edges
     - 10000, 10000, at 1 ns into the pulse and after it
   * - 240 bits with trim_load low: four fixed words, then 200 bits from seed
       1729
     - 10000, 10000 throughout
   * - a load of span 01101 and V0 11000
     - 01101, 11000
   * - rst_n after eleven bits of shifting, while trim_clk is high
     - 10000, 10000, then 00000, 00000 from a bare load edge

In the reset testbench rst_n starts unknown and falls at 5 ns, and in
farl_trim_tb likewise. A reset level set from time zero, for example in the
declaration, gave no edge to the register's ``negedge rst_n`` and left both
codes unknown in a scratch run (r1.sv in /tmp/farl_scratch/reg/first),
although a real flop resets on the level. A co-simulation that holds rst_n
low from time zero can meet the same thing.

Logic bench
-----------

``python3 -m farl.logic_bench`` compiles both testbenches with iverilog and
runs them with vvp in $SIGNOFF_DIR (or ``--out``, or a temporary folder). It
prints ``failures``, the total of both, and ``reset_failures``, the reset
testbench's own. It exits non-zero, and prints no figure, if iverilog or vvp
is missing, a compile gives an error or a warning (Icarus reports a port
width mismatch only as a warning), vvp fails, the RESULT line is missing,
garbled or counts no checks, or its failure count differs from the FAIL
lines printed. In signoff/farl.toml it is the command bench logic with
no_corners, and the project row logic_failures holds ``logic.failures`` at 0
at tt alone, because logic runs once.

.. list-table:: Run of commit 5d059f9, ``signoff sim signoff/farl.toml logic --corner tt --out build/runs/logic_tt``
   :header-rows: 1

   * - testbench
     - loads
     - checks
     - failures
   * - farl_trim_tb
     - 96
     - 673
     - 0
   * - farl_trim_reset_tb
     - not counted
     - 32
     - 0

The figures were failures = 0 and reset_failures = 0, and logic_failures was
met. The logs and compiled images are in build/runs/logic_tt/spec/logic/tt,
which is not part of the repository.

To see that the testbenches catch the slips a designer could make, we ran
the logic bench on scratch copies of commit 5d059f9 with the register edited
as listed (folders under /tmp/farl_scratch/reg/mutants, not part of the
repository).

.. list-table:: Scratch registers
   :header-rows: 1

   * - copy
     - edit
     - failures
     - reset_failures
   * - codes_without_reset
     - code registers with no reset
     - 10
     - 9
   * - reset_to_zero
     - reset value 00000
     - 9
     - 8
   * - reset_synchronous
     - code registers reset on trim_clk only
     - 8
     - 7
   * - shift_not_cleared
     - shift register kept through reset
     - 4
     - 4
   * - load_inverted
     - codes copied with trim_load low
     - 827
     - 258
   * - shift_during_load
     - shift register also shifts on the load edge
     - 96
     - 0
   * - fields_swapped
     - span and V0 halves of the word exchanged
     - 471
     - 1

shift_during_load passed both testbenches until farl_trim_tb gained its
second load edge. The first version of the reset testbench loaded span 01011
with V0 11010, a word that reads the same reversed, which the fault below
could not disturb, so it now loads 01101 with 11000.

The logic fault
---------------

tests/faults/trim_bit_order.patch makes the shift register take trim_data in
at bit 9 and shift right, the usual slip of a shift written the wrong way
round. After ten edges the first bit sent sits in the V0 LSB, so each code
lands in the other code's place with its bits reversed. Reset still gives
mid-scale, and a word that reads the same reversed (span 00001 with V0 10000,
for one) still loads as sent. It is the [[fault]] trim_bit_order in
signoff/farl.toml, with fails = "spec:logic_failures" and no build, since the
bench compiles the RTL itself.

On a patched scratch copy of commit 5d059f9 the logic bench printed
failures = 471 and reset_failures = 1 (/tmp/farl_scratch/reg/trim_bit_order).
Its first FAIL line was the very first load: span 00000 with V0 10000 read
back as span 00001 and V0 00000, which the model turned into a span 4.05 %
low where 4.32 % low was sent and a V0 3.13 % low where mid-scale was sent.
``signoff run signoff/farl.toml --only faults`` on a copy of commit 5d059f9
with the two other faults left out of its farl.toml reported the fault
caught by spec:logic_failures with 471 at tt
(/tmp/farl_scratch/reg/fault_only/build/signoff/farl).

Failure note 22 tells how the reset testbench first failed on a sound
register.

Co-simulation with the circuit
------------------------------

The cosim bench (``python3 -m farl.cosim_bench``) runs the whole circuit with
the register in ngspice's d_cosim, compiled by Icarus from rtl/farl_trim.sv and
a wrapper (benches/logic/farl_trim_cosim.sv) that gathers the pins into one
input and one output vector. An adc_bridge reads rst_n, trim_clk, trim_data
and trim_load at half the supply, and a dac_bridge drives the codes onto the
circuit's code pins at the supply. Each of the four inputs comes from a PWL
source with 5 ns edges behind 1 kOhm into 20 fF.

The supply ramps to its corner value in 10 us with rst_n low and the serial
port idle, and rst_n rises at 30 us. From 70 to 80 us the taps are at their
mid-scale values. At 80 us the word 01100 10011 is shifted in at 1 MHz and
loaded, and from 140 to 150 us the span must sit four span steps (0.2698 %
each, trim_steps at tt) below its mid-scale value within 0.05 % of span. At tt
(scratch folder run4, commit ae04978) the codes after reset were 10000 and
10000, the loaded ones 01100 and 10011, the span went from 403.33 to 398.99 mV,
0.0035 % of span from the four steps, and V0 from 902.07 to 907.36 mV. The
transient's largest step is 100 ns, a tenth of the clock, so that the solver
never reads a data edge together with a clock edge. The bridge has no band
between its two thresholds (failure note 23).

rst_n low from time zero reaches Icarus as a change from unknown to 0, which
the register's asynchronous reset takes as a falling edge, so the codes are
mid-scale from the start of the ramp.
