Trim carry moving the taps the wrong way
========================================

**Seen.** A scratch transient of the whole circuit with the first six-bit DACs
(commit 0f4156b, build/scratch/hand/load.py, run load_ss_cold in the wt-dac
worktree) changed both codes from 100000 to 011111 with 1 ns edges at the
pins. At ss_cold w_0 first rose by 0.64 mV over 400 ns and then fell to its new
value, 0.90 mV under the old one: an excursion of 0.185 % of span beyond the
band between the two values, against the 0.05 % we check. At tt the same run
gave 0.049 % and at ff_hot 0.031 %. vc itself held within 35 mV, so the stiff
rail was not the cause.

**Cause.** The switch drivers ran on vc with pfet_01v8 w=0.42 pull-ups and
nfet pull-downs whose gates swing to vdd. At ss_cold the pull-ups see about
0.93 V of VSG and take hundreds of ns to raise a switch gate, while the
pull-downs drop one in a few ns. At the carry the binary bits' out-side
switches turned off at once, but their complement switches and segment 4's
out-side switch turned on late, so the seven binary units floated and out
missed up to 15 units of sink current for that time.

**Fix.** Every pull-up in the decoder and the drivers is pfet_01v8_lvt w=0.84,
and every pull-down is nfet_01v8 l=1, so a switch turns on about as fast as
its partner turns off. The excursion is now 0.024 % at tt, 0.018 % at ss_cold
and 0.027 % at ff_hot, and every tap settles within 1.6 us (commit 141cc8b,
runs load_tt_final, load_ss_cold_d3 and load_ff_hot_final).
