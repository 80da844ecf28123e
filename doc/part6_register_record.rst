Trim register and its logic bench
=================================

The trim register (rtl/farl_trim.sv) holds the two 6-bit codes that drive the
span and V0 trim DACs on the pins span_b5 to span_b0 and v0_b5 to v0_b0. The
column processor loads it over a three-wire serial port. A 12-bit shift stage
takes the word in, a separate pair of code registers copies it on a load
edge, and a 4-bit counter tells a whole word from a short one. The codes stay
static while the next word is shifted. The column processor's power-on reset
drives rst_n, which puts both codes and the shift stage at mid-scale
(100000), where the circuit is the untrimmed one. en is not in the register
and acts on the analog part directly.

The codes are volatile. The column processor keeps the trimmed codes in its
own storage and reloads them after every reset, and until then the taps run
at mid-scale. Before this change the shift stage reset to zero, so a bare
load after reset gave 00000 and 00000, a span 4.3 % low, which takes a
3-sigma low sample out of the span row (design review RV19).

Generic synthesis with Yosys (``read_slang``, ``synth -top farl_trim``) maps
the register to 28 flops and 15 gates for the counter and the load enable.
The flops are 12 in the shift stage (bits 11 and 5 with a set), 4 in the
counter and 12 for the codes (the two MSBs with a set). Verilator's
``--lint-only -Wall`` is clean. The flow bench's netlist is listed in the
flow record.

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
     - serial clock, rising edge active, idle low
   * - trim_data
     - in
     - 1
     - serial data, taken on a rising trim_clk with trim_load low
   * - trim_load
     - in
     - 1
     - taken on a rising trim_clk; high copies a whole word to the codes
   * - span_code
     - out
     - 6
     - to span_b5 .. span_b0
   * - v0_code
     - out
     - 6
     - to v0_b5 .. v0_b0

.. list-table:: Registers
   :header-rows: 1

   * - register
     - bits
     - after rst_n
     - rising trim_clk, trim_load low
     - rising trim_clk, trim_load high
   * - shift
     - 12
     - 100000100000
     - shifts left, trim_data into bit 0
     - holds
   * - count
     - 4
     - 0
     - counts up, held at 12
     - cleared
   * - span_code
     - 6
     - 100000
     - holds
     - takes shift[11:6] if count is 12, else holds
   * - v0_code
     - 6
     - 100000
     - holds
     - takes shift[5:0] if count is 12, else holds

Loading a code
--------------

A word is twelve bits, sent MSB first in the order span_code[5] to
span_code[0], then v0_code[5] to v0_code[0]. Each goes in on a rising
trim_clk with trim_load low, so after twelve edges the first bit sent sits in
the span MSB. One more rising edge with trim_load high copies the word to both
codes at once. Between words trim_clk rests low and trim_load low.

The counter counts the bits shifted since the last load edge or reset and
stops at twelve. A load edge is taken only when it reads twelve, and every
load edge, taken or not, clears it. So a word cut short by a glitch or by a
reset in the middle of a word leaves the codes alone, and the column
processor simply sends the word again.

.. list-table:: What a load edge does
   :header-rows: 1

   * - bits shifted since the last load edge or reset
     - codes after the load edge
   * - none (a bare load, for example straight after reset)
     - unchanged
   * - 1 to 11 (a short word)
     - unchanged
   * - exactly 12
     - the word
   * - more than 12 (a long word)
     - the last twelve bits sent, as a shift register gives
   * - trim_load held high for several edges
     - the first edge as above, the others unchanged

trim_data is not used on a load edge, and the shift stage holds on it, so
data on the load edge changes nothing. After reset the codes are mid-scale
from the reset itself. The shift stage's own reset to mid-scale is a second
guard, and the testbenches cannot see it while the counter works, because no
load is taken until a whole word has replaced it.

The timing below is the one the testbenches drive. The register's setup,
hold, recovery and removal times are those of the hardened block's flops,
which the flow bench judges against the column processor's launch window of 1
to 10 ns after the falling trim_clk.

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
     - 25 ns (a quarter period) after the falling trim_clk
   * - trim_load
     - per word
     - low for 12 rising edges, high for 1
   * - rst_n
     - asserted
     - between clock edges, and once while trim_clk is high
   * - rst_n
     - released
     - 25 ns after a falling trim_clk (or its slot while the clock is idle),
       with trim_clk low

rst_n must be released with trim_clk low, in the same window as the data. A
rising edge within the flops' recovery time of the release can leave a flop
unknown.

As an example, the span code 101100 (12 steps above mid-scale) and the V0
code 011010 (6 steps below) go in as the word 101100011010:

.. list-table:: Loading span 101100 and V0 011010
   :header-rows: 1

   * - rising edges
     - trim_load
     - trim_data
     - shift after the last of them
     - count
     - span_code, v0_code
   * - 1 to 6
     - 0
     - 1, 0, 1, 1, 0, 0 (span_code[5] to [0])
     - 000000101100 after a reset, the old word's lower bits before them
       otherwise
     - 6
     - as before
   * - 7 to 12
     - 0
     - 0, 1, 1, 0, 1, 0 (v0_code[5] to [0])
     - 101100011010
     - 12
     - as before
   * - 13
     - 1
     - not used
     - 101100011010
     - 0
     - 101100, 011010
   * - 14 (a second load edge)
     - 1
     - not used
     - 101100011010
     - 0
     - unchanged

Testbenches
-----------

Both testbenches are under benches/logic and run under Icarus
(``iverilog -g2012``). They drive the port with the timing above, print a
FAIL line for every failed check and end with one RESULT line with their
counts. They instantiate the register by its module name only, so the flow
bench runs the same two files on the routed netlist.

farl_trim_tb loads every code. After reset it checks mid-scale, then sends
192 words. Each makes four checks: the codes hold while the twelve bits are
shifted, span_code and v0_code each equal the code sent (with trim_data set
against the last bit on the load edge), and a short word that follows, of 1
to 11 bits of the word's complement, then a load edge, leaves both codes as
they were. The short word's length steps through 1 to 11 with the word's
number, so every length is met 17 or 18 times.

.. list-table:: farl_trim_tb
   :header-rows: 1

   * - case
     - words
   * - every span code, V0 at mid-scale
     - 64
   * - every V0 code, span at mid-scale
     - 64
   * - both moving, V0 at the span's complement (000000 with 111111 and so on)
     - 64

The earlier version also checked a behavioural model of the taps after each
load. The model and its checks shared one step constant, so they passed
exactly when the code checks passed (design review RV18). The model is
dropped, and the taps are judged by the trim and co-simulation benches on the
circuit.

farl_trim_reset_tb drives the register alone. A watcher runs from the first
reset to the end and counts every output change that is unknown, or that
comes while rst_n is high and more than 5 ns after a rising trim_clk with
trim_load high or after the fall of rst_n. Each check of the codes makes
three checks: the codes are known, they are the expected ones, and the
watcher saw no stray change since the last check. The 5 ns allow the kit's
unit-delay cell models in the gate-level run, where the old watcher, which
wanted a change at the load edge's own instant, gave 5 false failures.

.. list-table:: farl_trim_reset_tb
   :header-rows: 1

   * - case
     - expected codes
   * - power-up with the port idle, rst_n unknown and then low
     - 100000, 100000
   * - twelve ones and a load edge, with rst_n still low
     - 100000, 100000
   * - rst_n released with trim_clk low
     - 100000, 100000
   * - load edge straight after reset, with no shift
     - 100000, 100000
   * - rst_n pulse of 100 ns between clock edges
     - 100000, 100000, 5 ns into the pulse and after it
   * - 248 bits with trim_load low: four fixed words, then 200 bits from seed
       1729
     - 100000, 100000 throughout
   * - a whole word, span 011010 and V0 110001
     - 011010, 110001
   * - an 11-bit word and a load; one bit and a load; a second load edge
     - 011010, 110001 after each
   * - a whole word after those
     - 100111, 000110
   * - a 13-bit and a 20-bit word
     - the last twelve bits of each
   * - back-to-back: a word, its load edge, the next word at once, its load
       edge and a second load edge, with no idle between them
     - the first word, then the second
   * - rst_n after seven bits, while trim_clk is high
     - 100000, 100000
   * - the word's last five bits and a load
     - 100000, 100000
   * - a whole word after reset
     - 111111, 000000

In both testbenches rst_n starts unknown and falls at 5 ns. A reset level set
from time zero, for example in the declaration, gave no edge to the
register's ``negedge rst_n`` and left both codes unknown in an early scratch
run, although a real flop resets on the level. A co-simulation that holds
rst_n low from time zero can meet the same thing.

Logic bench
-----------

``python3 -m farl.logic_bench`` compiles both testbenches with the RTL using
iverilog and runs them with vvp in $SIGNOFF_DIR (or ``--out``, or a temporary
folder). It prints ``failures``, the total of both, and ``reset_failures``,
the reset testbench's own. It exits non-zero, and prints no figure, if
iverilog or vvp is missing, a compile gives an error or a warning (Icarus
reports a port width mismatch only as a warning), vvp fails, the RESULT line
is missing or garbled, its failure count differs from the FAIL lines printed,
or a count differs from the one pinned in the bench:

.. list-table:: Pinned counts
   :header-rows: 1

   * - testbench
     - words
     - load edges
     - checks
   * - farl_trim_tb
     - 192
     - 384
     - 769
   * - farl_trim_reset_tb
     -
     - 14
     - 60

A loop cut short or grown therefore voids the run instead of passing with
fewer checks. In signoff/farl.toml the bench is the command bench logic with
no_corners, and the project row logic_failures holds ``logic.failures`` at 0
at tt alone, because logic runs once.

The run of commit 4cf9205, ``signoff sim signoff/farl.toml logic --corner tt
--out build/scratch/logic_tt``, gave failures = 0 and reset_failures = 0,
with the pinned counts above, and logic_failures was met.

To see that the testbenches catch the slips a designer could make, we ran
both on scratch copies of the register at commit 876b35d, each edited as
listed (folders /tmp/reg_mut/NAME, not part of the repository).

.. list-table:: Scratch registers
   :header-rows: 1

   * - copy
     - edit
     - farl_trim_tb failures
     - farl_trim_reset_tb failures
   * - bit_order
     - shift right with trim_data into bit 11
     - 546
     - 9
   * - count_off_by_one
     - load taken at a count of 11
     - 17
     - 3
   * - load_ignores_count
     - every load edge taken
     - 192
     - 4
   * - no_count_clear_on_load
     - counter not cleared by a load edge
     - 192
     - 3
   * - codes_negedge
     - codes copied on the falling trim_clk
     - 442
     - 10
   * - codes_reset_zero
     - span code reset to 000000
     - 1
     - 10
   * - fields_swapped
     - span and V0 halves of the word exchanged
     - 570
     - 10
   * - shift_negedge
     - shift stage and counter on the falling trim_clk
     - 0
     - 0
   * - shift_reset_zero
     - shift stage reset to 0
     - 0
     - 0
   * - shift_during_load
     - shift stage also shifts on the load edge
     - 0
     - 0

The last three pass, and are not slips of function. A shift on the falling
edge takes the same bit as the rising edge would, both here and with the
column processor's launch 1 to 10 ns after the falling edge, and the flow's
timing judges its hold. A shift stage reset to zero is masked by the counter,
as above. A shift on the load edge is overwritten by the next whole word
before any load can be taken.

The logic faults
----------------

tests/faults/trim_bit_order.patch makes the shift stage take trim_data in at
bit 11 and shift right, the usual slip of a shift written the wrong way
round. After twelve edges the first bit sent sits in the V0 LSB, so each code
lands in the other code's place with its bits reversed. A word that reads the
same reversed (span 010110 with V0 011010, for one) still loads as sent.

tests/faults/trim_short_word.patch compares the word counter with eleven in
place of twelve, the off-by-one of a counter that starts at zero. A load
after an eleven-bit word is then taken, with the old word's last bit at the
span MSB and the eleven new bits below it. Whole and long words, reset and a
bare load still behave, so only the short-word checks see it.

Both are [[fault]] entries in signoff/farl.toml with fails =
"spec:logic_failures" and no build, since the bench compiles the RTL itself.
Each patch applied to a scratch copy of commit 4cf9205 with ``patch -p1``
(after a clean ``--dry-run``), and ``signoff sim signoff/farl.toml logic
--corner tt`` in that copy missed logic_failures (folders
/tmp/reg_mut/sc_trim_bit_order and /tmp/reg_mut/sc_trim_short_word):

.. list-table::
   :header-rows: 1

   * - fault
     - failures
     - reset_failures
   * - trim_bit_order
     - 555
     - 9
   * - trim_short_word
     - 20
     - 3

Failure note 22 tells how the reset testbench first failed on a sound
register.

Co-simulation with the circuit
------------------------------

The cosim bench (``python3 -m farl.cosim_bench``) runs the whole circuit with
the register in ngspice's d_cosim, compiled by Icarus from rtl/farl_trim.sv and
a wrapper (benches/logic/farl_trim_cosim.sv) that gathers the pins into one
input and one output vector. The wrapper's input is pins[3:0] = rst_n,
trim_clk, trim_data, trim_load (bit 3 first), and its output codes[11:0]
holds span_code in codes[11:6] and v0_code in codes[5:0], each MSB first.
An adc_bridge reads the four inputs at half the supply, and a dac_bridge
drives the codes onto the circuit's code pins at the supply. Each input comes
from a PWL source with 5 ns edges behind 1 kOhm into 20 fF.

The figures of this bench so far (codes 10000 and 10000 after reset, the word
01100 10011 loaded, the span 0.0035 % of span from its four steps at tt,
scratch folder run4, commit ae04978) are from the five-bit register and its
ten-bit word. The bench moves to the twelve-bit word with the six-bit DACs.
The transient's largest step is 100 ns, a tenth of the clock, so that the
solver never reads a data edge together with a clock edge. The bridge has no
band between its two thresholds (failure note 23).

rst_n low from time zero reaches Icarus as a change from unknown to 0, which
the register's asynchronous reset takes as a falling edge, so the codes are
mid-scale from the start of the ramp.
